# Suite runner

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] runner.tcl]

set clean "x.test:\tTotal\t3\tPassed\t3\tSkipped\t0\tFailed\t0\n"
set broken "==== x-2 second case FAILED\n==== x-2 FAILED\nx.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1\n"

test runner-1.1 {a clean summary passes} -body {
    dict get [runner::outcome x.test $clean 0] passed
} -result 3

test runner-1.2 {a failed case is named once} -body {
    dict get [runner::outcome x.test $broken 1] failed
} -result x-2

test runner-1.3 {a suite with no summary crashed} -body {
    expr {[dict get [runner::outcome x.test "Test file error: boom\n" 1] crashed] ne ""}
} -result 1

test runner-1.4 {a skipped case is not a pass} -body {
    set text "x.test:\tTotal\t3\tPassed\t2\tSkipped\t1\tFailed\t0\n"
    expr {[dict get [runner::outcome x.test $text 0] crashed] ne ""}
} -result 1

test runner-1.5 {a summary that does not add up is a crash} -body {
    set text "x.test:\tTotal\t4\tPassed\t2\tSkipped\t0\tFailed\t0\n"
    expr {[dict get [runner::outcome x.test $text 0] crashed] ne ""}
} -result 1

test runner-2.1 {a listed miss does not count as new} -body {
    set verdict [runner::judge [list [runner::outcome x.test $broken 1]] [dict create {x.test x-2} "known weakness"]]
    list [llength [dict get $verdict fresh]] [llength [dict get $verdict listed]] [dict get $verdict failed]
} -result {0 1 1}

test runner-2.2 {an unlisted failure is new} -body {
    set verdict [runner::judge [list [runner::outcome x.test $broken 1]] {}]
    dict get $verdict fresh
} -result {{x.test x-2}}

test runner-2.3 {a listed miss that passes is stale} -body {
    set verdict [runner::judge [list [runner::outcome x.test $clean 0]] [dict create {x.test x-2} "known weakness"]]
    llength [dict get $verdict stale]
} -result 1

test runner-3.1 {a garbled misses line is refused} -setup {
    set path [makeFile "x.test x-2\n" misses.txt]
} -body {
    runner::misses $path
} -cleanup {
    removeFile misses.txt
} -returnCodes error -match glob -result {*cannot read the line*}

test runner-3.2 {a misses line is read} -setup {
    set path [makeFile "# known\nx.test x-2 the reason\n" misses.txt]
} -body {
    runner::misses $path
} -cleanup {
    removeFile misses.txt
} -result {{x.test x-2} {the reason}}

cleanupTests
