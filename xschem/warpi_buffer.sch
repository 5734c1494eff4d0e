v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -310 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -280 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -250 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=en_buf}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {Followers} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 -170 0 1 {name=l7 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Nx=6: a lower Vbe leaves the pull-down more room at ss_0C_1v14.
Nx=7 takes more input capacitance than the first buffer did.} 420 -240 0 0 0.2 0.2 {}
T {Pull-downs} 0 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.83p ad=4.18p ps=35.12u pd=23.52u}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=pulldown_bias}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=0.13u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.83p ad=4.18p ps=35.12u pd=23.52u}
C {lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=pulldown_bias}
C {lab_pin.sym} 320 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {About 3.6 mA each at ss_0C_1v14 and 4.5 mA at tt.
The output sits near 0.25 V at ss, yet a short, narrow device does best:
its drain capacitance costs more swing than its triode region.
40u took 25 mV of swing at the same current.
A gate AC-coupled from the other output added more load than current,
because the pull-down's fT is close to 66 GHz.} 420 60 0 0 0.2 0.2 {}
T {Local l=0.13u reference} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=Mref_in l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 350 0 1 {name=l17 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} -20 380 0 0 {name=l18 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 20 410 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Copy of the bias block's 2u/0.3u rail diode, about 100 uA} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mmirror_diode l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 490 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l22 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 550 0 1 {name=l23 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 520 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mmirror_out l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=pulldown_bias}
C {lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {Small pMOS pair, so the pull-down bias settles within 0.3 ns of en_buf} 70 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=Mkeeper l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 490 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l30 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 320 550 0 1 {name=l31 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 320 520 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Holds the mirror off while en_buf is low: at ff_85C_1v26 a floating
mirror gate let 12 uA through. About 1 % of the reference when on.} 370 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mpulldown_ref l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=pulldown_bias}
C {lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=pulldown_bias}
C {lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vss}
T {About 200 uA, 1/37 of a pull-down} 70 780 0 0 0.2 0.2 {}
T {Estimated wire loads,
to be replaced by extraction} 1000 -300 0 0 0.2 0.2 {}
C {capa.sym} 1000 -200 0 0 {name=Cw_out_p value=4f m=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l37 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1000 -170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 1100 -200 0 0 {name=Cw_out_n value=4f m=1}
C {lab_pin.sym} 1100 -230 0 1 {name=l39 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1100 -170 0 1 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 1200 -200 0 0 {name=Cw_in_p value=2f m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l41 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1200 -170 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 1300 -200 0 0 {name=Cw_in_n value=2f m=1}
C {lab_pin.sym} 1300 -230 0 1 {name=l43 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1300 -170 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 1400 -200 0 0 {name=Cw_bias value=3f m=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l45 sig_type=std_logic lab=pulldown_bias}
C {lab_pin.sym} 1400 -170 0 1 {name=l46 sig_type=std_logic lab=vss}
