# Common-source pair

proc sugar::ccpair {args} {
    variable rules
    variable pads
    set command sugar::ccpair
    set defaults {type "" w "" l "" fingers 1 style abba gate_a "" gate_b "" drain_a "" drain_b ""
        source "" body "" x 0 y 0}
    set options [sugar::Options $command $defaults $args]
    dict with options {}

    # Check everything before drawing
    set layers [sugar::Device $command $type]
    sugar::Size $command $type $w $l $fingers
    if {$style ni {abba cross}} {
        error "$command: style \"$style\" is not abba or cross"
    }
    foreach net {gate_a gate_b drain_a drain_b source body} {
        sugar::Net $command $net [set $net]
    }
    foreach terminal {gate drain} {
        if {[set ${terminal}_a] eq [set ${terminal}_b]} {
            set net [set ${terminal}_a]
            error "$command: ${terminal}_a and ${terminal}_b are both \"$net\", which would join A and B"
        }
    }
    sugar::Number $command x $x
    sugar::Number $command y $y

    # Reaches of a unit beyond its diffusion, as sugar::mos draws it
    set extension $rules(sd_extension)
    set length [expr {$fingers * $l + ($fingers + 1) * $extension}]
    set gate_reach [expr {$rules(gate_bar_gap) + $rules(licon.1) + 2 * $rules(licon.8a)}]
    set source_reach [expr {$rules(licon.5a) + $rules(licon.1) + $rules(gate_bar_gap)}]
    set sheet_start [expr {$rules(li.5) - $rules(licon.5a) + $rules(li.3)}]

    # Wiring sizes
    set gap $rules(difftap.3)
    set rail [dict get $pads m2]
    set rail_pitch [expr {$rail + $rules(met2.2)}]
    set pad [dict get $pads m1]
    set clearance [expr {$rail / 2 + 0.1}]
    set join_pitch 0.5
    set edge 0.3

    # Make risers as wide as their via pads, since a narrower riser leaves a notch at each pad that Magic flags
    set riser $pad

    # Stack the rails and rows from the bottom of the box
    set level [expr {$edge + $rail / 2}]
    if {$style eq "abba"} {
        set gate_a_rails [list $level]
        set gate_b_rails [list [expr {$level + $rail_pitch}]]
        set row_y [expr {$level + $rail_pitch + $clearance + $gate_reach}]
        set drain_level [expr {$row_y + $w + $source_reach + $clearance}]
        set drain_b_rails [list $drain_level]
        set drain_a_rails [list [expr {$drain_level + $rail_pitch}]]
        set source_level [expr {$drain_level + 2 * $rail_pitch}]
        set top [expr {$source_level + $rail / 2 + $edge}]
        set rows [list [dict create y $row_y side bottom devices {a b b a} \
            gate [dict create a [lindex $gate_a_rails 0] b [lindex $gate_b_rails 0]] \
            drain [dict create a [lindex $drain_a_rails 0] b [lindex $drain_b_rails 0]]]]
        set sheet_low [expr {$row_y + $w + $sheet_start}]
        set sheet_high [expr {$source_level + $pad / 2}]
        set side [expr {$gap / 2 + $pad / 2 + $edge}]
    } else {
        # Face the lower row's gates down and the upper row's up, so that both rows share the middle channel.
        # Order its rails A, B, source, A, B, so that each drain join crosses one rail of the other drain.
        set gate_a_rails [list $level]
        set gate_b_rails [list [expr {$level + $rail_pitch}]]
        set low_y [expr {$level + $rail_pitch + $clearance + $gate_reach}]
        set middle [expr {$low_y + $w + $source_reach + $clearance}]
        lappend drain_a_rails $middle
        lappend drain_b_rails [expr {$middle + $rail_pitch}]
        set source_level [expr {$middle + 2 * $rail_pitch}]
        lappend drain_a_rails [expr {$middle + 3 * $rail_pitch}]
        lappend drain_b_rails [expr {$middle + 4 * $rail_pitch}]
        set high_y [expr {$middle + 4 * $rail_pitch + $clearance + $source_reach}]
        set upper [expr {$high_y + $w + $gate_reach + $clearance}]
        lappend gate_a_rails $upper
        lappend gate_b_rails [expr {$upper + $rail_pitch}]
        set top [expr {$upper + $rail_pitch + $rail / 2 + $edge}]
        set rows {}
        foreach row_y [list $low_y $high_y] row_side {bottom top} devices {{b a} {a b}} index {0 1} {
            lappend rows [dict create y $row_y side $row_side devices $devices \
                gate [dict create a [lindex $gate_a_rails $index] b [lindex $gate_b_rails $index]] \
                drain [dict create a [lindex $drain_a_rails $index] b [lindex $drain_b_rails $index]]]
        }
        set sheet_low [expr {$low_y + $w + $sheet_start}]
        set sheet_high [expr {$high_y - $sheet_start}]
        set side [expr {2 * $join_pitch + $pad / 2 + $edge}]
    }

    # Set the columns
    set columns [llength [dict get [lindex $rows 0] devices]]
    set unit_pitch [expr {$length + $gap}]
    set units_left $side
    set units_right [expr {$side + $columns * $length + ($columns - 1) * $gap}]
    set width [expr {$units_right + $side}]
    set source_x {}
    for {set column 1} {$column < $columns} {incr column} {
        lappend source_x [expr {$side + $column * $unit_pitch - $gap / 2}]
    }
    if {$style eq "abba"} {
        set source_x [list [expr {$units_left - $gap / 2}] {*}$source_x [expr {$units_right + $gap / 2}]]
    }

    # Draw the units
    set centres [dict create a {} b {}]
    set units {}
    foreach row $rows {
        set row_y [dict get $row y]
        set column 0
        foreach device [dict get $row devices] {
            set unit_x [expr {$side + $column * $unit_pitch}]
            set unit [sugar::mos -type $type -w $w -l $l -fingers $fingers \
                -x [expr {$x + $unit_x}] -y [expr {$y + $row_y}] -gate_side [dict get $row side] \
                -gate [set gate_$device] -source $source -drain [set drain_$device] -body $body]
            dict lappend centres $device [list [sugar::Grid [expr {$x + $unit_x + $length / 2.0}]] \
                [sugar::Grid [expr {$y + $row_y + $w / 2.0}]]]
            lappend units [list $device $row $unit]
            incr column
        }
    }

    # Run every riser across both rails of its row and contact its own, so that A and B cross alike
    foreach entry $units {
        lassign $entry device row unit
        set centre [expr {$y + [dict get $row y] + $w / 2.0}]
        lassign [dict get $unit gate box] a b c d
        set gate_x [expr {($a + $c) / 2.0}]
        set gate_y [expr {($b + $d) / 2.0}]
        set drain_x [lindex [dict get $unit drain x] end]
        sugar::via -from li -to m1 -x $gate_x -y $gate_y
        foreach terminal {gate drain} from [list $gate_y $centre] at [list $gate_x $drain_x] {
            set far ""
            foreach level [dict values [dict get $row $terminal]] {
                set level [expr {$y + $level}]
                if {$far eq "" || abs($level - $centre) > abs($far - $centre)} {
                    set far $level
                }
            }
            set reach [expr {$far > $centre ? $far + $pad / 2 : $far - $pad / 2}]
            sugar::paint m1 [expr {$at - $riser / 2}] $from [expr {$at + $riser / 2}] $reach
            sugar::via -from m1 -to m2 -x $at -y [expr {$y + [dict get $row $terminal $device]}]
        }
    }

    # Draw the rails across the whole box
    set straps [dict create]
    foreach name {gate_a gate_b drain_a drain_b} {
        foreach level [set ${name}_rails] {
            dict lappend straps $name [sugar::paint m2 $x [expr {$y + $level - $rail / 2}] \
                [expr {$x + $width}] [expr {$y + $level + $rail / 2}]]
        }
    }
    dict set straps source [list [sugar::paint m2 $x [expr {$y + $source_level - $rail / 2}] \
        [expr {$x + $width}] [expr {$y + $source_level + $rail / 2}]]]

    # Join the two rails of each net outside the rows, A on the left and B on the right
    if {$style eq "cross"} {
        foreach name {drain_a gate_a drain_b gate_b} at [list \
            [expr {$units_left - $join_pitch}] [expr {$units_left - 2 * $join_pitch}] \
            [expr {$units_right + $join_pitch}] [expr {$units_right + 2 * $join_pitch}]] {
            lassign [set ${name}_rails] low high
            set join_x [expr {$x + $at}]
            sugar::paint m1 [expr {$join_x - $riser / 2}] [expr {$y + $low}] \
                [expr {$join_x + $riser / 2}] [expr {$y + $high}]
            sugar::via -from m1 -to m2 -x $join_x -y [expr {$y + $low}]
            sugar::via -from m1 -to m2 -x $join_x -y [expr {$y + $high}]
        }
    }

    # Join the sources in one li sheet and lift it to its rail between the units
    set sheet_left [expr {min($units_left, [lindex $source_x 0] - $pad / 2)}]
    set sheet_right [expr {max($units_right, [lindex $source_x end] + $pad / 2)}]
    sugar::paint li [expr {$x + $sheet_left}] [expr {$y + $sheet_low}] \
        [expr {$x + $sheet_right}] [expr {$y + $sheet_high}]
    foreach at $source_x {
        sugar::via -from li -to m2 -x [expr {$x + $at}] -y [expr {$y + $source_level}]
    }

    # Cover the whole box with one n-well, so that an n-tap ring around it merges with it
    set bbox [lmap value [list $x $y [expr {$x + $width}] [expr {$y + $top}]] {sugar::Grid $value}]
    set well ""
    if {[dict get $layers well] ne ""} {
        set well [sugar::paint nwell {*}$bbox]
    }

    set result [dict create type $type style $style w $w l $l fingers $fingers]
    foreach name {gate_a gate_b drain_a drain_b source} {
        set boxes [dict get $straps $name]
        dict set result $name [dict create net [set $name] layer m2 box [lindex $boxes 0] boxes $boxes]
    }
    dict set result body [dict create net $body well $well]
    dict set result centres $centres
    dict set result bbox $bbox
    return $result
}
