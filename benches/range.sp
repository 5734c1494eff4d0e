Warpi range bench: oscillation frequency at codes 0, 16 and 31
.param vdd=1.2
.param code=16
.include fixture.spice

* Enabled from the start. The amplitude loop overshoots from the operating point, where vtail
* sits at its limit, and the HBTs' capacitance follows the tail current, so the frequency is read
* only after the loop has settled.
Ven en_src 0 {vdd}
Ren en_src en 1k

* small differential kick to leave the balanced operating point
Ikick xdut.c_p xdut.c_n PWL(0 0 1p 100u 2p 0)

.control
foreach step 0 16 31
  alterparam code=$step
  reset
  save v(xdut.c_p) v(xdut.c_n)
  tran 0.1p 6n 0 0.1p
  let diff = v(xdut.c_p) - v(xdut.c_n)
  wrdata range_code{$step}.data diff
end
.endc
.end
