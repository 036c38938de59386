# Clock driver

set margin 0.5
set ring 0.6
set strap 1.0
set small_nmos [list $clock_small_nmos_w $clock_small_nmos_l $clock_small_nmos_fingers]
set small_pmos [list $clock_small_pmos_w $clock_small_pmos_l $clock_small_pmos_fingers]
set large_nmos [list $clock_large_nmos_w $clock_large_nmos_l $clock_large_nmos_fingers]
set large_pmos [list $clock_large_pmos_w $clock_large_pmos_l $clock_large_pmos_fingers]

# Stretch every inverter to the tallest, so that all four share their rails
set height 0
foreach size {small large} {
    lassign [sugar::gate_extent -kind inverter -nmos [set ${size}_nmos] -pmos [set ${size}_pmos]] width tallest
    set height [expr {max($height, $tallest)}]
}

# Draw A, B, C and D from left to right
set x 0
foreach {name size input output} {A small CLKIN X B large X CLK C small X Y D large Y CLKB} {
    set inverter($name) [sugar::gate -kind inverter -nmos [set ${size}_nmos] -pmos [set ${size}_pmos] \
        -inputs $input -output $output -supply VDD -ground VSS -x $x -y 0 -height $height]
    set x [lindex [dict get $inverter($name) bbox] 2]
}
set row [sugar::span {*}[lmap name {A B C D} {dict get $inverter($name) bbox}]]
lassign $row left bottom right top

# Surround the row with the substrate tie and join the ground rail to it at both ends
set tie [sugar::guardring -box [sugar::grow $row $margin] -width $ring -type ptap -net VSS]
lassign [dict get $inverter(A) ground box] a b c d
sugar::paint m1 [expr {$left - $margin}] $b $left $d
sugar::paint m1 $right $b [expr {$right + $margin}] $d
lassign [dict get $tie outer] outer_left outer_bottom outer_right outer_top

# Give the centre of an input's lane pad and of the NMOS drain bar under an output
proc lane_centre {inverter} {
    lassign [dict get [lindex [dict get $inverter inputs] 0] box] a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}
proc output_centre {inverter} {
    lassign [dict get $inverter output box] a b c d
    set x [expr {($a + $c) / 2.0}]
    lassign [dict get [lindex [dict get $inverter devices] 0] nmos drain box] p q r s
    return [list $x [expr {($q + $s) / 2.0}]]
}

# Run X and Y in metal 2 at the height of the large inverters' lane pads, where every lane's li reaches
foreach {net driver receivers} {X A {B C} Y C {D}} {
    set route_y [lindex [lane_centre $inverter(B)] 1]
    set from [lindex [output_centre $inverter($driver)] 0]
    sugar::via -from m1 -to m2 -x $from -y $route_y
    set to $from
    foreach receiver $receivers {
        set to [lindex [lane_centre $inverter($receiver)] 0]
        sugar::via -from li -to m2 -x $to -y $route_y
    }
    set half [expr {[dict get $sugar::pads m2] / 2}]
    sugar::paint m2 [expr {$from - $half}] [expr {$route_y - $half}] [expr {$to + $half}] [expr {$route_y + $half}]
}

# Bring CLKIN out to the left edge in metal 3
lassign [lane_centre $inverter(A)] x y
sugar::via -from m1 -to m3 -x $x -y $y
set half [expr {[dict get $sugar::pads m3] / 2}]
sugar::paint m3 $outer_left [expr {$y - $half}] $x [expr {$y + $half}]
set input_pin [list $outer_left [expr {$y - $half}] [expr {$outer_left + 2 * $half}] [expr {$y + $half}]]

# Take CLK down to a wide strap along the bottom edge and CLKB up to one along the top edge
set clock_strap [list $outer_left $outer_bottom $outer_right [expr {$outer_bottom + $strap}]]
set inverse_strap [list $outer_left [expr {$outer_top - $strap}] $outer_right $outer_top]
lassign [output_centre $inverter(B)] x y
sugar::via -from m1 -to m3 -x $x -y $y
sugar::paint m3 [expr {$x - $strap / 2}] $outer_bottom [expr {$x + $strap / 2}] $y
lassign [dict get $inverter(D) output box] a b c d
set x [expr {($a + $c) / 2.0}]
lassign [dict get [lindex [dict get $inverter(D) devices] 0] pmos drain box] p q r s
set y [expr {($q + $s) / 2.0}]
sugar::via -from m1 -to m3 -x $x -y $y
sugar::paint m3 [expr {$x - $strap / 2}] $y [expr {$x + $strap / 2}] $outer_top

# Label the ports in the order of the subcircuit
lassign [dict get $inverter(A) supply box] a b c d
sugar::pin -name VDD -layer m1 -box [list $left $b $right $d]
sugar::pin -name VSS -layer m1 -box [dict get $tie sides bottom]
sugar::pin -name CLKIN -layer m3 -box $input_pin
sugar::pin -name CLK -layer m3 -box $clock_strap
sugar::pin -name CLKB -layer m3 -box $inverse_strap
