# Sugar layout primitives

namespace eval sugar {
    variable rules
    variable devices {
        nfet_01v8_lvt {diffusion ndiff channel nfetlvt contact ndc well ""}
        pfet_01v8_lvt {diffusion pdiff channel pfetlvt contact pdc well nwell}
    }
    variable layers {li m1 m2 m3 m4}
    variable cuts {li,m1 mcon m1,m2 via1 m2,m3 via2 m3,m4 via3}
    variable pads {li 0.33 m1 0.33 m2 0.40 m3 0.50 m4 0.50}
    variable magic_layer {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
}

# Argument checks

# Read -name value pairs against a dictionary of defaults
proc sugar::Options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: options come in -name value pairs, got \"$arguments\""
    }
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key] || [string index $name 0] ne "-"} {
            error "$command: unknown option \"$name\", expected one of -[join [dict keys $defaults] {, -}]"
        }
        dict set options $key $value
    }
    return $options
}

# Refuse anything but a finite decimal number, optionally bounded
proc sugar::Number {command name value {least ""} {most ""}} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $value]} {
        error "$command: $name \"$value\" is not a number"
    }
    # Allow for binary fractions in a limit derived from rules
    if {$least ne "" && $value < $least - 1e-9} {
        error "$command: $name $value um is under the smallest [format %g $least] um"
    }
    if {$most ne "" && $value > $most + 1e-9} {
        error "$command: $name $value um is over the largest [format %g $most] um"
    }
    return $value
}

# Refuse a count that is not a whole number of at least least
proc sugar::Count {command name value least} {
    if {![string is integer -strict $value]} {
        error "$command: $name \"$value\" is not a whole number"
    }
    if {$value < $least} {
        error "$command: $name $value is fewer than $least"
    }
    return $value
}

# Refuse an empty or spaced net name
proc sugar::Net {command name value} {
    if {[string trim $value] eq ""} {
        error "$command: net name $name is missing"
    }
    if {[regexp {\s} $value]} {
        error "$command: net name $name \"$value\" holds a space"
    }
    return $value
}

# Refuse a device type without a model in the kit
proc sugar::Device {command value} {
    variable devices
    if {![dict exists $devices $value]} {
        error "$command: type \"$value\" is not one of [dict keys $devices]"
    }
    return [dict get $devices $value]
}

# Refuse a transistor size without a model
proc sugar::Size {command type w l fingers} {
    variable rules
    sugar::Device $command $type
    sugar::Number $command w $w $rules($type.wmin)
    sugar::Number $command l $l $rules($type.lmin) $rules($type.lmax)
    sugar::Count $command fingers $fingers 1
}

# Refuse a rectangle given as anything but four numbers in order
proc sugar::Box {command name box} {
    if {[llength $box] != 4} {
        error "$command: $name \"$box\" is not four numbers"
    }
    foreach value $box {
        sugar::Number $command $name $value
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$command: $name \"$box\" has no area"
    }
    return $box
}

# Drawing

# Snap a coordinate to the manufacturing grid
proc sugar::Grid {value} {
    variable rules
    return [format %.3f [expr {round($value / $rules(grid)) * $rules(grid)}]]
}

# Paint one rectangle in um
proc sugar::paint {layer x1 y1 x2 y2} {
    variable magic_layer
    if {[dict exists $magic_layer $layer]} {
        set layer [dict get $magic_layer $layer]
    }
    set box [lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {sugar::Grid $value}]
    magic::box values {*}[lmap value $box {string cat $value um}]
    magic::paint $layer
    return $box
}

# Grow a rectangle by a margin on every side
proc sugar::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Join rectangles into their bounding box
proc sugar::span {args} {
    set boxes [concat {*}$args]
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach {a b c d} $boxes {
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Paint a metal rectangle and label it as a port
proc sugar::pin {args} {
    variable magic_layer
    set command sugar::pin
    set options [sugar::Options $command {name "" layer "" box ""} $args]
    dict with options {}
    sugar::Net $command name $name
    if {![dict exists $magic_layer $layer] || $layer eq "li"} {
        error "$command: layer \"$layer\" is not one of m1 m2 m3 m4"
    }
    sugar::Box $command box $box

    sugar::paint $layer {*}$box
    magic::label $name c [dict get $magic_layer $layer]
    magic::port make
    return [dict create name $name layer $layer box $box]
}

# Stack contacts from one layer to another around a centre
proc sugar::via {args} {
    variable layers
    variable cuts
    variable pads
    variable rules
    set command sugar::via
    set options [sugar::Options $command {from "" to "" x "" y ""} $args]
    dict with options {}
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$low < 0} {
        error "$command: from \"$from\" is not one of $layers"
    }
    if {$high <= $low} {
        error "$command: to \"$to\" is not a layer above $from"
    }
    sugar::Number $command x $x
    sugar::Number $command y $y

    set result [dict create]
    foreach layer [lrange $layers $low $high] {
        set half [expr {[dict get $pads $layer] / 2.0}]
        dict set result $layer [sugar::paint $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]]
    }
    set sizes [dict create mcon $rules(ct.1) via1 $rules(magic.via1) \
        via2 $rules(magic.via2) via3 $rules(magic.via3)]
    for {set index $low} {$index < $high} {incr index} {
        set cut [dict get $cuts [lindex $layers $index],[lindex $layers $index+1]]
        set half [expr {[dict get $sizes $cut] / 2.0}]
        sugar::paint $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    return $result
}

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

# MIM capacitor

proc sugar::mimcap {args} {
    variable rules
    set command sugar::mimcap
    set options [sugar::Options $command {w "" l "" x 0 y 0 top "" bottom ""} $args]
    dict with options {}
    sugar::Number $command w $w $rules(cap_mim_m3_1.wmin)
    sugar::Number $command l $l $rules(cap_mim_m3_1.lmin)
    sugar::Number $command x $x
    sugar::Number $command y $y
    sugar::Net $command top $top
    sugar::Net $command bottom $bottom

    set plate [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
    set bottom_plate [sugar::paint m3 {*}[sugar::grow $plate $rules(capm.3)]]
    set capacitor [sugar::paint mimcap {*}$plate]
    sugar::paint mimcc {*}[sugar::grow $plate -[expr {$rules(capm.4) + $rules(capm.5)}]]
    set top_plate [sugar::paint m4 {*}$plate]
    return [dict create w $w l $l capacitor $capacitor \
        top [dict create net $top layer m4 box $top_plate] \
        bottom [dict create net $bottom layer m3 box $bottom_plate]]
}

# Guard ring

proc sugar::guardring {args} {
    variable rules
    set command sugar::guardring
    set options [sugar::Options $command {box "" width 0.6 type ptap net ""} $args]
    dict with options {}
    sugar::Box $command box $box
    set least [sugar::Grid [expr {$rules(licon.1) + 2 * $rules(licon.7)}]]
    sugar::Number $command width $width $least
    if {$type ni {ptap ntap}} {
        error "$command: type \"$type\" is not ptap or ntap"
    }
    sugar::Net $command net $net

    lassign $box x1 y1 x2 y2
    set a [expr {$x1 - $width}]
    set b [expr {$y1 - $width}]
    set c [expr {$x2 + $width}]
    set d [expr {$y2 + $width}]
    set sides [dict create \
        bottom [list $a $b $c $y1] top [list $a $y2 $c $d] \
        left [list $a $b $x1 $d] right [list $x2 $b $c $d]]
    set tap [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set inset [expr {($width - $rules(licon.1)) / 2.0}]

    # Draw each side from diffusion up to metal 1
    dict for {side rectangle} $sides {
        lassign $rectangle p q r s
        sugar::paint $tap $p $q $r $s
        set strip [list [expr {$p + $inset}] [expr {$q + $inset}] [expr {$r - $inset}] [expr {$s - $inset}]]
        sugar::paint $contact {*}$strip
        sugar::paint li $p $q $r $s
        sugar::paint mcon {*}$strip
        sugar::paint m1 $p $q $r $s
    }

    # Put an n-type ring in its own well
    if {$type eq "ntap"} {
        set margin $rules(difftap.10)
        sugar::paint nwell [expr {$a - $margin}] [expr {$b - $margin}] [expr {$x1 + $margin}] [expr {$d + $margin}]
        sugar::paint nwell [expr {$x2 - $margin}] [expr {$b - $margin}] [expr {$c + $margin}] [expr {$d + $margin}]
        sugar::paint nwell [expr {$a - $margin}] [expr {$b - $margin}] [expr {$c + $margin}] [expr {$y1 + $margin}]
        sugar::paint nwell [expr {$a - $margin}] [expr {$y2 - $margin}] [expr {$c + $margin}] [expr {$d + $margin}]
    }
    set outer [lmap value [list $a $b $c $d] {sugar::Grid $value}]
    return [dict create net $net type $type inner $box outer $outer layer m1 sides $sides]
}

# Inverter chain or ring

proc sugar::invchain {args} {
    variable rules
    set command sugar::invchain
    set defaults {stages "" ring 1 nmos "" pmos "" loads "" load_l "" reset "" x 0 y 0
        taps "" supply "" ground "" reset_net ""}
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
    if {[llength $loads] != $stages} {
        error "$command: loads holds [llength $loads] widths for $stages stages"
    }
    foreach load $loads {
        sugar::Number $command "load width" $load $rules(cap_mim_m3_1.wmin)
    }
    sugar::Number $command load_l $load_l $rules(cap_mim_m3_1.lmin)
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
    set largest_load [tcl::mathfunc::max {*}$loads]
    set nodes [expr {$ring ? $stages : $stages + 1}]

    # Set the rows
    set reach [expr {$rules(licon.5a) + $rules(licon.1) + $rules(gate_bar_gap)}]
    set rail_top [expr {$y + 0.6}]
    set nmos_y [expr {$rail_top + $reach}]
    set middle [expr {$nmos_y + $wn + 0.8}]
    set pmos_y [expr {$nmos_y + $wn + 1.6}]
    set tap_y [expr {$pmos_y + $wp + $reach}]
    set well_top [expr {$tap_y + 0.6 + 0.2}]
    set load_y [expr {$y + 0.5}]
    set island_y [expr {$load_y + $load_l + $rules(capm.11)}]
    set wrap_y [expr {$island_y + 0.5 + $rules(met3.2)}]

    # Set the columns
    set reset_x [expr {$x + 1.6}]
    set reset_drain [expr {$reset_x + $reset_length - $column_edge}]
    set first_column [expr {$reset_x + $reset_length + 0.3}]
    set pitch [expr {max($largest_load + $rules(capm.2a), 0.9 + $device_length + 1.0)}]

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

        # Load the output
        set load_w [lindex $loads $stage]
        set load [sugar::mimcap -w $load_w -l $load_l -x [expr {$left + 0.2}] -y $load_y \
            -top ${taps}[expr {($stage + 1) % $nodes}] -bottom $ground]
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

    # Tie the bottom plates to ground through the left strap
    set sheet_right [expr {[lindex [dict get [lindex $loads_drawn end] bottom box] 2]}]
    sugar::paint m3 [expr {$x + 0.2}] [expr {$load_y - $rules(capm.3)}] $sheet_right \
        [expr {$load_y + $load_l + $rules(capm.3)}]
    sugar::via -from m1 -to m2 -x [expr {$x + 0.5}] -y [expr {$y + 0.3}]
    sugar::via -from m2 -to m3 -x [expr {$x + 0.5}] -y [expr {$load_y + 0.1}]
    sugar::paint m2 [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 0.7}] [expr {$load_y + 0.1}]

    # Bring every node up to an island above the loads
    set tap_pins {}
    set island_high [expr {$island_y + 0.5}]
    for {set stage 0} {$stage < $stages} {incr stage} {
        set drain [lindex $drains $stage]
        set strap [lindex $strap_x $stage]
        sugar::paint m2 [expr {$drain - 0.2}] $middle [expr {$drain + 0.2}] [expr {$island_y + 0.25}]
        sugar::via -from m2 -to m3 -x $drain -y [expr {$island_y + 0.25}]
        sugar::via -from m3 -to m4 -x $strap -y [expr {$island_y + 0.25}]
        lassign [dict get [lindex $loads_drawn $stage] top box] a b c d
        sugar::paint m4 [expr {$strap - 0.25}] [expr {$d - 0.3}] [expr {$strap + 0.25}] $island_high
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
        set last_strap [lindex $strap_x end]
        set last_right_island [expr {max($last_drain, $last_strap) + 0.25}]
        sugar::paint m3 [expr {$reset_drain - 0.25}] $island_y [expr {$reset_drain + 0.25}] [expr {$wrap_y + 0.5}]
        sugar::paint m3 [expr {min($last_drain, $last_strap) - 0.25}] $island_y $last_right_island [expr {$wrap_y + 0.5}]
        sugar::paint m3 [expr {$reset_drain - 0.25}] $wrap_y $last_right_island [expr {$wrap_y + 0.5}]
    }

    set reset_pin_box [dict get $reset_pin m1]
    set reset_pin [sugar::pin -name $reset_net -layer m1 -box $reset_pin_box]
    set core [list $x $rail_top $right [expr {$well_top + 0.5}]]
    set bbox [sugar::span [list $x $y $right [expr {$wrap_y + 0.5}]] [list $x $y $sheet_right $island_high]]
    return [dict create stages $stages ring $ring pitch $pitch core $core bbox $bbox \
        taps $tap_pins supply $supply_pin ground $ground_pin reset $reset_pin \
        loads $loads_drawn drains $drains]
}
package provide sugar 0.1
