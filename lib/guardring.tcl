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

    # Put an n-type ring in its own well, widened outward where the tap is narrower than a well
    set well ""
    if {$type eq "ntap"} {
        set inside $rules(difftap.10)
        set outside [expr {max($rules(difftap.10), $rules(nwell.1) - $width - $inside)}]
        set well [list [expr {$a - $outside}] [expr {$b - $outside}] [expr {$c + $outside}] [expr {$d + $outside}]]
        lassign $well p q r s
        sugar::paint nwell $p $q [expr {$x1 + $inside}] $s
        sugar::paint nwell [expr {$x2 - $inside}] $q $r $s
        sugar::paint nwell $p $q $r [expr {$y1 + $inside}]
        sugar::paint nwell $p [expr {$y2 - $inside}] $r $s
        set well [lmap value $well {sugar::Grid $value}]
    }
    set outer [lmap value [list $a $b $c $d] {sugar::Grid $value}]
    return [dict create net $net type $type inner $box outer $outer well $well layer m1 sides $sides]
}

