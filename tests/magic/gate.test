# Gate tests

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
    magic::load gate_case_$cell_count -silent
    return gate_case_$cell_count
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

# Give the layer and the net of every terminal
proc terminals {gate} {
    set found {}
    foreach terminal [concat [dict get $gate inputs] [list [dict get $gate output]]] {
        lappend found [dict get $terminal net] [dict get $terminal layer]
    }
    foreach key {supply ground} {
        lappend found [dict get $gate $key net] [dict get $gate $key layer]
    }
    return $found
}

# Extract the current cell with its terminals as ports, and give its devices as type, drain, gate and source
proc extracted {cell gate} {
    foreach terminal [concat [dict get $gate inputs] [list [dict get $gate output]]] {
        sugar::pin -name [dict get $terminal net] -layer m1 -box [dict get $terminal box]
    }
    foreach key {supply ground} {
        sugar::pin -name [dict get $gate $key net] -layer m1 -box [dict get $gate $key box]
    }
    set folder [file join [tcltest::temporaryDirectory] gate_extraction]
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice
    cd $here
    set channel [open [file join $folder $cell.spice] r]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\w+)} $line -> drain gate_net source model]} {
            lappend devices [list $model $drain $gate_net $source]
        }
    }
    close $channel
    return $devices
}

set digital {-nmos {0.42 0.35 1} -pmos {0.42 1.0 1} -supply VDD -ground VSS}
set nand [concat $digital {-kind nand2 -inputs {A B} -output Y}]
set xor [concat $digital {-kind xor2 -inputs {A B} -output Y}]

# Refusals just past each limit

test gate-1.1 {NMOS width just under the smallest model} -body {
    refused sugar::gate {*}$nand -nmos {0.415 0.35 1}
} -match glob -result {*nmos w 0.415 um is under the smallest 0.42 um}

test gate-1.2 {PMOS width just under the smallest model} -body {
    refused sugar::gate {*}$nand -pmos {0.415 1.0 1}
} -match glob -result {*pmos w 0.415 um is under the smallest 0.42 um}

test gate-1.3 {NMOS length just under the smallest model} -body {
    refused sugar::gate {*}$nand -nmos {0.42 0.345 1}
} -match glob -result {*nmos l 0.345 um is under the smallest 0.35 um}

test gate-1.4 {PMOS length just under the smallest model} -body {
    refused sugar::gate {*}$xor -pmos {0.42 0.345 1}
} -match glob -result {*pmos l 0.345 um is under the smallest 0.35 um}

test gate-1.5 {PMOS length just over the largest model} -body {
    refused sugar::gate {*}$xor -pmos {0.42 20.005 1}
} -match glob -result {*pmos l 20.005 um is over the largest 20 um}

test gate-1.6 {NMOS length just over the largest model} -body {
    refused sugar::gate {*}$nand -nmos {0.42 20.005 1}
} -match glob -result {*nmos l 20.005 um is over the largest 20 um}

test gate-1.7 {NMOS without a finger} -body {
    refused sugar::gate {*}$nand -nmos {0.42 0.35 0}
} -match glob -result {*nmos fingers 0 is fewer than 1}

test gate-1.8 {a fraction of a PMOS finger} -body {
    refused sugar::gate {*}$nand -pmos {0.42 1.0 1.5}
} -match glob -result {*pmos fingers "1.5" is not a whole number}

test gate-1.9 {width that is not a number} -body {
    refused sugar::gate {*}$xor -nmos {0.42u 0.35 1}
} -match glob -result {*nmos w "0.42u" is not a number}

test gate-1.10 {unknown kind} -body {
    refused sugar::gate {*}$nand -kind nokit
} -match glob -result {*kind "nokit" is not one of inverter nand2 nor2 xor2}

test gate-1.11 {missing output net} -body {
    refused sugar::gate {*}$nand -output ""
} -match glob -result {*net name output is missing}

test gate-1.12 {missing second input net} -body {
    refused sugar::gate {*}$xor -inputs {A ""}
} -match glob -result {*net name input b is missing}

test gate-1.13 {missing supply net} -body {
    refused sugar::gate {*}$nand -supply " "
} -match glob -result {*net name supply is missing}

test gate-1.14 {one input for a gate of two} -body {
    refused sugar::gate {*}$nand -inputs A
} -match glob -result {*inputs "A" is not 2 net names, one for each input of nand2}

test gate-1.15 {one net on two terminals} -body {
    refused sugar::gate {*}$xor -inputs {A Y}
} -match glob -result {*net "Y" is given to two terminals, which would join them}

test gate-1.16 {NMOS given as two numbers} -body {
    refused sugar::gate {*}$nand -nmos {0.42 0.35}
} -match glob -result {*nmos "0.42 0.35" is not {w l fingers}}

test gate-1.17 {height just under the smallest} -body {
    lassign [sugar::gate_extent -kind nand2 -nmos {0.42 0.35 1} -pmos {0.42 1.0 1}] width height
    refused sugar::gate {*}$nand -height [expr {$height - 0.005}]
} -match glob -result {*height 4.605 um is under the smallest 4.61 um}

test gate-1.18 {corner that is not a number} -body {
    refused sugar::gate {*}$nand -x 1,5
} -match glob -result {*x "1,5" is not a number}

test gate-1.19 {unknown option} -body {
    refused sugar::gate {*}$nand -fingers 2
} -match glob -result {*unknown option "-fingers"*}

test gate-1.20 {extent of an unknown kind} -body {
    refused sugar::gate_extent -kind nokit -nmos {0.42 0.35 1} -pmos {0.42 1.0 1}
} -match glob -result {*kind "nokit" is not one of inverter nand2 nor2 xor2}

# Drawings of each kind

test gate-2.1 {smallest inverter is clean and gives its terminals in metal 1} -body {
    fresh
    set gate [sugar::gate -kind inverter -nmos {0.42 0.35 1} -pmos {0.42 0.35 1} -inputs A -output Y \
        -supply VDD -ground VSS]
    list [drc_errors] [terminals $gate] [llength [dict get $gate devices]] [dict size [dict get $gate tracks]]
} -result {0 {A m1 Y m1 VDD m1 VSS m1} 1 0}

test gate-2.2 {NAND of the digital sizes is clean, its supply rail above its ground rail} -body {
    fresh
    set gate [sugar::gate {*}$nand -x 1 -y 2]
    lassign [dict get $gate supply box] a b c d
    lassign [dict get $gate ground box] e f g h
    list [drc_errors] [terminals $gate] [expr {$f == 2 && $b > $h}] [dict get $gate height] \
        [expr {[dict get $gate well] ne ""}]
} -result {0 {A m1 B m1 Y m1 VDD m1 VSS m1} 1 4.610 1}

test gate-2.3 {NOR of two NMOS fingers and three PMOS fingers is clean} -body {
    fresh
    set gate [sugar::gate -kind nor2 -nmos {1.0 0.5 2} -pmos {2.0 1.0 3} -inputs {A B} -output Y \
        -supply VDD -ground VSS]
    list [drc_errors] [terminals $gate] \
        [lmap device [dict get $gate devices] {dict get $device pmos fingers}]
} -result {0 {A m1 B m1 Y m1 VDD m1 VSS m1} {3 3}}

test gate-2.4 {XOR of the digital sizes is clean and runs its four inner nets on tracks} -body {
    fresh
    set gate [sugar::gate {*}$xor]
    list [drc_errors] [terminals $gate] [llength [dict get $gate devices]] \
        [lsort [dict keys [dict get $gate tracks]]]
} -result {0 {A m1 B m1 Y m1 VDD m1 VSS m1} 6 {A B Y_a_bar Y_b_bar}}

test gate-2.5 {XOR of two fingers at a typical size is clean} -body {
    fresh
    set gate [sugar::gate {*}$xor -nmos {2.0 1.0 2} -pmos {2.0 1.0 2}]
    drc_errors
} -result 0

# Connections

test gate-3.1 {extracted NAND stacks A over B to ground and puts both PMOS on the output} -body {
    set cell [fresh]
    set devices [extracted $cell [sugar::gate {*}$nand]]
    lsort [lmap device $devices {
        lassign $device model drain gate source
        set ends [lmap net [list $drain $source] {expr {$net in {Y VSS VDD} ? $net : "inner"}}]
        list $model $gate {*}[lsort $ends]
    }]
} -result {{nfet_01v8_lvt A Y inner} {nfet_01v8_lvt B VSS inner} {pfet_01v8_lvt A VDD Y} {pfet_01v8_lvt B VDD Y}}

test gate-3.2 {extracted XOR holds twelve devices, every one of them on the gate's nets} -body {
    set cell [fresh]
    set devices [extracted $cell [sugar::gate {*}$xor]]
    set gates [lsort [lmap device $devices {lindex $device 2}]]
    list [llength $devices] [llength [lsearch -all $gates A]] [llength [lsearch -all $gates B]] \
        [llength [lsearch -all -regexp $devices {Y}]]
} -result {12 4 4 4}

# Heights and rows

test gate-4.1 {gate at exactly the smallest height is accepted} -body {
    fresh
    lassign [sugar::gate_extent -kind xor2 -nmos {0.42 0.35 1} -pmos {0.42 1.0 1}] width height
    set gate [sugar::gate {*}$xor -height $height]
    list [expr {[dict get $gate height] == $height}] [expr {[dict get $gate width] == $width}]
} -result {1 1}

test gate-4.2 {small inverter stretched to a large one's height shares its rails and stays clean} -body {
    fresh
    set large {-nmos {0.84 0.35 4} -pmos {1.0 1.0 8}}
    lassign [sugar::gate_extent -kind inverter {*}$large] width height
    set first [sugar::gate -kind inverter {*}$digital -inputs A -output X -height $height]
    set second [sugar::gate -kind inverter {*}$large -inputs X -output Y -supply VDD -ground VSS \
        -x [lindex [dict get $first bbox] 2]]
    list [drc_errors] [expr {[lindex [dict get $first supply box] 1] == [lindex [dict get $second supply box] 1]}] \
        [dict get $first height]
} -result {0 1 5.610}

test gate-4.3 {gates of every kind side by side are clean} -body {
    fresh
    set x 0
    foreach kind {xor2 inverter nand2 nor2 xor2} {
        set inputs [expr {$kind eq "inverter" ? "A$x" : [list A$x B$x]}]
        set gate [sugar::gate -kind $kind {*}$digital -inputs $inputs -output Y$x -x $x]
        set x [lindex [dict get $gate bbox] 2]
    }
    drc_errors
} -result 0

cleanupTests
quit -noprompt
