Warpi loop bench: envelope after a 10 % step of IREF with the amplitude loop closed
.param vdd=1.2
.param code=0
.include fixture.spice
* KLU: the same crossings as the default solver within 10 fs on this macro, about 40 % less CPU
.option klu

* enabled from the start; a small kick leaves the balanced operating point
Ven en_src 0 {vdd}
Ren en_src en 1k
Ikick xdut.c_p xdut.c_n PWL(0 0 1p 100u 2p 0)

* 10 % more reference current once the amplitude has settled
Iref_step ref_gate 0 PWL(0 0 7n 0 7.1n 10u)

.control
save v(xdut.c_p) v(xdut.c_n) v(xdut.vtail)
tran 0.2p 12n 0 0.2p
let diff = v(xdut.c_p) - v(xdut.c_n)
wrdata loop_wave.data diff v(xdut.vtail)

* analysis time, through a file because rusage sets no variable
rusage time > rusage.txt
echo "analysis_s = `sed -n 's/.*= //p' rusage.txt`"
.endc
.end
