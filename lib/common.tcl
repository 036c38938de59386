# Sugar checks and drawing helpers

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
