v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=in_n}
C {opin.sym} -300 -120 0 0 {name=p3 lab=out_p}
C {opin.sym} -300 -80 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=en_buf}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M1 l=0.15u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.4p ad=20.9p ps=129u pd=118.4u}
C {lab_pin.sym} 320 90 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 280 120 0 0 {name=l6 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 320 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {capa.sym} 1000 60 0 0 {name=Cw_out_p value=4f m=1}
C {lab_pin.sym} 1000 30 0 1 {name=l9 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1000 90 0 1 {name=l10 sig_type=std_logic lab=vss}
C {capa.sym} 1200 60 0 0 {name=Cw_in_p value=2f m=1}
C {lab_pin.sym} 1200 30 0 1 {name=l11 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1200 90 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Nx=4 sits near peak fT at 4.3 mA.
Nx=3 loses about 10 mV of swing,
Nx=5 adds 2 fF on the tank for 3 mV.} 80 -100 0 0 0.2 0.2 {}
T {110u gives 4.3 mA at tt and 3.9 mA at the falling-edge
midpoint at ss, where the mixer takes 1.2 mA.
Wider adds drain capacitance and no swing.
l=0.15u because l=0.3u leaks 10 nA/um at ff 85C,
over the 1 uA off limit.} 420 50 0 0 0.2 0.2 {}
T {Estimated wire loads,
to be replaced by extraction} 1000 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=M2 l=0.15u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.4p ad=20.9p ps=129u pd=118.4u}
C {lab_pin.sym} 320 390 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 420 0 0 {name=l18 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 320 450 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 420 0 1 {name=l20 sig_type=std_logic lab=vss}
C {capa.sym} 1000 360 0 0 {name=Cw_out_n value=4f m=1}
C {lab_pin.sym} 1000 330 0 1 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1000 390 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 1200 360 0 0 {name=Cw_in_n value=2f m=1}
C {lab_pin.sym} 1200 330 0 1 {name=l23 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1200 390 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Nx=4 sits near peak fT at 4.3 mA.
Nx=3 loses about 10 mV of swing,
Nx=5 adds 2 fF on the tank for 3 mV.} 80 200 0 0 0.2 0.2 {}
T {110u gives 4.3 mA at tt and 3.9 mA at the falling-edge
midpoint at ss, where the mixer takes 1.2 mA.
Wider adds drain capacitance and no swing.
l=0.15u because l=0.3u leaks 10 nA/um at ff 85C,
over the 1 uA off limit.} 420 350 0 0 0.2 0.2 {}
T {Estimated wire loads,
to be replaced by extraction} 1000 430 0 0 0.2 0.2 {}
