# Sweep cell parts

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

# Give the height by which a device narrower than the smallest well sits above the row.
# The library centres such a device in its well, and a step of 30 nm between the bottoms of
# adjacent wells breaks Magic's well width rule.
proc sweep_lift {w} {
    set grown [expr {$w + 2 * $sugar::rules(difftap.8)}]
    return [expr {max(0, $sugar::rules(nwell.1) - $grown) / 2.0}]
}

# Give the guard ring box around PMOS wells that the ring's well meets at both ends,
# a full well space clear of the wells above and below
proc sweep_well_box {well} {
    set margin $sugar::rules(difftap.10)
    set space $sugar::rules(nwell.2a)
    lassign $well a b c d
    return [list [expr {$a - $margin}] [expr {$b - $space - $margin}] \
        [expr {$c + $margin}] [expr {$d + $space + $margin}]]
}

# Join one kind of rectangle over a list of devices
proc sweep_span {devices key} {
    set boxes {}
    foreach device $devices {
        lappend boxes {*}[dict get $device {*}$key]
    }
    return [sugar::span $boxes]
}
