# Ring mismatch tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases match]
set script [file join $root measure match.tcl]
source $script

# Run the script on bench files
proc run_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

# Pick the printed figure
proc mismatch_of {output} {
    regexp -all -inline -line {^mismatch_pct = \S+$} $output
}

test match-1.1 {frequency of one ring at its step} -body {
    match::frequency {1.2e-06 1.01e6}
} -result 1.01e6

test match-1.2 {current just past the step tolerance} -body {
    match::frequency {1.20000121e-06 1.01e6}
} -returnCodes error -result {current 1.20000121e-06 A is not one of the steps (1.2 uA)}

test match-1.3 {current a hair off its step} -body {
    match::frequency {1.20000119e-06 1.01e6}
} -result 1.01e6

test match-1.4 {zero frequency} -body {
    match::frequency {1.2e-06 0}
} -returnCodes error -result {frequency 0 at 1.2e-06 A is not positive}

test match-2.1 {CCO_P faster} -body {
    lassign [run_script [file join $cases p_fast.txt]] status output
    list $status [mismatch_of $output]
} -result {0 {{mismatch_pct = 2}}}

test match-2.2 {CCO_N faster} -body {
    lassign [run_script [file join $cases n_fast.txt]] status output
    list $status [mismatch_of $output]
} -result {0 {{mismatch_pct = -2}}}

test match-2.3 {CCO_N printed first} -body {
    lassign [run_script [file join $cases n_first.txt]] status output
    list $status [mismatch_of $output]
} -result {0 {{mismatch_pct = 2}}}

test match-2.4 {sample from SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory match_run]
    file copy -force [file join $cases p_fast.txt] [file join $::env(SIGNOFF_DIR) match_steps.txt]
} -body {
    lassign [run_script] status output
    list $status [mismatch_of $output]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory match_run
} -result {0 {{mismatch_pct = 2}}}

# Refuse inputs
test match-3.1 {one ring only} -body {
    run_script [file join $cases one_ring.txt]
} -match glob -result {1 {*rings p found, not p and n*}}

test match-3.2 {two samples in one file} -body {
    run_script [file join $cases two_samples.txt]
} -match glob -result {1 {*ring p: two frequencies at 1.2 uA*}}

test match-3.3 {rings at another current} -body {
    run_script [file join $cases off_current.txt]
} -match glob -result {1 {*ring p: current 1.2500000000e-06 A is not one of the steps (1.2 uA)*}}

test match-3.4 {garbled frequency in the file} -body {
    run_script [file join $cases garbled_frequency.txt]
} -match glob -result {1 {*ring n: frequency at 1.2000000000e-06 A "9.9000000000e+0x5" is not a number*}}

test match-3.5 {missing frequency in the file} -body {
    run_script [file join $cases missing_frequency.txt]
} -match glob -result {1 {*:3: no frequency after the current on line 2*}}

test match-3.6 {error line in the file} -body {
    run_script [file join $cases error_line.txt]
} -match glob -result {1 {*garbled line "Error: no such vector frequency_n"*}}

test match-3.7 {unreadable file} -body {
    run_script [file join $cases no_such_file.txt]
} -match glob -result {1 {*can't read*}}

test match-3.8 {no file and no SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_script
} -cleanup {
    array set ::env $saved
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

test match-3.9 {empty file} -setup {
    set empty [makeFile "# nothing\n" match_empty.txt]
} -body {
    run_script $empty
} -cleanup {
    removeFile match_empty.txt
} -match glob -result {1 {*holds no steps*}}

tcltest::cleanupTests
