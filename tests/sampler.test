# Sampler bench tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases sampler]
source [file join $root measure sampler.tcl]

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Write a decision run of four clocks of 100 ns at 1.2 V
# Q settles to each expected value DELAYS after the edges of clocks 1 to 3, and INP draws 2 fC after each edge.
proc decision_rows {delays {final_level ""}} {
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set clock [expr {int(($time - 10e-9) / 100e-9)}]
        set phase [expr {$time - 10e-9 - $clock * 100e-9}]
        set clk [expr {$time >= 10e-9 && $phase >= 0 && $phase < 50e-9 ? 1.2 : 0.0}]
        set q 0.0
        for {set past 1} {$past <= 3} {incr past} {
            set edge [expr {10e-9 + $past * 100e-9}]
            if {$time >= $edge + [lindex $delays [expr {$past - 1}]] * 1e-9} {
                set q [expr {$past % 2 ? 1.2 : 0.0}]
            }
        }
        if {$final_level ne "" && $time > 330e-9} {
            set q $final_level
        }
        set inp [expr {$time >= 10e-9 && $phase >= 0 && $phase < 2e-9 ? 1e-6 : 0.0}]
        lappend rows [list $time $clk $q $inp [expr {-$inp / 2}]]
    }
    return $rows
}

test sampler-1.1 {tap waveforms are read with their delay} -body {
    set taps [sampler::read_taps [file join $cases taps_good.txt]]
    list [dict get $taps corner] [dict get $taps pair] [near [dict get $taps delay] 20e-9] \
        [llength [dict get $taps rising]] [llength [dict get $taps falling]]
} -result {tt {3 4} 1 3 3}

foreach {name file message} {
    2.1 taps_garbled.txt {taps_garbled.txt:7 "oops" is not a number}
    2.2 taps_no_falling.txt {has no falling}
    2.3 taps_no_end.txt {section falling has no end}
    2.4 taps_time_back.txt {taps_time_back.txt:8: time -10 ns does not follow 0 ns}
    2.5 taps_negative_delay.txt {taps_negative_delay.txt:4: stage delay -1 ns is not positive}
    2.6 taps_short_window.txt {the rising section does not span the search}
    2.7 taps_unknown_line.txt {taps_unknown_line.txt:4: can't read "swing 0.6"}
    2.8 taps_missing.txt {can't read}
} {
    test sampler-$name "a bad tap file fails: $file" -body {
        sampler::read_taps [file join $cases $file]
    } -returnCodes error -match glob -result "*$message*"
}

# Rising flip 3 ns before the crossing, falling flip 1 ns before it, shortest stage delay 20 ns
test sampler-3.1 {instants and their share of the stage delay} -body {
    set figures [sampler::instants -3e-9 -1e-9 20e-9]
    list [near [dict get $figures rising] 3e-9] [near [dict get $figures falling] 1e-9] \
        [near [dict get $figures share] 10.0]
} -result {1 1 1}

test sampler-3.2 {the difference is the same in the other order} -body {
    near [dict get [sampler::instants -1e-9 -3e-9 20e-9] share] 10.0
} -result 1

# A quarter of the stage delay is 25 %, and 5.01 ns of 20 ns is just past it
test sampler-3.3 {an instant difference just past a quarter of the stage delay} -body {
    expr {[dict get [sampler::instants -6.01e-9 -1e-9 20e-9] share] > 25}
} -result 1

test sampler-3.4 {a stage delay of zero fails} -body {
    sampler::instants -3e-9 -1e-9 0
} -returnCodes error -result {shortest stage delay 0 s is not positive}

test sampler-4.1 {decision times and kick charge of a clean run} -body {
    set result [sampler::decisions [decision_rows {5 7 6}] 1.2 4]
    set times {}
    foreach time [dict get $result times] {
        lappend times [format %.2f [expr {$time * 1e9}]]
    }
    set kick [expr {[sampler::largest [dict get $result kicks] kick] * 1e15}]
    list $times [dict get $result wrong] [expr {abs($kick - 2.0) < 0.1}]
} -result {{5.00 7.00 6.00} 0 1}

test sampler-4.2 {a wrong decision is counted} -body {
    dict get [sampler::decisions [decision_rows {5 7 6} 0.0] 1.2 4] wrong
} -result 1

test sampler-4.3 {an undecided output fails} -body {
    sampler::decisions [decision_rows {5 7 6} 0.6] 1.2 4
} -returnCodes error -result {Q is undecided at 0.6 V in clock 3}

test sampler-4.4 {a decision that comes after the clock falls is wrong} -body {
    dict get [sampler::decisions [decision_rows {5 70 6}] 1.2 4] wrong
} -result 1

# Q drops back to 0 V in the reset half of clock 1, after it was right at the end of the evaluation
test sampler-4.6 {a decision that is lost in the reset half is wrong} -body {
    set rows {}
    foreach row [decision_rows {5 7 6}] {
        if {[lindex $row 0] > 170e-9 && [lindex $row 0] < 210e-9} {
            lset row 2 0.0
        }
        lappend rows $row
    }
    dict get [sampler::decisions $rows 1.2 4] wrong
} -result 1

test sampler-4.5 {too few clock edges fail} -body {
    sampler::decisions [lrange [decision_rows {5 7 6}] 0 2000] 1.2 4
} -returnCodes error -result {2 rising and 2 falling clock edges, not 4 each}

test sampler-5.1 {the largest of unequal values} -body {
    list [sampler::largest {1 -3 2} kick] [sampler::largest {-3 2 1} kick] [sampler::largest {2 1 -3} kick]
} -result {3 3 3}

test sampler-5.2 {no value fails} -body {
    sampler::largest {} "decision time"
} -returnCodes error -result {no decision time was measured}

test sampler-5.3 {a value that is not a number fails} -body {
    sampler::largest {1 nan} kick
} -returnCodes error -result {kick "nan" is not a number}

# 1 uA for 2 ns is 2 fC
test sampler-6.1 {a pulse of current integrates to its charge} -body {
    set rows {{0 0 0 0 0} {1e-9 0 0 1e-6 0} {3e-9 0 0 1e-6 0} {4e-9 0 0 0 0}}
    format %.4f [expr {[sampler::charge $rows 3 0 4e-9] * 1e15}]
} -result 3.0000

test sampler-6.2 {printed values are read, and a missing one fails} -body {
    set path [file join [tcltest::temporaryDirectory] printed.txt]
    set channel [open $path w]
    puts $channel "q_early = 1.2e-05\nflip = -2.5e-09"
    close $channel
    set code [catch {sampler::read_printed $path {q_early q_late flip}} message]
    file delete $path
    if {$code} {
        error $message
    }
    return $message
} -returnCodes error -match glob -result {*has no q_late}

test sampler-6.3 {a garbled printed value fails} -body {
    set path [file join [tcltest::temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "flip = 2.5e-0x9"
    close $channel
    set code [catch {sampler::read_printed $path flip} message]
    file delete $path
    if {$code} {
        error $message
    }
    return $message
} -returnCodes error -match glob -result {flip in * "2.5e-0x9" is not a number}

# 8 clocks with 400 fC into the slice and 3 pC into the driver at 1.3 V: (400 + 100) fC x 1.3 V / 8 = 81.25 fJ
test sampler-6.4 {the slice energy takes a 30th of the driver} -body {
    format %.3f [expr {[sampler::slice_energy -400e-15 -3e-12 1.3 8] * 1e15}]
} -result 81.250

test sampler-6.5 {a supply that takes charge back fails} -body {
    sampler::slice_energy -400e-15 1e-15 1.3 8
} -returnCodes error -result {a supply takes charge back: slice -400e-15 C, driver 1e-15 C}

test sampler-6.6 {a garbled charge fails} -body {
    sampler::slice_energy -400e-1x5 -3e-12 1.3 8
} -returnCodes error -result {charge "-400e-1x5" is not a number}

test sampler-7.1 {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {sampler::main} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_CORNER is not set; run the bench through signoff}}

cleanupTests
