* Warpi transformer: lumped L1 and L2 windings of both halves
* The kit's inductor has no model, so this stays a SPICE model outside the drawn core.

.subckt warpi_transformer c_p c_n b_p b_n vdd vbb
* L1 centres the code range on the extracted core, bank and bias with the top level's estimated
* wire loads: code 16 near 59.2 GHz at tt, about 0.25 GHz of margin at both range rows.
* L2 is a fifth of L1, so the base swings about 0.4 of the collector.
.param l1=31.62p l2={l1/5} k=0.85 q=10 f_q=60e9

* series R sets Q = 10 at 60 GHz and 27 C
* The top-metal resistivity rises about 0.4 %/K, and at 60 GHz the current flows within a skin
* depth, so the winding resistance goes as its square root: tc1 = 2e-3 about
* ngspice's default nominal temperature of 27 C.
.param r1={2*3.14159265359*f_q*l1/q} r2={2*3.14159265359*f_q*l2/q} tc_winding=2e-3

* collector windings, dotted at the supply end
Lc_p vdd lc_p {l1}
Rc_p lc_p c_p {r1} tc1={tc_winding}
Lc_n vdd lc_n {l1}
Rc_n lc_n c_n {r1} tc1={tc_winding}

* base windings, dotted at the base, so each pair is series-aiding round the loop
Lb_p b_p lb_p {l2}
Rb_p lb_p vbb {r2} tc1={tc_winding}
Lb_n b_n lb_n {l2}
Rb_n lb_n vbb {r2} tc1={tc_winding}

* no coupling between the halves
K_p Lc_p Lb_p {k}
K_n Lc_n Lb_n {k}
.ends warpi_transformer
