# Planted fault stage_load_widened

namespace eval widen {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable node 7
    variable margin 1.5
}
source [file join $widen::root sizing size_ring.tcl]

# Read the sizes file into a dictionary of names and values
proc widen::read_sizes {path} {
    set sizes [dict create]
    foreach line [split [ringstudy::read_text $path] \n] {
        if {[regexp {^set (\S+) (\S+)$} $line -> name value]} {
            dict set sizes $name $value
        }
    }
    return $sizes
}

# Read the lower of the two rings' KCCO at ss_cold from signoff's table of values
proc widen::read_kcco {path} {
    set lowest ""
    set number 0
    foreach line [split [ringstudy::read_text $path] \n] {
        incr number
        set fields [split $line ,]
        if {[lindex $fields 0] ne "kcco_min" || [lindex $fields 1] ne "ss_cold"} {
            continue
        }
        set value [sizing::positive "$path:$number: KCCO" [lindex $fields 2]]
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
    }
    if {$lowest eq ""} {
        error "$path: no KCCO at ss_cold"
    }
    return $lowest
}

# Read the floor of the kcco_min row
proc widen::read_floor {path} {
    return [sizing::positive "min of kcco_min" [ringstudy::read_limit $path kcco_min min]]
}

# Give the factor on one node's load that the charge law asks for
# The law makes KCCO inversely proportional to the summed charge of the nodes. Adding (k - 1) node loads
# to one of N nodes grows that sum by (N + k - 1) / N, which must reach margin x KCCO / floor.
proc widen::factor {stages kcco floor margin} {
    foreach {what value} [list stages $stages kcco $kcco floor $floor margin $margin] {
        sizing::positive $what $value
    }
    set ratio [expr {$margin * $kcco / $floor}]
    if {$ratio <= 1} {
        error [format "KCCO %.4g GHz/A already lies under %.4g GHz/A / %.3g" $kcco $floor $margin]
    }
    return [expr {1 + $stages * ($ratio - 1)}]
}

# Write the patch text from the sizes and the factor
proc widen::patch {sizes_path kcco floor constants} {
    variable node
    variable margin
    set sizes [widen::read_sizes $sizes_path]
    foreach name [list ring_stages ring_load_l ring_load_w($node) ring_bucket_fingers($node)] {
        if {![dict exists $sizes $name]} {
            error "$sizes_path: no $name"
        }
    }
    set stages [dict get $sizes ring_stages]
    set factor [widen::factor $stages $kcco $floor $margin]
    set fingers [dict get $sizes ring_bucket_fingers($node)]
    set width [dict get $sizes ring_load_w($node)]
    set grow [dict get $constants grow_um]
    set new_fingers [expr {int(ceil($factor * $fingers))}]
    set new_width [format %.2f [expr {$factor * ($width + $grow) - $grow}]]

    set old_lines [split [string trimright [ringstudy::read_text $sizes_path] \n] \n]
    set hunks {}
    set number 0
    foreach line $old_lines {
        incr number
        if {$line eq "set ring_bucket_fingers($node) $fingers"} {
            lappend hunks [list $number $line "set ring_bucket_fingers($node) $new_fingers"]
        } elseif {$line eq "set ring_load_w($node) $width"} {
            lappend hunks [list $number $line "set ring_load_w($node) $new_width"]
        }
    }
    if {[llength $hunks] != 2} {
        error "$sizes_path: the bucket and MIM lines of node $node are not each found once"
    }

    set text "Deliberate test bug for the planted fault stage_load_widened, written by tests/faults/stage_load_widened.tcl.\n"
    append text [format "It widens the whole load of ring node %d in both rings by %.3g: the bucket from %d to %d fingers\n" \
        $node $factor $fingers $new_fingers]
    append text [format "and the MIM trim from %s um to %s um wide. The charge law makes KCCO inversely proportional to the\n" \
        $width $new_width]
    append text "summed node charge, and the slower ring of the extracted pair gave $kcco GHz/A at ss_cold, so the sum must grow by\n"
    append text [format "%.3g x %.4g / %.4g. The bucket and MIM carry only part of a node's charge, and the devices, wiring\n" \
        $margin $kcco $floor]
    append text [format "and sampler load the rest, which the margin of %.3g covers. signoff applies the patch to a copy of the\n" $margin]
    append text "project and expects spec:kcco_min to fail.\n\n"
    append text "--- a/design/sizes.tcl\n+++ b/design/sizes.tcl\n"
    foreach hunk $hunks {
        lassign $hunk number old new
        append text "@@ -$number +$number @@\n-$old\n+$new\n"
    }
    return $text
}

# Read the KCCO that the committed patch was written from
proc widen::read_committed_kcco {} {
    variable root
    set path [file join $root tests faults stage_load_widened.patch]
    if {![regexp {slower ring of the extracted pair gave (\S+) GHz/A} [ringstudy::read_text $path] -> value]} {
        error "$path: no KCCO"
    }
    return [sizing::positive "KCCO in $path" $value]
}

# Write the patch beside this script
proc widen::main {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        error "usage: tclsh tests/faults/stage_load_widened.tcl ?VALUES_CSV?"
    }
    set report [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build signoff quantizer spec values.csv]}]
    set kit [ringstudy::kit {}]
    set kcco [widen::read_kcco $report]
    set floor [widen::read_floor [file join $root signoff quantizer.limits.toml]]
    set text [widen::patch [file join $root design sizes.tcl] $kcco $floor [sizing::mim_constants $kit]]
    set path [file join $root tests faults stage_load_widened.patch]
    ringstudy::write_text $path $text
    puts "widen: wrote [ringstudy::short $path] from KCCO $kcco GHz/A and a floor of $floor GHz/A"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {widen::main $::argv} message]} {
        puts stderr "widen: $message"
        exit 1
    }
}
