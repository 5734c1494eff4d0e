Warpi LO buffer testbench
.param vdd=1.2
.param fin=60e9 asrc=0.32
.param en_start=1 en_on=1

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Vidd vdd vdd_buf 0

* the macro's own bias, its reference from a kit pMOS mirror
Iref_ideal ref_gate 0 100u
XMref_in ref_gate ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMref_out iref ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cline iref 0 2p
* no core here: the loop's detector inputs sit at vdd and vtail drives nothing
Xbias iref en vdd vdd vbb vtail_idle vbn en_buf vdd 0 warpi_bias

* en through 1 kohm, high from the start, or stepped at 0.1 ns with a 50 ps edge
Ven en_src 0 PWL(0 {vdd*en_on*en_start} 100p {vdd*en_on*en_start} 150p {vdd*en_on})
Ren en_src en 1k

* tank stand-in
Vinp src_p 0 DC {vdd} SIN({vdd} {asrc} {fin}) AC 1
Vinn src_n 0 DC {vdd} SIN({vdd} {-asrc} {fin}) AC 1 180
Rinp src_p in_p 100
Rinn src_n in_n 100

Xbuf in_p in_n out_p out_n en_buf vdd_buf 0 warpi_buffer

* mixer LO port
Rmixp out_p mix_p 20
Cmixp mix_p 0 30f
Rmixn out_n mix_n 20
Cmixn mix_n 0 30f

.option method=gear reltol=1e-4

.control
set num_threads=1
set saved = ( v(out_p) v(out_n) v(mix_p) v(in_p) v(vdd_buf) v(en) v(xbuf.pulldown_bias) i(vidd) i(vinp) i(vinn) @n.xbuf.xm1.nsg13_lv_nmos[ids] @n.xbuf.xm2.nsg13_lv_nmos[ids] )

* analysis time, through a file because rusage sets no variable; reset starts it again
set analysis_s = 0

* The loop holds the collector amplitude, so the source is scaled until in_p swings
* by the set amplitude. Each point runs 24 LO cycles and takes its figures from the last 12.
set least_swing = 1e3
set largest_vce = 0
set least_pulldown = 1e3
set largest_cin = 0
foreach fghz 55 66
  alterparam fin = {$fghz}e9
  let fin_hz = $fghz * 1e9
  let tstop = 24 / fin_hz
  let tfrom = 12 / fin_hz
  set tstop_s = $&tstop
  set tfrom_s = $&tfrom

  foreach inmv 320 400
    let target = $inmv / 1000
    set source_v = $&target
    foreach pass 1 2 3
      alterparam asrc = $source_v
      rusage time > rusage.txt
      let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
      set analysis_s = $&spent
      reset
      save $saved
      tran 0.05p $tstop_s 0 0.2p
      meas tran inp_max max v(in_p) from=$tfrom_s to=$tstop_s
      meas tran inp_min min v(in_p) from=$tfrom_s to=$tstop_s
      let in_amp = (inp_max - inp_min) / 2
      let next_source = $source_v * $inmv / 1000 / in_amp
      set source_v = $&next_source
    end
    if $inmv = 320
      set start_source_{$fghz} = $source_v
    end

    let vdiff = v(out_p) - v(out_n)
    meas tran diff_max max vdiff from=$tfrom_s to=$tstop_s
    meas tran diff_min min vdiff from=$tfrom_s to=$tstop_s
    meas tran outp_max max v(out_p) from=$tfrom_s to=$tstop_s
    meas tran outp_min min v(out_p) from=$tfrom_s to=$tstop_s
    meas tran outn_min min v(out_n) from=$tfrom_s to=$tstop_s
    meas tran pdp_min min @n.xbuf.xm1.nsg13_lv_nmos[ids] from=$tfrom_s to=$tstop_s
    meas tran pdn_min min @n.xbuf.xm2.nsg13_lv_nmos[ids] from=$tfrom_s to=$tstop_s
    let vce_p = v(vdd_buf) - v(out_p)
    let vce_n = v(vdd_buf) - v(out_n)
    meas tran vcep_max max vce_p from=$tfrom_s to=$tstop_s
    meas tran vcen_max max vce_n from=$tfrom_s to=$tstop_s
    let isup = i(vidd) - i(vinp) - i(vinn)
    meas tran isup_avg avg isup from=$tfrom_s to=$tstop_s

    * pull-down and mixer current where out_p last falls through its midpoint
    let mid_p = (outp_max + outp_min) / 2
    let imix_p = (v(out_p) - v(mix_p)) / 20
    meas tran t_mid when v(out_p)=$&mid_p fall=last
    meas tran pd_mid find @n.xbuf.xm1.nsg13_lv_nmos[ids] at=$&t_mid
    meas tran mix_mid find imix_p at=$&t_mid

    let swing = (diff_max - diff_min) / 2 * 1000
    let transfer = swing / 1000 / (2 * in_amp)
    let out_min = (outp_min + outn_min - abs(outp_min - outn_min)) / 2
    let pulldown_min = (pdp_min + pdn_min - abs(pdp_min - pdn_min)) / 2 * 1000
    let vce_peak = (vcep_max + vcen_max + abs(vcep_max - vcen_max)) / 2
    let idd = isup_avg * 1000
    let pulldown_mid = pd_mid * 1000
    let mixer_mid = -mix_mid * 1000
    set tag = in{$inmv}_f{$fghz}
    echo "in_amp_{$tag}_v = $&in_amp"
    echo "swing_{$tag}_mv = $&swing"
    echo "transfer_{$tag} = $&transfer"
    echo "out_min_{$tag}_v = $&out_min"
    echo "pulldown_min_{$tag}_ma = $&pulldown_min"
    echo "pulldown_mid_{$tag}_ma = $&pulldown_mid"
    echo "mixer_mid_{$tag}_ma = $&mixer_mid"
    echo "vce_peak_{$tag}_v = $&vce_peak"
    echo "idd_{$tag}_ma = $&idd"

    if $inmv = 320
      if swing < $least_swing
        set least_swing = $&swing
      end
    end
    if vce_peak > $largest_vce
      set largest_vce = $&vce_peak
    end
    if pulldown_min < $least_pulldown
      set least_pulldown = $&pulldown_min
    end
  end

  * input admittance per side at fin, en high
  ac lin 1 $&fin_hz $&fin_hz
  let yin = -i(vinp) / v(in_p)
  let cin = imag(yin) / (2 * pi * real(frequency)) * 1e15
  let rin = 1 / real(yin)
  let cin = real(cin)
  echo "cin_f{$fghz}_ff = $&cin"
  echo "rin_f{$fghz}_ohm = $&rin"
  if cin > $largest_cin
    set largest_cin = $&cin
  end
end

* worst of the points: swing at the 0.32 V set point, the rest over all four
echo "swing_mv = $least_swing"
echo "vce_peak_v = $largest_vce"
echo "pulldown_min_ma = $least_pulldown"
echo "cin_ff = $largest_cin"

* en stepped at 66 GHz and 0.32 V: the pull-down bias after en, and its DC current
alterparam fin = 66e9
alterparam asrc = $start_source_66
alterparam en_start = 0
rusage time > rusage.txt
let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
set analysis_s = $&spent
reset
save v(en) v(xbuf.pulldown_bias) i(vidd) i(vinp) i(vinn)
tran 0.2p 1.6n 0 0.2p
meas tran en_final avg v(en) from=1.4n to=1.6n
let en_level = en_final / 2
meas tran en_half when v(en)=$&en_level rise=1
meas tran bias_final avg v(xbuf.pulldown_bias) from=1.4n to=1.6n
let bias_level = 0.9 * bias_final
meas tran bias_reached when v(xbuf.pulldown_bias)=$&bias_level rise=1
let bias_t90 = (bias_reached - en_half) * 1e9
echo "bias_t90_ns = $&bias_t90"

* en held low
alterparam en_on = 0
rusage time > rusage.txt
let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
set analysis_s = $&spent
reset
op
let idd_off = (i(vidd) - i(vinp) - i(vinn)) * 1e6
echo "idd_off_ua = $&idd_off"
rusage time > rusage.txt
let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
set analysis_s = $&spent
echo "analysis_s = $analysis_s"
.endc

.end
