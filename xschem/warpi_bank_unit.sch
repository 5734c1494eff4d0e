v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bank unit: one LSB of differential capacitance} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=c_p}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=c_n}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=on}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=off}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=Cp model=cap_cmim w=1.55e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l1 lab=c_p}
C {lab_pin.sym} 100 -70 0 0 {name=l2 lab=a}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cn model=cap_cmim w=1.55e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l3 lab=c_n}
C {lab_pin.sym} 400 -70 0 0 {name=l4 lab=b}
T {1.55 x 1.8 um MIM each side, sized with L1: a longer unit widens the code range but also the step near 60 GHz at ss} 120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 50 0 0 {name=Msw_a l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 270 20 0 1 {name=l5 lab=b}
C {lab_pin.sym} 230 50 0 0 {name=l6 lab=on}
C {lab_pin.sym} 270 80 0 1 {name=l7 lab=a}
C {lab_pin.sym} 270 50 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=Msw_b l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.68p ps=2.76u pd=5.36u}
C {lab_pin.sym} 620 20 0 1 {name=l13 lab=b}
C {lab_pin.sym} 580 50 0 0 {name=l14 lab=on}
C {lab_pin.sym} 620 80 0 1 {name=l15 lab=a}
C {lab_pin.sym} 620 50 0 1 {name=l16 lab=vss}
T {4 um in two mirrored halves of 2 um: on-state Q near 12 at 60 GHz, and the outer
junctions of one half face a, of the other b, so a and b carry 1.06 um2 each while off} 300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=Ra w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} 100 230 0 0 {name=l10 lab=off}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=Rb w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l11 lab=b}
C {lab_pin.sym} 400 230 0 0 {name=l12 lab=off}
T {About 10 kohm: holds the plates at the off level without loading the tank.
The plates sit at vdd while off, so the junctions see full reverse bias.} 120 250 0 0 0.2 0.2 {}
