# Ports and contact stacks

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

