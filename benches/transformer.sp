Warpi transformer: winding Q at 60 GHz at the corner's temperature
.param vdd=1.2

* each winding driven alone, the other winding of its half open
Xtransformer c_p c_n b_p b_n vdd vbb warpi_transformer
Vsupply vdd 0 0
Vbias vbb 0 0
Icollector c_p 0 DC 0 AC 1
Ibase b_p 0 DC 0 AC 0
Rc_n c_n 0 1e9
Rb_n b_n 0 1e9

.control
set num_threads=1
ac lin 1 60e9 60e9
let z_l1 = v(c_p)
let q_l1 = imag(z_l1) / real(z_l1)
print q_l1
alter icollector ac=0
alter ibase ac=1
ac lin 1 60e9 60e9
let z_l2 = v(b_p)
let q_l2 = imag(z_l2) / real(z_l2)
print q_l2

* analysis time, through a file because rusage sets no variable
rusage time > rusage.txt
echo "analysis_s = `sed -n 's/.*= //p' rusage.txt`"
.endc
.end
