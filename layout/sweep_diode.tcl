# Diode sweep

source [file join $root layout sweep_parts.tcl]

set width $sweep_ring_typical_width

# Draw one diode with its gate and drain net and its source as ports
proc sweep_diode {type w l series x y name body} {
    set diode [sugar::diode -type $type -w $w -l $l -series $series -x $x -y [expr {$y + [sweep_lift $w]}] \
        -drain ${name}_D -source ${name}_S -body $body]
    sugar::pin -name ${name}_D -layer m1 -box [dict get $diode drain box]

    # Lift the source bar to metal 1
    lassign [dict get $diode source box] a b c d
    set source [sugar::via -from li -to m1 -x [lindex [dict get $diode source x] 0] -y [expr {$d - 0.165}]]
    sugar::pin -name ${name}_S -layer m1 -box [dict get $source m1]
    return $diode
}

set sizes [list $sweep_mos_min_w $sweep_mos_min_l 1 $sweep_mos_typical_w $sweep_mos_typical_l $sweep_diode_series]

# Place the NMOS diodes, smallest first, in one substrate ring
set nmos {}
set x 0
set index 0
foreach {w l series} $sizes {
    set diode [sweep_diode nfet_01v8_lvt $w $l $series $x 0 N[incr index] VSS]
    lappend nmos $diode
    set x [expr {[lindex [dict get $diode bbox] 2] + 0.6}]
}
set substrate [sugar::guardring -box [sugar::grow [sweep_span $nmos bbox] 0.5] -width $width -type ptap -net VSS]
sugar::pin -name VSS -layer m1 -box [dict get $substrate sides bottom]

# Place each PMOS diode above them in a supply ring of its own, whose well meets the diode's wells at both ends,
# the rings 2 um apart. In one shared ring the well above the smallest diode would leave a notch narrower than the well space.
set well_reach [expr {$sugar::rules(difftap.8) + $sugar::rules(nwell.2a) + $sugar::rules(difftap.10) + $width}]
set y [expr {[lindex [dict get $substrate outer] 3] + 1.0 + $well_reach}]
set x 0
set index 0
set supplies {}
foreach {w l series} $sizes {
    set diode [sweep_diode pfet_01v8_lvt $w $l $series $x $y P[incr index] VDD]
    set supply [sugar::guardring -box [sweep_well_box [dict get $diode body well]] -width $width -type ntap -net VDD]
    lappend supplies $supply
    set x [expr {[lindex [dict get $supply outer] 2] + 2.0 + $width + $sugar::rules(difftap.8) + $sugar::rules(difftap.10)}]
}

# Join the supply rings along their lower sides, the join being the port
lassign [dict get [lindex $supplies 0] outer] a b c d
lassign [dict get [lindex $supplies 1] outer] e f g h
set bottom [expr {max($b, $f)}]
sugar::pin -name VDD -layer m1 -box [list $c $bottom $e [expr {$bottom + $width}]]
