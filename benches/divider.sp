Warpi test divider testbench
.param vdd=1.2
* 60 GHz is in every corner's code range, and 0.29 V is the collectors' smallest swing
.param fin=60e9 ain=0.29
.param rpad=50 en_on=1 en_start=0
.param inoise=11.7u
.csparam fin_hz={fin}

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Vidd vdd vdd_div 0

* the macro's own bias, its reference from a kit pMOS mirror, and en with a 50 ps edge at 0.1 ns
* (en_start holds en high from t = 0 for the small-signal run)
Iref_ideal ref_gate 0 100u
XMref_in ref_gate ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMref_out iref ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cline iref 0 2p
Ven en_src 0 PWL(0 {vdd*en_start} 100p {vdd*en_start} 150p {vdd*en_on})
Ren en_src en 1k
* no core here: the loop's detector inputs sit at vdd and vtail drives nothing
Xbias iref en vdd vdd vbb vtail_idle vbn en_buf vdd 0 warpi_bias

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

* The symmetric operating point is a balance the divider only leaves on noise, so a seeded
* current near the thermal level of one latch load is put across the master. Its samples
* sit off the stop time's grid, where a breakpoint makes ngspice give up with a 1e-25 s step.
Vnoise noise_unit 0 TRRANDOM(1 0.2p 0.07p 1 0)
Bnoise xdiv.m_p xdiv.m_n I={inoise}*v(noise_unit)

.option method=gear reltol=1e-4 seed=1

.control
set num_threads=1
* analysis time, through a file because rusage sets no variable; reset starts it again
set analysis_s = 0
save v(out_p) v(out_n) v(in_p) v(in_n) v(en) i(vidd) i(vpad) i(vinp) i(vinn)

* tester pads attached, 2.8 ns so that 51 GHz in still gives 30 whole periods after 1.4 ns
tran 0.2p 2.8n 0 0.2p
let in_diff = v(in_p) - v(in_n)
let out_diff = v(out_p) - v(out_n)
wrdata divider_pads.data in_diff out_diff v(en)
meas tran diff_max max out_diff from=1.4n
meas tran diff_min min out_diff from=1.4n
let out_swing_mv = (diff_max - diff_min) / 2 * 1000
echo "out_swing_mv = $&out_swing_mv"
let isup = i(vidd) + i(vpad) - i(vinp) - i(vinn)
meas tran isup_avg avg isup from=1.4n
let supply_ma = isup_avg * 1000
echo "supply_ma = $&supply_ma"
rusage time > rusage.txt
let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
set analysis_s = $&spent

* Input admittance per side at fin, divider enabled. The followers' capacitance and their
* negative conductance both load the tank, and with en low only the junctions would show.
alterparam en_start=1
reset
ac lin 1 $&fin_hz $&fin_hz
let yin = -i(vinp) / v(in_p)
let cin_ff = imag(yin) / (2 * pi * frequency) * 1e15
let gin_ms = real(yin) * 1000
echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"
rusage time > rusage.txt
let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
set analysis_s = $&spent

* pads open, as in service, on the on-chip pull-ups alone
alterparam en_start=0
alterparam rpad=1e12
reset
tran 0.2p 2.8n 0 0.2p
let in_diff = v(in_p) - v(in_n)
let out_diff = v(out_p) - v(out_n)
wrdata divider_open.data in_diff out_diff v(en)
meas tran open_max max out_diff from=1.4n
meas tran open_min min out_diff from=1.4n
let open_swing_mv = (open_max - open_min) / 2 * 1000
echo "open_swing_mv = $&open_swing_mv"
rusage time > rusage.txt
let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
set analysis_s = $&spent

* en held low
alterparam rpad=50
alterparam en_on=0
reset
op
let off_current_ua = (i(vidd) + i(vpad) - i(vinp) - i(vinn)) * 1e6
echo "off_current_ua = $&off_current_ua"
rusage time > rusage.txt
let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
set analysis_s = $&spent
echo "analysis_s = $analysis_s"
.endc

.end
