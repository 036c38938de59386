# Ring start-up tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
source [file join $root measure startup.tcl]
source [file join $root sizing size_ring.tcl]
set netlist [file join $root build bench startup.spice]
set run_dir [file join $root build tests startup]
set cold_dir [file join $root build tests startup_ss_cold]

# Make taps with the transition points after the given taps (0.6 V supply)
proc taps_with {args} {
    set taps {}
    set level 0.0
    for {set tap 0} {$tap < 15} {incr tap} {
        lappend taps $level
        if {$tap ni $args} {
            set level [expr {0.6 - $level}]
        }
    }
    return $taps
}

# Count transition points
test startup-1.1 {one pair of equal taps} -body {
    startup::transition_points [taps_with 6] 0.6
} -result 1

test startup-1.2 {one pair across the wrap from tap 14 to tap 0} -body {
    startup::transition_points [taps_with] 0.6
} -result 1

test startup-1.3 {three pairs of equal taps} -body {
    startup::transition_points [taps_with 2 6 10] 0.6
} -result 3

test startup-1.4 {tap just above half the supply reads high} -body {
    set taps [taps_with 6]
    lset taps 3 0.3001
    startup::transition_points $taps 0.6
} -result 1

test startup-1.5 {tap just below half the supply reads low} -body {
    set taps [taps_with 6]
    lset taps 3 0.2999
    startup::transition_points $taps 0.6
} -result 3

test startup-1.6 {taps read against the supply of the sample} -body {
    list [startup::transition_points [lreplace [taps_with 6] 3 3 0.35] 0.6] \
        [startup::transition_points [lreplace [taps_with 6] 3 3 0.35] 0.8]
} -result {1 3}

test startup-1.7 {garbled tap} -body {
    startup::transition_points [lreplace [taps_with 6] 4 4 0.6x] 0.6
} -returnCodes error -result {tap 4 "0.6x" is not a number}

test startup-1.8 {garbled supply} -body {
    startup::transition_points [taps_with 6] nan
} -returnCodes error -result {ring supply "nan" is not a number}

test startup-1.9 {missing tap} -body {
    startup::transition_points [lrange [taps_with 6] 0 13] 0.6
} -returnCodes error -result {14 taps, not 15}

# Check a samples file
proc samples_file {name rows} {
    set names [list time v(powerup_ring)]
    for {set tap 0} {$tap < 15} {incr tap} {
        lappend names v(powerup_tap$tap)
    }
    set text [join $names " "]\n
    foreach row $rows {
        append text [join $row " "]\n
    }
    return [makeFile $text $name]
}

test startup-2.1 {samples with one transition point pass} -setup {
    set path [samples_file startup_good.txt [list [list 1e-6 0.6 {*}[taps_with 3]] [list 2e-6 0.6 {*}[taps_with 9]]]]
} -body {
    set result [startup::check [startup::read_samples $path] powerup]
    list [dict get $result samples] [dict get $result single] [dict get $result first_miss]
} -cleanup {
    removeFile startup_good.txt
} -result {2 2 {}}

test startup-2.2 {a sample with three transition points is a miss} -setup {
    set path [samples_file startup_three.txt [list [list 1e-6 0.6 {*}[taps_with 3]] [list 2e-6 0.6 {*}[taps_with 1 5 9]]]]
} -body {
    set result [startup::check [startup::read_samples $path] powerup]
    list [dict get $result samples] [dict get $result single] [dict get $result first_miss]
} -cleanup {
    removeFile startup_three.txt
} -result {2 1 {2e-6 3}}

test startup-2.3 {garbled sample} -setup {
    set path [samples_file startup_garbled.txt [list [list 1e-6 0.6 {*}[lreplace [taps_with 3] 5 5 ---]]]]
} -body {
    startup::check [startup::read_samples $path] powerup
} -cleanup {
    removeFile startup_garbled.txt
} -returnCodes error -result {powerup at 1e-6 s: tap 5 "---" is not a number}

test startup-2.4 {short row} -setup {
    set path [samples_file startup_short.txt [list [list 1e-6 0.6 {*}[lrange [taps_with 3] 0 13]]]]
} -body {
    startup::read_samples $path
} -cleanup {
    removeFile startup_short.txt
} -returnCodes error -match glob -result {*:2: 16 fields, not 17}

test startup-2.5 {missing ring in the file} -setup {
    set path [samples_file startup_one_ring.txt [list [list 1e-6 0.6 {*}[taps_with 3]]]]
} -body {
    startup::check [startup::read_samples $path] reset
} -cleanup {
    removeFile startup_one_ring.txt
} -returnCodes error -result {no column v(reset_ring)}

test startup-2.6 {no samples} -setup {
    set path [samples_file startup_empty.txt {}]
} -body {
    startup::read_samples $path
} -cleanup {
    removeFile startup_empty.txt
} -returnCodes error -match glob -result {*holds no samples}

test startup-2.7 {unreadable file} -body {
    startup::read_samples [file join $run_dir no_such_file.txt]
} -returnCodes error -match glob -result {can't read *}

# Run a deck in its run folder, where it writes its samples
proc simulate {deck folder} {
    if {![file exists $deck]} {
        error "no deck $deck (make build/bench/startup.spice)"
    }
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the path"
    }
    puts "startup.test: running ngspice on $deck in $folder"
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& run.log} message]
    cd $here
    puts "startup.test: ngspice took [expr {([clock milliseconds] - $started) / 1000.0}] s"
    if {$status} {
        error "ngspice failed: $message (see [file join $folder run.log])"
    }
    file exists [file join $folder startup_samples.txt]
}

# Check one ring of a simulation
proc simulated {folder ring} {
    set samples [startup::read_samples [file join $folder startup_samples.txt]]
    set result [startup::check $samples $ring]
    puts "startup.test: [file tail $folder], $ring, [dict get $result samples] samples, counts [dict get $result counts]"
    list [expr {[dict get $result samples] >= 500}] \
        [expr {[dict get $result single] == [dict get $result samples]}] [dict get $result first_miss]
}

# Simulate both start-ups on the schematic at tt
test startup-3.1 {bench runs in ngspice} -setup {
    file delete -force $run_dir
    file mkdir $run_dir
} -body {
    simulate $netlist $run_dir
} -result 1

test startup-3.2 {one transition point after a power-up ramp with RST low} -body {
    simulated $run_dir powerup
} -result {1 1 {}}

test startup-3.3 {one transition point after RST falls} -body {
    simulated $run_dir reset
} -result {1 1 {}}

# Swap the bench's corner
set bench_text "* bench\n .lib kit.lib tt\n\n.param vdd=1.2\n.options reltol=1e-4\n.end"

test startup-4.1 {model line and vdd replaced in place} -body {
    startup::corner_deck $bench_text {{.lib kit.lib ss} {.include cap_high.spice} {.temp -40}} 1.1
} -result "* bench\n.lib kit.lib ss\n.include cap_high.spice\n.temp -40\n\n.param vdd=1.1\n.options reltol=1e-4\n.end"

test startup-4.2 {vdd line before the model line} -body {
    startup::corner_deck "* bench\n.param vdd=1.2\n.lib kit.lib tt" {{.lib kit.lib ss} {.temp -40}} 1.1
} -result "* bench\n.param vdd=1.1\n.lib kit.lib ss\n.temp -40"

test startup-4.3 {bench without a model line} -body {
    startup::corner_deck "* bench\n.param vdd=1.2" {{.lib kit.lib ss}} 1.1
} -returnCodes error -result {the bench has 0 model lines, not one}

test startup-4.4 {bench with two model lines} -body {
    startup::corner_deck "$bench_text\n.LIB kit.lib ff" {{.lib kit.lib ss}} 1.1
} -returnCodes error -result {the bench has 2 model lines, not one}

test startup-4.5 {bench without vdd} -body {
    startup::corner_deck "* bench\n.lib kit.lib tt\n.param vss=0" {{.lib kit.lib ss}} 1.1
} -returnCodes error -result {the bench has 0 lines that set vdd, not one}

test startup-4.6 {bench that sets vdd twice} -body {
    startup::corner_deck "$bench_text\n.param vdd = 1.3" {{.lib kit.lib ss}} 1.1
} -returnCodes error -result {the bench has 2 lines that set vdd, not one}

test startup-4.7 {bench with a temperature of its own} -body {
    startup::corner_deck "$bench_text\n.temp 27" {{.lib kit.lib ss}} 1.1
} -returnCodes error -result {the bench sets .temp itself}

test startup-4.8 {garbled vdd} -body {
    startup::corner_deck $bench_text {{.lib kit.lib ss}} 1.1V
} -returnCodes error -result {vdd "1.1V" is not a number}

test startup-4.9 {no model lines for the corner} -body {
    startup::corner_deck $bench_text {} 1.1
} -returnCodes error -result {no model lines for the corner}

# Simulate the same netlist at ss_cold in a run folder of its own
test startup-5.1 {bench runs in ngspice at ss_cold} -setup {
    file delete -force $cold_dir
    file mkdir $cold_dir
} -body {
    set kit [ringstudy::kit ngspice]
    set corner [dict get [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]] ss_cold]
    if {![file exists $netlist]} {
        error "no deck $netlist (make build/bench/startup.spice)"
    }
    set deck [startup::corner_deck [ringstudy::read_text $netlist] [sizing::corner_lines $kit $corner] \
        [dict get $corner vdd]]
    set path [file join $cold_dir deck.spice]
    ringstudy::write_text $path $deck
    puts "startup.test: ss_cold deck with [join [lsearch -all -inline -regexp [split $deck \n] {^\.(lib|include|temp|param)}] {; }]"
    simulate $path $cold_dir
} -result 1

test startup-5.2 {one transition point after a power-up ramp with RST low at ss_cold} -body {
    simulated $cold_dir powerup
} -result {1 1 {}}

test startup-5.3 {one transition point after RST falls at ss_cold} -body {
    simulated $cold_dir reset
} -result {1 1 {}}

tcltest::cleanupTests
