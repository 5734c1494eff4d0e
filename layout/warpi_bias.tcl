# warpi_bias layout, written to build/layout/warpi_bias.gds

source layout/kit.tcl

# MOS total width, length and fingers (um), as in the schematic. The loop's sizes may still move,
# so the placement and wiring below follow these values and every other size.
array set size {
    Mref_top        {80 0.3 8}     Mmirror_top     {80 0.3 8}
    Mref_bottom     {20 1 2}       Mmirror_bottom  {20 1 2}
    Mpgate_diode    {20 0.3 4}     Mkeeper         {0.3 3 1}
    Mvbn_source     {20 0.3 4}     Mvbn_diode      {2 0.3 1}
    Mrail_source    {200 0.3 20}   Mrail_diode     {20 0.3 2}
    Mreplica_source {65 0.3 13}    Mreplica_tail   {10 0.3 1}
    Mprecharge      {4 0.3 1}
    Minv1_p         {8 0.13 1}     Minv1_n         {32 0.13 4}
    Minv2_p         {16 0.13 2}    Minv2_n         {2 0.13 1}
    Mpass_p         {300 0.13 30}  Mpass_n         {60 0.13 6}
    Mpulldown       {4 0.13 1}
    Mdet_sink       {0.5 0.3 1}    Mset_sink       {2 0.3 1}
    Mrep_sink       {2.5 0.3 1}
    Mamp_tail       {80 0.3 8}
    Mamp_det        {20 0.3 2}     Mamp_rep        {20 0.3 2}
    Mload_diode     {4 0.5 1}      Mload_out       {4 0.5 1}
    Mhold           {4 0.13 1}
    Mstart_source   {0.8 0.3 1}    Mstart_upper    {1 0.13 1}
    Mstart_lower    {1 0.13 1}     Mstart_switch   {4 0.13 1}
    Mstart_follower {4 0.13 1}
}
# rppd width and length, MIM sides (um)
set r_vbb {2 2.1}
set r_set {0.5 5.4}
set r_deg {1 4.7}
set r_replica_e {2 2.4}
set c_rail 73
set c_replica 32
set c_det 8

set pmos {Mpgate_diode Mkeeper Mvbn_source Mrail_source Mreplica_source Minv1_p Minv2_p Mpass_p
    Mamp_tail Mamp_det Mamp_rep Mstart_source Mstart_switch}

set out build/layout
file mkdir $out
random seed 5

# ---------------------------------------------------------------- drawing (um)

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Pads are 0.5 by 0.3 um, long along each metal's direction (Metal1 and Metal3 across, Metal2 and
# Metal4 up), because a 0.3 um square is under the minimum area.
proc pad {layer x y} {
    if {$layer in {m1 m3 m5}} {set dx 0.25; set dy 0.15} else {set dx 0.15; set dy 0.25}
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc via {type x y} {
    pad [dict get {v1 m1 v2 m2 v3 m3 v4 m4} $type] $x $y
    pad [dict get {v1 m2 v2 m3 v3 m4 v4 m5} $type] $x $y
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc vias {types x y} {foreach type $types {via $type $x $y}}

# horizontal wires on Metal3, vertical ones on Metal4
proc h3 {y x1 x2 {w 0.3}} {rect m3 [expr {min($x1, $x2) - 0.15}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $w / 2}]}
proc v4 {x y1 y2 {w 0.3}} {rect m4 [expr {$x - $w / 2}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + 0.15}]}
# Via3 at a bend: the wires give its pads their area, so they stay 0.3 um square and two bends
# one track apart keep their spacing
proc corner {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect v3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# Metal3 from (x1, y1) to x2, Metal4 to y2, Metal3 on to x3 when given
proc wire {x1 y1 x2 y2 {x3 ""}} {
    if {$x1 != $x2} {h3 $y1 $x1 $x2}
    corner $x2 $y1
    v4 $x2 $y1 $y2
    corner $x2 $y2
    if {$x3 ne ""} {h3 $y2 $x2 $x3}
}

# ---------------------------------------------------------------- devices

# Each size is generated once in a scratch cell and placed by its origin. The generator keeps the last
# parameters of a device type, so every call gives them all, and it makes no second instance of the
# same parameters, so each cell is remembered.
proc generate {device args} {
    set key [list $device {*}$args]
    if {![info exists ::generated($key)]} {
        load warpi_bias_devices
        set instance g[array size ::generated]
        box 0 0 0 0
        magic::gencell sg13g2::$device $instance {*}$args
        set ::generated($key) [instance list celldef $instance]
        load warpi_bias
    }
    return $::generated($key)
}
# a MOS from the table, or a part of it with fewer fingers
proc mos_cell {name {nf ""}} {
    lassign $::size($name) w l fingers
    if {$nf eq ""} {set nf $fingers}
    set type [expr {[lsearch $::pmos $name] >= 0 ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set wf [expr {double($w) / $fingers}]
    set cell [generate $type w $wf l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates 1 \
        viasrc 100 viadrn 100 viagate 0 diffcov 100 polycov 100 full_metal 1 doports 1]
    return [list $cell $wf $l $nf]
}

load warpi_bias
snap internal

# dev(NAME) is {x0 y0 wf l nf}. The generator's origin lies 0.095 um above the diffusion's centre,
# and strip k (0 to nf) sits at x0 + (k - nf / 2) (l + 0.38). Even strips have parity 0, odd ones 1.
proc place_mos {name spec x_left y_bottom {orient 0}} {
    lassign $spec cell wf l nf
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x_left + 0.15 + $nf * $pitch / 2.0}]
    set y0 [expr {$y_bottom + $wf / 2.0 + 0.095}]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x0}um ${y0}um $orient
    identify $name
    set ::dev($name) [list $x0 $y0 $wf $l $nf]
    return [expr {$x_left + $nf * $pitch + 0.3}]
}
proc strips {name parity} {
    lassign $::dev($name) x0 y0 wf l nf
    set pitch [expr {$l + 0.38}]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {lappend xs [expr {$x0 + ($k - $nf / 2.0) * $pitch}]}
    return $xs
}
proc bottom {name} {lassign $::dev($name) x0 y0 wf; expr {$y0 - 0.095 - $wf / 2.0}}
proc top {name} {lassign $::dev($name) x0 y0 wf; expr {$y0 - 0.095 + $wf / 2.0}}
# Metal3 bus over the strips of one parity, dy above the diffusion's bottom
proc bus {name parity dy} {
    set y [expr {[bottom $name] + $dy}]
    set xs [strips $name $parity]
    foreach x $xs {via v2 $x $y}
    h3 $y [lindex $xs 0] [lindex $xs end]
    return $y
}
# gate bar up to a Metal3 landing above it
proc gate {name {rise 0}} {
    lassign $::dev($name) x
    set yg [expr {[top $name] + 0.22}]
    set yl [expr {$yg + 0.45 + $rise}]
    rect m1 [expr {$x - 0.13}] [expr {$yg - 0.1}] [expr {$x + 0.13}] [expr {$yl + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$yl - 0.3}] [expr {$x + 0.15}] [expr {$yl + 0.2}]
    vias {v1 v2} $x $yl
    return [list $x $yl]
}
# Metal3 landing on strip k, dy above the diffusion's bottom (below it when negative)
proc pin {name k dy} {
    lassign $::dev($name) x0 y0 wf l nf
    set x [expr {$x0 + ($k - $nf / 2.0) * ($l + 0.38)}]
    set y [expr {[bottom $name] + $dy}]
    set y_mid [expr {[bottom $name] + $wf / 2.0}]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $y_mid) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $y_mid) + 0.15}]
    # a narrow strip's Metal1 is under the minimum area: lengthen it below the diffusion
    if {$wf < 1.0} {rect m1 [expr {$x - 0.13}] [expr {[bottom $name] - 0.2}] [expr {$x + 0.13}] [expr {[bottom $name] + $wf / 2.0}]}
    via v2 $x $y
    return [list $x $y]
}
# sources down to their tap on Metal1
proc drop {name parity y_tap} {
    set wf [lindex $::dev($name) 2]
    foreach x [strips $name $parity] {
        rect m1 [expr {$x - 0.13}] $y_tap [expr {$x + 0.13}] [expr {[bottom $name] + min(0.3, $wf / 2.0)}]
        # a narrow strip's Metal2 is under the minimum area
        if {$wf < 1.0} {rect m2 [expr {$x - 0.1}] [expr {[bottom $name] - 0.5}] [expr {$x + 0.1}] [expr {[bottom $name] + $wf / 2.0}]}
    }
}
# substrate (p) or well (n) tap line
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect ${kind}sc [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}
# devices left to right, gap between diffusions
proc place_row {x y_bottom gap items} {
    foreach {name spec} $items {set x [expr {[place_mos $name $spec $x $y_bottom] + $gap}]}
    return [expr {$x - $gap}]
}
# a drain up its own riser 0.5 um beside the strip (side -1 to the left)
proc riser {name k dy y {side 1}} {
    lassign [pin $name $k $dy] xp yp
    set x [expr {$xp + 0.5 * $side}]
    wire $xp $yp $x $y
    return $x
}
# pin heights on one finger: two apart, or the middle and just below a narrow finger
proc mid {name} {expr {[lindex $::dev($name) 2] / 2.0}}
proc lo {name} {set wf [lindex $::dev($name) 2]; expr {$wf >= 2.0 ? 0.25 * $wf + 0.2 : -0.35}}
proc hi {name} {set wf [lindex $::dev($name) 2]; expr {$wf >= 2.0 ? 0.75 * $wf - 0.2 : $wf / 2.0}}
proc lx {name k} {lassign $::dev($name) x0 y0 wf l nf; expr {$x0 + ($k - $nf / 2.0) * ($l + 0.38)}}

# ---------------------------------------------------------------- floorplan
# Crail fills the lower left, with the en_buf rail column and Creplica at its right. The mirror,
# the error amplifier and the sinks form the T row above Crail, and the HBTs, resistors and Cdet
# sit above it at the top edge, which faces the core's collectors.
set half_rail [expr {$c_rail / 2.0 + 0.6}]
set x_col [expr {2 * $half_rail + 2.3}]
set y_tap_s1 0.6
set y_tap_s2 16.0
set y_tap_t [expr {2 * $half_rail + 1.6}]
set y_e [expr {$y_tap_t + 23.2}]
set y_tap_q [expr {$y_tap_t + 18.5}]
# Rreplica_e's upper end sits on the emitter strap, l + 0.56 um above its lower one
set y_replica_tail [expr {$y_e - [lindex $r_replica_e 1] - 0.56}]
foreach {name tap} {s1 y_tap_s1 s2 y_tap_s2 t y_tap_t} {set y_$name [expr {[set $tap] + 0.82}]}

# ---------------------------------------------------------------- T row
# mirror halves in A B B A, cascodes the same
proc halves {name} {mos_cell $name [expr {[lindex $::size($name) 2] / 2}]}
set rt [halves Mref_top]; set mt [halves Mmirror_top]
set rb [halves Mref_bottom]; set mb [halves Mmirror_bottom]
set x [place_row 1.0 $y_t 0.8 [list Mref_top_a $rt Mmirror_top_a $mt Mmirror_top_b $mt Mref_top_b $rt \
    Mref_bottom_a $rb Mmirror_bottom_a $mb Mmirror_bottom_b $mb Mref_bottom_b $rb]]
tap p 0.5 [expr {$x + 0.5}] $y_tap_t
set x_g2_end $x

# pgate mirror outputs beside their diode, then the amplifier pair in A B B A
set da [halves Mamp_det]; set ra [halves Mamp_rep]
set x_g1 [expr {$x + 2.0}]
set x [place_row $x_g1 $y_t 0.8 [list Mpgate_diode [mos_cell Mpgate_diode] Mvbn_source [mos_cell Mvbn_source] \
    Mreplica_source [mos_cell Mreplica_source] Mamp_tail [mos_cell Mamp_tail] Mkeeper [mos_cell Mkeeper] \
    Mstart_source [mos_cell Mstart_source] Mamp_det_a $da Mamp_rep_a $ra Mamp_rep_b $ra Mamp_det_b $da \
    Mstart_switch [mos_cell Mstart_switch]]]
set x_g3_end $x
rect nwell [expr {$x_g1 - 0.9}] [expr {$y_tap_t - 0.6}] [expr {$x + 1.6}] [expr {$y_t + 11.0}]
tap n [expr {$x_g1 - 0.5}] [expr {$x + 1.3}] $y_tap_t

# vbn sinks, load pair, hold switch and start clamp
set x_g4 [expr {$x + 3.0}]
set items {}
foreach name {Mreplica_tail Mvbn_diode Mdet_sink Mset_sink Mrep_sink Mload_diode Mload_out Mhold
    Mstart_follower Mstart_upper Mstart_lower Mprecharge} {lappend items $name [mos_cell $name]}
set x [place_row $x_g4 $y_t 1.6 $items]
set x_g4_end $x
tap p [expr {$x_g4 - 0.5}] [expr {$x + 1.1}] $y_tap_t

# sources on their taps
foreach name {Mref_bottom_a Mmirror_bottom_a Mmirror_bottom_b Mref_bottom_b} {drop $name 1 $y_tap_t}
foreach name {Mpgate_diode Mvbn_source Mreplica_source Mamp_tail Mkeeper Mstart_source Mstart_switch
    Mreplica_tail Mvbn_diode Mdet_sink Mset_sink Mrep_sink Mload_diode Mload_out Mhold Mstart_lower} {drop $name 0 $y_tap_t}

# iref on every mirror gate and the reference drains
foreach name {Mref_top_a Mmirror_top_a Mmirror_top_b Mref_top_b Mref_bottom_a Mmirror_bottom_a Mmirror_bottom_b Mref_bottom_b} {
    lassign [gate $name] x_gate y_iref_gate
}
h3 $y_iref_gate 0.3 $x_gate
# drains on the inner strips
foreach {name parity dy} {Mref_top_a 1 8.5 Mref_top_b 1 8.5 Mmirror_top_a 1 7.0 Mmirror_top_b 1 7.0
    Mref_top_a 0 3.0 Mref_top_b 0 3.0 Mref_bottom_a 0 3.0 Mref_bottom_b 0 3.0
    Mmirror_top_a 0 1.5 Mmirror_top_b 0 1.5 Mmirror_bottom_a 0 1.5 Mmirror_bottom_b 0 1.5} {bus $name $parity $dy}
h3 [expr {$y_t + 8.5}] [lx Mref_top_a 1] [lindex [strips Mref_top_b 1] end]
h3 [expr {$y_t + 3.0}] [lx Mref_top_a 0] [lx Mref_bottom_b 0]
h3 [expr {$y_t + 1.5}] [lx Mmirror_top_a 0] [lx Mmirror_bottom_b 0]
lassign $dev(Mref_top_a) x0
wire $x0 $y_iref_gate $x0 [expr {$y_t + 8.5}]

# pgate line across the pMOS
set y_pgate [expr {$y_t + 7.0}]
h3 $y_pgate [lx Mmirror_top_a 1] [lindex $dev(Mstart_source) 0]
set x_pgate_down [expr {$x_g1 - 1.0}]
bus Mpgate_diode 1 3.5
wire [lx Mpgate_diode 1] [expr {$y_t + 3.5}] [lx Mpgate_diode 1] $y_pgate
foreach name {Mpgate_diode Mvbn_source Mreplica_source Mamp_tail Mstart_source} {
    lassign [gate $name] xg yg
    wire $xg $yg $xg $y_pgate
}
lassign [pin Mkeeper 1 -0.45] xp yp
wire $xp $yp $xp $y_pgate

# channel above the T row
foreach {i net} {0 vbn 1 replica 2 amp_s 3 vtail 4 load 5 start_gate 6 rep 7 start_drain 8 en_n 9 det} {set t($net) [expr {$y_tap_t + 12.8 + 0.6 * $i}]}
set t(det_s) $t(amp_s)

# vbn
bus Mvbn_source 1 3.5
set x_vbn [lx Mvbn_source 1]
wire $x_vbn [expr {$y_t + 3.5}] $x_vbn $t(vbn)
foreach name {Mkeeper Mreplica_tail Mvbn_diode Mdet_sink Mset_sink Mrep_sink} {
    lassign [gate $name] xg yg
    wire $xg $yg $xg $t(vbn)
    set x_vbn_end $xg
}
riser Mvbn_diode 1 [mid Mvbn_diode] $t(vbn)
h3 $t(vbn) $x_vbn $x_vbn_end

# replica and amp_s sources
bus Mreplica_source 1 3.5
set x_replica [lx Mreplica_source 1]
wire $x_replica [expr {$y_t + 3.5}] $x_replica $t(replica)
bus Mamp_tail 1 5.0
set x_amp_s [lx Mamp_tail 1]

# start source
set x_sg [riser Mstart_source 1 -0.45 $t(start_gate)]

# amplifier pair, with the rep gate line 0.6 um above the det_s one
set wf [lindex $dev(Mamp_det_a) 2]
foreach {net k a b fraction} {s_det 0 det det 0.2 s_rep 0 rep rep 0.35 vtail 1 det det 0.5 load 1 rep rep 0.65} {
    set level($net) [expr {$fraction * $wf}]
    bus Mamp_${a}_a $k $level($net)
    bus Mamp_${b}_b $k $level($net)
    h3 [expr {$y_t + $level($net)}] [lx Mamp_${a}_a $k] [lx Mamp_${b}_b $k]
}
lassign [gate Mamp_det_a] x1 y_det_gate
lassign [gate Mamp_det_b] x_det_s
h3 $y_det_gate $x1 $x_det_s
lassign [gate Mamp_rep_a 0.6] x1 y_rep_gate
lassign [gate Mamp_rep_b 0.6] x_rep
h3 $y_rep_gate $x1 $x_rep
set x_s_det [lx Mamp_det_a 0]
set x_s_rep [lx Mamp_rep_a 0]
wire [lx Mamp_det_a 1] [expr {$y_t + $level(vtail)}] [lx Mamp_det_a 1] $t(vtail)
wire [lx Mamp_rep_a 1] [expr {$y_t + $level(load)}] [lx Mamp_rep_a 1] $t(load)
wire $x_det_s $y_det_gate $x_det_s $t(det_s)
wire $x_rep $y_rep_gate $x_rep $t(rep)
set x_vtail [lx Mamp_det_a 1]
set x_load [lx Mamp_rep_a 1]

# start switch
set x_sd [riser Mstart_switch 1 [mid Mstart_switch] $t(start_drain)]
lassign [gate Mstart_switch] x_en_n_a yg
wire $x_en_n_a $yg $x_en_n_a $t(en_n)

# sink drains
set x_det [riser Mdet_sink 1 [mid Mdet_sink] $t(det)]
set x_set [riser Mset_sink 1 [mid Mset_sink] $t(det_s)]
set x_rep_sink [riser Mrep_sink 1 [mid Mrep_sink] $t(rep)]
h3 $t(det_s) $x_det_s $x_set
h3 $t(rep) $x_rep $x_rep_sink
set x_replica_tail [riser Mreplica_tail 1 [mid Mreplica_tail] $y_replica_tail]

# load pair
lassign [gate Mload_diode] x1 y_load
lassign [gate Mload_out] x2
h3 $y_load $x1 $x2
lassign [pin Mload_diode 1 [mid Mload_diode]] xp yp
wire $xp $yp $xp $y_load
set x_load_down [expr {($x1 + $x2) / 2.0}]
wire $x_load $t(load) $x_load_down $y_load

# vtail
set x_vt1 [riser Mload_out 1 [mid Mload_out] $t(vtail)]
set x_vt2 [riser Mhold 1 [mid Mhold] $t(vtail)]
set x_vt3 [riser Mstart_follower 0 [lo Mstart_follower] $t(vtail) -1]
h3 $t(vtail) $x_vtail $x_vt3
lassign [gate Mhold] x_en_n_b yg
wire $x_en_n_b $yg $x_en_n_b $t(en_n)

# start clamp
set x_sd2 [riser Mstart_follower 1 [hi Mstart_follower] $t(start_drain)]
h3 $t(start_drain) $x_sd $x_sd2
lassign [gate Mstart_follower] xg yg
wire $xg $yg $xg $t(start_gate)
set x_sg2 [riser Mstart_upper 0 [hi Mstart_upper] $t(start_gate) -1]
lassign [gate Mstart_upper] xg yg
wire $xg $yg $xg $t(start_gate)
h3 $t(start_gate) $x_sg $xg
lassign [pin Mstart_upper 1 [lo Mstart_upper]] x1 y_mid
lassign [pin Mstart_lower 1 [expr {$y_mid - [bottom Mstart_lower]}]] x2
h3 $y_mid $x1 $x2
lassign [gate Mstart_lower] xg yg
wire $xg $yg $xg $y_mid

# precharge
set x_pre_replica [riser Mprecharge 0 [lo Mprecharge] $t(replica) -1]
set x_pre_vdd [riser Mprecharge 1 [hi Mprecharge] [expr {$y_e - 2.4}]]
lassign [gate Mprecharge] x_pre_gate yg
wire $x_pre_gate $yg $x_pre_gate [expr {$y_e - 2.4}]

# ---------------------------------------------------------------- top edge
set pcell_gds [npn_pcell $out 1]
gds readonly true
gds read $pcell_gds
load warpi_bias

# Turned over, so the base faces the top edge. The base lands on Metal3 1.7 um above the emitter,
# the collector 1.7 um below it.
proc hbt {name x} {
    global y_e
    box 0 0 0 0
    getcell npn13G2_x1 180 child 0 0 parent ${x}um ${y_e}um
    identify $name
    rect m1 [expr {$x - 0.3}] [expr {$y_e + 1.02}] [expr {$x + 0.3}] [expr {$y_e + 1.95}]
    rect m1 [expr {$x - 0.3}] [expr {$y_e - 1.95}] [expr {$x + 0.3}] [expr {$y_e - 1.02}]
    vias {v1 v2} $x [expr {$y_e + 1.7}]
    vias {v1 v2} $x [expr {$y_e - 1.7}]
    via v2 $x $y_e
    h3 $y_e [expr {$x - 0.6}] [expr {$x + 0.6}]
}
set y_c [expr {$y_e - 1.7}]
set y_b [expr {$y_e + 1.7}]
set y_vdd_q [expr {$y_e - 2.4}]
set y_top [expr {$y_e + 3.9}]
set y_r [expr {$y_tap_q + 1.5}]

set x_q [expr {$x_replica_tail + 0.6}]
hbt Qreplica $x_q
# replica diode down to its track
wire $x_q $y_b $x_q $t(replica)
via v3 $x_q $y_c
set x_replica_q $x_q

# rppd placed by its lower terminal; returns the terminals' heights
proc resistor {name w l x y_low} {
    set y [expr {$y_low + $l / 2.0 + 0.28}]
    set cell [generate rppd w $w l $l m 1 nx 1 guard 0 bar 0 snake 0 full_metal 1 vias 1 dummy 0]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set head [expr {$l / 2.0 + 0.28}]
    foreach y_end [list [expr {$y + $head}] [expr {$y - $head}]] {via v2 $x $y_end}
    return [list [expr {$y + $head}] [expr {$y - $head}]]
}

# emitter resistor beside Qreplica, down to the tail's drain
lassign $r_replica_e w l
set x_replica_e [expr {$x_q + 5.1}]
resistor Rreplica_e $w $l $x_replica_e $y_replica_tail
h3 $y_e $x_q $x_replica_e
h3 $y_replica_tail $x_replica_tail $x_replica_e

lassign $r_vbb w l
set x_vbb [expr {$x_replica_e + 3.0}]
lassign [resistor Rvbb $w $l $x_vbb [expr {$y_e - 1.0}]] y_vbb y_rv
wire $x_vbb $y_rv $x_vbb $t(replica)
v4 $x_vbb $y_vbb $y_top
via v3 $x_vbb $y_vbb

set x_q [expr {$x_vbb + 5.1}]
hbt Qrep $x_q
foreach name {Qdet_p Qdet_n} {
    set x_q [expr {$x_q + 7.5}]
    hbt $name $x_q
    set x_$name $x_q
}
set x_qrep [expr {$x_Qdet_p - 7.5}]
# collectors and Qrep's base on vdd
foreach x [list $x_qrep $x_Qdet_p $x_Qdet_n] {
    h3 $y_c $x [expr {$x + 0.6}]
    wire [expr {$x + 0.6}] $y_c [expr {$x + 0.6}] $y_vdd_q
}
wire $x_qrep $y_b $x_qrep $y_c
# rep and det emitters
wire [expr {$x_qrep - 0.6}] $y_e [expr {$x_qrep - 0.6}] $t(rep)
h3 $t(rep) $x_rep_sink [expr {$x_qrep - 0.6}]
h3 $y_e $x_Qdet_p $x_Qdet_n
wire [expr {$x_Qdet_p - 0.6}] $y_e [expr {$x_Qdet_p - 0.6}] $t(det)
# bases up to the top edge
foreach {name port} {Qdet_p c_p Qdet_n c_n} {
    set x [set x_$name]
    via v3 $x $y_b
    v4 $x $y_b $y_top
}

proc mim {name side x y} {
    set cell [generate cap_cmim w $side l $side wmax 75 lmax 75]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}
# TopMetal1 from a top plate out to (x, y), TopVia1 down to a Metal5 island, Via4 to Metal4
proc top_plate {x_plate y_plate x y} {
    rect m6 [expr {min($x_plate, $x) - 0.82}] [expr {min($y_plate, $y) - 0.82}] [expr {max($x_plate, $x) + 0.82}] [expr {max($y_plate, $y) + 0.82}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect v5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via v4 $x $y
}
# Cdet's top plate lands over the edge of Qdet_n
set x_cdet [expr {$x_Qdet_n + 3.35 + 0.8 + $c_det / 2.0 + 0.6}]
mim Cdet $c_det $x_cdet $y_e
set x_island [expr {$x_cdet - $c_det / 2.0 - 1.2 - 0.5}]
top_plate $x_cdet $y_e $x_island $y_e
via v3 $x_island $y_e
h3 $y_e $x_Qdet_n $x_island

# Rset over the det_s gate line, the degeneration pair over the amplifier pair
lassign $r_set w l
set x_rset $x_det_s
lassign [resistor Rset $w $l $x_rset $y_r] y_rs_top y_rs_bottom
wire $x_rset $y_rs_bottom $x_rset $t(det_s)
wire $x_rset $y_rs_top [expr {$x_rset + 0.7}] $t(det)
h3 $t(det) [expr {$x_rset + 0.7}] [expr {$x_Qdet_p - 0.6}]
lassign $r_deg w l
foreach {name x} [list Rdeg_det $x_s_det Rdeg_rep $x_s_rep] {
    lassign [resistor $name $w $l $x $y_r] y_rd_top y_rd_bottom
    wire $x $y_rd_bottom $x [expr {$y_t + ($name eq "Rdeg_det" ? $level(s_det) : $level(s_rep))}]
}
# amp_s straight up to the pair's upper ends
wire $x_amp_s [expr {$y_t + 5.0}] $x_amp_s $y_rd_top $x_s_rep

# ---------------------------------------------------------------- en_buf rail column
# rail source and inverters on vdd, Mpass_p in a well of its own on rail
set x [place_row [expr {$x_col + 0.5}] $y_s1 1.2 [list Mrail_source [mos_cell Mrail_source] \
    Minv1_p [mos_cell Minv1_p] Minv2_p [mos_cell Minv2_p]]]
rect nwell [expr {$x_col - 0.9}] [expr {$y_tap_s1 - 0.6}] [expr {$x + 0.9}] [expr {$y_s1 + 11.0}]
tap n [expr {$x_col - 0.6}] [expr {$x + 0.5}] $y_tap_s1
set x_rail_well [expr {$x + 1.9}]
set x [place_row [expr {$x_rail_well + 0.9}] $y_s1 1.2 [list Mpass_p [mos_cell Mpass_p]]]
rect nwell $x_rail_well [expr {$y_tap_s1 - 0.6}] [expr {$x + 0.9}] [expr {$y_s1 + 11.0}]
tap n [expr {$x_rail_well + 0.3}] [expr {$x + 0.5}] $y_tap_s1
set x_col_end [expr {$x + 0.9}]
foreach {name parity} {Mrail_source 0 Minv1_p 0 Minv2_p 0 Mpass_p 0} {drop $name $parity $y_tap_s1}

# nMOS under their pMOS
place_mos Mrail_diode [mos_cell Mrail_diode] [expr {$x_col + 0.5}] $y_s2
place_mos Minv1_n [mos_cell Minv1_n] [expr {[lindex $dev(Minv1_p) 0] - 0.6}] $y_s2
place_mos Minv2_n [mos_cell Minv2_n] [expr {[lindex $dev(Minv1_p) 0] - 3.1}] $y_s2
set x [place_row [expr {$x_rail_well + 0.9}] $y_s2 1.6 [list Mpass_n [mos_cell Mpass_n] Mpulldown [mos_cell Mpulldown]]]
tap p [expr {$x_col + 0.3}] [expr {$x + 1.5}] $y_tap_s2
foreach {name parity} {Mrail_diode 0 Minv1_n 0 Minv2_n 0 Mpulldown 0} {drop $name $parity $y_tap_s2}

# channel between the rows
foreach {i net} {0 en_n 1 rail 2 en_d 3 en} {set s($net) [expr {12.8 + 0.6 * $i}]}

# rail
bus Mrail_source 1 5.0
wire [lx Mrail_source 1] [expr {$y_s1 + 5.0}] [lx Mrail_source 1] $s(rail)
bus Mrail_diode 1 5.0
lassign [gate Mrail_diode] xg yg
wire $xg $yg $xg $s(rail)
via v3 $xg [expr {$y_s2 + 5.0}]
bus Mpass_n 0 2.0
wire [lx Mpass_n 0] [expr {$y_s2 + 2.0}] [lx Mpass_n 0] $s(rail)
set x_rw [expr {$x_rail_well + 0.45}]
vias {v1 v2 v3} $x_rw $y_tap_s1
v4 $x_rw $y_tap_s1 $s(rail)
via v3 $x_rw $s(rail)
h3 $s(rail) [lx Mrail_source 1] [lx Mpass_n 0]

# en_buf
bus Mpass_p 1 7.0
bus Mpass_n 1 7.0
set x_en_buf [riser Mpulldown 1 [mid Mpulldown] [expr {$y_s2 + 7.0}]]
h3 [expr {$y_s2 + 7.0}] [lx Mpass_n 1] $x_en_buf
wire $x_en_buf [expr {$y_s2 + 7.0}] $x_en_buf [expr {$y_s1 + 7.0}]
h3 [expr {$y_s1 + 7.0}] [lx Mpass_p 1] [expr {$x_col_end + 0.5}]
set y_en_buf [expr {$y_s1 + 7.0}]

# en_n
set x1 [riser Minv1_p 1 5.0 $s(en_n)]
bus Minv1_n 1 4.0
set x_en_n_s [expr {[lx Minv1_n 1] - 0.6}]
wire [lx Minv1_n 1] [expr {$y_s2 + 4.0}] $x_en_n_s $s(en_n)
set xs [list $x1 $x_en_n_s]
foreach name {Minv2_p Mpass_p Minv2_n Mpulldown} {
    lassign [gate $name] xg yg
    wire $xg $yg $xg $s(en_n)
    lappend xs $xg
}
h3 $s(en_n) [tcl::mathfunc::min {*}$xs] [expr {$x_col_end + 1.5}]
# en_n up the right edge to the hold and start switches
set x_en_n_up [expr {$x_col_end + 1.5}]
wire $x_en_n_up $s(en_n) $x_en_n_up $t(en_n)
h3 $t(en_n) $x_en_n_a $x_en_n_up

# en_d
bus Minv2_p 1 5.0
wire [lx Minv2_p 1] [expr {$y_s1 + 5.0}] [expr {[lx Minv2_p 2] + 0.5}] $s(en_d)
set x1 [riser Minv2_n 1 [mid Minv2_n] $s(en_d)]
lassign [gate Mpass_n] xg yg
wire $xg $yg $xg $s(en_d)
h3 $s(en_d) $x1 $xg

# en
lassign [gate Minv1_p] x1 yg
wire $x1 $yg $x1 $s(en)
lassign [gate Minv1_n] x2 yg
wire $x2 $yg $x2 $s(en)
h3 $s(en) [expr {min($x1, $x2)}] [expr {$x_col_end + 0.5}]

# pgate to the rail source, under Crail from the gap between the mirror and the pMOS
set y_pgate_run 30.0
lassign [gate Mrail_source] xg yg
wire $x_pgate_down $y_pgate $x_pgate_down $y_pgate_run $xg
wire $xg $y_pgate_run $xg $yg

# ---------------------------------------------------------------- capacitors
mim Crail $c_rail $half_rail $half_rail
set half_rep [expr {$c_replica / 2.0 + 0.6}]
set x_crep [expr {$x_col + 0.5 + $half_rep}]
set y_crep [expr {$y_tap_t - 1.6 - $half_rep}]
mim Creplica $c_replica $x_crep $y_crep

# Crail's top plate over the rail source and down onto its drain bus
set y_rail [expr {$y_s1 + 5.0}]
set xs [strips Mrail_source 1]
rect m6 [expr {$half_rail - 2.0}] [expr {$y_rail - 0.82}] [expr {[lindex $xs end] + 0.82}] [expr {$y_rail + 0.82}]
foreach k {2 5 8} {
    set x [lindex $xs $k]
    rect m5 [expr {$x - 0.5}] [expr {$y_rail - 0.5}] [expr {$x + 0.5}] [expr {$y_rail + 0.5}]
    rect v5 [expr {$x - 0.31}] [expr {$y_rail - 0.31}] [expr {$x + 0.31}] [expr {$y_rail + 0.31}]
    vias {v4 v3} $x $y_rail
}
# Creplica's top plate up to the replica track
set x_rep_island [expr {$x_crep + $half_rep + 1.2}]
top_plate $x_crep $y_crep $x_rep_island $y_crep
pad m3 $x_rep_island $y_crep
wire $x_rep_island $y_crep $x_rep_island $t(replica)
h3 $t(replica) $x_replica $x_rep_island

# ---------------------------------------------------------------- supplies
# vss: the bottom plates' Metal5 over the taps
rect m5 0 [expr {$y_tap_t - 1.8}] [expr {$x_crep + $half_rep}] [expr {$y_tap_t + 0.3}]
rect m5 [expr {$half_rail}] [expr {$y_tap_s2 - 0.5}] [expr {$x_col_end}] [expr {$y_tap_s2 + 0.5}]
proc vss_stack {x y} {vias {v1 v2 v3 v4} $x $y}
foreach x [list [lx Mref_bottom_a 1] [lx Mref_bottom_b 1] [expr {$x_g4 - 0.2}] [lx Mload_diode 0] [lx Mhold 0]] {vss_stack $x $y_tap_t}
foreach x [list [expr {$x_col + 0.5}] [expr {[lx Mrail_diode 2] + 1.5}] [expr {$x_en_buf + 0.8}]] {vss_stack $x $y_tap_s2}
# HBT and resistor tap, joined to the T row's tap right of the sinks
set x_join [expr {$x_g4_end + 0.8}]
tap p [expr {$x_s_det - 1.5}] [expr {$x_cdet + 2.0}] $y_tap_q
rect m1 [expr {$x_join - 0.3}] $y_tap_t [expr {$x_join + 0.3}] $y_tap_q
vias {v1 v2 v3 v4} $x_cdet $y_tap_q

# vdd: the T row's well tap up to the collectors and down to the column's well tap
set x_vdd_t [expr {$x_g3_end + 1.0}]
set x_vdd_s [expr {$x_col - 0.3}]
set y_vdd_run [expr {$y_tap_t - 0.9}]
vias {v1 v2 v3} $x_vdd_t $y_tap_t
v4 $x_vdd_t $y_vdd_run $y_vdd_q
via v3 $x_vdd_t $y_vdd_q
h3 $y_vdd_q $x_vdd_t [expr {max($x_pre_vdd, $x_Qdet_n + 0.6)}]
wire $x_vdd_t $y_vdd_run $x_vdd_s $y_tap_s1
vias {v1 v2} $x_vdd_s $y_tap_s1
via v3 $x_vdd_t $y_vdd_run

# ---------------------------------------------------------------- ports
proc port_label {name index layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}
port_label iref 1 m3 0.3 $y_iref_gate
port_label en 2 m3 [expr {$x_col_end + 0.5}] $s(en)
port_label c_p 3 m4 $x_Qdet_p $y_top
port_label c_n 4 m4 $x_Qdet_n $y_top
port_label vbb 5 m4 $x_vbb $y_top
port_label vtail 6 m3 $x_vt3 $t(vtail)
port_label vbn 7 m3 $x_vbn $t(vbn)
port_label en_buf 8 m3 [expr {$x_col_end + 0.5}] $y_en_buf
port_label vdd 9 m1 [expr {$x_g1 + 1.0}] $y_tap_t
port_label vss 10 m1 1.0 $y_tap_t

select top cell
set gds $out/warpi_bias.gds
gds write $gds

add_extblock $gds
quit -noprompt
