* Warpi bench loads: supply, reference, trim code, mixer and tester
* The including deck sets .param code and drives en.

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1

* transceiver's reference: a kit pMOS mirror of an ideal 100 uA on vdd
Iref_ideal ref_gate 0 100u
XMref_in ref_gate ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMref_out iref ref_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cline iref 0 2p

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

* mixer LO input
Rmix_p lo_p mix_p 20
Cmix_p mix_p 0 30f
Rmix_n lo_n mix_n 20
Cmix_n mix_n 0 30f

* tester pads; rterm=1e12 leaves them open, as in service after trim
.param rterm=50
Cpad_p div_p 0 60f
Rterm_p div_p vdd {rterm}
Cpad_n div_n 0 60f
Rterm_n div_n vdd {rterm}

.include ../spice/warpi.spice
Xdut vdd 0 iref en code4 code3 code2 code1 code0 lo_p lo_n div_p div_n warpi
