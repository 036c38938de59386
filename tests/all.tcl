# Project test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/runner.tcl

# Find the suites
set plain [lsort [glob -nocomplain tests/*.test]]
set inside [lsort [glob -nocomplain tests/magic/*.test]]
if {[llength $plain] + [llength $inside] == 0} {
    puts "no test suite found"
    puts "0 passed, 1 failed"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts "PDK_ROOT is not set"
    puts "0 passed, 1 failed"
    exit 1
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Run one suite in its own process, echoing its output
proc run {suite command} {
    puts "--- $suite"
    flush stdout
    set handle [open "|$command < /dev/null 2>@1" r]
    set output ""
    while {[gets $handle line] >= 0} {
        puts "    $line"
        flush stdout
        append output $line \n
    }
    set status 0
    if {[catch {close $handle} message options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [runner::outcome [file tail $suite] $output $status]
}

# Allow each suite half an hour, and count a time-out as a crash
set outcomes {}
foreach suite $plain {
    lappend outcomes [run $suite [list timeout 1800 tclsh $suite]]
}
foreach suite $inside {
    lappend outcomes [run $suite [list env SUITE=$suite timeout 1800 \
        magic -dnull -noconsole -rcfile $magicrc tests/magic/launch.tcl]]
}

# Judge against the listed misses
if {[catch {runner::misses tests/misses} known]} {
    puts $known
    puts "0 passed, 1 failed"
    exit 1
}
set verdict [runner::judge $outcomes $known]
foreach line [dict get $verdict listed] {
    puts "listed miss: $line"
}
foreach line [dict get $verdict stale] {
    puts "stale miss: $line"
}
foreach line [dict get $verdict fresh] {
    puts "FAILED: $line"
}
set bad [expr {[llength [dict get $verdict fresh]] + [llength [dict get $verdict stale]]}]
puts "[dict get $verdict passed] passed, [dict get $verdict failed] failed"
exit [expr {$bad > 0}]
