# Transistor

proc sugar::mos {args} {
    variable rules
    set command sugar::mos
    set defaults {type "" w "" l "" fingers 1 x 0 y 0 gate_side top gate "" source "" drain "" body ""}
    set options [sugar::Options $command $defaults $args]
    dict with options {}
    set layers [sugar::Device $command $type]
    sugar::Size $command $type $w $l $fingers
    sugar::Number $command x $x
    sugar::Number $command y $y
    if {$gate_side ni {top bottom}} {
        error "$command: gate_side \"$gate_side\" is not top or bottom"
    }
    foreach net {gate source drain body} {
        sugar::Net $command $net [set $net]
    }

    set extension $rules(sd_extension)
    set cut $rules(licon.1)
    set pitch [expr {$l + $extension}]
    set length [expr {$fingers * $l + ($fingers + 1) * $extension}]
    set edge_x $rules(licon.5c)
    set edge_y $rules(licon.5a)
    set li_over $rules(li.5)
    set bar_low [expr {$w + $rules(gate_bar_gap)}]
    set bar_high [expr {$bar_low + $cut + 2 * $rules(licon.8a)}]

    # Map local rectangles to the placed orientation
    set flip [expr {$gate_side eq "bottom"}]
    set place [list apply {{x y w flip box} {
        lassign $box x1 y1 x2 y2
        if {$flip} {
            set y1 [expr {$w - $y1}]
            set y2 [expr {$w - $y2}]
        }
        return [list [expr {$x + min($x1, $x2)}] [expr {$y + min($y1, $y2)}] \
            [expr {$x + max($x1, $x2)}] [expr {$y + max($y1, $y2)}]]
    }} $x $y $w $flip]

    # Draw diffusion and channels
    set diffusion [sugar::paint [dict get $layers diffusion] {*}[{*}$place [list 0 0 $length $w]]]
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$extension + $finger * $pitch}]
        lappend gates $left
        sugar::paint [dict get $layers channel] {*}[{*}$place [list $left 0 [expr {$left + $l}] $w]]
        sugar::paint poly {*}[{*}$place [list $left -$rules(poly.8) [expr {$left + $l}] 0]]
        sugar::paint poly {*}[{*}$place [list $left $w [expr {$left + $l}] $bar_low]]
    }

    # Join the gates with a contacted bar
    set first [lindex $gates 0]
    set last [expr {[lindex $gates end] + $l}]
    sugar::paint poly {*}[{*}$place [list $first $bar_low $last $bar_high]]
    foreach left $gates {
        set centre [expr {$left + $l / 2.0}]
        sugar::paint pc {*}[{*}$place [list [expr {$centre - $cut / 2}] [expr {$bar_low + $rules(licon.8a)}] \
            [expr {$centre + $cut / 2}] [expr {$bar_high - $rules(licon.8a)}]]]
    }
    set gate_pad [sugar::paint li {*}[{*}$place [list \
        [expr {$first + $l / 2.0 - $cut / 2 - $li_over}] $bar_low \
        [expr {$last - $l / 2.0 + $cut / 2 + $li_over}] $bar_high]]]

    # Contact every column, the rightmost being a drain
    set bar_far [expr {-$edge_y - $cut - $rules(gate_bar_gap)}]
    set bar_near [expr {$bar_far + $rules(li.1) + $li_over}]
    set source_x {}
    set drain_x {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set centre [expr {$edge_x + $cut / 2 + $column * $pitch}]
        set left [expr {$centre - $cut / 2}]
        set right [expr {$centre + $cut / 2}]
        sugar::paint [dict get $layers contact] {*}[{*}$place [list $left $edge_y $right [expr {$w - $edge_y}]]]
        if {($fingers - $column) % 2} {
            lappend source_x [sugar::Grid [expr {$x + $centre}]]
            sugar::paint li {*}[{*}$place [list $left $bar_far $right [expr {$w - $edge_y + $li_over}]]]
        } else {
            lappend drain_x [sugar::Grid [expr {$x + $centre}]]
            sugar::paint li {*}[{*}$place [list $left [expr {$edge_y - $li_over}] $right [expr {$w - $edge_y + $li_over}]]]
            sugar::paint mcon {*}[{*}$place [list $left [expr {$w / 2.0 - $cut / 2}] $right [expr {$w / 2.0 + $cut / 2}]]]
        }
    }

    # Join sources in li on the far side and drains in metal 1 across the middle
    set source_bar [sugar::paint li {*}[{*}$place [list \
        [expr {[lindex $source_x 0] - $x - $cut / 2}] $bar_far \
        [expr {[lindex $source_x end] - $x + $cut / 2}] $bar_near]]]
    set half_m1 [expr {$cut / 2 + $rules(met1.5) + 0.04}]
    set drain_bar [sugar::paint m1 {*}[{*}$place [list \
        [expr {[lindex $drain_x 0] - $x - $cut / 2 - $rules(met1.4)}] [expr {$w / 2.0 - $half_m1}] \
        [expr {[lindex $drain_x end] - $x + $cut / 2 + $rules(met1.4)}] [expr {$w / 2.0 + $half_m1}]]]]

    # Draw the n-well of a PMOS
    set well ""
    if {[dict get $layers well] ne ""} {
        set well [sugar::grow $diffusion $rules(difftap.8)]
        lassign $well a b c d
        set short [expr {max(0, $rules(nwell.1) - ($d - $b)) / 2.0}]
        set well [sugar::paint nwell $a [expr {$b - $short}] $c [expr {$d + $short}]]
    }

    set bbox [sugar::span $diffusion $gate_pad $source_bar $drain_bar {*}$well]
    return [dict create type $type w $w l $l fingers $fingers \
        gate [dict create net $gate layer li box $gate_pad] \
        source [dict create net $source layer li box $source_bar x $source_x] \
        drain [dict create net $drain layer m1 box $drain_bar x $drain_x] \
        body [dict create net $body well $well] \
        diffusion $diffusion bbox $bbox]
}

