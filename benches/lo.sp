Warpi lo bench: the whole macro from enable, with a noise-seeded start
.param vdd=1.2
.param code=16
.param inoise=0
.param en_at_start=1
.include fixture.spice

* en through 1 kohm: a 50 ps edge at 0.1 ns, or high from the start for the settled run
Ven en_step 0 PWL(0 0 100p 0 150p {vdd*(1-en_at_start)})
Ven_hold en_src en_step {vdd*en_at_start}
Ren en_src en 1k

* Start from noise, never a kick: a seeded random current across the collectors,
* scaled below to the core's own noise density from .noise
* The samples sit 0.13 ps off the picosecond grid, so no noise breakpoint falls on the stop
* time, where ngspice otherwise gives up with a 1e-25 s step.
Vnoise noise_unit 0 TRRANDOM(1 0.5p 0.13p 1 0)
Bnoise xdut.c_p xdut.c_n I={inoise}*v(noise_unit)

* The divider's latches also start from noise, at the thermal level of one 160 ohm load
Vnoise_divider divider_unit 0 TRRANDOM(1 0.5p 0.13p 1 0)
Bnoise_divider xdut.xdivider.m_p xdut.xdivider.m_n I=10u*v(divider_unit)
Itest xdut.c_p xdut.c_n DC 0 AC 1

.control
* noise current density of the enabled core, from .noise and the tank impedance
ac lin 1 60e9 60e9
let tank_ohm = mag(v(xdut.c_p) - v(xdut.c_n))
noise v(xdut.c_p, xdut.c_n) itest lin 2 59.9e9 60.1e9
setplot noise1
let density = onoise_spectrum[0] / ac1.tank_ohm
let sigma = density * sqrt(1 / (2 * 0.5e-12))
let noise_density_pa = density * 1e12
print noise_density_pa
alterparam inoise=$&sigma

* analysis time, through a file because rusage sets no variable; reset starts it again
rusage time > rusage.txt
set analysis_s = `sed -n 's/.*= //p' rusage.txt`

* The settled run has en high from the start, so that a slow bias cannot pass as settled, and
* the enable run starts from en low. Both save the nodes of every HBT's collector-emitter voltage.
foreach en_start 1 0
  alterparam en_at_start=$en_start
  reset
  save v(xdut.c_p) v(xdut.c_n) v(xdut.xcore.e) v(lo_p) v(lo_n) v(div_p) v(div_n) v(vdd) v(xdut.vtail) v(xdut.en_buf)
  + v(xdut.xdivider.ck_p) v(xdut.xdivider.ck_n) v(xdut.xdivider.m_p) v(xdut.xdivider.m_n)
  + v(xdut.xdivider.s_p) v(xdut.xdivider.s_n) v(xdut.xdivider.e_mt) v(xdut.xdivider.e_mh)
  + v(xdut.xdivider.e_st) v(xdut.xdivider.e_sh) v(xdut.xdivider.e_o)
  + v(xdut.xbias.replica) v(xdut.xbias.replica_tail) v(xdut.xbias.det) v(xdut.xbias.rep)
  if $en_start = 1
    set label = settled
    save @l.xdut.xtransformer.lc_p[i] @l.xdut.xtransformer.lc_n[i] @l.xdut.xtransformer.lb_p[i] @l.xdut.xtransformer.lb_n[i]
  else
    set label = enable
    save v(xdut.b_p) v(xdut.b_n) v(en) v(vsup) i(vsup)
    + @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm2.nsg13_lv_nmos[ids]
  end
  tran 0.2p 6n 0 0.2p

  if $en_start = 1
    wrdata lo_settled.data v(xdut.c_p) v(xdut.c_n) v(xdut.xcore.e) v(lo_p) v(lo_n) v(xdut.vtail) v(xdut.en_buf)
    + @l.xdut.xtransformer.lc_p[i] @l.xdut.xtransformer.lc_n[i] @l.xdut.xtransformer.lb_p[i] @l.xdut.xtransformer.lb_n[i]
  else
    wrdata lo_wave.data v(xdut.c_p) v(xdut.c_n) v(xdut.b_p) v(xdut.b_n) v(xdut.xcore.e) v(lo_p) v(lo_n)
    + v(div_p) v(div_n) v(en) v(xdut.en_buf) v(vsup) i(vsup) v(xdut.vtail)
    wrdata lo_pulldown.data @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm2.nsg13_lv_nmos[ids]
  end

  * collector-emitter voltage of every HBT of the macro
  let vce_core_p = v(xdut.c_p) - v(xdut.xcore.e)
  let vce_core_n = v(xdut.c_n) - v(xdut.xcore.e)
  let vce_buffer_p = v(vdd) - v(lo_p)
  let vce_buffer_n = v(vdd) - v(lo_n)
  let vce_follower_p = v(vdd) - v(xdut.xdivider.ck_p)
  let vce_follower_n = v(vdd) - v(xdut.xdivider.ck_n)
  let vce_master_p = v(xdut.xdivider.m_p) - v(xdut.xdivider.e_mt)
  let vce_master_n = v(xdut.xdivider.m_n) - v(xdut.xdivider.e_mt)
  let vce_master_hold_p = v(xdut.xdivider.m_p) - v(xdut.xdivider.e_mh)
  let vce_master_hold_n = v(xdut.xdivider.m_n) - v(xdut.xdivider.e_mh)
  let vce_slave_p = v(xdut.xdivider.s_p) - v(xdut.xdivider.e_st)
  let vce_slave_n = v(xdut.xdivider.s_n) - v(xdut.xdivider.e_st)
  let vce_slave_hold_p = v(xdut.xdivider.s_p) - v(xdut.xdivider.e_sh)
  let vce_slave_hold_n = v(xdut.xdivider.s_n) - v(xdut.xdivider.e_sh)
  let vce_output_p = v(div_p) - v(xdut.xdivider.e_o)
  let vce_output_n = v(div_n) - v(xdut.xdivider.e_o)
  let vce_replica = v(xdut.xbias.replica) - v(xdut.xbias.replica_tail)
  let vce_detector = v(vdd) - v(xdut.xbias.det)
  let vce_detector_replica = v(vdd) - v(xdut.xbias.rep)
  wrdata lo_vce_{$label}.data vce_core_p vce_core_n vce_buffer_p vce_buffer_n vce_follower_p vce_follower_n
  + vce_master_p vce_master_n vce_master_hold_p vce_master_hold_n vce_slave_p vce_slave_n
  + vce_slave_hold_p vce_slave_hold_n vce_output_p vce_output_n vce_replica vce_detector vce_detector_replica

  rusage time > rusage.txt
  let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
  set analysis_s = $&spent
end
echo "analysis_s = $analysis_s"
.endc
.end
