Warpi common-mode bench: the core's response to an equal kick at both collectors
.param vdd=1.2
.param code=0
.include fixture.spice

* enabled from the start, so the run begins at the enabled operating point
Ven en_src 0 {vdd}
Ren en_src en 1k

* The same 2 fC pulse into both collectors excites the common mode alone. The differential
* mode is left at rest, so it grows only from rounding and stays small in the first 0.6 ns.
Ikick_p xdut.c_p 0 PWL(0 0 100p 0 101p 2m 102p 0)
Ikick_n xdut.c_n 0 PWL(0 0 100p 0 101p 2m 102p 0)

.control
set num_threads=1
save v(xdut.c_p) v(xdut.c_n)
tran 0.1p 0.6n 0 0.1p
let common = (v(xdut.c_p) + v(xdut.c_n)) / 2
let differential = v(xdut.c_p) - v(xdut.c_n)
wrdata common_mode.data common differential
.endc
.end
