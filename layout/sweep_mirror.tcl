# Mirror sweep

set ring 0.6
set left 0.0

# Draw each array in its guard rings, each p-tap ring sharing its left side with the ring before it
foreach {type w l series pattern nets chains gate supply} {
    nfet_01v8_lvt 0.42 0.35 1 {D R A D}     {R N1_BIAS A N1_OUT}  {}    N1_BIAS VSS
    pfet_01v8_lvt 2.0  1.0  2 {D A R A D}   {A P2_OUT R P2_BIAS}  {}    P2_BIAS P2_SUPPLY
    pfet_01v8_lvt 1.0  2.0  3 {D A B B A D} {A P3_OUTA B P3_OUTB} {}    P3_GATE P3_SUPPLY
    nfet_01v8_lvt 0.42 0.35 1 {D C C D}     {C NC_OUT}            {C 2} NC_GATE VSS
} {
    set pmos [expr {$type eq "pfet_01v8_lvt"}]
    set inset [expr {$pmos ? 3 * $ring : $ring}]
    set array [sugar::mirror -type $type -w $w -l $l -series $series -pattern $pattern -nets $nets \
        -chains $chains -gate $gate -source $supply -body $supply -x [expr {$left + $inset}] -y $inset]
    set bbox [dict get $array bbox]
    lassign $bbox x1 y1 x2 y2

    # Tie a PMOS well to its supply, and the substrate around it to VSS
    set substrate_box $bbox
    if {$pmos} {
        set well_tie [sugar::guardring -box $bbox -width $ring -type ntap -net $supply]
        set substrate_box [sugar::grow [dict get $well_tie outer] $ring]
    }
    set substrate_tie [sugar::guardring -box $substrate_box -width $ring -type ptap -net VSS]

    # Join the source rail to the ring inside it on both sides
    lassign [dict get $array source box] a b c d
    sugar::paint m1 $x1 $b $a $d
    sugar::paint m1 $c $b $x2 $d

    # Label the array's nets
    dict for {net track} [dict get $array tracks] {
        sugar::pin -name $net -layer m1 -box [dict get $track box]
    }
    if {$pmos} {
        sugar::pin -name $supply -layer m1 -box [dict get $array source box]
    }

    set left [expr {[lindex [dict get $substrate_tie outer] 2] - $ring}]
}

sugar::pin -name VSS -layer m1 -box [dict get $substrate_tie sides bottom]
