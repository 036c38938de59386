# Common-source pair tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp]
lappend auto_path [file join $root lib]
package require sugar
magic::snap internal

# Start an empty cell for each case
set cell_count 0
proc fresh {} {
    global cell_count
    incr cell_count
    magic::load ccpair_case_$cell_count -silent
    return ccpair_case_$cell_count
}

# List what is drawn in the current cell
proc drawn {} {
    magic::box values -1000um -1000um 1000um 1000um
    magic::select clear
    magic::select area
    set found [magic::what -list]
    magic::select clear
    return [concat {*}$found]
}

# Run a call that must be refused, and report its message and whether anything was drawn
proc refused {args} {
    fresh
    if {![catch {{*}$args} message]} {
        return "accepted"
    }
    if {[llength [drawn]] > 0} {
        return "drew before refusing: $message"
    }
    return $message
}

# Count Magic DRC errors of the current cell
proc drc_errors {} {
    magic::select top cell
    magic::drc check
    magic::drc catchup
    return [magic::drc list count total]
}

# Give the extent of the current cell in um
proc cell_box {} {
    magic::select top cell
    set box [lmap value [magic::box values] {format %.3f [expr {$value * 0.005}]}]
    magic::select clear
    return $box
}

# Give the mean of the unit centres of one device
proc centroid {pair device} {
    set sum_x 0.0
    set sum_y 0.0
    set centres [dict get $pair centres $device]
    foreach centre $centres {
        lassign $centre x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set count [llength $centres]
    return [list [format %.3f [expr {$sum_x / $count}]] [format %.3f [expr {$sum_y / $count}]]]
}

# List the straps that are not on metal 2 across the whole box, or that touch another strap
proc misplaced_straps {pair} {
    lassign [dict get $pair bbox] left bottom right top
    set problems {}
    set all {}
    foreach name {gate_a gate_b drain_a drain_b source} {
        set terminal [dict get $pair $name]
        if {[dict get $terminal layer] ne "m2"} {
            lappend problems "$name on [dict get $terminal layer]"
        }
        foreach box [dict get $terminal boxes] {
            lassign $box a b c d
            if {$a != $left || $c != $right || $b < $bottom || $d > $top} {
                lappend problems "$name strap $box does not run across $left to $right inside the box"
            }
            lappend all $name $box
        }
    }
    foreach {name box} $all {
        lassign $box a b c d
        foreach {other other_box} $all {
            if {$other eq $name} {
                continue
            }
            lassign $other_box p q r s
            if {max($q - $d, $b - $s) < 0.14 - 1e-6} {
                lappend problems "$name strap $box is closer than 0.14 um to $other strap $other_box"
            }
        }
    }
    return $problems
}

# List the layers above metal 2 that the pair uses
proc upper_layers {} {
    set upper {}
    foreach layer [drawn] {
        if {$layer in {via2 metal3 mimcap mimcc via3 metal4}} {
            lappend upper $layer
        }
    }
    return [lsort -unique $upper]
}

# Tell whether one box lies inside another
proc inside {box outer} {
    lassign $box a b c d
    lassign $outer p q r s
    return [expr {$a >= $p && $b >= $q && $c <= $r && $d <= $s}]
}

# Report a drawn pair in its guard ring
proc surround {pair type net} {
    set drawing [cell_box]
    sugar::guardring -box [dict get $pair bbox] -width 0.41 -type $type -net $net
    return [dict create errors [drc_errors] inside [inside $drawing [dict get $pair bbox]] \
        straps [misplaced_straps $pair] upper [upper_layers] \
        common [expr {[centroid $pair a] eq [centroid $pair b]}]]
}

# Extract the current cell into the temporary folder and give the path of its netlist
proc extract_netlist {} {
    global extract_folder
    set cell [magic::cellname list self]
    set folder $extract_folder
    set netlist [file join $folder $cell.spice]
    file delete -force [file join $folder $cell.ext] $netlist

    # Extract from inside the folder, since Magic writes its files to the working folder
    set here [pwd]
    cd $folder
    try {
        magic::select top cell
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice
    } finally {
        cd $here
    }
    if {![file exists $netlist]} {
        error "extraction of $cell gave no netlist"
    }
    return $netlist
}

# Read the devices of a flat netlist as {drain gate source body model}
proc read_devices {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [regexp {^\.(subckt|ends)\M} $line]} {
            continue
        }
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(\s+\S+=\S+)*$} \
            $line whole drain gate source body model]} {
            error "cannot read the netlist line \"$line\""
        }
        lappend devices [list $drain $gate $source $body $model]
    }
    if {[llength $devices] == 0} {
        error "netlist $path holds no device"
    }
    return $devices
}

# Count device terminals on each net, gates apart from channel ends, and devices by their three nets
proc terminal_counts {devices} {
    set gates {}
    set channels {}
    set bodies {}
    set kinds {}
    set models {}
    foreach device $devices {
        lassign $device drain gate source body model
        dict incr gates $gate
        dict incr channels $drain
        dict incr channels $source
        dict incr bodies $body
        dict incr kinds [list $gate {*}[lsort [list $drain $source]]]
        lappend models $model
    }
    return [list [llength $devices] [lsort -unique $models] [lsort -stride 2 $gates] \
        [lsort -stride 2 $channels] [lsort -stride 2 $bodies] [lsort -stride 2 $kinds]]
}

set extract_folder [makeDirectory ccpair_extract]
set nets {-gate_a INP -gate_b INN -drain_a OUTN -drain_b OUTP -source TAIL -body VSS}
set pair_options [list -type nfet_01v8_lvt -w 0.42 -l 0.35 -fingers 1 -style abba {*}$nets]

# Refusals just past each limit

test ccpair-1.1 {unknown device type} -body {
    refused sugar::ccpair {*}$pair_options -type nokit
} -match glob -result {*type "nokit" is not one of nfet_01v8_lvt pfet_01v8_lvt}

test ccpair-1.2 {width just under the smallest model} -body {
    refused sugar::ccpair {*}$pair_options -w 0.415
} -match glob -result {*w 0.415 um is under the smallest 0.42 um}

test ccpair-1.3 {length just under the smallest model} -body {
    refused sugar::ccpair {*}$pair_options -l 0.345
} -match glob -result {*l 0.345 um is under the smallest 0.35 um}

test ccpair-1.4 {length just over the largest model} -body {
    refused sugar::ccpair {*}$pair_options -l 20.005
} -match glob -result {*l 20.005 um is over the largest 20 um}

test ccpair-1.5 {no finger} -body {
    refused sugar::ccpair {*}$pair_options -fingers 0
} -match glob -result {*fingers 0 is fewer than 1}

test ccpair-1.6 {a fraction of a finger} -body {
    refused sugar::ccpair {*}$pair_options -fingers 1.5
} -match glob -result {*fingers "1.5" is not a whole number}

test ccpair-1.7 {unknown style} -body {
    refused sugar::ccpair {*}$pair_options -style diagonal
} -match glob -result {*style "diagonal" is not abba or cross}

set case 8
foreach net {gate_a gate_b drain_a drain_b source body} {
    test ccpair-1.$case "missing $net net" -body {
        refused sugar::ccpair {*}$pair_options -$net ""
    } -match glob -result "*net name $net is missing"
    incr case
}

test ccpair-1.14 {both gates on one net} -body {
    refused sugar::ccpair {*}$pair_options -gate_b INP
} -match glob -result {*gate_a and gate_b are both "INP"*}

test ccpair-1.15 {both drains on one net} -body {
    refused sugar::ccpair {*}$pair_options -drain_a OUTP
} -match glob -result {*drain_a and drain_b are both "OUTP"*}

test ccpair-1.16 {garbled x} -body {
    refused sugar::ccpair {*}$pair_options -x 1,5
} -match glob -result {*x "1,5" is not a number}

test ccpair-1.17 {empty y} -body {
    refused sugar::ccpair {*}$pair_options -y ""
} -match glob -result {*y "" is not a number}

test ccpair-1.18 {width that is not a number} -body {
    refused sugar::ccpair {*}$pair_options -w 1u
} -match glob -result {*w "1u" is not a number}

test ccpair-1.19 {unknown option} -body {
    refused sugar::ccpair {*}$pair_options -width 1
} -match glob -result {*unknown option "-width"*}

test ccpair-1.20 {PMOS cross width just under the smallest model} -body {
    refused sugar::ccpair {*}$pair_options -type pfet_01v8_lvt -style cross -w 0.415
} -match glob -result {*w 0.415 um is under the smallest 0.42 um}

# Drawings in their guard rings

test ccpair-2.1 {smallest NMOS in ABBA order is clean and shares one centroid} -body {
    fresh
    set pair [sugar::ccpair {*}$pair_options]
    set report [surround $pair ptap VSS]
    list {*}[dict values $report] [dict get $pair gate_a net] [dict get $pair gate_b net] \
        [dict get $pair drain_a net] [dict get $pair drain_b net] [dict get $pair source net] \
        [dict get $pair body] [llength [dict get $pair centres a]] [centroid $pair a] [dict get $pair bbox]
} -result {0 1 {} {} 1 INP INN OUTN OUTP TAIL {net VSS well {}} 2 {2.865 2.130} {0.000 0.000 5.730 4.680}}

test ccpair-2.2 {two-finger NMOS in a cross is clean and shares one centroid in x and y} -body {
    fresh
    set pair [sugar::ccpair {*}$pair_options -w 1 -fingers 2 -style cross -x 3 -y 2]
    set report [surround $pair ptap VSS]
    lassign [dict get $pair centres a] first second
    list {*}[dict values $report] [llength [dict get $pair gate_a boxes]] [llength [dict get $pair drain_b boxes]] \
        [llength [dict get $pair source boxes]] [expr {[lindex $first 0] != [lindex $second 0]}] \
        [expr {[lindex $first 1] != [lindex $second 1]}] [lrange [dict get $pair bbox] 0 1]
} -result {0 1 {} {} 1 2 2 1 1 1 {3.000 2.000}}

test ccpair-2.3 {three-finger PMOS in ABBA order is clean, and its well fills the box} -body {
    fresh
    set pair [sugar::ccpair {*}$pair_options -type pfet_01v8_lvt -w 1 -l 0.5 -fingers 3 -body VDD]
    set report [surround $pair ntap VDD]
    list {*}[dict values $report] [expr {[dict get $pair body well] eq [dict get $pair bbox]}] \
        [dict get $pair body net]
} -result {0 1 {} {} 1 1 VDD}

test ccpair-2.4 {PMOS cross of the smallest units is clean} -body {
    fresh
    set pair [sugar::ccpair {*}$pair_options -type pfet_01v8_lvt -style cross -body VDD]
    dict values [surround $pair ntap VDD]
} -result {0 1 {} {} 1}

# Extraction

test ccpair-3.1 {extracted NMOS cross keeps the gates and drains of A and B apart} -body {
    fresh
    set pair [sugar::ccpair {*}$pair_options -w 1 -fingers 2 -style cross]
    set guard [sugar::guardring -box [dict get $pair bbox] -width 0.41 -type ptap -net VSS]
    foreach name {gate_a gate_b drain_a drain_b source} {
        sugar::pin -name [dict get $pair $name net] -layer m2 -box [dict get $pair $name box]
    }
    sugar::pin -name VSS -layer m1 -box [dict get $guard sides left]
    terminal_counts [read_devices [extract_netlist]]
} -result {8 sky130_fd_pr__nfet_01v8_lvt {INN 4 INP 4} {OUTN 4 OUTP 4 TAIL 8} {VSS 8} {{INN OUTP TAIL} 4 {INP OUTN TAIL} 4}}

test ccpair-3.2 {extracted PMOS pair takes its body from the n-tap ring through the merged well} -body {
    fresh
    set pair [sugar::ccpair {*}$pair_options -type pfet_01v8_lvt -w 1 -fingers 3 -body VDD]
    set guard [sugar::guardring -box [dict get $pair bbox] -width 0.41 -type ntap -net VDD]
    foreach name {gate_a gate_b drain_a drain_b source} {
        sugar::pin -name [dict get $pair $name net] -layer m2 -box [dict get $pair $name box]
    }
    sugar::pin -name VDD -layer m1 -box [dict get $guard sides left]
    terminal_counts [read_devices [extract_netlist]]
} -result {12 sky130_fd_pr__pfet_01v8_lvt {INN 6 INP 6} {OUTN 6 OUTP 6 TAIL 12} {VDD 12} {{INN OUTP TAIL} 6 {INP OUTN TAIL} 6}}

test ccpair-3.3 {netlist reader refuses a missing netlist} -body {
    read_devices [file join $extract_folder none.spice]
} -returnCodes error -match glob -result {no netlist *none.spice}

test ccpair-3.4 {netlist reader refuses a netlist without devices} -body {
    read_devices [makeFile ".subckt empty A B\n.ends" empty.spice]
} -returnCodes error -match glob -result {netlist *empty.spice holds no device}

test ccpair-3.5 {netlist reader refuses a line that it cannot read} -body {
    read_devices [makeFile ".subckt bent A B\nX0 A B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n.ends" bent.spice]
} -returnCodes error -match glob -result {cannot read the netlist line "X0 A B *"}

cleanupTests
quit -noprompt
