Warpi power-up bench: the supply ramps from 0 in 20 ns with en tied to it
.param vdd=1.2
.param code=0
.param inoise=0
.csparam supply_v={vdd}
.include fixture.spice

* en tied high: it follows the supply through 1 kohm
Ren vsup en 1k

* start from the core's own noise, as in the lo bench
Vnoise noise_unit 0 TRRANDOM(1 0.5p 0.13p 1 0)
Bnoise xdut.c_p xdut.c_n I={inoise}*v(noise_unit)
Vnoise_divider divider_unit 0 TRRANDOM(1 0.5p 0.13p 1 0)
Bnoise_divider xdut.xdivider.m_p xdut.xdivider.m_n I=10u*v(divider_unit)
Itest xdut.c_p xdut.c_n DC 0 AC 1

.control
* noise current density of the enabled core at the full supply
ac lin 1 60e9 60e9
let tank_ohm = mag(v(xdut.c_p) - v(xdut.c_n))
noise v(xdut.c_p, xdut.c_n) itest lin 2 59.9e9 60.1e9
setplot noise1
let density = onoise_spectrum[0] / ac1.tank_ohm
let sigma = density * sqrt(1 / (2 * 0.5e-12))
alterparam inoise=$&sigma
reset

* the ramp replaces the fixture's steady supply, and the reference comes up with it, since an
* ideal 100 uA at no supply would pull the mirror's gate below ground
alter @vsup[pwl] = [ 0 0 20n $&supply_v 1 $&supply_v ]
alter @iref_ideal[pwl] = [ 0 0 20n 100u 1 100u ]
save v(xdut.c_p) v(xdut.c_n) v(xdut.xcore.e) v(vdd) v(xdut.vtail) v(div_p) v(div_n)
tran 0.2p 26n 0 0.2p
wrdata power_up.data v(xdut.c_p) v(xdut.c_n) v(xdut.xcore.e) v(vdd) v(xdut.vtail)

let vce_p = v(xdut.c_p) - v(xdut.xcore.e)
let vce_n = v(xdut.c_n) - v(xdut.xcore.e)
let diff = v(xdut.c_p) - v(xdut.c_n)
meas tran vce_peak_p max vce_p
meas tran vce_peak_n max vce_n
meas tran vtail_peak max v(xdut.vtail)
meas tran diff_max max diff from=25n
meas tran diff_min min diff from=25n
meas tran start_s when diff=0.1 rise=1
meas tran start_supply find v(vdd) at=start_s
let vce_peak_v = max(vce_peak_p, vce_peak_n)
let amplitude_mv = (diff_max - diff_min) / 4 * 1000
let start_ns = start_s * 1e9
echo "vce_peak_v = $&vce_peak_v"
echo "vtail_peak_v = $&vtail_peak"
echo "amplitude_mv = $&amplitude_mv"
echo "start_ns = $&start_ns"
echo "start_supply_v = $&start_supply"

* analysis time, through a file because rusage sets no variable
rusage time > rusage.txt
echo "analysis_s = `sed -n 's/.*= //p' rusage.txt`"
.endc
.end
