# Guard ring sweep

source [file join $root layout sweep_parts.tcl]

set w $sweep_mos_min_w
set l $sweep_mos_min_l
set well_margin [expr {$sugar::rules(difftap.8) + $sugar::rules(difftap.10)}]

# Draw a row of rings 2 um apart, each around a smallest device that it ties
set rings {}
set x 0
foreach {type name width} [list \
        ptap N1 $sweep_ring_min_width ptap N2 $sweep_ring_typical_width \
        ntap P1 $sweep_ring_min_width ntap P2 $sweep_ring_typical_width] {
    if {$type eq "ptap"} {
        set x [expr {$x + $width + 0.5}]
        set device [sweep_device nfet_01v8_lvt $w $l 1 $x 0 top $name VSS]
        set box [sugar::grow [dict get $device bbox] 0.5]
        set net VSS
    } else {

        # Meet the device's well at both ends of the ring
        set x [expr {$x + $width + $well_margin}]
        set device [sweep_device pfet_01v8_lvt $w $l 1 $x [sweep_lift $w] top $name VDD]
        set box [sweep_well_box [dict get $device body well]]
        set net VDD
    }
    set ring [sugar::guardring -box $box -width $width -type $type -net $net]
    lappend rings $ring
    set x [expr {[lindex [dict get $ring outer] 2] + 2.0}]
}

# Join each pair of rings along their lower sides, the join being the port
foreach {first second} $rings {
    lassign [dict get $first outer] a b c d
    lassign [dict get $second outer] e f g h
    set bottom [expr {max($b, $f)}]
    set height [expr {min($sweep_ring_min_width, $sweep_ring_typical_width)}]
    sugar::pin -name [dict get $first net] -layer m1 -box [list $c $bottom $e [expr {$bottom + $height}]]
}
