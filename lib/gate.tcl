# Static gates

namespace eval sugar {

    # Columns of each kind from left to right, each as its gate and the outer and middle net of its NMOS and
    # PMOS. The outer net lies on the source bar beside the rail and the middle net on the metal 1 drain bar.
    # Inputs are a and b, the output y, the rails ground and supply, and any other name a node inside.
    # A series node runs on the outer bars of two neighbours, so each stack is drawn as two columns side by side.
    variable gates {
        inverter {inputs {a} columns {
            {a {ground y} {supply y}}
        }}
        nand2 {inputs {a b} columns {
            {a {n y} {supply y}}
            {b {n ground} {supply y}}
        }}
        nor2 {inputs {a b} columns {
            {a {ground y} {p y}}
            {b {ground y} {p supply}}
        }}
        xor2 {inputs {a b} columns {
            {a {ground a_bar} {supply a_bar}}
            {a {n ground} {p supply}}
            {b {n y} {p supply}}
            {a_bar {m y} {p y}}
            {b_bar {m ground} {p y}}
            {b {ground b_bar} {supply b_bar}}
        }}
    }
}

# Check a gate's kind and devices, and give the sizes that its drawing follows
proc sugar::GateShape {command kind nmos pmos} {
    variable rules
    variable pads
    variable gates
    if {![dict exists $gates $kind]} {
        error "$command: kind \"$kind\" is not one of [dict keys $gates]"
    }
    foreach {name type} {nmos nfet_01v8_lvt pmos pfet_01v8_lvt} {
        set device [set $name]
        if {[catch {llength $device} count] || $count != 3} {
            error "$command: $name \"$device\" is not {w l fingers}"
        }
        if {[catch {sugar::Size $command $type {*}$device} message]} {
            error "$command: $name [string range $message [string length "$command: "] end]"
        }
    }
    lassign $nmos wn ln fn
    lassign $pmos wp lp fp
    set extension $rules(sd_extension)
    set cut $rules(licon.1)
    set nmos_length [expr {$fn * $ln + ($fn + 1) * $extension}]
    set pmos_length [expr {$fp * $lp + ($fp + 1) * $extension}]

    # Stand each column's lane a diffusion space and a little more right of the column before
    set lane_gap 0.35
    set pitch [expr {$lane_gap + max($nmos_length, $pmos_length)}]
    set columns [llength [dict get $gates $kind columns]]

    # Put each outer bar an li space from its rail, and two tracks at the gate pads' centres in the channel
    set rail 0.48
    set reach [expr {$rules(licon.5a) + $cut + $rules(gate_bar_gap)}]
    set pad_centre [expr {$rules(gate_bar_gap) + $cut / 2 + $rules(licon.8a)}]
    set channel [expr {2 * $pad_centre + [dict get $pads m2] + $rules(met2.2)}]
    set beside [expr {$rules(li.3) + $reach}]
    set natural [expr {2 * $rail + 2 * $beside + $wn + $wp + $channel + $rules(difftap.10)}]
    return [dict create nmos_length $nmos_length pmos_length $pmos_length lane_gap $lane_gap pitch $pitch \
        rail $rail beside $beside pad_centre $pad_centre channel $channel \
        width [sugar::Grid [expr {$columns * $pitch + $rules(difftap.8)}]] natural [sugar::Grid $natural]]
}

# Give the width and the smallest height of a gate, in um
proc sugar::gate_extent {args} {
    set command sugar::gate_extent
    set options [sugar::Options $command {kind "" nmos "" pmos ""} $args]
    dict with options {}
    set shape [sugar::GateShape $command $kind $nmos $pmos]
    return [list [dict get $shape width] [dict get $shape natural]]
}

proc sugar::gate {args} {
    variable rules
    variable pads
    variable gates
    set command sugar::gate
    set defaults {kind "" nmos "" pmos "" inputs "" output "" supply "" ground "" x 0 y 0 height ""}
    set options [sugar::Options $command $defaults $args]
    dict with options {}

    # Check everything before drawing
    set shape [sugar::GateShape $command $kind $nmos $pmos]
    set names [dict get $gates $kind inputs]
    if {[catch {llength $inputs} count] || $count != [llength $names]} {
        error "$command: inputs \"$inputs\" is not [llength $names] net names, one for each input of $kind"
    }
    foreach net $inputs name $names {
        sugar::Net $command "input $name" $net
    }
    foreach net {output supply ground} {
        sugar::Net $command $net [set $net]
    }
    set given [concat $inputs [list $output $supply $ground]]
    foreach net $given {
        if {[llength [lsearch -all -exact $given $net]] > 1} {
            error "$command: net \"$net\" is given to two terminals, which would join them"
        }
    }
    sugar::Number $command x $x
    sugar::Number $command y $y

    lassign $nmos wn ln fn
    lassign $pmos wp lp fp
    dict with shape {}
    set cut $rules(licon.1)
    set column_edge [expr {$rules(licon.5c) + $cut / 2}]
    set half_column [expr {$cut / 2 + $rules(met1.4)}]
    if {$height ne ""} {
        sugar::Number $command height $height $natural
        set channel [expr {$channel + $height - $natural}]
    }

    # Set the rows from the bottom
    set nmos_y [expr {$y + $rail + $beside}]
    set pmos_y [expr {$nmos_y + $wn + $channel}]
    set supply_y [expr {$pmos_y + $wp + $beside}]
    set top [expr {$supply_y + $rail + $rules(difftap.10)}]
    set tracks [list [expr {$nmos_y + $wn + $pad_centre}] [expr {$pmos_y - $pad_centre}]]
    set middle [expr {([lindex $tracks 0] + [lindex $tracks 1]) / 2.0}]

    # Name every net of the gate
    set nets [dict create y $output supply $supply ground $ground]
    foreach net $inputs name $names {
        dict set nets $name $net
    }
    set columns [dict get $gates $kind columns]
    foreach column $columns {
        foreach name [concat {*}[lrange $column 1 2]] {
            if {![dict exists $nets $name]} {
                dict set nets $name ${output}_$name
            }
        }
    }

    # Set the columns, each an input lane with its devices right of it, and list where each net is reached
    set left $x
    set plan {}
    set reached [dict create]
    foreach column $columns {
        lassign $column gate lower upper
        set lane [expr {$left + $lane_gap}]
        set right [expr {$left + $pitch}]
        set drain_x [expr {$right - $column_edge}]
        dict lappend reached $gate $lane
        set joined ""
        if {[lindex $lower 1] eq [lindex $upper 1] && [lindex $lower 1] ni {ground supply}} {
            set joined [lindex $lower 1]
            dict lappend reached $joined $drain_x
        }
        lappend plan [dict create gate $gate lower $lower upper $upper lane $lane right $right \
            drain_x $drain_x joined $joined]
        set left $right
    }
    set edge [sugar::Grid [expr {$x + $width}]]

    # Give a track to every net reached in more than one place, on the lower track while it is free
    set clearance [expr {[dict get $pads m2] + $rules(met2.2)}]
    set ends {-Inf -Inf}
    set track_of [dict create]
    set spans {}
    dict for {name places} $reached {
        if {[llength $places] > 1} {
            lappend spans [list $name [tcl::mathfunc::min {*}$places] [tcl::mathfunc::max {*}$places]]
        }
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span name low high
        set index [expr {$low - [lindex $ends 0] >= $clearance - 1e-9 ? 0 : 1}]
        dict set track_of $name $index
        lset ends $index $high
    }

    # Draw the rails, the supply tap inset so that the well encloses it
    set inset [expr {($rail - $cut) / 2}]
    set ground_box [list $x $y $edge [expr {$y + $rail}]]
    set supply_box [list $x $supply_y $edge [expr {$supply_y + $rail}]]
    sugar::paint psd {*}$ground_box
    sugar::paint psc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$edge - $inset}] [expr {$y + $rail - $inset}]
    set well_margin $rules(difftap.10)
    sugar::paint nsd [expr {$x + $well_margin}] $supply_y [expr {$edge - $well_margin}] [expr {$supply_y + $rail}]
    sugar::paint nsc [expr {$x + $well_margin + $inset}] [expr {$supply_y + $inset}] \
        [expr {$edge - $well_margin - $inset}] [expr {$supply_y + $rail - $inset}]
    foreach box [list $ground_box $supply_box] {
        lassign $box a b c d
        sugar::paint li {*}$box
        sugar::paint mcon [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        sugar::paint m1 {*}$box
    }

    # Draw each column's pair and join its gates in li out to the lane
    set devices {}
    set lanes [dict create]
    foreach column $plan {
        dict with column {}
        set n [sugar::mos -type nfet_01v8_lvt -w $wn -l $ln -fingers $fn -x [expr {$right - $nmos_length}] \
            -y $nmos_y -gate_side top -gate [dict get $nets $gate] -source [dict get $nets [lindex $lower 0]] \
            -drain [dict get $nets [lindex $lower 1]] -body $ground]
        set p [sugar::mos -type pfet_01v8_lvt -w $wp -l $lp -fingers $fp -x [expr {$right - $pmos_length}] \
            -y $pmos_y -gate_side bottom -gate [dict get $nets $gate] -source [dict get $nets [lindex $upper 0]] \
            -drain [dict get $nets [lindex $upper 1]] -body $supply]
        lappend devices [dict create gate $gate nmos $n pmos $p]
        lassign [dict get $n gate box] a b c d
        lassign [dict get $p gate box] e f g h
        set half_pad [expr {[dict get $pads li] / 2}]
        set lane_box [sugar::paint li [expr {$lane - $half_pad}] $b [expr {max($c, $g)}] $h]

        # Drop the lane to its track, or to the middle of the channel
        if {[dict exists $track_of $gate]} {
            set stack [sugar::via -from li -to m2 -x $lane -y [lindex $tracks [dict get $track_of $gate]]]
        } else {
            set stack [sugar::via -from li -to m1 -x $lane -y $middle]
        }
        if {![dict exists $lanes $gate]} {
            dict set lanes $gate [dict create box [dict get $stack m1] lane $lane_box]
        }

        # Join the drains of both rows across the channel
        if {$joined ne ""} {
            set low [lindex [dict get $n drain box] 1]
            set high [lindex [dict get $p drain box] 3]
            set vertical [sugar::paint m1 [expr {$drain_x - $half_column}] $low [expr {$drain_x + $half_column}] $high]
            dict set lanes $joined [dict create box $vertical]
            if {[dict exists $track_of $joined]} {
                sugar::via -from m1 -to m2 -x $drain_x -y [lindex $tracks [dict get $track_of $joined]]
            }
        }
    }

    # Run the tracks
    set half_track [expr {[dict get $pads m2] / 2}]
    set track_boxes [dict create]
    foreach span $spans {
        lassign $span name low high
        set track_y [lindex $tracks [dict get $track_of $name]]
        dict set track_boxes [dict get $nets $name] [sugar::paint m2 [expr {$low - $half_track}] \
            [expr {$track_y - $half_track}] [expr {$high + $half_track}] [expr {$track_y + $half_track}]]
    }

    # Join each row's outer bars to its rail, or to the neighbour that shares their node, in li
    foreach row {nmos pmos} side {lower upper} rail_name {ground supply} rail_box [list $ground_box $supply_box] {
        set previous ""
        foreach column $plan device $devices {
            lassign [dict get $column $side] outer inner
            lassign [dict get $device $row source box] a b c d
            if {$outer eq $rail_name} {
                if {$row eq "nmos"} {
                    sugar::paint li $a [lindex $rail_box 1] $c $d
                } else {
                    sugar::paint li $a $b $c [lindex $rail_box 3]
                }
            } elseif {$previous ne "" && [lindex $previous 0] eq $outer} {
                sugar::paint li [lindex $previous 1] $b $c $d
            }
            set previous [list $outer $a]
        }
    }

    # Tie a drain bar on a rail to it, and join neighbouring drain bars of one net, in metal 1
    foreach row {nmos pmos} side {lower upper} rail_name {ground supply} rail_box [list $ground_box $supply_box] {
        set previous ""
        foreach column $plan device $devices {
            set inner [lindex [dict get $column $side] 1]
            set drain_x [dict get $column drain_x]
            lassign [dict get $device $row drain box] a b c d
            if {$inner eq $rail_name} {
                set centre [expr {([lindex $rail_box 1] + [lindex $rail_box 3]) / 2.0}]
                sugar::paint m1 [expr {$drain_x - $half_column}] [expr {min($b, $centre)}] \
                    [expr {$drain_x + $half_column}] [expr {max($d, $centre)}]
            } elseif {$previous ne "" && [lindex $previous 0] eq $inner} {
                sugar::paint m1 [lindex $previous 1] $b $a $d
            }
            set previous [list $inner $c]
        }
    }

    # Cover the PMOS and the supply tap with one well
    set well_bottom [tcl::mathfunc::min {*}[lmap device $devices {lindex [dict get $device pmos body well] 1}]]
    set well [sugar::paint nwell $x $well_bottom $edge $top]

    set input_terminals {}
    foreach net $inputs name $names {
        set lane [dict get $lanes $name]
        lappend input_terminals [dict create net $net layer m1 box [dict get $lane box] lane [dict get $lane lane]]
    }
    return [dict create kind $kind nmos $nmos pmos $pmos \
        inputs $input_terminals \
        output [dict create net $output layer m1 box [dict get $lanes y box]] \
        supply [dict create net $supply layer m1 box $supply_box] \
        ground [dict create net $ground layer m1 box $ground_box] \
        tracks $track_boxes devices $devices well $well \
        height [sugar::Grid [expr {$top - $y}]] width [sugar::Grid [expr {$edge - $x}]] \
        bbox [lmap value [list $x $y $edge $top] {sugar::Grid $value}]]
}
