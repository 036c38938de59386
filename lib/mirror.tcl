# Current mirror array

proc sugar::mirror {args} {
    variable rules
    set command sugar::mirror
    set defaults {type "" w "" l "" series 1 pattern "" nets "" chains "" track_order "" gate "" source "" body "" \
        x 0 y 0}
    set options [sugar::Options $command $defaults $args]
    dict with options {}

    # Check everything before drawing
    set layers [sugar::Device $command $type]
    sugar::Size $command $type $w $l 1
    sugar::Count $command series $series 1
    if {[catch {llength $pattern} count]} {
        error "$command: pattern \"$pattern\" is not a list of letters"
    }
    if {$count < 3} {
        error "$command: pattern \"$pattern\" holds fewer than three letters"
    }
    foreach letter $pattern {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $letter]} {
            error "$command: pattern holds \"$letter\", which is not a letter"
        }
    }
    if {[lindex $pattern 0] ne "D" || [lindex $pattern end] ne "D"} {
        error "$command: pattern \"$pattern\" does not begin and end with the dummy D"
    }
    set inner [lrange $pattern 1 end-1]
    if {"D" in $inner} {
        error "$command: pattern \"$pattern\" holds a dummy D inside"
    }
    if {[catch {dict size $nets}]} {
        error "$command: nets \"$nets\" is not a list of letter and net pairs"
    }
    foreach letter [lsort -unique $inner] {
        if {![dict exists $nets $letter]} {
            error "$command: nets gives no net to letter $letter of the pattern"
        }
    }
    dict for {letter net} $nets {
        if {$letter eq "D"} {
            error "$command: nets gives net \"$net\" to the dummy D, which is tied to the source"
        }
        if {$letter ni $inner} {
            error "$command: nets gives net \"$net\" to letter $letter, which the pattern does not use"
        }
        sugar::Net $command "of letter $letter in nets" $net
    }
    if {[catch {dict size $chains}]} {
        error "$command: chains \"$chains\" is not a list of letter and length pairs"
    }
    dict for {letter chain_length} $chains {
        if {$letter eq "D"} {
            error "$command: chains gives a chain to the dummy D, which is tied to the source"
        }
        sugar::Count $command "chain of letter $letter" $chain_length 2
        set count [llength [lsearch -all -exact $inner $letter]]
        if {$count != $chain_length} {
            error "$command: chain of letter $letter is $chain_length units long, but the pattern holds $count units of $letter"
        }
    }
    foreach net {gate source body} {
        sugar::Net $command $net [set $net]
    }
    sugar::Number $command x $x
    sugar::Number $command y $y

    # List the tracks that the array needs, a gate track of its own first, then the drain nets and the links
    set needed {}
    if {$gate ni [dict values $nets]} {
        lappend needed [list net $gate]
    }
    dict for {letter net} $nets {
        if {[list net $net] ni $needed} {
            lappend needed [list net $net]
        }
    }
    dict for {letter chain_length} $chains {
        for {set link 1} {$link < $chain_length} {incr link} {
            lappend needed [list link $letter $link]
        }
    }

    # Take the track order from the devices outward as given, where each track of the source net is a shield
    set track_keys $needed
    if {$track_order ne ""} {
        if {[catch {llength $track_order}]} {
            error "$command: track_order \"$track_order\" is not a list of nets and links"
        }
        set track_keys {}
        foreach entry $track_order {
            if {[catch {llength $entry} size] || $size < 1 || $size > 2} {
                error "$command: track_order holds \"$entry\", which is neither a net nor a letter and a link number"
            }
            if {$size == 1} {
                set key [list net $entry]
                if {$entry eq $source} {
                    lappend track_keys shield
                    continue
                }
                if {$key ni $needed} {
                    error "$command: track_order holds net \"$entry\", which is neither the source nor a net of the array"
                }
            } else {
                lassign $entry letter link
                if {![dict exists $chains $letter]} {
                    error "$command: track_order holds link \"$link\" of letter $letter, which has no chain"
                }
                set last [expr {[dict get $chains $letter] - 1}]
                if {![string is integer -strict $link] || $link < 1 || $link > $last} {
                    error "$command: track_order holds link \"$link\" of letter $letter, whose chain has links 1 to $last"
                }
                set key [list link $letter $link]
            }
            if {$key in $track_keys} {
                error "$command: track_order holds \"$entry\" twice"
            }
            lappend track_keys $key
        }
        foreach key $needed {
            if {$key ni $track_keys} {
                set entry [expr {[lindex $key 0] eq "net" ? [lindex $key 1] : [lrange $key 1 2]}]
                error "$command: track_order leaves out \"$entry\""
            }
        }
    }

    # Set the segment size
    set cut $rules(licon.1)
    set length [expr {$l + 2 * $rules(sd_extension)}]
    set source_depth [expr {$rules(licon.5a) + $cut + $rules(gate_bar_gap)}]
    set gate_height [expr {$w + $rules(gate_bar_gap) + $cut + 2 * $rules(licon.8a)}]

    # Space the rows so that a gate strip is li.3 from the source bars above it
    set row_pitch [expr {$gate_height + $rules(li.3) + $source_depth}]
    set row_pitch [expr {ceil($row_pitch / $rules(grid) - 1e-6) * $rules(grid)}]

    # Leave room between units for the gate strap beside a neighbour's drain riser
    set spacing 0.4

    # Keep diffusion and metal clear of a guard ring drawn on the outline
    set margin 0.3

    # Rail, tracks and risers
    set rail_depth 0.45
    set track_width 0.33
    set track_pitch 0.5
    set track_gap 0.25
    set riser_width 0.3

    # Chain the units of each chained letter from left to right, the leftmost on the source rail
    set units [llength $pattern]
    set ends [dict create]
    set lifted [dict create]
    set chain_units [dict create]
    for {set unit 1} {$unit < $units - 1} {incr unit} {
        dict set ends $unit [list net [dict get $nets [lindex $pattern $unit]]]
    }
    dict for {letter chain_length} $chains {
        set members [lsearch -all -exact $pattern $letter]
        dict set chain_units $letter $members
        for {set link 1} {$link < $chain_length} {incr link} {
            dict set ends [lindex $members $link-1] [list link $letter $link]
            dict set lifted [lindex $members $link] [list link $letter $link]
        }
    }

    # Set the outline
    set first_x [expr {$x + $margin}]
    set last_right [expr {$first_x + $units * $length + ($units - 1) * $spacing}]
    set base_y [expr {$y + $margin + $rail_depth + $source_depth - $rules(li.1) - $rules(li.5)}]
    set top_y [expr {$base_y + ($series - 1) * $row_pitch}]
    set track_y [expr {$top_y + $gate_height + $track_gap}]
    set outline_top [expr {$track_y + ([llength $track_keys] - 1) * $track_pitch + $track_width + $margin}]
    set bbox [lmap value [list $x $y [expr {$last_right + $margin}] $outline_top] {sugar::Grid $value}]

    # Draw the segments row by row
    set placed {}
    set centres [dict create]
    for {set row 0} {$row < $series} {incr row} {
        set row_y [expr {$base_y + $row * $row_pitch}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set letter [lindex $pattern $unit]
            set unit_x [expr {$first_x + $unit * ($length + $spacing)}]
            set drain_net [expr {$letter eq "D" ? $source : [dict get $nets $letter]}]
            set device [sugar::mos -type $type -w $w -l $l -x $unit_x -y $row_y -gate_side top \
                -gate [expr {$letter eq "D" ? $source : $gate}] -source $source -drain $drain_net -body $body]
            dict set placed $row $unit $device
            if {$row == 0} {
                dict lappend centres $letter [sugar::Grid [expr {$unit_x + $length / 2.0}]]
            }
        }
    }

    # Join the sources of row 0 into the source rail
    set rail_top [lindex [dict get $placed 0 0 source box] 3]
    set rail_bottom [expr {$rail_top - $rail_depth}]
    set rail [sugar::paint m1 $first_x $rail_bottom $last_right $rail_top]
    set rail_middle [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]

    # Break the li of the rail under each lifted unit, whose source the metal 1 rail only crosses
    set piece_left $first_x
    dict for {unit device} [dict get $placed 0] {
        if {[dict exists $lifted $unit]} {
            set unit_x [expr {$first_x + $unit * ($length + $spacing)}]
            set piece_right [expr {$unit_x - $spacing / 2}]
            if {$piece_right > $piece_left} {
                sugar::paint li $piece_left $rail_bottom $piece_right $rail_top
            }
            set piece_left [expr {$unit_x + $length + $spacing / 2}]
            continue
        }
        foreach column [concat [dict get $device source x] [dict get $device drain x]] {
            sugar::paint mcon [expr {$column - $cut / 2}] [expr {$rail_middle - $cut / 2}] \
                [expr {$column + $cut / 2}] [expr {$rail_middle + $cut / 2}]
        }
    }
    sugar::paint li $piece_left $rail_bottom $last_right $rail_top

    # Join each segment's drain to the source of the segment above
    for {set row 1} {$row < $series} {incr row} {
        dict for {unit device} [dict get $placed $row] {
            lassign [dict get $device source box] a b c d
            set drain_x [dict get $device drain x]
            sugar::paint li $a $b [expr {$drain_x + $cut / 2}] $d
            set middle [expr {($b + $d) / 2.0}]
            sugar::paint mcon [expr {$drain_x - $cut / 2}] [expr {$middle - $cut / 2}] \
                [expr {$drain_x + $cut / 2}] [expr {$middle + $cut / 2}]
            lassign [dict get $placed [expr {$row - 1}] $unit drain box] p q r s
            sugar::paint m1 $p [expr {($q + $s) / 2.0}] $r [expr {$middle + $cut / 2 + $rules(met1.5)}]
        }
    }

    # Tie every dummy off to its source
    for {set row 0} {$row < $series} {incr row} {
        foreach unit [list 0 [expr {$units - 1}]] {
            set device [dict get $placed $row $unit]
            set source_x [dict get $device source x]
            lassign [dict get $device gate box] a b c d
            set left [expr {$source_x - $cut / 2}]
            sugar::paint li $left [expr {$b - $rules(gate_bar_gap)}] [expr {$source_x + $cut / 2}] $d
            sugar::paint li $left $b $c $d
            lassign [dict get $device drain box] p q r s
            sugar::paint m1 [expr {$left - $rules(met1.4)}] $q $r $s
            set middle [expr {($q + $s) / 2.0}]
            sugar::paint mcon $left [expr {$middle - $cut / 2}] [expr {$source_x + $cut / 2}] [expr {$middle + $cut / 2}]
        }
    }

    # Join the gates of each row over the active units
    set gate_rows {}
    for {set row 0} {$row < $series} {incr row} {
        lassign [dict get $placed $row 1 gate box] a b c d
        lassign [dict get $placed $row [expr {$units - 2}] gate box] p q r s
        sugar::paint li $a $b $r $d
        lappend gate_rows [expr {($b + $d) / 2.0}]
    }

    # Run one track a net, link or shield above the top row
    set tracks [dict create]
    set link_boxes [dict create]
    set shields {}
    set track_middle [dict create]
    set low $track_y
    foreach key $track_keys {
        set box [sugar::paint m1 $first_x $low $last_right [expr {$low + $track_width}]]
        set middle [expr {$low + $track_width / 2.0}]
        switch [lindex $key 0] {
            net {
                dict set tracks [lindex $key 1] [dict create layer m1 box $box]
                dict set track_middle $key $middle
            }
            link {
                dict set track_middle $key $middle
                dict set link_boxes $key $box
            }
            shield {
                lappend shields [dict create net $source layer m1 box $box]
            }
        }
        set low [expr {$low + $track_pitch}]
    }

    # List each chain's link tracks by link number, whatever their order
    set links [dict create]
    dict for {letter chain_length} $chains {
        for {set link 1} {$link < $chain_length} {incr link} {
            dict lappend links $letter [dict create layer m1 box [dict get $link_boxes [list link $letter $link]]]
        }
    }

    # Tie the shields to the source at the middle of each dummy's top drain
    # A caller may route down over a dummy near its edges, as cco_pair does, so the riser keeps to the middle.
    if {[llength $shields] > 0} {
        set shield_middles [lmap shield $shields {
            lassign [dict get $shield box] a b c d
            expr {($b + $d) / 2.0}
        }]
        set top [expr {$series - 1}]
        foreach unit [list 0 [expr {$units - 1}]] {
            set shield_x [sugar::Grid [expr {$first_x + $unit * ($length + $spacing) + $length / 2.0}]]
            lassign [dict get $placed $top $unit drain box] p q r s
            set from [expr {($q + $s) / 2.0}]
            sugar::via -from m1 -to m2 -x $shield_x -y $from
            sugar::paint m2 [expr {$shield_x - $riser_width / 2}] $from \
                [expr {$shield_x + $riser_width / 2}] [lindex $shield_middles end]
            foreach middle $shield_middles {
                sugar::via -from m1 -to m2 -x $shield_x -y $middle
            }
        }
    }

    # Lift each top-row drain to the track of its net or link
    set top [expr {$series - 1}]
    for {set unit 1} {$unit < $units - 1} {incr unit} {
        set device [dict get $placed $top $unit]
        set drain_x [dict get $device drain x]
        lassign [dict get $device drain box] p q r s
        set from [expr {($q + $s) / 2.0}]
        set to [dict get $track_middle [dict get $ends $unit]]
        sugar::via -from m1 -to m2 -x $drain_x -y $from
        sugar::paint m2 [expr {$drain_x - $riser_width / 2}] $from [expr {$drain_x + $riser_width / 2}] $to
        sugar::via -from m1 -to m2 -x $drain_x -y $to
    }

    # Lift each lifted unit's row 0 source to its link track, up the source column over the diffusion
    dict for {unit key} $lifted {
        set device [dict get $placed 0 $unit]
        set source_x [lindex [dict get $device source x] 0]
        set from [expr {[lindex [dict get $device diffusion] 1] + $w / 2.0}]
        set to [dict get $track_middle $key]
        sugar::via -from li -to m2 -x $source_x -y $from
        sugar::paint m2 [expr {$source_x - $riser_width / 2}] $from [expr {$source_x + $riser_width / 2}] $to
        sugar::via -from m1 -to m2 -x $source_x -y $to
    }

    # Pick the active unit nearest the middle whose source column carries no riser
    set strap_unit ""
    for {set offset 0} {$strap_unit eq ""} {incr offset} {
        foreach unit [list [expr {$units / 2 - $offset}] [expr {$units / 2 + $offset}]] {
            if {$strap_unit eq "" && $unit > 0 && $unit < $units - 1 && ![dict exists $lifted $unit]} {
                set strap_unit $unit
            }
        }
    }

    # Strap the row gates at that unit's source column, which no jumper or riser uses
    set strap_x [dict get $placed 0 $strap_unit source x]
    foreach middle $gate_rows {
        sugar::via -from li -to m2 -x $strap_x -y $middle
    }
    set gate_middle [dict get $track_middle [list net $gate]]
    sugar::paint m2 [expr {$strap_x - $riser_width / 2}] [lindex $gate_rows 0] \
        [expr {$strap_x + $riser_width / 2}] $gate_middle
    sugar::via -from m1 -to m2 -x $strap_x -y $gate_middle

    # Fill the outline with the well of a PMOS, so that an n-tap ring drawn on it merges with it
    set well ""
    if {[dict get $layers well] ne ""} {
        set well [sugar::paint nwell {*}$bbox]
    }

    return [dict create type $type w $w l $l series $series pattern $pattern bbox $bbox \
        tracks $tracks links $links shields $shields chains $chain_units \
        gate [dict create net $gate layer m1 box [dict get $tracks $gate box]] \
        source [dict create net $source layer m1 box $rail] \
        body $body well $well units $centres]
}
