Warpi bank testbench: differential capacitance at 60 GHz, codes 0 and 31
.param vdd=1.2
.param code=0

Vsup vdd 0 {vdd}

* trim code through 1 kohm
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
Vcode4 code4_src 0 {bit4*vdd}
Rcode4 code4_src code4 1k
Vcode3 code3_src 0 {bit3*vdd}
Rcode3 code3_src code3 1k
Vcode2 code2_src 0 {bit2*vdd}
Rcode2 code2_src code2 1k
Vcode1 code1_src 0 {bit1*vdd}
Rcode1 code1_src code1 1k
Vcode0 code0_src 0 {bit0*vdd}
Rcode0 code0_src code0 1k

* collectors at vdd, 1 V differential AC across them
Vcm cm 0 {vdd}
Vp c_p cm dc 0 ac 0.5
Vn cm c_n dc 0 ac 0.5

Xbank c_p c_n code4 code3 code2 code1 code0 vdd 0 warpi_bank

.control
* analysis time, through a file because rusage sets no variable; reset starts it again
set analysis_s = 0
foreach step 0 31
  alterparam code=$step
  reset
  ac lin 1 60G 60G
  let c_ff = 1e15*imag(-i(vp))/(2*pi*60e9)
  let q = imag(-i(vp))/real(-i(vp))
  echo c_code{$step}_ff = $&c_ff
  echo q_code{$step} = $&q
  set c{$step} = $&c_ff
  rusage time > rusage.txt
  let spent = $analysis_s + `sed -n 's/.*= //p' rusage.txt`
  set analysis_s = $&spent
end
let ratio = $c31/$c0
echo c_ratio = $&ratio
echo "analysis_s = $analysis_s"
.endc
.end
