# Transistor sweep

# Draw one device and bring its gate, drain and source out as ports
proc sweep_device {type w l fingers x y side name body} {
    set device [sugar::mos -type $type -w $w -l $l -fingers $fingers -x $x -y $y -gate_side $side \
        -gate ${name}_G -drain ${name}_D -source ${name}_S -body $body]

    # Lift the gate pad to metal 1
    lassign [dict get $device gate box] a b c d
    set gate [sugar::via -from li -to m1 -x [expr {($a + $c) / 2.0}] -y [expr {($b + $d) / 2.0}]]
    sugar::pin -name ${name}_G -layer m1 -box [dict get $gate m1]

    # Lift the source bar on its outer edge, clear of the drain columns
    lassign [dict get $device source box] a b c d
    set source_x [lindex [dict get $device source x] 0]
    if {$side eq "top"} {
        set source_y [expr {$d - 0.165}]
    } else {
        set source_y [expr {$b + 0.165}]
    }
    set source [sugar::via -from li -to m1 -x $source_x -y $source_y]
    sugar::pin -name ${name}_S -layer m1 -box [dict get $source m1]

    sugar::pin -name ${name}_D -layer m1 -box [dict get $device drain box]
    return $device
}

# Draw a row of devices, smallest first, alternating the gate side
proc sweep_row {type prefix x y gap body} {
    global sweep_mos_min_w sweep_mos_min_l sweep_mos_typical_w sweep_mos_typical_l
    set extension $sugar::rules(sd_extension)
    set row {}
    set index 0
    set side top
    foreach {w l} [list $sweep_mos_min_w $sweep_mos_min_l $sweep_mos_typical_w $sweep_mos_typical_l] {

        # Lift a narrow device by the half of its well that the library adds, so that the well bottoms line up.
        # A step of a few nm between adjacent wells breaks Magic's well width rule.
        set grown [expr {$w + 2 * $sugar::rules(difftap.8)}]
        set lift [expr {max(0, $sugar::rules(nwell.1) - $grown) / 2.0}]
        foreach fingers {1 2 3} {
            incr index
            lappend row [sweep_device $type $w $l $fingers $x [expr {$y + $lift}] $side $prefix$index $body]
            set x [expr {$x + $fingers * $l + ($fingers + 1) * $extension + $gap}]
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
    }
    return $row
}

# Join rectangles of a row of devices
proc sweep_span {row key} {
    set boxes {}
    foreach device $row {
        lappend boxes {*}[dict get $device {*}$key]
    }
    return [sugar::span $boxes]
}

set width $sweep_ring_typical_width
set well_margin $sugar::rules(difftap.10)
set well_gap $sugar::rules(nwell.2a)

# Place the NMOS row in its substrate ring
set nmos [sweep_row nfet_01v8_lvt N 0 0 0.4 VSS]
lassign [sweep_span $nmos bbox] a b c d
set substrate [sugar::guardring -box [sugar::grow [list $a $b $c $d] 0.5] -width $width -type ptap -net VSS]
sugar::pin -name VSS -layer m1 -box [dict get $substrate sides bottom]

# Place the PMOS row so that its wells overlap each other and meet the ring's well at both ends
set pmos_y [expr {[lindex [dict get $substrate outer] 3] + 1.0 + $width + $well_margin + $well_gap + 0.5}]
set pmos [sweep_row pfet_01v8_lvt P 0 $pmos_y 0.3 VDD]

# Keep the ring's well a full well space above and below the row's wells
lassign [sweep_span $pmos {body well}] a b c d
set box [list [expr {$a - $well_margin}] [expr {$b - $well_gap - $well_margin}] \
    [expr {$c + $well_margin}] [expr {$d + $well_gap + $well_margin}]]
set supply [sugar::guardring -box $box -width $width -type ntap -net VDD]
sugar::pin -name VDD -layer m1 -box [dict get $supply sides top]
