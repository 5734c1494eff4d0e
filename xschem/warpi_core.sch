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
C {iopin.sym} -200 -120 0 0 {name=p5 lab=en_buf}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 350 150 0 0 {name=Mtail l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 370 120 0 1 {name=l13 lab=e}
C {lab_pin.sym} 330 150 0 0 {name=l14 lab=en_buf}
C {lab_pin.sym} 370 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 370 150 0 1 {name=l16 lab=vss}
T {Tail current source and enable in one: gate at the bias level while enabled.
80 um at 50 uA/um density gives about 3 mA at 0.1 to 0.15 V of lift.
A resistor tail let the rectified emitter voltage raise the current with the swing.} 400 130 0 0 0.2 0.2 {}
C {capa.sym} 700 -150 0 0 {name=Cw_c_p value=3f m=1}
C {lab_pin.sym} 700 -180 0 0 {name=l17 lab=c_p}
C {lab_pin.sym} 700 -120 0 0 {name=l18 lab=vss}
C {capa.sym} 800 -150 0 0 {name=Cw_c_n value=3f m=1}
C {lab_pin.sym} 800 -180 0 0 {name=l19 lab=c_n}
C {lab_pin.sym} 800 -120 0 0 {name=l20 lab=vss}
C {capa.sym} 900 -150 0 0 {name=Cw_b_p value=2f m=1}
C {lab_pin.sym} 900 -180 0 0 {name=l21 lab=b_p}
C {lab_pin.sym} 900 -120 0 0 {name=l22 lab=vss}
C {capa.sym} 1000 -150 0 0 {name=Cw_b_n value=2f m=1}
C {lab_pin.sym} 1000 -180 0 0 {name=l23 lab=b_n}
C {lab_pin.sym} 1000 -120 0 0 {name=l24 lab=vss}
C {capa.sym} 1100 -150 0 0 {name=Cw_e value=4f m=1}
C {lab_pin.sym} 1100 -180 0 0 {name=l25 lab=e}
C {lab_pin.sym} 1100 -120 0 0 {name=l26 lab=vss}
T {Estimated wire loads, replaced by extraction once drawn} 700 -240 0 0 0.2 0.2 {}
