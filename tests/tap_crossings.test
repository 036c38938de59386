# Tap crossings arithmetic tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases tap_crossings]
source [file join $root sizing tap_crossings_measure.tcl]

# Give one trapezoid wave, low 0 and high HIGH, rising over RISE from PHASE and falling over FALL from half a period later
proc trapezoid {time period phase rise fall high} {
    set u [expr {fmod($time - $phase, $period)}]
    if {$u < 0} {
        set u [expr {$u + $period}]
    }
    set half [expr {$period / 2.0}]
    if {$u < $rise} {
        return [expr {$high * $u / $rise}]
    }
    if {$u < $half} {
        return $high
    }
    if {$u < $half + $fall} {
        return [expr {$high * (1.0 - ($u - $half) / $fall)}]
    }
    return 0.0
}

# Sample times from zero, in ns steps
proc sample_times {end_ns step_ns} {
    set times {}
    for {set i 0} {$i * $step_ns <= $end_ns} {incr i} {
        lappend times [expr {$i * $step_ns * 1e-9}]
    }
    return $times
}

# Make a pair of taps, the second the inverse of the first shifted by SHIFT ns (late if positive)
# Times in ns: period 800, first rising edge at 100, high level 0.6 V.
proc ramp_pair {times rise fall shift} {
    set first {}
    set second {}
    foreach time $times {
        set ns [expr {$time * 1e9}]
        lappend first [trapezoid $ns 800.0 100.0 $rise $fall 0.6]
        lappend second [expr {0.6 - [trapezoid [expr {$ns - $shift}] 800.0 100.0 $rise $fall 0.6]}]
    }
    return [list $first $second]
}

# Make a ring of 15 trapezoid taps, each the inverse of the one before it one stage delay later
# A negative DIRECTION runs the ring the other way, so that tap k+1 leads tap k.
proc ring_samples {end_ns {direction 1}} {
    set period 800.0
    set delay [expr {$period / 30.0}]
    set times [sample_times $end_ns 2.0]
    set samples [dict create time $times v(ring) [lrepeat [llength $times] 0.62]]
    for {set tap 0} {$tap < 15} {incr tap} {
        set phase [expr {$direction * $tap * ($period / 2.0 + $delay)}]
        dict set samples v(tap$tap) [lmap time $times {
            trapezoid [expr {$time * 1e9}] $period $phase 80.0 80.0 0.6
        }]
    }
    return $samples
}

# Compare within an absolute tolerance
proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Check that every crossing of a kind sits at one voltage
proc all_near {found expected} {
    if {[llength $found] == 0} {
        return 0
    }
    foreach crossing $found {
        if {![near [lindex $crossing 1] $expected]} {
            return 0
        }
    }
    return 1
}

# Give the count and the voltage check of both kinds
proc classified {found rising falling} {
    list [llength [dict get $found rising]] [all_near [dict get $found rising] $rising] \
        [llength [dict get $found falling]] [all_near [dict get $found falling] $falling]
}

# A pair of ramps with edges of 40 ns and a delay of 10 ns crosses at 0.3 (1 + 10/40) = 0.375 V
# while the leading tap rises, and at 0.3 (1 - 10/40) = 0.225 V while it falls.
set times [sample_times 3300 1.0]

test tap_crossings-1.1 {first tap leads, high crossing while it rises} -body {
    lassign [ramp_pair $times 40.0 40.0 10.0] first second
    classified [tap_crossings::pair $times $first $second] 0.375 0.225
} -result {4 1 4 1}

test tap_crossings-1.2 {first tap leads, taps given the other way round} -body {
    lassign [ramp_pair $times 40.0 40.0 10.0] first second
    classified [tap_crossings::pair $times $second $first] 0.225 0.375
} -result {4 1 4 1}

test tap_crossings-1.3 {second tap leads, low crossing while the first rises} -body {
    lassign [ramp_pair $times 40.0 40.0 -10.0] first second
    classified [tap_crossings::pair $times $first $second] 0.225 0.375
} -result {4 1 4 1}

test tap_crossings-1.4 {second tap leads, taps given the other way round} -body {
    lassign [ramp_pair $times 40.0 40.0 -10.0] first second
    classified [tap_crossings::pair $times $second $first] 0.375 0.225
} -result {4 1 4 1}

# Rising edges of 40 ns and falling edges of 20 ns give 0.3 (1 + 10/40) and 0.3 (1 - 10/20)
test tap_crossings-1.5 {slow rise and fast fall} -body {
    lassign [ramp_pair $times 40.0 20.0 10.0] first second
    classified [tap_crossings::pair $times $first $second] 0.375 0.15
} -result {4 1 4 1}

test tap_crossings-1.6 {fast rise and slow fall} -body {
    lassign [ramp_pair $times 20.0 40.0 10.0] first second
    classified [tap_crossings::pair $times $first $second] 0.45 0.225
} -result {4 1 4 1}

test tap_crossings-1.7 {crossing times half way between the two edges} -body {
    lassign [ramp_pair $times 40.0 40.0 10.0] first second
    set found [tap_crossings::pair $times $first $second]
    list [near [lindex [dict get $found rising] 0 0] 125e-9 1e-15] \
        [near [lindex [dict get $found falling] 0 0] 525e-9 1e-15]
} -result {1 1}

test tap_crossings-1.8 {uneven sample steps} -body {
    set uneven {}
    set time 0.0
    set step 0
    while {$time <= 3300e-9} {
        lappend uneven $time
        set time [expr {$time + [lindex {0.3e-9 1.7e-9 0.9e-9 2.3e-9} [expr {[incr step] % 4}]]}]
    }
    lassign [ramp_pair $uneven 40.0 40.0 10.0] first second
    classified [tap_crossings::pair $uneven $first $second] 0.375 0.225
} -result {4 1 4 1}

test tap_crossings-1.9 {crossing on a sample, both orders} -body {
    set found [tap_crossings::pair {0 1 2 3 4} {0 1 2 3 4} {4 3 2 1 0}]
    set swapped [tap_crossings::pair {0 1 2 3 4} {4 3 2 1 0} {0 1 2 3 4}]
    list [dict get $found rising] [dict get $found falling] [dict get $swapped rising] [dict get $swapped falling]
} -result {{{2.0 2.0}} {} {} {{2.0 2.0}}}

test tap_crossings-1.10 {taps equal on two samples, crossing between them} -body {
    dict get [tap_crossings::pair {0 1 2 3 4 5} {0 1 2 3 4 5} {2 2 2 3 3 3}] rising
} -result {{2.5 2.5}}

# Refuse pairs
test tap_crossings-2.1 {garbled sample} -body {
    tap_crossings::pair {0 1 2} {0 0.3x 0.6} {0.6 0.3 0}
} -returnCodes error -result {first tap sample 1 "0.3x" is not a number}

test tap_crossings-2.2 {missing sample} -body {
    tap_crossings::pair {0 1 2} {0 0.3 0.6} {0.6 0.3}
} -returnCodes error -result {3 times but 2 samples of second tap}

test tap_crossings-2.3 {no samples} -body {
    tap_crossings::pair {} {} {}
} -returnCodes error -result {too few samples (0), at least 2 are needed}

test tap_crossings-2.8 {one sample} -body {
    tap_crossings::pair {0} {0} {0.6}
} -returnCodes error -result {too few samples (1), at least 2 are needed}

test tap_crossings-2.4 {time going back} -body {
    tap_crossings::pair {0 2 1} {0 0.3 0.6} {0.6 0.3 0}
} -returnCodes error -result {time 1 at sample 2 does not follow 2}

test tap_crossings-2.5 {taps that never cross} -body {
    lassign [ramp_pair $times 40.0 40.0 10.0] first second
    tap_crossings::pair $times $first [lmap value $first {expr {$value + 0.01}}]
} -returnCodes error -result {the taps never cross}

test tap_crossings-2.6 {not a number in the kit's spelling} -body {
    tap_crossings::pair {0 1 2} {0 NaN 0.6} {0.6 0.3 0}
} -returnCodes error -result {first tap sample 1 "NaN" is not a number}

test tap_crossings-2.7 {first tap falling while it rises past the second} -body {
    tap_crossings::pair {0 1 2} {0.5 0.4 0.3} {0.6 0.3 0}
} -returnCodes error -match glob -result {the first tap moves against its crossing at 0.5 s*}

# Time the edges, 10% to 90% of the swing
test tap_crossings-3.1 {slow rise and fast fall} -body {
    lassign [ramp_pair $times 40.0 20.0 10.0] first second
    set edges [tap_crossings::edges $times $first 0.0 0.6]
    list [llength [dict get $edges rising]] [near [lindex [dict get $edges rising] 0] 32e-9 1e-15] \
        [llength [dict get $edges falling]] [near [lindex [dict get $edges falling] 0] 16e-9 1e-15]
} -result {4 1 4 1}

test tap_crossings-3.2 {fast rise and slow fall} -body {
    lassign [ramp_pair $times 20.0 40.0 10.0] first second
    set edges [tap_crossings::edges $times $first 0.0 0.6]
    list [near [lindex [dict get $edges rising] end] 16e-9 1e-15] [near [lindex [dict get $edges falling] end] 32e-9 1e-15]
} -result {1 1}

test tap_crossings-3.3 {edge that turns back is not timed} -body {
    set edges [tap_crossings::edges {0 1 2 3 4 5 6 7 8} {0 0.2 0 0.5 1 1 0.5 0 0} 0.0 1.0]
    list [llength [dict get $edges rising]] [near [dict get $edges rising] 1.6] \
        [llength [dict get $edges falling]] [near [dict get $edges falling] 1.6]
} -result {1 1 1 1}

test tap_crossings-3.4 {tap high not above tap low} -body {
    tap_crossings::edges {0 1 2} {0 0.3 0} 0.6 0.6
} -returnCodes error -result {tap high 0.6 V is not above tap low 0.6 V}

test tap_crossings-3.5 {no falling edge} -body {
    tap_crossings::edges {0 1 2 3} {0 0.3 0.6 0.6} 0.0 0.6
} -returnCodes error -result {1 rising and 0 falling edges, at least one of each is needed}

test tap_crossings-3.6 {garbled tap} -body {
    tap_crossings::edges {0 1 2 3} {0 0.3 .6. 0} 0.0 0.6
} -returnCodes error -result {tap sample 2 ".6." is not a number}

# Sum up values
test tap_crossings-4.1 {mean, least, greatest and spread} -body {
    set spread [tap_crossings::spread {3 1 4 2}]
    list [dict get $spread mean] [dict get $spread min] [dict get $spread max] \
        [near [dict get $spread sigma] [expr {sqrt(1.25)}]] [dict get $spread count]
} -result {2.5 1 4 1 4}

test tap_crossings-4.2 {nothing to sum up} -body {
    tap_crossings::spread {}
} -returnCodes error -result {no values to average}

# Read the samples that ngspice writes
test tap_crossings-5.1 {samples by name} -body {
    set samples [tap_crossings::read_samples [file join $cases good.txt]]
    list [dict keys $samples] [dict get $samples v(tap1)]
} -result {{time v(tap0) v(tap1)} {6.00000000e-01 5.00000000e-01 1.00000000e-01}}

test tap_crossings-5.2 {missing file} -body {
    tap_crossings::read_samples [file join $cases absent.txt]
} -returnCodes error -match glob -result {can't read *absent.txt: *}

test tap_crossings-5.3 {garbled value} -body {
    tap_crossings::read_samples [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:3: v(tap0) "3.0000000x-01" is not a number}

test tap_crossings-5.4 {row with a missing value} -body {
    tap_crossings::read_samples [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt:3: 2 fields, not 3}

test tap_crossings-5.5 {no header} -body {
    tap_crossings::read_samples [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt: no header of names on the first line}

test tap_crossings-5.6 {header without samples} -body {
    tap_crossings::read_samples [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt holds 0 samples, at least 2 are needed}

# Measure a whole ring of 80 ns edges and a stage delay of 800/30 ns, which crosses at
# 0.3 (1 + 800/30/80) = 0.4 V and 0.3 (1 - 800/30/80) = 0.2 V.
# Taps 0 and 1 first cross rising at 53.3 ns, so 3300 ns hold the 5 rising tap crossings that
# one settling period and three measured periods need.
test tap_crossings-6.1 {synthetic ring} -body {
    set figures [tap_crossings::study [ring_samples 3300] 1 3]
    list [near [dict get $figures period] 800e-9 1e-15] [near [dict get $figures stage_delay] [expr {800e-9 / 30}] 1e-15] \
        [near [dict get $figures rising mean] 0.4] [near [dict get $figures falling mean] 0.2] \
        [dict get $figures rising count] [dict get $figures falling count] \
        [near [dict get $figures rising sigma] 0.0] [near [dict get $figures middle] 0.3] \
        [near [dict get $figures rising_offset] 0.1] [near [dict get $figures falling_offset] -0.1] \
        [near [dict get $figures rise_time mean] 64e-9 1e-15] [near [dict get $figures fall_time mean] 64e-9 1e-15] \
        [near [dict get $figures ring_mean] 0.62] [llength [dict get $figures pairs]]
} -result {1 1 1 1 45 45 1 1 1 1 1 1 1 15}

test tap_crossings-6.2 {synthetic ring running the other way} -body {
    set figures [tap_crossings::study [ring_samples 3300 -1] 1 3]
    list [near [dict get $figures rising mean] 0.2] [near [dict get $figures falling mean] 0.4]
} -result {1 1}

test tap_crossings-6.3 {one rising crossing short of the window} -body {
    tap_crossings::study [ring_samples 3200] 1 3
} -returnCodes error -result {taps 0 and 1 cross 4 times rising, 5 are needed for 1 settling and 3 measured periods}

test tap_crossings-6.4 {missing tap} -body {
    tap_crossings::study [dict remove [ring_samples 3300] v(tap7)] 1 3
} -returnCodes error -result {no column v(tap7)}

test tap_crossings-6.5 {garbled ring supply} -body {
    set samples [ring_samples 3300]
    dict set samples v(ring) [lreplace [dict get $samples v(ring)] 9 9 0.62V]
    tap_crossings::study $samples 1 3
} -returnCodes error -result {ring supply sample 9 "0.62V" is not a number}

test tap_crossings-6.6 {garbled count of periods} -body {
    tap_crossings::study [ring_samples 3300] 1 three
} -returnCodes error -result {periods "three" is not a count}

test tap_crossings-6.7 {stuck tap} -body {
    set samples [ring_samples 3300]
    dict set samples v(tap9) [lrepeat [llength [dict get $samples time]] 0.6]
    tap_crossings::study $samples 1 3
} -returnCodes error -result {tap high 0.6 V is not above tap low 0.6 V}

test tap_crossings-6.8 {window of one period} -body {
    tap_crossings::study [ring_samples 3300] 1 1
} -returnCodes error -result {a window needs at least 2 periods, not 1}

test tap_crossings-6.9 {ring supply that steps half way through the window} -body {
    set samples [ring_samples 3300]
    dict set samples v(ring) [lmap time [dict get $samples time] {expr {$time < 2053.3e-9 ? 0.60 : 0.64}}]
    set figures [tap_crossings::study $samples 1 3]
    list [near [dict get $figures ring_early] 0.60 1e-4] [near [dict get $figures ring_late] 0.64 1e-4] \
        [near [dict get $figures ring_mean] 0.62 1e-4]
} -result {1 1 1}

# Gate drive of the input pair
test tap_crossings-7.1 {NMOS and PMOS drive} -body {
    list [near [tap_crossings::drive nmos 0.6 1.1 0.5] 0.1] [near [tap_crossings::drive pmos 0.6 1.1 0.5] 0.0] \
        [near [tap_crossings::drive pmos 0.2 1.1 0.5] 0.4] [near [tap_crossings::drive nmos 0.2 1.1 0.5] -0.3]
} -result {1 1 1 1}

test tap_crossings-7.2 {PMOS threshold below zero adds drive} -body {
    near [tap_crossings::drive pmos 0.4 1.3 -0.04] 0.94
} -result 1

test tap_crossings-7.3 {unknown input type} -body {
    tap_crossings::drive cmos 0.4 1.3 0.4
} -returnCodes error -result {input type "cmos" is not nmos or pmos}

tcltest::cleanupTests
