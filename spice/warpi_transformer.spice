* Warpi transformer: lumped L1 and L2 windings of both halves
* The kit's inductor has no model, so this stays a SPICE model outside the drawn core.

.subckt warpi_transformer c_p c_n b_p b_n vdd vbb
.param l1=39.75p l2={l1/5} k=0.85 q=10 f_q=60e9

* series R sets Q = 10 at 60 GHz
.param r1={2*3.14159265359*f_q*l1/q} r2={2*3.14159265359*f_q*l2/q}

* collector windings, dotted at the supply end
Lc_p vdd lc_p {l1}
Rc_p lc_p c_p {r1}
Lc_n vdd lc_n {l1}
Rc_n lc_n c_n {r1}

* base windings, dotted at the base, so each pair is series-aiding round the loop
Lb_p b_p lb_p {l2}
Rb_p lb_p vbb {r2}
Lb_n b_n lb_n {l2}
Rb_n lb_n vbb {r2}

* no coupling between the halves
K_p Lc_p Lb_p {k}
K_n Lc_n Lb_n {k}
.ends warpi_transformer
