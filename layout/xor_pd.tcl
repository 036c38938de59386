# XOR phase detector

set bits 15
set margin 0.5
set ring 0.6
set nmos [list $digital_nmos_w $digital_nmos_l $digital_nmos_fingers]
set pmos [list $digital_pmos_w $digital_pmos_l $digital_pmos_fingers]

# Draw one gate a bit side by side on shared rails, TH[k] = QP[k] xor QN[k]
set gates {}
set x 0
for {set bit 0} {$bit < $bits} {incr bit} {
    set gate [sugar::gate -kind xor2 -nmos $nmos -pmos $pmos -inputs [list QP$bit QN$bit] -output TH$bit \
        -supply VDD -ground VSS -x $x -y 0]
    lappend gates $gate
    set x [lindex [dict get $gate bbox] 2]
}
set row [sugar::span {*}[lmap gate $gates {dict get $gate bbox}]]

# Surround the row with the substrate tie and join the ground rail to it at both ends
set tie [sugar::guardring -box [sugar::grow $row $margin] -width $ring -type ptap -net VSS]
lassign [dict get [lindex $gates 0] ground box] a b c d
lassign $row left bottom right top
sugar::paint m1 [expr {$left - $margin}] $b $left $d
sugar::paint m1 $right $b [expr {$right + $margin}] $d
lassign [dict get $tie outer] outer_left outer_bottom outer_right outer_top

# Find the centre of the NMOS drain bar under an output
proc output_centre {gate} {
    set net [dict get $gate output net]
    lassign [dict get $gate output box] a b c d
    set x [expr {($a + $c) / 2.0}]
    foreach device [dict get $gate devices] {
        lassign [dict get $device nmos drain box] p q r s
        if {[dict get $device nmos drain net] eq $net && $p <= $x && $x <= $r} {
            return [list $x [expr {($q + $s) / 2.0}]]
        }
    }
    error "xor_pd: no NMOS drain bar under output $net"
}

# Lift every input to metal 3 and run it up to the top edge, and every output down to the bottom edge
set half [expr {[dict get $sugar::pads m3] / 2}]
set pins {}
foreach gate $gates {
    foreach terminal [dict get $gate inputs] {
        lassign [dict get $terminal box] a b c d
        set x [expr {($a + $c) / 2.0}]
        set y [expr {($b + $d) / 2.0}]
        sugar::via -from m1 -to m3 -x $x -y $y
        sugar::paint m3 [expr {$x - $half}] $y [expr {$x + $half}] $outer_top
        dict set pins [dict get $terminal net] [list [expr {$x - $half}] [expr {$outer_top - 2 * $half}] \
            [expr {$x + $half}] $outer_top]
    }
    lassign [output_centre $gate] x y
    sugar::via -from m1 -to m3 -x $x -y $y
    sugar::paint m3 [expr {$x - $half}] $outer_bottom [expr {$x + $half}] $y
    dict set pins [dict get $gate output net] [list [expr {$x - $half}] $outer_bottom \
        [expr {$x + $half}] [expr {$outer_bottom + 2 * $half}]]
}

# Label the ports in the order of the subcircuit
lassign [dict get [lindex $gates 0] supply box] a b c d
sugar::pin -name VDD -layer m1 -box [list $left $b $right $d]
sugar::pin -name VSS -layer m1 -box [dict get $tie sides bottom]
foreach letter {QP QN TH} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        sugar::pin -name $letter$bit -layer m3 -box [dict get $pins $letter$bit]
    }
}
