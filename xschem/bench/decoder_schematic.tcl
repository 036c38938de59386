# Decoder bench schematic

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root xschem schematic_writer.tcl]
source [file join $root measure decoder_schedule.tcl]
source [file join $root design tap_edges.tcl]

# Read the pin positions of a cell's symbol
proc pins {cell} {
    global root
    set path [file join $root xschem $cell.sym]
    if {[catch {open $path r} channel]} {
        error "no symbol $cell: can't read $path"
    }
    set text [read $channel]
    close $channel
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> left top right bottom name]} {
            dict set pins $name [list [expr {($left + $right) / 2.0}] [expr {($top + $bottom) / 2.0}]]
        }
    }
    if {[dict size $pins] == 0} {
        error "symbol $cell has no pins"
    }
    return $pins
}

# Write a coordinate without a needless fraction
proc coordinate {value} {
    return [expr {$value == round($value) ? int(round($value)) : $value}]
}

# Place a cell and label each pin with the net that NETS gives its port
proc place {cell name x y nets} {
    global lines
    set pins [pins $cell]
    foreach port [dict keys $nets] {
        if {![dict exists $pins $port]} {
            error "symbol $cell has no pin $port"
        }
    }
    lappend lines "C {$cell.sym} $x $y 0 0 {name=$name}"
    dict for {port position} $pins {
        if {![dict exists $nets $port]} {
            error "no net for pin $port of $name"
        }
        lassign $position pin_x pin_y
        label [coordinate [expr {$x + $pin_x}]] [coordinate [expr {$y + $pin_y}]] \
            [expr {$pin_x < 0 ? -20 : 20}] 0 [dict get $nets $port]
    }
}

# Place an ideal voltage source from PLUS to MINUS
proc voltage_source {name x y value plus minus} {
    global lines
    lappend lines "C {vsource.sym} $x $y 0 0 {name=$name value=\"$value\" savecurrent=false}"
    label $x [expr {$y - 30}] 0 -20 $plus
    label $x [expr {$y + 30}] 0 20 $minus
}

# Escape deck braces for a schematic attribute
proc escaped {text} {
    return [string map [list \{ \\\{ \} \\\}] $text]
}

# Give the deck parameters of every corner and check its tap waveforms
set corners [dict create]
dict for {name figures} $tap_edges {
    if {[catch {decoder::deck_values $figures} values] || [catch {decoder::check_waveforms $values} message]} {
        error "design/tap_edges.tcl, corner $name: [expr {[info exists message] ? $message : $values}]"
    }
    dict set corners $name [dict merge [dict filter $figures key temp vdd] $values]
}
if {![dict exists $corners tt]} {
    error "design/tap_edges.tcl has no corner tt"
}

# Write the header and the notes
lappend lines "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend lines "T {Decoder bench} 0 -1700 0 0 0.5 0.5 {}"
set notes [list \
    "Ideal PWL sources drive the taps of both rings with the edges of the extracted ring at the corner." \
    "CLKIN samples every $decoder::clock_stages stage delays, so CCO_N visits all 30 of its states in $decoder::clocks_per_difference clocks." \
    "CCO_P leads CCO_N by [join $decoder::differences {, }] stage delays in turn, and runs faster between samples to step it." \
    "VDD feeds the samplers and the clock driver, and VXOR feeds xor_pd apart, so that the slice energy is read alone."]
set y -1660
foreach note $notes {
    lappend lines "T {$note} 0 $y 0 0 0.3 0.3 {}"
    incr y 30
}

# Place the supplies and the clock
voltage_source VDD 0 -1400 {\{vdd\}} VDD GND
voltage_source VXOR 200 -1400 {\{vdd\}} VDDXOR GND
set high [expr {$decoder::clock_stages / 2.0}]
voltage_source VCLKIN 400 -1400 [escaped "PULSE(0 {vdd} {$decoder::first_sample*stage_delay-$decoder::lead} 100p 100p {$high*stage_delay-100p} {$decoder::clock_stages*stage_delay})"] CLKIN GND
place clock_driver xclock 400 -1100 {VDD VDD VSS GND CLKIN CLKIN CLK CLK CLKB CLKB}

# Place the tap sources of both rings
set x 800
foreach ring {P N} {
    for {set tap 0} {$tap < $decoder::stages} {incr tap} {
        voltage_source VTAP$ring$tap $x -1400 [escaped [decoder::pwl [string tolower $ring] $tap]] TAP$ring$tap GND
        incr x 120
    }
}

# Place the samplers, tap k against tap k+1 of each ring
set x 1000
foreach ring {P N} {
    for {set tap 0} {$tap < $decoder::stages} {incr tap} {
        set next [expr {($tap + 1) % $decoder::stages}]
        place sampler xsampler_[string tolower $ring]$tap $x [expr {200 * $tap}] [list VDD VDD VSS GND \
            CLK CLK CLKB CLKB INP TAP$ring$tap INN TAP$ring$next Q Q$ring$tap]
    }
    incr x 600
}

# Place the XOR gates on their own supply
set nets {VDD VDDXOR VSS GND}
foreach port {QP QN TH} {
    for {set tap 0} {$tap < $decoder::stages} {incr tap} {
        lappend nets $port$tap $port$tap
    }
}
place xor_pd xxor 2400 0 $nets

# Write the models
lappend lines "C {code_shown.sym} 0 3200 0 0 {name=models only_toplevel=true" \
    "format=\"tcleval( @value )\"" \
    "value=\".lib \$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\"}"

# Write the deck's tap edges at tt and the control block that picks the corner's
set tt [dict get $corners tt]
set control [list \
    "* Take vdd from the corner, which signoff sets; add .param vdd=1.2 to run the deck alone" \
    ".options reltol=1e-4" \
    ".param [join [lmap key $decoder::deck_names {string cat $key = [format %.6g [dict get $tt $key]]}]]" \
    ".control" "set num_threads=1" "set numdgt=10" \
    "* Pick the tap edges of the corner from its temperature and VDD" \
    "let supply = @vdd\[dc\]" "let corner_found = 0"]
dict for {name values} $corners {
    lappend control "if \$temp = [dict get $values temp] & abs(supply - [dict get $values vdd]) < 1e-3"
    foreach key $decoder::deck_names {
        lappend control "  alterparam $key=[format %.6g [dict get $values $key]]"
    }
    lappend control "  let stage_delay = [format %.6g [dict get $values stage_delay]]" "  let corner_found = 1" "end"
}
lassign [decoder::energy_window] energy_from energy_to clocks
set bits {}
foreach port {th qp qn} {
    for {set tap 0} {$tap < $decoder::stages} {incr tap} {
        lappend bits v($port$tap)
    }
}
lappend control \
    "if corner_found = 0" \
    "  echo decoder: no tap edges for \$temp C and VDD \$&supply V, so nothing is run" \
    "  quit" \
    "end" \
    "reset" \
    "* Step the output by one clock period, so that linearize gives the bits at every read time" \
    "let read_step = $decoder::clock_stages * stage_delay" \
    "let stop_time = [decoder::stop_time] * stage_delay" \
    "let max_step = stage_delay / 4" \
    "save [join $bits] i(vdd)" \
    "tran \$&read_step \$&stop_time 0 \$&max_step" \
    "* Integrate the charge of VDD over whole clock periods, each from one stage delay before its edge" \
    "let energy_from = $energy_from * stage_delay" \
    "let energy_to = $energy_to * stage_delay" \
    "meas tran vdd_integral integ i(vdd) from=\$&energy_from to=\$&energy_to" \
    "let vdd_charge = -vdd_integral" \
    "let clocks = $clocks" \
    "print supply stage_delay clocks vdd_charge > decoder_run.txt" \
    "linearize [join $bits]" \
    "set wr_singlescale" "set wr_vecnames" \
    "wrdata decoder_bits.txt [join $bits]" \
    ".endc"
lappend lines "C {code_shown.sym} 0 3300 0 0 {name=control only_toplevel=true value=\"[join $control \n]\"}"

# Write the schematic in place, or to the path given, so that a test can compare the two
set path [file join $root xschem bench decoder.sch]
if {$argc > 0} {
    set path [lindex $argv 0]
}
set handle [open $path w]
puts $handle "# Generated by xschem/bench/decoder_schematic.tcl, do not edit by hand"
puts $handle [join $lines \n]
close $handle
puts "wrote $path with [expr {2 * $decoder::stages}] samplers and [decoder::sample_count] samples"
