# Bias mirror

# Order the tracks from the devices outward
# Each VDD track is a shield. Each feed runs beside the last link of its own chain and away from the other
# ring's output, and the outputs sit on either side of IBIAS between two shields, so that both see the same.
set links_g {}
set links_f {}
for {set link 1} {$link < $ring_feed_units} {incr link} {
    lappend links_g [list G $link]
    set links_f [linsert $links_f 0 [list F $link]]
}
set track_order [list VDD OUTP IBIAS OUTN VDD {*}$links_g FEEDN VDD FEEDP {*}$links_f]

# Draw the units in common centroid, each feed a chain of units from left to right
set array [sugar::mirror -type pfet_01v8_lvt -w $mirror_w -l $mirror_l -series $mirror_series \
    -pattern {D A B F G B A G R F B A F G A B D} -nets {R IBIAS A OUTP B OUTN F FEEDP G FEEDN} \
    -chains [list F $ring_feed_units G $ring_feed_units] -gate IBIAS -source VDD -body VDD \
    -track_order $track_order]
lassign [dict get $array bbox] left bottom right top

# Tie the well to VDD and the substrate around it to VSS
set well_tie [sugar::guardring -box [dict get $array bbox] -width 0.6 -type ntap -net VDD]
set substrate_tie [sugar::guardring -box [sugar::grow [dict get $well_tie outer] 0.6] -width 0.6 -type ptap -net VSS]

# Join the source rail to the well tie on both sides
lassign [dict get $array source box] a b c d
sugar::paint m1 $left $b $a $d
sugar::paint m1 $c $b $right $d

# Label the ports
foreach net {IBIAS OUTP OUTN FEEDP FEEDN} {
    sugar::pin -name $net -layer m1 -box [dict get $array tracks $net box]
}
sugar::pin -name VDD -layer m1 -box [dict get $array source box]
sugar::pin -name VSS -layer m1 -box [dict get $substrate_tie sides bottom]
