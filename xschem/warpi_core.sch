v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Warpi oscillator core} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=c_p}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=c_n}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=b_p}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=b_n}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vtail}
C {iopin.sym} -200 -90 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=c_p}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=b_p}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=e}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {Nx=4: about 1.6 mA each at moderate density, Vbe low enough for the vbb headroom} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=c_n}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=b_n}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=e}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C1p model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=l9 lab=c_p}
C {lab_pin.sym} 100 -120 0 0 {name=l10 lab=b_p}
T {C1 15 fF: small beside the bank, so the bank sets most of the tank} 120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C1n model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l11 lab=c_n}
C {lab_pin.sym} 400 -120 0 0 {name=l12 lab=b_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=Mtail_p l=0.13u w=120u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.4p ad=22.8p ps=148.4u pd=123.8u}
C {lab_pin.sym} 170 120 0 1 {name=l13 lab=e}
C {lab_pin.sym} 130 150 0 0 {name=l14 lab=vtail}
C {lab_pin.sym} 170 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 170 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 150 0 0 {name=Mtail_n l=0.13u w=120u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.4p ad=22.8p ps=148.4u pd=123.8u}
C {lab_pin.sym} 570 120 0 1 {name=l17 lab=e}
C {lab_pin.sym} 530 150 0 0 {name=l18 lab=vtail}
C {lab_pin.sym} 570 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 570 150 0 1 {name=l20 lab=vss}
T {Tail split in two, one beside each transistor, gate from the amplitude loop.
It sits in triode with 0.05 to 0.2 V across it. 240 um at l = 0.13 um carries the
8 mA that ss_0C_1v14 needs at code 31 below the 0.7 V that the loop can give there
(12 um fingers, the generator's grid),
and keeps the gate small, so the loop slews it quickly at enable.
Drains on the inner fingers, so e carries the smaller junction.
A resistor tail let the rectified emitter voltage raise the current with the swing.} 200 200 0 0 0.2 0.2 {}
