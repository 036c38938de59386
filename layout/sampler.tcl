# Sampler

set extension $sugar::rules(sd_extension)
set pad [dict get $sugar::pads m1]
set track 0.4
set track_pitch 0.54
set ring 0.41
set nmos_length [expr {$sampler_nmos_l + 2 * $extension}]
set pmos_length [expr {$sampler_pmos_l + 2 * $extension}]
set source_reach [expr {$sugar::rules(licon.5a) + $sugar::rules(licon.1) + $sugar::rules(gate_bar_gap)}]
set gate_reach [expr {$sugar::rules(gate_bar_gap) + $sugar::rules(licon.1) + 2 * $sugar::rules(licon.8a)}]
set column_inset [expr {$sugar::rules(licon.5c) + $sugar::rules(licon.1) / 2.0}]
set gate_centre [expr {$sugar::rules(gate_bar_gap) + $sugar::rules(licon.1) / 2.0 + $sugar::rules(licon.8a)}]

# Give the centre height of a rectangle
proc middle_y {box} {
    lassign $box a b c d
    return [expr {($b + $d) / 2.0}]
}

# Paint a wire of a given width along a horizontal or vertical line
proc wire {layer x1 y1 x2 y2 {width 0.33}} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        return [sugar::paint $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]]
    }
    return [sugar::paint $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]]
}

# Draw a device of one half at the mirror image of its place in the left half
# The library draws every device with its source column on the left, so a device of the right half keeps that
# orientation. Its columns are named by place instead: inner faces the centre line and outer the cell edge.
proc half_mos {side type w l x y gate_side gate inner outer} {
    set length [expr {$l + 2 * $sugar::rules(sd_extension)}]
    if {$side > 0} {
        set x [expr {-$x - $length}]
        lassign [list $inner $outer] source drain
    } else {
        lassign [list $outer $inner] source drain
    }
    set body [expr {$type eq "pfet_01v8_lvt" ? "VDD" : "VSS"}]
    set device [sugar::mos -type $type -w $w -l $l -x $x -y $y -gate_side $gate_side \
        -gate $gate -source $source -drain $drain -body $body]
    set left_x [lindex [dict get $device source x] 0]
    set right_x [lindex [dict get $device drain x] end]

    # Give both columns the drain's metal 1 bar and the source's li bar, so that both halves carry the same metal
    lassign [dict get $device drain box] a b c d
    set shift [expr {$left_x - $right_x}]
    set bar_y [expr {($b + $d) / 2.0}]
    sugar::paint mcon [expr {$left_x - 0.085}] [expr {$bar_y - 0.085}] [expr {$left_x + 0.085}] [expr {$bar_y + 0.085}]
    sugar::paint m1 [expr {$a + $shift}] $b [expr {$c + $shift}] $d
    lassign [dict get $device source box] a b c d
    lassign [dict get $device diffusion] p q r s
    sugar::paint li [expr {$right_x - 0.085}] [expr {min($b, $q - 0.02)}] \
        [expr {$right_x + 0.085}] [expr {max($d, $s + 0.02)}]

    dict set device inner_x [expr {$side < 0 ? $right_x : $left_x}]
    dict set device outer_x [expr {$side < 0 ? $left_x : $right_x}]
    dict set device centre_y [expr {$y + $w / 2.0}]
    lassign [dict get $device gate box] a b c d
    dict set device gate_x [expr {($a + $c) / 2.0}]
    dict set device gate_y [expr {($b + $d) / 2.0}]
    return $device
}

# Lift a column of a device to metal 1, the pad as tall as the library's drain bar
proc column_pad {device which} {
    set x [dict get $device ${which}_x]
    set y [dict get $device centre_y]
    sugar::via -from li -to m1 -x $x -y $y
    sugar::paint m1 [expr {$x - 0.165}] [expr {$y - 0.185}] [expr {$x + 0.165}] [expr {$y + 0.185}]
}

# Run li from a column of a device sideways to edge_x
proc column_tie {device which edge_x} {
    set x [dict get $device ${which}_x]
    lassign [dict get $device diffusion] a b c d
    sugar::paint li [expr {$x - 0.085}] $b $edge_x $d
}

# Input pairs

# Stand the PMOS pair upside down under the NMOS pair, so that their gate rails face each other
# The library lays the drain rail of unit A beside the source rail, which gives that drain more coupling to the
# tail. Both pairs take the P side as A, so that this slows DNP in the NMOS stage and DPP in the PMOS stage, which
# favour opposite sides. The INP rails of the two pairs then face each other, and INN climbs further than INP.
lassign [sugar::extent -cell sampler_pmos_pair] pair_width pair_height
set left [expr {-$pair_width / 2.0}]
set right [expr {$pair_width / 2.0}]
set pmos_pair [sugar::place -cell sampler_pmos_pair -x $left -y 0 -flip v]
set nmos_pair [sugar::ccpair -type nfet_01v8_lvt -w [expr {$sampler_input_w / 2.0}] -l $sampler_input_l \
    -x $left -y $pair_height -gate_a INP -gate_b INN -drain_a DNP -drain_b DNN -source TN -body VSS]
foreach net {TP DPP DPN} {
    set rail_y($net) [middle_y [dict get $pmos_pair ports $net box]]
}
foreach net {DNP DNN TN} terminal {drain_a drain_b source} {
    set rail_y($net) [middle_y [dict get $nmos_pair $terminal box]]
}

# Join the rails of each input outside the pairs, INP on the left and INN on the right
set input_reach 0.7
foreach net {INP INN} side {-1 1} {
    set edge [expr {$side < 0 ? $left : $right}]
    set outer [expr {$edge + $side * $input_reach}]
    set low [dict get $pmos_pair ports $net box]
    set high [dict get $nmos_pair [expr {$net eq "INP" ? "gate_a" : "gate_b"}] box]
    foreach rail [list $low $high] {
        lassign $rail a b c d
        sugar::paint m2 $edge $b $outer $d
    }
    set riser [list [expr {min($outer, $outer - $side * $track)}] [lindex $low 1] \
        [expr {max($outer, $outer - $side * $track)}] [lindex $high 3]]
    sugar::pin -name $net -layer m2 -box $riser
}

# NMOS tail

# Stand MNL and MNT in a row above the pair, clear of its source sheet
set tail_y [expr {$rail_y(TN) + $pad / 2.0 + $sugar::rules(li.3) + $source_reach + 0.04}]
set tail_centre [expr {$tail_y + $sampler_nmos_w / 2.0}]
set mnl_length [expr {$sampler_limit_nmos_l + 2 * $extension}]
set tail_left [expr {-($mnl_length + $sugar::rules(difftap.3) + $nmos_length) / 2.0}]
set mnl [sugar::mos -type nfet_01v8_lvt -w $sampler_nmos_w -l $sampler_limit_nmos_l -x $tail_left -y $tail_y \
    -gate VDD -source VSS -drain NL -body VSS]
set mnt [sugar::mos -type nfet_01v8_lvt -w $sampler_nmos_w -l $sampler_nmos_l \
    -x [expr {$tail_left + $mnl_length + $sugar::rules(difftap.3)}] -y $tail_y \
    -gate CLK -source NL -drain TN -body VSS]

# Join NL across the gap
sugar::paint li [expr {[lindex [dict get $mnl drain x] 0] - 0.085}] [expr {$tail_centre - 0.1}] \
    [expr {[lindex [dict get $mnt source x] 0] + 0.085}] [expr {$tail_centre + 0.1}]

# Drop MNT's drain to the source rail between two of the pair's source contacts
set tn_x [lindex [dict get $mnt drain x] 0]
sugar::via -from m1 -to m2 -x $tn_x -y $rail_y(TN)
wire m1 $tn_x $rail_y(TN) $tn_x $tail_centre

# Upper tracks

# Keep each clock track well clear of its neighbours, since its wiring is charged at every clock edge
set clock_pitch 0.9
set clk_y [middle_y [dict get $mnt gate box]]
set top_vdd_y [expr {$clk_y + $clock_pitch}]

# Islands beside the NMOS pair

# Put MPR of each half high in an n-tap ring, close under CLK, the ring's top side under the upper VDD track
# The island stands a full well space above the PMOS pair, which leaves room under it for MX. DN turns down to
# MX's drain at a corner under MPR, and MNR's drain stands one metal pitch outside MX's gate.
set metal_pitch [expr {$pad + $sugar::rules(met1.2)}]
set island_right [expr {$left - 0.035 - $ring}]
set island_x [expr {$island_right - 0.3 - $pmos_length}]
set island_bottom [expr {$pair_height + $sugar::rules(nwell.2a) + 0.25 + $ring + 0.02}]
set island_top [expr {$top_vdd_y - $ring / 2.0}]
set corner_y [expr {$island_bottom + 0.2 + $source_reach + $sampler_pmos_w + $gate_centre}]
set mpr_y [expr {$corner_y - $gate_centre + $gate_reach + $sugar::rules(poly.2) + $sugar::rules(poly.8)}]
set mx_x [expr {$island_x + $pmos_length / 2.0 - ($nmos_length - $column_inset)}]
set mx_y [expr {$island_bottom - $ring - $sugar::rules(li.3) - 0.02 - $sampler_nmos_w - $source_reach}]
set mnr_x [expr {$mx_x + $nmos_length / 2.0 - $metal_pitch - ($nmos_length - $column_inset)}]
set landing_y [expr {($rail_y(DNP) + $rail_y(DNN)) / 2.0}]

# Keep a lane at each edge for DN, and inside it one that joins the island to the lower VDD track
set join_lane [expr {$mnr_x + $column_inset - 0.115 - $sugar::rules(met1.2) - $pad / 2.0}]
set dn_lane [expr {$join_lane - $metal_pitch}]

# Draw the long runs of DN and TL narrow, since those nodes are charged at every clock and pass VDD and VSS closely
set narrow_width 0.17

foreach side {-1 1} dn {DNP DNN} dpx {DPN DPP} {
    set mirror [list apply {{side x} {expr {$side < 0 ? $x : -$x}}} $side]
    set a [{*}$mirror [expr {$island_x - 0.3}]]
    set c [{*}$mirror $island_right]
    set island($side) [sugar::guardring -box [list [expr {min($a, $c)}] $island_bottom [expr {max($a, $c)}] \
        $island_top] -width $ring -type ntap -net VDD]
    set island_well [dict get $island($side) well]
    sugar::paint nwell {*}$island_well

    # Join the island's well down the pair's edge to the PMOS pair's well, so that the cell has one well
    sugar::paint nwell [{*}$mirror [expr {$left - $sugar::rules(nwell.1)}]] $pair_height \
        [{*}$mirror [expr {$left + $sugar::rules(nwell.1)}]] [lindex $island_well 1]

    # Draw MPR and tie its source to the ring
    set mpr [half_mos $side pfet_01v8_lvt $sampler_pmos_w $sampler_pmos_l $island_x $mpr_y top CLK $dn VDD]
    column_tie $mpr outer $a

    # Land the drain rail midway between the two rails' heights, so that DNP and DNN climb alike
    set drain_x [dict get $mpr inner_x]
    wire m2 [{*}$mirror $left] $rail_y($dn) $drain_x $rail_y($dn) $track
    wire m2 $drain_x $rail_y($dn) $drain_x $landing_y $track
    sugar::via -from m1 -to m2 -x $drain_x -y $landing_y

    # Lift MPR's gate to CLK
    sugar::via -from li -to m2 -x [dict get $mpr gate_x] -y [dict get $mpr gate_y]
    wire m2 [dict get $mpr gate_x] [dict get $mpr gate_y] [dict get $mpr gate_x] $clk_y $track

    # Draw MX under the island, its gate lifted from the other PMOS drain
    set mx [half_mos $side nfet_01v8_lvt $sampler_nmos_w $sampler_nmos_l $mx_x $mx_y bottom $dpx $dn VSS]
    sugar::via -from li -to m1 -x [dict get $mx gate_x] -y [dict get $mx gate_y]
    wire m1 [dict get $mx gate_x] [dict get $mx gate_y] [dict get $mx gate_x] $rail_y($dpx)
    sugar::via -from m1 -to m2 -x [dict get $mx gate_x] -y $rail_y($dpx)
    wire m2 [{*}$mirror $left] $rail_y($dpx) [dict get $mx gate_x] $rail_y($dpx) $track
    set mx_device($side) $mx

    # Join MPR's drain across to the corner and drop it to MX's drain
    set corner_x [dict get $mx inner_x]
    column_pad $mpr inner
    wire m1 $drain_x [dict get $mpr centre_y] $drain_x $corner_y
    wire m1 $drain_x $corner_y $corner_x $corner_y
    sugar::via -from m1 -to m2 -x $corner_x -y $corner_y
    wire m2 $corner_x $corner_y $corner_x [dict get $mx centre_y] $narrow_width
    sugar::via -from li -to m2 -x $corner_x -y [dict get $mx centre_y]

    # Take DN out from MX's drain to the top of its lane
    set lane [{*}$mirror $dn_lane]
    set lane_top($side) [dict get $mx centre_y]
    wire m2 $corner_x $lane_top($side) $lane $lane_top($side) $narrow_width
    sugar::via -from m1 -to m2 -x $lane -y $lane_top($side)
}

# PMOS tail

# Stand MPT and MPL in a row under the pair, gates down, clear of its source sheet
set ptail_y [expr {$rail_y(TP) - $pad / 2.0 - $sugar::rules(li.3) - $source_reach - $sampler_pmos_w - 0.04}]
set ptail_centre [expr {$ptail_y + $sampler_pmos_w / 2.0}]
set mpl_length [expr {$sampler_limit_pmos_l + 2 * $extension}]
set ptail_left [expr {-($pmos_length + $sugar::rules(difftap.3) + $mpl_length) / 2.0}]
set mpt [sugar::mos -type pfet_01v8_lvt -w $sampler_pmos_w -l $sampler_pmos_l -x $ptail_left -y $ptail_y \
    -gate_side bottom -gate CLKB -source TP -drain PL -body VDD]
set mpl [sugar::mos -type pfet_01v8_lvt -w $sampler_pmos_w -l $sampler_limit_pmos_l \
    -x [expr {$ptail_left + $pmos_length + $sugar::rules(difftap.3)}] -y $ptail_y \
    -gate_side bottom -gate VSS -source PL -drain VDD -body VDD]

# Join PL across the gap
sugar::paint li [expr {[lindex [dict get $mpt drain x] 0] - 0.085}] [expr {$ptail_centre - 0.1}] \
    [expr {[lindex [dict get $mpl source x] 0] + 0.085}] [expr {$ptail_centre + 0.1}]

# Lift TP from MPT's outer column to the source rail, run out past the pair's edge
set tp_x [lindex [dict get $mpt source x] 0]
sugar::via -from li -to m1 -x $tp_x -y $ptail_centre
sugar::via -from m1 -to m2 -x $tp_x -y $rail_y(TP)
wire m1 $tp_x $ptail_centre $tp_x $rail_y(TP)
wire m2 $left $rail_y(TP) $tp_x $rail_y(TP) $track

# Lower tracks

set clkb_y [middle_y [dict get $mpt gate box]]
set vss_y [expr {$clkb_y - $clock_pitch}]
set vdd_y [expr {$vss_y - $track_pitch}]

# Gate MPT from CLKB and MPL from VSS, and feed MPL from VDD
lassign [dict get $mpt gate box] a b c d
sugar::via -from li -to m2 -x [expr {($a + $c) / 2.0}] -y $clkb_y
lassign [dict get $mpl gate box] a b c d
set mpl_gate_x [expr {($a + $c) / 2.0}]
sugar::via -from li -to m1 -x $mpl_gate_x -y $clkb_y
wire m1 $mpl_gate_x $clkb_y $mpl_gate_x $vss_y
sugar::via -from m1 -to m2 -x $mpl_gate_x -y $vss_y
set mpl_vdd_x [lindex [dict get $mpl drain x] 0]
wire m1 $mpl_vdd_x $ptail_centre $mpl_vdd_x $vdd_y
sugar::via -from m1 -to m2 -x $mpl_vdd_x -y $vdd_y

# Draw MNR of each half in the same row, its gate on CLKB and its drain lifted to its rail
foreach side {-1 1} dp {DPP DPN} {
    set mnr [half_mos $side nfet_01v8_lvt $sampler_nmos_w $sampler_nmos_l $mnr_x $ptail_y bottom CLKB $dp VSS]
    sugar::via -from li -to m2 -x [dict get $mnr gate_x] -y $clkb_y
    column_pad $mnr inner
    wire m1 [dict get $mnr inner_x] [dict get $mnr centre_y] [dict get $mnr inner_x] $rail_y($dp)
    sugar::via -from m1 -to m2 -x [dict get $mnr inner_x] -y $rail_y($dp)
    wire m2 [expr {$side < 0 ? $left : $right}] $rail_y($dp) [dict get $mnr inner_x] $rail_y($dp) $track
    set mnr_device($side) $mnr
}

# Tap the lower well under the VDD track on either side of the centre, clear of the CLKB drop
set tap_half 0.6
set tap_centre 2.5
set tap_hole [expr {$sugar::rules(difftap.3) / 2.0 + 0.005}]
set tap_bottom [expr {$vdd_y - $tap_hole - $ring}]
foreach side {-1 1} {
    set x [expr {$side * $tap_centre}]
    sugar::guardring -box [list [expr {$x - $tap_half}] [expr {$vdd_y - $tap_hole}] \
        [expr {$x + $tap_half}] [expr {$vdd_y + $tap_hole}]] -width $ring -type ntap -net VDD
    sugar::via -from m1 -to m2 -x [expr {$x - $side * ($tap_half + $ring / 2.0)}] -y $vdd_y
}

# Latch and NOR latch

# Stand each PMOS over an NMOS of the same gate, PMOS gates down and NMOS gates up, with metal 2 levels between
# The levels run QB, OUTP, OUTN and Q from the top, so that each latch output has mirrored neighbours. The holds
# MH stand at the centre of the NMOS row, their gates on a last level that carries DNP on the left and DNN on the
# right. The latch tail MLT stands on the centre line of the PMOS row, and CLKB drops to its gate.
set latch_p_y [expr {$tap_bottom - $sugar::rules(li.3) - $sampler_pmos_w - $source_reach - 0.04}]
set tl_y [expr {$tap_bottom - 0.35}]
set level_y [expr {$latch_p_y - 0.6}]
foreach net {QB OUTP OUTN Q DN} {
    set level($net) $level_y
    set level_y [expr {$level_y - $track_pitch}]
}
set latch_n_y [expr {$level(DN) - $sampler_nmos_w - $gate_centre}]
set shift [expr {($pmos_length - $nmos_length) / 2.0}]
set pitch [expr {$pmos_length + $sugar::rules(difftap.3)}]
set mh_x [expr {-$sugar::rules(difftap.3) / 2.0 - $nmos_length}]
set mlp_x [expr {-$pmos_length / 2.0 - $sugar::rules(difftap.3) - $pmos_length}]
set mln_x [expr {$mlp_x + $shift}]
set first_x [expr {$mlp_x - $pitch}]
set second_x [expr {$mlp_x - 2 * $pitch}]
set ring_bottom [expr {$latch_n_y - $source_reach - $sugar::rules(li.3) - 0.005}]

foreach side {-1 1} own {OUTP OUTN} other {OUTN OUTP} dn {DNP DNN} nor_out {QB Q} nor_in {Q QB} mid {QBA QA} {
    set wp $sampler_pmos_w
    set wn $sampler_nmos_w
    set lp $sampler_pmos_l
    set ln $sampler_nmos_l
    set mlp [half_mos $side pfet_01v8_lvt $wp $lp $mlp_x $latch_p_y bottom $other $own TL]
    set mln [half_mos $side nfet_01v8_lvt $wn $ln $mln_x $latch_n_y top $other $own VSS]
    set mh [half_mos $side nfet_01v8_lvt $wn $ln $mh_x $latch_n_y top $dn VSS $own]
    set nor_p1 [half_mos $side pfet_01v8_lvt $wp $lp $first_x $latch_p_y bottom $own VDD $mid]
    set nor_n1 [half_mos $side nfet_01v8_lvt $wn $ln [expr {$first_x + $shift}] $latch_n_y top $own VSS $nor_out]
    set nor_p2 [half_mos $side pfet_01v8_lvt $wp $lp $second_x $latch_p_y bottom $nor_in $mid $nor_out]
    set nor_n2 [half_mos $side nfet_01v8_lvt $wn $ln [expr {$second_x + $shift}] $latch_n_y top $nor_in $nor_out VSS]

    # Join each shared gate from the PMOS pad down to the NMOS pad
    foreach {upper lower} [list $mlp $mln $nor_p1 $nor_n1 $nor_p2 $nor_n2] {
        set x [dict get $upper gate_x]
        sugar::via -from li -to m1 -x $x -y [dict get $upper gate_y]
        sugar::via -from li -to m1 -x $x -y [dict get $lower gate_y]
        wire m1 $x [dict get $upper gate_y] $x [dict get $lower gate_y]
    }
    set latch_gate_x($side) [dict get $mlp gate_x]
    set nor_gate_x($side) [dict get $nor_p1 gate_x]
    set hold_gate_x($side) [dict get $nor_p2 gate_x]

    # Join the latch drains in a spine from the PMOS row down to the NMOS row
    set spine_x($side) [dict get $mlp inner_x]
    column_pad $mlp inner
    column_pad $mln inner
    column_pad $mh outer
    wire m1 $spine_x($side) [dict get $mlp centre_y] $spine_x($side) [dict get $mln centre_y]
    wire m1 [dict get $mln inner_x] [dict get $mln centre_y] [dict get $mh outer_x] [dict get $mh centre_y]

    # Join the NOR's PMOS in series
    column_pad $nor_p1 outer
    column_pad $nor_p2 inner
    wire m1 [dict get $nor_p1 outer_x] [dict get $nor_p1 centre_y] [dict get $nor_p2 inner_x] \
        [dict get $nor_p2 centre_y]

    # Feed the NOR's PMOS in li from the tap above
    set x [dict get $nor_p1 inner_x]
    sugar::paint li [expr {$x - 0.085}] [dict get $nor_p1 centre_y] [expr {$x + 0.085}] [expr {$vdd_y - $tap_hole}]

    # Lift the latch PMOS source to the TL level
    column_pad $mlp outer
    wire m1 [dict get $mlp outer_x] [dict get $mlp centre_y] [dict get $mlp outer_x] $tl_y
    sugar::via -from m1 -to m2 -x [dict get $mlp outer_x] -y $tl_y
    set tl_x($side) [dict get $mlp outer_x]

    # Join the NOR output of both rows and lift it between the two NMOS
    column_pad $nor_p2 outer
    column_pad $nor_n1 outer
    column_pad $nor_n2 inner
    set nor_out_x($side) [dict get $nor_p2 outer_x]
    wire m1 $nor_out_x($side) [dict get $nor_p2 centre_y] $nor_out_x($side) $level($nor_out)
    sugar::via -from m1 -to m2 -x $nor_out_x($side) -y $level($nor_out)
    wire m1 [dict get $nor_n2 inner_x] [dict get $nor_n2 centre_y] [dict get $nor_n1 outer_x] \
        [dict get $nor_n1 centre_y]
    lassign [dict get $nor_n2 diffusion] a b c d
    lassign [dict get $nor_n1 diffusion] e f g h
    set climb [expr {$side < 0 ? ($c + $e) / 2.0 : ($g + $a) / 2.0}]
    wire m1 $climb [dict get $nor_n1 centre_y] $climb $level($nor_out)
    sugar::via -from m1 -to m2 -x $climb -y $level($nor_out)

    # Tie the NMOS sources down to the ring
    foreach {device which} [list $mln outer $mh inner $nor_n1 inner $nor_n2 outer] {
        set x [dict get $device ${which}_x]
        sugar::paint li [expr {$x - 0.085}] [expr {$ring_bottom - 0.1}] [expr {$x + 0.085}] \
            [dict get $device centre_y]
    }

    # Bring DN along the last level from its lane to MH's gate
    set lane [expr {$side * -$dn_lane}]
    wire m1 $lane $lane_top($side) $lane $level(DN) $narrow_width
    sugar::via -from m1 -to m2 -x $lane -y $level(DN)
    wire m2 $lane $level(DN) [dict get $mh gate_x] $level(DN) $narrow_width
    sugar::via -from li -to m2 -x [dict get $mh gate_x] -y [dict get $mh gate_y]
}

# Run each latch output to its own NOR gate and across to the other half's latch gate
foreach side {-1 1} own {OUTP OUTN} {
    set from $nor_gate_x($side)
    set to $latch_gate_x([expr {-$side}])
    wire m2 $from $level($own) $to $level($own) $track
    foreach x [list $from $to $spine_x($side)] {
        sugar::via -from m1 -to m2 -x $x -y $level($own)
    }
}

# Run each NOR output across to the other half's NOR gate
foreach side {-1 1} nor_out {QB Q} {
    set to $hold_gate_x([expr {-$side}])
    wire m2 $nor_out_x($side) $level($nor_out) $to $level($nor_out) $track
    sugar::via -from m1 -to m2 -x $to -y $level($nor_out)
}

# Latch tail

# Stand MLT on the centre line, its drain on the right, and join TL across both latch sources in metal 2
set mlt [half_mos -1 pfet_01v8_lvt $sampler_pmos_w $sampler_pmos_l [expr {-$pmos_length / 2.0}] $latch_p_y bottom \
    CLKB TL VDD]
column_pad $mlt inner
wire m1 [dict get $mlt inner_x] [dict get $mlt centre_y] [dict get $mlt inner_x] $tl_y
sugar::via -from m1 -to m2 -x [dict get $mlt inner_x] -y $tl_y
wire m2 $tl_x(-1) $tl_y $tl_x(1) $tl_y $narrow_width

# Lift MLT's source to the lower VDD track
column_pad $mlt outer
wire m1 [dict get $mlt outer_x] [dict get $mlt centre_y] [dict get $mlt outer_x] $vdd_y
sugar::via -from m1 -to m2 -x [dict get $mlt outer_x] -y $vdd_y

# Drop CLKB down the centre to MLT's gate
sugar::via -from li -to m1 -x [dict get $mlt gate_x] -y [dict get $mlt gate_y]
wire m1 [dict get $mlt gate_x] [dict get $mlt gate_y] [dict get $mlt gate_x] $clkb_y
sugar::via -from m1 -to m2 -x [dict get $mlt gate_x] -y $clkb_y

# Cover the latch PMOS and the taps with the well, joined up the centre to the PMOS pair
set well_x [expr {-$second_x + $sugar::rules(difftap.8)}]
set well_top [expr {$vdd_y + $tap_hole + $ring + 0.25}]
sugar::paint nwell -$well_x [expr {$latch_p_y - 0.21}] $well_x $well_top
sugar::paint nwell [expr {$ptail_left - $sugar::rules(difftap.8)}] $well_top \
    [expr {-$ptail_left + $sugar::rules(difftap.8)}] 0.0

# Drops and lanes

# Join each island to the lower VDD track down its lane
foreach side {-1 1} {
    set x [expr {$side * -$join_lane}]
    lassign [dict get $island($side) outer] a b c d
    sugar::paint m1 [expr {$x - $side * $pad / 2.0}] $b [expr {$side < 0 ? $a : $c}] [expr {$b + $ring}]
    wire m1 $x [expr {$b + $ring / 2.0}] $x $vdd_y
    sugar::via -from m1 -to m2 -x $x -y $vdd_y
}

# Gate MNT from CLK and MNL from VDD
lassign [dict get $mnt gate box] a b c d
sugar::via -from li -to m2 -x [expr {($a + $c) / 2.0}] -y $clk_y
lassign [dict get $mnl gate box] a b c d
set mnl_gate_x [expr {($a + $c) / 2.0}]
sugar::via -from li -to m1 -x $mnl_gate_x -y $clk_y
wire m1 $mnl_gate_x $clk_y $mnl_gate_x $top_vdd_y
sugar::via -from m1 -to m2 -x $mnl_gate_x -y $top_vdd_y

# Substrate ring

# Surround the cell with the substrate tie, a p-tap space above the islands' wells
set cell_half [expr {-$dn_lane + 0.35}]
set ring_top [expr {[lindex [dict get $island(-1) well] 3] + $sugar::rules(difftap.11) + 0.005}]
set substrate [sugar::guardring -box [list -$cell_half $ring_bottom $cell_half $ring_top] -width $ring \
    -type ptap -net VSS]
lassign [dict get $substrate outer] cell_left cell_bottom cell_right cell_top

# Take MNL's source up to the ring
set mnl_source_x [lindex [dict get $mnl source x] 0]
sugar::via -from li -to m1 -x $mnl_source_x -y $tail_centre
wire m1 $mnl_source_x $tail_centre $mnl_source_x $ring_top

# Tie the sources of MX and MNR to the ring
foreach side {-1 1} {
    foreach device [list $mx_device($side) $mnr_device($side)] {
        column_tie $device outer [expr {$side * $cell_half}]
    }
}

# Tracks

# Run every track across the whole cell, so that slices abut
set vss_top_y [expr {$ring_top + $ring / 2.0}]
set vss_bottom_y [expr {$ring_bottom - $ring / 2.0}]
foreach {name y} [list VSS $vss_top_y VDD $top_vdd_y CLK $clk_y CLKB $clkb_y VSS $vss_y VDD $vdd_y VSS $vss_bottom_y] {
    set tracks($name,$y) [sugar::paint m2 $cell_left [expr {$y - $track / 2.0}] $cell_right [expr {$y + $track / 2.0}]]
}

# Strap the VSS tracks to the ring and the upper VDD track to the islands
set strap_x [expr {$cell_half + $ring / 2.0}]
for {set x [expr {-$strap_x}]} {$x <= $strap_x + 1e-6} {set x [expr {$x + 1.2}]} {
    sugar::via -from m1 -to m2 -x $x -y $vss_top_y
    sugar::via -from m1 -to m2 -x $x -y $vss_bottom_y
}
foreach side {-1 1} {
    sugar::via -from m1 -to m2 -x [expr {$side * $strap_x}] -y $vss_y
    lassign [dict get $island($side) sides top] a b c d
    for {set x [expr {$a + 0.4}]} {$x <= $c - 0.4 + 1e-6} {set x [expr {$x + 0.6}]} {
        sugar::via -from m1 -to m2 -x $x -y $top_vdd_y
    }
}

# Ports

sugar::pin -name VSS -layer m2 -box $tracks(VSS,$vss_top_y)
sugar::pin -name VDD -layer m2 -box $tracks(VDD,$top_vdd_y)
sugar::pin -name CLK -layer m2 -box $tracks(CLK,$clk_y)
sugar::pin -name CLKB -layer m2 -box $tracks(CLKB,$clkb_y)
sugar::pin -name Q -layer m2 -box [list [expr {$hold_gate_x(-1) - $track / 2.0}] [expr {$level(Q) - $track / 2.0}] \
    [expr {$nor_out_x(1) + $track / 2.0}] [expr {$level(Q) + $track / 2.0}]]
