Warpi test divider testbench
.param vdd=1.2
.param fin=60e9 ain=0.35
.param ren=100 rdis=1e12 rpad=50
.param inoise=11.7u
.csparam fin_hz={fin}

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Vidd vdd vdd_div 0

* bias stand-in, en_buf pulled to 0 V through rdis for the off run
Iref vdd vbn 100u
Xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ren vbn en_buf {ren}
Rdis en_buf 0 {rdis}

* tank stand-in
Vinp src_p 0 DC {vdd} SIN({vdd} {ain} {fin}) AC 1
Vinn src_n 0 DC {vdd} SIN({vdd} {-ain} {fin}) AC 1 180
Rinp src_p in_p 100
Rinn src_n in_n 100

Xdiv in_p in_n out_p out_n en_buf vbn vdd_div 0 warpi_divider

* tester pads
Vpad vdd pad_supply 0
Rpad_p pad_supply out_p {rpad}
Rpad_n pad_supply out_n {rpad}
Cpad_p out_p 0 60f
Cpad_n out_n 0 60f

* The symmetric operating point is a balance the divider only leaves on noise, so a
* seeded current at the thermal level of one 300 ohm load is put across the master.
Vnoise noise_unit 0 TRRANDOM(1 0.2p 0 1 0)
Bnoise xdiv.m_p xdiv.m_n I={inoise}*v(noise_unit)

.option method=gear reltol=1e-4 seed=1

.control
set num_threads=1
save v(out_p) v(out_n) v(in_p) v(in_n) i(vidd) i(vpad) i(vinp) i(vinn)

* tester pads attached
tran 0.2p 2.21n 0 0.2p
let in_diff = v(in_p) - v(in_n)
let out_diff = v(out_p) - v(out_n)
wrdata divider_pads.data in_diff out_diff
meas tran diff_max max out_diff from=1n
meas tran diff_min min out_diff from=1n
let out_swing_mv = (diff_max - diff_min) / 2 * 1000
echo "out_swing_mv = $&out_swing_mv"
let isup = i(vidd) + i(vpad) - i(vinp) - i(vinn)
meas tran isup_avg avg isup from=1n
let supply_ma = isup_avg * 1000
echo "supply_ma = $&supply_ma"

* input capacitance per side at fin
ac lin 1 $&fin_hz $&fin_hz
let yin = -i(vinp) / v(in_p)
let cin_ff = imag(yin) / (2 * pi * frequency) * 1e15
echo "cin_ff = $&cin_ff"

* pads open, as in service, on the on-chip pull-ups alone
alterparam rpad=1e12
reset
tran 0.2p 2.21n 0 0.2p
let in_diff = v(in_p) - v(in_n)
let out_diff = v(out_p) - v(out_n)
wrdata divider_open.data in_diff out_diff
meas tran open_max max out_diff from=1n
meas tran open_min min out_diff from=1n
let open_swing_mv = (open_max - open_min) / 2 * 1000
echo "open_swing_mv = $&open_swing_mv"

* en_buf held at 0 V
alterparam rpad=50
alterparam ren=1e12
alterparam rdis=1
reset
op
let off_current_ua = (i(vidd) + i(vpad) - i(vinp) - i(vinn)) * 1e6
echo "off_current_ua = $&off_current_ua"
.endc

.end
