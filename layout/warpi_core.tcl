# Warpi core layout: writes build/layout/warpi_core.gds

source layout/kit.tcl

# each tail half, beside its transistor (total width in um)
set tail_w 120
set tail_l 0.13
set tail_nf 10

set hbt_nx 4
set c1_side 3.1

# Q1 centre; Q2 mirrors it about x = 0
set xc -7.5

set out build/layout
file mkdir $out
random seed 2718

set pcell_gds [npn_pcell $out $hbt_nx]

gds readonly true
gds read $pcell_gds

load warpi_core
snap internal

# paint a box on the left half and its mirror image on the right
proc box_um {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}
proc both {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
    box_um [expr {-$x2}] $y1 [expr {-$x1}] $y2
    paint $layer
}
proc centre_on {instance x y} {
    set area [instance list abutment $instance]
    set dx [expr {$x - ([lindex $area 0] + [lindex $area 2]) / 2.0}]
    set dy [expr {$y - ([lindex $area 1] + [lindex $area 3]) / 2.0}]
    select cell $instance
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
}
proc port_label {name index layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make $index
}

# transistors: emitters at y = 0, collector bar on top
getcell npn13G2_x$hbt_nx child 2.775um 0 parent ${xc}um 0
getcell npn13G2_x$hbt_nx h child 2.775um 0 parent [expr {-$xc}]um 0

# bars of the PCell about the transistor centre, and the TopMetal1 columns
set bar 3.7
set column_half 1.35
set base_left [expr {$xc + $column_half + 3.0}]
set base_right [expr {$base_left + 2.0}]

# Every riser starts about 1 um from the emitter strap and stays narrow, because the
# collector's wiring capacitance lowers the tank frequency more than any other node's.

# collector: Metal2 on the bar, one narrow stack up to the TopMetal1 column
both metal2 [expr {$xc - $bar}] 1.135 [expr {$xc + $bar}] 1.46
both via1 [expr {$xc - $bar + 0.1}] 1.14 [expr {$xc + $bar - 0.1}] 1.34
both metal2 [expr {$xc - $column_half}] 1.135 [expr {$xc + $column_half}] 2.6
foreach metal {metal3 metal4 metal5} {
    both $metal [expr {$xc - $column_half}] 1.8 [expr {$xc + $column_half}] 2.6
}
foreach via {via2 via3 via4} {
    both $via [expr {$xc - $column_half + 0.1}] 1.85 [expr {$xc + $column_half - 0.1}] 2.55
}
both via5 [expr {$xc - 1.0}] 1.85 [expr {$xc + 1.0}] 2.55

# base: Metal2 on the bar, a stack down beside the collector column into C1's bottom plate
set plate_top -1.7
both metal2 [expr {$xc - $bar}] -1.26 [expr {$xc + $bar}] -1.03
both via1 [expr {$xc - $bar + 0.1}] -1.245 [expr {$xc + $bar - 0.1}] -1.045
both metal2 [expr {$xc + 1.9}] -2.4 [expr {$xc + $bar}] -1.03
foreach metal {metal3 metal4 metal5} {
    both $metal [expr {$xc + 1.9}] -2.4 [expr {$xc + $bar}] $plate_top
}
foreach via {via2 via3 via4} {
    both $via [expr {$xc + 1.95}] -2.35 [expr {$xc + $bar - 0.05}] -1.75
}

# C1 under the base bar
set c1_half [expr {$c1_side / 2.0 + 0.6}]
set c1_y [expr {$plate_top - $c1_half}]
foreach sign {1 -1} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim C1_$sign w $c1_side l $c1_side
    centre_on C1_$sign [expr {$sign * $xc}] $c1_y
}
set plate_bottom [expr {$c1_y - $c1_half}]

# bottom plate out to the base column's TopVia1
both metal5 [expr {$xc + 2.0}] $plate_bottom $base_right [expr {$plate_bottom + 2.0}]
both via5 [expr {$base_left + 0.69}] [expr {$plate_bottom + 0.1}] [expr {$base_right - 0.69}] [expr {$plate_bottom + 1.9}]

# tail halves just outside the transistors, drains on the inner fingers
foreach sign {1 -1} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos Mtail_$sign w [expr {$tail_w / $tail_nf}] l $tail_l \
        nf $tail_nf guard 1 topc 1 botc 0 conn_gates 1 set_y_to_guard 0.4
    set tail_box [instance list abutment Mtail_$sign]
    set tail_half [expr {([lindex $tail_box 2] - [lindex $tail_box 0]) / 2.0}]
    set xt [expr {$xc - 6.125 - 0.7 - $tail_half}]
    centre_on Mtail_$sign [expr {$sign * $xt}] 0
}
set tail_box [instance list abutment Mtail_1]
set tail_bottom [lindex $tail_box 1]
set tail_top [lindex $tail_box 3]
set pitch [expr {$tail_l + 0.38}]
set first [expr {-$pitch * $tail_nf / 2.0}]

# emitter strap on Metal3 across both transistors and both tails
box_um [expr {$xt + $first - 0.3}] -0.785 [expr {-$xt - $first + 0.3}] 0.77
paint metal3
both via2 [expr {$xc - $bar + 0.1}] -0.6 [expr {$xc + $bar - 0.1}] 0.6
for {set finger 0} {$finger <= $tail_nf} {incr finger} {
    set x [expr {$xt + $first + $finger * $pitch}]
    if {$finger % 2} {
        both via2 [expr {$x - 0.1}] -0.6 [expr {$x + 0.1}] 0.6
    } else {
        # sources down to the guard ring
        both metal1 [expr {$x - 0.13}] [expr {$tail_bottom - 0.05}] [expr {$x + 0.13}] [expr {$tail_bottom + 1.0}]
    }
}

# vss: guard rings joined by a Metal1 rail along the bottom edge
set bottom_edge [expr {$tail_bottom - 1.2}]
both metal1 [expr {$xt - 1.95}] $bottom_edge [expr {$xt + 1.95}] [expr {$tail_bottom + 0.08}]
box_um [expr {$xt - 1.95}] $bottom_edge [expr {-$xt + 1.95}] [expr {$bottom_edge + 0.5}]
paint metal1

# vtail: gate bars joined by a Metal2 rail along the top edge
set top_edge [expr {$tail_top + 1.2}]
both metal2 [expr {$xt + $first}] [expr {$tail_top - 0.6}] [expr {$xt - $first}] $top_edge
box_um [expr {$xt + $first}] [expr {$top_edge - 0.5}] [expr {-$xt - $first}] $top_edge
paint metal2

# TopMetal1 columns: the collector's runs from the transformer port to the bank edge
set port_top [expr {$bottom_edge + 2.5}]
both metal6 [expr {$xc - $column_half}] $bottom_edge [expr {$xc + $column_half}] $top_edge
both metal6 $base_left $bottom_edge $base_right [expr {$plate_bottom + 2.4}]
both via6 [expr {$xc - $column_half}] $bottom_edge [expr {$xc + $column_half}] [expr {$bottom_edge + 1.9}]
both via6 $base_left $bottom_edge $base_right [expr {$bottom_edge + 1.9}]

# ports: the transformer's on TopMetal2 at the bottom edge
port_label c_p 1 metal7 [expr {$xc - $column_half}] $bottom_edge [expr {$xc + $column_half}] $port_top
port_label c_n 2 metal7 [expr {-$xc - $column_half}] $bottom_edge [expr {-$xc + $column_half}] $port_top
port_label b_p 3 metal7 $base_left $bottom_edge $base_right $port_top
port_label b_n 4 metal7 [expr {-$base_right}] $bottom_edge [expr {-$base_left}] $port_top
port_label vtail 5 metal2 -1.0 [expr {$top_edge - 0.5}] 1.0 $top_edge
port_label vss 6 metal1 -1.0 $bottom_edge 1.0 [expr {$bottom_edge + 0.5}]

gds write $out/warpi_core.gds
quit -noprompt
