# Digital cell tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases digital]
set run_dir [file join $root build tests digital]

namespace eval digital {
    variable low_fraction 0.1
    variable high_fraction 0.9
}

# Read a whole file
proc digital::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the voltages that a deck printed, each once and each a number, and refuse a run without the names given
proc digital::read_results {path names} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set values [dict create]
    set number 0
    foreach line [split [digital::read_text $path] \n] {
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
    foreach name [concat vdd $names] {
        if {![dict exists $values $name]} {
            error "$path: no value of $name"
        }
    }
    if {[dict get $values vdd] <= 0} {
        error "$path: vdd [dict get $values vdd] V is not positive"
    }
    return $values
}

# Refuse any node that is not at its level, a low at most a tenth of VDD and a high at least nine tenths
proc digital::judge {values expected} {
    variable low_fraction
    variable high_fraction
    set vdd [dict get $values vdd]
    set levels [dict create]
    dict for {name level} $expected {
        set value [dict get $values $name]
        if {$level} {
            set bound [expr {$high_fraction * $vdd}]
            if {$value < $bound - 1e-12} {
                error [format "%s is %.3f V, under the %.3f V of a high" $name $value $bound]
            }
        } else {
            set bound [expr {$low_fraction * $vdd}]
            if {$value > $bound + 1e-12} {
                error [format "%s is %.3f V, over the %.3f V of a low" $name $value $bound]
            }
        }
        dict set levels $name $level
    }
    return $levels
}

# Refuse a run whose log shows an error
proc digital::check_log {path} {
    set number 0
    foreach line [split [digital::read_text $path] \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\M|singular matrix|aborted|failed} $line]} {
            error "$path:$number: [string trim $line]"
        }
    }
}

# Write the deck for a netlist into a folder, run it there and read its voltages
proc digital::run {deck netlist folder names} {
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
        [digital::read_text $deck]]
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
    digital::check_log [file join $folder run.log]
    return [digital::read_results [file join $folder results.txt] $names]
}

set table {y00 0 y01 1 y10 1 y11 0}

# Reading

test digital-1.1 {voltages of a good run} -body {
    digital::read_results [file join $cases good.txt] [dict keys $table]
} -result {vdd 1.2000000000e+00 y00 1.2000000000e-09 y01 1.1999999900e+00 y10 1.1999999900e+00 y11 2.5000000000e-09}

test digital-1.2 {missing file} -body {
    digital::read_results [file join $cases no_such_file.txt] [dict keys $table]
} -returnCodes error -match glob -result {can't read *no_such_file.txt*}

test digital-1.3 {missing row} -body {
    digital::read_results [file join $cases missing.txt] [dict keys $table]
} -returnCodes error -match glob -result {*missing.txt: no value of y10}

test digital-1.4 {garbled value} -body {
    digital::read_results [file join $cases garbled.txt] [dict keys $table]
} -returnCodes error -match glob -result {*garbled.txt:4: garbled line "y10 = 1.19V"}

test digital-1.5 {value given twice} -body {
    digital::read_results [file join $cases twice.txt] [dict keys $table]
} -returnCodes error -match glob -result {*twice.txt:5: y00 given twice}

test digital-1.6 {empty file} -body {
    digital::read_results [file join $cases empty.txt] [dict keys $table]
} -returnCodes error -match glob -result {*empty.txt: no value of vdd}

test digital-1.7 {supply of zero} -body {
    digital::read_results [file join $cases no_supply.txt] [dict keys $table]
} -returnCodes error -match glob -result {*no_supply.txt: vdd 0 V is not positive}

test digital-1.8 {log with an error} -body {
    digital::check_log [file join $cases log_error.txt]
} -returnCodes error -match glob -result {*log_error.txt:5: Error: no such vector y10}

test digital-1.9 {clean log} -body {
    digital::check_log [file join $cases log_clean.txt]
} -result {}

# Judging, at 1.2 V a low at most 0.12 V and a high at least 1.08 V

proc levels {y00 y01 y10 y11} {
    return [dict create vdd 1.2 y00 $y00 y01 $y01 y10 $y10 y11 $y11]
}

test digital-2.1 {every row at its level, the highs and lows at their limits} -body {
    digital::judge [levels 0.12 1.08 1.2 0.0] $table
} -result {y00 0 y01 1 y10 1 y11 0}

test digital-2.2 {a high just under its limit} -body {
    digital::judge [levels 0.0 1.079 1.2 0.0] $table
} -returnCodes error -result {y01 is 1.079 V, under the 1.080 V of a high}

test digital-2.3 {a low just over its limit} -body {
    digital::judge [levels 0.0 1.2 1.2 0.121] $table
} -returnCodes error -result {y11 is 0.121 V, over the 0.120 V of a low}

test digital-2.4 {a row of the wrong level} -body {
    digital::judge [levels 1.2 1.2 1.2 0.0] $table
} -returnCodes error -result {y00 is 1.200 V, over the 0.120 V of a low}

# Schematics

test digital-3.1 {committed schematics and symbols are what their generator writes} -body {
    set fresh [file join [tcltest::temporaryDirectory] digital_schematics]
    file delete -force $fresh
    file mkdir $fresh
    exec tclsh [file join $root xschem digital_schematics.tcl] $fresh
    set differ {}
    foreach path [lsort [glob -directory $fresh *]] {
        set name [file tail $path]
        if {[digital::read_text $path] ne [digital::read_text [file join $root xschem $name]]} {
            lappend differ $name
        }
    }
    list [llength [glob -directory $fresh *]] $differ
} -cleanup {
    file delete -force $fresh
} -result {6 {}}

# Simulation

test digital-4.1 {schematic XOR gate at tt gives the XOR of its inputs} -body {
    set values [digital::run [file join $cases xor2_tt.spice] [file join $root build xschem xor_pd.spice] \
        [file join $run_dir xor2] [dict keys $table]]
    foreach name [dict keys $table] {
        puts [format "    %-4s %8.4f V" $name [dict get $values $name]]
    }
    digital::judge $values $table
} -result {y00 0 y01 1 y10 1 y11 0}

test digital-4.2 {schematic clock driver at tt puts CLK with CLKIN and CLKB against it} -body {
    set expected {clk0 0 clkb0 1 clk1 1 clkb1 0}
    set values [digital::run [file join $cases clock_driver_tt.spice] \
        [file join $root build xschem clock_driver.spice] [file join $run_dir clock_driver] [dict keys $expected]]
    foreach name [dict keys $expected] {
        puts [format "    %-5s %8.4f V" $name [dict get $values $name]]
    }
    digital::judge $values $expected
} -result {clk0 0 clkb0 1 clk1 1 clkb1 0}

cleanupTests
