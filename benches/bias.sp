Warpi bias start-up into the core centre tap
.param vdd=1.2
.param t_iref=0

* supply
Vsupply supply 0 pwl(0 0 100p {vdd})
Rsupply supply vdd 0.1
Vground vss 0 0

* transceiver reference: kit pMOS mirror of an ideal 100 uA, 2 pF of line
Iideal iref_gate 0 pulse(0 100u {t_iref} 100p 100p 1 2)
Xiref_diode iref_gate iref_gate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
Xiref_source iref iref_gate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
Cline iref 0 2p

* enable held low, core idle
Ren en 0 1k

* block under test, its supply current sensed
Vbias_supply vdd vdd_bias 0
xbias iref en c_p c_n vbb vtail vbn en_buf vdd_bias vss warpi_bias
xcore c_p c_n b_p b_n vtail vss warpi_core
xtf c_p c_n b_p b_n vdd vbb warpi_transformer

.option method=gear reltol=1e-4

.control
* analysis time, through a file because rusage sets no variable; reset starts it again
set analysis_s = 0

* case 1: supply and IREF together, case 2: IREF 10 ns after the supply
foreach delay 0 10n
  alterparam t_iref=$delay
  reset
  tran 20p 100n

  * the run must reach its end, because the last point is the final value
  let last = length(time) - 1
  if time[last] < 99.9n
    echo error: transient stopped at $&time[last] s with IREF at $delay s
    quit 1
  end

  * last entry into the 2 % band round the final vbb
  let vbb_final = v(vbb)[last]
  let band = abs(v(vbb) - vbb_final) - 0.02 * vbb_final
  let t_settle = -1
  meas tran t_settle when band=0 cross=last
  if t_settle < 0
    echo error: no settling time found for vbb with IREF at $delay s
    quit 1
  end

  let t_start_ns = (t_settle - $delay) * 1e9
  let vdd_minus_vbb_v = v(vdd)[last] - vbb_final
  let v_iref_v = v(iref)[last]
  let vbn_v = v(vbn)[last]
  let bias_supply_ma = i(Vbias_supply)[last] * 1e3
  print t_start_ns vdd_minus_vbb_v v_iref_v vbn_v bias_supply_ma

  rusage time > rusage.txt
  let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
  set analysis_s = $&spent
end
echo "analysis_s = $analysis_s"
.endc

.end
