Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix. The
first cut's entries come first, then those of the amplitude loop and the drawn cells.

Resistor tail could not limit the amplitude
-------------------------------------------

The first core had the planned rppd tail with an enable switch, 20 to 50 ohm and a DC lift of
0.05 to 0.15 V. The collector swing grew to 0.7 to 0.95 V single-ended, the on transistor went
deep into saturation and the peak Vce reached 1.7 to 2.0 V at typical. Cause: with no tail
capacitor the common emitter follows the higher base, so the tail current rises with the swing
(about 0.27 A/V of amplitude over the tail resistance). The rectified current then feeds the
amplitude instead of limiting it unless the tail resistance is over half the tank resistance,
which needs a DC lift of about 0.27 V that the vbb headroom cannot give. Fix: the tail is an
sg13_lv nMOS current source, 80 um at l=0.3 um with its gate on en_buf, which now carries the
bias level while enabled. It is the enable switch too. The amplitude then follows the tail
current and the tank resistance. Runs: the core exploration transients at tt_27C_1v20 with an
ideal transformer and bank, before the cells were drawn in xschem.

Common mode oscillated with the halves uncoupled
------------------------------------------------

With the transformer halves uncoupled and a small C2, the core oscillated partly or wholly in
common mode (common to differential amplitude 0.2 to 1.4). Cause: the common mode does not see
the bank and the shared tail degenerates it only weakly, so its loop gain exceeded one near the
differential frequency. Fix: a series rppd of about 300 ohm between the vbb decoupling and the
centre tap of the base windings. The differential mode sees a virtual ground there and the
resistor carries only base current, so it damps the common mode alone. With it the ratio fell
under 0.15 at every bank setting tried.

A large C1 took the tank away from the bank
-------------------------------------------

A 200 fF C1 put the oscillation near 33 GHz and a 60 to 90 fF C1 left the bank too small a share
of the tank to reach the range. Cause: C1 sees the difference of collector and base, about 1.4
times the collector swing, so it weighs about twice its value in the tank, and it is fixed. Fix:
C1 is 15 fF, the windings were L1 = 43 pH and L2 = L1/5 (L1 is now 39.75 pH, below), and the bank
carries most of the tank capacitance. Run: the range bench at tt_27C_1v20 gave 65.40, 60.00 and 55.69 GHz at codes 0, 16
and 31 before the bias and divider cells existed, with stand-ins for them.

Amplitude falls by half from code 0 to code 31
----------------------------------------------

Closed by the amplitude loop (below). The windings' series resistance is fixed for Q = 10 at 60 GHz, so the tank resistance grows
roughly as the square of frequency, and the bank's own loss adds at high codes. The collector
swing falls from about 0.56 V at code 0 to 0.24 V at code 31 with the same tail current, which
puts vce_peak at risk at code 0 and lo_swing at code 31. A tail current that follows the code,
or a fixed differential loss that flattens the tank resistance, are the candidates for the next
iteration.

xschem returned 10 on the bank unit
-----------------------------------

The bank unit netlisted correctly but xschem exited with status 10, which stopped make. Cause:
the unit's symbol declared two pins as inputs while the schematic's port pins are inout.
Fix: every pin of the symbol is inout, as in the schematic.

The environment's PDK overrode the Makefile's
---------------------------------------------

On a shell where PDK names another kit, `PDK ?= ihp-sg13g2` kept that kit, the kit's xschemrc
then stopped part-way and our symbol path was never added, so the bank's units came out missing.
Fix: the Makefile sets PDK unconditionally.

ngspice repeats time points at breakpoints
------------------------------------------

The lo waveform held repeated times at the enable edge and the reader refused it. Fix: the reader
keeps the last row of a repeated time and still refuses time that runs backwards.

The divider's latches did not regenerate
----------------------------------------

The first divider gave 17.3 GHz for a 60 GHz input (ratio 3.47) with 1.8 mV at the pads. Cause:
the 5 um clocked tails sat in triode with 0.37 V across them and carried 0.17 mA each, so the hold
pair's loop gain was about 0.8 and the latches never latched. Fix: 20 um tails (about 0.6 mA each
at the en_buf level) and 96 fF coupling capacitors, so most of the clock reaches the gate. The tails
were widened again later (below). Runs: the divider bench at tt_27C_1v20, before and after.

The divider stopped dividing above 60 GHz at the slow corner
------------------------------------------------------------

With 235 ohm latch loads the divider divided from 50 to 70 GHz at tt_27C_1v20 but locked to
nothing above about 60 GHz at ss_0C_1v14 (62 GHz in gave 23.2 GHz out), which the top codes reach.
Cause: the load resistance times the HBT diffusion and junction capacitance at each latch node
put the self-oscillation near 45 GHz of input at the slow corner. Fix: 160 ohm loads (l = 1.0 um),
which keep 200 to 250 mV of swing and bring the slow corner's band to at least 52 to 67 GHz, and
52 to 70 GHz at ff_85C_1v26. Runs: the divider's block deck at 50, 52, 55, 56, 62, 64, 66, 67 and
70 GHz, with 0.35 V and 0.2 V of input amplitude at ss_0C_1v14.

Open divider pads let the output pair saturate
----------------------------------------------

In service the tester's 50 ohm terminations are absent, and the open-collector pair had no
collector supply. Fix: 150 ohm rppd pull-ups from each pad to vdd, so the collectors sit 0.3 V
below vdd with the pads open. The divider bench now runs with the pads attached and open, and
both divide by two at all three corners (schematic, signoff sim of the divider bench).

ngspice gave up on the last time point
--------------------------------------

At ff_85C_1v26 the divider deck stopped with "Timestep too small" at exactly its stop time of
2.2 ns, in both of its transients, and the lo deck did the same at 6 ns at tt_27C_1v20, code 0.
Cause: the seeded noise sources put a breakpoint on every sample, and a sample that falls on the
stop time, within rounding, leaves a final step of about 1e-25 s. Fix: the noise samples start
0.13 ps (0.07 ps in the divider deck) off the picosecond grid, so none falls on a stop time.

The divider started late in the whole macro
-------------------------------------------

In the first lo run at tt_27C_1v20 the divider's output stayed at exactly zero until about 4 ns
after enable and then divided, so divide_ratio over the last 3 ns read 2.34 at both codes. The
divider's own deck had shown no such delay because en_buf was steady from the start there.
Cause: each clocked tail's gate is biased from en_buf through its rppd and its 96 fF coupling
capacitor, and with 10 kohm that network took about 3 ns to settle after enable, so the tails
stayed too weak to latch. The divider's block deck with a stepped en_buf started at 1.27, 0.89 and
0.67 ns with 2 kohm, 1 kohm and 500 ohm bias resistors. Fix: about 500 ohm (0.5 um by 1 um),
still 18 times the capacitor's reactance at 60 GHz. The lo and trim decks also seed the master
latch with noise at the thermal level of one latch load, since a symmetric deck waits for rounding.
The divider's deck now uses the macro's bias cell and steps en, and prints t90_ns.

The divider free-ran at the slow corner at code 0
-------------------------------------------------

In the lo bench at ss_0C_1v14, code 0 (63.6 GHz), the divider's output ran at about 25.6 GHz
instead of 31.8 GHz, so divide_ratio read 2.48. The divider's deck had divided up to 67 GHz at this
corner with a stand-in en_buf of 0.64 V, but with the macro's own bias in the deck it failed the
same way at 64 GHz (26.3 GHz out, 5.5 mA). Cause: the macro's en_buf is lower, so the 20 um clocked
tails carried too little current for the latches to follow the clock. First fix: 40 um tails. The
divider's deck then divided at 64 GHz at ss_0C_1v14 (6.6 mA) and at 68 GHz at ff_85C_1v26, but the
lo bench still read 2.043 at ss_0C_1v14, code 0, and the deck failed at 66 GHz (2.30). A second
try, latch loads of about 120 ohm (l = 0.75 um), divided at 66 GHz in the deck and at code 0 in
the lo bench at ss_0C_1v14, but the lower gain let the latches free-run on the small clock of
code 31: 1.951 at ss_0C_1v14 and 1.831 at ff_85C_1v26. It was taken back to 160 ohm, which misses
only ss_0C_1v14 at code 0. Both failures come from the core's small amplitude at high codes and
from the lower en_buf, so the divider stays open with the amplitude work (divides is pending).

Open at the slow corner: code 31 hardly starts
----------------------------------------------

Superseded by the amplitude loop, which sets the tail at every code; the loop's own start at
this corner is still open (below). In the first cut's lo bench at ss_0C_1v14, code 31, the LO swing is 2 mV after 6 ns (t90 4.8 ns).
The tank resistance is lowest at code 31 (see the note on amplitude against code), and 3 mA of
tail current at 0 C and 1.14 V leaves a small-signal loop gain near one. More tail current at
high codes, or a flatter tank resistance, would mend this together with lo_swing.

Open at the fast corner: peak Vce 1.517 V at code 0
---------------------------------------------------

Superseded by the amplitude loop; the settled Vce at this corner is now under 1.5 V, and the
start-up overshoot is open (below). In the first cut, at ff_85C_1v26, code 0, the core's off transistor sees 1.517 V, over the 1.5 V row, while
code 31 reaches only 1.34 V. It is the same spread of amplitude over code as above.

The common-mode figure refused the fast corner
----------------------------------------------

The first common-mode post required the differential mode to stay under a fifth of the common
mode's first ring. At ff_85C_1v26 it refused both codes, with 1.7 mV of steady differential signal
against a 4.9 mV ring. Cause: with no clock the divider free-runs and kicks back unevenly into the
collectors, while the 30 ohm across the collectors keeps the differential mode itself from growing.
Fix: the guard now refuses a differential part over half the first ring, which a starting
oscillation passes within the window, and the unit tests cover a large, a growing and a small
steady differential part.

Amplitude loop
==============

The entries below were met while closing the corners with the amplitude loop. The loop's
prototypes were ngspice decks around the schematic netlists of that time, with an extra tail
device beside the core's own and the loop as a SPICE subcircuit, run at tt_27C_1v20,
ss_0C_1v14 and ff_85C_1v26, codes 0 and 31, from a kick at enable, 8 ns at 0.2 ps. They are
not part of the project; the figures quoted are theirs unless a bench is named.

A current-mode loop regulated too loosely
-----------------------------------------

The first loop fed the detector-side drain of a pMOS pair into a diode-connected nMOS that
mirrored into the core's tail. It started fast, but the collector amplitude ran from 0.20 V
(ss_0C_1v14, code 31, the pair fully steered) to 0.57 V (ff_85C_1v26, code 0), and the
start-up reached 0.74 V at ff. Cause: the pair needs about ±100 mV to steer its current, and
a saturated diode against a tail in triode makes the tail current follow only the square root
of the pair's current, so the loop gain is low where it matters. Fix: an integrating error
amplifier, a five-transistor OTA whose output node is vtail itself.

A lead zero on vtail slowed the start
-------------------------------------

A series rppd and MIM from vtail to ground, meant to give the integrator a proportional part,
put 0.6 pF more on vtail. The OTA then slewed vtail so slowly that the start took 3.4 ns at
tt_27C_1v20 and 4.4 ns at ss_0C_1v14, code 31. Fix: no zero; the tail's own gate is the
integrating capacitance, and the OTA's degeneration sets the loop bandwidth.

A derivative path clamped vtail
-------------------------------

A MIM from the detector node to the gate of an nMOS that pulls vtail down was meant to catch
the start-up overshoot. The detector's ripple at twice f0 reached the gate and was rectified
by the transistor, which held vtail near 0.24 V: ss_0C_1v14, code 31 never started. Fix:
dropped.

A symmetrical OTA rang and starved
----------------------------------

A current-mirror OTA with a 1:2 output (so vtail could swing nearly to vdd) put the loop into
a limit cycle, the envelope swinging from 0.10 to 0.50 V at tt_27C_1v20, code 0. Its 2 um
mirror diodes also sat near 0.7 V at ss_0C_1v14 and pushed the pMOS pair into triode. Fix:
back to the five-transistor OTA, degenerated by rppd so that the pair stays linear over the
whole start-up error.

A kick at enable overshot at the fast corner
--------------------------------------------

A 0.15 pF MIM from the enable buffer's second inverter to vtail lifted vtail through the
tail's threshold at enable. At ff_85C_1v26 it put vtail at 0.53 V, over the 0.44 V that the
loop settles at, and the amplitude overshot to 0.63 V (peak Vce 1.64 V). Cause: the kick
scales with vdd and the capacitance ratio, not with the tail's threshold. Fix: a start clamp,
a source follower whose gate sits two tail-like diode drops up, which lifts vtail to the
tail's own threshold at enable and lets go above it.

The bias started too slowly with the loop
-----------------------------------------

With the loop's amplifier tail and the 1 mA en_buf rail on the pMOS gate line, the bias bench
gave 19.3 ns at tt_27C_1v20 and 20.5 ns at ss_0C_1v14 (row 20 ns). Cause: the line's gate
capacitance grew about fourfold and the 50 uA diode charges it alone. Fix: the pin mirror and
the pMOS diode at 100 uA, twice the width, so every pMOS source keeps its current. The bias
bench then gave 15.7, 17.1 and 14.4 ns at tt, ss and ff.

The loop started slowly at ss and overshoots at ff
--------------------------------------------------

With en high the five-transistor OTA drives vtail up while the detector still sees no
amplitude, so its input pair sits a set drop below the replica, near 0.13 V at ss_0C_1v14, and
its output cannot rise above about 0.6 V. Code 31 at that corner needs about 0.62 V before the
core's loop gain passes one, so the oscillation waits for vtail to creep up, and t90 was 3.9 to
4.2 ns (row 3 ns). At the fast corner the same ramp runs past the level that the loop settles
at before the amplitude has grown, and the amplitude overshoots: peak Vce reaches 1.64 V at
ff_85C_1v26, code 0 (1.80 V at tt_27C_1v20, code 0 once the lighter buffer went in), against
1.45 to 1.50 V settled. Attempts, lo bench, schematic core, code 31 at ss and code 0 at ff:

.. list-table::
   :header-rows: 1

   * - Attempt
     - t90 at ss, code 31
     - peak Vce at ff, code 0
   * - start clamp at the tail's threshold (2 uA in 4 um diodes)
     - 4.09 ns
     - 1.64 V
   * - clamp at 4 uA/um, meant to sit at a 1.2 to 1.8 mA tail; its two-diode stack is starved at
       1.14 V, so it lands near threshold at ss
     - 4.16 ns
     - 1.64 V
   * - tail doubled to 2 x 240 um, clamp at 2 uA/um
     - 5.20 ns
     - 1.66 V (the clamp then holds the tail above the loop's level at ff)
   * - tail of 2 x 180 um, clamp at 3 uA/um, pair 40 um wide
     - 3.90 ns
     - 1.72 V

The start at ss is now met through the tail's headroom (next entry). The overshoot at ff is
still open, and the two-stage amplifier tried there is in the next entry too.

The core's tail ran out of headroom at the slow corner
------------------------------------------------------

With the extracted core and bank, ss_0C_1v14 code 31 gave a 380.7 mV LO swing (row 400 mV) and a
4.10 ns start. The loop had run out of tail there: vtail was at 0.85 V and 6.7 mA, but the core's
emitters sat only 37 mV above ground, so the tail was deep in triode and the collectors swung
0.23 V against the 0.31 to 0.41 V of the other corners. The emitters follow vbb less the core's
Vbe, and vbb was the replica HBT's Vbe over a tail in triode. The core runs about 2.6 times the
replica's current density, so its emitters sat 30 mV below the replica's. Attempts, lo bench at
ss_0C_1v14 code 31 and ff_85C_1v26 code 0, extracted core and bank with a schematic bias, each
run once (`signoff sim signoff/warpi.toml lo` in a copy of the project with the netlist edited):

.. list-table::
   :header-rows: 1

   * - Attempt
     - LO swing, t90 at ss, code 31
     - peak Vce, divide ratio at ff, code 0
   * - none (the sign-off run's design)
     - 380.7 mV, 4.10 ns
     - 1.83 V, 2.000
   * - buffer pull-downs 26 um instead of 22 um
     - 381.1 mV, 4.14 ns
     - not run
   * - a second, common-source stage after the OTA (16 um by 0.13 um, 300 uA pMOS load, 0.38 pF
       Miller capacitor)
     - no settled amplitude: vtail stayed at vdd, because the first stage could not lift the
       second stage's gate to its threshold at ss
     - 1.85 V, 1.974 (the loop squegged)
   * - the same with the second stage at the load diode's density (6 um by 0.5 um) and 0.1 pF
     - 488.2 mV, 3.10 ns
     - 2.02 V, 1.961 (the loop squegged)
   * - a rppd of about 180 ohm in the replica's emitter
     - 444.2 mV, 3.02 ns
     - 1.77 V, 2.000
   * - the same, about 270 ohm
     - 447.1 mV, 2.86 ns
     - 1.75 V, 2.000
   * - the same, about 360 ohm
     - 448.2 mV, 2.74 ns
     - 1.73 V, 2.000

Fix: the 360 ohm rppd (2 by 2.4 um). The replica's emitter now sits 0.1 V above its own tail, so
vbb and the core's emitters rise by about that much. At ss code 31 the emitters sit at 0.10 V
and the loop settles at 8.1 mA with vtail at 0.73 V. The largest forward base-collector voltage
grows from 0.09 to 0.26 V at ss code 31 and to 0.29 V at ff code 0, well short of saturation
for the HBT. The replica's pMOS source is then near the edge of saturation at 1.14 V, which is
why the lift stops at about 0.1 V. The two-stage amplifier regulated the slow corner but rang
at the fast one. It would need its own compensation work, so it was dropped.

The divider slipped in the loop's ring at the slow corner
---------------------------------------------------------

In the sign-off run, ss_0C_1v14 code 0 read a divide ratio of 2.0078 (row 1.995 to 2.005). The
ratio window is the last 3 ns of the lo bench's 6 ns enable run. The loop's start-up ring took
the LO's peak-to-peak difference from 1.39 V at 2 ns down to 0.71 V at 3.0 to 3.5 ns, and the
divider at 62.75 GHz lost lock there. Its first periods in the window were 38.4, 36.1 and
33.1 ps against 31.9 ps locked. Fix: the replica's emitter resistor above. The core starts
earlier and its dip at 3.0 to 3.5 ns is shallower, 0.87 V peak-to-peak, and ss code 0 then reads
2.0009 and ff code 0 2.0000 (lo bench, one run each).

The common-mode ring sank under the divider's leak
--------------------------------------------------

With the loop, the common_mode bench's held differential mode leaves no amplitude, so the loop
drives vtail to its limit and the core sits at its largest tail current, the case that the
design review asked to check. The common mode is then so well damped that the 2 fC kick left a
ring of 0.6 to 0.8 mV, under twice the 0.5 to 1.4 mV of differential signal that the
free-running divider leaves, and the figure refused tt_27C_1v20 and ff_85C_1v26. Fix: a 10 fC
kick. The ratio is then 0.029, 0.011 and 0.084 at tt, ss and ff with vtail at 0.94, 0.89 and
0.99 V (signoff sim of the common_mode bench, schematic core, codes 0 and 31).

Trim landed two codes off at the slow corner
--------------------------------------------

In the sign-off run on the extracted core and bank, trim at ss_0C_1v14 read 57.56 GHz at code
16, stepped by the typical part's average slope, (f_code31 - f_code0)/31 = -256 MHz a code, to
code 6, and its one allowed move took it to code 7 at 60.27 GHz: +271.8 MHz, over the 200 MHz
row. Code 8 sits near 59.95 GHz. Cause: the bank's steps grow towards the top of the range
(about 330 MHz near 60 GHz at ss against 256 on average), so one average slope sends a slow part
too far. Fix: the first step takes the code that the typical 1/f^2 line, scaled by the code-16
reading, puts nearest 60 GHz. It lands on code 7 at ss and on the same codes as before at tt, ff
and in the five mismatch samples, whose readings the sign-off run logged. The plan asks for the
model's slope at code 16 once the model exists.

Three benches read the loop's start-up overshoot
------------------------------------------------

The range and phase-noise benches and the trim's readings start with en high, and the
operating point that ngspice finds there has no amplitude, so the loop's amplifier holds vtail
at its limit. The core then starts with its largest tail and overshoots. In the lo bench's
settled run at ff_85C_1v26 code 0 the peak differential collector amplitude was 1.73 V in the
first 2 ns and 0.83 V after 4 ns. The HBTs' capacitance follows the tail current, so the
frequency was 65.01 GHz from 1 to 3 ns and 67.10 GHz from 4 to 6 ns. The range bench read 1 to
3 ns, the trim read the divided output from 1 ns, and the phase-noise bench injected its charge
at 1.2 ns, where the large amplitude made the ISF look small. Fix: the range bench runs 6 ns and
reads from 4 ns, each trim reading takes 60 divided periods from 4 ns, and the injections start
at 4 ns.

Read after the loop had settled, the range was higher at the fast corner, and code 31 missed
range_bottom (range bench, extracted core and bank, L1 = 31.8 pH):

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0, 1 to 3 ns
     - code 0, from 4 ns
     - code 16, from 4 ns
     - code 31, 1 to 3 ns
     - code 31, from 4 ns
   * - tt_27C_1v20
     - 64.14 GHz
     - 64.93 GHz
     - 60.01 GHz
     - 56.37 GHz
     - 56.50 GHz
   * - ss_0C_1v14
     - 62.40 GHz
     - 62.69 GHz
     - 57.57 GHz
     - 53.98 GHz
     - 53.98 GHz
   * - ff_85C_1v26
     - 65.29 GHz
     - 67.12 GHz
     - 62.48 GHz
     - 58.40 GHz
     - 59.11 GHz

Fix: L1 from 31.8 to 32.7 pH, which scales every frequency by 0.986 and leaves about 0.2 GHz
at each of the three binding ends: code 0 at ss, code 31 at ff and code 16 at tt. The fast
corner's settled range sits about 4.5 GHz above the slow one's, and the bank's span covers that
with only about 0.6 GHz to spare, so a wider bank is the next step if the margins must grow.

With L1 = 32.7 pH the range bench gave 64.06, 59.19 and 55.73 GHz at tt, code 0 at 61.85 GHz at
ss and code 31 at 58.31 GHz at ff (one run per corner).

The phase-noise estimate lost most of its margin once the injections came after the overshoot.
The sign-off run had given -91.72, -91.91 and -91.45 dBc/Hz at tt, ss and ff. Injected at 4 ns,
ss_0C_1v14 gives -86.16 and ff_85C_1v26 -84.14 dBc/Hz against the -84 row (signoff sim of the
phase_noise bench, one run each). The stretch row is no longer met. The noise density in the
estimate is still taken from .noise at the operating point, where vtail sits at its limit with
no amplitude, so it belongs to a larger tail current than the settled one.

At 4 ns several injections stopped ngspice with "Timestep too small" at the pulse's edge, in a
detector HBT (phase 5 at ff, phase 4 at tt). The same phase 0.05 ps later ran. Fix: the bench
reruns such a phase once, shifted by 0.05 ps, and takes its step at the time actually used.

The amplitude over codes and corners
------------------------------------

Record, not a failure. `make amplitude` ran the lo bench (``signoff sim signoff/warpi.toml lo
--corner CORNER --at code=CODE``, extracted core and bank, bias, buffer and divider as schematics,
L1 = 32.7 pH, the replica's 360 ohm emitter resistor) at codes 0, 8, 16, 24 and 31 at three
corners, one run each, on commit 3fd7179. The table below is the output of
``python3 -m warpi.amplitude build/amplitude``. c_p and c_n are each collector's settled
amplitude, emitter the common emitter's DC level, tail the core's tail current, all from the
settled run; t90 and peak Vce come from the run from enable.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - c_p (mV)
     - c_n (mV)
     - emitter (V)
     - tail (mA)
     - vtail (V)
     - buffer transfer
     - LO swing (mV)
     - t90 (ns)
     - peak Vce (V)
   * - ff_85C_1v26
     - 0
     - 415
     - 414
     - 0.289
     - 2.96
     - 0.444
     - 0.80
     - 658
     - 0.89
     - 1.733
   * - ff_85C_1v26
     - 8
     - 381
     - 380
     - 0.259
     - 4.14
     - 0.477
     - 0.83
     - 629
     - 0.88
     - 1.709
   * - ff_85C_1v26
     - 16
     - 363
     - 363
     - 0.237
     - 5.29
     - 0.503
     - 0.85
     - 613
     - 0.90
     - 1.658
   * - ff_85C_1v26
     - 24
     - 355
     - 355
     - 0.224
     - 6.17
     - 0.522
     - 0.86
     - 606
     - 0.94
     - 1.642
   * - ff_85C_1v26
     - 31
     - 350
     - 350
     - 0.214
     - 6.93
     - 0.537
     - 0.86
     - 602
     - 0.98
     - 1.625
   * - ss_0C_1v14
     - 0
     - 317
     - 316
     - 0.198
     - 2.67
     - 0.597
     - 0.72
     - 457
     - 1.69
     - 1.574
   * - ss_0C_1v14
     - 8
     - 305
     - 305
     - 0.165
     - 4.22
     - 0.637
     - 0.74
     - 452
     - 1.88
     - 1.501
   * - ss_0C_1v14
     - 16
     - 299
     - 299
     - 0.138
     - 5.75
     - 0.672
     - 0.76
     - 451
     - 2.08
     - 1.432
   * - ss_0C_1v14
     - 24
     - 296
     - 296
     - 0.120
     - 6.93
     - 0.701
     - 0.77
     - 452
     - 2.37
     - 1.425
   * - ss_0C_1v14
     - 31
     - 293
     - 293
     - 0.105
     - 7.94
     - 0.727
     - 0.77
     - 451
     - 2.64
     - 1.413
   * - tt_27C_1v20
     - 0
     - 380
     - 379
     - 0.248
     - 2.74
     - 0.528
     - 0.75
     - 571
     - 1.11
     - 1.713
   * - tt_27C_1v20
     - 8
     - 345
     - 345
     - 0.218
     - 3.94
     - 0.561
     - 0.79
     - 545
     - 1.14
     - 1.633
   * - tt_27C_1v20
     - 16
     - 332
     - 332
     - 0.195
     - 5.15
     - 0.589
     - 0.81
     - 536
     - 1.22
     - 1.598
   * - tt_27C_1v20
     - 24
     - 327
     - 327
     - 0.180
     - 6.08
     - 0.608
     - 0.82
     - 534
     - 1.32
     - 1.581
   * - tt_27C_1v20
     - 31
     - 324
     - 324
     - 0.169
     - 6.90
     - 0.624
     - 0.83
     - 533
     - 1.36
     - 1.545

The loop holds the collector amplitude within 293 to 415 mV over every code and corner, against
6 mV to 0.505 V with the fixed tail it replaced. It is largest at code 0 at every corner; the
cause was not analysed (the detector's response at 64 against 56 GHz is one candidate). The worst
entries: peak Vce 1.733 V at ff_85C_1v26 code 0 (row 1.5 V at that corner, pending); the lowest
LO swing 451 mV at ss_0C_1v14 codes 16 and 31 (row 400 mV); the slowest start 2.64 ns at
ss_0C_1v14 code 31 (row 3 ns); the lowest emitter level 0.105 V at ss_0C_1v14 code 31, where the
tail takes 7.94 mA. Power at ff_85C_1v26 reaches 33.05 mW at code 31; the power row holds at
typical only, where it is 23.05 to 27.61 mW.

Drawn cells
===========

The core's tail fingers missed the emitter strap
------------------------------------------------

After the tail grew from four 10 um fingers at l = 0.3 um to ten 12.5 um fingers at
l = 0.13 um, LVS found two extra nMOS in the layout with their drains on floating nets
(`signoff run signoff/warpi_core.toml`). Cause: the Metal3 emitter strap spanned a fixed 1 um
past the tail's centre line, which covered four fingers but not ten, and Magic's generator put
12 um fingers on its grid for the 12.5 um asked. Fix: the strap reaches the first and last
finger from the script's own finger pitch, and each tail half is 120 um of 12 um fingers in the
schematic as drawn.

The core's guard ring sat too close to the tail gates
-----------------------------------------------------

With gates contacted only at the top, Magic's nMOS generator drew the guard ring 0.22 um from
the gate ends, and KLayout's deck reported eight pSD.j errors. Fix: `set_y_to_guard 0.4`.

The core's collector stacks loaded the tank
-------------------------------------------

The first drawn core ran 3.3 % low against its schematic at tt_27C_1v20 (core_osc bench,
extracted against `--schematic`). Full-width Metal3 to Metal5 blocks sat 0.25 um from the
emitter strap. Removing one group of wiring capacitors at a time showed the collector node
dominating, at about 0.16 GHz per fF to e or vss and 0.3 GHz per fF to the base. Fix: risers
narrowed to the 2.7 um column and started about 1 um from the strap, the base riser moved out
from under the collector column, and the top-metal columns spaced 3 um apart. Per side, c to e
fell from 3.67 to 1.86 fF and c to b from 1.83 to 0.94 fF, and the shift is 2.1 %.

The core's own bench lost touch with the macro
----------------------------------------------

The core's configuration judges the core alone, with one MIM across the collectors standing for
what the macro hangs on them at code 16. Sized at first for the schematic, it missed 55.5 GHz at
ss_0C_1v14 with L1 = 39.75 pH and 65.3 GHz at ff_85C_1v26 once L1 became 31.8 pH. Fix: the MIM
is sized so that the extracted core runs at the macro's code-16 frequency at typical,
59.55 GHz (about 85 fF, 7.26 um).

The bank's off capacitance grew in layout
-----------------------------------------

The first drawn bank extracted to 49.8 fF at code 0 against 29.0 fF on its schematic, and its
code-31 to code-0 ratio was 1.32 to 1.36, under its 1.384 row. Each unit had 1.69 fF between its
two switch nodes: the a line passed under the other plate, the contact strips' via pads faced
each other, and both lines ran beside the gate line. Fix: a and b on the unit's edges, clear of
the other plate, leaving their strips up and down through single vias, with half-height switch
contacts. That brought a to b to 0.54 fF and code 0 to 44.4 fF (ratio 1.511 at tt;
`signoff run signoff/warpi_bank.toml`).

Magic left the rppd without its marker
--------------------------------------

Magic writes rppd without EXTBlock (111/0), so LVS found no resistors. Sizing the marker to the
GatPoly alone covered only the heads, because Magic puts the body on PolyRes (128/0). Fix: the
layout scripts add EXTBlock over the heads and the body, grown by 0.18 um, through KLayout.

Magic's device generator keeps its last parameters
--------------------------------------------------

After the bank switch was generated without source and drain vias, the inverter nMOS came out
without them too, and LVS lost its drains. A second call with the same parameters also makes no
new cell. Fix: the scripts pass every parameter on every call and keep one cell per parameter
set.

The extracted bank took the range away
--------------------------------------

With the core and bank extracted in every macro bench (L1 = 39.75 pH, 1.55 um units on a
3.6 um pitch), the range bench gave 58.65, 54.76 and 52.40 GHz at codes 0, 16 and 31 at
tt_27C_1v20, and range_top and centre_typical were missed at every corner. Most of the drawn
bank's extra capacitance is there at code 0, so code 0 over code 31 shrank to 1.12. We fitted
1/f^2 = K (C_rest + C_bank(code)) at each corner from the bank's own deck over all 32 codes and
chose the unit and L1 from it; the fit predicted the next runs within 0.1 GHz. Fix: units of
1.55 by 1.8 um and L1 = 31.8 pH, which give 64.15, 59.55 and 56.20 GHz at tt and a 313 MHz
estimated step at ss (range bench, extracted core and bank).

Neighbouring bank units loaded each other
-----------------------------------------

Over all 32 codes at tt the extracted bank stepped 0.85 fF a code below code 16 and 0.63 fF
above it. The Metal3 columns of mirrored neighbours ran 0.24 um apart and coupled about 2.2 fF,
and once bit 4 is on, every unit still off sees that coupling to an AC ground. The low codes,
where ss_0C_1v14 crosses 60 GHz, then stepped about 15 % more than average. Fix: a 4.0 um pitch,
which brings the two halves to 0.79 and 0.69 fF a code. The step across 60 GHz at ss, from codes
6, 7 and 8 run one by one in a copy of the range deck, is 327 MHz.

The bias extraction hung on two shorts
--------------------------------------

The first `signoff extract` of the bias ran over 14 minutes in ext2spice, while a plain Magic
extraction took under a second and showed two shorts: a vss via stack touched the gate riser of
the en_buf pull-down (en_n to vss), and the vbb resistor's lower head sat on the HBT vdd line
(replica to vdd). Fix: the stacks moved onto source strips and the resistor up.

Small pads broke the minimum-area rules
---------------------------------------

Via pads of 0.3 um square failed the Metal2 to Metal4 minimum area (0.144 um2). Fix: pads of
0.5 by 0.3 um along each metal's direction, with 0.3 um squares kept only at bends, where the
wires give the area. The narrow bias devices' generated strips were lengthened below the
diffusion for the same reason, and the HBT row's tap moved 0.4 um away from the npn13G2 cell's
pSD (pSD.b).

Buffer and divider
==================

The LO buffer's pull-downs could not be helped from the other output
--------------------------------------------------------------------

The first buffer passed only 0.43 to 0.51 of its input at ss_0C_1v14 and 66 GHz (276 mV peak
differential for 0.32 V in, buffer bench with the macro's bias). The falling edge slewed, and
the output bottomed near 0.1 V, where the pull-down ran out of drain voltage. The first fix
tried was a pull-down whose gate is AC-coupled (cap_cmim, rppd bias) from the opposite output.
It lost swing at every size tried (0.36 to 0.45 of the input against 0.61 with the same DC
current), because a 40 um, l=0.13 um gate is about 56 fF and its fT at that bias is close to
66 GHz. The coupled gate loads the other output with more charging current than it adds to
the pull-down. Fix: DC pull-downs, short and narrow (22 um at l=0.13 um, about 3.6 mA at ss),
whose smaller drain capacitance matters more than their earlier triode region, and Nx=6
followers, whose lower Vbe gives the output more room at 1.14 V. The result is 462 mV at
66 GHz and 493 mV at 55 GHz for 0.32 V in at ss_0C_1v14. Runs: the buffer block deck
swept at ss_0C_1v14 and tt_27C_1v20, then the buffer bench at all three corners.

The buffer's off current rose with its local reference
------------------------------------------------------

With the pull-downs on a local l=0.13 um diode, the buffer drew 12 uA with en low at
ff_85C_1v26. Cause: with en_buf at 0 V the pMOS mirror gate floated one threshold below vdd,
and its leakage into the small diode was copied 37 times by the pull-downs. Fix: a weak pMOS
keeper (0.3 um by 3 um, gate on en_buf) holds the mirror gate at vdd while disabled, which
brings the off current to 1.2 uA. Run: the buffer bench at ff_85C_1v26, before and after.

A local l=0.13 um reference was too slow for the divider's clocked tails
------------------------------------------------------------------------

Mirroring the divider's clocked tails from a local l=0.13 um diode (fed from en_buf through an
l=0.3 um copy of the rail diode and a pMOS mirror) made its bias node take 1 to 2.4 ns after
enable, and the divider's t90 grew from 0.6 ns to 1.4 to 2.4 ns at tt_27C_1v20. Cause: the
diode's 200 to 400 uA must charge the four coupling capacitors and gates through their rppd,
while en_buf gives its charge at once from its reservoir (38 pF then). Tails of l=0.3 um lose too
much clock through their larger gate. Fix: every divider current source is l=0.3 um and takes
en_buf directly, which is the gate voltage of the bias block's l = 0.3 um rail diode, so each
mirrors a reference of its own length with no local node to charge. Runs: the divider deck with
the bias node traced after en at tt_27C_1v20.

The divider's band moved with its latch loads
---------------------------------------------

With the l=0.3 um tails the divider free-ran at 66 GHz at ss_0C_1v14 with 160 ohm latch loads
(2.35), and at 55 GHz at ff_85C_1v26 with 120 ohm loads (1.67). Smaller coupling capacitors
(40 fF) also let the fast corner free-run. Fix: about 130 ohm loads (l = 0.8 um) and 74 fF
coupling capacitors, which divide at 55 and 66 GHz at all three corners with 0.32 and 0.40 V
in, pads attached and open. The margins are narrow: the slow corner fails again at 69 GHz and
the fast corner at 51 GHz. Runs: the divider deck's pads-attached transient at those points,
then the divider bench at every corner.

The divider's clock was too weak to cover the corners
-----------------------------------------------------

The divider bench, as it stood (66 GHz, 0.32 V, ``signoff sim CONFIG divider --corner CORNER``,
bias and divider as schematics), read 2.486 at ff_wcs_85C_1v26, gave no figure at ss_85C_1v14
(1.5 mV at the pads) and also missed ss_0C_1v14 (2.287).

Cause: the followers could not drive the clocked tails. Each follower drove two tail gates
through 74 fF, about 76 fF in all, and at 60 GHz its output impedance is near 100 ohm (the
source and the HBT's base resistance seen through its current gain there). At tt_27C_1v20 the
clock was about 50 mV at ck_p for 0.3 V at in_p and about 30 mV at the tail gates, so the
latches divided as an injection-locked ring, around twice their free-running frequency. With no
clock that frequency was 31.7 GHz at tt_27C_1v20, 25.5 GHz at ff_wcs_85C_1v26 and 45.7 GHz at
ss_bcs_0C_1v14, mostly through the HBT corner. At ss_85C_1v14 the latches did not oscillate at
all, because hot, with wcs HBTs and with about 0.55 mA in each tail while en_buf recovers, the
hold pairs' loop gain was close to one. At 0.32 V the band ran from 50 to 70 GHz at
tt_27C_1v20 and ended near 58 GHz at ff_wcs_85C_1v26 (2.055 at 60 GHz). These figures come
from the exploration decks below.

The core moves the same way, since it shares the HBTs and the cap_cmim: its code range is 52.25 to
61.16 GHz at ff_wcs_85C_1v26 and 58.97 to 66.58 GHz at ss_bcs_0C_1v14 (the sign-off run's range
rows and the range entry under Crossings). The divider therefore has to cover each corner's own
range, not 53 to 67 GHz at every corner, which no sizing below reached. These ranges are from
L1 = 32.7 pH, and with L1 = 31.85 pH and the estimated wire loads the ends at the three
signed-off corners moved by 0.2 GHz at most.

Attempts, in exploration decks of the bench's circuit with the tail currents and inner nodes
saved (schematic, pads attached, 2.6 ns, 0.29 V unless noted). The points are the corners' range
edges with 0.5 to 1 GHz to spare.

.. list-table::
   :header-rows: 1

   * - Change from the first cut
     - Result
   * - track tails 28 um, hold tails 14 um
     - 1.9992 at 66 GHz and 0.32 V at ff_wcs_85C_1v26, but ss_85C_1v14 does not regenerate (0.4 mV)
   * - track tails 28 um, hold tails 20 um
     - slow corners divide at their top, fast corners free-run at 41 to 47 GHz (1.306 at 58 GHz at ss_bcs_0C_1v14)
   * - output pair Nx=1
     - 1.9984 at 62.2 GHz at ff_wcs_85C_1v26, 2.444 at 61.9 GHz at ss_85C_1v14, 1.731 at 58 GHz at ss_bcs_0C_1v14
   * - output pair Nx=1, hold tails 26 um
     - fast corners divide, 2.497 at 62.2 GHz at ff_wcs_85C_1v26
   * - output pair Nx=1, all tails 26 um
     - every corner faster alike, 1.450 at 58 GHz at ss_bcs_0C_1v14
   * - follower pull-downs AC-coupled from the other follower
     - worse everywhere, 1.521 at 58 GHz at ss_bcs_0C_1v14, 2.219 at 62.2 GHz at ff_wcs_85C_1v26
   * - an ideal 0.1 V clock at ck_p and ck_n in place of the followers
     - divides at the four hardest points, so the clock is the limit
   * - followers 34 um (1.4 mA), output pair 12 um
     - 7 of 8 edges, 2.215 at 61.9 GHz at ss_85C_1v14
   * - and loads of 0.9 um, tails 24 um, all four clocked
     - 2.026 at 61.4 GHz at ss_85C_1v14
   * - and 9 um coupling capacitors
     - 2.151 at 61.9 GHz at ss_85C_1v14, with 4.76 against 5.14 mA there while en_buf recovers from the larger charge

Fix: the hold tails take en_buf on their gates directly and are not clocked, so each follower
drives one gate. The followers carry 1.45 mA (36 um), the track tails 0.91 mA (24 um), the hold
tails 0.74 mA (20 um) and the output pair 0.58 mA (16 um, Nx=1), and the loads are 2 um by
0.9 um (151 ohm), all at tt_27C_1v20 with en high. The track gates see 0.25 of the collector's
swing at 60 GHz against 0.22 before (AC at the enabled operating point). In the exploration decks
ss_85C_1v14 still divides at 64.5 GHz and ss_bcs_0C_1v14 at 54.5 GHz, and ff_0C_1v26 from 56
GHz (1.937 at 54.5 GHz). Loads of 0.8 um let ff_0C_1v26 free-run at 57.4 GHz (1.862), 1.1 um
stopped ss_85C_1v14 at 63.5 GHz (2.098), and 1 mA followers let ss_bcs_0C_1v14 free-run at
57.5 GHz (1.527).

The divider now draws 6.77 mA at tt_27C_1v20, 5.65 mA at ss_0C_1v14 and 7.85 mA at ff_85C_1v26 at
its enabled operating point (5.93, 5.01 and 6.84 mA before). The bench's supply_ma reads less
because en_buf is still recovering after 1.4 ns. The followers' input capacitance, enabled at 60
GHz, is 9.40, 9.71 and 9.03 fF at those corners against 9.45, 9.61 and 9.25 fF, within 0.22 fF, so
the range needs no re-centring. Their negative input conductance grew from -0.28 to -0.64 mS per
collector at tt_27C_1v20 (-0.92 mS at ff_85C_1v26). The common_mode bench still reads 0.0029 to
0.0038 at the three corners, codes 0 and 31 (``signoff sim signoff/warpi.toml common_mode --at
code=0,31``, extracted core and bank). The divider's peak Vce is 0.86 V at ff_85C_1v26, 67 GHz,
0.42 V, pads open (exploration deck). The pads' swing is about 21 mV peak differential at
tt_27C_1v20 against 29 mV. In the lo bench (``signoff sim signoff/warpi.toml lo --corner CORNER
--at code=CODE``, extracted core and bank) the macro divides at ss_0C_1v14 code 0 (61.67 GHz,
1.9998), and power at tt_27C_1v20 code 31 is 28.72 mW. At tt_27C_1v20 code 13, the code that
``make sim`` trims to, it divides by 1.99996 with 26.29 mW (25.2 mW before the rework).

The bench now runs at 60 GHz and 0.29 V by default, since 66 GHz lies above the slow corners'
own range, and for 2.8 ns, so that 51 GHz still gives 30 whole periods after 1.4 ns. It
reports cin_ff and gin_ms with the divider enabled (cin_ff used to come from the operating point
with en low, 6.3 fF at tt_27C_1v20) and prints analysis_s.

The bench at its defaults (``signoff sim signoff/warpi.toml divider`` and ``signoff sim
crossings/warpi_crossings.toml divider`` at each corner, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - divide_ratio
     - divide_ratio_open
     - t90_ns
     - supply_ma
     - off_current_ua
   * - tt_27C_1v20
     - 1.9995
     - 1.9994
     - 1.62
     - 6.01
     - 0.038
   * - ss_0C_1v14
     - 1.9995
     - 1.9994
     - 1.72
     - 4.98
     - 0.001
   * - ff_85C_1v26
     - 1.9995
     - 1.9994
     - 1.55
     - 6.98
     - 1.90
   * - ss_85C_1v14
     - 1.9995
     - 1.9994
     - 1.88
     - 5.34
     - 0.100
   * - ff_0C_1v26
     - 1.9994
     - 1.9994
     - 1.55
     - 6.73
     - 0.049
   * - ff_85C_1v14
     - 1.9996
     - 1.9995
     - 1.57
     - 6.31
     - 1.72
   * - ss_bcs_0C_1v14
     - 1.9995
     - 1.9993
     - 1.74
     - 5.20
     - 0.001
   * - ff_wcs_85C_1v26
     - 1.9996
     - 1.9995
     - 1.50
     - 6.77
     - 1.87

Over each corner's own range with 0.7 to 1.5 GHz to spare (tt 55 and 65 GHz, ss_0C 52 and 63,
ff_85C_1v26 57 and 67, ss_85C 51 and 62, ff_0C 58 and 68, ff_85C_1v14 57 and 67, ss_bcs 58 and
68, ff_wcs 51 and 62, each with 60 GHz, at 0.29 and 0.42 V, ``--at fin=... --at ain=...``) all
48 runs divide, from 1.9992 to 1.9997 with the pads attached or open. They ran on the 2.6 ns
deck, where three of the 51 GHz runs had too few periods, so the four 51 GHz runs were made
again at 2.8 ns. The
slow-hot crossing is kept as the row divider_slow_hot.

Crossings
=========

The divider misses two crossings
--------------------------------

`make crossings` (schematic buffer, divider and bias; the range bench is in the next entry) gave
at the five crossing corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - bias t_start
     - buffer swing, 0.32 to 0.40 V in, 55 and 66 GHz
     - divider ratio, 55 and 66 GHz, pads attached and open
   * - ss_85C_1v14
     - 18.0 ns
     - 462 to 571 mV
     - no figure: only 23 whole divided periods after 1.4 ns, 30 needed
   * - ff_0C_1v26
     - 13.8 ns
     - 557 to 681 mV
     - 1.9996, open 1.9995
   * - ff_85C_1v14
     - 15.0 ns
     - 504 to 616 mV
     - 1.9995, open 1.9994
   * - ss_bcs_0C_1v14
     - 16.6 ns
     - 466 to 570 mV
     - 1.9994, open 1.9992
   * - ff_wcs_85C_1v26
     - 14.8 ns
     - 540 to 669 mV
     - 2.486, open 2.449

Closed. The followers clocked the latches too weakly for the divider's band to follow the
corners. The cause, the attempts and the fix are in "The divider's clock was too weak to cover
the corners" under Buffer and divider, and the slow-hot crossing is kept as a row.

The range misses four of the five crossings
-------------------------------------------

The range half of `make crossings` (the range bench, extracted core and bank, L1 = 32.7 pH, read
from 4 ns) gave, code 0 and code 31 in GHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0 (row at least 61.5)
     - code 31 (row at most 58.5)
   * - ss_85C_1v14
     - 60.94, missed
     - 52.49
   * - ff_0C_1v26
     - 66.88
     - 58.88, missed
   * - ff_85C_1v14
     - 65.98
     - 58.26
   * - ss_bcs_0C_1v14
     - 66.58
     - 58.97, missed
   * - ff_wcs_85C_1v26
     - 61.16, missed
     - 52.25

Open. The passives' corner moves the range more than the transistors' does, and the bank's span
leaves only about 0.6 GHz over the three sign-off corners (see above), so a wider bank is needed
before the crossings can hold. These cases are listed in ``signoff/pending``.

Rerun with the top level's wire loads, the drawn bias and L1 = 31.62 pH (``make
build/crossings/range.CORNER.log`` for the five corners, five at once in a clean clone of
a364857, extracted core, bank and bias, one run each, 1040 to 1135 s of CPU each), in GHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0 (row at least 61.5)
     - code 16
     - code 31 (row at most 58.5)
     - largest drift over the last two 50-period windows
   * - ss_85C_1v14
     - 60.79, missed
     - 55.92
     - 52.66
     - 24.7 MHz (code 16)
   * - ff_0C_1v26
     - 66.49
     - 62.06
     - 58.87, missed
     - 15.9 MHz (code 0)
   * - ff_85C_1v14
     - 65.63
     - 61.38
     - 58.24
     - 7.6 MHz (code 0)
   * - ss_bcs_0C_1v14
     - 66.33
     - 62.12
     - 59.01, missed
     - 29.5 MHz (code 0)
   * - ff_wcs_85C_1v26
     - 60.92, missed
     - 55.69
     - 52.31
     - 80.8 MHz (code 16)

The same four crossings miss, each by 0.37 to 0.71 GHz, and the readings from 4 ns still drift
by up to 81 MHz while the loop's start rings, so these figures carry that much doubt.

The lo bench at the crossings
-----------------------------

The lo bench is in `make crossings` at the cases where the start and the set point are hardest
(``make build/crossings/lo.CORNER.CODE.log``, extracted core and bank, schematic bias, buffer and
divider, one run each, both of the bench's runs):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - peak Vce, settled run / enable run
     - settle_ns
     - t90_ns
     - LO swing
     - tail
   * - ss_bcs_0C_1v14, 31
     - 1.714 / 1.370 V
     - 3.71
     - 1.80
     - 413 mV
     - 4.5 mA
   * - ff_wcs_85C_1v26, 0
     - 1.885 / 1.725 V
     - 4.27
     - 0.94
     - 682 mV
     - 5.3 mA
   * - ff_wcs_85C_1v26, 31
     - 1.642 / 1.587 V
     - not settled by 6 ns
     - 1.74
     - 670 mV
     - 13.1 mA
   * - ss_85C_1v14, 31
     - 1.372 / 1.350 V
     - 5.06
     - 3.66
     - 440 mV
     - 10.7 mA

Every run divides (1.9998 to 2.0000). Open. The peak Vce and settling misses are the start's
(The loop's start without overshoot). The t90 of 3.66 ns at ss_85C_1v14, code 31 misses the
specification's 3 ns: hot, slow transistors at 1.14 V need a 10.7 mA tail there, and the loop
reaches it slowly. The swing at ss_bcs_0C_1v14 (413 mV, plan 450 mV) is DR23's set point, which
still follows the rppd sheet. At ff_wcs_85C_1v26, code 31 the loop holds 13.1 mA in the tail and
the macro draws 39.9 mW (the power row is judged at typical). Each miss is listed in
``signoff/pending``.

A supply ramp with en tied high
-------------------------------

``make power-up`` ramps the supply from 0 to 1.26 V in 20 ns with en tied to it through 1 kohm
and the reference current ramping alongside, at ff_85C_1v26, code 0 (``signoff sim
signoff/warpi.toml power_up --corner ff_85C_1v26 --at code=0``, extracted core and bank,
schematic bias, buffer and divider, one run of 26 ns, 1194 s of analysis). The core starts
only at 20.7 ns, with the supply at 1.2595 V. vtail follows the supply up slowly (0.47 V at
20 ns) and is still rising when the oscillation appears (0.533 V at 20.7 ns), so the amplitude
jumps to 0.72 V single-ended at 21 ns and the peak Vce reaches 1.804 V (plan 1.45 V). The loop
then pulls vtail to 0.38 V, where the oscillation almost dies (28 mV at 22 ns), and rings
until about 25 ns before it settles at 373 mV single-ended and 1.39 V peak Vce. Open. It is the same fault as the start from en high at the
operating point (The loop's start without overshoot), and it is listed in ``signoff/pending``.

Mismatch
========

The divider slipped in one mismatch sample at the slow corner
-------------------------------------------------------------

The lo bench ran at codes 0 and 31 with five fixed-seed mismatch samples and the nominal part at
ss_0C_1v14 and ff_85C_1v26, the lo half of `make mismatch` (`signoff sim signoff/warpi.toml lo
--corner CORNER --at code=0,31 --samples 5`, extracted core and bank, L1 = 32.7 pH, the
replica's 360 ohm emitter resistor). Worst figures over the six runs at each point:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - t90
     - LO swing
     - peak Vce
     - divide ratio
   * - ss_0C_1v14, 0
     - 1.82 ns
     - 430 mV
     - 1.60 V
     - 2.0227 (sample 2), the others 1.9967 to 1.9998
   * - ss_0C_1v14, 31
     - 2.83 ns
     - 424 mV
     - 1.42 V
     - 2.0000 to 2.0002
   * - ff_85C_1v26, 0
     - 0.99 ns
     - 646 mV
     - 1.74 V (row 1.5 V, pending)
     - 1.9998 to 1.9999
   * - ff_85C_1v26, 31
     - 1.05 ns
     - 591 mV
     - 1.64 V (row 1.5 V, pending)
     - 1.9999 to 2.0000

Open. Sample 2 at ss code 0 misses the divide row. As in the nominal part before the replica's
emitter resistor, the divider at 61.8 GHz slips in the loop's start-up ring. Its divided periods
stretch to 43.9 and 42.1 ps between 3.0 and 3.3 ns, where the LO dips to 0.87 V peak-to-peak,
and run at 32.3 ps after that, but the ratio window (the last 3 ns of the 6 ns run) takes them in.

Closed with the reworked divider ("The divider's clock was too weak to cover the corners"). The
same five samples at ss_0C_1v14, code 0 (``signoff sim signoff/warpi.toml lo --corner
ss_0C_1v14 --at code=0 --samples 5``, extracted core and bank, L1 = 31.85 pH with the wire
loads) all divide, 1.99982 to 1.99996 and sample 2 at 1.99995. Their LO swing is 427 to 481 mV
and their peak Vce 1.77 to 1.80 V, which is the start's (pending vce_peak).

The trim held in mismatch at both corners
-----------------------------------------

Record, not a failure. The trim half of `make mismatch` (``signoff sim signoff/warpi.toml trim
--corner CORNER --samples 5``, extracted core and bank, on commit 3fd7179) ran the production
procedure on the nominal part and five fixed-seed mismatch samples at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - nominal part
     - five samples
     - final codes
   * - ss_0C_1v14
     - +175.58 MHz, code 5
     - -19.35 to +173.46 MHz
     - 5 and 6
   * - ff_85C_1v26
     - +30.81 MHz, code 23
     - -93.57 to +38.48 MHz
     - 23 and 24

Every sample is within the ±200 MHz row. The slow corner keeps the thin margin of its nominal
part (see "Trim landed two codes off at the slow corner"): its worst sample, +173.46 MHz, is
27 MHz inside the row, and one sample lands below 60 GHz (-19.35 MHz). The model's code slope,
which the procedure is to take its step from, is not built yet.

The 0.1 ps time step costs 9 to 19 MHz
--------------------------------------

The range bench at tt_27C_1v20 was run once at its 0.1 ps step and once at 0.05 ps
(``signoff sim signoff/warpi.toml range --corner tt_27C_1v20 --at max_step=0.05e-12``,
extracted core and bank, the reworked divider, L1 = 31.85 pH with the wire loads):

.. list-table::
   :header-rows: 1

   * - Code
     - 0.1 ps
     - 0.05 ps
     - change
   * - 0
     - 63.698 GHz
     - 63.717 GHz
     - 0.030 %
   * - 16
     - 59.032 GHz
     - 59.041 GHz
     - 0.015 %
   * - 31
     - 55.696 GHz
     - 55.708 GHz
     - 0.022 %

Open. The plan asks for less than 0.01 %. At 0.1 ps the frequency reads 9 to 19 MHz low, which
comes out of the trim's 200 MHz window, and 0.05 ps cost 1812 s of analysis against 1031 s,
which the sign-off run cannot afford until the settled start shortens the benches. The benches
keep 0.1 ps, and the case is listed in ``signoff/pending``.

The phase-noise step
--------------------

Record, not a failure. The plan lets the phase-noise bench use 0.2 ps once it reads within
0.05 dB of 0.1 ps at tt. The sign-off run of f07ca03 (0.1 ps) and one ``WARPI_PN_STEP=0.2p
signoff sim signoff/warpi.toml phase_noise --corner CORNER`` run at each corner (extracted core
and bank, same tree) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 ps
     - 0.2 ps
     - CPU, 0.1 / 0.2 ps
   * - tt_27C_1v20
     - -85.913 dBc/Hz
     - -85.885 dBc/Hz
     - 5663 / 2623 s
   * - ss_0C_1v14
     - -86.510 dBc/Hz
     - -86.476 dBc/Hz
     - 5734 / 3643 s
   * - ff_85C_1v26
     - -84.849 dBc/Hz
     - -84.822 dBc/Hz
     - 6635 / 3549 s

The 0.2 ps runs at ss and ff went four at a time on a busy machine, so their CPU time is high.
The estimate moves by 0.034 dB at most, so the bench now runs at 0.2 ps. The reference run's
frequency reads about 20 MHz lower at 0.2 ps, which the estimate does not use as a figure.

The trimmed frequency holds with the divider's pads open
--------------------------------------------------------

Record, not a failure. The trim reads the divided output with the tester's 50 ohm terminations
attached, and in service the pads are open. The lo bench at the code that ``make sim`` trims to
at tt_27C_1v20 (code 13), once with the terminations and once without (``signoff sim
signoff/warpi.toml lo --corner tt_27C_1v20 --at code=13 --at rterm=1e12``, extracted core and
bank), read 59.8738 and 59.8737 GHz, so opening the pads moves the LO by about 0.1 MHz. The
divider still divides with the pads open (1.99995), and swing and power are unchanged (538 mV,
26.29 mW).

Top-level wiring
================

The top level is not drawn, so the inter-block wiring is estimated from a floor plan kept as a
comment at the head of ``spice/warpi.spice``, with each net's length and layer. The core sits in
the middle with one transformer half under each side. The bank is turned so that its rails carry
on north from the core's collector columns, with a TopMetal2 strap of about 15 um on each side.
The bias sits north-west with its top edge facing south, the buffer west of the core, and the
divider beyond the bank's far end. Only there do the two rails come out side by side with
nothing between them, so the divider needs no crossing. West of the core c_n passes under the
c_p strap on Metal4, and c_p is drawn to the same length, so both collectors carry the same load.

The detector's followers are not beside the collectors. Qdet_p and Qdet_n sit on the bias cell's
top edge 25 and 17.5 um in from its corner, and the cell is 116 by 104 um, so they are fed by a
20 um branch off the buffer's taps. A follower pair of its own next to the collector straps would
save about 1.2 fF on each collector.

Each load is the length times the capacitance to substrate of the drawn width, taken from the
nominal capacitances of the kit's Magic extraction rules (area plus both edges):

.. list-table::
   :header-rows: 1

   * - Layer, width
     - Area, edge
     - Per um
   * - TopMetal2, 2 um
     - 3.233 aF/um2, 31.175 aF/um
     - 0.0688 fF
   * - Metal4, 0.3 um
     - 8.948 aF/um2, 29.083 aF/um
     - 0.0609 fF
   * - Metal3, 0.3 um
     - 11.994 aF/um2, 31.352 aF/um
     - 0.0663 fF

.. list-table::
   :header-rows: 1

   * - Capacitor to vss
     - Route
     - Load
   * - Cwire_c_p, Cwire_c_n
     - 69 um of TopMetal2 each: 15 to the bank, 9 to the transformer, 25 to the buffer, 20 from
       the rail ends to the divider
     - 4.75 fF
   * - Cwire_det_p, Cwire_det_n
     - 20 um of Metal4 each, to Qdet_p and Qdet_n
     - 1.22 fF
   * - Cwire_b_p, Cwire_b_n
     - 16 um of TopMetal2 each, to the transformer
     - 1.10 fF
   * - Cwire_vtail
     - 45 um of Metal3, 13 of them inside the bias
     - 2.98 fF

vbb (135 um), en_buf (210 um) and vbn (220 um) are bias nodes and carry no estimated load. The
estimates stand until the top level is drawn.

The wire loads took code 16 below the centre row
------------------------------------------------

With the loads in, the range bench at tt_27C_1v20 (`signoff sim signoff/warpi.toml range
--corner tt_27C_1v20`, extracted core and bank, schematic bias, buffer and divider, L1 = 32.7 pH)
moved every code down by 1.2 to 1.6 %, most at code 0, where the tank capacitance is smallest.
Each pair of runs shares one deck, the committed one (6 ns, read from 4 ns) and a revision that
reads 2 ns after an enable edge:

.. list-table::
   :header-rows: 1

   * - Deck, wire loads
     - code 0
     - code 16
     - code 31
   * - committed, none
     - 64.06 GHz
     - 59.19 GHz
     - 55.73 GHz
   * - committed, estimated
     - 63.05 GHz
     - 58.38 GHz (centre row 59 to 61, missed)
     - 55.05 GHz
   * - revised, none
     - 64.09 GHz
     - 58.77 GHz
     - 55.28 GHz
   * - revised, estimated
     - 63.06 GHz
     - 57.98 GHz
     - 54.57 GHz

Open, L1 not yet changed. Frequency goes as one over the square root of L1, because L2 follows
it. Scaling the tt shift of each end to the slow and fast corners by their tank capacitance, code
0 at ss_0C_1v14 falls from 61.85 to about 60.9 GHz and code 31 at ff_85C_1v26 from 58.31 to
about 57.5 GHz (estimates from the last sign-off run's figures). Both range rows then hold only
for L1 between about 31.6 and 32.1 pH, against 32.5 to 33.1 pH without the loads, so the loads
cost about a sixth of the range's slack. An L1 of 31.3 pH would put code 16 back at 59.65 GHz
but code 31 at ff near 58.8 GHz, over the 58.5 GHz row. About 31.85 pH leaves roughly 0.2 GHz
at both range rows and puts code 16 near 59.15 GHz at tt. It must be confirmed with the range
bench at the three corners.

Benches
=======

The entries below were met while moving every measuring bench to an enable edge at 0.1 ns and a
reading 2 ns after it. Each run is one ``signoff sim signoff/warpi.toml BENCH --corner
tt_27C_1v20`` with the extracted core and bank, the schematic bias, buffer and divider and the
current amplitude loop. The trim and phase-noise runs also carried the top level's estimated
wire capacitors, which the range, lo, loop and common_mode runs did not.

The benches read the loop's start-up ring at 2 ns
--------------------------------------------------

Open until the loop starts without overshoot. The current loop still rings after an enable
edge with a period near 1.3 ns, so nothing is settled 2 ns after the edge. At code 0 the loop
bench's collector envelope went 1.53, 0.37, 0.97, 0.61 and 0.82 V at 1.75, 2.75, 3.5, 4.25 and
4.75 ns, and the 10 % IREF step at 3 ns moved its level by only 0.53 %, which the post refuses.
The drift between the last two 50-period windows was 66, 369 and 907 MHz at codes 0, 16 and 31
(range), 70 and 97 MHz at codes 16 and 10 (trim), 478 MHz (phase-noise reference) and 165 MHz
(lo settled run, code 0), against the 5 MHz of the drift rows. In the lo bench at code 0 neither
run came within 2 % of the settled amplitude by 4.2 ns (10.2 % off in the enable run, 6.3 % in
the settled run), so settle_ns is left out with a note and the other figures stand.

The range bench also starts later than the lo bench. Its kick at the top of the edge decays
while the tail is still off, so the envelope rose at about 1.5, 1.75 and 2.0 ns at codes 0, 16
and 31, where the noise-seeded lo bench at code 0 was at 1.0 V by 1.25 ns.

Until then the measuring benches keep the start that they had, en high from the start, and read
from SETTLED_S = 4 ns. After an enable edge the current loop settles later than from the
operating point: the loop bench at tt_27C_1v20, code 0, from an edge at 0.1 ns still drifted by
22.1 mV in the nanosecond before its IREF step at 7 ns, against a step of 37.2 mV, so the post
refused it, and the range bench read 4 ns after an edge drifted 24.4, 46.9 and 7.4 MHz at
tt_27C_1v20, ss_0C_1v14 and ff_85C_1v26 (one run each, with the estimated wire loads and
L1 = 31.85 pH). The lo bench's runs are 6 ns again, with the divide ratio over their last
1.85 ns, which start after SETTLED_S.

The common-mode kick came before the tail gate rested
-----------------------------------------------------

Open with the current loop. With the differential mode held at rest the loop sees no
amplitude and drives vtail to its limit, and after the edge it gets there slowly: 0.74 V at
2 ns, 0.90 V at 4 ns and 0.93 V at 5.75 ns at code 0 (a run of the bench without its kick to
6 ns at 0.2 ps). At the kick, 2.1 ns, vtail was 0.751 V and still rose 28 mV in 0.2 ns, and
cm_ratio read 0.0016 at a tail below its largest, which flatters the ratio. Fix: the post now
refuses a kick while vtail moves by more than 1 % in the 0.2 ns before it, and the bench starts
again at the enabled operating point with en high from the start, where vtail rests at its
largest, until the loop reaches that point within 2 ns of an edge.

The runs cost twice the planned time per nanosecond
---------------------------------------------------

Measured on this machine with other simulations running beside them, the extracted macro took
57 CPU seconds per simulated nanosecond at 0.1 ps (range, 700 s analysis for 12.3 ns) against
the plan's 28. The lo bench took 521 s for its two 4.2 ns runs at 0.2 ps, about as much per
nanosecond as range at 0.1 ps. The other runs: trim 622 s of analysis for two readings (cpu_s
623 s), phase noise 2271 s for its 17 runs (cpu_s 2279 s, 21 minutes on two cores), loop 194 s,
common_mode 146 s. At these rates the three corners come to about 340 CPU minutes against the
budget's 220, most of it phase noise (114), trim with its five samples (about 100) and lo (52).

The sparse solver set most of the cost
--------------------------------------

Fixed. With the default sparse solver, 40 % of a range run's analysis time went into factoring
the matrix (a 1.5 ns run of the range deck at tt_27C_1v20, code 16, 0.1 ps: 78.4 s, of which
29.9 s factor and 43.2 s device load). With ``.option klu`` the same run took 47.9 s (3.9 s
factor) at the same 45444 iterations and 15014 time points, and its zero crossings matched the
sparse run's within 9 fs over 85 periods. KLU is kept away from .noise, which it breaks in this
ngspice (not tried here), so the transient decks take it and the noise density has a run of
its own on the sparse solver: the range, loop and common_mode decks, the trim's readings, and
the phase-noise bench's 17 transient runs after its separate ``pn_noise`` run. The lo bench keeps the sparse solver,
because its start is sized from .noise in the same deck.

One ``signoff sim signoff/warpi.toml BENCH --corner tt_27C_1v20`` run of each bench with KLU
(extracted core and bank, schematic bias, buffer and divider), against the sign-off run of
f07ca03 for range and the 0.2 ps run of the phase-noise step below:

.. list-table::
   :header-rows: 1

   * - Bench
     - sparse
     - KLU
     - figures
   * - range, three codes, 0.1 ps
     - 1406.8 s
     - 555.6 s
     - 63.6983, 59.0321 and 55.6963 GHz in both
   * - phase_noise, 0.2 ps
     - 2623 s of CPU (the step's own run)
     - 1309.8 s (cpu_s 1319.3 s)
     - -85.885 against -85.887 dBc/Hz

The drawn bias in every macro bench
-----------------------------------

Record. The bias now has its layout key in the macro's configuration, so every macro bench
simulates the core, bank and bias extracted together. It had been left out because it made a
range run about a third slower with the sparse solver. One lo run at ss_0C_1v14, code 31
(``signoff sim`` of the lo bench with the bias's layout key, extracted core, bank and bias), the
corner and code with the least LO swing, gave 451.36 mV of swing, t90 2.654 ns, peak Vce
1.536 V (1.411 V from the edge) and a divide ratio of 1.9998, against 450.89 mV and 2.729 ns
with the schematic bias in the sign-off run of f07ca03, and 731.7 s of analysis against 688.5 s.
The bias's own configuration keeps its DRC, LVS and start-up row. Its planted schematic fault
(the replica's decoupling capacitor ten times too wide) no longer reaches a macro bench, which
simulates the layout, so it moved to the bias's configuration, where LVS catches it (``signoff
run signoff/warpi_bias.toml``: SIGNOFF PASS, the fault caught).

The drawn bias moved code 16 below the centre row
-------------------------------------------------

Fixed. The sign-off run of 71ad3a4, the first with the bias's layout key in every macro bench,
was stopped after its range runs, because code 16 at tt_27C_1v20 read 58.946 GHz against the
specification's 59 to 61 GHz (centre_typical), where the schematic bias had given 59.032 GHz.
Code 0 at ss_0C_1v14 read 61.542 GHz (row at least 61.5) and code 31 at ff_85C_1v26
58.040 GHz (row at most 58.5). The cause is the drawn bias's own wiring on the collectors, which the schematic bias did
not carry: in the extracted bias netlist of the range run below, c_p has 0.360 fF to vss,
0.198 fF to the detectors' common emitter det, 0.031 fF to vdd and 0.027 fF to c_n (c_n alike),
about 0.6 fF a side. det follows the collectors' peaks, so its share counts for less, and the
shift of 86 MHz matches about 0.35 fF at the plan's 250 MHz a femtofarad. The fix is L1 from 31.85 to 31.62 pH. Frequency goes as
one over the square root of L1, since L2 follows it, so every code rises by about 0.36 %, which
leaves about 0.25 GHz at both range rows and puts code 16 near 59.16 GHz. The range bench at
tt_27C_1v20 with the new L1 (``signoff sim signoff/warpi.toml range --corner tt_27C_1v20``,
extracted core, bank and bias, one run, 967 s of analysis) read 63.822, 59.155 and 55.821 GHz at
codes 0, 16 and 31. The slow and fast corners are those of the sign-off run that the README
names.

The loop's start without overshoot
==================================

Open. The second cut's loop drives vtail up while the detector still sees nothing, so the tail
runs ahead of the amplitude and peak Vce reaches 1.73 V at ff_85C_1v26, code 0 from an enable
edge and about 2.0 V from en high at the DC operating point. The redesign below is not in the
macro yet: it needs the bias cell's schematic, layout and sign-off once more, and its loop still
settles too slowly. Its latest cut, attempt E at the end of this section, is a SPICE subcircuit
of the project with a bench of its own (``make start``). Attempts A to D ran in ngspice decks
around the extracted core and bank of a sign-off run, the bias, buffer and divider as SPICE
subcircuits, L1 = 32.7 pH and the lo bench's loads and seeded noise, run once each at
ff_85C_1v26 and ss_0C_1v14, codes 0 and 31, two runs of 3.5 ns at 0.2 ps (en high from the
start, then an enable edge at 0.1 ns). They are not part of the project.

What the core needs
-------------------

vtail was forced by a slow ramp, down from well above the settled value (about 0.03 V/ns, a
kick at 0.2 ns), so the envelope follows the quasi-static curve without the growth from noise.
The amplitude rises about 3.3 to 4.2 mV per mV of vtail above the level where the oscillation
dies:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - vtail where the amplitude dies
     - vtail at the settled amplitude (lo bench)
     - vtail for 1.45 V peak Vce
   * - ff_85C_1v26, 0
     - 0.345 V
     - 0.444 V (415 mV)
     - about 0.46 V
   * - ff_85C_1v26, 31
     - 0.435 V
     - 0.537 V (350 mV)
     - about 0.553 V
   * - ss_0C_1v14, 0
     - 0.505 V
     - 0.597 V (317 mV)
     -
   * - ss_0C_1v14, 31
     - 0.605 V
     - 0.727 V (293 mV)
     -

So at ff the tail may pass its settled level by only about 16 mV of vtail, and no level that is
fixed in vtail, or fixed in a replica diode's current, can start code 31 at ss and stay under
the ff limit at code 0: the start level must follow the code. A ramp up at 0.07 V/ns from
0.3 V showed the growth from noise as the other half of the fault: at ff code 0 the envelope
appeared only at 0.437 V, 1.35 ns after vtail had passed the level where the oscillation dies.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The error amplifier's tail fed from a wake mirror, a pMOS pair comparing det with rep that
       turns the amplifier on only once the detector sees an amplitude, and the start follower's
       lower diode given more current by code4 and code3
     - The follower, an nMOS from vdd, cannot lift vtail above about 0.55 V at ss_0C_1v14 (its
       gate stack needs more than 1.14 V), so code 31 there never starts. The pair also steered
       only 73 to 27 with 80 mV between its gates, so the amplifier was half awake with nothing
       detected.
   * - A start buffer in place of the follower (an nMOS pair that compares vtail with the start
       level and drives a 40 um pMOS pull-up, pull-up only, with half its tail current supplied
       to the diode side so that it lets go at balance), the start level from a weakly inverted
       8 um diode over an rppd of about 10 kohm so that it follows the corners, and the wake
       pair on a tap at 0.3 of Rset with a bleed of 60 % of its tail
     - The start level at the DC operating point lands inside every window above: 0.431 and
       0.541 V at ff codes 0 and 31, 0.575 and 0.675 V at ss. From en high at ff the peak Vce is
       1.424 V at code 0 and 1.417 V at code 31 (from 1.955 and 1.818 V with the wake alone),
       but from the enable edge the start buffer overshoots to 0.58 to 0.67 V of vtail and the
       peak Vce reaches 1.759 V at code 0 and 1.721 V at code 31. After the wake the loop
       settles slowly: at 3.5 ns the envelope is still moving at every case, ss code 0 takes
       3.0 ns to 90 %, and ss code 31 from the edge reaches 90 % at 2.82 ns and its divider
       reads 2.0214.
   * - Attempt C, on the current top (wire loads, L1 = 31.85 pH): B's start level with a
       follower that copies the tail's gate drive, a wake comparator with a Schmitt trigger
       reset while en is low, the error amplifier's output parked near vtail while it sleeps,
       and a differential kick of about 2 fF into each collector as vtail rises. Ten variants,
       43 runs of 3.5 ns
     - Peak Vce at ff meets 1.45 V in both runs (code 0 1.405 and 1.401 V, code 31 1.401 and
       1.442 V), and ff code 31 settles in 1.60 ns from en high (2.36 ns from the edge). ff code
       0 still rings with a period near 1.3 ns, and at ss the start fails: from the edge neither
       code 0 nor code 31 oscillates within 3.5 ns (ss code 0 divides 2.079), and from en high
       code 31 reaches 90 % only at 3.12 ns. The cut adds about 50 devices to the bias's 46.

Two causes remain. The detector reads only about 25 mV more at 80 mV of amplitude than at none,
so a wake threshold low enough for ss code 31 (whose start level gives 100 to 150 mV) is close
to the detector's own offset, and the amplifier wakes gradually and pushes weakly while it
does. The start level also sits up to 0.15 V below the settled vtail at ss, which the loop then
has to cover. The next cut should give the wake a sharp threshold with a little hysteresis
(reset while en is low, so that it cannot hold at the operating point with nothing detected)
and start nearer the settled level at ss, for example by taking the start level's corner shift
from the replica HBT, whose emitter follows the core's. The macro keeps the second cut's loop
until then, and the measuring benches read 4 ns after their enable edge.

Attempt C showed three more causes. A start level that lets ss code 31 oscillate (about 0.654 V
at the least, 293 mV of amplitude only at 0.727 V) needs a code step of about +137 mV at ss but
at most +109 mV at ff, and a level from a diode over an rppd scales its code step the wrong way
with the corner, while the follower's own offset (+15 to +28 mV at ff, 0 to -25 mV at ss)
narrows the spread further. At ss, code 31, the error amplifier's tail sits at 1.07 V on a
1.14 V supply and its pair splits only 60 to 40 with 106 mV between det_s and rep, so it pulls
vtail up at about 0.07 V/ns, which is also why the second cut starts slowly at ss. And the
comparator on a tap of Rset reads the detector 0.5 to 0.8 ns late while the set current
recovers from its sink's triode state. The kick fires when vtail passes 0.3 to 0.4 V, well
before the ss core can oscillate, and its two capacitors would lower the range (not
simulated). A stronger pull-down was not built, because the loop already undershoots after
the wake (ff code 0, 371 to 181 mV). The next cut needs a start level whose code step grows at
the slow corner (for example a triode replica of the tail with its drain at the emitter's
level), an error amplifier with headroom at 1.14 V, and a wake read from the detector itself.

Attempt D: a tail mirror with a trim loop
-----------------------------------------

The fourth prototype drives vtail from a mirror instead of from the error amplifier. The start
current of the code group flows into vtail, which is the gate of the core's tail and of a replica
of the tail at one fifth of its width (48 um, l = 0.13 um). An nMOS cascode holds the replica's
drain near the core's emitter level, which it takes from an HBT follower on vbb, so the replica
works in triode wherever the core's tail does. The error amplifier no longer reaches vtail. It
integrates on a 24 fF MIM with a 10 kohm rppd in series, and its output steers a pMOS pair whose
tail is a fixed share of the start current, so the trim is about plus or minus 29 % of the start
current at every code and the loop gain does not follow the code. A comparator on det against a
low-current HBT follower from vdd keeps the integrator reset and both amplifier inputs on rep until
the detector sees about a third of the final amplitude, and en low forces it asleep. The start
current and the trim tail are switched to a dump diode shaped like the tail while en is low, so the
enable edge does not move the DAC's drains, and a 10 by 10 um MIM from an inverter on en_n lifts
vtail by about 0.3 V at the edge.

The code steps and 60 % of the code-0 current come from their own pMOS line, sgate, fed by an
nMOS (l = 4 um) whose gate sits at one HBT Vbe. That current is about 1.4 times larger at
ss_0C_1v14 than at ff_85C_1v26, where a pgate mirror gives 0.87 times. With it the start level at
the operating point lands within 17 mV of the settled vtail at all four cases: 0.425, 0.535,
0.600 and 0.723 V at ff codes 0 and 31 and ss codes 0 and 31, against 0.448, 0.533, 0.598 and
0.727 V for the second cut's loop.

Runs: prototype decks as for attempts A to C (outside the project), on the current top (wire loads, L1 = 31.85 pH) and
the divider of build/xschem, with ``.option klu``, 0.2 ps, 3.5 ns, seeded noise of 55 uA, one run
each. Settle and t90 are counted from the edge at 0.1 ns in the enable run. Final figures of
variant d9, schematic bias, buffer and divider with the extracted core and bank:

.. list-table::
   :header-rows: 1

   * - Case, run
     - peak Vce
     - settle
     - t90
     - amplitude (c_p)
     - LO swing
     - divide ratio
   * - ff_85C_1v26 code 0, en high / edge
     - 1.310 / 1.311 V
     - 0.62 / 1.43 ns
     - 0.58 / 1.37 ns
     - 327 / 325 mV
     - 563 / 558 mV
     - 2.0000 / 1.9998
   * - ff_85C_1v26 code 31
     - 1.380 / 1.386 V
     - 1.08 / 1.76 ns
     - 0.46 / 1.00 ns
     - 340 / 338 mV
     - 591 / 586 mV
     - 2.0000 / 1.9997
   * - ss_0C_1v14 code 0
     - 1.283 / 1.286 V
     - 1.10 / 2.19 ns
     - 0.61 / 1.71 ns
     - 333 / 333 mV
     - 473 / 467 mV
     - 2.0000 / 2.0002
   * - ss_0C_1v14 code 31
     - 1.323 / 1.313 V
     - 1.85 / 2.31 ns
     - 0.95 / 2.14 ns
     - 294 / 282 mV
     - 456 / 440 mV
     - 2.0000 / 2.0068

Peak Vce meets 1.45 V in all eight runs with at least 64 mV to spare, and six of the eight
settle within 2 ns. The two enable runs at the slow corner miss. At ss code 31 vtail reaches
0.69 V 0.65 ns after the edge but needs another 0.75 ns for the last 30 mV, because the
follower that sets the replica's drain sits on vbb, which takes about 0.8 ns to recover when the
core turns on (its emitter reference falls from 0.49 to 0.29 V over that time at ff code 31).
The oscillation then grows from noise for another 0.75 ns, so the loop is still trimming at
3.5 ns, its LO swing is 440 mV and the divider reads 2.0068 over the last 1.5 ns. At ss code 0
the 0.39 mA start current charges vtail (about 1.2 pF, estimated from the lift at the edge) too slowly, and the run settles at 2.19 ns.

The final amplitude differs from the second cut's, whose amplifier tail is starved at both
corners (amp_s 1.195 V on 1.26 V at ff code 0), so that its input offset runs from +58 mV at ff
code 0 to -16 mV at ss code 31 (406, 348, 309 and 290 mV for the four cases, 6 ns settled runs of
the second cut in the same decks). The new amplifier holds det_s within -12 to +21 mV of rep, so
ff code 0 settles at 327 mV (19 % lower, LO swing 563 mV), ss code 0 at 333 mV (8 % higher)
and both codes 31 within 2 % of the second cut.

Failures met on the way, in the order found:

* The integrator's reset tied its output to vbn while the amplifier still drove 100 uA into it,
  which lifted vbn and every nMOS sink with it. The amplifier's det input is now switched to rep
  while asleep, so it idles balanced and the reset carries no current. Switching off the
  amplifier's tail instead kicked vint the wrong way at the wake (ff code 0 overshot to 1.459 V).
* A trim pair with an nMOS tail from vbn subtracted its idle current from the start current, which
  made the ss to ff ratio of the start current 0.75. The pMOS pair fed from the DAC's own lines
  fixed this and keeps the loop gain independent of the code.
* A 4 um pMOS trim pair at l = 0.3 um needed 0.8 V of gate drive, so its tail sat at 1.11 V on
  1.14 V and the trim did not move the current at ss (d4, d5). The pair is 16 um at l = 0.13 um.
* The DAC's drains fell from vdd to vtail at the enable edge and kicked the current lines through
  their gate-drain capacitance. vtail then ran 10 to 14 mV above its operating point for 1 ns and
  ff code 31 overshot to 1.585 V (d2). The dump diode removed most of it (1.386 V in d9).
* With a replica one twentieth of the tail, the mirror's time constant was 0.5 to 0.8 ns at code
  0 and the trim loop rang with a period near 2 ns. A replica at one fifth cut it in half, at the
  cost of 0.34 to 1.17 mA more supply current (code 0 to 31).
* A start current from pgate alone gave the slow corner 0.87 to 0.93 times the fast corner's,
  while the settled currents need about 1.15 at code 0 and 1.2 at code 31. The Vbe-referenced
  sgate line supplies that skew. It gives tt_27C_1v20 about the same skew as ss, which was not
  simulated here and may raise peak Vce at typical.

Still open: a faster settle of the replica's drain reference after the edge (the follower could
take its own low-impedance reference instead of vbb), and more start current at ss code 0 or a
smaller vtail capacitance. The cut adds 51 devices to the bias and removes the 5 of the start
clamp, 92 devices against 46, and about 1.2 mA of supply current at code 31.

Not yet in the macro: the cut needs the bias's schematic, layout and sign-off, and tt_27C_1v20,
the bias's start-up row, range and phase noise were not simulated with it.

The prototype decks of attempts A to D lived outside the project and were lost with the machine
they ran on, so the next cut is rebuilt from this section: the sizes given here (replica 48 um at
l = 0.13 um, integrator 24 fF with 10 kohm, trim pair 16 um at l = 0.13 um with a tail of a fixed
share of the start current for about plus or minus 29 %, kick MIM 10 by 10 um, sgate nMOS at
l = 4 um, 0.39 mA of start current at ss_0C_1v14 code 0) are all that remains of d9. The next cut
is drawn straight into the bias's schematic, so that its netlist is kept.

Attempt E: the third cut in the project
---------------------------------------

The fifth attempt rebuilds attempt D's idea from the sizes that the section above kept, as the
hand-written subcircuit spice/warpi_bias_cut3.spice (warpi_bias_cut3, 100 devices against the
second cut's 46, with code4, code3 and code2 as extra ports). ``make start`` copies the top level
and the lo deck into build/start with the third cut in place of the second and runs the lo bench
through start/warpi_start.toml: extracted core and bank, the buffer and divider as schematics,
the top level's wire loads, the lo bench's loads and seeded noise, both runs of 6 ns at 0.2 ps.
The cut keeps the second cut's reference, en_buf rail, vbb stack and detector, and adds:

* a start current that flows into vtail, the gate of the core's tail and of a replica at one
  fifth (48 um, l = 0.13 um) whose drain a cascode holds at ef, a follower's copy of the core's
  emitter level taken from a second, unloaded diode stack like the vbb stack. The start current
  comes from a DAC on code4, code3 and code2 (steps of four codes) fed by sn, a line from an nMOS
  at l = 4 um with its gate at one HBT Vbe (1.35 times the fast corner's current at the slow
  corner), copied 3.5 times into vtail while enabled and into a dump diode while not;
* a trim: a pMOS pair whose tail is 5.4 times the DAC's current, so plus or minus 44 % of the
  start current at every code, steered by vint against vtref (20 uA in an rppd, about 0.3 V);
* an error amplifier (det_s against rep) integrating on vint, about 40 fF with 10 kohm;
* a wake comparator on det_s against rep_low, rep lowered by about 140 mV in an rppd matched to
  Rset, which holds vint on vtref and the amplifier's input on rep until the detector sees about
  half the set amplitude, and is reset while en is low;
* a fast pull-down: a pMOS pair on det_s against rep_hi (rep raised about 50 mV) that sinks up to
  0.4 mA from vtail, faster than the integrator and vtail's own pole;
* a 10 by 10 um MIM from en_d that lifts vtail at the enable edge.

The start levels were set at the DC operating point with en high (ngspice ``op`` of the whole
macro with the schematic core and bank), against the settled vtail of earlier lo runs, and the
loop in short runs from the enable edge (the lo deck's circuit with the extracted core and bank,
a 10 uA noise current, 2.5 to 4 ns). Those runs were exploration decks outside the project; the
figures below are all from ``make start``. Failures met on the way, in the order found:

* The DAC's code switches sat above their current sources, and at ss_0C_1v14 their gates had too
  little drive over the 0.4 V drains, so the code steps lost current at the slow corner. The
  switches now sit under the sources with the whole supply on their gates.
* The DAC's copies at l = 0.3 um ran 6 to 12 % over their ratio at the fast corner, whose drains
  sit highest; they are at l = 1 um.
* The trim pair's tail starved at the slow corner (its drain at 1.08 V on 1.14 V), so it
  carried only 2.3 times the DAC's current instead of 5.4 and ss code 28 started at 0.69 V. vtref
  moved to a resistor at about 0.3 V, and the DAC's pMOS diode and its copies doubled in width.
* A wake comparator on det against a follower from vdd at a few microamperes tripped 0.3 to
  0.6 ns after det passed its reference: its pMOS pair, with its gates near 0.35 V, left its
  tail only 0.1 to 0.16 V at the slow corner. Wider pair devices, more tail current and a skewed
  inverter brought the delay to 0.2 to 0.3 ns, and the comparison moved to det_s against
  rep_low, whose 125 uA follower is stiffer than the few-microampere one.
* With the wake at a third of the amplitude, the integrator pushed the trim up while the swing
  was still growing and the amplitude ran past its set level (482 mV at ff code 0 with the
  schematic core and bank, part of it the creep below). A wake at four fifths of the set
  amplitude was never reached by ss code 31 from its low start level, so the wake came back to
  about half once the fast pull-down below caught the overshoot.
* With the cascode's reference on the vbb stack (first its emitter node, then a follower on its
  top node), the replica's drain fell 7 to 10 mV as the swing grew, because the core's base
  current loads that stack, and vtail rose with it; the settled run of an earlier make start
  variant at ff code 0 rang with a period near 2.4 ns. The reference now comes from a second
  stack that the bases do not load. The rise at the wake that remained had the cause below.
* vtail still rose 10 to 25 mV at the wake while the integrator moved the right way
  (tt_27C_1v20 code 31: about 430 mV, peak Vce 1.454 V). The cause taken was the reset switch's gate
  charge on vtref, a node of about 40 fF on a 20 uA resistor (estimated, not probed): with a
  10 by 10 um MIM on vtref and a smaller switch the rise went away and tt code 31 read 1.407 V.
* The integrator alone could not stop the swing once it passed its set level, because vtail's
  own pole is about 0.25 ns. With the fast pull-down and steps 15 % smaller, peak Vce at
  tt_27C_1v20 code 31 went from 1.443 to 1.390 V in the short runs (the two changes were not
  run apart). At 0.4 mA with its threshold 35 mV above rep it also pulled the swing 16 % under
  its set level at ff code 0, so its threshold moved to about 50 mV.

Runs: ``make -j6 start START_CASES="ff_85C_1v26.0 ff_85C_1v26.31 ss_0C_1v14.0 ss_0C_1v14.31
tt_27C_1v20.0 tt_27C_1v20.31" START_DIR=build/start/final`` on commit 1c5c55d, one run each.
Settle is counted from each run's start (the edge at 0.1 ns in the enable run), t90 from the
edge against the settled run's swing:

.. list-table::
   :header-rows: 1

   * - Case
     - peak Vce, en high / edge
     - settle, en high / edge
     - t90
     - amplitude (c_p)
     - LO swing
     - vtail
   * - ff_85C_1v26 code 0
     - 1.328 / 1.325 V
     - 2.48 / 3.05 ns
     - 1.39 ns
     - 337 mV
     - 573 mV
     - 0.430 V
   * - ff_85C_1v26 code 31
     - 1.390 / 1.389 V
     - 1.68 / 1.67 ns
     - 1.16 ns
     - 349 mV
     - 601 mV
     - 0.538 V
   * - ss_0C_1v14 code 0
     - 1.273 / 1.275 V
     - 2.80 / 3.89 ns
     - 1.85 ns
     - 319 mV
     - 458 mV
     - 0.600 V
   * - ss_0C_1v14 code 31
     - 1.335 / 1.326 V
     - 4.54 ns / not within 6 ns
     - 4.02 ns
     - 306 mV
     - 464 mV
     - 0.735 V
   * - tt_27C_1v20 code 0
     - 1.347 / 1.332 V
     - 2.29 / 2.53 ns
     - 1.40 ns
     - 335 mV
     - 529 mV
     - 0.522 V
   * - tt_27C_1v20 code 31
     - 1.407 / 1.399 V
     - 1.28 / 2.04 ns
     - 1.33 ns
     - 345 mV
     - 555 mV
     - 0.632 V

Peak Vce meets 1.45 V in all twelve runs, the highest 1.407 V at tt_27C_1v20 code 31, against
1.978 V for the signed-off macro. Every run divides by 2.0000 and every LO swing is 458 mV or
more. Three misses remain. Only ff code 31 settles within 2 ns from both starts. ss_0C_1v14 code
31 starts slowly (t90 4.02 ns against 2.5 ns): its start level at the operating point is about
0.70 V against 0.735 V settled, so the swing grows from noise for about 2 ns and then waits at
about 230 mV for the wake. The sn line gives the slow corner 1.35 times the fast corner's
current, but also gives typical 1.31 times, while the core needs about 1.15 times the fast
corner's tail current at ss code 31 and about the same as the fast corner at tt code 31 (the
table of the amplitude over codes and corners). Steps 12 % larger (short runs) brought ss code 31
only from 3.2 to 3.0 ns to 90 % and took tt code 31 to 1.430 V, so the start level needs a line
that follows the process more than the temperature. At code 0 the loop is slow after the wake: at ff
the pull-down takes the swing 11 % under its settled level, at ss the swing waits 8 % under it,
and in both the integrator needs about a nanosecond to close the gap, which sets the settling
at 2.3 to 3.9 ns at code 0.

The start current steps by groups of four codes, so code 28 starts at code 31's level with less
need. ``make -j3 start START_CASES="ff_85C_1v26.28 tt_27C_1v20.28 ss_0C_1v14.16"
START_DIR=build/start/mid`` (same commit, one run each) read peak Vce 1.406 / 1.395 V at ff code
28 (settle 1.69 / 1.44 ns), 1.425 / 1.414 V at tt code 28 (1.34 / 2.09 ns), and 1.330 / 1.333 V
at ss code 16 (4.03 / 5.18 ns, t90 2.68 ns), en high / edge. tt code 28 leaves the least margin
to 1.45 V.

Not simulated with the third cut: the crossings, mismatch, range, trim, phase noise, the loop
and common-mode benches, the power-up ramp, the bias's start-up row and codes other than 0, 16,
28 and 31. The cut's supply current was not measured on its own.


Real-number model
=================

The model evaluates equation 5 of the reference paper ("Transformer-coupled pi-network
differential CMOS oscillator circuit topology", section 2.1) with L1' = (1 + k) L1,
L2' = (1 + k) L2, and C1', C2' and the HBT input capacitance per code. The specification writes
the model as f0 = 1/(2 pi sqrt(Leff C1'C2'/(C1' + C2'))). With the base winding and the input
capacitance in the network, the Leff that makes that form hold is itself a function of the
capacitances and so changes with the code, so the model evaluates equation 5 directly, which is
the form the paper derives. Its testbench checks it against the lower root of the real part of
the denominator of the paper's equation 4 on a known network.

Icarus refused parts of SystemVerilog that the model first used
---------------------------------------------------------------

Fixed in the model's source. Icarus Verilog 13 (``iverilog -g2012``) would not bind a
``parameter string`` passed to an instance ("Unable to bind variable"), so the file name is an
untyped parameter. It mishandles ``?:`` on strings and ``$sscanf`` into a string array, so the
parser splits lines by hand. It reads ``"\r"`` as the letter r, so white space is compared by
character value, and ``%g`` reads a lone "." as zero, so a number must hold a digit. Functions
with output arguments are refused, so the readers are tasks. ``/usr/bin/iverilog`` is version 12
and fails on ``continue``; the one on PATH is 13, and the model's tests fail on an older one.

One large-signal scalar left 0.47 % at code 0
----------------------------------------------

Open (attempt 1). The model bench at tt_27C_1v20 (``signoff sim signoff/warpi.toml model
--corner tt_27C_1v20``, extracted core and bank, schematic bias, buffer and divider, before the
bias's layout key) fitted C1' and Cin from the HBTs' operating-point capacitances, C2' from
equation 5 at each code's small-signal loop resonance, and the one scalar at code 16
(1.01856). The model then read 0.474 % high at code 0, 0.404 % at code 1 and 0.346 % at code 2,
and at most 0.132 % from code 16 up, against the specification's 0.3 %. Its slope at code 16 was
232.73 MHz a code against the transistors' 232.50 (0.10 %, DR5 asks 5 %).

The cause is that the transistors' frequency over the small-signal resonance is not the same at
every code: 1.0138 at code 0, 1.0186 at code 16 and 1.0172 at code 31. It is not the time step,
because codes 0 and 16 rerun at 0.1 ps read 0.022 and 0.024 % lower, which moves their ratio by
0.002 %. Holding the AC run's tail gate at code 16's settled vtail (0.588 V) at every code
spread the ratio over 1.35 %, and each code's own settled vtail (0.531 V at code 0 to 0.623 V
at code 31) brought it to 0.48 %, which is the attempt recorded here. The rest likely follows
the tail current, since the HBTs' input capacitance runs from 20.6 to 31.3 fF over the codes
and the small-signal value at the operating point need not be the large-signal average. That
is an inference, not yet tested. The HBTs' share of the single-ended tank capacitance is
nearly flat (0.244 at code 0, 0.242 at code 31). The 0.1 ps check that the plan asks at
ff_85C_1v26 codes 0, 16 and 31 is in The model at the three corners.

The drift over temperature misses its stretch row
-------------------------------------------------

Open, stretch. In the same run the model put the 27 C trim at code 13 and read +175 MHz at 0 C
and -411 MHz at 85 C (drift_stretch, within 300 MHz), -6.66 MHz/K at code 16. Transistor runs
at code 13 gave +214 and -535 MHz, and -8.8 MHz/K at code 16, so the transistors drift more
than the model says: the ratio of transistor to small-signal frequency moves from 1.0191 at
0 C to 1.0163 at 85 C, while the model keeps the 27 C scalar. Nothing in the macro compensates
the drift, and which devices set it was not taken apart.

The same bench with the bias's layout key and the 50-period reading (``WARPI_MODEL_WORKERS=6 make
model CORNER=tt_27C_1v20``, extracted core, bank and bias) gave 0.480 % at code 0, a slope at
code 16 of 232.19 MHz against the transistors' 230.35 (0.80 %), a scalar of 1.0184, and a drift
of -426 MHz at code 12, -6.72 MHz/K at code 16. This run wrote the tester's
rtl/warpi_model_tt_27C_1v20.params then. It took 9009 s of CPU.

With L1 = 31.62 pH (The drawn bias moved code 16 below the centre row) the same command
(``WARPI_MODEL_WORKERS=7 make model CORNER=tt_27C_1v20``, 9064 s of CPU, about 19 minutes on
the machine's 8 cores) rewrote the tester's file: 0.479 % at code 0, 0.413 % at code 1,
0.302 % at code 3 and under 0.3 % from code 4 up (0.132 % at code 31), a scalar of 1.0184, a
slope at code 16 of 232.40 MHz against the transistors' 232.22 (0.08 %), the trim at code 13
and -422 MHz at 85 C, -6.76 MHz/K at code 16, and an HBT share of 0.243 at code 0 and 0.242 at
code 31. The transistors read 63.872, 59.214 and 55.878 GHz at codes 0, 16 and 31. The error
rises steadily from code 16 towards code 0, where the most bank units are off, which points at
the off switches' junctions, whose capacitance the small-signal run takes at the DC bias and the
oscillator averages over the swing.

That inference was tested and does not hold. The extracted bank alone (the netlist of that
run, tt_27C_1v20), driven differentially at 60 GHz about 1.2 V by 1 mV and by 0.38 V
single-ended, gives a fundamental capacitance at c_p of 97.000 and 97.003 fF at code 0,
127.280 and 127.044 fF at code 16, and 152.482 and 152.144 fF at code 31 (three ngspice decks
outside the project, 0.1 ps, KLU, 1 ns each, read over 30 periods from 0.5 ns). The off
switches add nothing under the swing. The on switches lose about 0.2 % of the bank under it,
which accounts for roughly 0.06 % of frequency between codes 0 and 16 against the 0.47 % seen,
so the bank is not the main cause, and the code-dependent part of the large-signal shift lies
in the core: its tail current, which rises from code 0 to code 31 with the settled vtail, is
the next candidate.

The model bench cost four times its plan
----------------------------------------

The first run took 6074 s of analysis (cpu_s 6159 s, 55 minutes on two workers) for its 32
transistor runs of 5.955 ns at 0.2 ps with KLU, 160 to 186 s each, about 28 s per simulated
nanosecond, where the plan gives the bench 25 CPU minutes a corner. With the bias extracted the
runs of 5.0 ns took about 220 s each, because the drawn bias costs about half as much again per
time step as its schematic (a 1.5 ns run of the range deck with KLU: 96.7 against 66.0 s). The 0.2 ps step hardly
helps, because the solver's own error control sets most steps. The reading now takes 50
periods from 4 ns and the drift from its two halves, so a run stops near 5.0 ns. The rest of
the cost is the loop's 4 ns ring (The loop's start without overshoot). At about 150 CPU
minutes a corner the bench does not fit beside the other benches in CI's 120 minutes, so it
runs by ``make model`` (model/warpi_model.toml) outside the sign-off run until the settled
start shortens it.

The model at the three corners
------------------------------

Open. ``WARPI_MODEL_WORKERS=8 make model CORNER=...`` was run at ss_0C_1v14, ff_85C_1v26 and
tt_27C_1v20, in that order, in a clean clone of a364857 (extracted core, bank and bias,
L1 = 31.62 pH, schematic buffer and divider, one run each, nothing else on the machine's 8
cores):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_0C_1v14
     - tt_27C_1v20
     - ff_85C_1v26
   * - max_error_pct (row 0.3 %)
     - 0.340 at code 31
     - 0.479 at code 0
     - 0.616 at code 0
   * - codes over 0.3 %
     - 30, 31
     - 0 to 3
     - 0 to 5
   * - slope at code 16, model / transistors (MHz a code)
     - 230.33 / 243.59 (-5.44 %)
     - 232.40 / 232.22 (+0.08 %)
     - 224.59 / 217.46 (+3.28 %)
   * - large-signal scalar
     - 1.0140
     - 1.0184
     - 1.0177
   * - HBT share at codes 0 and 31
     - 0.254, 0.265
     - 0.243, 0.242
     - 0.232, 0.230
   * - transistors at codes 0, 16, 31 (GHz)
     - 61.793, 56.907, 53.472
     - 63.872, 59.214, 55.878
     - 65.862, 61.516, 58.340
   * - CPU, wall
     - 8141 s, 18.5 min
     - 9657 s, 24.1 min
     - 8451 s, 19.2 min

The typical run rewrote rtl/warpi_model_tt_27C_1v20.params byte for byte, so the bench is
repeatable. model_agreement misses at every corner, and at ss_0C_1v14 the slope at code 16 also
misses the plan's 5 % (DR5): the transistors' step there is larger than the model's because their
ratio to the small-signal resonance falls by about 0.022 % a code from code 8 up (1.0152 at code 8,
1.0140 at code 16, 1.0105 at code 31), which adds about 12 MHz to each step. The ratio's shape
differs by corner: at ss it rises from 1.0127 at code 0 to a peak at code 8 and falls to code 31;
at tt it rises from 1.0135 to 1.0184 at code 16 and falls to 1.0171; at ff it rises steadily from
1.0115 to 1.0181 at code 24 and stays there. At ff it follows the HBTs' input capacitance share of
the tank closely (correlation 0.98 over the 32 codes, 0.80 at tt, -0.63 at ss), so no single
variable of the block simulation explains it at every corner.

A test of one more candidate: the large-signal shift is not the harmonics' (Groszkowski's)
shift. The transistor runs' differential collector voltage, taken over the 50 periods that the
bench reads, holds a third harmonic of 0.07 to 0.45 % of the fundamental and a fifth of at most
0.11 %, so -1/2 sum (n^2 - 1) (Vn/V1)^2 is at most 0.008 % at any code and corner, against the
0.46 to 0.65 % spread of the ratio (a script outside the project over the runs' waveform files).
With the bank's swing excluded earlier, the rest lies in the HBTs' large-signal capacitances,
whose describing-function value the small-signal operating point does not give.

The 0.2 ps step of the model's transistor runs was checked against 0.1 ps at ff_85C_1v26, codes
0, 16 and 31, as the plan asks: the decks of that run (build/model.ff_85C_1v26/spec/model/
ff_85C_1v26/model_tran_85c_codeN.sp) with ``tran 0.1p ... 0 0.1p``, run by ``ngspice -b`` in the
same folder, three at once, and read as the bench reads them (50 periods from 4 ns). 0.1 ps
reads 65.8808, 61.5322 and 58.3543 GHz against 65.8617, 61.5163 and 58.3403 GHz at 0.2 ps, so
0.2 ps reads 0.029, 0.026 and 0.024 % low. That fits the plan's 0.05 % estimate, and, being
nearly the same at every code, it moves the model's error by at most 0.005 %. The 0.1 ps runs
took about 1080 s of analysis each against about 260 s at 0.2 ps.

The trim on the model's table
-----------------------------

Record. The trim takes its first step from the typical model's table
(rtl/warpi_model_tt_27C_1v20.params, swept by the model itself) scaled by the code-16 reading,
and its one move from the model's relative step. In the sign-off run of 3dbb9f9 (extracted
core, bank and bias, L1 = 31.62 pH) the first step landed on the final code at every corner and
in every mismatch sample, so no part moved:

.. list-table::
   :header-rows: 1

   * - Part
     - first step
     - final code
     - error from 60.00 GHz
   * - tt_27C_1v20
     - 13
     - 13
     - -55.66 MHz
   * - ss_0C_1v14
     - 5
     - 5
     - +140.01 MHz
   * - ff_85C_1v26
     - 22
     - 22
     - +109.49 MHz
   * - tt_27C_1v20, mismatch samples 1 to 5
     - 12, 13, 13, 14, 13
     - 12, 13, 13, 14, 13
     - -27.70, -8.11, +95.11, -134.97, +100.75 MHz

At ss_0C_1v14 code 5 reads +140 MHz, and the model's relative step predicts code 6 at
59.826 GHz, 174 MHz low, so the nearer-neighbour test keeps code 5. Each trim took two readings and
about 1100 CPU seconds (1018 to 1113 s).
