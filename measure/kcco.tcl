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

# Match each frequency to its step
# Values are in SI_UNIT, and SCALE turns a step in STEP_UNIT into SI_UNIT. Returns a dictionary
# from step to frequency that holds every step once.
proc kcco::by_step {quantity si_unit steps step_unit scale values frequencies} {
    if {[llength $values] != [llength $frequencies]} {
        error "[llength $values] $quantity values but [llength $frequencies] frequencies"
    }
    set by_step [dict create]
    foreach value $values frequency $frequencies {
        kcco::number $quantity $value
        kcco::number "frequency at $value $si_unit" $frequency
        if {$frequency <= 0} {
            error "frequency $frequency at $value $si_unit is not positive"
        }
        set step ""
        foreach candidate $steps {
            if {abs($value / $scale - $candidate) <= 1e-6 * $candidate} {
                set step $candidate
            }
        }
        if {$step eq ""} {
            error "$quantity $value $si_unit is not one of the steps ($steps $step_unit)"
        }
        if {[dict exists $by_step $step]} {
            error "two frequencies at $step $step_unit"
        }
        dict set by_step $step $frequency
    }
    foreach step $steps {
        if {![dict exists $by_step $step]} {
            error "no frequency at $step $step_unit"
        }
    }
    return $by_step
}

# Compute gain and flatness of one ring
proc kcco::figures {currents frequencies} {
    variable steps_ua
    set by_step [kcco::by_step current A $steps_ua uA 1e-6 $currents $frequencies]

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

# Compare two rings, the first less the second over their mean, in %
proc kcco::offset {frequency_first frequency_second} {
    set mean [expr {($frequency_first + $frequency_second) / 2.0}]
    return [expr {($frequency_first - $frequency_second) / $mean * 100}]
}

# Give the steps of CCO_P and of CCO_N, which the benches name p and n
proc kcco::pair {rings} {
    set names [lsort [dict keys $rings]]
    if {$names ne {n p}} {
        error "rings [join $names {, }] found, not p and n"
    }
    return [list [dict get $rings p] [dict get $rings n]]
}

# Read the steps that a bench wrote
# The deck prints two lines a step, "STEP_RING = VALUE" and then "frequency_RING = HZ", each
# name perhaps behind the name of its ngspice plot. STEP names the stepped quantity.
proc kcco::read_steps {path {step current}} {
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
        if {![regexp {^(?:\w+\.)?([a-z]+)_(\w+) = (\S+)$} $line -> kind ring value]
                || $kind ni [list $step frequency]} {
            error "$path:$number: garbled line \"$line\""
        }
        if {$kind eq $step} {
            if {$pending ne ""} {
                error "$path:$number: no frequency after the $step on line [lindex $pending 2]"
            }
            set pending [list $ring $value $number]
            continue
        }
        if {$pending eq "" || [lindex $pending 0] ne $ring} {
            error "$path:$number: frequency of ring $ring without its $step"
        }
        dict lappend rings $ring [lindex $pending 1] $value
        set pending ""
    }
    if {$pending ne ""} {
        error "$path: no frequency after the $step on line [lindex $pending 2]"
    }
    if {[dict size $rings] == 0} {
        error "$path holds no steps"
    }
    return $rings
}

# Find the steps file, given or in the run folder of signoff
proc kcco::steps_path {arguments script file_name} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh $script ?STEPS_FILE?"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $file_name]
    }
    error "no steps file given and SIGNOFF_DIR is not set"
}

# Print the figures of both rings and their offset
proc kcco::main {arguments} {
    variable file_name
    set path [kcco::steps_path $arguments measure/kcco.tcl $file_name]
    puts "kcco: reading $path"
    set centre_frequencies {}
    foreach ring {p n} pairs [kcco::pair [kcco::read_steps $path]] {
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
    puts [format "offset_pct = %.6g" [kcco::offset {*}$centre_frequencies]]
}

# Run only as a script, so that the sizing script can source the arithmetic
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kcco::main $::argv} message]} {
        puts stderr "kcco: $message"
        exit 1
    }
}
