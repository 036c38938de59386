# Sampler bench

namespace eval sampler {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable early 40e-9
    variable late 20e-9
    variable halvings 10
    variable clock_edge 1e-9
    variable clock_period 333.33e-9
    variable difference 1e-3
    variable clocks 4
    variable ramp 200e-9
    variable trip_range 20e-3
    variable trip_halvings 8
    variable energy_clocks 8
}

# Check one number
proc sampler::number {what value} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal [string trim $value]]} {
        error "$what \"$value\" is not a number"
    }
    return [string trim $value]
}

# Read a whole file
proc sampler::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the tap waveforms of one corner
proc sampler::read_taps {path} {
    set taps [dict create]
    set section ""
    set number 0
    foreach line [split [sampler::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$section ne ""} {
            if {$line eq "end"} {
                dict set taps $section [lreverse [lreverse $rows]]
                set section ""
                continue
            }
            if {[llength $fields] != 3} {
                error "$path:$number: \"$line\" is not a time and two voltages"
            }
            foreach field $fields {
                sampler::number "$path:$number" $field
            }
            if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
                error "$path:$number: time [lindex $fields 0] ns does not follow [lindex $rows end 0] ns"
            }
            lappend rows $fields
            continue
        }
        switch -- [lindex $fields 0] {
            corner - pair {
                dict set taps [lindex $fields 0] [lrange $fields 1 end]
            }
            shortest_stage_delay_ns {
                if {[llength $fields] != 2} {
                    error "$path:$number: \"$line\" is not one delay"
                }
                set delay [sampler::number "$path:$number" [lindex $fields 1]]
                if {$delay <= 0} {
                    error "$path:$number: stage delay $delay ns is not positive"
                }
                dict set taps delay [expr {$delay * 1e-9}]
            }
            rising - falling {
                if {[dict exists $taps $line]} {
                    error "$path:$number: a second $line section"
                }
                set section $line
                set rows {}
            }
            default {
                error "$path:$number: can't read \"$line\""
            }
        }
    }
    if {$section ne ""} {
        error "$path: section $section has no end"
    }
    foreach key {corner delay rising falling} {
        if {![dict exists $taps $key]} {
            error "$path has no $key"
        }
    }
    foreach direction {rising falling} {
        set rows [dict get $taps $direction]
        if {[llength $rows] < 2 || [lindex $rows 0 0] > -[sampler::early_ns] - 10 || [lindex $rows end 0] < 0} {
            error "$path: the $direction section does not span the search"
        }
    }
    return $taps
}

proc sampler::early_ns {} {
    variable early
    return [expr {$early * 1e9 + 20}]
}

# Write one PWL source from a column of the excerpt, shifted to start at zero
proc sampler::pwl {name node rows column start} {
    set points {}
    foreach row $rows {
        lappend points [format %.4fn [expr {[lindex $row 0] - $start}]] [lindex $row $column]
    }
    return "$name $node 0 PWL([join $points { }])"
}

# Write the deck that finds the clock time at which a crossing flips the decision
# The clock driver drives this slice, and capacitors stand for the clock inputs of the other 29 slices.
proc sampler::instant_deck {header netlist rows direction vdd clock_loads} {
    variable early
    variable late
    variable halvings
    variable clock_edge
    set start [lindex $rows 0 0]
    set crossing [expr {-$start * 1e-9}]
    set half [expr {$vdd / 2.0}]
    set early_value [expr {$direction eq "rising" ? 0 : 1}]
    set lines [list "* Sampler instant at the $direction crossing" \
        ".include $header" ".include $netlist" ".param tc=0" \
        "Vdd vdd 0 $vdd" \
        "Vclkin clkin 0 PULSE(0 $vdd {tc} $clock_edge $clock_edge 160n 1u)" \
        "Xdriver vdd 0 clkin clk clkb clock_driver" \
        [format "Cothers clk 0 %.4g" [expr {29 * [lindex $clock_loads 0]}]] \
        [format "Cothersb clkb 0 %.4g" [expr {29 * [lindex $clock_loads 1]}]] \
        [sampler::pwl Vinp inp $rows 1 $start] [sampler::pwl Vinn inn $rows 2 $start] \
        "X1 vdd 0 clk clkb inp inn q sampler" \
        ".control" "set num_threads=1" \
        "set low = [format %.6e [expr {$crossing - $early - $clock_edge / 2}]]" \
        "set high = [format %.6e [expr {$crossing + $late - $clock_edge / 2}]]"]

    # Try both ends, then halve, keeping the bounds in variables since every tran starts a new plot
    foreach end {low high} name {early late} {
        lappend lines "alterparam tc = \$$end" "reset" \
            "let stop = \$$end + 175e-9" "set stop_value = \"\$&stop\"" \
            "let sample = \$$end + 160e-9" "set sample_value = \"\$&sample\"" \
            "tran 0.1n \$stop_value" "meas tran q_$name find v(q) at=\$sample_value" \
            "set q_${name}_value = \"\$&q_$name\""
    }
    set move_up [expr {$early_value ? "set low = \$middle_value" : "set high = \$middle_value"}]
    set move_down [expr {$early_value ? "set high = \$middle_value" : "set low = \$middle_value"}]
    lappend lines "repeat $halvings" \
        "  let middle = (\$low + \$high) / 2" "  set middle_value = \"\$&middle\"" \
        "  alterparam tc = \$middle_value" "  reset" \
        "  let stop = \$middle_value + 175e-9" "  set stop_value = \"\$&stop\"" \
        "  let sample = \$middle_value + 160e-9" "  set sample_value = \"\$&sample\"" \
        "  tran 0.1n \$stop_value" "  meas tran q_middle find v(q) at=\$sample_value" \
        "  if q_middle > $half" "    $move_up" "  else" "    $move_down" "  end" "end" \
        "let flip = (\$low + \$high) / 2 + [expr {$clock_edge / 2}] - $crossing" \
        "set flip_value = \"\$&flip\"" \
        "echo \"q_early = \$q_early_value\" > instant.txt" \
        "echo \"q_late = \$q_late_value\" >> instant.txt" \
        "echo \"flip = \$flip_value\" >> instant.txt" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Write the deck that finds the input difference at which the decision flips, at both crossing voltages
# A first clock sets Q low or high with 20 mV, and the search runs on the second, so that each trip point
# holds for the state that the slice leaves it from.
proc sampler::trip_deck {header netlist levels vdd} {
    variable clock_edge
    variable clock_period
    variable trip_halvings
    variable trip_range
    set half [expr {$vdd / 2.0}]
    set second [expr {20e-9 + $clock_period}]
    set sample [format %.6g [expr {$second + 155e-9}]]
    set stop [format %.6g [expr {$second + 160e-9}]]
    set lines [list "* Sampler trip points" ".include $header" ".include $netlist" \
        ".param level=[lindex $levels 0] prior=0 difference=0" "Vdd vdd 0 $vdd" \
        "Vclk clk 0 PULSE(0 $vdd 20n $clock_edge $clock_edge 160n $clock_period)" \
        "Vclkb clkb 0 PULSE($vdd 0 20n $clock_edge $clock_edge 160n $clock_period)" \
        "Vinp inp 0 PWL(0 {level + prior / 2} 250n {level + prior / 2} 252n {level + difference / 2})" \
        "Vinn inn 0 PWL(0 {level - prior / 2} 250n {level - prior / 2} 252n {level - difference / 2})" \
        "X1 vdd 0 clk clkb inp inn q sampler" ".control" "set num_threads=1"]
    foreach level $levels name {rising falling} {
        foreach prior {-20e-3 20e-3} from {low high} {
            lappend lines "alterparam level = $level" "alterparam prior = $prior" \
                "set low = -$trip_range" "set high = $trip_range"
            foreach end {low high} {
                lappend lines "alterparam difference = \$$end" "reset" "tran 0.1n $stop" \
                    "meas tran q_$end find v(q) at=$sample" "set q_${end}_value = \"\$&q_$end\""
            }
            lappend lines "repeat $trip_halvings" \
                "  let middle = (\$low + \$high) / 2" "  set middle_value = \"\$&middle\"" \
                "  alterparam difference = \$middle_value" "  reset" "  tran 0.1n $stop" \
                "  meas tran q_middle find v(q) at=$sample" \
                "  if q_middle > $half" "    set high = \$middle_value" "  else" "    set low = \$middle_value" \
                "  end" "end" "let trip = (\$low + \$high) / 2" "set trip_value = \"\$&trip\"" \
                "echo \"q_low = \$q_low_value\" > trip_${name}_$from.txt" \
                "echo \"q_high = \$q_high_value\" >> trip_${name}_$from.txt" \
                "echo \"trip = \$trip_value\" >> trip_${name}_$from.txt"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Write the deck that clocks the sampler with 1 mV between the inputs at both crossing voltages
# The sign turns at every clock, in the reset phase, so that Q toggles at every rising edge.
# Each level comes with the trip points from a low and from a high Q, so that every clock puts 1 mV beyond the
# trip point of the state that the slice leaves.
proc sampler::decision_deck {header netlist levels trips vdd} {
    variable clock_edge
    variable clock_period
    variable difference
    variable clocks
    set lines [list "* Sampler decision time and kick" ".include $header" ".include $netlist" \
        ".param level=[lindex $levels 0] rise=[lindex $trips 0 0] fall=[lindex $trips 0 1]" "Vdd vdd 0 $vdd" \
        "Vclk clk 0 PULSE(0 $vdd 20n $clock_edge $clock_edge [expr {$clock_period / 2 - $clock_edge}] $clock_period)" \
        "Vclkb clkb 0 PULSE($vdd 0 20n $clock_edge $clock_edge [expr {$clock_period / 2 - $clock_edge}] $clock_period)"]
    foreach {name node sign} {Vinp inp 1 Vinn inn -1} {
        set points {}
        for {set clock 0} {$clock < $clocks} {incr clock} {
            set up [expr {$clock % 2}]
            set trip [expr {$up ? "rise" : "fall"}]
            set value [expr {($up ? 1 : -1) * $sign * $difference}]
            set begin [expr {$clock == 0 ? 0 : 20e-9 + ($clock - 0.5) * $clock_period + 2e-9}]
            set end [expr {20e-9 + ($clock + 0.5) * $clock_period}]
            lappend points [format %.6g $begin] "{level + $sign * $trip / 2 + $value / 2}" \
                [format %.6g $end] "{level + $sign * $trip / 2 + $value / 2}"
        }
        lappend lines "$name $node 0 PWL([join $points { }])"
    }
    lappend lines "X1 vdd 0 clk clkb inp inn q sampler" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames"
    set stop [expr {20e-9 + $clocks * $clock_period}]
    foreach level $levels trip $trips name {rising falling} {
        lappend lines "alterparam level = $level" "alterparam rise = [lindex $trip 0]" \
            "alterparam fall = [lindex $trip 1]" "reset" "tran 0.1n [format %.6g $stop]" \
            "wrdata decision_$name.txt v(clk) v(q) i(vinp) i(vinn) i(vclk) i(vclkb)"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Write the deck that clocks the slice through the clock driver with full-swing inputs that swap every clock
# The driver has its own supply and carries capacitors for the other 29 slices, so a 30th of its charge is the
# slice's share.
proc sampler::energy_deck {header netlist high vdd clock_loads} {
    variable clock_edge
    variable clock_period
    variable energy_clocks
    set points {}
    for {set clock 0} {$clock <= $energy_clocks} {incr clock} {
        set up [expr {$clock % 2}]
        set begin [expr {$clock == 0 ? 0 : 20e-9 + ($clock - 0.5) * $clock_period + 2e-9}]
        set end [expr {20e-9 + ($clock + 0.5) * $clock_period}]
        foreach time [list $begin $end] {
            lappend points [format %.6g $time] [expr {$up ? $high : 0}]
        }
    }
    set inverse {}
    foreach {time value} $points {
        lappend inverse $time [expr {$value > 0 ? 0 : $high}]
    }
    set from [format %.6g [expr {20e-9 + $clock_period - 2e-9}]]
    set to [format %.6g [expr {20e-9 + ($energy_clocks + 1) * $clock_period - 2e-9}]]
    return [join [list "* Sampler energy" ".include $header" ".include $netlist" \
        "Vdd vdd 0 $vdd" "Vdriver driver_vdd 0 $vdd" \
        "Vclkin clkin 0 PULSE(0 $vdd 20n $clock_edge $clock_edge [expr {$clock_period / 2 - $clock_edge}] $clock_period)" \
        "Xdriver driver_vdd 0 clkin clk clkb clock_driver" \
        [format "Cothers clk 0 %.4g" [expr {29 * [lindex $clock_loads 0]}]] \
        [format "Cothersb clkb 0 %.4g" [expr {29 * [lindex $clock_loads 1]}]] \
        "Vinp inp 0 PWL([join $points { }])" "Vinn inn 0 PWL([join $inverse { }])" \
        "X1 vdd 0 clk clkb inp inn q sampler" ".control" "set num_threads=1" "set numdgt=10" \
        "tran 0.1n $to" \
        "meas tran slice_charge integ i(vdd) from=$from to=$to" \
        "meas tran driver_charge integ i(vdriver) from=$from to=$to" \
        "print slice_charge driver_charge > energy.txt" ".endc" ".end"] \n]\n
}

# Turn the charges of the energy run into the energy of one slice a clock
proc sampler::slice_energy {slice_charge driver_charge vdd clocks} {
    foreach value [list $slice_charge $driver_charge] {
        sampler::number charge $value
    }
    if {$slice_charge > 0 || $driver_charge > 0} {
        error "a supply takes charge back: slice $slice_charge C, driver $driver_charge C"
    }
    return [expr {-($slice_charge + $driver_charge / 30.0) * $vdd / $clocks}]
}

# Write the deck that ramps both inputs over the swing with CLK idle
proc sampler::load_deck {header netlist high vdd} {
    variable ramp
    return [join [list "* Sampler input load" ".include $header" ".include $netlist" \
        "Vdd vdd 0 $vdd" "Vclk clk 0 0" "Vclkb clkb 0 $vdd" \
        "Vinp inp 0 PWL(0 0 10n 0 [format %.6g [expr {10e-9 + $ramp}]] $high)" \
        "Vinn inn 0 PWL(0 0 10n 0 [format %.6g [expr {10e-9 + $ramp}]] $high)" \
        "X1 vdd 0 clk clkb inp inn q sampler" ".control" "set num_threads=1" "set numdgt=10" \
        "tran 0.1n [format %.6g [expr {20e-9 + $ramp}]]" \
        "meas tran charge_inp integ i(vinp) from=5n to=[format %.6g [expr {15e-9 + $ramp}]]" \
        "meas tran charge_inn integ i(vinn) from=5n to=[format %.6g [expr {15e-9 + $ramp}]]" \
        "print charge_inp charge_inn > load.txt" ".endc" ".end"] \n]\n
}

# Read "name = value" lines that print wrote
proc sampler::read_printed {path names} {
    set values [dict create]
    foreach line [split [sampler::read_text $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name [sampler::number "$name in $path" $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
    return $values
}

# Read a wrdata file with a header line into rows of numbers
proc sampler::read_columns {path columns} {
    set rows {}
    set number 0
    foreach line [split [sampler::read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$number == 1 && ![string is double [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path:$number: [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            sampler::number "$path:$number" $field
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds no samples"
    }
    return $rows
}

# Find the times at which a column crosses a level in one direction after a time
proc sampler::crossings {rows column level direction {after -Inf}} {
    set found {}
    set last ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$last ne "" && $time > $after} {
            lassign $last before_time before_value
            set up [expr {$before_value < $level && $value >= $level}]
            set down [expr {$before_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$before_time + ($level - $before_value) / ($value - $before_value) * ($time - $before_time)}]
            }
        }
        set last [list $time $value]
    }
    return $found
}

# Measure decision times, wrong decisions and kick charges from one decision run
# Q must hold its decision to the end of the clock period, through the reset half. The first clock only sets
# Q, so the decision time is taken from the second clock on.
proc sampler::decisions {rows vdd clocks} {
    set half [expr {$vdd / 2.0}]
    set edges [sampler::crossings $rows 1 $half rise]
    set falls [sampler::crossings $rows 1 $half fall]
    if {[llength $edges] < $clocks || [llength $falls] < $clocks} {
        error "[llength $edges] rising and [llength $falls] falling clock edges, not $clocks each"
    }
    set times {}
    set wrong 0
    set kicks {}
    for {set clock 0} {$clock < $clocks} {incr clock} {
        set edge [lindex $edges $clock]
        set fall [lindex $falls $clock]
        set expected [expr {$clock % 2}]
        set next [expr {$clock + 1 < [llength $edges] ? [lindex $edges [expr {$clock + 1}]] : [lindex $rows end 0]}]
        set held 1
        foreach moment [list [expr {$fall - 2e-9}] [expr {$next - 2e-9}]] {
            set final [sampler::value_at $rows 2 $moment]
            if {$final > 0.1 * $vdd && $final < 0.9 * $vdd} {
                error "Q is undecided at [format %.4g $final] V in clock $clock"
            }
            if {($final > $half) != $expected} {
                set held 0
            }
        }
        if {!$held} {
            incr wrong
            continue
        }
        if {$clock > 0} {
            set direction [expr {$expected ? "rise" : "fall"}]
            set crossing [lindex [sampler::crossings $rows 2 $half $direction $edge] 0]
            if {$crossing ne "" && $crossing <= $fall} {
                lappend times [expr {$crossing - $edge}]
            }
        }

        # Take the charge into each input over the evaluation and over the reset half
        foreach column {3 4} {
            lappend kicks [sampler::charge $rows $column $edge $fall] [sampler::charge $rows $column $fall $next]
        }
    }
    return [dict create times $times wrong $wrong kicks $kicks]
}

# Turn the charge that each clock source gives at the first rising edge of CLK into a capacitance
proc sampler::clock_loads {rows vdd} {
    set edge [lindex [sampler::crossings $rows 1 [expr {$vdd / 2.0}] rise] 0]
    if {$edge eq ""} {
        error "CLK never rises"
    }
    set clk [expr {-[sampler::charge $rows 5 [expr {$edge - 2e-9}] [expr {$edge + 20e-9}]] / $vdd}]
    set clkb [expr {[sampler::charge $rows 6 [expr {$edge - 2e-9}] [expr {$edge + 20e-9}]] / $vdd}]
    return [list $clk $clkb]
}

# Interpolate a column at a time
proc sampler::value_at {rows column time} {
    set last ""
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$last eq ""} {
                return [lindex $row $column]
            }
            set share [expr {($time - [lindex $last 0]) / ([lindex $row 0] - [lindex $last 0])}]
            return [expr {[lindex $last $column] + $share * ([lindex $row $column] - [lindex $last $column])}]
        }
        set last $row
    }
    error "no sample at [format %.4g $time] s"
}

# Integrate a column over a time window by trapezoids
proc sampler::charge {rows column from to} {
    set total 0.0
    set last ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$last ne "" && $time > $from && [lindex $last 0] < $to} {
            set begin [expr {max($from, [lindex $last 0])}]
            set end [expr {min($to, $time)}]
            set total [expr {$total + ($end - $begin) * ([lindex $last $column] + [lindex $row $column]) / 2}]
        }
        set last $row
    }
    return $total
}

# Turn the two flip times into the instant figures
# A positive instant means that the sampler decides on the inputs after its clock edge.
proc sampler::instants {rising_flip falling_flip delay} {
    foreach value [list $rising_flip $falling_flip $delay] {
        sampler::number "instant figure" $value
    }
    if {$delay <= 0} {
        error "shortest stage delay $delay s is not positive"
    }
    set rising [expr {-$rising_flip}]
    set falling [expr {-$falling_flip}]
    set difference [expr {abs($rising - $falling)}]
    return [dict create rising $rising falling $falling difference $difference \
        share [expr {100.0 * $difference / $delay}]]
}

# Run ngspice on a deck in a folder and fail on any error
proc sampler::simulate {folder name text} {
    set deck [file join $folder $name.spice]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck, see $log: $message"
    }
    set text [sampler::read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|failed} $line]} {
            error "ngspice reported \"[string trim $line]\" in $log"
        }
    }
}

# Measure one corner and print its figures
proc sampler::main {} {
    variable root
    variable clocks
    variable energy_clocks
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run the bench through signoff"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set vdd [sampler::number SIGNOFF_VDD $::env(SIGNOFF_VDD)]
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set taps [sampler::read_taps [file join $root tests cases tap_waveforms taps_$corner.txt]]
    puts "sampler: corner $corner, taps [dict get $taps pair], VDD $vdd V"

    # Clock 1 mV at both crossing voltages
    set levels {}
    foreach direction {rising falling} {
        set row [lindex [dict get $taps $direction] [sampler::zero_index [dict get $taps $direction]]]
        lappend levels [format %.5f [expr {([lindex $row 1] + [lindex $row 2]) / 2}]]
    }
    puts "sampler: finding the trip points at [join $levels { V and }] V"
    sampler::simulate $folder trip [sampler::trip_deck $header $netlist $levels $vdd]
    set trips {}
    set offsets {}
    foreach name {rising falling} {
        set pair {}
        foreach from {low high} {
            set printed [sampler::read_printed [file join $folder trip_${name}_$from.txt] {q_low q_high trip}]
            if {[dict get $printed q_low] > $vdd / 2 || [dict get $printed q_high] < $vdd / 2} {
                error "the decision from a $from Q does not flip within 20 mV at the $name crossing voltage"
            }
            lappend pair [dict get $printed trip]
            lappend offsets [dict get $printed trip]
        }
        lappend trips $pair
    }
    puts "sampler: clocking 1 mV about the trip points"
    sampler::simulate $folder decision [sampler::decision_deck $header $netlist $levels $trips $vdd]
    set times {}
    set kicks {}
    set clock_loads {}
    set wrong 0
    foreach name {rising falling} {
        set rows [sampler::read_columns [file join $folder decision_$name.txt] 7]
        set result [sampler::decisions $rows $vdd $clocks]
        lappend clock_loads {*}[sampler::clock_loads $rows $vdd]
        lappend times {*}[dict get $result times]
        lappend kicks {*}[dict get $result kicks]
        incr wrong [dict get $result wrong]
    }

    # Find the flip of each crossing
    set flips {}
    set decided 0
    foreach direction {rising falling} {
        puts "sampler: searching the $direction crossing"
        sampler::simulate $folder instant_$direction \
            [sampler::instant_deck $header $netlist [dict get $taps $direction] $direction $vdd $clock_loads]
        set printed [sampler::read_printed [file join $folder instant.txt] {q_early q_late flip}]
        file rename -force [file join $folder instant.txt] [file join $folder instant_$direction.txt]
        set early_high [expr {[dict get $printed q_early] > $vdd / 2}]
        set late_high [expr {[dict get $printed q_late] > $vdd / 2}]
        if {$early_high == ($direction eq "falling") && $late_high == ($direction eq "rising")} {
            incr decided
        }
        lappend flips [dict get $printed flip]
    }
    set instants [sampler::instants {*}$flips [dict get $taps delay]]

    # Ramp the inputs for the load of one tap
    set high 0
    foreach direction {rising falling} {
        foreach row [dict get $taps $direction] {
            set high [expr {max($high, [lindex $row 1], [lindex $row 2])}]
        }
    }
    sampler::simulate $folder load [sampler::load_deck $header $netlist [format %.4f $high] $vdd]
    set load [sampler::read_printed [file join $folder load.txt] {charge_inp charge_inn}]
    set tap_farads [expr {-([dict get $load charge_inp] + [dict get $load charge_inn]) / $high}]

    # Clock full-swing inputs through the driver for the energy
    puts "sampler: clocking full-swing inputs through the clock driver"
    sampler::simulate $folder energy [sampler::energy_deck $header $netlist [format %.4f $high] $vdd $clock_loads]
    set charges [sampler::read_printed [file join $folder energy.txt] {slice_charge driver_charge}]
    set joules [sampler::slice_energy [dict get $charges slice_charge] [dict get $charges driver_charge] \
        $vdd $energy_clocks]

    # Print the figures
    set worst_time [sampler::largest $times "decision time"]
    set worst_kick [sampler::largest $kicks "kick charge"]
    puts [format "crossing_decisions = %d" $decided]
    puts [format "input_offset_mv = %.4f" [expr {[sampler::largest $offsets "trip point"] * 1e3}]]
    puts [format "instant_rising_ns = %.4f" [expr {[dict get $instants rising] * 1e9}]]
    puts [format "instant_falling_ns = %.4f" [expr {[dict get $instants falling] * 1e9}]]
    puts [format "shortest_stage_delay_ns = %.4f" [expr {[dict get $taps delay] * 1e9}]]
    puts [format "instant_share_pct = %.3f" [dict get $instants share]]
    puts [format "wrong_decisions = %d" $wrong]
    puts [format "decision_time_ns = %.4f" [expr {$worst_time * 1e9}]]
    puts [format "kick_fc = %.4f" [expr {$worst_kick * 1e15}]]
    puts [format "input_cap_ff = %.4f" [expr {$tap_farads * 1e15}]]
    puts [format "slice_energy_fj = %.3f" [expr {$joules * 1e15}]]
    puts [format "clock_cap_ff = %.4f" [expr {[lindex $clock_loads 0] * 1e15}]]
    puts [format "clockb_cap_ff = %.4f" [expr {[lindex $clock_loads 1] * 1e15}]]
}

# Pick the largest magnitude of a list, which must not be empty
proc sampler::largest {values what} {
    if {[llength $values] == 0} {
        error "no $what was measured"
    }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs([sampler::number $what $value]))}]
    }
    return $largest
}

# Find the sample nearest the crossing, at time zero of an excerpt
proc sampler::zero_index {rows} {
    set best 0
    set index 0
    foreach row $rows {
        if {abs([lindex $row 0]) < abs([lindex $rows $best 0])} {
            set best $index
        }
        incr index
    }
    return $best
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sampler::main} message]} {
        puts stderr "sampler: $message"
        exit 1
    }
}
