v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Warpi trim bank: 5-bit binary switched capacitors across the collectors} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=c_p}
C {iopin.sym} -200 -310 0 0 {name=p2 lab=c_n}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=code4}
C {iopin.sym} -200 -250 0 0 {name=p4 lab=code3}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=code2}
C {iopin.sym} -200 -190 0 0 {name=p6 lab=code1}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=code0}
C {iopin.sym} -200 -130 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=vss}
T {Code inverters: the plates of an off unit are held at vdd} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=Mp0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 120 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -250 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 120 -220 0 1 {name=l3 lab=off0}
C {lab_pin.sym} 120 -250 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=Mn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -180 0 1 {name=l5 lab=off0}
C {lab_pin.sym} 80 -150 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -250 0 0 {name=Mp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 270 -280 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 230 -250 0 0 {name=l10 lab=code1}
C {lab_pin.sym} 270 -220 0 1 {name=l11 lab=off1}
C {lab_pin.sym} 270 -250 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=Mn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 270 -180 0 1 {name=l13 lab=off1}
C {lab_pin.sym} 230 -150 0 0 {name=l14 lab=code1}
C {lab_pin.sym} 270 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 -150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -280 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l18 lab=code2}
C {lab_pin.sym} 420 -220 0 1 {name=l19 lab=off2}
C {lab_pin.sym} 420 -250 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -180 0 1 {name=l21 lab=off2}
C {lab_pin.sym} 380 -150 0 0 {name=l22 lab=code2}
C {lab_pin.sym} 420 -120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -250 0 0 {name=Mp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 570 -280 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 530 -250 0 0 {name=l26 lab=code3}
C {lab_pin.sym} 570 -220 0 1 {name=l27 lab=off3}
C {lab_pin.sym} 570 -250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -150 0 0 {name=Mn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 570 -180 0 1 {name=l29 lab=off3}
C {lab_pin.sym} 530 -150 0 0 {name=l30 lab=code3}
C {lab_pin.sym} 570 -120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 570 -150 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=Mp4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -280 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 680 -250 0 0 {name=l34 lab=code4}
C {lab_pin.sym} 720 -220 0 1 {name=l35 lab=off4}
C {lab_pin.sym} 720 -250 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=Mn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 -180 0 1 {name=l37 lab=off4}
C {lab_pin.sym} 680 -150 0 0 {name=l38 lab=code4}
C {lab_pin.sym} 720 -120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=l40 lab=vss}
T {Bit k is 2^k identical units, each its own instance} 0 20 0 0 0.2 0.2 {}
C {warpi_bank_unit.sym} 100 100 0 0 {name=xb0}
C {lab_pin.sym} 40 80 0 0 {name=l41 lab=c_p}
C {lab_pin.sym} 160 80 0 1 {name=l42 lab=c_n}
C {lab_pin.sym} 40 100 0 0 {name=l43 lab=code0}
C {lab_pin.sym} 40 120 0 0 {name=l44 lab=off0}
C {lab_pin.sym} 160 120 0 1 {name=l45 lab=vss}
C {warpi_bank_unit.sym} 300 100 0 0 {name=xb1[1:0]}
C {lab_pin.sym} 240 80 0 0 {name=l46 lab=c_p}
C {lab_pin.sym} 360 80 0 1 {name=l47 lab=c_n}
C {lab_pin.sym} 240 100 0 0 {name=l48 lab=code1}
C {lab_pin.sym} 240 120 0 0 {name=l49 lab=off1}
C {lab_pin.sym} 360 120 0 1 {name=l50 lab=vss}
C {warpi_bank_unit.sym} 500 100 0 0 {name=xb2[3:0]}
C {lab_pin.sym} 440 80 0 0 {name=l51 lab=c_p}
C {lab_pin.sym} 560 80 0 1 {name=l52 lab=c_n}
C {lab_pin.sym} 440 100 0 0 {name=l53 lab=code2}
C {lab_pin.sym} 440 120 0 0 {name=l54 lab=off2}
C {lab_pin.sym} 560 120 0 1 {name=l55 lab=vss}
C {warpi_bank_unit.sym} 700 100 0 0 {name=xb3[7:0]}
C {lab_pin.sym} 640 80 0 0 {name=l56 lab=c_p}
C {lab_pin.sym} 760 80 0 1 {name=l57 lab=c_n}
C {lab_pin.sym} 640 100 0 0 {name=l58 lab=code3}
C {lab_pin.sym} 640 120 0 0 {name=l59 lab=off3}
C {lab_pin.sym} 760 120 0 1 {name=l60 lab=vss}
C {warpi_bank_unit.sym} 900 100 0 0 {name=xb4[15:0]}
C {lab_pin.sym} 840 80 0 0 {name=l61 lab=c_p}
C {lab_pin.sym} 960 80 0 1 {name=l62 lab=c_n}
C {lab_pin.sym} 840 100 0 0 {name=l63 lab=code4}
C {lab_pin.sym} 840 120 0 0 {name=l64 lab=off4}
C {lab_pin.sym} 960 120 0 1 {name=l65 lab=vss}
