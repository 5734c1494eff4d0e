* Warpi bias, third cut: the tail set by a mirror from a start current that follows the code and
* the corner, trimmed by the amplitude loop once the detector sees an oscillation.
* Not yet drawn: the macro keeps the second cut (xschem/warpi_bias.sch) until this cut has its
* schematic, layout and sign-off. It runs in the start bench of `make start` (start/), which puts
* it in the top level in place of the second cut. Ports: the second cut's, and code4, code3 and
* code2, which set the start current by groups of four codes.
*
* vtail is the gate of the core's tail (2 x 120 um, l = 0.13 um) and of a replica of it at one
* fifth (Mrep). A cascode holds the replica's drain at ef, an HBT follower's copy of the core's
* emitter level, so the replica is in triode wherever the tail is. The start current flows
* into vtail, so vtail settles where the replica carries it, and the core's tail five times that.
* The loop no longer drives vtail: its error amplifier integrates on vint, and vint steers a pMOS
* pair whose tail is a fixed share of the start current, so its trim is a fixed share at every
* code and corner. A comparator on the detector holds the integrator reset, with the amplifier's
* det input on rep, until the detector sees about half the set amplitude.
.subckt warpi_bias_cut3 iref en c_p c_n vbb vtail vbn en_buf vdd vss code4 code3 code2

* --- reference, kept from the second cut: IREF into a cascoded nMOS diode, copied to pgate (100 uA)
XMref_top iref iref pin_mid vss sg13_lv_nmos w=80u l=0.3u ng=8
XMref_bottom pin_mid iref vss vss sg13_lv_nmos w=20u l=1u ng=2
XMmirror_top pgate iref mirror_mid vss sg13_lv_nmos w=80u l=0.3u ng=8
XMmirror_bottom mirror_mid iref vss vss sg13_lv_nmos w=20u l=1u ng=2
XMpgate_diode pgate pgate vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4
XMkeeper pgate vbn vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1
* vbn: 100 uA in a 2 um nMOS diode, the sinks' gate line
XMvbn_source vbn pgate vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4
XMvbn_diode vbn vbn vss vss sg13_lv_nmos w=2u l=0.3u ng=1

* --- en_buf rail and the enable inverters, kept from the second cut
XMrail_source rail pgate vdd vdd sg13_lv_pmos w=200u l=0.3u ng=20
XMrail_diode rail rail vss vss sg13_lv_nmos w=20u l=0.3u ng=2
XCrail rail vss cap_cmim w=73e-6 l=73e-6
XMinv1_p en_n en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
XMinv1_n en_n en vss vss sg13_lv_nmos w=32u l=0.13u ng=4
XMinv2_p en_d en_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMinv2_n en_d en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMpass_p en_buf en_n rail rail sg13_lv_pmos w=300u l=0.13u ng=30
XMpass_n en_buf en_d rail vss sg13_lv_nmos w=60u l=0.13u ng=6
XMpulldown en_buf en_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* --- the core's base bias vbb and the copy of its emitter level, kept from the second cut
XMreplica_source replica pgate vdd vdd sg13_lv_pmos w=65u l=0.3u ng=13
XQreplica replica replica replica_e vss npn13G2 Nx=1
XMreplica_tail replica_tail vbn vss vss sg13_lv_nmos w=10u l=0.3u ng=1
XMprecharge vdd vdd replica vss sg13_lv_nmos w=4u l=0.3u ng=1
XCreplica replica vss cap_cmim w=32e-6 l=32e-6
XRvbb replica vbb vss rppd w=2e-6 l=2.1e-6 b=0
XRreplica_e replica_e replica_tail vss rppd w=2e-6 l=2.4e-6 b=0

* --- detector and its reference, kept from the second cut
XQdet_p vdd c_p det vss npn13G2 Nx=1
XQdet_n vdd c_n det vss npn13G2 Nx=1
XMdet_sink det vbn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XCdet det vss cap_cmim w=8e-6 l=8e-6
XRset det det_s vss rppd w=0.5e-6 l=5.4e-6 b=0
XMset_sink det_s vbn vss vss sg13_lv_nmos w=2u l=0.3u ng=1
XQrep vdd vdd rep vss npn13G2 Nx=1
XMrep_sink rep vbn vss vss sg13_lv_nmos w=2.5u l=0.3u ng=1

* --- start current: a Vbe-referenced line (sgate, copied to sn), switched by code
* sgate: an nMOS at l = 4 um with its gate at one HBT Vbe; its current rises at the slow, cold
* corner, where the core needs more tail current per code.
XMvbe_source vbe pgate vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
XQvbe vbe vbe vss vss npn13G2 Nx=1
XMs_ref sgate vbe vss vss sg13_lv_nmos w=4u l=4u ng=1
XMsgate_diode sgate sgate vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
XMsn_source sn sgate vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
XMsn_diode sn sn vss vss sg13_lv_nmos w=6u l=1u ng=1
* the DAC sinks a sixth of the start current from sdac, whose pMOS diode is copied 3.5 times
* into vtail and 5.4 times into the trim pair's tail. Base current and code steps both
* from sn, at l = 1 um so that the copies hold their ratio with the drains near 0.5 to 0.8 V.
* Each code switch sits under its source, where its gate has the whole supply.
XMdac_base sdac sn vss vss sg13_lv_nmos w=10.5u l=1u ng=1
XMdac4 sdac sn d4 vss sg13_lv_nmos w=12.3u l=1u ng=1
XMsw4 d4 code4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1
XMdac3 sdac sn d3 vss sg13_lv_nmos w=6.15u l=1u ng=1
XMsw3 d3 code3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMdac2 sdac sn d2 vss sg13_lv_nmos w=3.1u l=1u ng=1
XMsw2 d2 code2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsdac_diode sdac sdac vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8
* start current into vtail while enabled, into a dump diode while not
XMstart_out sd sdac vdd vdd sg13_lv_pmos w=280u l=0.3u ng=28
XMstart_on vtail en_n sd vdd sg13_lv_pmos w=80u l=0.13u ng=8
XMstart_off dump en_d sd vdd sg13_lv_pmos w=80u l=0.13u ng=8
XMdump dump dump vss vss sg13_lv_nmos w=48u l=0.13u ng=4
XMhold vtail en_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* at the enable edge en_d lifts vtail by about a third of its level, so the start current has
* less of the gate to charge
XCkick en_d vtail cap_cmim w=10e-6 l=10e-6

* --- the tail's replica at one fifth, its drain held at the core's emitter level by a cascode
XMrep_tail rd vtail vss vss sg13_lv_nmos w=48u l=0.13u ng=4
XMcascode vtail vcas rd vss sg13_lv_nmos w=96u l=0.13u ng=8
XMcas_source vcas pgate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
XMcas_twin vcas vcas ef vss sg13_lv_nmos w=20u l=0.13u ng=2
* ef: the core's emitter level from a follower on copy, a second diode stack like the replica's
* at a quarter of its current, which is not loaded by the core's bases: a follower on the replica
* node itself let ef fall with the base current as the swing grew, and vtail crept up with it
XMcopy_source copy pgate vdd vdd sg13_lv_pmos w=16u l=0.3u ng=2
XQcopy copy copy copy_e vss npn13G2 Nx=1
XRcopy_e copy_e copy_tail vss rppd w=0.5e-6 l=2.4e-6 b=0
XMcopy_tail copy_tail vbn vss vss sg13_lv_nmos w=2.5u l=0.3u ng=1
XQef vdd copy ef vss npn13G2 Nx=1
XMef_sink ef vbn vss vss sg13_lv_nmos w=2u l=0.3u ng=1

* --- trim: a pMOS pair with a tail of 5.4 times the DAC current against 3.5 into vtail, so the
* trim is plus or minus 44 % of its balanced 6.2 times
XMtrim_tail ts sdac vdd vdd sg13_lv_pmos w=432u l=0.3u ng=36
XMtrim_up vtail vtref ts vdd sg13_lv_pmos w=32u l=0.13u ng=4
XMtrim_down vss vint ts vdd sg13_lv_pmos w=32u l=0.13u ng=4
* vtref: the pair's reference, 20 uA in an rppd of about 13 kohm, low enough that the pair's tail
* keeps its headroom at 1.14 V
XMvtref_source vtref pgate vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1
XRvtref vtref vss vss rppd w=0.5e-6 l=20e-6 b=0
* holds vtref against the reset switch's charge at the wake, which otherwise dipped it by tens of
* millivolts and pushed the trim up just as the swing reached its set level
XCvtref vtref vss cap_cmim w=10e-6 l=10e-6

* --- error amplifier: det_s against rep, integrating on vint: about 40 fF with 10 kohm in series,
* a zero near 400 MHz, and the trim pair's gates kept small beside it
XMamp_tail amp_s pgate vdd vdd sg13_lv_pmos w=96u l=0.3u ng=8
XMamp_det vint amp_in amp_s vdd sg13_lv_pmos w=64u l=0.3u ng=8
XMamp_rep load rep amp_s vdd sg13_lv_pmos w=64u l=0.3u ng=8
XMload_diode load load vss vss sg13_lv_nmos w=24u l=0.5u ng=4
XMload_out vint load vss vss sg13_lv_nmos w=24u l=0.5u ng=4
XRint vint vint_c vss rppd w=0.5e-6 l=16.6e-6 b=0
XCint vint_c vss cap_cmim w=5e-6 l=5e-6
* asleep: amp_in on rep and vint on vtref; awake: amp_in on det_s
XMin_det amp_in wake det_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMin_rep amp_in sleep rep vss sg13_lv_nmos w=1u l=0.13u ng=1
XMreset vint sleep vtref vss sg13_lv_nmos w=2u l=0.13u ng=1

* --- fast pull-down: once det_s passes rep_hi, about 50 mV above rep (a follower at a sixth of
* rep's current), a pMOS pair steers its 40 uA into cl_d, whose copy sinks up to 0.4 mA from vtail.
* The envelope follows the tail within about 50 ps, faster than the integrator and vtail's own
* pole, so this proportional path catches a swing that runs past its set level at the start.
XQrep_hi vdd vdd rep_hi vss npn13G2 Nx=1
XMrep_hi_sink rep_hi vbn vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1
XMcl_tail cl_s pgate vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
XMcl_det vss det_s cl_s vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcl_ref cl_d rep_hi cl_s vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcl_diode cl_d cl_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMclamp vtail cl_d vss vss sg13_lv_nmos w=10u l=0.13u ng=1

* --- wake comparator: det_s against rep_low, a copy of rep 140 mV lower (125 uA in about 1.2 kohm
* of the same rppd as Rset, so the step tracks the set drop), so the loop wakes at about half
* the set amplitude and its integrator starts from a small error
XQrep_low vdd vdd rep_low_e vss npn13G2 Nx=1
XRrep_low rep_low_e rep_low vss rppd w=1e-6 l=4.1e-6 b=0
XMrep_low_sink rep_low vbn vss vss sg13_lv_nmos w=2.5u l=0.3u ng=1
XMcmp_tail cmp_s pgate vdd vdd sg13_lv_pmos w=24u l=0.3u ng=2
XMcmp_det cmp_l det_s cmp_s vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcmp_ref cmp rep_low cmp_s vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMcmp_ldiode cmp_l cmp_l vss vss sg13_lv_nmos w=2u l=0.25u ng=1
XMcmp_lout cmp cmp_l vss vss sg13_lv_nmos w=2u l=0.25u ng=1
* a weak hold once awake, and a reset while en is low
XMcmp_hold cmp sleep vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMcmp_reset cmp en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsleep_p sleep cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMsleep_n sleep cmp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMwake_p wake sleep vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMwake_n wake sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends warpi_bias_cut3
