# Supply shift tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases supply]
set script [file join $root measure supply.tcl]
source $script

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}]
}

# Give the shift of three frequencies at 1.1, 1.2 and 1.3 V
proc shift_of {f_low f_mid f_high} {
    dict get [supply::shift {1.1 1.2 1.3} [list $f_low $f_mid $f_high]] fshift_pct
}

# Largest less smallest over the frequency at 1.2 V, with the extremes in every position
test supply-1.1 {frequency rising with VDD} -body {
    near [shift_of 1.2e6 1.212e6 1.218e6] [expr {100 * 0.018 / 1.212}]
} -result 1

test supply-1.2 {frequency falling with VDD} -body {
    near [shift_of 1.218e6 1.212e6 1.2e6] [expr {100 * 0.018 / 1.212}]
} -result 1

test supply-1.3 {largest at 1.2 V} -body {
    near [shift_of 1.2e6 1.206e6 1.203e6] [expr {100 * 0.006 / 1.206}]
} -result 1

test supply-1.4 {smallest at 1.2 V} -body {
    near [shift_of 1.206e6 1.2e6 1.203e6] [expr {100 * 0.006 / 1.2}]
} -result 1

test supply-1.5 {flat ring shifts by nothing} -body {
    shift_of 1.2e6 1.2e6 1.2e6
} -result 0.0

test supply-1.6 {pairs in any order} -body {
    set shuffled [supply::shift {1.3 1.1 1.2} {1.218e6 1.2e6 1.212e6}]
    list [near [dict get $shuffled fshift_pct] [expr {100 * 0.018 / 1.212}]] [dict get $shuffled frequencies_hz]
} -result {1 {1.2e6 1.212e6 1.218e6}}

test supply-1.7 {supply a hair off its step} -body {
    near [dict get [supply::shift {1.1 1.2000011 1.3} {1.2e6 1.212e6 1.218e6}] fshift_pct] \
        [expr {100 * 0.018 / 1.212}]
} -result 1

test supply-1.8 {smallest positive frequency} -body {
    near [shift_of 1.2e6 1.212e6 1e-300] [expr {100 * 1.212e6 / 1.212e6}] 1e-6
} -result 1

# Refuse inputs
test supply-2.1 {supply just past the step tolerance} -body {
    supply::shift {1.1 1.2000013 1.3} {1.2e6 1.212e6 1.218e6}
} -returnCodes error -match glob -result {supply 1.2000013 V is not one of the steps (1.1 1.2 1.3 V)}

test supply-2.2 {zero frequency} -body {
    shift_of 1.2e6 0 1.218e6
} -returnCodes error -result {frequency 0 at 1.2 V is not positive}

test supply-2.3 {negative frequency} -body {
    shift_of 1.2e6 1.212e6 -1.218e6
} -returnCodes error -result {frequency -1.218e6 at 1.3 V is not positive}

test supply-2.4 {missing frequency} -body {
    supply::shift {1.1 1.2 1.3} {1.2e6 1.212e6}
} -returnCodes error -result {3 supply values but 2 frequencies}

test supply-2.5 {missing step} -body {
    supply::shift {1.1 1.3} {1.2e6 1.218e6}
} -returnCodes error -result {no frequency at 1.2 V}

test supply-2.6 {step given twice} -body {
    supply::shift {1.1 1.2 1.2 1.3} {1.2e6 1.212e6 1.213e6 1.218e6}
} -returnCodes error -result {two frequencies at 1.2 V}

test supply-2.7 {garbled frequency} -body {
    shift_of 1.2e6 1.21x2e6 1.218e6
} -returnCodes error -result {frequency at 1.2 V "1.21x2e6" is not a number}

test supply-2.8 {frequency that is not finite} -body {
    shift_of 1.2e6 1.212e6 inf
} -returnCodes error -match glob -result {*"inf" is not a number}

test supply-2.9 {garbled supply} -body {
    supply::shift {1.1 1,2 1.3} {1.2e6 1.212e6 1.218e6}
} -returnCodes error -result {supply "1,2" is not a number}

# Run the script on bench files
proc run_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

test supply-3.1 {two rings from the bench} -body {
    lassign [run_script [file join $cases two_rings.txt]] status output
    list $status [regexp -all -inline -line {^fshift_pct = \S+$} $output]
} -result {0 {{fshift_pct = 1.48515} {fshift_pct = 0.497512}}}

test supply-3.2 {rings falling and dipping with VDD} -body {
    lassign [run_script [file join $cases falling.txt]] status output
    list $status [regexp -all -inline -line {^fshift_pct = \S+$} $output]
} -result {0 {{fshift_pct = 1.48515} {fshift_pct = 0.5}}}

test supply-3.3 {CCO_N printed first} -body {
    lassign [run_script [file join $cases n_first.txt]] status output
    list $status [regexp -all -inline -line {^fshift_pct = \S+$} $output]
} -result {0 {{fshift_pct = 1.48515} {fshift_pct = 0.497512}}}

test supply-3.4 {steps file from SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory supply_run]
    file copy -force [file join $cases two_rings.txt] [file join $::env(SIGNOFF_DIR) supply_steps.txt]
} -body {
    lassign [run_script] status output
    list $status [llength [regexp -all -inline -line {^fshift_pct = \S+$} $output]]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory supply_run
} -result {0 2}

test supply-3.5 {garbled frequency in the file} -body {
    run_script [file join $cases garbled_frequency.txt]
} -match glob -result {1 {*ring n: frequency at 1.1000000000e+00 V "1.2000000000e+0#6" is not a number*}}

test supply-3.6 {missing frequency in the file} -body {
    run_script [file join $cases missing_frequency.txt]
} -match glob -result {1 {*:7: no frequency after the supply on line 6*}}

test supply-3.7 {missing step in the file} -body {
    run_script [file join $cases missing_step.txt]
} -match glob -result {1 {*ring n: no frequency at 1.3 V*}}

test supply-3.8 {step printed twice} -body {
    run_script [file join $cases duplicated_step.txt]
} -match glob -result {1 {*ring p: two frequencies at 1.2 V*}}

test supply-3.9 {current steps in place of supply steps} -body {
    run_script [file join $cases current_steps.txt]
} -match glob -result {1 {*garbled line "current_p = 1.1000000000e+00"*}}

test supply-3.10 {one ring only} -body {
    run_script [file join $cases one_ring.txt]
} -match glob -result {1 {*rings p found, not p and n*}}

test supply-3.11 {unreadable file} -body {
    run_script [file join $cases no_such_file.txt]
} -match glob -result {1 {*can't read*}}

test supply-3.12 {no file and no SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_script
} -cleanup {
    array set ::env $saved
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

test supply-3.13 {empty file} -setup {
    set empty [makeFile "# nothing\n" supply_empty.txt]
} -body {
    run_script $empty
} -cleanup {
    removeFile supply_empty.txt
} -match glob -result {1 {*holds no steps*}}

tcltest::cleanupTests
