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
        if {[catch {sugar::Size $command nfet_01v8_lvt {*}$bucket} message]} {
            error "$command: bucket [string range $message [string length "$command: "] end]"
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
    set nmos_length [expr {$fn * $ln + ($fn + 1) * $extension}]
    set pmos_length [expr {$fp * $lp + ($fp + 1) * $extension}]
    set reset_length [expr {$lr + 2 * $extension}]
    set device_length [expr {max($nmos_length, $pmos_length)}]
    set column_edge [expr {$rules(licon.5c) + $rules(licon.1) / 2}]
    set nodes [expr {$ring ? $stages : $stages + 1}]
    set cut $rules(licon.1)
    set half_m1 [expr {$cut / 2 + $rules(met1.5) + 0.04}]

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
        set bucket_length [expr {$fb * $lb + ($fb + 1) * $extension}]
        set bucket_y [expr {max($tap_y + 0.6 + $rules(li.3) + $reach, $well_top + $rules(difftap.9))}]
        set bucket_middle [expr {$bucket_y + $wb / 2.0}]
        set bar_low [expr {$bucket_y + $wb + $rules(gate_bar_gap)}]
        set bar_high [expr {$bar_low + $cut + 2 * $rules(licon.8a)}]
        set core_top [expr {$bar_high + 0.5}]
        set load_y $bucket_y
    }
    if {[llength $loads] > 0} {
        set island_y [expr {$load_y + $load_l + $rules(capm.11)}]
    } else {
        set island_y [expr {$bucket_middle + 0.3}]
    }
    set wrap_y [expr {$island_y + 0.5 + $rules(met3.2)}]

    # Set the columns
    set reset_x [expr {$x + 1.6}]
    set reset_drain [expr {$reset_x + $reset_length - $column_edge}]
    set first_column [expr {$reset_x + $reset_length + 0.3}]

    # Keep the first bucket, which reaches left past its stage, off the left edge
    if {$bucket ne ""} {
        set first_column [expr {max($first_column, $x + 0.6 + $bucket_length - 0.9 - $device_length)}]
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
        set bucket_left [expr {$first_column + 0.9 + $device_length - $bucket_length}]
        set bucket_right [expr {$bucket_left + ($stages - 1) * $pitch + $bucket_length}]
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
    sugar::via -from m1 -to m2 -x $reset_drain -y $middle

    # Draw the stages
    set drains {}
    set islands {}
    set strap_x {}
    set loads_drawn {}
    set buckets_drawn {}
    set previous_drain $reset_drain
    for {set stage 0} {$stage < $stages} {incr stage} {
        set left [expr {$first_column + $stage * $pitch}]
        set right_edge [expr {$left + 0.9 + $device_length}]
        set n [sugar::mos -type nfet_01v8_lvt -w $wn -l $ln -fingers $fn \
            -x [expr {$right_edge - $nmos_length}] -y $nmos_y -gate_side top \
            -gate ${taps}$stage -source $ground -drain ${taps}[expr {($stage + 1) % $nodes}] -body $ground]
        set p [sugar::mos -type pfet_01v8_lvt -w $wp -l $lp -fingers $fp \
            -x [expr {$right_edge - $pmos_length}] -y $pmos_y -gate_side bottom \
            -gate ${taps}$stage -source $supply -drain ${taps}[expr {($stage + 1) % $nodes}] -body $supply]
        set drain [expr {$right_edge - $column_edge}]
        lappend drains $drain

        # Join the gates and take the node in from the stage before
        set input_x [expr {$left + 0.5}]
        lassign [dict get $n gate box] a b c d
        lassign [dict get $p gate box] e f g h
        sugar::paint li [expr {$input_x - 0.165}] $b [expr {max($c, $g)}] $h
        sugar::via -from li -to m1 -x $input_x -y $middle
        sugar::paint m1 [expr {$previous_drain - 0.165}] [expr {$middle - 0.165}] \
            [expr {$input_x + 0.165}] [expr {$middle + 0.165}]

        # Join the drains and lift the output
        lassign [dict get $n drain box] a b c d
        lassign [dict get $p drain box] e f g h
        sugar::paint m1 [expr {$drain - 0.115}] $b [expr {$drain + 0.115}] $h
        sugar::via -from m1 -to m2 -x $drain -y $middle
        set previous_drain $drain
        set node ${taps}[expr {($stage + 1) % $nodes}]

        # Put a bucket on the output, its drain column under the stage's drain
        if {$bucket ne ""} {
            set load [sugar::mos -type nfet_01v8_lvt -w $wb -l $lb -fingers $fb \
                -x [expr {$right_edge - $bucket_length}] -y $bucket_y -gate_side top \
                -gate $bucket_gate -source $node -drain $node -body $ground]
            lappend buckets_drawn $load

            # Join the sources to the drain bar and take it up to the riser
            foreach column [dict get $load source x] {
                sugar::paint mcon [expr {$column - $cut / 2}] [expr {$bucket_middle - $cut / 2}] \
                    [expr {$column + $cut / 2}] [expr {$bucket_middle + $cut / 2}]
            }
            set columns [lsort -real [concat [dict get $load source x] [dict get $load drain x]]]
            sugar::paint m1 [expr {[lindex $columns 0] - $cut / 2 - $rules(met1.4)}] [expr {$bucket_middle - $half_m1}] \
                [expr {[lindex $columns end] + $cut / 2 + $rules(met1.4)}] [expr {$bucket_middle + $half_m1}]
            sugar::via -from m1 -to m2 -x $drain -y $bucket_middle
        }
        if {[llength $loads] == 0} {
            continue
        }

        # Load the output
        set load_w [lindex $loads $stage]
        set load [sugar::mimcap -w $load_w -l $load_l -x [expr {$left + 0.2}] -y $load_y \
            -top $node -bottom $ground]
        lappend loads_drawn $load
        lassign [dict get $load capacitor] a b c d

        # Keep the strap on the plate and its via clear of the riser's
        set strap ""
        foreach offset {-0.8 0.8} {
            set candidate [expr {min(max($drain + $offset, $a + 0.25), $c - 0.25)}]
            if {$strap eq "" && abs($candidate - $drain) >= 0.55} {
                set strap $candidate
            }
        }
        if {$strap eq ""} {
            error "$command: load width $load_w leaves no room for its strap beside the drain riser"
        }
        lappend strap_x $strap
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
        set sheet_right [expr {[lindex [dict get [lindex $loads_drawn end] bottom box] 2]}]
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

    # Bring every node up to an island above the loads
    set tap_pins {}
    set island_high [expr {$island_y + 0.5}]
    for {set stage 0} {$stage < $stages} {incr stage} {
        set drain [lindex $drains $stage]
        sugar::paint m2 [expr {$drain - 0.2}] $middle [expr {$drain + 0.2}] [expr {$island_y + 0.25}]
        sugar::via -from m2 -to m3 -x $drain -y [expr {$island_y + 0.25}]
        set strap $drain
        if {[llength $loads] > 0} {
            set strap [lindex $strap_x $stage]
            sugar::via -from m3 -to m4 -x $strap -y [expr {$island_y + 0.25}]
            lassign [dict get [lindex $loads_drawn $stage] top box] a b c d
            sugar::paint m4 [expr {$strap - 0.25}] [expr {$d - 0.3}] [expr {$strap + 0.25}] $island_high
        }
        set island [list [expr {min($drain, $strap) - 0.25}] $island_y [expr {max($drain, $strap) + 0.25}] $island_high]
        set node [expr {($stage + 1) % $nodes}]
        if {$node == 0} {
            sugar::paint m3 {*}$island
        } else {
            dict set tap_pins $node [sugar::pin -name ${taps}$node -layer m3 -box $island]
        }
    }

    # Bring node 0 up beside the reset switch, and close the ring over the islands
    sugar::paint m2 [expr {$reset_drain - 0.2}] $middle [expr {$reset_drain + 0.2}] [expr {$island_y + 0.25}]
    sugar::via -from m2 -to m3 -x $reset_drain -y [expr {$island_y + 0.25}]
    set first_island [list [expr {$reset_drain - 0.25}] $island_y [expr {$reset_drain + 0.25}] $island_high]
    dict set tap_pins 0 [sugar::pin -name ${taps}0 -layer m3 -box $first_island]
    if {$ring} {
        set last_drain [lindex $drains end]
        set last_strap [expr {[llength $loads] > 0 ? [lindex $strap_x end] : $last_drain}]
        set last_right_island [expr {max($last_drain, $last_strap) + 0.25}]
        sugar::paint m3 [expr {$reset_drain - 0.25}] $island_y [expr {$reset_drain + 0.25}] [expr {$wrap_y + 0.5}]
        sugar::paint m3 [expr {min($last_drain, $last_strap) - 0.25}] $island_y $last_right_island [expr {$wrap_y + 0.5}]
        sugar::paint m3 [expr {$reset_drain - 0.25}] $wrap_y $last_right_island [expr {$wrap_y + 0.5}]
    }

    set reset_pin_box [dict get $reset_pin m1]
    set reset_pin [sugar::pin -name $reset_net -layer m1 -box $reset_pin_box]
    set core [list $x $rail_top $right $core_top]
    set bbox [sugar::span [list $x $y $right [expr {$wrap_y + 0.5}]] [list $x $y $sheet_right $island_high] $core]
    return [dict create stages $stages ring $ring pitch $pitch core $core bbox $bbox \
        taps $tap_pins supply $supply_pin ground $ground_pin reset $reset_pin bucket_gate $bucket_pin \
        loads $loads_drawn buckets $buckets_drawn drains $drains]
}
