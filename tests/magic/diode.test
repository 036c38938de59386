# Diode tests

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
    magic::load diode_case_$cell_count -silent
    return diode_case_$cell_count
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

# Count Magic DRC errors of the current cell under the full rules
proc drc_errors {} {
    magic::drc style drc(full)
    magic::select top cell
    magic::drc check
    magic::drc catchup
    return [magic::drc list count total]
}

set diode {-type nfet_01v8_lvt -w 0.84 -l 4 -series 2 -drain VB -source VSS -body VSS}

# Tie a drawn diode's substrate or well, which the full rules ask of every diffusion
proc tie {device} {
    if {[dict get $device body well] eq ""} {
        sugar::guardring -box [sugar::grow [dict get $device bbox] 0.5] -width 0.41 -type ptap -net VSS
    } else {

        # Meet the diode's well with the ring's at both ends, a well space clear of it above and below
        set margin $sugar::rules(difftap.10)
        set space $sugar::rules(nwell.2a)
        lassign [dict get $device body well] a b c d
        sugar::guardring -box [list [expr {$a - $margin}] [expr {$b - $space - $margin}] \
            [expr {$c + $margin}] [expr {$d + $space + $margin}]] -width 0.41 -type ntap -net VDD
    }
}

# Refusals just past each limit

test diode-1.1 {width just under the smallest model} -body {
    refused sugar::diode {*}$diode -w 0.415
} -match glob -result {*w 0.415 um is under the smallest 0.42 um}

test diode-1.2 {length just under the smallest model} -body {
    refused sugar::diode {*}$diode -l 0.345
} -match glob -result {*l 0.345 um is under the smallest 0.35 um}

test diode-1.3 {length just over the largest model} -body {
    refused sugar::diode {*}$diode -l 20.005
} -match glob -result {*l 20.005 um is over the largest 20 um}

test diode-1.4 {no unit} -body {
    refused sugar::diode {*}$diode -series 0
} -match glob -result {*series 0 is fewer than 1}

test diode-1.5 {a fraction of a unit} -body {
    refused sugar::diode {*}$diode -series 1.5
} -match glob -result {*series "1.5" is not a whole number}

test diode-1.6 {width that is not a number} -body {
    refused sugar::diode {*}$diode -w 0.84um
} -match glob -result {*w "0.84um" is not a number}

test diode-1.7 {unknown device type} -body {
    refused sugar::diode {*}$diode -type nokit
} -match glob -result {*type "nokit" is not one of nfet_01v8_lvt pfet_01v8_lvt}

test diode-1.8 {missing gate and drain net} -body {
    refused sugar::diode {*}$diode -drain ""
} -match glob -result {*net name drain is missing}

test diode-1.9 {missing source net} -body {
    refused sugar::diode {*}$diode -source ""
} -match glob -result {*net name source is missing}

test diode-1.10 {missing body net} -body {
    refused sugar::diode {*}$diode -body " "
} -match glob -result {*net name body is missing}

test diode-1.11 {gate on a side that is not top or bottom} -body {
    refused sugar::diode {*}$diode -gate_side left
} -match glob -result {*gate_side "left" is not top or bottom}

test diode-1.12 {unknown option} -body {
    refused sugar::diode {*}$diode -gate VB
} -match glob -result {*unknown option "-gate"*}

# Drawings

test diode-2.1 {smallest NMOS diode is clean and reports its terminals} -body {
    fresh
    set device [sugar::diode {*}$diode -w 0.42 -l 0.35 -series 1]
    tie $device
    list [drc_errors] [llength [dict get $device units]] [dict get $device gate net] [dict get $device gate layer] \
        [dict get $device drain net] [dict get $device drain layer] [dict get $device source net]
} -result {0 1 VB li VB m1 VSS}

test diode-2.2 {three NMOS units in series with the gate below are clean} -body {
    fresh
    set device [sugar::diode {*}$diode -series 3 -x 2 -y 3 -gate_side bottom]
    tie $device
    lassign [dict get $device gate box] a b c d
    lassign [dict get [lindex [dict get $device units] 0] diffusion] e f g h
    list [drc_errors] [llength [dict get $device units]] [expr {$d < $f}] \
        [lmap unit [dict get $device units] {dict get $unit drain net}]
} -result {0 3 1 {VB_1 VB_2 VB}}

test diode-2.3 {lowest unit's source is the diode's source} -body {
    fresh
    set device [sugar::diode {*}$diode -series 2]
    set first [lindex [dict get $device units] 0]
    list [dict get $first source net] [expr {[dict get $first source box] eq [dict get $device source box]}]
} -result {VSS 1}

test diode-2.4 {two PMOS units share one well and are clean} -body {
    fresh
    set device [sugar::diode -type pfet_01v8_lvt -w 2 -l 1 -series 2 -drain VP -source VDD -body VDD]
    tie $device
    list [drc_errors] [llength [dict get $device body well]] [dict get $device body net]
} -result {0 4 VDD}

cleanupTests
quit -noprompt
