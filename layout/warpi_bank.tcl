# warpi_bank layout: 31 switched MIM units in one row, dummies at the ends, code inverters on the left

source layout/kit.tcl

random seed 1
set gds build/layout/warpi_bank.gds

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# a 0.2 um via with 0.05 um end caps above and below on both metals
# (Metal1 takes 0.005 um more around Via1)
proc via {type x y} {
    set lower [dict get {v1 m1 v2 m2 v3 m3 v4 m4} $type]
    set upper [dict get {v1 m2 v2 m3 v3 m4 v4 m5} $type]
    set grow [expr {$type eq "v1" ? 0.105 : 0.1}]
    rect $lower [expr {$x - $grow}] [expr {$y - 0.15}] [expr {$x + $grow}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y $orient
}

# device cells, generated once and placed by their origins
proc generate {device args} {
    set before [cellname list children warpi_bank_devices]
    magic::gencell sg13g2::$device $device {*}$args
    foreach child [cellname list children warpi_bank_devices] {
        if {[lsearch $before $child] < 0} {return $child}
    }
}

load warpi_bank_devices
box 0 0 0 0
# Half-height contacts on the switch, because its strip-to-strip metal adds to the off capacitance.
# The generator keeps the last parameters of a device type, so the inverter asks for its vias back.
set switch [generate sg13_lv_nmos w 1 l 0.13 nf 2 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0 diffcov 50]
set inv_n [generate sg13_lv_nmos w 1 l 0.13 nf 1 guard 0 botc 0 viagate 0 viasrc 100 viadrn 100]
set inv_p [generate sg13_lv_pmos w 2 l 0.13 nf 1 guard 0 topc 0 viagate 0]
set mim_l 1.8
set mim [generate cap_cmim w 1.55 l $mim_l wmin 1.14 lmin 1.14]
set res [generate rppd w 0.5 l 20 guard 0 bar 0]

# unit: Cp above the switch, Cn below, Ra and Rb under Cn; origin at the switch centre
set width 3.6
set y_cp 3.4
set y_cn -3.6
set y_res -16.03
set y_end -26.9

# The MIMs are longer than wide and grow away from the switch, so the plate taps stay put.
set grow [expr {($mim_l - 1.55) / 2.0}]
set y_mim_p [expr {$y_cp + $grow}]
set y_mim_n [expr {$y_cn - $grow}]

load warpi_bank_unit
place $mim 1.8 $y_mim_p
place $mim 1.8 $y_mim_n
place $res 0.75 $y_res
place $res 2.85 $y_res
place $switch 0.9 0
place $switch 2.7 0

# the halves are mirrored: a takes the outer strips of the left half, b those of the right;
# a leaves every strip upwards and b downwards, so their metal does not face
rect m1 0.515 0.545 3.085 0.705
via v1 1.82 0.71
via v2 1.82 0.71
rect m2 1.72 0.585 2.39 0.86
rect m3 1.72 $y_end 1.92 0.86
foreach x {0.39 1.41 2.7} {
    via v1 $x 0.18
    rect m2 [expr {$x - 0.1}] 0.03 [expr {$x + 0.1}] 1.4
}
rect m2 0.12 1.1 2.8 1.4
foreach x {0.9 2.19 3.21} {
    via v1 $x -0.37
    rect m2 [expr {$x - 0.1}] -1.08 [expr {$x + 0.1}] -0.22
}
rect m2 0.8 -1.08 3.48 -0.78

# the m2 tabs under Cn and the stacks from a and b up to the MIM bottom plates (Metal5),
# the same in a unit and in a dummy
proc plate_taps {} {
    global x_a x_b y_cp y_cn
    rect m2 0.12 -5.99 0.93 -5.59
    rect m2 2.67 -5.99 3.48 -5.59
    rect m5 0.115 [expr {$y_cp - 1.55}] 0.45 [expr {$y_cp - 1.0}]
    via v3 $x_a [expr {$y_cp - 1.3}]
    via v4 $x_a [expr {$y_cp - 1.3}]
    rect m4 0.12 [expr {$y_cp - 1.66}] 0.32 [expr {$y_cp - 0.94}]
    rect m5 3.15 [expr {$y_cn + 1.0}] 3.485 [expr {$y_cn + 1.55}]
    via v3 $x_b [expr {$y_cn + 1.3}]
    via v4 $x_b [expr {$y_cn + 1.3}]
    rect m4 3.28 [expr {$y_cn + 0.94}] 3.48 [expr {$y_cn + 1.66}]
}

# a and b run down the unit's edges, clear of the other plate, and tap their plates
# through tabs 0.81 um from the MIM
set x_a 0.22
set x_b 3.38
via v2 $x_a 1.25
via v2 $x_b -0.93
foreach x [list $x_a $x_b] {
    rect m3 [expr {$x - 0.1}] -5.99 [expr {$x + 0.1}] [expr {$y_cp - 1.15}]
    via v2 $x -5.79
}
plate_taps

# off end of both resistors
rect m2 0.57 -26.455 3.03 -26.085
via v2 0.75 -26.27
rect m3 0.65 $y_end 0.85 -26.27

# substrate tap, continuous along the row
rect psd 0 -1.55 $width -1.11
rect psc 0.1 -1.48 3.5 -1.18
rect m1 0 -1.55 $width -1.11

# dummy: the same MIMs and resistors with every terminal on vss
load warpi_bank_dummy
place $mim 1.8 $y_mim_p
place $mim 1.8 $y_mim_n
place $res 0.75 $y_res
place $res 2.85 $y_res
rect psd 0 -1.55 $width -1.11
rect psc 0.1 -1.48 3.5 -1.18
rect m1 0 -1.55 $width -1.11
rect m3 0.12 -26.42 0.32 [expr {$y_cp - 1.15}]
rect m3 3.28 -5.99 3.48 -1.18
foreach x [list $x_a $x_b] {
    via v1 $x -1.33
    via v2 $x -1.33
    rect m2 [expr {$x - 0.1}] -1.69 [expr {$x + 0.1}] -0.97
    via v2 $x -5.79
}
rect m2 0.12 -26.455 3.03 -26.085
via v2 $x_a -26.27
plate_taps

# top plates to their bottom plates through TopVia1, 1.17 um clear of the MIM contact
foreach {y_mim sign} [list $y_mim_p 1 $y_mim_n -1] {
    set y_via [expr {$y_mim + $sign * (2.055 + $grow)}]
    rect m5 1.49 [expr {min($y_mim, $y_via)}] 2.11 [expr {max($y_mim, $y_via)}]
    rect v5 1.49 [expr {$y_via - 0.31}] 2.11 [expr {$y_via + 0.31}]
    rect m6 0.98 [expr {min($y_mim, $y_via + $sign * 0.65)}] 2.62 [expr {max($y_mim, $y_via + $sign * 0.65)}]
}

# bank: bit k has 2^k units placed symmetrically about the centre unit (bit 0)
# The pitch is 0.4 um wider than a unit, so the a and b columns of mirrored neighbours sit
# 0.64 um apart. Abutted, they coupled enough to load an off unit whenever its neighbours were
# on, and the codes above 16 stepped about a quarter less than those below.
load warpi_bank
set x_row 12.0
set units 31
set pitch 4.0
set inset [expr {($pitch - $width) / 2.0}]
set y_bus {}
for {set i 0} {$i < 10} {incr i} {lappend y_bus [expr {-27.4 - 0.7 * $i}]}
set x_end [expr {$x_row + $pitch * ($units + 2)}]

place warpi_bank_dummy [expr {$x_row + $inset}] 0
place warpi_bank_dummy [expr {$x_end - $inset}] 0 h
for {set p 0} {$p < $units} {incr p} {
    set distance [expr {abs($p - 15)}]
    set bit 0
    if {$distance > 0} {
        set bit 4
        while {$distance % 2 == 0} {incr bit -1; set distance [expr {$distance / 2}]}
    }
    set x [expr {$x_row + $pitch * ($p + 1) + $inset}]
    if {$p % 2} {
        place warpi_bank_unit [expr {$x + $width}] 0 h
        set x_on [expr {$x + $width - 1.82}]
        set x_off [expr {$x + $width - 0.75}]
    } else {
        place warpi_bank_unit $x 0
        set x_on [expr {$x + 1.82}]
        set x_off [expr {$x + 0.75}]
    }
    set y_on [lindex $y_bus [expr {5 + $bit}]]
    set y_off [lindex $y_bus $bit]
    rect m3 [expr {$x_on - 0.1}] [expr {$y_on - 0.15}] [expr {$x_on + 0.1}] $y_end
    via v2 $x_on $y_on
    rect m3 [expr {$x_off - 0.1}] [expr {$y_off - 0.15}] [expr {$x_off + 0.1}] $y_end
    via v2 $x_off $y_off
}

# tap metal across the gaps between units
rect m1 $x_row -1.55 $x_end -1.11

# collector rails over the MIM rows
set x_first [expr {$x_row + $pitch + $inset + 0.98}]
set x_last [expr {$x_row + $pitch * $units + $inset + 2.62}]
rect m6 $x_first [expr {$y_mim_p - 0.82}] $x_last [expr {$y_mim_p + 0.82}]
rect m6 $x_first [expr {$y_mim_n - 0.82}] $x_last [expr {$y_mim_n + 0.82}]

# code and off lines: off0..off4, then code0..code4
foreach y $y_bus {rect m2 0.8 [expr {$y - 0.15}] [expr {$x_end - 0.1}] [expr {$y + 0.15}]}

# code inverters, bit k at x = 1.5 + 2k
set y_n -21.5
set y_p -18.9
for {set k 0} {$k < 5} {incr k} {
    set x [expr {1.5 + 2.0 * $k}]
    place $inv_n $x $y_n
    place $inv_p $x $y_p
    rect m1 [expr {$x - 0.13}] [expr {$y_n + 0.545}] [expr {$x + 0.13}] [expr {$y_p - 1.045}]
    rect m1 [expr {$x - 0.13}] -20.55 [expr {$x + 0.85}] -20.15
    via v1 [expr {$x + 0.65}] -20.35
    via v2 [expr {$x + 0.65}] -20.35
    rect m2 [expr {$x + 0.45}] -20.55 [expr {$x + 0.85}] -20.15
    set y_code [lindex $y_bus [expr {5 + $k}]]
    rect m3 [expr {$x + 0.55}] [expr {$y_code - 0.15}] [expr {$x + 0.75}] -20.35
    via v2 [expr {$x + 0.65}] $y_code
    rect m2 [expr {$x - 0.355}] [expr {$y_n - 0.1}] [expr {$x - 0.155}] $y_p
    via v2 [expr {$x - 0.255}] -20.35
    set y_out [lindex $y_bus $k]
    rect m3 [expr {$x - 0.355}] [expr {$y_out - 0.15}] [expr {$x - 0.155}] -20.35
    via v2 [expr {$x - 0.255}] $y_out
    rect m1 [expr {$x + 0.105}] [expr {$y_n - 1.06}] [expr {$x + 0.405}] [expr {$y_n - 0.4}]
    rect m1 [expr {$x + 0.105}] [expr {$y_p + 0.9}] [expr {$x + 0.405}] [expr {$y_p + 1.5}]
}

# inverter supplies; their vss joins the row's tap line at the left edge
rect psd 0.6 [expr {$y_n - 1.5}] 10.4 [expr {$y_n - 1.06}]
rect psc 0.7 [expr {$y_n - 1.43}] 10.3 [expr {$y_n - 1.13}]
rect m1 -0.1 [expr {$y_n - 1.5}] 10.4 [expr {$y_n - 1.06}]
rect nwell 0.3 [expr {$y_p - 1.215}] 10.7 [expr {$y_p + 2.18}]
rect nsd 0.6 [expr {$y_p + 1.5}] 10.4 [expr {$y_p + 1.94}]
rect nsc 0.7 [expr {$y_p + 1.57}] 10.3 [expr {$y_p + 1.87}]
rect m1 0.6 [expr {$y_p + 1.5}] 10.4 [expr {$y_p + 1.94}]
rect m1 -0.1 -1.55 $x_row -1.11
via v1 0.1 [expr {$y_n - 1.28}]
via v1 0.1 -1.33
rect m2 0.0 [expr {$y_n - 1.28}] 0.2 -1.33

# ports
proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}
pin c_p m6 [expr {$x_first + 1.0}] $y_mim_p
pin c_n m6 [expr {$x_first + 1.0}] $y_mim_n
for {set k 4} {$k >= 0} {incr k -1} {pin code$k m2 0.9 [lindex $y_bus [expr {5 + $k}]]}
pin vdd m1 0.7 [expr {$y_p + 1.72}]
pin vss m1 0.0 -1.33

select top cell
gds write $gds

add_extblock $gds
quit -noprompt
