# Decoder bench with a stuck sampler

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
source [file join $root tests decoder_faults.tcl]

test faults-2.1 {a stuck CCO_N sampler gives wrong TH bits} -body {
    expr {[faults::run stuck_sampler decoder_stuck_sampler.patch] > 0}
} -result 1

test faults-1.2 {a missing patch fails} -body {
    faults::run missing_patch no_such.patch
} -returnCodes error -match glob -result {no patch *tests/faults/no_such.patch}

test faults-1.3 {a log with an error fails} -body {
    set path [makeFile "Circuit: decoder\nError: no such vector v(th15)\n" log_error.txt]
    faults::check_log $path
} -returnCodes error -match glob -result {*log_error.txt:2: Error: no such vector v(th15)}

cleanupTests
