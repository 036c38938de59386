# Bias mirror feed tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases feed]
set run_dir [file join $root build tests feed]

namespace eval feed {
    variable names {ibias ioutp ioutn ifeedp ifeedn}
    variable tolerance_pct 3.0
}

# Read a whole file
proc feed::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the currents that the deck printed, each once and each a number
proc feed::read_results {path} {
    variable names
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values [dict create]
    set number 0
    foreach line [split [feed::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![regexp $decimal $value]} {
            error "$path:$number: garbled line \"$line\""
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name given twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value of $name"
        }
    }
    if {[dict get $values ibias] <= 0} {
        error "$path: ibias [dict get $values ibias] A is not positive"
    }
    return $values
}

# Give each feed's offset from a third of IBIAS in %, and refuse the worst feed past the tolerance
proc feed::judge {values} {
    variable tolerance_pct
    set third [expr {[dict get $values ibias] / 3.0}]
    set offsets [dict create]
    set worst ""
    set worst_offset 0
    foreach {port name} {FEEDP ifeedp FEEDN ifeedn} {
        set offset [expr {100.0 * ([dict get $values $name] - $third) / $third}]
        dict set offsets $port [format %.3f $offset]
        if {$worst eq "" || abs($offset) > abs($worst_offset)} {
            set worst $port
            set worst_offset $offset
        }
    }
    if {abs($worst_offset) > $tolerance_pct} {
        error "$worst is [dict get $offsets $worst] % from a third of IBIAS, past $tolerance_pct %"
    }
    return [dict create offsets $offsets worst $worst]
}

# Refuse a run whose log shows an error
proc feed::check_log {path} {
    set number 0
    foreach line [split [feed::read_text $path] \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\M|singular matrix|aborted|failed} $line]} {
            error "$path:$number: [string trim $line]"
        }
    }
}

# Write the deck for a netlist into a folder, run it there and read its currents
proc feed::run {deck netlist folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the path"
    }
    if {![file exists $netlist]} {
        error "no netlist $netlist; build it with make"
    }
    file delete -force $folder
    file mkdir $folder
    set text [string map [list @KIT@ [file join $::env(PDK_ROOT) sky130A] @NETLIST@ $netlist] \
        [feed::read_text $deck]]
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel $text
    close $channel

    # Run from the folder, since the deck writes its results beside it
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.spice -o run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    feed::check_log [file join $folder run.log]
    return [feed::read_results [file join $folder results.txt]]
}

# Reading

test feed-1.1 {currents of a good run} -body {
    feed::read_results [file join $cases good.txt]
} -result {ibias 3.0000000000e-07 ioutp 1.1972122442e-06 ioutn 1.1972122442e-06 ifeedp 9.7649530113e-08 ifeedn 9.7649530110e-08}

test feed-1.2 {missing file} -body {
    feed::read_results [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {can't read *no_such_file.txt*}

test feed-1.3 {missing feed} -body {
    feed::read_results [file join $cases missing.txt]
} -returnCodes error -match glob -result {*missing.txt: no value of ifeedn}

test feed-1.4 {garbled value} -body {
    feed::read_results [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:4: garbled line "ifeedp = 9.76e-08A"}

test feed-1.5 {value given twice} -body {
    feed::read_results [file join $cases twice.txt]
} -returnCodes error -match glob -result {*twice.txt:6: ifeedp given twice}

test feed-1.6 {empty file} -body {
    feed::read_results [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt: no value of ibias}

test feed-1.7 {reference of zero} -body {
    feed::read_results [file join $cases no_reference.txt]
} -returnCodes error -match glob -result {*no_reference.txt: ibias 0 A is not positive}

test feed-1.8 {log with an error} -body {
    feed::check_log [file join $cases log_error.txt]
} -returnCodes error -match glob -result {*log_error.txt:13: Error: RHS "i(vfeedq)" invalid}

test feed-1.9 {clean log} -body {
    feed::check_log [file join $cases log_clean.txt]
} -result {}

# Judging

# 0.3 uA / 3 = 100 nA, so 103.1 nA is 3.1 % over and 96.9 nA is 3.1 % under
proc currents {feedp feedn} {
    return [dict create ibias 3e-7 ioutp 1.2e-6 ioutn 1.2e-6 ifeedp $feedp ifeedn $feedn]
}

test feed-2.1 {both feeds just inside the limit} -body {
    feed::judge [currents 1.029e-7 0.971e-7]
} -result {offsets {FEEDP 2.900 FEEDN -2.900} worst FEEDP}

test feed-2.2 {FEEDP just over the limit} -body {
    feed::judge [currents 1.031e-7 1.0e-7]
} -returnCodes error -result {FEEDP is 3.100 % from a third of IBIAS, past 3.0 %}

test feed-2.3 {FEEDN just under the limit} -body {
    feed::judge [currents 1.0e-7 0.969e-7]
} -returnCodes error -result {FEEDN is -3.100 % from a third of IBIAS, past 3.0 %}

test feed-2.4 {FEEDP further off than FEEDN} -body {
    dict get [feed::judge [currents 0.98e-7 1.01e-7]] worst
} -result FEEDP

test feed-2.5 {FEEDN further off than FEEDP} -body {
    dict get [feed::judge [currents 1.01e-7 0.98e-7]] worst
} -result FEEDN

test feed-2.6 {both past the limit, FEEDN the worse} -body {
    feed::judge [currents 1.04e-7 0.95e-7]
} -returnCodes error -result {FEEDN is -5.000 % from a third of IBIAS, past 3.0 %}

test feed-2.7 {both past the limit, FEEDP the worse} -body {
    feed::judge [currents 0.95e-7 1.04e-7]
} -returnCodes error -result {FEEDP is -5.000 % from a third of IBIAS, past 3.0 %}

test feed-2.8 {a run that failed to write its results fails the check} -body {
    feed::judge [feed::read_results [file join $cases missing.txt]]
} -returnCodes error -match glob -result {*no value of ifeedn}

# Schematic

test feed-3.1 {committed schematic is what its generator writes from today's design files} -body {
    set fresh [file join [tcltest::temporaryDirectory] bias_mirror.sch]
    exec tclsh [file join $root xschem bias_mirror_schematic.tcl] $fresh
    expr {[feed::read_text $fresh] eq [feed::read_text [file join $root xschem bias_mirror.sch]]}
} -cleanup {
    file delete -force $fresh
} -result 1

# Simulation

test feed-4.1 {schematic bias mirror at tt gives each feed a third of IBIAS} -body {
    set values [feed::run [file join $cases bias_mirror_tt.spice] [file join $root build xschem bias_mirror.spice] \
        [file join $run_dir schematic]]
    foreach name {ioutp ioutn ifeedp ifeedn} {
        puts [format "    %-6s %8.3f nA" $name [expr {[dict get $values $name] * 1e9}]]
    }
    set verdict [feed::judge $values]
    puts "    feed offsets from a third of IBIAS in %: [dict get $verdict offsets]"
    dict get $verdict worst
} -match regexp -result {^FEED[PN]$}

test feed-4.2 {a deck on a missing netlist fails} -body {
    feed::run [file join $cases bias_mirror_tt.spice] [file join $run_dir no_such_netlist.spice] \
        [file join $run_dir missing]
} -returnCodes error -match glob -result {no netlist *no_such_netlist.spice; build it with make}

cleanupTests
