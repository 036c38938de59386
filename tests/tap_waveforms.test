# Tap waveform tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
tcltest::configure -verbose {start pass body error} {*}$argv
set cases [file join $root tests cases tap_waveforms_study]
source [file join $root sizing tap_waveforms.tcl]

# Make rows of three taps: tap 0 a triangle from 0 to 1 V and back over 40 ns, taps 1 and 2 at 0.5 V and 0.25 V
proc triangle_rows {} {
    set rows {}
    for {set step 0} {$step <= 80} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {fmod($step, 40) / 20.0}]
        set tap0 [expr {$phase <= 1 ? $phase : 2 - $phase}]
        lappend rows [list $time 1.0 $tap0 0.5 0.25]
    }
    return $rows
}

test tap_waveforms-1.1 {crossings of a triangle with a level, in order and direction} -body {
    set found {}
    foreach crossing [tapwave::crossings [triangle_rows] 0 1 -1] {
        lappend found [format %.1f [expr {[lindex $crossing 0] * 1e9}]] [lindex $crossing 1]
    }
    set found
} -result {10.0 rising 30.0 falling 50.0 rising 70.0 falling}

test tap_waveforms-1.2 {the start time drops earlier crossings} -body {
    llength [tapwave::crossings [triangle_rows] 0 1 40e-9]
} -result 2

# Pairs (0,1) cross at 10, 30, 50, 70 ns, (1,2) never, (2,0) at 5, 35, 45, 75 ns
test tap_waveforms-2.1 {the shortest time between crossings of any pair} -body {
    format %.1f [expr {[tapwave::shortest_delay [triangle_rows] 3 -1] * 1e9}]
} -result 5.0

test tap_waveforms-2.2 {too few crossings fail} -body {
    tapwave::shortest_delay [lrange [triangle_rows] 0 12] 3 -1
} -returnCodes error -match glob -result {only 2 tap crossings after *}

test tap_waveforms-3.1 {an excerpt keeps moving samples, times from the crossing in ns} -body {
    set lines [tapwave::excerpt [triangle_rows] 0 1 10e-9 2e-9 2e-9 0.01]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {5 {-2.0000 0.40000 0.50000} {2.0000 0.60000 0.50000}}

test tap_waveforms-3.2 {an excerpt outside the samples fails} -body {
    tapwave::excerpt [triangle_rows] 0 1 1e-6 2e-9 2e-9 0.01
} -returnCodes error -match glob -result {no samples around the crossing at *}

foreach {name file message} {
    4.1 garbled.txt {garbled.txt:3 "x" is not a number}
    4.2 short_row.txt {short_row.txt:2: 4 fields, not 5}
    4.3 header_only.txt {header_only.txt holds no samples}
    4.4 missing.txt {can't read}
} {
    test tap_waveforms-$name "a bad samples file fails: $file" -body {
        tapwave::read_samples [file join $cases $file] 3
    } -returnCodes error -match glob -result "*$message*"
}

cleanupTests
