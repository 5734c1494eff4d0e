Warpi LO buffer testbench
.param vdd=1.2
.param fin=60e9 ain=0.25
.csparam fin_hz={fin}

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Vidd vdd vdd_buf 0

* enable
* Held high through the transient, so the HBTs start at their self-heated
* operating point. Their thermal time constant is about 5 ns, longer than the run.
Ven en_drv 0 DC {vdd}
Ren en_drv en 1k

* bias stand-in
Iref vdd vbn 100u
Xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
Sen vbn en_buf en 0 sw_close
Sdis en_buf 0 0 en sw_open
.model sw_close sw vt={vdd/2} ron=10 roff=1e12
.model sw_open sw vt={-vdd/2} ron=10 roff=1e12

* tank stand-in
Vinp src_p 0 DC {vdd} SIN({vdd} {ain} {fin}) AC 1
Vinn src_n 0 DC {vdd} SIN({vdd} {-ain} {fin}) AC 1 180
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
save all @n.xbuf.xm1.nsg13_lv_nmos[ids] @n.xbuf.xm2.nsg13_lv_nmos[ids]

* 24 LO cycles, figures from the last 12
let tstop = 24/fin_hz
let tfrom = 12/fin_hz
tran 0.05p $&tstop 0 0.2p

let vdiff = v(out_p) - v(out_n)
meas tran diff_max max vdiff from=$&tfrom to=$&tstop
meas tran diff_min min vdiff from=$&tfrom to=$&tstop
meas tran outp_max max v(out_p) from=$&tfrom to=$&tstop
meas tran outp_min min v(out_p) from=$&tfrom to=$&tstop
meas tran outn_min min v(out_n) from=$&tfrom to=$&tstop
meas tran inp_max max v(in_p) from=$&tfrom to=$&tstop
meas tran inp_min min v(in_p) from=$&tfrom to=$&tstop
meas tran pdp_min min @n.xbuf.xm1.nsg13_lv_nmos[ids] from=$&tfrom to=$&tstop
meas tran pdn_min min @n.xbuf.xm2.nsg13_lv_nmos[ids] from=$&tfrom to=$&tstop
let vce_p = v(vdd_buf) - v(out_p)
let vce_n = v(vdd_buf) - v(out_n)
meas tran vcep_max max vce_p from=$&tfrom to=$&tstop
meas tran vcen_max max vce_n from=$&tfrom to=$&tstop
let isup = i(vidd) - i(vinp) - i(vinn)
meas tran isup_avg avg isup from=$&tfrom to=$&tstop

* pull-down and mixer current where out_p last falls through its midpoint
let mid_p = (outp_max + outp_min)/2
let imix_p = (v(out_p) - v(mix_p))/20
meas tran t_mid when v(out_p)=$&mid_p fall=last
meas tran pd_mid find @n.xbuf.xm1.nsg13_lv_nmos[ids] at=$&t_mid
meas tran mix_mid find imix_p at=$&t_mid

* lower or higher of the two sides
let out_min_v = (outp_min + outn_min - abs(outp_min - outn_min))/2
let pulldown_min_ma = (pdp_min + pdn_min - abs(pdp_min - pdn_min))/2*1000
let vce_peak_v = (vcep_max + vcen_max + abs(vcep_max - vcen_max))/2

let swing_mv = (diff_max - diff_min)/2*1000
let idd_ma = isup_avg*1000
let idd_dc_ma = isup[0]*1000
let in_amp_v = (inp_max - inp_min)/2
let pulldown_mid_ma = pd_mid*1000
let mixer_mid_ma = -mix_mid*1000
echo "swing_mv = $&swing_mv"
echo "out_min_v = $&out_min_v"
echo "pulldown_min_ma = $&pulldown_min_ma"
echo "idd_ma = $&idd_ma"
echo "idd_dc_ma = $&idd_dc_ma"
echo "vce_peak_v = $&vce_peak_v"
echo "in_amp_v = $&in_amp_v"
echo "pulldown_mid_ma = $&pulldown_mid_ma"
echo "mixer_mid_ma = $&mixer_mid_ma"

* input admittance per side at fin
ac lin 1 $&fin_hz $&fin_hz
let yin = -i(vinp)/v(in_p)
let cin_ff = imag(yin)/(2*pi*frequency)*1e15
let rin_ohm = 1/real(yin)
echo "cin_ff = $&cin_ff"
echo "rin_ohm = $&rin_ohm"

* en low, so en_buf sits at 0 V
alter ven dc=0
op
let idd_off_ua = (i(vidd) - i(vinp) - i(vinn))*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
