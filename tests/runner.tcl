# Suite runner procs

namespace eval runner {}

# Read one suite's output into a result dict
proc runner::outcome {suite output status} {
    set summary [regexp -all -line -inline \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    set failed [regexp -all -line -inline {^==== (\S+)(?:\s.*)?\sFAILED\s*$} $output]
    set names {}
    foreach {whole name} $failed {
        lappend names $name
    }
    set names [lsort -unique $names]

    # Treat a suite without exactly one summary line as a crash
    if {[llength $summary] != 5} {
        return [dict create suite $suite passed 0 failed {} crashed "no single tcltest summary line (exit status $status)"]
    }
    lassign $summary whole total passed skipped count
    if {$skipped > 0} {
        return [dict create suite $suite passed $passed failed $names crashed "$skipped tests skipped, and a skip is not a pass"]
    }
    if {$count != [llength $names]} {
        return [dict create suite $suite passed $passed failed $names crashed "summary says $count failed, but [llength $names] failures are named"]
    }
    if {$passed + $count != $total} {
        return [dict create suite $suite passed $passed failed $names crashed "summary does not add up"]
    }
    return [dict create suite $suite passed $passed failed $names crashed ""]
}

# Read the list of known misses
proc runner::misses {path} {
    set known {}
    if {![file exists $path]} {
        return $known
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line whole suite name reason]} {
            error "tests/misses: cannot read the line '$line' (suite, test name and reason)"
        }
        dict set known "$suite $name" $reason
    }
    return $known
}

# Sort failures into listed misses and new failures
proc runner::judge {outcomes known} {
    set passed 0
    set failed 0
    set listed {}
    set fresh {}
    set stale {}
    set seen {}
    foreach outcome $outcomes {
        set suite [dict get $outcome suite]
        incr passed [dict get $outcome passed]
        if {[dict get $outcome crashed] ne ""} {
            incr failed
            lappend fresh "$suite: [dict get $outcome crashed]"
        }
        foreach name [dict get $outcome failed] {
            incr failed
            lappend seen "$suite $name"
            if {[dict exists $known "$suite $name"]} {
                lappend listed "$suite $name: [dict get $known "$suite $name"]"
            } else {
                lappend fresh "$suite $name"
            }
        }
    }
    set suites {}
    foreach outcome $outcomes {
        lappend suites [dict get $outcome suite]
    }
    dict for {key reason} $known {
        if {[lindex $key 0] in $suites && $key ni $seen} {
            lappend stale "$key is listed as a miss but did not fail"
        }
    }
    return [dict create passed $passed failed $failed listed $listed fresh $fresh stale $stale]
}
