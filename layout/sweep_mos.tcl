# Transistor sweep

source [file join $root layout sweep_parts.tcl]

# Draw a row of devices, smallest first, alternating the gate side
proc sweep_row {type prefix x y gap body} {
    global sweep_mos_min_w sweep_mos_min_l sweep_mos_typical_w sweep_mos_typical_l
    set extension $sugar::rules(sd_extension)
    set row {}
    set index 0
    set side top
    foreach {w l} [list $sweep_mos_min_w $sweep_mos_min_l $sweep_mos_typical_w $sweep_mos_typical_l] {
        set lift [sweep_lift $w]
        foreach fingers {1 2 3} {
            incr index
            lappend row [sweep_device $type $w $l $fingers $x [expr {$y + $lift}] $side $prefix$index $body]
            set x [expr {$x + $fingers * $l + ($fingers + 1) * $extension + $gap}]
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
    }
    return $row
}

set width $sweep_ring_typical_width

# Place the NMOS row in its substrate ring
set nmos [sweep_row nfet_01v8_lvt N 0 0 0.4 VSS]
set substrate [sugar::guardring -box [sugar::grow [sweep_span $nmos bbox] 0.5] -width $width -type ptap -net VSS]
sugar::pin -name VSS -layer m1 -box [dict get $substrate sides bottom]

# Place the PMOS row so that its ring clears the substrate ring by 1 um, the well bottoms being level.
# The devices stand 0.3 um apart, under twice the margin of a device's well, so that their wells overlap.
set well_reach [expr {$sugar::rules(difftap.8) + $sugar::rules(nwell.2a) + $sugar::rules(difftap.10) + $width}]
set pmos_y [expr {[lindex [dict get $substrate outer] 3] + 1.0 + $well_reach}]
set pmos [sweep_row pfet_01v8_lvt P 0 $pmos_y 0.3 VDD]

# Surround it with the supply ring, whose well meets the row's wells at both ends
set supply [sugar::guardring -box [sweep_well_box [sweep_span $pmos {body well}]] -width $width -type ntap -net VDD]
sugar::pin -name VDD -layer m1 -box [dict get $supply sides top]
