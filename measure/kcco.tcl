# CCO gain figures

namespace eval kcco {
    variable steps_ua {0.975 1.05 1.125 1.2 1.275 1.35 1.425}
    variable file_name kcco_steps.txt
}

# Check one number from the bench
proc kcco::number {what value} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $value] || abs($value) == Inf} {
        error "$what \"$value\" is not a number"
    }
    return $value
}

# Compute gain and flatness of one ring
proc kcco::figures {currents frequencies} {
    variable steps_ua
    if {[llength $currents] != [llength $frequencies]} {
        error "[llength $currents] currents but [llength $frequencies] frequencies"
    }

    # Match each pair to its step
    set by_step [dict create]
    foreach current $currents frequency $frequencies {
        kcco::number "current" $current
        kcco::number "frequency at $current A" $frequency
        if {$frequency <= 0} {
            error "frequency $frequency at $current A is not positive"
        }
        set step ""
        foreach candidate $steps_ua {
            if {abs($current / 1e-6 - $candidate) <= 1e-6 * $candidate} {
                set step $candidate
            }
        }
        if {$step eq ""} {
            error "current $current A is not one of the steps ($steps_ua uA)"
        }
        if {[dict exists $by_step $step]} {
            error "two frequencies at $step uA"
        }
        dict set by_step $step $frequency
    }
    foreach step $steps_ua {
        if {![dict exists $by_step $step]} {
            error "no frequency at $step uA"
        }
    }

    # Take central differences at 1.05, 1.2 and 1.35 uA
    set f [lmap step $steps_ua {dict get $by_step $step}]
    set gains {}
    foreach centre {1 3 5} {
        set below [expr {$centre - 1}]
        set above [expr {$centre + 1}]
        set span [expr {([lindex $steps_ua $above] - [lindex $steps_ua $below]) * 1e-6}]
        lappend gains [expr {([lindex $f $above] - [lindex $f $below]) / $span / 1e9}]
    }
    lassign $gains gain_low gain_mid gain_high
    if {$gain_mid <= 0} {
        error "gain at 1.2 uA is $gain_mid GHz/A, not positive"
    }

    # Take the worse end
    set deviation_low [expr {abs($gain_low / $gain_mid - 1) * 100}]
    set deviation_high [expr {abs($gain_high / $gain_mid - 1) * 100}]
    return [dict create \
        kcco_ghz_per_a $gain_mid \
        kcco_dev_pct [expr {max($deviation_low, $deviation_high)}] \
        gain_low_ghz_per_a $gain_low \
        gain_mid_ghz_per_a $gain_mid \
        gain_high_ghz_per_a $gain_high \
        deviation_low_pct $deviation_low \
        deviation_high_pct $deviation_high \
        frequency_hz [lindex $f 3]]
}

# Compare two rings at 1.2 uA
proc kcco::offset {frequency_first frequency_second} {
    set mean [expr {($frequency_first + $frequency_second) / 2.0}]
    return [expr {($frequency_first - $frequency_second) / $mean * 100}]
}

# Read the steps that the bench wrote
# The deck prints two lines a step, "current_RING = A" and then "frequency_RING = HZ", each
# name perhaps behind the name of its ngspice plot.
proc kcco::read_steps {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set rings [dict create]
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(?:\w+\.)?(current|frequency)_(\w+) = (\S+)$} $line -> kind ring value]} {
            error "$path:$number: garbled line \"$line\""
        }
        if {$kind eq "current"} {
            if {$pending ne ""} {
                error "$path:$number: no frequency after the current on line [lindex $pending 2]"
            }
            set pending [list $ring $value $number]
            continue
        }
        if {$pending eq "" || [lindex $pending 0] ne $ring} {
            error "$path:$number: frequency of ring $ring without its current"
        }
        dict lappend rings $ring [lindex $pending 1] $value
        set pending ""
    }
    if {$pending ne ""} {
        error "$path: no frequency after the current on line [lindex $pending 2]"
    }
    if {[dict size $rings] == 0} {
        error "$path holds no steps"
    }
    return $rings
}

# Print the figures of every ring
proc kcco::main {arguments} {
    variable file_name
    if {[llength $arguments] > 1} {
        error "usage: tclsh measure/kcco.tcl ?STEPS_FILE?"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $file_name]
    } else {
        error "no steps file given and SIGNOFF_DIR is not set"
    }

    puts "kcco: reading $path"
    set rings [kcco::read_steps $path]
    if {[dict size $rings] > 2} {
        error "$path holds [dict size $rings] rings, at most two are compared"
    }
    set centre_frequencies {}
    dict for {ring pairs} $rings {
        set currents [lmap {current frequency} $pairs {set current}]
        set frequencies [lmap {current frequency} $pairs {set frequency}]
        if {[catch {kcco::figures $currents $frequencies} figures]} {
            error "ring $ring: $figures"
        }
        puts [format "kcco: ring %s, %.6g Hz at 1.2 uA, local gains %.6g %.6g %.6g GHz/A at 1.05 1.2 1.35 uA" \
            $ring [dict get $figures frequency_hz] [dict get $figures gain_low_ghz_per_a] \
            [dict get $figures gain_mid_ghz_per_a] [dict get $figures gain_high_ghz_per_a]]
        puts [format "kcco_ghz_per_a = %.6g" [dict get $figures kcco_ghz_per_a]]
        puts [format "kcco_dev_pct = %.6g" [dict get $figures kcco_dev_pct]]
        lappend centre_frequencies [dict get $figures frequency_hz]
    }
    if {[llength $centre_frequencies] == 2} {
        puts [format "offset_pct = %.6g" [kcco::offset {*}$centre_frequencies]]
    }
}

# Run only as a script, so that the sizing script can source the arithmetic
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kcco::main $::argv} message]} {
        puts stderr "kcco: $message"
        exit 1
    }
}
