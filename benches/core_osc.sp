Warpi core bench: the core in its transformer with a fixed mid-code bank
.param vdd=1.2

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1

* tail gate from an nMOS diode at 50 uA/um, the density the tail was sized at
Itail_ref vdd vtail 500u
XMtail_diode vtail vtail 0 0 sg13_lv_nmos w=10u l=0.3u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* base bias: a quarter of one core half with its share of the tail, decoupled as in the bias block
Ireplica vdd replica 310u
XQreplica replica replica replica_tail 0 npn13G2 Nx=1
XMreplica_tail replica_tail vtail 0 0 sg13_lv_nmos w=10u l=0.3u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Creplica replica 0 1.5p
Rvbb replica vbb 300

* Everything the macro hangs on the collectors at code 16 (bank, buffer, divider and detector) as
* one 85 fF cap_cmim, sized with L1 = 31.8 pH so that the extracted core ran where the macro's
* range bench then put code 16 at typical (59.55 GHz). With L1 = 32.7 pH the core here runs at
* 58.73 GHz, about 0.4 GHz under the macro's settled code 16.
XCbank c_p c_n cap_cmim w=7.26e-6 l=7.26e-6 m=1

Xtransformer c_p c_n b_p b_n vdd vbb warpi_transformer
Xdut c_p c_n b_p b_n vtail 0 warpi_core

* small differential kick to leave the balanced operating point
Ikick c_p c_n PWL(0 0 1p 100u 2p 0)

.control
set num_threads=1
save v(c_p) v(c_n) i(Vsup)
tran 0.1p 3n 0 0.1p
let diff = v(c_p) - v(c_n)

* 100 periods after 1 ns of settling, interpolated zero crossings
meas tran t_first when diff=0 rise=1 td=1n
meas tran t_last when diff=0 rise=101 td=1n
let f_ghz = 100 / (t_last - t_first) / 1e9
meas tran swing_top max diff from=2.5n to=3n
meas tran swing_bottom min diff from=2.5n to=3n
let swing_mv = (swing_top - swing_bottom) / 2 * 1000
meas tran supply_current avg i(Vsup) from=2.5n to=3n
let supply_ma = -supply_current * 1000
print f_ghz swing_mv supply_ma

* analysis time, through a file because rusage sets no variable
rusage time > rusage.txt
echo "analysis_s = `sed -n 's/.*= //p' rusage.txt`"
.endc
.end
