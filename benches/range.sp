Warpi range bench: oscillation frequency at codes 0, 16 and 31
.param vdd=1.2
.param code=16
.param max_step=0.1e-12
.csparam max_step_s={max_step}
.include fixture.spice
* KLU: the same crossings as the default solver within 10 fs on this macro, about 40 % less CPU
.option klu

* Enabled from the start. After an enable edge the loop's start rings for longer than it does
* from the operating point, so the measuring benches keep this start until the start is settled.
Ven en_src 0 {vdd}
Ren en_src en 1k

* small differential kick to leave the balanced operating point
Ikick xdut.c_p xdut.c_n PWL(0 0 1p 100u 2p 0)

.control
* The HBTs' capacitance follows the tail current, so the post reads the frequency only once the
* amplitude loop has settled, after 4 ns. 6.1 ns leaves 100 periods down to 52 GHz.
set analysis_s = 0
foreach step 0 16 31
  alterparam code=$step
  reset
  save v(xdut.c_p) v(xdut.c_n)
  tran $&max_step_s 6.1n 0 $&max_step_s
  let diff = v(xdut.c_p) - v(xdut.c_n)
  wrdata range_code{$step}.data diff

  * analysis time, through a file because rusage sets no variable; reset starts it again
  rusage time > rusage.txt
  let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
  set analysis_s = $&spent
end
echo "analysis_s = $analysis_s"
.endc
.end
