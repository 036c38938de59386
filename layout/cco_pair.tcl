# Matched ring pair

set ring_gap 4.0
set mirror_gap 2.0
set drop_inset 1.5
set feed_inset 7.0

# Place the rings as mirror images about x = 0, their reset ends facing
lassign [sugar::extent -cell cco_ring] ring_width ring_height
set ring_p [sugar::place -cell cco_ring -x [expr {-$ring_gap / 2 - $ring_width}] -y 0 -flip h]
set ring_n [sugar::place -cell cco_ring -x [expr {$ring_gap / 2}] -y 0]

# Place the mirror above them, tracks down
lassign [sugar::extent -cell bias_mirror] mirror_width mirror_height
set mirror_y [expr {$ring_height + $mirror_gap}]
set mirror [sugar::place -cell bias_mirror -x [expr {-$mirror_width / 2}] -y $mirror_y -flip v]

# Find the higher of two mirror tracks
proc track_top {mirror nets} {
    set top -Inf
    foreach net $nets {
        lassign [dict get $mirror ports $net box] a b c d
        set top [expr {max($top, ($b + $d) / 2.0)}]
    }
    return $top
}

# Give the metal 2 strip from a mirror track down to a ring port, with its two vias
# The output strips stop at the centre of their lower via and the feed strips run 0.2 um past it.
proc drop_strip {mirror net ring port side inset top below} {
    lassign [dict get $mirror ports $net box] a b c d
    set x [expr {$side < 0 ? $a + $inset : $c - $inset}]
    set track_y [expr {($b + $d) / 2.0}]
    lassign [dict get $ring ports $port box] p q r s
    set port_y [expr {($q + $s) / 2.0}]
    sugar::via -from m1 -to m2 -x $x -y $track_y
    sugar::via -from m1 -to m2 -x $x -y $port_y
    return [list [expr {$x - 0.2}] [expr {$port_y - $below}] [expr {$x + 0.2}] [expr {$top + 0.2}]]
}

# Drop each output to its ring supply over the outer edge of the dummies, where the mirror has no metal 2
# Both strips reach up to the higher output track, as the feed drops below do, so that they are mirror images.
set output_top [track_top $mirror {OUTP OUTN}]
foreach {output ring side} [list OUTP $ring_p -1 OUTN $ring_n 1] {
    set drop($output) [drop_strip $mirror $output $ring RING $side $drop_inset $output_top 0]
}
sugar::pin -name IINP -layer m2 -box $drop(OUTP)
sugar::pin -name IINN -layer m2 -box $drop(OUTN)

# Drop each feed to its ring's VB bus over the outer dummy
# Both strips reach up to the higher feed track, so that they are mirror images and each crosses the other
# feed's track once. Every unit of the mirror runs its drain up on its right in metal 2, and each dummy carries
# the shield riser at its middle, so the inset keeps each drop over its dummy, between that riser and its edge.
set feed_top [track_top $mirror {FEEDP FEEDN}]
foreach {feed ring side} [list FEEDP $ring_p -1 FEEDN $ring_n 1] {
    sugar::paint m2 {*}[drop_strip $mirror $feed $ring VB $side $feed_inset $feed_top 0.2]
}

# Join the substrate ties of the mirror and the rings
foreach {output side} {OUTP 1 OUTN -1} {
    lassign $drop($output) a b c d
    set x [expr {($a + $c) / 2.0 + 3.0 * $side}]
    sugar::paint m1 [expr {$x - 0.3}] [expr {$ring_height - 0.3}] [expr {$x + 0.3}] [expr {$mirror_y + 0.3}]
}

# Join the reset inputs across the gap
lassign [dict get $ring_p ports RST box] a b c d
lassign [dict get $ring_n ports RST box] e f g h
set reset_y [expr {($b + $d) / 2.0}]
sugar::via -from m1 -to m2 -x [expr {($a + $c) / 2.0}] -y $reset_y
sugar::via -from m1 -to m2 -x [expr {($e + $g) / 2.0}] -y $reset_y
sugar::paint m2 [expr {($a + $c) / 2.0}] [expr {$reset_y - 0.2}] [expr {($e + $g) / 2.0}] [expr {$reset_y + 0.2}]
sugar::pin -name RST -layer m2 -box [list -0.5 [expr {$reset_y - 0.2}] 0.5 [expr {$reset_y + 0.2}]]

# Label the taps, the supply and ground
for {set tap 0} {$tap < $ring_stages} {incr tap} {
    sugar::pin -name TAPP$tap -layer m3 -box [dict get $ring_p ports TAP$tap box]
    sugar::pin -name TAPN$tap -layer m3 -box [dict get $ring_n ports TAP$tap box]
}
sugar::pin -name VDD -layer m1 -box [dict get $mirror ports VDD box]
sugar::pin -name IBIAS -layer m1 -box [dict get $mirror ports IBIAS box]
sugar::pin -name VSS -layer m1 -box [dict get $mirror ports VSS box]
