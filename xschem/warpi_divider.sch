v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Warpi test divider, f_in/2} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=en_buf}
C {iopin.sym} -400 -190 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -130 0 0 {name=p8 lab=vss}
T {Input followers} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=Mfp l=0.3u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.64p ad=6.84p ps=50.88u pd=38.28u}
C {lab_pin.sym} 20 -180 0 1 {name=l9 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=Mfn l=0.3u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.64p ad=6.84p ps=50.88u pd=38.28u}
C {lab_pin.sym} 320 -180 0 1 {name=l13 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 280 -150 0 0 {name=l14 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 320 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Clock coupling and tail gate bias} 700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=Cc_mt model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l17 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 700 -270 0 1 {name=l18 sig_type=std_logic lab=g_mt}
C {sg13g2_pr/rppd.sym} 780 -300 0 0 {name=Rb_mt w=0.5e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -330 0 1 {name=l19 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 780 -270 0 1 {name=l20 sig_type=std_logic lab=g_mt}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=Cc_st model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l25 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 900 -270 0 1 {name=l26 sig_type=std_logic lab=g_st}
C {sg13g2_pr/rppd.sym} 980 -300 0 0 {name=Rb_st w=0.5e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -330 0 1 {name=l27 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 980 -270 0 1 {name=l28 sig_type=std_logic lab=g_st}
T {Master latch, tracks while ck_p is high} 0 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rlmp w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 130 0 1 {name=l34 sig_type=std_logic lab=m_p}
C {sg13g2_pr/rppd.sym} 150 100 0 0 {name=Rlmn w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 70 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 130 0 1 {name=l36 sig_type=std_logic lab=m_n}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Qmt1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 220 0 1 {name=l37 sig_type=std_logic lab=m_n}
C {lab_pin.sym} -20 250 0 0 {name=l38 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 20 280 0 1 {name=l39 sig_type=std_logic lab=e_mt}
C {lab_pin.sym} 20 250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 250 0 0 {name=Qmt2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 220 0 1 {name=l41 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 130 250 0 0 {name=l42 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 170 280 0 1 {name=l43 sig_type=std_logic lab=e_mt}
C {lab_pin.sym} 170 250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 75 400 0 0 {name=Mmt l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 95 370 0 1 {name=l45 sig_type=std_logic lab=e_mt}
C {lab_pin.sym} 55 400 0 0 {name=l46 sig_type=std_logic lab=g_mt}
C {lab_pin.sym} 95 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 95 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 350 250 0 0 {name=Qmh1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 370 220 0 1 {name=l49 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 330 250 0 0 {name=l50 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 370 280 0 1 {name=l51 sig_type=std_logic lab=e_mh}
C {lab_pin.sym} 370 250 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 250 0 0 {name=Qmh2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 220 0 1 {name=l53 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 480 250 0 0 {name=l54 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 520 280 0 1 {name=l55 sig_type=std_logic lab=e_mh}
C {lab_pin.sym} 520 250 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 425 400 0 0 {name=Mmh l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 445 370 0 1 {name=l57 sig_type=std_logic lab=e_mh}
C {lab_pin.sym} 405 400 0 0 {name=l58 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 445 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 445 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Slave latch, tracks while ck_n is high} 800 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=Rlsp w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 130 0 1 {name=l62 sig_type=std_logic lab=s_p}
C {sg13g2_pr/rppd.sym} 950 100 0 0 {name=Rlsn w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 70 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 130 0 1 {name=l64 sig_type=std_logic lab=s_n}
C {sg13g2_pr/npn13G2.sym} 800 250 0 0 {name=Qst1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 220 0 1 {name=l65 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 780 250 0 0 {name=l66 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 820 280 0 1 {name=l67 sig_type=std_logic lab=e_st}
C {lab_pin.sym} 820 250 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 950 250 0 0 {name=Qst2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 970 220 0 1 {name=l69 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 930 250 0 0 {name=l70 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 970 280 0 1 {name=l71 sig_type=std_logic lab=e_st}
C {lab_pin.sym} 970 250 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 875 400 0 0 {name=Mst l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 895 370 0 1 {name=l73 sig_type=std_logic lab=e_st}
C {lab_pin.sym} 855 400 0 0 {name=l74 sig_type=std_logic lab=g_st}
C {lab_pin.sym} 895 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 895 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1150 250 0 0 {name=Qsh1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1170 220 0 1 {name=l77 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1130 250 0 0 {name=l78 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1170 280 0 1 {name=l79 sig_type=std_logic lab=e_sh}
C {lab_pin.sym} 1170 250 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 250 0 0 {name=Qsh2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 220 0 1 {name=l81 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1280 250 0 0 {name=l82 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1320 280 0 1 {name=l83 sig_type=std_logic lab=e_sh}
C {lab_pin.sym} 1320 250 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1225 400 0 0 {name=Msh l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1245 370 0 1 {name=l85 sig_type=std_logic lab=e_sh}
C {lab_pin.sym} 1205 400 0 0 {name=l86 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 1245 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1245 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Open-collector output pair} 1700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 250 0 0 {name=Qop model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 220 0 1 {name=l89 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1680 250 0 0 {name=l90 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1720 280 0 1 {name=l91 sig_type=std_logic lab=e_o}
C {lab_pin.sym} 1720 250 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1850 250 0 0 {name=Qon model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1870 220 0 1 {name=l93 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1830 250 0 0 {name=l94 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1870 280 0 1 {name=l95 sig_type=std_logic lab=e_o}
C {lab_pin.sym} 1870 250 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1775 400 0 0 {name=Mo l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 1795 370 0 1 {name=l97 sig_type=std_logic lab=e_o}
C {lab_pin.sym} 1755 400 0 0 {name=l98 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 1795 430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1795 400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Estimated wire loads, to be replaced by extraction} 0 620 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=Cw_in_p value=2f m=1}
C {lab_pin.sym} 0 670 0 1 {name=l101 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 730 0 1 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 100 700 0 0 {name=Cw_in_n value=2f m=1}
C {lab_pin.sym} 100 670 0 1 {name=l103 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 100 730 0 1 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 200 700 0 0 {name=Cw_ck_p value=3f m=1}
C {lab_pin.sym} 200 670 0 1 {name=l105 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 200 730 0 1 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 300 700 0 0 {name=Cw_ck_n value=3f m=1}
C {lab_pin.sym} 300 670 0 1 {name=l107 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 300 730 0 1 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 400 700 0 0 {name=Cw_m_p value=2f m=1}
C {lab_pin.sym} 400 670 0 1 {name=l109 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 400 730 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 500 700 0 0 {name=Cw_m_n value=2f m=1}
C {lab_pin.sym} 500 670 0 1 {name=l111 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 500 730 0 1 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 600 700 0 0 {name=Cw_s_p value=3f m=1}
C {lab_pin.sym} 600 670 0 1 {name=l113 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 600 730 0 1 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 700 700 0 0 {name=Cw_s_n value=3f m=1}
C {lab_pin.sym} 700 670 0 1 {name=l115 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 700 730 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 800 700 0 0 {name=Cw_out_p value=5f m=1}
C {lab_pin.sym} 800 670 0 1 {name=l117 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 730 0 1 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 900 700 0 0 {name=Cw_out_n value=5f m=1}
C {lab_pin.sym} 900 670 0 1 {name=l119 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 900 730 0 1 {name=l120 sig_type=std_logic lab=vss}

T {Nx=1: Nx=2 drives the clock harder but puts 5 fF more on each collector} -20 -255 0 0 0.15 0.15 {}
T {1.45 mA, l=0.3u like the en_buf diode, so it mirrors that diode. With 1 mA the fast corners free-ran at 57.5 GHz in} -20 -105 0 0 0.15 0.15 {}
T {About 74 fF: 40 fF let the latches free-run at 55 GHz at ff_85C_1v26} 680 -255 0 0 0.15 0.15 {}
T {About 500 ohm, 14x the coupling reactance at 60 GHz; a 10 kohm bias took 3 ns to settle after en} 760 -255 0 0 0.15 0.15 {}
T {About 150 ohm: with 140 ohm ff_0C_1v26 free-ran at 57.4 GHz in, with 175 ohm ss_85C_1v14 stopped below 63.5 GHz} -20 145 0 0 0.15 0.15 {}
T {Nx=1 at about 1 mA, near peak fT} -20 295 0 0 0.15 0.15 {}
T {Track tail 0.9 mA, clocked. l=0.3u to mirror the en_buf diode: a local l=0.13u diode took 1 to 2.4 ns to charge these gates through their coupling caps} 55 445 0 0 0.15 0.15 {}
T {Nx=1, the least load on the slave latch} 1680 295 0 0 0.15 0.15 {}
T {0.6 mA, l=0.3u from en_buf, so the divider stays under 7 mA at tt with the stronger followers} 1755 445 0 0 0.15 0.15 {}
T {Hold tail 0.75 mA, DC on en_buf: a clocked hold gate gives each follower a second gate to drive} 405 445 0 0 0.15 0.15 {}
T {Pad pull-ups, 150 ohm: the output pair stays out of saturation with the pads open} 1960 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=Rpu_p w=4e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 70 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 130 0 1 {name=l201 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 2150 100 0 0 {name=Rpu_n w=4e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2150 70 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2150 130 0 1 {name=l203 sig_type=std_logic lab=out_n}
