# Tap crossings

namespace eval tap_crossings {
    variable stages 15
    variable edge_low 0.1
    variable edge_high 0.9
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] measure samples.tcl]

# Check one number
proc tap_crossings::number {what value} {
    variable decimal
    if {![regexp $decimal $value]} {
        error "$what \"$value\" is not a number"
    }
    return $value
}

# Check a time series of samples
proc tap_crossings::series {times args} {
    set count [llength $times]
    if {$count < 2} {
        error "too few samples ($count), at least 2 are needed"
    }
    foreach {what values} $args {
        if {[llength $values] != $count} {
            error "$count times but [llength $values] samples of $what"
        }
        set index 0
        foreach value $values {
            tap_crossings::number "$what sample $index" $value
            incr index
        }
    }
    set previous ""
    set index 0
    foreach time $times {
        tap_crossings::number "time $index" $time
        if {$previous ne "" && $time <= $previous} {
            error "time $time at sample $index does not follow $previous"
        }
        set previous $time
        incr index
    }
}

# Find where a signed difference changes sign
# Samples where the difference is exactly zero belong to the change around them, and the
# change is placed at their mean time and value.
proc tap_crossings::sign_changes {times differences values} {
    set changes {}
    set sign 0
    set last -1
    set index 0
    foreach time $times difference $differences {
        set this [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
        if {$this == 0} {
            incr index
            continue
        }
        if {$sign != 0 && $this != $sign} {
            if {$index == $last + 1} {
                set before [lindex $differences $last]
                set share [expr {$before / ($before - $difference)}]
                set t0 [lindex $times $last]
                set v0 [lindex $values $last]
                set at [expr {$t0 + $share * ($time - $t0)}]
                set value [expr {$v0 + $share * ([lindex $values $index] - $v0)}]
            } else {
                set zeros [expr {$index - $last - 1}]
                set at [expr {[tcl::mathop::+ {*}[lrange $times $last+1 $index-1]] / double($zeros)}]
                set value [expr {[tcl::mathop::+ {*}[lrange $values $last+1 $index-1]] / double($zeros)}]
            }
            lappend changes [list $at $value $this $last $index]
        }
        set sign $this
        set last $index
        incr index
    }
    return $changes
}

# Find where two adjacent taps cross
# A crossing is rising when the first tap goes up through the second, falling when it goes down.
# It returns a dict of rising and falling lists of {time volts}.
proc tap_crossings::pair {times first second} {
    tap_crossings::series $times "first tap" $first "second tap" $second
    set differences [lmap a $first b $second {expr {$a - $b}}]
    set changes [tap_crossings::sign_changes $times $differences $first]
    if {[llength $changes] == 0} {
        error "the taps never cross"
    }

    # Classify each crossing by the move of the first tap
    set result [dict create rising {} falling {}]
    foreach change $changes {
        lassign $change at value direction before after
        set move [expr {[lindex $first $after] - [lindex $first $before]}]
        if {$move * $direction <= 0} {
            error [format "the first tap moves against its crossing at %.6g s, so the crossing is neither rising nor falling" $at]
        }
        dict lappend result [expr {$direction > 0 ? "rising" : "falling"}] [list $at $value]
    }
    return $result
}

# Find the times where one tap passes a level, with their direction
proc tap_crossings::level_passes {times values level} {
    set differences [lmap value $values {expr {$value - $level}}]
    return [lmap change [tap_crossings::sign_changes $times $differences $values] {
        list [lindex $change 0] [lindex $change 2]
    }]
}

# Time the complete edges of one tap between two fractions of its swing
proc tap_crossings::edges {times values low high} {
    variable edge_low
    variable edge_high
    tap_crossings::series $times "tap" $values
    tap_crossings::number "tap low" $low
    tap_crossings::number "tap high" $high
    if {$high <= $low} {
        error "tap high $high V is not above tap low $low V"
    }
    set lower [expr {$low + $edge_low * ($high - $low)}]
    set upper [expr {$low + $edge_high * ($high - $low)}]

    # Merge the passes of both levels in time
    set events {}
    foreach {level name} [list $lower lower $upper upper] {
        foreach pass [tap_crossings::level_passes $times $values $level] {
            lappend events [list {*}$pass $name]
        }
    }
    set events [lsort -real -index 0 $events]

    # Pair each start with its end, dropping edges that turn back
    set rising {}
    set falling {}
    set rise_start ""
    set fall_start ""
    foreach event $events {
        lassign $event time direction level
        switch -- $level,$direction {
            lower,1 {set rise_start $time; set fall_start ""}
            upper,1 {
                if {$rise_start ne ""} {
                    lappend rising [expr {$time - $rise_start}]
                }
                set rise_start ""
            }
            upper,-1 {set fall_start $time; set rise_start ""}
            lower,-1 {
                if {$fall_start ne ""} {
                    lappend falling [expr {$time - $fall_start}]
                }
                set fall_start ""
            }
        }
    }
    if {[llength $rising] == 0 || [llength $falling] == 0} {
        error "[llength $rising] rising and [llength $falling] falling edges, at least one of each is needed"
    }
    return [dict create rising $rising falling $falling]
}

# Give mean, least, greatest and standard deviation
proc tap_crossings::spread {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values to average"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean min [tcl::mathfunc::min {*}$values] \
        max [tcl::mathfunc::max {*}$values] sigma [expr {sqrt($squares / $count)}] count $count]
}

# Read the samples into columns, every value a number and at least two of them
proc tap_crossings::read_samples {path} {
    variable decimal
    set read [samples::read $path]
    set names [dict get $read names]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a name repeats in the header"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [dict get $read rows] {
        incr number
        set index 0
        foreach value $line {
            if {![regexp $decimal $value]} {
                error "$path:$number: [lindex $names $index] \"$value\" is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {$number < 3} {
        error "$path holds [expr {$number - 1}] samples, at least 2 are needed"
    }
    set samples [dict create]
    foreach name $names column $columns {
        dict set samples $name $column
    }
    return $samples
}

# Pick one column of the samples
proc tap_crossings::column {samples name} {
    if {![dict exists $samples $name]} {
        error "no column $name"
    }
    return [dict get $samples $name]
}

# Give the samples that lie in a window
proc tap_crossings::window_range {times start end} {
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $times $end]
    if {$last < $first + 1} {
        error "the window from $start s to $end s holds fewer than two samples"
    }
    return [list $first $last]
}

# Average a waveform over time within its samples
proc tap_crossings::time_mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Measure the tap crossings of a whole ring over a window of periods
# The window runs from the rising crossing of taps 0 and 1 after the settling periods
# to the same crossing the given number of periods later.
proc tap_crossings::study {samples settle periods} {
    variable stages
    foreach {what value} [list "settling periods" $settle "periods" $periods] {
        if {![string is integer -strict $value] || $value < 0} {
            error "$what \"$value\" is not a count"
        }
    }
    if {$periods < 2} {
        error "a window needs at least 2 periods, not $periods"
    }
    set times [tap_crossings::column $samples time]
    set ring [tap_crossings::column $samples v(ring)]
    tap_crossings::series $times "ring supply" $ring
    set taps {}
    for {set tap 0} {$tap < $stages} {incr tap} {
        lappend taps [tap_crossings::column $samples v(tap$tap)]
    }

    # Place the window on taps 0 and 1
    set marks [lmap crossing [dict get [tap_crossings::pair $times [lindex $taps 0] [lindex $taps 1]] rising] {
        lindex $crossing 0
    }]
    set needed [expr {$settle + $periods + 1}]
    if {[llength $marks] < $needed} {
        error "taps 0 and 1 cross [llength $marks] times rising, $needed are needed for $settle settling and $periods measured periods"
    }
    set marks [lrange $marks $settle [expr {$settle + $periods}]]
    set start [lindex $marks 0]
    set end [lindex $marks end]
    set lengths [lmap t0 [lrange $marks 0 end-1] t1 [lrange $marks 1 end] {expr {$t1 - $t0}}]
    set period [expr {($end - $start) / $periods}]
    lassign [tap_crossings::window_range $times $start $end] first last
    set inside [lrange $times $first $last]

    # Take the ring supply and the swing of every tap
    set ring_inside [lrange $ring $first $last]
    set half [lsearch -sorted -real -bisect $times [expr {($start + $end) / 2.0}]]
    set ring_early [tap_crossings::time_mean [lrange $times $first $half] [lrange $ring $first $half]]
    set ring_late [tap_crossings::time_mean [lrange $times $half $last] [lrange $ring $half $last]]
    set lows {}
    set highs {}
    set rising_edges {}
    set falling_edges {}
    foreach values $taps {
        set part [lrange $values $first $last]
        set low [tcl::mathfunc::min {*}$part]
        set high [tcl::mathfunc::max {*}$part]
        lappend lows $low
        lappend highs $high
        set edges [tap_crossings::edges $inside $part $low $high]
        lappend rising_edges {*}[dict get $edges rising]
        lappend falling_edges {*}[dict get $edges falling]
    }
    set tap_low [tcl::mathfunc::min {*}$lows]
    set tap_high [tcl::mathfunc::max {*}$highs]
    set middle [expr {($tap_low + $tap_high) / 2.0}]

    # Collect the tap crossings of every adjacent pair inside the window
    # Only the samples of the window and one on either side are searched, so that the release
    # of RST, where node 0 and its neighbours barely move, is not taken for a crossing.
    set before [expr {max($first - 1, 0)}]
    set after [expr {min($last + 1, [llength $times] - 1)}]
    set around [lrange $times $before $after]
    set rising {}
    set falling {}
    set by_pair {}
    for {set tap 0} {$tap < $stages} {incr tap} {
        set next [expr {($tap + 1) % $stages}]
        set first_tap [lrange [lindex $taps $tap] $before $after]
        set second_tap [lrange [lindex $taps $next] $before $after]
        if {[catch {tap_crossings::pair $around $first_tap $second_tap} found]} {
            error "taps $tap and $next: $found"
        }
        set pair_rising {}
        set pair_falling {}
        foreach kind {rising falling} {
            foreach crossing [dict get $found $kind] {
                lassign $crossing at value
                if {$at >= $start && $at < $end} {
                    lappend pair_$kind $value
                }
            }
        }
        if {[llength $pair_rising] != $periods || [llength $pair_falling] != $periods} {
            error "taps $tap and $next cross [llength $pair_rising] times rising and [llength $pair_falling] times falling in $periods periods"
        }
        lappend rising {*}$pair_rising
        lappend falling {*}$pair_falling
        lappend by_pair [list $tap $next [dict get [tap_crossings::spread $pair_rising] mean] \
            [dict get [tap_crossings::spread $pair_falling] mean]]
    }
    set rising_spread [tap_crossings::spread $rising]
    set falling_spread [tap_crossings::spread $falling]

    return [dict create \
        start $start end $end periods $periods period $period \
        period_min [tcl::mathfunc::min {*}$lengths] period_max [tcl::mathfunc::max {*}$lengths] \
        stage_delay [expr {$period / (2.0 * $stages)}] \
        ring_mean [tap_crossings::time_mean $inside $ring_inside] \
        ring_min [tcl::mathfunc::min {*}$ring_inside] ring_max [tcl::mathfunc::max {*}$ring_inside] \
        ring_early $ring_early ring_late $ring_late \
        tap_low $tap_low tap_high $tap_high middle $middle \
        tap_low_max [tcl::mathfunc::max {*}$lows] tap_high_min [tcl::mathfunc::min {*}$highs] \
        rising $rising_spread falling $falling_spread \
        rising_offset [expr {[dict get $rising_spread mean] - $middle}] \
        falling_offset [expr {[dict get $falling_spread mean] - $middle}] \
        rise_time [tap_crossings::spread $rising_edges] fall_time [tap_crossings::spread $falling_edges] \
        pairs $by_pair]
}

# Give the gate drive of an input pair at a crossing
# An NMOS pair with its sources near ground has V - Vth, a PMOS pair with its sources near
# VDD has VDD - V - Vth. Both thresholds are the model's, positive for an enhancement device,
# so a PMOS threshold below zero adds drive and is not taken as its magnitude.
proc tap_crossings::drive {type volts vdd threshold} {
    tap_crossings::number "crossing" $volts
    tap_crossings::number "VDD" $vdd
    tap_crossings::number "threshold" $threshold
    switch -- $type {
        nmos {return [expr {$volts - $threshold}]}
        pmos {return [expr {$vdd - $volts - $threshold}]}
        default {error "input type \"$type\" is not nmos or pmos"}
    }
}
