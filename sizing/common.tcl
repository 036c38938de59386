# Ring study helpers

namespace eval ringstudy {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable workers 2
}

# Check one number
proc ringstudy::number {what value} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal [string trim $value]] || abs($value) == Inf} {
        error "$what \"$value\" is not a number"
    }
    return [string trim $value]
}

# Read a whole file
proc ringstudy::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc ringstudy::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Name a path from the project's root
proc ringstudy::short {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Find the kit and check the tools
proc ringstudy::kit {tools} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            error "no $tool on the path"
        }
    }
    return [file join $::env(PDK_ROOT) sky130A]
}

# Refuse a netlist that is older than a file it was made from
proc ringstudy::check_fresh {netlist sources remedy} {
    if {![file exists $netlist]} {
        error "no [ringstudy::short $netlist]; make it with $remedy"
    }
    foreach source $sources {
        if {[file exists $source] && [file mtime $source] > [file mtime $netlist]} {
            error "[ringstudy::short $netlist] is older than [ringstudy::short $source]; rebuild with $remedy"
        }
    }
}

# Read the corners from the specification
proc ringstudy::read_corners {path} {
    set corners [dict create]
    set current ""
    set count 0
    set number 0
    foreach line [split [ringstudy::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            set current [expr {$table eq "corner" ? [incr count] : ""}]
            if {$current ne ""} {
                dict set corners $current [dict create res nom cap nom]
            }
            continue
        }
        if {$current eq "" || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            error "$path:$number: can't read the corner line \"$line\""
        }
        dict set corners $current $key $value
    }
    set named [dict create]
    dict for {index corner} $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: corner $index has no $key"
            }
        }
        ringstudy::number "vdd of [dict get $corner name]" [dict get $corner vdd]
        ringstudy::number "temp of [dict get $corner name]" [dict get $corner temp]
        dict set named [dict get $corner name] $corner
    }
    return $named
}

# Read one limit of a row of the specification
proc ringstudy::read_limit {path row key} {
    set rows [dict create]
    set current ""
    set number 0
    foreach line [split [ringstudy::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            set current [expr {$table eq "spec" ? $number : ""}]
            continue
        }
        if {$current eq "" || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> name value]} {
            error "$path:$number: can't read the row line \"$line\""
        }
        dict set rows $current $name [string trim $value {"}]
    }
    set found {}
    dict for {start fields} $rows {
        if {[dict exists $fields name] && [dict get $fields name] eq $row} {
            lappend found $fields
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] rows named $row, not one"
    }
    set fields [lindex $found 0]
    if {![dict exists $fields $key]} {
        error "$path: row $row has no $key"
    }
    return [ringstudy::number "$key of row $row" [dict get $fields $key]]
}

# Give the sample standard deviation
proc ringstudy::sigma {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values give no spread"
    }
    foreach value $values {
        ringstudy::number "value" $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Pick the corner with the largest figure, named by what in messages
proc ringstudy::worst {figures what} {
    if {[dict size $figures] == 0} {
        error "no corner to judge"
    }
    set worst_corner ""
    set worst_value 0
    dict for {corner value} $figures {
        ringstudy::number "$what at $corner" $value
        if {$worst_corner eq "" || $value > $worst_value} {
            set worst_corner $corner
            set worst_value $value
        }
    }
    return [list $worst_corner $worst_value]
}

# Read the "name = value" lines that a deck printed
proc ringstudy::read_results {path names} {
    set text [ringstudy::read_text $path]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "$path:$number: garbled line \"$line\""
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name given twice"
        }
        dict set values $name [ringstudy::number "$path:$number: $name" $value]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value of $name"
        }
    }
    return $values
}

# Read the ports of the ring subcircuit and check its taps
proc ringstudy::ring_ports {path text stages} {
    if {![regexp -line {^\.subckt\s+cco_ring\s+(.*)$} $text -> ports]} {
        error "$path holds no subcircuit cco_ring"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set taps [lsearch -all -inline -regexp $ports {^TAP[0-9]+$}]
    if {[llength $taps] != $stages} {
        error "$path: [llength $taps] taps, not $stages"
    }
    return [dict create ports $ports taps $taps]
}

# Write the supply, the ring current, the reset pulse, the VB diode feed and the ring
proc ringstudy::ring_lines {vdd ring_current ports user {feed ""}} {
    set lines [list "VDD vdd 0 $vdd" "I0 vdd ring $ring_current" "VRST rst 0 PWL(0 $vdd 50n $vdd 51n 0)"]
    set nets {}
    foreach port $ports {
        switch -regexp -- $port {
            {^TAP[0-9]+$} {lappend nets [string tolower $port]}
            {^RING$} {lappend nets ring}
            {^RST$} {lappend nets rst}
            {^VSS$} {lappend nets 0}
            {^VB$} {
                if {$feed eq ""} {
                    error "ring port VB needs a feed current from $user"
                }
                lappend lines "IFEED vdd vb $feed"
                lappend nets vb
            }
            default {error "ring port $port is not known to $user"}
        }
    }
    lappend lines "x1 [join $nets] cco_ring"
    return $lines
}

# Refuse a run whose log shows an error or a failed step
proc ringstudy::check_log {path} {
    set number 0
    foreach line [split [ringstudy::read_text $path] \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\M|[Tt]imestep too small|singular matrix|aborted|failed} $line]} {
            error "[ringstudy::short $path]:$number: [string trim $line]"
        }
    }
}

# Run decks, at most two ngspice processes at a time
# Each folder holds deck.spice, and ngspice writes run.log and its results there. LABEL starts
# each progress line, and CHECK_LOG is the command that refuses a failed run by its log.
proc ringstudy::run_decks {folders label check_log {seconds_format %s}} {
    variable workers
    variable finished
    set queue $folders
    set running [dict create]
    set failures {}
    while {[llength $queue] > 0 || [dict size $running] > 0} {

        # Start runs while a worker is free
        while {[llength $queue] > 0 && [dict size $running] < $workers} {
            set queue [lassign $queue folder]
            file delete [file join $folder run.log]
            set here [pwd]
            cd $folder
            set channel [open |[list ngspice -b deck.spice 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            set log [open [file join $folder run.log] w]
            fileevent $channel readable [list ringstudy::drain $channel $log]
            dict set running $channel [list $folder [clock milliseconds]]
            puts "$label: ngspice started in [ringstudy::short $folder]"
            flush stdout
        }

        # Wait for one to end
        vwait ringstudy::finished
        lassign $finished channel status message
        lassign [dict get $running $channel] folder started
        dict unset running $channel
        set seconds [format $seconds_format [expr {([clock milliseconds] - $started) / 1000.0}]]
        if {$status == 0 && [catch {{*}$check_log [file join $folder run.log]} message]} {
            set status 1
        }
        if {$status} {
            lappend failures "[ringstudy::short $folder]: $message"
            puts "$label: ngspice failed in [ringstudy::short $folder] after $seconds s"
        } else {
            puts "$label: ngspice ended in [ringstudy::short $folder] after $seconds s"
        }
        flush stdout
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] runs failed: [join $failures {; }]"
    }
}

# Copy one run's output into its log
proc ringstudy::drain {channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set ringstudy::finished [list $channel $status $message]
}

# Give the VB diode feed of design/sizes.tcl, a share of the mirror's 0.3 uA reference
proc ringstudy::feed_current {} {
    variable root
    set path [file join $root design sizes.tcl]
    if {![regexp -line {^set ring_feed_units (\S+)$} [ringstudy::read_text $path] -> units]} {
        error "$path: no ring_feed_units"
    }
    if {![string is integer -strict $units] || $units < 1} {
        error "$path: ring_feed_units \"$units\" is not a count of at least 1"
    }
    return [format %.6g [expr {0.3e-6 / $units}]]
}
