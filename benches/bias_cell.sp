Warpi bias cell alone: vbb start-up with the core's base current, en low
.param vdd=1.2
.param t_iref=0

* supply
Vsupply supply 0 pwl(0 0 100p {vdd})
Rsupply supply vdd 0.1
Vground vss 0 0

* the macro benches' IREF source: kit pMOS mirror of an ideal 100 uA, 2 pF of line
Iideal ref_gate 0 pulse(0 100u {t_iref} 100p 100p 1 2)
XMref_in ref_gate ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMref_out iref ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cline iref 0 2p

* the core's collectors at vdd through the transformer's primary windings (1.5 ohm each at DC)
Rc_p vdd c_p 1.5
Rc_n vdd c_n 1.5

* The core's base current out of vbb: both bases at the balanced operating point with the full tail
* draw 5.4 uA at tt, 6.9 uA at ss_0C_1v14 and 3.6 uA at ff_85C_1v26 (core_osc without its kick);
* 7 uA here, rising with the supply.
Ibase vbb 0 pwl(0 0 100p 7u)

* enable held low
Ren en 0 1k

Xdut iref en c_p c_n vbb vtail vbn en_buf vdd vss warpi_bias

.option method=gear reltol=1e-4

.control
save v(vbb) v(vdd) v(iref) v(vbn)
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

  * last entry into the 2 % band round the final vbb, from the supply or IREF, whichever is later
  let vbb_final = v(vbb)[last]
  let band = abs(v(vbb) - vbb_final) - 0.02 * vbb_final
  let t_settle = -1
  meas tran t_settle when band=0 cross=last
  if t_settle < 0
    echo error: no settling time found for vbb with IREF at $delay s
    quit 1
  end
  let t_start_ns = (t_settle - $delay) * 1e9
  let vbb_v = vbb_final
  let vbn_v = v(vbn)[last]
  print t_start_ns vbb_v vbn_v

  rusage time > rusage.txt
  let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
  set analysis_s = $&spent
end
echo "analysis_s = $analysis_s"
.endc

.end
