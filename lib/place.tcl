# Cell placement

namespace eval sugar {
    variable flips {none {} h h v v hv 180}
}

# Find the saved view of a cell on Magic's search path
proc sugar::View {command cell} {
    foreach folder [magic::path search] {
        set path [file join $folder $cell.mag]
        if {[file readable $path]} {
            return $path
        }
    }
    error "$command: cell \"$cell\" has no saved view on Magic's search path"
}

# Read the bounding box and port labels of a saved cell, in um
proc sugar::Ports {command path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        error "$command: $path is not a Magic view"
    }

    # Take the scale and the label of every port
    set scale 0.01
    set ports [dict create]
    set label ""
    set bbox {Inf Inf -Inf -Inf}
    set transform ""
    set section ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            set label ""
        } elseif {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer a b c d name]} {
            set label [list $name $layer [list $a $b $c $d]]
        } elseif {[regexp {^port \d+} $line] && $label ne ""} {
            lassign $label name layer box
            dict set ports $name [dict create layer $layer box $box]
            set label ""
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            if {$section ni {labels checkpaint}} {
                set bbox [sugar::span $bbox [list $a $b $c $d]]
            }
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> ta tb tc td te tf]} {
            set transform [list $ta $tb $tc $td $te $tf]
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d] && $transform ne ""} {

            # Add a subcell's box as its transform places it
            lassign $transform ta tb tc td te tf
            set xs {}
            set ys {}
            foreach {px py} [list $a $b $c $d $a $d $c $b] {
                lappend xs [expr {$ta * $px + $tb * $py + $tc}]
                lappend ys [expr {$td * $px + $te * $py + $tf}]
            }
            set bbox [sugar::span $bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
            set transform ""
        }
    }
    if {[lindex $bbox 0] == Inf} {
        error "$command: $path holds no geometry"
    }
    set to_um [list apply {{scale box} {lmap value $box {expr {$value * $scale}}}} $scale]
    dict for {name port} $ports {
        dict set ports $name box [{*}$to_um [dict get $port box]]
    }
    return [dict create bbox [{*}$to_um $bbox] ports $ports]
}

# Place a saved cell with its lower left corner at x y, and return its ports where they land
proc sugar::place {args} {
    variable flips
    set command sugar::place
    set options [sugar::Options $command {cell "" x 0 y 0 flip none} $args]
    dict with options {}
    sugar::Net $command cell $cell
    sugar::Number $command x $x
    sugar::Number $command y $y
    if {![dict exists $flips $flip]} {
        error "$command: flip \"$flip\" is not one of [dict keys $flips]"
    }
    set view [sugar::Ports $command [sugar::View $command $cell]]

    # Map a child box into the parent
    lassign [dict get $view bbox] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set mirror_x [expr {$flip in {h hv}}]
    set mirror_y [expr {$flip in {v hv}}]
    set map [list apply {{x y left bottom right top mirror_x mirror_y box} {
        lassign $box a b c d
        if {$mirror_x} {
            lassign [list [expr {$right - $c}] [expr {$right - $a}]] a c
        } else {
            lassign [list [expr {$a - $left}] [expr {$c - $left}]] a c
        }
        if {$mirror_y} {
            lassign [list [expr {$top - $d}] [expr {$top - $b}]] b d
        } else {
            lassign [list [expr {$b - $bottom}] [expr {$d - $bottom}]] b d
        }
        return [lmap value [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]] {
            sugar::Grid $value
        }]
    }} $x $y $left $bottom $right $top $mirror_x $mirror_y]

    # Place the instance
    set corner [lmap value [list $x $y] {string cat [sugar::Grid $value] um}]
    magic::box values {*}$corner {*}$corner
    set instance [magic::getcell $cell {*}[dict get $flips $flip]]

    set ports [dict create]
    dict for {name port} [dict get $view ports] {
        dict set ports $name [dict create layer [dict get $port layer] box [{*}$map [dict get $port box]]]
    }
    set bbox [lmap value [list $x $y [expr {$x + $width}] [expr {$y + $height}]] {sugar::Grid $value}]
    return [dict create instance $instance cell $cell flip $flip bbox $bbox ports $ports]
}

# Give the width and height of a saved cell, in um
proc sugar::extent {args} {
    set command sugar::extent
    set options [sugar::Options $command {cell ""} $args]
    dict with options {}
    sugar::Net $command cell $cell
    lassign [dict get [sugar::Ports $command [sugar::View $command $cell]] bbox] left bottom right top
    return [list [sugar::Grid [expr {$right - $left}]] [sugar::Grid [expr {$top - $bottom}]]]
}
