# Decoder bench runs for the planted fault suites

namespace eval faults {
    variable folders {xschem design measure}
    variable run_dir [file join $root build tests decoder_faults]
}

# Refuse a run whose log shows an error
proc faults::check_log {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(Error|ERROR)\M|singular matrix|Timestep too small|aborted} $line]} {
            error "$path:$number: [string trim $line]"
        }
    }
}

# Copy the bench with its cells, apply PATCH, netlist it and run it at tt, then give decoder_errors
proc faults::run {name patch} {
    variable folders
    variable run_dir
    global root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach tool {ngspice xschem patch} {
        if {[auto_execok $tool] eq ""} {
            error "no $tool on the path"
        }
    }
    set copy [file join $run_dir $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder $folders {
        file copy [file join $root $folder] $copy
    }

    # Apply the planted bug to the copy
    if {$patch ne ""} {
        set path [file join $root tests faults $patch]
        if {![file exists $path]} {
            error "no patch $path"
        }
        exec patch -p1 -d $copy -i $path
        puts "    $name: applied tests/faults/$patch"
    }

    # Netlist the bench in the copy, as the Makefile does
    file mkdir [file join $::env(HOME) .xschem] [file join $copy build bench]
    set here [pwd]
    cd $copy
    set failed [catch {exec xschem -n -s -q -x --rcfile xschem/xschemrc --tcl {set undo_type memory} \
        -o [file join $copy build bench] -N decoder.spice xschem/bench/decoder.sch 2>@1} message]
    cd $here
    set netlist [file join $copy build bench decoder.spice]
    if {$failed || ![file exists $netlist] || [file size $netlist] == 0} {
        error "xschem wrote no netlist for $name: $message"
    }

    # Give the deck the supply and temperature of tt, which signoff would set
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file join $copy run]
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts $channel [join [linsert $lines 1 ".param vdd=1.2" ".temp 27"] \n]
    close $channel

    # Run ngspice from the folder, since the deck writes its results beside it
    puts "    $name: ngspice started in [string range $folder [string length $root/] end]"
    flush stdout
    set started [clock seconds]
    cd $folder
    set failed [catch {exec ngspice -b deck.spice -o run.log 2>@1} message]
    cd $here
    set seconds [expr {[clock seconds] - $started}]
    if {$failed} {
        error "ngspice failed in $folder after $seconds s: $message"
    }
    faults::check_log [file join $folder run.log]
    puts "    $name: ngspice ended after $seconds s"

    # Judge the run with the post script of the copy
    cd $copy
    set failed [catch {exec tclsh measure/decoder.tcl $folder 2>@1} output]
    cd $here
    if {$failed} {
        error "post script failed on $name: $output"
    }
    foreach line [split $output \n] {
        puts "    $line"
    }
    if {![regexp -line {^decoder_errors = (\d+)$} $output -> errors]} {
        error "post script printed no decoder_errors for $name"
    }
    return $errors
}
