# MIM capacitor sweep

# Draw one capacitor and bring each plate out beside it
proc sweep_capacitor {w l x y name} {
    set capacitor [sugar::mimcap -w $w -l $l -x $x -y $y -top ${name}_TOP -bottom ${name}_BOTTOM]

    # Run a metal 4 strap from the top plate out over its upper edge
    lassign [dict get $capacitor top box] a b c d
    set centre [expr {($a + $c) / 2.0}]
    sugar::pin -name ${name}_TOP -layer m4 -box [list [expr {$centre - 0.25}] [expr {$d - 0.3}] \
        [expr {$centre + 0.25}] [expr {$d + 0.7}]]

    # Widen the bottom plate below its lower edge, clear of the capacitor
    lassign [dict get $capacitor bottom box] a b c d
    sugar::pin -name ${name}_BOTTOM -layer m3 -box [list $a [expr {$b - 0.5}] $c $b]
    return $capacitor
}

# Place the smallest and the typical capacitor side by side, more than a MIM space apart
set smallest [sweep_capacitor $sweep_mim_min_w $sweep_mim_min_l 0 0 C1]
set gap [expr {$sugar::rules(capm.11) + 2 * $sugar::rules(capm.3) + 0.5}]
set x [expr {[lindex [dict get $smallest capacitor] 2] + $gap}]
sweep_capacitor $sweep_mim_typical_w $sweep_mim_typical_l $x 0 C2
