# Common-source pair sweep

set ring 0.6
set left 0.0

# Draw each pair in its guard rings, each p-tap ring sharing its left side with the ring before it
foreach {name type w l fingers style well} {
    NA nfet_01v8_lvt 0.42 0.35 1 abba  VSS
    NX nfet_01v8_lvt 1.0  0.5  2 cross VSS
    PA pfet_01v8_lvt 1.0  0.5  3 abba  PA_WELL
    PX pfet_01v8_lvt 2.0  1.0  1 cross PX_WELL
} {
    set pmos [expr {$type eq "pfet_01v8_lvt"}]
    set inset [expr {$pmos ? 3 * $ring : $ring}]
    set pair [sugar::ccpair -type $type -w $w -l $l -fingers $fingers -style $style \
        -gate_a ${name}_GA -gate_b ${name}_GB -drain_a ${name}_DA -drain_b ${name}_DB -source ${name}_S \
        -body $well -x [expr {$left + $inset}] -y $inset]

    # Tie a PMOS well to its own net, and the substrate around it to VSS
    set substrate_box [dict get $pair bbox]
    if {$pmos} {
        set well_tie [sugar::guardring -box [dict get $pair bbox] -width $ring -type ntap -net $well]
        set substrate_box [sugar::grow [dict get $well_tie outer] $ring]
        sugar::pin -name $well -layer m1 -box [dict get $well_tie sides left]
    }
    set substrate_tie [sugar::guardring -box $substrate_box -width $ring -type ptap -net VSS]

    # Label the pair's nets on their metal 2 rails
    foreach terminal {gate_a gate_b drain_a drain_b source} {
        sugar::pin -name [dict get $pair $terminal net] -layer m2 -box [dict get $pair $terminal box]
    }

    set left [expr {[lindex [dict get $substrate_tie outer] 2] - $ring}]
}

sugar::pin -name VSS -layer m1 -box [dict get $substrate_tie sides bottom]
