* Warpi: 60 GHz LO macro, top level

* Floor plan, um from the core's centre, with the bank to the north. The core, bank and bias are
* the drawn cells; the buffer, divider and transformer sizes are estimates from their devices.
*
* block        place                                      size           ports
* core         centre                                     41.3 x 15.8    c_p, b_p, b_n, c_n south
*                                                                        (TopMetal2), collector
*                                                                        columns up to the north
*                                                                        edge, vtail north (Metal2)
* transformer  one half under each side of the core,      30 x 30 each   c and b on the inner top
*              x = 10 to 40 and -10 to -40, y = -12 to -42               corners, vbb ends south
* bank         4 above the core, turned and mirrored so   40.2 x 144.1   rails north at x = -3.6
*              its rails carry on from the collector                     (c_p) and 3.6 (c_n) from
*              columns, x = -6.5 to 33.7                                 y = 17 to 139, code, vdd
*                                                                        and vss north
* bias         mirrored, top edge south at y = 18,        116.4 x 103.6  Qdet_p, Qdet_n bases
*              east edge 4 from the bank                                 south at x = -35.5, -28
*                                                                        (Metal4), vbb south at
*                                                                        -48, en and en_buf east,
*                                                                        vtail and vbn inside
* buffer       west of the core, x = -58 to -22,          36 x 18        in_p, in_n north at
*              y = -10 to 8                                              x = -24, -28, lo_p, lo_n
*                                                                        west
* divider      beyond the bank, y = 158 to 203            60 x 45        in_p, in_n south over
*                                                                        the rails, div_p, div_n
*                                                                        north
*
* The detector's followers sit 17.5 and 25 um in from the bias cell's corner rather than beside
* the collectors, so they are fed by a 20 um branch off the buffer's taps.
* The rails come out side by side with nothing between them only beyond the bank's far end, so
* the divider is fed there, and the rest taps the collectors at the core. West of the core c_n
* passes under the c_p strap on Metal4, and c_p is drawn to the same length.
*
* net          layer      um    route
* c_p, c_n     TopMetal2  15    collector column to its rail
*                         9     to the transformer
*                         25    west to the buffer
*                         20    rail end to the divider
*              Metal4     20    buffer's taps to Qdet_p, Qdet_n
* b_p, b_n     TopMetal2  16    to the transformer
* vtail        Metal3     45    13 inside the bias between Qrep and Qdet_p, then to the core's
*                               north-west corner
* vbb          Metal4     135   round the buffer's west side to where the base windings join
* en_buf       Metal3     210   bias east edge, south to the buffer and north to the divider
* vbn          Metal3     220   along its own track to the bias's east edge, north to the divider
*
* Capacitance to substrate from the kit's Magic extraction rules (nominal capacitances, area
* plus two edges): TopMetal2 at 2 um is 3.233 aF/um2 and 31.175 aF/um an edge, Metal4 at 0.3 um
* 8.948 and 29.083, Metal3 at 0.3 um 11.994 and 31.352.

.subckt warpi vdd vss iref en code4 code3 code2 code1 code0 lo_p lo_n div_p div_n
xtransformer c_p c_n b_p b_n vdd vbb warpi_transformer
xcore c_p c_n b_p b_n vtail vss warpi_core
xbank c_p c_n code4 code3 code2 code1 code0 vdd vss warpi_bank
xbias iref en c_p c_n vbb vtail vbn en_buf vdd vss warpi_bias
xbuffer c_p c_n lo_p lo_n en_buf vdd vss warpi_buffer
xdivider c_p c_n div_p div_n en_buf vbn vdd vss warpi_divider

* estimated wire loads, until the top level is drawn
.param topmetal2={2*3.233e-18 + 2*31.175e-18} metal4={0.3*8.948e-18 + 2*29.083e-18}
.param metal3={0.3*11.994e-18 + 2*31.352e-18}
Cwire_c_p c_p vss {(15 + 9 + 25 + 20)*topmetal2}
Cwire_c_n c_n vss {(15 + 9 + 25 + 20)*topmetal2}
Cwire_det_p c_p vss {20*metal4}
Cwire_det_n c_n vss {20*metal4}
Cwire_b_p b_p vss {16*topmetal2}
Cwire_b_n b_n vss {16*topmetal2}
Cwire_vtail vtail vss {45*metal3}
.ends warpi
