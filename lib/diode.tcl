# Diode-connected device

proc sugar::diode {args} {
    variable rules
    set command sugar::diode
    set defaults {type "" w "" l "" series 1 x 0 y 0 gate_side top drain "" source "" body ""}
    set options [sugar::Options $command $defaults $args]
    dict with options {}

    # Check everything before drawing
    sugar::Size $command $type $w $l 1
    sugar::Count $command series $series 1
    sugar::Number $command x $x
    sugar::Number $command y $y
    if {$gate_side ni {top bottom}} {
        error "$command: gate_side \"$gate_side\" is not top or bottom"
    }
    foreach net {drain source body} {
        sugar::Net $command $net [set $net]
    }

    set cut $rules(licon.1)
    set length [expr {$l + 2 * $rules(sd_extension)}]
    set half_m1 [expr {$cut / 2 + $rules(met1.5) + 0.04}]

    # Keep the units a diffusion space apart, with room for the li and metal 1 that join them
    set gap 0.3

    # Draw the units left to right, the lowest of the stack on the left
    set units {}
    for {set unit 0} {$unit < $series} {incr unit} {
        set below [expr {$unit == 0 ? $source : "${drain}_$unit"}]
        set above [expr {$unit == $series - 1 ? $drain : "${drain}_[expr {$unit + 1}]"}]
        lappend units [sugar::mos -type $type -w $w -l $l -x [expr {$x + $unit * ($length + $gap)}] -y $y \
            -gate_side $gate_side -gate $drain -source $below -drain $above -body $body]
    }

    # Join each drain to the source of the unit above it in metal 1
    set middle [expr {$y + $w / 2.0}]
    for {set unit 1} {$unit < $series} {incr unit} {
        set drain_x [lindex [dict get [lindex $units $unit-1] drain x] end]
        set source_x [lindex [dict get [lindex $units $unit] source x] 0]
        sugar::paint mcon [expr {$source_x - $cut / 2}] [expr {$middle - $cut / 2}] \
            [expr {$source_x + $cut / 2}] [expr {$middle + $cut / 2}]
        sugar::paint m1 [expr {$drain_x - $cut / 2 - $rules(met1.4)}] [expr {$middle - $half_m1}] \
            [expr {$source_x + $cut / 2 + $rules(met1.4)}] [expr {$middle + $half_m1}]
    }

    # Join the gate pads in li, out to the top drain
    set top_unit [lindex $units end]
    set top_drain [lindex [dict get $top_unit drain x] end]
    lassign [dict get [lindex $units 0] gate box] a b c d
    set gate [sugar::paint li $a $b [expr {$top_drain + $cut / 2}] $d]

    # Tie the top drain to the gates
    set pad [sugar::via -from li -to m1 -x $top_drain -y [expr {($b + $d) / 2.0}]]
    lassign [dict get $top_unit drain box] p q r s
    lassign [dict get $pad m1] e f g h
    set tie [sugar::paint m1 [expr {$top_drain - $cut / 2 - $rules(met1.4)}] [expr {min($q, $f)}] \
        [expr {$top_drain + $cut / 2 + $rules(met1.4)}] [expr {max($s, $h)}]]

    set wells {}
    set boxes {}
    foreach unit $units {
        lappend boxes [dict get $unit bbox]
        if {[dict get $unit body well] ne ""} {
            lappend wells [dict get $unit body well]
        }
    }
    set well [expr {$wells eq "" ? "" : [sugar::span {*}$wells]}]
    set first_source [dict get [lindex $units 0] source]
    return [dict create type $type w $w l $l series $series units $units \
        gate [dict create net $drain layer li box $gate] \
        drain [dict create net $drain layer m1 box $tie] \
        source [dict create net $source layer li box [dict get $first_source box] x [dict get $first_source x]] \
        body [dict create net $body well $well] \
        bbox [sugar::span {*}$boxes $gate [dict get $pad m1] $tie]]
}
