# Decoder bench schedule

# Times and phases are in stage delays. Ring phase 0 of CCO_N falls on the first sample.
namespace eval decoder {
    variable stages 15
    variable clock_stages 13
    variable clocks_per_difference 5

    # First sample one stage delay after a whole clock period, so that every read falls on the clock grid
    variable first_sample 14
    variable differences {1 7 14 15 -14 -7 -1}

    # Speed-ups of CCO_P, from this long after a sample, at twice the rate
    variable speedup_start 3

    # Edges centred before this time are done when the run starts
    variable first_edge 2

    # Share of the full swing that a 10-90 % edge time covers
    variable edge_share 0.8

    # Least difference between adjacent taps at a sample, over the swing
    variable margin 0.1

    # Clock this long before each whole phase, in seconds, since a sampler reads its inputs 2 ns to 11 ns
    # after the edge of CLKIN (the sampler bench) and a fast fall meets its neighbour 6 ns after mid-edge
    variable lead 6e-9
    variable aperture {2e-9 11e-9}

    # Rings and deck parameters
    variable rings {p n}
    variable deck_names {stage_delay tap_rise tap_fall tap_low tap_high}
}

# Give the ring period
proc decoder::ring_period {} {
    variable stages
    return [expr {2 * $stages}]
}

# Give the number of samples
proc decoder::sample_count {} {
    variable differences
    variable clocks_per_difference
    return [expr {[llength $differences] * $clocks_per_difference}]
}

# Give the time of sample INDEX
proc decoder::sample_time {index} {
    variable first_sample
    variable clock_stages
    return [expr {$first_sample + $clock_stages * $index}]
}

# Give the time at which the bits of sample INDEX are read, one stage delay before the next clock
proc decoder::read_time {index} {
    variable clock_stages
    return [expr {[decoder::sample_time $index] + $clock_stages - 1}]
}

# Give the row of the bits file, on a grid of one clock period, that holds sample INDEX
proc decoder::read_row {index} {
    variable clock_stages
    set time [decoder::read_time $index]
    if {$time % $clock_stages != 0} {
        error "read time $time of sample $index is not on the grid of $clock_stages stage delays"
    }
    return [expr {$time / $clock_stages}]
}

# Give the end of the run, half a stage delay after the last read
proc decoder::stop_time {} {
    return [expr {[decoder::read_time [expr {[decoder::sample_count] - 1}]] + 0.5}]
}

# Give the window of the energy, every clock after the first, each from one stage delay before its edge
proc decoder::energy_window {} {
    variable clock_stages
    set last [expr {[decoder::sample_count] - 1}]
    return [list [expr {[decoder::sample_time 1] - 1}] [expr {[decoder::sample_time $last] + $clock_stages - 1}] $last]
}

# Give the phase difference at sample INDEX, CCO_P less CCO_N
proc decoder::difference {index} {
    variable differences
    variable clocks_per_difference
    return [lindex $differences [expr {$index / $clocks_per_difference}]]
}

# Give the lead order of a phase difference
proc decoder::lead {difference} {
    if {$difference > 0 && $difference < 15} {
        return p
    } elseif {$difference < 0 && $difference > -15} {
        return n
    } elseif {abs($difference) == 15} {
        return half
    }
    error "phase difference $difference is not between -15 and 15"
}

# Give the phase of one ring at sample INDEX, from 0 to 29
proc decoder::phase {ring index} {
    variable clock_stages
    set phase [expr {($clock_stages * $index) % [decoder::ring_period]}]
    if {$ring eq "p"} {
        set phase [expr {($phase + [decoder::difference $index]) % [decoder::ring_period]}]
    }
    return $phase
}

# Give the steps of the phase difference between segments, each forward and within one clock
proc decoder::increments {} {
    variable differences
    variable clock_stages
    variable speedup_start
    set period [decoder::ring_period]
    set longest [expr {$clock_stages - 2 * $speedup_start}]
    set increments {}
    foreach from [lrange $differences 0 end-1] to [lrange $differences 1 end] {
        set step [expr {($to - $from) % $period}]
        if {$step == 0 || $step > $longest} {
            error "phase difference $from to $to needs $step extra stages, and one clock holds 1 to $longest"
        }
        lappend increments $step
    }
    return $increments
}

# Give the phase of one ring against time as knots of straight pieces, time and unwrapped phase
# CCO_P runs at twice the rate for as many stage delays as the phase difference must grow.
proc decoder::knots {ring} {
    variable first_sample
    variable differences
    variable clocks_per_difference
    variable speedup_start
    variable stages
    set phase [expr {-$first_sample}]
    if {$ring eq "n"} {
        return [list [list 0 $phase] [list [expr {[decoder::stop_time] + $stages}] [expr {[decoder::stop_time] + $stages + $phase}]]]
    }
    set phase [expr {$phase + [lindex $differences 0]}]
    set knots [list [list 0 $phase]]
    set extra 0
    set segment 0
    foreach step [decoder::increments] {
        incr segment
        set start [expr {[decoder::sample_time [expr {$segment * $clocks_per_difference - 1}]] + $speedup_start}]
        lappend knots [list $start [expr {$start + $phase + $extra}]]
        incr extra $step
        set end [expr {$start + $step}]
        lappend knots [list $end [expr {$end + $phase + $extra}]]
    }
    set end [expr {[decoder::stop_time] + $stages}]
    lappend knots [list $end [expr {$end + $phase + $extra}]]
    return $knots
}

# Give every edge of one ring as centre time, tap and direction (rise or fall), in time order
# At each whole phase one tap switches. Even taps rise at their own phase and fall 15 stages later,
# and odd taps do the opposite, so tap k+1 is tap k inverted one stage later.
proc decoder::edges {ring} {
    variable stages
    variable first_edge
    set period [decoder::ring_period]
    set edges {}
    foreach from [lrange [decoder::knots $ring] 0 end-1] to [lrange [decoder::knots $ring] 1 end] {
        lassign $from time_from phase_from
        lassign $to time_to phase_to
        set rate [expr {double($phase_to - $phase_from) / ($time_to - $time_from)}]
        for {set phase [expr {int(ceil($phase_from))}]} {$phase < $phase_to} {incr phase} {
            set time [expr {$time_from + ($phase - $phase_from) / $rate}]
            if {$time < $first_edge} {
                continue
            }
            set tap [expr {$phase % $stages}]
            set own [expr {($phase % $period) < $stages}]
            set even [expr {$tap % 2 == 0}]
            lappend edges [list $time $tap [expr {$own == $even ? "rise" : "fall"}]]
        }
    }
    return $edges
}

# Give the PWL points of one tap as time in stage delays, the half edge added (rise, fall or none,
# with its sign) and the level (low or high), and the point from which the waveform repeats
# CCO_N runs at one rate, so its taps give one period and repeat it. CCO_P changes its rate, so its
# taps give every edge.
proc decoder::points {ring tap} {
    set own [lsearch -all -inline -exact -integer -index 1 [decoder::edges $ring] $tap]
    if {[llength $own] < 2} {
        error "ring $ring tap $tap has [llength $own] edges"
    }
    if {$ring eq "n"} {
        set own [lrange $own 0 1]
    }
    set first [lindex $own 0 2]
    set points [list [list 0 none 0 [expr {$first eq "rise" ? "low" : "high"}]]]
    foreach edge $own {
        lassign $edge time tap direction
        set before [expr {$direction eq "rise" ? "low" : "high"}]
        set after [expr {$direction eq "rise" ? "high" : "low"}]
        lappend points [list $time $direction -1 $before] [list $time $direction 1 $after]
    }
    set repeat ""
    if {$ring eq "n"} {
        set start [lindex $points 1]
        lappend points [lreplace $start 0 0 [expr {[lindex $start 0] + [decoder::ring_period]}]]
        set repeat $start
    }
    return [list $points $repeat]
}

# Write a time in stage delays exactly, as few digits as it needs
proc decoder::decimal {time} {
    set text [string trimright [string trimright [format %.6f $time] 0] .]
    if {abs($text - $time) > 1e-9} {
        error "time $time has more than six decimals"
    }
    return $text
}

# Write the time of one PWL point as a deck expression
proc decoder::time_text {point} {
    lassign $point time edge sign
    if {$edge eq "none"} {
        return [expr {$time == 0 ? "0" : "{[decoder::decimal $time]*stage_delay}"}]
    }
    return "{[decoder::decimal $time]*stage_delay[expr {$sign < 0 ? "-" : "+"}]tap_$edge/2}"
}

# Write the PWL source value of one tap
proc decoder::pwl {ring tap} {
    lassign [decoder::points $ring $tap] points repeat
    set text "PWL([join [lmap point $points {string cat [decoder::time_text $point] " {tap_[lindex $point 3]}"}]])"
    if {$repeat ne ""} {
        append text " r=[decoder::time_text $repeat]"
    }
    return $text
}

# Give the deck parameters of a corner from the figures of the extracted ring
proc decoder::deck_values {figures} {
    variable edge_share
    foreach key {stage_delay low high rise fall} {
        if {![dict exists $figures $key]} {
            error "no $key"
        }
        decoder::number $key [dict get $figures $key]
    }
    if {[dict get $figures high] <= [dict get $figures low]} {
        error "high level [dict get $figures high] V is not above the low level [dict get $figures low] V"
    }
    foreach key {stage_delay rise fall} {
        if {[dict get $figures $key] <= 0} {
            error "$key [dict get $figures $key] s is not positive"
        }
    }
    return [dict create stage_delay [dict get $figures stage_delay] \
        tap_rise [expr {[dict get $figures rise] / $edge_share}] \
        tap_fall [expr {[dict get $figures fall] / $edge_share}] \
        tap_low [dict get $figures low] tap_high [dict get $figures high]]
}

# Check one number
proc decoder::number {what value} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal [string trim $value]] || abs($value) == Inf} {
        error "$what \"$value\" is not a number"
    }
    return $value
}

# Give the seconds of a PWL point with the deck parameters VALUES
proc decoder::point_seconds {point values} {
    lassign $point time edge sign
    set seconds [expr {$time * [dict get $values stage_delay]}]
    if {$edge ne "none"} {
        set seconds [expr {$seconds + $sign * [dict get $values tap_$edge] / 2.0}]
    }
    return $seconds
}

# Give the voltage of a tap at SECONDS from its points, as ngspice repeats them
proc decoder::voltage {points repeat values seconds} {
    set times [lmap point $points {decoder::point_seconds $point $values}]
    set levels [lmap point $points {dict get $values tap_[lindex $point 3]}]
    if {$repeat ne "" && $seconds > [lindex $times end]} {
        set start [decoder::point_seconds $repeat $values]
        set seconds [expr {$start + fmod($seconds - $start, [lindex $times end] - $start)}]
    }
    if {$seconds >= [lindex $times end]} {
        return [lindex $levels end]
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set later [lindex $times $index]
        if {$seconds <= $later} {
            set earlier [lindex $times [expr {$index - 1}]]
            set low [lindex $levels [expr {$index - 1}]]
            set high [lindex $levels $index]
            return [expr {$low + ($high - $low) * ($seconds - $earlier) / ($later - $earlier)}]
        }
    }
}

# Give the levels of the taps of a ring at a whole phase, 0 low, 1 high, 0.5 for the tap at mid-edge
proc decoder::levels {phase} {
    variable stages
    set period [decoder::ring_period]
    set levels {}
    for {set tap 0} {$tap < $stages} {incr tap} {
        set since [expr {($phase - $tap) % $period}]
        if {$since == 0 || $since == $stages} {
            lappend levels 0.5
        } else {
            set own [expr {$since < $stages}]
            lappend levels [expr {$own == ($tap % 2 == 0) ? 1 : 0}]
        }
    }
    return $levels
}

# Give the sampler outputs of a ring at a whole phase, 1 where tap k is above tap k+1
proc decoder::bits {phase} {
    variable stages
    set levels [decoder::levels $phase]
    set bits {}
    for {set tap 0} {$tap < $stages} {incr tap} {
        set this [lindex $levels $tap]
        set next [lindex $levels [expr {($tap + 1) % $stages}]]
        if {$this == $next} {
            error "taps $tap and [expr {($tap + 1) % $stages}] sit at one level at phase $phase"
        }
        lappend bits [expr {$this > $next ? 1 : 0}]
    }
    return $bits
}

# Give the expected QP, QN and TH of sample INDEX
proc decoder::expected {index} {
    set qp [decoder::bits [decoder::phase p $index]]
    set qn [decoder::bits [decoder::phase n $index]]
    set th [lmap p $qp n $qn {expr {$p ^ $n}}]
    return [dict create qp $qp qn $qn th $th]
}

# Check the tap waveforms of one corner against the expected bits at every sample
# Every PWL time must rise, the first edge must start after time zero, and adjacent taps must
# differ by the margin in the direction that the expected bit gives, at both ends of the window in
# which a sampler reads its inputs.
proc decoder::check_waveforms {values} {
    variable stages
    variable margin
    variable rings
    variable lead
    variable aperture
    set swing [expr {[dict get $values tap_high] - [dict get $values tap_low]}]
    set waveforms [dict create]
    foreach ring $rings {
        for {set tap 0} {$tap < $stages} {incr tap} {
            lassign [decoder::points $ring $tap] points repeat
            set previous -1
            foreach point $points {
                set seconds [decoder::point_seconds $point $values]
                if {$seconds <= $previous} {
                    error "ring $ring tap $tap: PWL time [format %.4g $seconds] s does not follow [format %.4g $previous] s"
                }
                set previous $seconds
            }
            dict lappend waveforms $ring [list $points $repeat]
        }
    }
    set least ""
    foreach ring $rings {
        set taps [dict get $waveforms $ring]
        for {set index 0} {$index < [decoder::sample_count]} {incr index} {
            set bits [dict get [decoder::expected $index] q$ring]
            foreach delay $aperture {
                set seconds [expr {[decoder::sample_time $index] * [dict get $values stage_delay] - $lead + $delay}]
                set voltages [lmap entry $taps {decoder::voltage {*}$entry $values $seconds}]
                for {set tap 0} {$tap < $stages} {incr tap} {
                    set next [expr {($tap + 1) % $stages}]
                    set share [expr {([lindex $voltages $tap] - [lindex $voltages $next]) / $swing}]
                    if {[lindex $bits $tap] == 0} {
                        set share [expr {-$share}]
                    }
                    if {$share < $margin} {
                        error [format "ring %s sample %d: taps %d and %d differ by %.3f of the swing the expected way, under %.2f" \
                            $ring $index $tap $next $share $margin]
                    }
                    if {$least eq "" || $share < $least} {
                        set least $share
                    }
                }
            }
        }
    }
    return $least
}
