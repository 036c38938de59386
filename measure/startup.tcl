# Ring start-up check

namespace eval startup {
    variable stages 15
    variable file_name startup_samples.txt
    variable cases {powerup reset}
}
source [file join [file dirname [info script]] samples.tcl]

# Check one number from the bench
proc startup::number {what value} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $value] || abs($value) == Inf} {
        error "$what \"$value\" is not a number"
    }
    return $value
}

# Count pairs of adjacent equal taps, each tap read against half the ring supply
proc startup::transition_points {taps supply} {
    variable stages
    if {[llength $taps] != $stages} {
        error "[llength $taps] taps, not $stages"
    }
    startup::number "ring supply" $supply
    set bits {}
    set tap 0
    foreach voltage $taps {
        startup::number "tap $tap" $voltage
        lappend bits [expr {$voltage > $supply / 2.0}]
        incr tap
    }
    set count 0
    for {set tap 0} {$tap < $stages} {incr tap} {
        if {[lindex $bits $tap] == [lindex $bits [expr {($tap + 1) % $stages}]]} {
            incr count
        }
    }
    return $count
}

# Read the samples, which must hold at least one
proc startup::read_samples {path} {
    set samples [samples::read $path]
    if {[llength [dict get $samples rows]] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

# Check every sample of one ring
proc startup::check {samples ring} {
    variable stages
    set names [dict get $samples names]
    set supply_column [lsearch -exact $names "v(${ring}_ring)"]
    if {$supply_column < 0} {
        error "no column v(${ring}_ring)"
    }
    set tap_columns {}
    for {set tap 0} {$tap < $stages} {incr tap} {
        set column [lsearch -exact $names "v(${ring}_tap$tap)"]
        if {$column < 0} {
            error "no column v(${ring}_tap$tap)"
        }
        lappend tap_columns $column
    }

    set single 0
    set counts [dict create]
    set first_miss ""
    foreach row [dict get $samples rows] {
        set time [startup::number "time" [lindex $row 0]]
        set taps [lmap column $tap_columns {lindex $row $column}]
        if {[catch {startup::transition_points $taps [lindex $row $supply_column]} count]} {
            error "$ring at $time s: $count"
        }
        dict incr counts $count
        if {$count == 1} {
            incr single
        } elseif {$first_miss eq ""} {
            set first_miss [list $time $count]
        }
    }
    set rows [dict get $samples rows]
    return [dict create samples [llength $rows] single $single counts $counts first_miss $first_miss \
        start [lindex $rows 0 0] end [lindex $rows end 0]]
}

# Put a corner's model lines and supply in place of the bench's own
# The bench must give one model line, one vdd and no temperature, so that nothing of tt is left over.
proc startup::corner_deck {text model_lines vdd} {
    startup::number "vdd" $vdd
    if {[llength $model_lines] == 0} {
        error "no model lines for the corner"
    }
    set lines [split $text \n]
    set models [lsearch -all -regexp $lines {(?i)^\s*\.lib\s}]
    if {[llength $models] != 1} {
        error "the bench has [llength $models] model lines, not one"
    }
    set supplies [lsearch -all -regexp $lines {(?i)^\s*\.param\s+vdd\s*=}]
    if {[llength $supplies] != 1} {
        error "the bench has [llength $supplies] lines that set vdd, not one"
    }
    if {[llength [lsearch -all -regexp $lines {(?i)^\s*\.temp\M}]] > 0} {
        error "the bench sets .temp itself"
    }

    # Replace the later line first, so that the earlier index still holds
    set model [lindex $models 0]
    set supply [lindex $supplies 0]
    foreach index [lsort -integer -decreasing [list $model $supply]] {
        if {$index == $model} {
            set lines [lreplace $lines $index $index {*}$model_lines]
        } else {
            set lines [lreplace $lines $index $index ".param vdd=$vdd"]
        }
    }
    return [join $lines \n]
}

# Report each ring of a samples file
proc startup::main {arguments} {
    variable file_name
    variable cases
    if {[llength $arguments] > 1} {
        error "usage: tclsh measure/startup.tcl ?SAMPLES_FILE?"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $file_name]
    } else {
        error "no samples file given and SIGNOFF_DIR is not set"
    }

    puts "startup: reading $path"
    set samples [startup::read_samples $path]
    set misses 0
    foreach ring $cases {
        set result [startup::check $samples $ring]
        puts [format "startup: %s, %d samples from %.4g s to %.4g s, %d with one transition point, counts %s" \
            $ring [dict get $result samples] [dict get $result start] [dict get $result end] \
            [dict get $result single] [dict get $result counts]]
        set miss [expr {[dict get $result samples] - [dict get $result single]}]
        puts "${ring}_misses = $miss"
        incr misses $miss
    }
    return $misses
}

# Run only as a script, so that tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $::argv} misses]} {
        puts stderr "startup: $misses"
        exit 1
    }
    exit [expr {$misses > 0}]
}
