v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Warpi bias} -200 -520 0 0 0.4 0.4 {}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=iref}
C {iopin.sym} -200 -410 0 0 {name=p2 lab=en}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=c_p}
C {iopin.sym} -200 -350 0 0 {name=p4 lab=c_n}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vbb}
C {iopin.sym} -200 -290 0 0 {name=p6 lab=vtail}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 -230 0 0 {name=p8 lab=en_buf}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p10 lab=vss}
T {Reference and mirrors} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mref_top l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.2p ad=15.2p ps=124.2u pd=83.04u}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pin_mid}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {Pin diode, upper half: wide, so the lower half keeps its drain near the pin voltage} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mref_bottom l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.36u pd=41.36u}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=pin_mid}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {Pin diode, lower half: 5 uA/um, the pin sits near 0.4 V and settles fast on the 2 pF line} 70 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=Mmirror_top l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.2p ad=15.2p ps=124.2u pd=83.04u}
C {lab_pin.sym} 20 -210 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 -150 0 1 {name=l11 lab=mirror_mid}
C {lab_pin.sym} 20 -180 0 1 {name=l12 lab=vss}
T {Copy of the pin diode's upper half} 70 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=Mmirror_bottom l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.36u pd=41.36u}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=mirror_mid}
C {lab_pin.sym} -20 -80 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 20 -50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l16 lab=vss}
T {Copy of the pin diode: 100 uA into the pMOS diode, which drives every pMOS source of the block} 70 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=Mpgate_diode l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 20 10 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=pgate}
C {lab_pin.sym} 20 40 0 1 {name=l20 lab=vdd}
T {pMOS diode, 5 uA/um, so the replica mirror stays saturated at 0.18 V} 70 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=Mkeeper l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=pgate}
C {lab_pin.sym} 20 140 0 1 {name=l24 lab=vdd}
T {Holds the pMOS gate at vdd while IREF is off; weak, 1 % of the diode current when on} 70 120 0 0 0.2 0.2 {}
T {Bias level and enable rail} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Mvbn_source l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 820 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 820 -370 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=vdd}
T {Same density as the pMOS diode: 100 uA} 870 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=Mvbn_diode l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -330 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=vss}
T {The 50 uA/um reference diode of the macro} 870 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=Mrail_source l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
C {lab_pin.sym} 820 -210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -180 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 820 -150 0 1 {name=l35 lab=rail}
C {lab_pin.sym} 820 -180 0 1 {name=l36 lab=vdd}
T {Ten times the pMOS diode: 1 mA, so en_buf recovers from the gates' charge in about 1 ns} 870 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=Mrail_diode l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 820 -110 0 1 {name=l37 lab=rail}
C {lab_pin.sym} 780 -80 0 0 {name=l38 lab=rail}
C {lab_pin.sym} 820 -50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -80 0 1 {name=l40 lab=vss}
T {Ten copies of the vbn diode at the same density, so the rail sits at vbn with ten times the conductance} 870 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 40 0 0 {name=Crail model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l41 lab=rail}
C {lab_pin.sym} 800 70 0 0 {name=l42 lab=vss}
T {8 pF: takes the first charge of the en_buf gates; with the 1 mA diode the rail is back within 2 % in 2.5 ns} 840 20 0 0 0.2 0.2 {}
T {Base bias replica} 1600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mreplica_source l=0.3u w=65u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.1p ad=13.1p ps=75.24u pd=75.24u}
C {lab_pin.sym} 1620 -430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 1620 -370 0 1 {name=l45 lab=replica}
C {lab_pin.sym} 1620 -400 0 1 {name=l46 lab=vdd}
T {3.25 times the pMOS diode: 0.31 mA} 1670 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -280 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -310 0 1 {name=l47 lab=replica}
C {lab_pin.sym} 1580 -280 0 0 {name=l48 lab=replica}
C {lab_pin.sym} 1620 -250 0 1 {name=l49 lab=replica_e}
C {lab_pin.sym} 1620 -280 0 1 {name=l50 lab=vss}
T {One quarter of a core transistor at a quarter of its current} 1670 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=Mreplica_tail l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1620 -190 0 1 {name=l51 lab=replica_tail}
C {lab_pin.sym} 1580 -160 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1620 -130 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l54 lab=vss}
T {One finger of the core tail, an eighth of it} 1670 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=Mprecharge l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -70 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 -40 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1620 -10 0 1 {name=l57 lab=replica}
C {lab_pin.sym} 1620 -40 0 1 {name=l58 lab=vss}
T {Precharges the replica node to vdd less a threshold before IREF arrives; off once the replica conducts} 1670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 80 0 0 {name=Creplica model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 50 0 0 {name=l59 lab=replica}
C {lab_pin.sym} 1600 110 0 0 {name=l60 lab=vss}
T {1.5 pF: holds the centre tap, small enough to charge within the start-up time} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=Rvbb w=2e-6 l=2.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l61 lab=replica}
C {lab_pin.sym} 1600 230 0 0 {name=l62 lab=vbb}
T {300 ohm, damps the core common mode; the base current drops about 1 mV} 1640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=Rreplica_e w=2e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 290 0 0 {name=l200 lab=replica_e}
C {lab_pin.sym} 1600 350 0 0 {name=l201 lab=replica_tail}
T {About 360 ohm. Lifts vbb by 0.1 V, so the core's emitters keep that much for the tail at the slow corner} 1640 300 0 0 0.2 0.2 {}
T {Enable buffer and gated stage} 2400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=Minv1_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2420 -430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l64 lab=en}
C {lab_pin.sym} 2420 -370 0 1 {name=l65 lab=en_n}
C {lab_pin.sym} 2420 -400 0 1 {name=l66 lab=vdd}
T {Weak pull-up: a low threshold, so the first stage switches early on the rising edge} 2470 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=Minv1_n l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 2420 -330 0 1 {name=l67 lab=en_n}
C {lab_pin.sym} 2380 -300 0 0 {name=l68 lab=en}
C {lab_pin.sym} 2420 -270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2420 -300 0 1 {name=l70 lab=vss}
T {Drives the 300 um pass gate; input load stays small beside the 1 kohm} 2470 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -180 0 0 {name=Minv2_p l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 2420 -210 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2380 -180 0 0 {name=l72 lab=en_n}
C {lab_pin.sym} 2420 -150 0 1 {name=l73 lab=en_d}
C {lab_pin.sym} 2420 -180 0 1 {name=l74 lab=vdd}
T {Strong pull-up: a high threshold, so the second stage follows early} 2470 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=Minv2_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 -110 0 1 {name=l75 lab=en_d}
C {lab_pin.sym} 2380 -80 0 0 {name=l76 lab=en_n}
C {lab_pin.sym} 2420 -50 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2420 -80 0 1 {name=l78 lab=vss}
T {Only for turn-off} 2470 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 40 0 0 {name=Mpass_p l=0.13u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60p ad=57p ps=332u pd=311.4u}
C {lab_pin.sym} 2420 10 0 1 {name=l79 lab=rail}
C {lab_pin.sym} 2380 40 0 0 {name=l80 lab=en_n}
C {lab_pin.sym} 2420 70 0 1 {name=l81 lab=en_buf}
C {lab_pin.sym} 2420 40 0 1 {name=l82 lab=rail}
T {Main switch from the rail: only 12 uA/um at 0.69 V gate drive at ss_0C_1v14; well on the rail} 2470 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 140 0 0 {name=Mpass_n l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 2420 110 0 1 {name=l83 lab=en_buf}
C {lab_pin.sym} 2380 140 0 0 {name=l84 lab=en_d}
C {lab_pin.sym} 2420 170 0 1 {name=l85 lab=rail}
C {lab_pin.sym} 2420 140 0 1 {name=l86 lab=vss}
T {Helps the first half of the edge, stalls near 0.6 V} 2470 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=Mpulldown l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 210 0 1 {name=l87 lab=en_buf}
C {lab_pin.sym} 2380 240 0 0 {name=l88 lab=en_n}
C {lab_pin.sym} 2420 270 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2420 240 0 1 {name=l90 lab=vss}
T {Holds en_buf at 0 V; small, so it lets go quickly} 2470 220 0 0 0.2 0.2 {}
T {Amplitude loop} 4000 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 -400 0 0 {name=Qdet_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -430 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} 3980 -400 0 0 {name=l1002 lab=c_p}
C {lab_pin.sym} 4020 -370 0 1 {name=l1003 lab=det}
C {lab_pin.sym} 4020 -400 0 1 {name=l1004 lab=vss}
T {Peak detector: the shared emitter follows the higher collector} 4070 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 -280 0 0 {name=Qdet_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -310 0 1 {name=l1005 lab=vdd}
C {lab_pin.sym} 3980 -280 0 0 {name=l1006 lab=c_n}
C {lab_pin.sym} 4020 -250 0 1 {name=l1007 lab=det}
C {lab_pin.sym} 4020 -280 0 1 {name=l1008 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -160 0 0 {name=Mdet_sink l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4020 -190 0 1 {name=l1009 lab=det}
C {lab_pin.sym} 3980 -160 0 0 {name=l1010 lab=vbn}
C {lab_pin.sym} 4020 -130 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 4020 -160 0 1 {name=l1012 lab=vss}
T {Droop of about 10 mV a half cycle with Cdet, so the detector follows a falling envelope in a few cycles} 4070 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -40 0 0 {name=Cdet model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -70 0 0 {name=l1013 lab=det}
C {lab_pin.sym} 4000 -10 0 0 {name=l1014 lab=vss}
T {Cdet, 0.1 pF} 4040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 80 0 0 {name=Rset w=0.5e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 50 0 0 {name=l1015 lab=det}
C {lab_pin.sym} 4000 110 0 0 {name=l1016 lab=det_s}
T {Set amplitude: the set current drops it across this rppd, so the loop settles where the detected amplitude equals the drop} 4040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=Mset_sink l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4020 170 0 1 {name=l1017 lab=det_s}
C {lab_pin.sym} 3980 200 0 0 {name=l1018 lab=vbn}
C {lab_pin.sym} 4020 230 0 1 {name=l1019 lab=vss}
C {lab_pin.sym} 4020 200 0 1 {name=l1020 lab=vss}
T {Set current from IREF through vbn} 4070 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 -400 0 0 {name=Qrep model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 -430 0 1 {name=l1021 lab=vdd}
C {lab_pin.sym} 4780 -400 0 0 {name=l1022 lab=vdd}
C {lab_pin.sym} 4820 -370 0 1 {name=l1023 lab=rep}
C {lab_pin.sym} 4820 -400 0 1 {name=l1024 lab=vss}
T {Replica detector: base at the collectors' DC level} 4870 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -280 0 0 {name=Mrep_sink l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 4820 -310 0 1 {name=l1025 lab=rep}
C {lab_pin.sym} 4780 -280 0 0 {name=l1026 lab=vbn}
C {lab_pin.sym} 4820 -250 0 1 {name=l1027 lab=vss}
C {lab_pin.sym} 4820 -280 0 1 {name=l1028 lab=vss}
T {Same current as the detector follower, so the two Vbe cancel} 4870 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -160 0 0 {name=Mamp_tail l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 4820 -190 0 1 {name=l1029 lab=vdd}
C {lab_pin.sym} 4780 -160 0 0 {name=l1030 lab=pgate}
C {lab_pin.sym} 4820 -130 0 1 {name=l1031 lab=amp_s}
C {lab_pin.sym} 4820 -160 0 1 {name=l1032 lab=vdd}
T {Error amplifier tail, from the pMOS diode} 4870 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 -40 0 0 {name=Rdeg_det w=1e-6 l=4.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -70 0 0 {name=l1033 lab=amp_s}
C {lab_pin.sym} 4800 -10 0 0 {name=l1034 lab=s_det}
T {Degeneration: the pair stays linear over the whole start-up error, so the slew and the loop bandwidth go together} 4840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 80 0 0 {name=Rdeg_rep w=1e-6 l=4.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 50 0 0 {name=l1035 lab=amp_s}
C {lab_pin.sym} 4800 110 0 0 {name=l1036 lab=s_rep}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -400 0 0 {name=Mamp_det l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.36u pd=41.36u}
C {lab_pin.sym} 5620 -430 0 1 {name=l1037 lab=s_det}
C {lab_pin.sym} 5580 -400 0 0 {name=l1038 lab=det_s}
C {lab_pin.sym} 5620 -370 0 1 {name=l1039 lab=vtail}
C {lab_pin.sym} 5620 -400 0 1 {name=l1040 lab=vdd}
T {Pair: a low detected amplitude pulls vtail up} 5670 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -280 0 0 {name=Mamp_rep l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=41.36u pd=41.36u}
C {lab_pin.sym} 5620 -310 0 1 {name=l1041 lab=s_rep}
C {lab_pin.sym} 5580 -280 0 0 {name=l1042 lab=rep}
C {lab_pin.sym} 5620 -250 0 1 {name=l1043 lab=load}
C {lab_pin.sym} 5620 -280 0 1 {name=l1044 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -160 0 0 {name=Mload_diode l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 5620 -190 0 1 {name=l1045 lab=load}
C {lab_pin.sym} 5580 -160 0 0 {name=l1046 lab=load}
C {lab_pin.sym} 5620 -130 0 1 {name=l1047 lab=vss}
C {lab_pin.sym} 5620 -160 0 1 {name=l1048 lab=vss}
T {l = 0.5 um for output resistance: DC gain near 20} 5670 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -40 0 0 {name=Mload_out l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 5620 -70 0 1 {name=l1049 lab=vtail}
C {lab_pin.sym} 5580 -40 0 0 {name=l1050 lab=load}
C {lab_pin.sym} 5620 -10 0 1 {name=l1051 lab=vss}
C {lab_pin.sym} 5620 -40 0 1 {name=l1052 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 80 0 0 {name=Mhold l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 5620 50 0 1 {name=l1053 lab=vtail}
C {lab_pin.sym} 5580 80 0 0 {name=l1054 lab=en_n}
C {lab_pin.sym} 5620 110 0 1 {name=l1055 lab=vss}
C {lab_pin.sym} 5620 80 0 1 {name=l1056 lab=vss}
T {Holds vtail at ground while en is low} 5670 60 0 0 0.2 0.2 {}
T {Start clamp} 6400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -400 0 0 {name=Mstart_source l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 6420 -430 0 1 {name=l1057 lab=vdd}
C {lab_pin.sym} 6380 -400 0 0 {name=l1058 lab=pgate}
C {lab_pin.sym} 6420 -370 0 1 {name=l1059 lab=start_gate}
C {lab_pin.sym} 6420 -400 0 1 {name=l1060 lab=vdd}
T {4 uA: 4 uA/um in the diodes below} 6470 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -280 0 0 {name=Mstart_upper l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 6420 -310 0 1 {name=l1061 lab=start_gate}
C {lab_pin.sym} 6380 -280 0 0 {name=l1062 lab=start_gate}
C {lab_pin.sym} 6420 -250 0 1 {name=l1063 lab=start_mid}
C {lab_pin.sym} 6420 -280 0 1 {name=l1064 lab=vss}
T {Replica of the follower at its density when it lets go} 6470 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -160 0 0 {name=Mstart_lower l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 6420 -190 0 1 {name=l1065 lab=start_mid}
C {lab_pin.sym} 6380 -160 0 0 {name=l1066 lab=start_mid}
C {lab_pin.sym} 6420 -130 0 1 {name=l1067 lab=vss}
C {lab_pin.sym} 6420 -160 0 1 {name=l1068 lab=vss}
T {Tail-like diode at 4 uA/um: start_mid is the vtail of a 1.2 to 1.8 mA tail at every corner, below any code's need and near the start threshold of code 31 at ss_0C_1v14} 6470 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -40 0 0 {name=Mstart_switch l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 6420 -70 0 1 {name=l1069 lab=vdd}
C {lab_pin.sym} 6380 -40 0 0 {name=l1070 lab=en_n}
C {lab_pin.sym} 6420 -10 0 1 {name=l1071 lab=start_drain}
C {lab_pin.sym} 6420 -40 0 1 {name=l1072 lab=vdd}
T {Off while disabled, so the hold wins} 6470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 80 0 0 {name=Mstart_follower l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 6420 50 0 1 {name=l1073 lab=start_drain}
C {lab_pin.sym} 6380 80 0 0 {name=l1074 lab=start_gate}
C {lab_pin.sym} 6420 110 0 1 {name=l1075 lab=vtail}
C {lab_pin.sym} 6420 80 0 1 {name=l1076 lab=vss}
T {At enable it lifts vtail to start_mid at once and lets go above it; the error amplifier takes vtail from there} 6470 60 0 0 0.2 0.2 {}
