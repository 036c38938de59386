# Decoder figures

source [file join [file dirname [info script]] decoder_schedule.tcl]

namespace eval decoder {
    variable bits_file decoder_bits.txt
    variable run_file decoder_run.txt
    variable run_names {supply stage_delay clocks vdd_charge}
    variable ports {th qp qn}
    variable listed 5
}

# Read a whole file
proc decoder::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the values that the deck printed, each once and each a number
proc decoder::read_run {path} {
    variable run_names
    set values [dict create]
    set number 0
    foreach line [split [decoder::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(?:\w+\.)?(\w+) = (\S+)$} $line -> name value] || $name ni $run_names
                || [catch {decoder::number $name $value}]} {
            error "$path:$number: garbled line \"$line\""
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name given twice"
        }
        dict set values $name $value
    }
    foreach name $run_names {
        if {![dict exists $values $name]} {
            error "$path: no value of $name"
        }
    }
    foreach name {supply stage_delay vdd_charge} {
        if {[dict get $values $name] <= 0} {
            error "$path: $name [dict get $values $name] is not positive"
        }
    }
    set clocks [dict get $values clocks]
    if {$clocks != round($clocks) || $clocks < 1} {
        error "$path: clocks $clocks is not a whole number of clocks"
    }
    dict set values clocks [expr {int(round($clocks))}]
    return $values
}

# Give the column names that the bits file must hold, in order
proc decoder::columns {} {
    variable ports
    variable stages
    set names {time}
    foreach port $ports {
        for {set tap 0} {$tap < $stages} {incr tap} {
            lappend names v($port$tap)
        }
    }
    return $names
}

# Read the bits file, one row every clock period from time zero
# Returns the rows in order, each a list of the voltages after the time.
proc decoder::read_bits {path stage_delay} {
    variable clock_stages
    set step [expr {$clock_stages * $stage_delay}]
    set columns [decoder::columns]
    set rows {}
    set header ""
    set number 0
    foreach line [split [decoder::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {[regexp -all {\S+} $line] != [llength $columns] || [join [regexp -all -inline {\S+} $line]] ne [join $columns]} {
                error "$path:$number: header \"[string range $line 0 60]...\" is not the columns [lrange $columns 0 2] ... [lindex $columns end]"
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns] || [catch {
                foreach field $fields {
                    decoder::number value $field
                }
            }]} {
            error "$path:$number: garbled line \"[string range $line 0 60]...\""
        }
        # Allow a hundredth of a stage delay, since ngspice hands the clock period to tran with six digits
        # and the rows drift from the exact grid by about 0.002 stage delays by the end of the run.
        set time [lindex $fields 0]
        set expected [expr {[llength $rows] * $step}]
        if {abs($time - $expected) > 0.01 * $stage_delay} {
            error "$path:$number: time $time s, where row [llength $rows] falls at $expected s"
        }
        lappend rows [lrange $fields 1 end]
    }
    if {$header eq ""} {
        error "$path holds no header"
    }
    return $rows
}

# Give the bits of one row, refusing a voltage between 10 % and 90 % of the supply
proc decoder::row_bits {voltages supply where} {
    set names [lrange [decoder::columns] 1 end]
    set bits {}
    foreach voltage $voltages name $names {
        if {$voltage > 0.1 * $supply && $voltage < 0.9 * $supply} {
            error [format "%s: %s at %.4g V is undecided, between 10 %% and 90 %% of VDD %.4g V" \
                $where [string toupper [string range $name 2 end-1]] $voltage $supply]
        }
        lappend bits [expr {$voltage > $supply / 2.0 ? 1 : 0}]
    }
    return $bits
}

# Compare every sample with the schedule
# Returns the wrong TH bits by sample, with the Q bits that were wrong, in a dictionary.
proc decoder::judge {rows supply path} {
    variable stages
    set judged [dict create errors 0 by_lead {p 0 n 0 half 0} by_difference {} q {} wrong {}]
    foreach difference $decoder::differences {
        dict set judged by_difference $difference 0
    }
    for {set index 0} {$index < [decoder::sample_count]} {incr index} {
        set row [decoder::read_row $index]
        if {$row >= [llength $rows]} {
            error "$path: no row for sample $index (row $row), the file ends at row [expr {[llength $rows] - 1}]"
        }
        set bits [decoder::row_bits [lindex $rows $row] $supply "$path: sample $index (row $row)"]
        set expected [decoder::expected $index]
        set difference [decoder::difference $index]
        set offset 0
        set wrong 0
        foreach port {th qp qn} {
            set read [lrange $bits $offset [expr {$offset + $stages - 1}]]
            incr offset $stages
            set want [dict get $expected $port]
            for {set tap 0} {$tap < $stages} {incr tap} {
                if {[lindex $read $tap] == [lindex $want $tap]} {
                    continue
                }
                if {$port eq "th"} {
                    incr wrong
                } else {
                    set name [string toupper $port]$tap
                    set count [expr {[dict exists $judged q $name] ? [dict get $judged q $name] : 0}]
                    dict set judged q $name [incr count]
                }
            }
            if {$port eq "th" && $wrong > 0} {
                dict lappend judged wrong [list $index $difference [decoder::phase n $index] [join $read ""] [join $want ""]]
            }
        }
        dict incr judged errors $wrong
        set lead [decoder::lead $difference]
        dict set judged by_lead $lead [expr {[dict get $judged by_lead $lead] + $wrong}]
        dict set judged by_difference $difference [expr {[dict get $judged by_difference $difference] + $wrong}]
    }
    return $judged
}

# Find the run folder, given or the one of signoff
proc decoder::folder {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh measure/decoder.tcl ?RUN_FOLDER?"
    }
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no run folder given and SIGNOFF_DIR is not set"
}

# Print the count of wrong TH bits and the energy of one sampler slice
proc decoder::main {arguments} {
    variable bits_file
    variable run_file
    variable listed
    variable stages
    set folder [decoder::folder $arguments]
    set run [decoder::read_run [file join $folder $run_file]]
    set path [file join $folder $bits_file]
    puts "decoder: reading $path"
    set rows [decoder::read_bits $path [dict get $run stage_delay]]
    puts "decoder: [decoder::sample_count] samples, $decoder::clocks_per_difference clocks at each phase difference\
        [join $decoder::differences {, }] of CCO_P over CCO_N"
    set judged [decoder::judge $rows [dict get $run supply] $path]

    # Report the misses
    dict for {difference count} [dict get $judged by_difference] {
        puts [format "decoder: phase difference %+d, %d wrong TH bits" $difference $count]
    }
    set lead [dict get $judged by_lead]
    puts "decoder: [dict get $lead p] wrong TH bits while CCO_P leads, [dict get $lead n] while CCO_N leads,\
        [dict get $lead half] half a period apart"
    dict for {name count} [dict get $judged q] {
        puts "decoder: $name wrong in $count samples"
    }
    foreach entry [lrange [dict get $judged wrong] 0 [expr {$listed - 1}]] {
        lassign $entry index difference phase read want
        puts [format "decoder: sample %d, difference %+d, CCO_N at phase %d, TH0 to TH14 read %s, expected %s" \
            $index $difference $phase $read $want]
    }

    # Charge of VDD over its clocks, shared by the samplers
    set energy [expr {[dict get $run vdd_charge] * [dict get $run supply] / [dict get $run clocks] / (2 * $stages)}]
    puts [format "decoder: VDD gave %.5g C over %d clocks at %.4g V" [dict get $run vdd_charge] \
        [dict get $run clocks] [dict get $run supply]]
    puts "decoder_errors = [dict get $judged errors]"
    puts [format "slice_energy_fj = %.6g" [expr {$energy * 1e15}]]
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {decoder::main $::argv} message]} {
        puts stderr "decoder: $message"
        exit 1
    }
}
