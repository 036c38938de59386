# Sugar library tests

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
    magic::load library_case_$cell_count -silent
    return library_case_$cell_count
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

set nmos {-type nfet_01v8_lvt -w 1 -l 0.35 -gate G -source S -drain D -body B}
set ring_options {-stages 3 -ring 1 -nmos {0.42 0.35 1} -pmos {0.84 1 1} -loads {2 2 2} -load_l 2
    -reset {0.42 0.35} -taps TAP -supply RING -ground VSS -reset_net RST}
set bucket_options [concat $ring_options {-loads {} -bucket {0.42 0.35 1} -bucket_gate VB}]

# Transistor refusals just past each limit

test mos-1.1 {width just under the smallest model} -body {
    refused sugar::mos {*}$nmos -w 0.415
} -match glob -result {*w 0.415 um is under the smallest 0.42 um}

test mos-1.2 {length just under the smallest model} -body {
    refused sugar::mos {*}$nmos -l 0.345
} -match glob -result {*l 0.345 um is under the smallest 0.35 um}

test mos-1.3 {length just over the largest model} -body {
    refused sugar::mos {*}$nmos -l 20.005
} -match glob -result {*l 20.005 um is over the largest 20 um}

test mos-1.4 {no finger} -body {
    refused sugar::mos {*}$nmos -fingers 0
} -match glob -result {*fingers 0 is fewer than 1}

test mos-1.5 {a fraction of a finger} -body {
    refused sugar::mos {*}$nmos -fingers 1.5
} -match glob -result {*fingers "1.5" is not a whole number}

test mos-1.6 {width that is not a number} -body {
    refused sugar::mos {*}$nmos -w 1u
} -match glob -result {*w "1u" is not a number}

test mos-1.7 {unknown device type} -body {
    refused sugar::mos {*}$nmos -type nokit
} -match glob -result {*type "nokit" is not one of nfet_01v8_lvt pfet_01v8_lvt}

test mos-1.8 {missing gate net} -body {
    refused sugar::mos {*}$nmos -gate ""
} -match glob -result {*net name gate is missing}

test mos-1.9 {missing body net} -body {
    refused sugar::mos {*}$nmos -body ""
} -match glob -result {*net name body is missing}

test mos-1.10 {gate on a side that is not top or bottom} -body {
    refused sugar::mos {*}$nmos -gate_side left
} -match glob -result {*gate_side "left" is not top or bottom}

test mos-1.11 {unknown option} -body {
    refused sugar::mos {*}$nmos -width 1
} -match glob -result {*unknown option "-width"*}

# Transistor drawings

test mos-2.1 {smallest NMOS is clean and reports its terminals} -body {
    fresh
    set device [sugar::mos {*}$nmos -w 0.42 -l 0.35]
    list [drc_errors] [dict get $device gate net] [dict get $device drain layer] \
        [llength [dict get $device source box]] [dict get $device drain x]
} -result {0 G m1 4 0.785}

test mos-2.2 {three-finger PMOS with its gate below is clean} -body {
    fresh
    set device [sugar::mos -type pfet_01v8_lvt -w 2 -l 1 -fingers 3 -x 5 -y 5 -gate_side bottom \
        -gate G -source S -drain D -body B]
    lassign [dict get $device gate box] a b c d
    lassign [dict get $device diffusion] e f g h
    list [drc_errors] [llength [dict get $device drain x]] [llength [dict get $device source x]] [expr {$d < $f}]
} -result {0 2 2 1}

test mos-2.3 {two-finger NMOS puts drains at both ends} -body {
    fresh
    set device [sugar::mos {*}$nmos -fingers 2]
    list [drc_errors] [dict get $device drain x] [dict get $device source x]
} -result {0 {0.145 1.425} 0.785}

# MIM capacitor

test mimcap-1.1 {width just under the kit's smallest} -body {
    refused sugar::mimcap -w 1.995 -l 2 -top T -bottom B
} -match glob -result {*w 1.995 um is under the smallest 2 um}

test mimcap-1.2 {length just under the kit's smallest} -body {
    refused sugar::mimcap -w 2 -l 1.995 -top T -bottom B
} -match glob -result {*l 1.995 um is under the smallest 2 um}

test mimcap-1.3 {length that is not a number} -body {
    refused sugar::mimcap -w 2 -l two -top T -bottom B
} -match glob -result {*l "two" is not a number}

test mimcap-1.4 {missing top net} -body {
    refused sugar::mimcap -w 2 -l 2 -top "" -bottom B
} -match glob -result {*net name top is missing}

test mimcap-2.1 {smallest capacitor is clean} -body {
    fresh
    set cap [sugar::mimcap -w 2 -l 2 -x 1 -y 1 -top T -bottom B]
    list [drc_errors] [dict get $cap capacitor] [dict get $cap top layer] [dict get $cap bottom box]
} -result {0 {1.000 1.000 3.000 3.000} m4 {0.860 0.860 3.140 3.140}}

# Guard ring

test guardring-1.1 {width just under a contacted tap} -body {
    refused sugar::guardring -box {0 0 5 5} -width 0.405 -net VSS
} -match glob -result {*width 0.405 um is under the smallest 0.41 um}

test guardring-1.2 {unknown tap type} -body {
    refused sugar::guardring -box {0 0 5 5} -type nokit -net VSS
} -match glob -result {*type "nokit" is not ptap or ntap}

test guardring-1.3 {missing net} -body {
    refused sugar::guardring -box {0 0 5 5} -net ""
} -match glob -result {*net name net is missing}

test guardring-1.4 {box without area} -body {
    refused sugar::guardring -box {0 0 0 5} -net VSS
} -match glob -result {*box "0 0 0 5" has no area}

test guardring-1.5 {garbled box} -body {
    refused sugar::guardring -box {0 0 5} -net VSS
} -match glob -result {*box "0 0 5" is not four numbers}

test guardring-2.1 {p-tap ring around an NMOS is clean} -body {
    fresh
    sugar::mos {*}$nmos -x 1 -y 1
    set guard [sugar::guardring -box {0 0 3 3.5} -width 0.41 -net VSS]
    list [drc_errors] [dict get $guard outer]
} -result {0 {-0.410 -0.410 3.410 3.910}}

test guardring-2.2 {n-tap ring in its well is clean} -body {
    fresh
    set guard [sugar::guardring -box {0 0 4 4} -type ntap -net VDD]
    list [drc_errors] [dict get $guard type]
} -result {0 ntap}

test guardring-2.3 {n-tap ring at the smallest width is clean} -body {
    fresh
    sugar::guardring -box {0 0 4 4} -type ntap -width 0.41 -net VDD
    drc_errors
} -result 0

test guardring-2.4 {n-tap ring widens its well outward to the smallest well width} -body {
    fresh
    set guard [sugar::guardring -box {0 0 4 4} -type ntap -width 0.41 -net VDD]
    list [dict get $guard outer] [dict get $guard well]
} -result {{-0.410 -0.410 4.410 4.410} {-0.660 -0.660 4.660 4.660}}

test guardring-2.5 {p-tap ring draws no well} -body {
    fresh
    set guard [sugar::guardring -box {0 0 4 4} -type ptap -width 0.41 -net VSS]
    list [drc_errors] [dict get $guard well]
} -result {0 {}}

# Vias and pins

test via-1.1 {layer below the start} -body {
    refused sugar::via -from m2 -to m1 -x 0 -y 0
} -match glob -result {*to "m1" is not a layer above m2}

test via-1.2 {unknown start layer} -body {
    refused sugar::via -from nokit -to m4 -x 0 -y 0
} -match glob -result {*from "nokit" is not one of li m1 m2 m3 m4}

test via-1.3 {garbled centre} -body {
    refused sugar::via -from li -to m1 -x 0,1 -y 0
} -match glob -result {*x "0,1" is not a number}

test via-2.1 {stack from li to metal 4 is clean} -body {
    fresh
    set stack [sugar::via -from li -to m4 -x 1 -y 1]
    list [drc_errors] [dict keys $stack] [dict get $stack m4]
} -result {0 {li m1 m2 m3 m4} {0.750 0.750 1.250 1.250}}

test pin-1.1 {missing name} -body {
    refused sugar::pin -name "" -layer m1 -box {0 0 1 1}
} -match glob -result {*net name name is missing}

test pin-1.2 {layer that is not metal} -body {
    refused sugar::pin -name A -layer li -box {0 0 1 1}
} -match glob -result {*layer "li" is not one of m1 m2 m3 m4}

test pin-2.1 {pin is a labelled port on its metal} -body {
    fresh
    sugar::pin -name OUT -layer m2 -box {0 0 1 1}
    set index [magic::port first]
    list [magic::port $index name] [magic::port $index index]
} -result {OUT 1}

# Inverter chain refusals

test invchain-1.1 {even ring} -body {
    refused sugar::invchain {*}$ring_options -stages 4 -loads {2 2 2 2}
} -match glob -result {*stages 4 is not an odd count of at least 3*}

test invchain-1.2 {no stage} -body {
    refused sugar::invchain {*}$ring_options -ring 0 -stages 0 -loads {}
} -match glob -result {*stages 0 is fewer than 1}

test invchain-1.3 {NMOS width just under the smallest model} -body {
    refused sugar::invchain {*}$ring_options -nmos {0.415 0.35 1}
} -match glob -result {*nmos w 0.415 um is under the smallest 0.42 um}

test invchain-1.4 {PMOS length just under the smallest model} -body {
    refused sugar::invchain {*}$ring_options -pmos {0.84 0.345 1}
} -match glob -result {*pmos l 0.345 um is under the smallest 0.35 um}

test invchain-1.5 {PMOS without a finger} -body {
    refused sugar::invchain {*}$ring_options -pmos {0.84 1 0}
} -match glob -result {*pmos fingers 0 is fewer than 1}

test invchain-1.6 {reset length just over the largest model} -body {
    refused sugar::invchain {*}$ring_options -reset {0.42 20.005}
} -match glob -result {*reset l 20.005 um is over the largest 20 um}

test invchain-1.7 {load just under the kit's smallest} -body {
    refused sugar::invchain {*}$ring_options -loads {2 1.995 2}
} -match glob -result {*load width 1.995 um is under the smallest 2 um}

test invchain-1.8 {one load short} -body {
    refused sugar::invchain {*}$ring_options -loads {2 2}
} -match glob -result {*loads holds 2 widths for 3 stages}

test invchain-1.9 {garbled load length} -body {
    refused sugar::invchain {*}$ring_options -load_l {}
} -match glob -result {*load_l "" is not a number}

test invchain-1.10 {missing supply net} -body {
    refused sugar::invchain {*}$ring_options -supply ""
} -match glob -result {*net name supply is missing}

test invchain-1.11 {missing reset net} -body {
    refused sugar::invchain {*}$ring_options -reset_net ""
} -match glob -result {*net name reset_net is missing}

test invchain-1.12 {NMOS given as two numbers} -body {
    refused sugar::invchain {*}$ring_options -nmos {0.42 0.35}
} -match glob -result {*nmos "0.42 0.35" is not {w l fingers}}

test invchain-1.13 {bucket width just under the smallest model} -body {
    refused sugar::invchain {*}$bucket_options -bucket {0.415 0.35 1}
} -match glob -result {*bucket w 0.415 um is under the smallest 0.42 um}

test invchain-1.14 {bucket length just under the smallest model} -body {
    refused sugar::invchain {*}$bucket_options -bucket {0.42 0.345 1}
} -match glob -result {*bucket l 0.345 um is under the smallest 0.35 um}

test invchain-1.15 {bucket length just over the largest model} -body {
    refused sugar::invchain {*}$bucket_options -bucket {0.42 20.005 1}
} -match glob -result {*bucket l 20.005 um is over the largest 20 um}

test invchain-1.16 {bucket without a finger} -body {
    refused sugar::invchain {*}$bucket_options -bucket {0.42 0.35 0}
} -match glob -result {*bucket fingers 0 is fewer than 1}

test invchain-1.17 {bucket width that is not a number} -body {
    refused sugar::invchain {*}$bucket_options -bucket {wide 0.35 1}
} -match glob -result {*bucket w "wide" is not a number}

test invchain-1.18 {bucket given as two numbers} -body {
    refused sugar::invchain {*}$bucket_options -bucket {0.42 0.35}
} -match glob -result {*bucket "0.42 0.35" is not {w l fingers}}

test invchain-1.19 {bucket without a gate net} -body {
    refused sugar::invchain {*}$bucket_options -bucket_gate ""
} -match glob -result {*net name bucket_gate is missing}

test invchain-1.20 {neither a MIM nor a bucket} -body {
    refused sugar::invchain {*}$ring_options -loads {}
} -match glob -result {*neither loads nor bucket is given, and every stage needs a load}

test invchain-1.21 {bucket gate net without a bucket} -body {
    refused sugar::invchain {*}$ring_options -bucket_gate VB
} -match glob -result {*bucket_gate "VB" is given without a bucket}

# Inverter chain drawings

test invchain-1.22 {bucket fingers for two of three stages} -body {
    refused sugar::invchain {*}$bucket_options -bucket {0.42 0.35 {1 2}}
} -match glob -result {*bucket fingers "1 2" is neither one count nor one for each of 3 stages}

test invchain-1.23 {bucket without a finger on one stage} -body {
    refused sugar::invchain {*}$bucket_options -bucket {0.42 0.35 {1 0 1}}
} -match glob -result {*bucket fingers 0 is fewer than 1}

test invchain-2.1 {three-stage ring in its guard ring is clean and brings every node out} -body {
    fresh
    set chain [sugar::invchain {*}$ring_options]
    sugar::guardring -box [dict get $chain core] -width 0.6 -net VSS
    list [drc_errors] [lsort [dict keys [dict get $chain taps]]] \
        [dict get $chain supply name] [dict get $chain reset name]
} -result {0 {0 1 2} RING RST}

test invchain-2.2 {open chain of two stages has three nodes} -body {
    fresh
    set chain [sugar::invchain {*}$ring_options -ring 0 -stages 2 -loads {2 3} -nmos {1 0.5 2} -pmos {2 1 3}]
    sugar::guardring -box [dict get $chain core] -width 0.6 -net VSS
    list [drc_errors] [lsort [dict keys [dict get $chain taps]]]
} -result {0 {0 1 2}}

test invchain-2.3 {three-stage ring with the smallest buckets and no MIM is clean} -body {
    fresh
    set chain [sugar::invchain {*}$bucket_options]
    sugar::guardring -box [dict get $chain core] -width 0.6 -net VSS
    list [drc_errors] [lsort [dict keys [dict get $chain taps]]] [dict get $chain bucket_gate name] \
        [llength [dict get $chain buckets]] [llength [dict get $chain loads]] \
        [lsort -unique [lmap load [dict get $chain buckets] {dict get $load gate net}]]
} -result {0 {0 1 2} VB 3 0 VB}

test invchain-2.4 {ring with buckets under its MIMs is clean} -body {
    fresh
    set chain [sugar::invchain {*}$ring_options -bucket {4.1 4.1 1} -bucket_gate VB]
    sugar::guardring -box [dict get $chain core] -width 0.6 -net VSS
    list [drc_errors] [llength [dict get $chain buckets]] [llength [dict get $chain loads]]
} -result {0 3 3}

test invchain-2.5 {open chain with two-finger buckets puts each bucket's source and drain on its node} -body {
    fresh
    set chain [sugar::invchain {*}$ring_options -ring 0 -stages 2 -loads {2 2} -bucket {2 1 2} -bucket_gate VB]
    sugar::guardring -box [dict get $chain core] -width 0.6 -net VSS
    list [drc_errors] [lmap load [dict get $chain buckets] {list [dict get $load source net] [dict get $load drain net]}]
} -result {0 {{TAP1 TAP1} {TAP2 TAP2}}}

test invchain-2.6 {ring of five stands its stages on alternate columns and comes back between them} -body {
    fresh
    set chain [sugar::invchain {*}$ring_options -stages 5 -loads {2 2 2 2 2}]
    sugar::guardring -box [dict get $chain core] -width 0.6 -net VSS
    list [drc_errors] [lsort -real -indices [dict get $chain drains]] [llength [dict get $chain tracks]]
} -result {0 {0 4 1 3 2} 3}

test invchain-2.7 {open chain keeps its stages in order on one track} -body {
    fresh
    set chain [sugar::invchain {*}$ring_options -ring 0 -stages 3]
    list [lsort -real -indices [dict get $chain drains]] [llength [dict get $chain tracks]]
} -result {{0 1 2} 1}

test invchain-2.8 {one stage's bucket of three fingers widens every column and stays clean} -body {
    fresh
    set even [sugar::invchain {*}$ring_options -bucket {1 1 1} -bucket_gate VB]
    fresh
    set chain [sugar::invchain {*}$ring_options -bucket {1 1 {1 3 1}} -bucket_gate VB]
    sugar::guardring -box [dict get $chain core] -width 0.6 -net VSS
    list [drc_errors] [lmap load [dict get $chain buckets] {dict get $load fingers}] \
        [expr {[dict get $chain pitch] > [dict get $even pitch]}]
} -result {0 {1 3 1} 1}

cleanupTests
quit -noprompt
