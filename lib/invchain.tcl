# Inverter chain or ring

proc sugar::invchain {args} {
    variable rules
    set command sugar::invchain
    set defaults {stages "" ring 1 nmos "" pmos "" loads "" load_l "" bucket "" bucket_gate "" reset ""
        x 0 y 0 taps "" supply "" ground "" reset_net ""}
    set options [sugar::Options $command $defaults $args]
    dict with options {}

    # Check everything before drawing
    sugar::Count $command stages $stages 1
    if {$ring ni {0 1}} {
        error "$command: ring \"$ring\" is not 0 or 1"
    }
    if {$ring && ($stages < 3 || $stages % 2 == 0)} {
        error "$command: stages $stages is not an odd count of at least 3, which a ring needs"
    }
    foreach {name device} [list nmos $nmos pmos $pmos] {
        if {[llength $device] != 3} {
            error "$command: $name \"$device\" is not {w l fingers}"
        }
        lassign $device w l fingers
        set type [expr {$name eq "nmos" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
        if {[catch {sugar::Size $command $type $w $l $fingers} message]} {
            error "$command: $name [string range $message [string length "$command: "] end]"
        }
    }
    if {[llength $reset] != 2} {
        error "$command: reset \"$reset\" is not {w l}"
    }
    if {[catch {sugar::Size $command nfet_01v8_lvt {*}$reset 1} message]} {
        error "$command: reset [string range $message [string length "$command: "] end]"
    }
    if {[llength $loads] == 0 && $bucket eq ""} {
        error "$command: neither loads nor bucket is given, and every stage needs a load"
    }
    if {[llength $loads] > 0} {
        if {[llength $loads] != $stages} {
            error "$command: loads holds [llength $loads] widths for $stages stages"
        }
        foreach load $loads {
            sugar::Number $command "load width" $load $rules(cap_mim_m3_1.wmin)
        }
        sugar::Number $command load_l $load_l $rules(cap_mim_m3_1.lmin)
    }
    if {$bucket ne ""} {
        if {[llength $bucket] != 3} {
            error "$command: bucket \"$bucket\" is not {w l fingers}"
        }
        lassign $bucket wb lb fb
        if {[llength $fb] != 1 && [llength $fb] != $stages} {
            error "$command: bucket fingers \"$fb\" is neither one count nor one for each of $stages stages"
        }
        foreach count $fb {
            if {[catch {sugar::Size $command nfet_01v8_lvt $wb $lb $count} message]} {
                error "$command: bucket [string range $message [string length "$command: "] end]"
            }
        }
        sugar::Net $command bucket_gate $bucket_gate
    } elseif {$bucket_gate ne ""} {
        error "$command: bucket_gate \"$bucket_gate\" is given without a bucket"
    }
    sugar::Number $command x $x
    sugar::Number $command y $y
    foreach net {taps supply ground reset_net} {
        sugar::Net $command $net [set $net]
    }

    lassign $nmos wn ln fn
    lassign $pmos wp lp fp
    lassign $reset wr lr
    set extension $rules(sd_extension)
    set cut $rules(licon.1)
    set half_m1 [expr {$cut / 2 + $rules(met1.5) + 0.04}]
    set nmos_length [expr {$fn * $ln + ($fn + 1) * $extension}]
    set pmos_length [expr {$fp * $lp + ($fp + 1) * $extension}]
    set reset_length [expr {$lr + 2 * $extension}]
    set device_length [expr {max($nmos_length, $pmos_length)}]
    set column_edge [expr {$rules(licon.5c) + $rules(licon.1) / 2}]
    set nodes [expr {$ring ? $stages : $stages + 1}]

    # Set the rows
    set reach [expr {$rules(licon.5a) + $rules(licon.1) + $rules(gate_bar_gap)}]
    set rail_top [expr {$y + 0.6}]
    set nmos_y [expr {$rail_top + $reach}]
    set middle [expr {$nmos_y + $wn + 0.8}]
    set pmos_y [expr {$nmos_y + $wn + 1.6}]
    set tap_y [expr {$pmos_y + $wp + $reach}]
    set well_top [expr {$tap_y + 0.6 + 0.2}]
    set core_top [expr {$well_top + 0.5}]
    set load_y [expr {$y + 0.5}]

    # Put the buckets above the well, their source bars an li space from the well tap
    if {$bucket ne ""} {
        lassign $bucket wb lb fb
        if {[llength $fb] == 1} {
            set fb [lrepeat $stages $fb]
        }
        set bucket_lengths [lmap count $fb {expr {$count * $lb + ($count + 1) * $extension}}]
        set bucket_length [tcl::mathfunc::max {*}$bucket_lengths]
        set bucket_y [expr {max($tap_y + 0.6 + $rules(li.3) + $reach, $well_top + $rules(difftap.9))}]
        set bucket_middle [expr {$bucket_y + $wb / 2.0}]
        set bar_low [expr {$bucket_y + $wb + $rules(gate_bar_gap)}]
        set bar_high [expr {$bar_low + $cut + 2 * $rules(licon.8a)}]
        set core_top [expr {$bar_high + 0.5}]
        set load_y $bucket_y
    }

    # Set the node tracks in metal 3, under the loads over the buckets or above the loads without them. An open
    # chain runs every node rightward on one track. A ring runs them on the middle one of three and its nodes
    # leftward on the outer two in turn, so that every node has about the same neighbours.
    # The tracks stand 1 um wider apart than the metal 3 rule, and over buckets the top one stands 1.3 um under
    # the well tap. Both even out the extracted wiring of the nodes, by about 0.5 fF each in cco_ring.
    set track_width 0.5
    set track_pitch [expr {$track_width + $rules(met3.2) + 1.0}]
    set tracks {}
    foreach offset [expr {$ring ? {1 0 2} : {0}}] {
        if {$bucket ne ""} {
            set track_top [expr {min($bucket_y - $rules(capm.11), $tap_y - 1.3)}]
            lappend tracks [expr {$track_top - $track_width / 2 - $offset * $track_pitch}]
        } else {
            lappend tracks [expr {$load_y + $load_l + $rules(capm.11) + $track_width / 2 + $offset * $track_pitch}]
        }
    }

    # Set the columns
    set reset_x [expr {$x + 1.6}]
    set reset_drain [expr {$reset_x + $reset_length - $column_edge}]
    set first_column [expr {$reset_x + $reset_length + 0.3}]

    # Keep the first column's bucket, which reaches left past its stage, off the left edge
    if {$bucket ne ""} {
        set first_column [expr {max($first_column, $x + 0.6 + [lindex $bucket_lengths 0] - 0.9 - $device_length)}]
    }
    set pitch [expr {0.9 + $device_length + 1.0}]
    if {[llength $loads] > 0} {
        set pitch [expr {max($pitch, [tcl::mathfunc::max {*}$loads] + $rules(capm.2a))}]
    }

    # Keep neighbouring buckets a diffusion space apart
    if {$bucket ne ""} {
        set pitch [expr {max($pitch, $bucket_length + 0.3)}]
    }

    # Join the bucket gates in poly along their bars before the contacts go in
    if {$bucket ne ""} {
        set bucket_left [expr {$first_column + 0.9 + $device_length - [lindex $bucket_lengths 0]}]
        set bucket_right [expr {$first_column + ($stages - 1) * $pitch + 0.9 + $device_length}]
        sugar::paint poly [expr {$bucket_left + $extension}] $bar_low [expr {$bucket_right - $extension}] $bar_high
    }

    # Draw the reset switch on node 0
    set switch [sugar::mos -type nfet_01v8_lvt -w $wr -l $lr -x $reset_x -y $nmos_y -gate_side top \
        -gate $reset_net -source $ground -drain ${taps}0 -body $ground]
    lassign [dict get $switch gate box] gate_left gate_low gate_right gate_high
    set reset_pin_x [expr {$reset_x - 0.2}]
    sugar::paint li [expr {$reset_pin_x - 0.165}] $gate_low $gate_right $gate_high
    set reset_pin [sugar::via -from li -to m1 -x $reset_pin_x -y [expr {($gate_low + $gate_high) / 2.0}]]
    lassign [dict get $switch drain box] p q r s
    sugar::paint m1 $p $q $r [expr {$middle + 0.165}]

    # Draw the stages, a ring's first half rightward on every other column and the rest leftward between them
    set drains {}
    set inputs {}
    set loads_drawn {}
    set buckets_drawn {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        set column $stage
        if {$ring} {
            set column [expr {$stage <= ($stages - 1) / 2 ? 2 * $stage : 2 * ($stages - 1 - $stage) + 1}]
        }
        set left [expr {$first_column + $column * $pitch}]
        set right_edge [expr {$left + 0.9 + $device_length}]
        set node ${taps}[expr {($stage + 1) % $nodes}]
        set n [sugar::mos -type nfet_01v8_lvt -w $wn -l $ln -fingers $fn \
            -x [expr {$right_edge - $nmos_length}] -y $nmos_y -gate_side top \
            -gate ${taps}$stage -source $ground -drain $node -body $ground]
        set p [sugar::mos -type pfet_01v8_lvt -w $wp -l $lp -fingers $fp \
            -x [expr {$right_edge - $pmos_length}] -y $pmos_y -gate_side bottom \
            -gate ${taps}$stage -source $supply -drain $node -body $supply]
        set drain [expr {$right_edge - $column_edge}]
        set input_x [expr {$left + 0.5}]
        lappend drains $drain
        lappend inputs $input_x

        # Join the gates
        lassign [dict get $n gate box] a b c d
        lassign [dict get $p gate box] e f g h
        sugar::paint li [expr {$input_x - 0.165}] $b [expr {max($c, $g)}] $h
        sugar::via -from li -to m1 -x $input_x -y $middle

        # Take node 0 in from the reset switch
        if {$stage == 0} {
            sugar::paint m1 [expr {$reset_drain - 0.165}] [expr {$middle - 0.165}] \
                [expr {$input_x + 0.165}] [expr {$middle + 0.165}]
        }

        # Join the drains and lift the output
        lassign [dict get $n drain box] a b c d
        lassign [dict get $p drain box] e f g h
        sugar::paint m1 [expr {$drain - 0.115}] $b [expr {$drain + 0.115}] $h
        sugar::via -from m1 -to m2 -x $drain -y $middle

        # Put a bucket on the output, its drain column under the stage's drain
        if {$bucket ne ""} {
            set load [sugar::mos -type nfet_01v8_lvt -w $wb -l $lb -fingers [lindex $fb $stage] \
                -x [expr {$right_edge - [lindex $bucket_lengths $stage]}] -y $bucket_y -gate_side top \
                -gate $bucket_gate -source $node -drain $node -body $ground]
            lappend buckets_drawn $load

            # Join the sources to the drain bar and take it up to the riser
            foreach source_x [dict get $load source x] {
                sugar::paint mcon [expr {$source_x - $cut / 2}] [expr {$bucket_middle - $cut / 2}] \
                    [expr {$source_x + $cut / 2}] [expr {$bucket_middle + $cut / 2}]
            }
            set columns [lsort -real [concat [dict get $load source x] [dict get $load drain x]]]
            sugar::paint m1 [expr {[lindex $columns 0] - $cut / 2 - $rules(met1.4)}] [expr {$bucket_middle - $half_m1}] \
                [expr {[lindex $columns end] + $cut / 2 + $rules(met1.4)}] [expr {$bucket_middle + $half_m1}]
            sugar::via -from m1 -to m2 -x $drain -y $bucket_middle
        }

        # Load the output
        if {[llength $loads] > 0} {
            lappend loads_drawn [sugar::mimcap -w [lindex $loads $stage] -l $load_l -x [expr {$left + 0.2}] \
                -y $load_y -top $node -bottom $ground]
        }
    }
    set last_right [expr {$first_column + ($stages - 1) * $pitch + 0.9 + $device_length}]

    # Draw the n-well and its tap to the supply
    set well_left [expr {$first_column + 0.9 + $device_length - $pmos_length - 0.2}]
    set well_right [expr {$last_right + 0.2}]
    sugar::paint nwell $well_left [expr {$pmos_y - 0.2}] $well_right $well_top
    set tap_box [list [expr {$well_left + 0.2}] $tap_y [expr {$well_right - 0.2}] [expr {$tap_y + 0.6}]]
    lassign $tap_box a b c d
    sugar::paint nsd $a $b $c $d
    sugar::paint nsc [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    sugar::paint li $a $b $c $d
    sugar::paint mcon [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    set supply_pin [sugar::pin -name $supply -layer m1 -box $tap_box]

    # Draw the ground rail
    set right [expr {$well_right + 0.5}]
    set ground_pin [sugar::pin -name $ground -layer m1 -box [list $x $y $right $rail_top]]
    sugar::paint li $x $y $right $rail_top

    # Tie the bottom plates to ground through a metal 3 strap on the left.
    # The strap stays in metal 3 so that a parent can run metal 2 across the left end, as cco_pair does for RST.
    set sheet_right $right
    if {[llength $loads] > 0} {
        set sheet_right [tcl::mathfunc::max {*}[lmap load $loads_drawn {lindex [dict get $load bottom box] 2}]]
        sugar::paint m3 [expr {$x + 0.2}] [expr {$load_y - $rules(capm.3)}] $sheet_right \
            [expr {$load_y + $load_l + $rules(capm.3)}]
        sugar::via -from m1 -to m3 -x [expr {$x + 0.5}] -y [expr {$y + 0.3}]
        sugar::paint m3 [expr {$x + 0.25}] [expr {$y + 0.3}] [expr {$x + 0.75}] $load_y
    }

    # Join the bucket gate pads on a metal 1 bus over the poly
    set bucket_pin ""
    if {$bucket ne ""} {
        foreach load $buckets_drawn {
            lassign [dict get $load gate box] a b c d
            sugar::via -from li -to m1 -x [expr {($a + $c) / 2.0}] -y [expr {($b + $d) / 2.0}]
        }
        set bus [list [expr {$bucket_left + $extension}] $bar_low [expr {$bucket_right - $extension}] $bar_high]
        set bucket_pin [sugar::pin -name $bucket_gate -layer m1 -box $bus]
    }

    # Run every node on its track from its driver's drain to its receiver's input
    set tap_pins {}
    set taken {}
    set half_track [expr {$track_width / 2}]
    set leftward_first [expr {($stages + 1) / 2}]
    for {set node 0} {$node < $nodes} {incr node} {

        # Bring the input of an open chain up beside the reset switch
        if {!$ring && $node == 0} {
            set track [lindex $tracks 0]
            sugar::via -from m1 -to m2 -x $reset_drain -y $middle
            sugar::paint m2 [expr {$reset_drain - 0.2}] [expr {min($middle, $track)}] \
                [expr {$reset_drain + 0.2}] [expr {max($middle, $track)}]
            sugar::via -from m2 -to m3 -x $reset_drain -y $track
            set box [list [expr {$reset_drain - $half_track}] [expr {$track - $half_track}] \
                [expr {$reset_drain + $half_track}] [expr {$track + $half_track}]]
            dict set tap_pins 0 [sugar::pin -name ${taps}0 -layer m3 -box $box]
            dict lappend taken 0 $box
            continue
        }
        set driver [expr {($node + $stages - 1) % $stages}]
        set drain [lindex $drains $driver]
        set ends [list $drain]
        set track_index 0
        if {$node < $stages} {
            set input_x [lindex $inputs $node]
            lappend ends $input_x
            if {$input_x < $drain} {
                set track_index [expr {1 + (($node == 0 ? $stages : $node) - $leftward_first) % 2}]
            }
        }
        set track [lindex $tracks $track_index]

        # Lift the drain past its track and its bucket
        set top [expr {max($middle, $track)}]
        if {$bucket ne ""} {
            set top [expr {max($top, $bucket_middle)}]
        }
        sugar::paint m2 [expr {$drain - 0.2}] [expr {min($middle, $track)}] [expr {$drain + 0.2}] $top

        # Drop to the receiver's input
        if {[llength $ends] > 1} {
            sugar::via -from m1 -to m2 -x $input_x -y $middle
            sugar::paint m2 [expr {$input_x - 0.2}] [expr {min($middle, $track)}] \
                [expr {$input_x + 0.2}] [expr {max($middle, $track)}]
            sugar::via -from m2 -to m3 -x $input_x -y $track
        }

        # Strap the load's top plate from over the drain
        if {[llength $loads] > 0} {
            sugar::via -from m2 -to m4 -x $drain -y $track
            set plate [dict get [lindex $loads_drawn $driver] top box]
            lassign $plate a b c d
            set plate_y [expr {($b + $d) / 2.0}]
            sugar::paint m4 [expr {$drain - 0.25}] [expr {min($track, $plate_y)}] \
                [expr {$drain + 0.25}] [expr {max($track, $plate_y)}]
            sugar::paint m4 [expr {($a + $c) / 2.0}] [expr {$plate_y - 0.25}] $drain [expr {$plate_y + 0.25}]
        } else {
            sugar::via -from m2 -to m3 -x $drain -y $track
        }
        set box [list [expr {[tcl::mathfunc::min {*}$ends] - $half_track}] [expr {$track - $half_track}] \
            [expr {[tcl::mathfunc::max {*}$ends] + $half_track}] [expr {$track + $half_track}]]
        dict set tap_pins $node [sugar::pin -name ${taps}$node -layer m3 -box $box]
        dict lappend taken $track_index $box
    }

    # Refuse tracks whose nodes come too close, which a change of the column plan could cause
    dict for {track_index boxes} $taken {
        set boxes [lsort -real -index 0 $boxes]
        for {set index 1} {$index < [llength $boxes]} {incr index} {
            if {[lindex $boxes $index 0] - [lindex $boxes $index-1 2] < $rules(met3.2) - 1e-9} {
                error "$command: nodes on track $track_index come closer than the metal 3 space"
            }
        }
    }

    set reset_pin_box [dict get $reset_pin m1]
    set reset_pin [sugar::pin -name $reset_net -layer m1 -box $reset_pin_box]
    set core [list $x $rail_top $right $core_top]
    set track_low [expr {[tcl::mathfunc::min {*}$tracks] - $half_track}]
    set track_high [expr {[tcl::mathfunc::max {*}$tracks] + $half_track}]
    set bbox [sugar::span [list $x $y $right $core_top] [list $x $track_low $sheet_right $track_high]]
    return [dict create stages $stages ring $ring pitch $pitch core $core bbox $bbox \
        taps $tap_pins supply $supply_pin ground $ground_pin reset $reset_pin bucket_gate $bucket_pin \
        loads $loads_drawn buckets $buckets_drawn drains $drains tracks $tracks]
}
