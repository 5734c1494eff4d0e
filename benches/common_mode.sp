Warpi common-mode bench: the core's response to an equal kick at both collectors
.param vdd=1.2
.param code=0
.include fixture.spice
* KLU: the same crossings as the default solver within 10 fs on this macro, about 40 % less CPU
.option klu

* enabled from the start, so the run begins at the enabled operating point
Ven en_src 0 {vdd}
Ren en_src en 1k

* The same 10 fC pulse into both collectors excites the common mode alone, large enough that
* the ring stands clear of the small differential signal that the free-running divider leaves
Ikick_p xdut.c_p 0 PWL(0 0 100p 0 101p 10m 102p 0)
Ikick_n xdut.c_n 0 PWL(0 0 100p 0 101p 10m 102p 0)

* The differential mode would grow from rounding within 0.5 ns. A resistor across the
* collectors carries no common-mode current, so it holds the differential mode at rest and
* leaves the common-mode loop as it is at the balanced operating point that enable starts from.
Rdamp xdut.c_p xdut.c_n 30

.control
set num_threads=1
save v(xdut.c_p) v(xdut.c_n) v(xdut.vtail)
tran 0.1p 0.6n 0 0.1p
let common = (v(xdut.c_p) + v(xdut.c_n)) / 2
let differential = v(xdut.c_p) - v(xdut.c_n)
wrdata common_mode.data common differential v(xdut.vtail)
meas tran vtail_v avg v(xdut.vtail) from=0.1n to=0.6n

* analysis time, through a file because rusage sets no variable
rusage time > rusage.txt
echo "analysis_s = `sed -n 's/.*= //p' rusage.txt`"
.endc
.end
