# Ring stage sizing

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stages 15
    variable current 1.2e-6
    variable target_hz 1.25e6

    # Land within 1% when the grid allows, refuse a ring more than 2% off
    variable aim 0.01
    variable accept 0.02
    variable corrections 3

    variable headroom_limit 0.3
    variable headroom_corner ss_cold
    variable flatness_corners {ff_hot ss_hot}
    variable record_corners {tt ff_cold ss_cold}

    variable min_width 0.42
    variable min_length 0.35
    variable device_grid 0.005
    variable min_load 2.0
    variable load_grid 0.01
    variable first_load 6.5

    # Extracted wiring of each tap, empty until a layout has been extracted
    variable wiring {}

    variable reset_width 0.42
    variable reset_length 0.35

    # Candidate rings, widths and lengths in um
    # The first three widen the plan's ring, the next four narrow the NMOS against a wide PMOS,
    # and the last three change a length. The PMOS of 0.5 um shows its leakage at ff_hot.
    variable candidates {
        {nmos_w 2.0 nmos_l 0.35 pmos_w 4.0  pmos_l 1.0}
        {nmos_w 4.0 nmos_l 0.35 pmos_w 8.0  pmos_l 1.0}
        {nmos_w 8.0 nmos_l 0.35 pmos_w 16.0 pmos_l 1.0}
        {nmos_w 1.0 nmos_l 0.35 pmos_w 4.0  pmos_l 1.0}
        {nmos_w 1.0 nmos_l 0.35 pmos_w 6.0  pmos_l 1.0}
        {nmos_w 1.0 nmos_l 0.35 pmos_w 8.0  pmos_l 1.0}
        {nmos_w 2.0 nmos_l 0.35 pmos_w 8.0  pmos_l 1.0}
        {nmos_w 2.0 nmos_l 0.7  pmos_w 4.0  pmos_l 1.0}
        {nmos_w 1.0 nmos_l 0.35 pmos_w 9.0  pmos_l 1.5}
        {nmos_w 1.0 nmos_l 0.35 pmos_w 2.0  pmos_l 0.5}
    }
}
source [file join $sizing::root sizing common.tcl]
source [file join $sizing::root measure kcco.tcl]

# Check that a quantity is a positive number
proc sizing::positive {what value} {
    ringstudy::number $what $value
    if {$value <= 0} {
        error "$what $value is not positive"
    }
    return $value
}

# Give I / (N Vsw X), the form of the charge law and of its solution for the load
proc sizing::per_charge {current stages swing last last_name} {
    foreach {what value} [list current $current stages $stages swing $swing $last_name $last] {
        sizing::positive $what $value
    }
    return [expr {double($current) / ($stages * $swing * $last)}]
}

# Give the charge law, f = I / (N Vsw CL)
proc sizing::charge_hz {current stages swing farads} {
    return [sizing::per_charge $current $stages $swing $farads load]
}

# Solve the charge law for the node load
proc sizing::charge_farads {current stages swing hertz} {
    return [sizing::per_charge $current $stages $swing $hertz frequency]
}

# Give the published law, f = I / (1.05 N^2 Vsw CL), which is the charge law over 1.05 N
proc sizing::published_hz {current stages swing farads} {
    return [expr {[sizing::charge_hz $current $stages $swing $farads] / (1.05 * $stages)}]
}

# Solve the published law for the node load
proc sizing::published_farads {current stages swing hertz} {
    return [expr {[sizing::charge_farads $current $stages $swing $hertz] / (1.05 * $stages)}]
}

# Check the mirror headroom at the ring supply
proc sizing::check_headroom {ring_volts vdd limit} {
    ringstudy::number "ring supply" $ring_volts
    ringstudy::number "VDD" $vdd
    ringstudy::number "headroom limit" $limit
    set headroom [expr {$vdd - $ring_volts}]
    if {$headroom < $limit} {
        error [format "mirror headroom %.4g V (VDD %.4g V less ring supply %.4g V) is under %.4g V" \
            $headroom $vdd $ring_volts $limit]
    }
    return $headroom
}

# Choose the flattest ring that leaves the mirror its headroom
# Each record holds name, deviations (corner to percent), ring_volts and vdd, or a refusal.
proc sizing::choose {records limit} {
    set best ""
    set best_pct 0
    set refusals {}
    foreach record $records {
        set name [dict get $record name]
        if {[dict exists $record refusal]} {
            lappend refusals "$name: [dict get $record refusal]"
            continue
        }
        if {[catch {sizing::check_headroom [dict get $record ring_volts] [dict get $record vdd] $limit} message]} {
            lappend refusals "$name: $message"
            continue
        }
        set pct [lindex [ringstudy::worst [dict get $record deviations] deviation] 1]
        if {$best eq "" || $pct < $best_pct} {
            set best $name
            set best_pct $pct
        }
    }
    if {$best eq ""} {
        error "no candidate ring qualifies ([join $refusals {; }])"
    }
    return $best
}

# Read the kit's MIM constants
# The kit's sky130_fd_pr__cap_mim_m3_1 (libs.tech/combined/continuous/models_capacitors.spice) is
# C = sw_cap_mim_ca (w + dw) (l + dw) with dw = sw_cap_mim_dw, both from parameters_cap_nom.spice.
proc sizing::mim_constants {kit} {
    set folder [file join $kit libs.tech combined continuous]
    set model [ringstudy::read_text [file join $folder models_capacitors.spice]]
    set pattern {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?wc = \{w\+sw_cap_mim_dw\*1e6\}.*?lc = \{l\+sw_cap_mim_dw\*1e6\}.*?carea = \{sw_cap_mim_ca\*wc\*lc}
    if {![regexp $pattern $model]} {
        error "the MIM model in $folder/models_capacitors.spice is not C = ca (w + dw) (l + dw)"
    }
    set path [file join $folder parameters_cap_nom.spice]
    set text [ringstudy::read_text $path]
    # Add the corner shift once, since every section of the combined library sets corner_factor to 1
    set constants {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp "\\.param $name = \\{($number)\\+corner_factor\\*($number)\\}" $text -> base shift]} {
            error "$path: no value of $name"
        }
        lappend constants [expr {$base + $shift}]
    }
    lassign $constants area_farads grow_metres
    return [dict create area_farads_per_um2 $area_farads grow_um [expr {$grow_metres * 1e6}]]
}

# Give the capacitance of one MIM
proc sizing::mim_farads {constants width length} {
    sizing::positive "MIM width" $width
    sizing::positive "MIM length" $length
    set grow [dict get $constants grow_um]
    return [expr {[dict get $constants area_farads_per_um2] * ($width + $grow) * ($length + $grow)}]
}

# Give the side of the square MIM for a capacitance, on the load grid
proc sizing::mim_side {constants farads} {
    variable min_load
    variable load_grid
    sizing::positive "MIM capacitance" $farads
    set side [expr {sqrt($farads / [dict get $constants area_farads_per_um2]) - [dict get $constants grow_um]}]
    set side [expr {round($side / $load_grid) * $load_grid}]
    if {$side < $min_load - 1e-9} {
        error [format "MIM of %.4g fF needs a side of %.3f um, under %.2f um" [expr {$farads * 1e15}] $side $min_load]
    }
    return [format %.2f $side]
}

# Read the extracted wiring capacitance of each tap
# Every capacitor that touches a tap counts in full, coupling to another net included.
proc sizing::read_wiring {path taps} {
    set text [ringstudy::read_text $path]
    set scale {"" 1 f 1e-15 a 1e-18 p 1e-12}
    set wiring [dict create]
    foreach tap $taps {
        dict set wiring $tap 0.0
    }
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 ||
            ![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)(f|a|p)?$} [lindex $fields 3] -> value unit]} {
            error "$path: garbled capacitor line \"$line\""
        }
        set farads [expr {[ringstudy::number "capacitance" $value] * [dict get $scale [string tolower $unit]]}]
        foreach node [lrange $fields 1 2] {
            if {[dict exists $wiring $node]} {
                dict set wiring $node [expr {[dict get $wiring $node] + $farads}]
            }
        }
        incr count
    }
    foreach tap $taps {
        if {[dict get $wiring $tap] <= 0} {
            error "$path: no wiring capacitance on $tap"
        }
    }
    puts "sizing: read $count wiring capacitors from [ringstudy::short $path]"
    return $wiring
}

# Give the mean wiring capacitance of a node
proc sizing::wiring_farads {} {
    variable wiring
    if {[dict size $wiring] == 0} {
        return 0.0
    }
    return [expr {[tcl::mathop::+ {*}[dict values $wiring]] / [dict size $wiring]}]
}

# Narrow each load by its wiring above the least-wired tap, so that every node carries the same charge
proc sizing::load_trims {constants load} {
    variable wiring
    variable stages
    variable load_grid
    if {[dict size $wiring] == 0} {
        return {}
    }
    set least [tcl::mathfunc::min {*}[dict values $wiring]]
    set per_um [expr {[dict get $constants area_farads_per_um2] * ($load + [dict get $constants grow_um])}]
    set trims {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        if {![dict exists $wiring TAP$stage]} {
            error "no wiring figure for TAP$stage"
        }
        set excess [expr {[dict get $wiring TAP$stage] - $least}]
        lappend trims [format %.2f [expr {round($excess / $per_um / $load_grid) * $load_grid}]]
    }
    return $trims
}

# Name a candidate by its sizes
proc sizing::candidate_name {sizes} {
    return [format "n%sx%s_p%sx%s" {*}[lmap key {nmos_w nmos_l pmos_w pmos_l} {sizing::decimal [dict get $sizes $key]}]]
}

# Check that a size sits on a grid
proc sizing::on_grid {value grid} {
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Format a size as the provisional file did
proc sizing::decimal {value} {
    set text [string trimright [format %.3f $value] 0]
    if {[string index $text end] eq "."} {
        append text 0
    }
    return $text
}

# Write the sizes file text of one ring
proc sizing::sizes_text {sizes} {
    variable stages
    variable min_width
    variable min_length
    variable device_grid
    variable min_load
    variable load_grid
    variable reset_width
    variable reset_length

    # Refuse sizes that the kit or the layout cannot take
    foreach key {nmos_w pmos_w} {
        set value [ringstudy::number $key [dict get $sizes $key]]
        if {$value < $min_width} {
            error "$key $value um is under $min_width um"
        }
    }
    foreach key {nmos_l pmos_l} {
        set value [ringstudy::number $key [dict get $sizes $key]]
        if {$value < $min_length} {
            error "$key $value um is under $min_length um"
        }
    }
    foreach key {nmos_w nmos_l pmos_w pmos_l} {
        if {![sizing::on_grid [dict get $sizes $key] $device_grid]} {
            error "$key [dict get $sizes $key] um is off the $device_grid um grid"
        }
    }
    set load [ringstudy::number "load" [dict get $sizes load]]
    if {$load < $min_load} {
        error "load side $load um is under $min_load um"
    }
    if {![sizing::on_grid $load $load_grid]} {
        error "load side $load um is off the $load_grid um grid"
    }

    set widths {}
    set trims [expr {[dict exists $sizes trims] ? [dict get $sizes trims] : {}}]
    for {set stage 0} {$stage < $stages} {incr stage} {
        set trim [expr {[llength $trims] ? [ringstudy::number "trim" [lindex $trims $stage]] : 0.0}]
        set width [expr {$load - $trim}]
        if {$width < $min_load - 1e-9} {
            error "load width $width um of node $stage is under $min_load um"
        }
        if {![sizing::on_grid $width $load_grid]} {
            error "load width $width um of node $stage is off the $load_grid um grid"
        }
        lappend widths $width
    }
    if {[llength $trims] && [llength $trims] != $stages} {
        error "[llength $trims] load trims for $stages nodes"
    }

    set text "# Generated by sizing/size_ring.tcl, do not edit by hand\n"
    append text "set ring_stages $stages\n"
    foreach type {nmos pmos} {
        append text "set ring_${type}_w [sizing::decimal [dict get $sizes ${type}_w]]\n"
        append text "set ring_${type}_l [sizing::decimal [dict get $sizes ${type}_l]]\n"
        append text "set ring_${type}_fingers 1\n"
    }
    append text "set ring_reset_w [sizing::decimal $reset_width]\n"
    append text "set ring_reset_l [sizing::decimal $reset_length]\n"
    append text "set ring_load_l [sizing::decimal $load]\n"
    for {set stage 0} {$stage < $stages} {incr stage} {
        append text "set ring_load_w($stage) [sizing::decimal [lindex $widths $stage]]\n"
    }
    return $text
}

# Read the ports and devices of the ring netlist
proc sizing::read_netlist {path} {
    set text [ringstudy::read_text $path]
    set found [ringstudy::ring_ports $path $text $sizing::stages]
    set devices {}
    set loads {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex $fields 5]
        if {[regexp {^sky130_fd_pr__(n|p)fet_\w+$} $model]} {
            lassign $fields name drain gate source body
            lappend devices [dict create name [string tolower $name] drain $drain gate $gate model $model]
        } elseif {[lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            if {![regexp {\sW=(\S+)} $line -> width] || ![regexp {\sL=(\S+)} $line -> length]} {
                error "$path: MIM [lindex $fields 0] has no W or L"
            }
            lappend loads [dict create node [lindex $fields 1] width $width length $length]
        }
    }
    return [dict create ports [dict get $found ports] taps [dict get $found taps] devices $devices loads $loads]
}

# Give the mean MIM load of a node
proc sizing::load_farads {constants ring} {
    set total 0.0
    foreach load [dict get $ring loads] {
        set total [expr {$total + [sizing::mim_farads $constants [dict get $load width] [dict get $load length]]}]
    }
    if {[llength [dict get $ring loads]] != [llength [dict get $ring taps]]} {
        error "[llength [dict get $ring loads]] MIM loads on [llength [dict get $ring taps]] taps"
    }
    return [expr {$total / [llength [dict get $ring loads]]}]
}

# Give the vector of one device capacitance
proc sizing::device_vector {device quantity} {
    return "@m.x1.[dict get $device name].m[dict get $device model]\[$quantity\]"
}

# Give the mean device capacitance of a node at the stopped ring
# A node carries the gates it drives (cgg) and the drains that drive it (cdd and the junction capbd),
# taken from the kit's operating point with the ring held in reset, without Miller doubling.
proc sizing::device_farads {ring caps} {
    set total 0.0
    foreach tap [dict get $ring taps] {
        foreach device [dict get $ring devices] {
            set quantities {}
            if {[dict get $device gate] eq $tap} {
                lappend quantities cgg
            }
            if {[dict get $device drain] eq $tap} {
                lappend quantities cdd capbd
            }
            foreach quantity $quantities {
                set vector [sizing::device_vector $device $quantity]
                if {![dict exists $caps $vector]} {
                    error "no operating point value $vector"
                }
                set total [expr {$total + [dict get $caps $vector]}]
            }
        }
    }
    return [expr {$total / [llength [dict get $ring taps]]}]
}

# Write the model and source lines of a corner
proc sizing::corner_lines {kit corner} {
    set library [file join $kit libs.tech combined sky130.lib.spice]
    set lines [list ".lib $library [dict get $corner process]"]
    foreach kind {res cap} {
        set level [dict get $corner $kind]
        if {$level ni {nom high low}} {
            error "corner [dict get $corner name]: $kind \"$level\" is not nom, high or low"
        }
        if {$level ne "nom"} {
            set path [file join $kit libs.tech combined continuous parameters_${kind}_$level.spice]
            if {![file exists $path]} {
                error "no $path"
            }
            lappend lines ".include $path"
        }
    }
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# Write the part of a deck that every run shares
proc sizing::deck_head {title kit corner ring netlist ring_current} {
    set vdd [dict get $corner vdd]
    set lines [list "* $title"]
    lappend lines {*}[sizing::corner_lines $kit $corner]
    lappend lines ".include $netlist"
    lappend lines ".options reltol=1e-4 autostop"
    lappend lines {*}[ringstudy::ring_lines $vdd $ring_current [dict get $ring ports] "the sizing decks"]
    if {[dict size $sizing::wiring]} {
        lappend lines "* Wiring of the extracted layout, lumped to ground"
        dict for {tap farads} $sizing::wiring {
            lappend lines [format "Cwiring_%s %s 0 %.6g" [string tolower $tap] [string tolower $tap] $farads]
        }
    }
    lappend lines "* Stop each run one crossing after the window"
    lappend lines ".meas tran t_stop when v(tap0)=v(tap1) rise=25"
    return $lines
}

# Write a deck that times the ring at one current
# It skips three periods of settling and times 20, as the kcco bench does.
proc sizing::point_deck {title kit corner ring netlist ring_current with_caps} {
    set lines [sizing::deck_head $title $kit $corner $ring $netlist $ring_current]
    lappend lines ".control" "set num_threads=1" "set numdgt=10"
    if {$with_caps} {
        lappend lines "op"
        set redirect >
        foreach device [dict get $ring devices] {
            set vectors [lmap quantity {cgg cdd capbd} {sizing::device_vector $device $quantity}]
            lappend lines "print [join $vectors] $redirect caps.txt"
            set redirect >>
        }
    }
    lappend lines \
        "tran 1n 400u" \
        "meas tran t_first when v(tap0)=v(tap1) rise=4" \
        "meas tran t_last when v(tap0)=v(tap1) rise=24" \
        "let frequency = 20 / (t_last - t_first)" \
        "meas tran tap_high max v(tap0) from=t_first to=t_last" \
        "meas tran tap_low min v(tap0) from=t_first to=t_last" \
        "meas tran ring_mean avg v(ring) from=t_first to=t_last" \
        "meas tran ring_peak max v(ring) from=t_first to=t_last" \
        "let swing = tap_high - tap_low" \
        "print frequency swing ring_mean ring_peak > results.txt" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Write a deck that steps the ring current as the kcco bench does
proc sizing::sweep_deck {title kit corner ring netlist} {
    set steps [lmap step $kcco::steps_ua {format %.6g [expr {$step * 1e-6}]}]
    set lines [sizing::deck_head $title $kit $corner $ring $netlist [lindex $steps 0]]
    lappend lines ".control" "set num_threads=1" "set numdgt=10" \
        "compose ring_currents values [join $steps]" \
        "echo \"# current and frequency of ring x1 at each step\" > kcco_steps.txt" \
        "let step = 0" \
        "while step < length(ring_currents)" \
        "  let ring_current = ring_currents\[step\]" \
        "  alter @i0\[dc\] = ring_current" \
        "  tran 1n 400u" \
        "  meas tran t_first when v(tap0)=v(tap1) rise=4" \
        "  meas tran t_last when v(tap0)=v(tap1) rise=24" \
        "  let current_x1 = ring_current" \
        "  let frequency_x1 = 20 / (t_last - t_first)" \
        "  print current_x1 frequency_x1 >> kcco_steps.txt" \
        "  let step = step + 1" \
        "end" ".endc" ".end"
    return [join $lines \n]\n
}

# Netlist the schematic with the sizes of one run folder
# SUGAR_SIZES makes xschem/xschemrc source these sizes in place of design/sizes.tcl.
proc sizing::netlist {folder} {
    variable root
    set sizes [file join $folder sizes.tcl]
    set netlist [file join $folder cco_ring.spice]
    file mkdir [file join $::env(HOME) .xschem]
    set here [pwd]
    cd $root
    set status [catch {
        exec env SUGAR_SIZES=$sizes xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $folder -N cco_ring.spice xschem/cco_ring.sch >& [file join $folder xschem.log]
    } message]
    cd $here
    if {$status} {
        error "xschem failed on $sizes: $message (see [file join $folder xschem.log])"
    }
    set ring [sizing::read_netlist $netlist]

    # Check that the netlist carries the candidate's sizes
    set expected {}
    foreach line [split [ringstudy::read_text $sizes] \n] {
        if {[regexp {^set (ring_nmos_w|ring_pmos_w|ring_load_l) (\S+)$} $line -> name value]} {
            dict set expected $name $value
        }
    }
    set text [ringstudy::read_text $netlist]
    foreach {name pattern} {
        ring_nmos_w {^XMN0 .*\sW=(\S+)}
        ring_pmos_w {^XMP0 .*\sW=(\S+)}
        ring_load_l {^XC0 .*\sL=(\S+)}
    } {
        if {![regexp -line $pattern $text -> value] || abs($value - [dict get $expected $name]) > 1e-9} {
            error "$netlist does not carry $name [dict get $expected $name] from $sizes"
        }
    }
    return $ring
}

# Read a timing run
proc sizing::read_point {folder} {
    return [ringstudy::read_results [file join $folder results.txt] {frequency swing ring_mean ring_peak}]
}

# Read a current sweep into the kcco figures
proc sizing::read_sweep {folder} {
    set rings [kcco::read_steps [file join $folder kcco_steps.txt]]
    if {[dict keys $rings] ne "x1"} {
        error "[ringstudy::short $folder]: steps of rings [dict keys $rings], not x1"
    }
    set pairs [dict get $rings x1]
    set currents [lmap {current frequency} $pairs {set current}]
    set frequencies [lmap {current frequency} $pairs {set frequency}]
    return [kcco::figures $currents $frequencies]
}

# Prepare one run folder with its sizes, netlist and deck
proc sizing::prepare {folder sizes} {
    file delete -force $folder
    file mkdir $folder
    ringstudy::write_text [file join $folder sizes.tcl] [sizing::sizes_text $sizes]
    return [sizing::netlist $folder]
}

# Land each candidate at the target frequency at tt
proc sizing::land {kit corners constants candidates} {
    variable root
    variable current
    variable stages
    variable target_hz
    variable aim
    variable accept
    variable corrections
    variable first_load

    set tt [dict get $corners tt]
    set records [dict create]
    set open {}
    foreach sizes $candidates {
        set name [sizing::candidate_name $sizes]
        dict set sizes load $first_load
        dict set sizes trims [sizing::load_trims $constants $first_load]
        dict set records $name [dict create name $name sizes $sizes runs {}]
        lappend open $name
    }

    for {set round 0} {$round <= $corrections && [llength $open] > 0} {incr round} {
        puts "sizing: round $round at tt, [llength $open] candidates"
        set folders {}
        foreach name $open {
            set folder [file join $root build sizing $name tt_$round]
            set ring [sizing::prepare $folder [dict get $records $name sizes]]
            dict set records $name ring $ring
            dict set records $name folder $folder
            ringstudy::write_text [file join $folder deck.spice] [sizing::point_deck "sizing $name tt round $round" \
                $kit $tt $ring [file join $folder cco_ring.spice] $current [expr {$round == 0}]]
            lappend folders $folder
        }
        ringstudy::run_decks $folders sizing ringstudy::check_log

        # Correct the MIM from the frequency
        set still {}
        foreach name $open {
            set record [dict get $records $name]
            set folder [dict get $record folder]
            set point [sizing::read_point $folder]
            set ring [dict get $record ring]
            if {$round == 0} {
                set caps [ringstudy::read_results [file join $folder caps.txt] {}]
                dict set record device_estimate_farads [sizing::device_farads $ring $caps]
            }
            set hertz [dict get $point frequency]
            set swing [dict get $point swing]
            set mim [sizing::load_farads $constants $ring]
            set node [sizing::charge_farads $current $stages $swing $hertz]
            set device [expr {$node - $mim - [sizing::wiring_farads]}]
            dict set record point $point
            dict set record mim_farads $mim
            dict set record node_farads $node
            dict set record device_farads $device
            dict lappend record runs [list $round [dict get $record sizes load] $hertz $swing]
            set error [expr {$hertz / $target_hz - 1}]
            puts [format "sizing: %s round %d, MIM %.2f um, %.5g Hz (%+.2f%%), swing %.4g V, node %.4g fF, devices %.4g fF" \
                $name $round [dict get $record sizes load] $hertz [expr {100 * $error}] $swing \
                [expr {$node * 1e15}] [expr {$device * 1e15}]]
            if {abs($error) <= $aim} {
                dict set records $name $record
                continue
            }
            if {$round == $corrections} {
                if {abs($error) > $accept} {
                    dict set record refusal [format "%.2f%% off %.4g Hz after %d corrections" [expr {100 * $error}] $target_hz $corrections]
                }
                dict set records $name $record
                continue
            }
            set wanted [expr {[sizing::charge_farads $current $stages $swing $target_hz] - $device - [sizing::wiring_farads]}]
            if {[catch {sizing::mim_side $constants $wanted} side]} {
                dict set record refusal "can't reach [format %.4g $target_hz] Hz: $side"
                puts "sizing: $name refused, [dict get $record refusal]"
                dict set records $name $record
                continue
            }
            if {$side == [dict get $record sizes load]} {
                if {abs($error) > $accept} {
                    dict set record refusal [format "%.2f%% off %.4g Hz on the MIM grid" [expr {100 * $error}] $target_hz]
                }
                dict set records $name $record
                continue
            }
            dict set record sizes load $side
            dict set record sizes trims [sizing::load_trims $constants $side]
            dict set records $name $record
            lappend still $name
        }
        set open $still
    }
    return $records
}

# Simulate gain flatness and headroom of the landed candidates
proc sizing::judge {kit corners records} {
    variable root
    variable flatness_corners
    variable headroom_corner

    set top_current [expr {[tcl::mathfunc::max {*}$kcco::steps_ua] * 1e-6}]
    set folders {}
    dict for {name record} $records {
        if {[dict exists $record refusal]} {
            continue
        }
        set ring [dict get $record ring]
        set netlist [file join [dict get $record folder] cco_ring.spice]
        foreach corner_name $flatness_corners {
            set folder [file join $root build sizing $name $corner_name]
            file delete -force $folder
            file mkdir $folder
            ringstudy::write_text [file join $folder deck.spice] [sizing::sweep_deck "sizing $name $corner_name sweep" \
                $kit [dict get $corners $corner_name] $ring $netlist]
            lappend folders $folder
        }
        set folder [file join $root build sizing $name $headroom_corner]
        file delete -force $folder
        file mkdir $folder
        ringstudy::write_text [file join $folder deck.spice] [sizing::point_deck "sizing $name $headroom_corner headroom" \
            $kit [dict get $corners $headroom_corner] $ring $netlist $top_current 0]
        lappend folders $folder
    }
    ringstudy::run_decks $folders sizing ringstudy::check_log

    # Read the figures back
    set vdd [dict get $corners $headroom_corner vdd]
    dict for {name record} $records {
        if {[dict exists $record refusal]} {
            continue
        }
        set deviations [dict create]
        foreach corner_name $flatness_corners {
            set figures [sizing::read_sweep [file join $root build sizing $name $corner_name]]
            dict set record figures $corner_name $figures
            dict set deviations $corner_name [dict get $figures kcco_dev_pct]
        }
        set point [sizing::read_point [file join $root build sizing $name $headroom_corner]]
        dict set record deviations $deviations
        dict set record ring_volts [dict get $point ring_mean]
        dict set record ring_peak [dict get $point ring_peak]
        dict set record vdd $vdd
        dict set record headroom [expr {$vdd - [dict get $point ring_mean]}]
        lassign [ringstudy::worst $deviations deviation] corner pct
        puts [format "sizing: %s worst flatness %.3f%% at %s, ring %.4g V at %s and %.4g uA, headroom %.4g V" \
            $name $pct $corner [dict get $point ring_mean] $headroom_corner [expr {$top_current * 1e6}] \
            [dict get $record headroom]]
        dict set records $name $record
    }
    return $records
}

# Record the chosen ring at the other corners
proc sizing::record_corners {kit corners record} {
    variable root
    variable record_corners
    set folders {}
    foreach corner_name $record_corners {
        set folder [file join $root build sizing chosen $corner_name]
        file delete -force $folder
        file mkdir $folder
        ringstudy::write_text [file join $folder deck.spice] [sizing::sweep_deck "sizing chosen $corner_name sweep" \
            $kit [dict get $corners $corner_name] [dict get $record ring] [file join [dict get $record folder] cco_ring.spice]]
        lappend folders $folder
    }
    ringstudy::run_decks $folders sizing ringstudy::check_log
    set figures [dict get $record figures]
    foreach corner_name $record_corners {
        dict set figures $corner_name [sizing::read_sweep [file join $root build sizing chosen $corner_name]]
    }
    return $figures
}

# Print the summary tables
proc sizing::summary {records chosen laws figures} {
    variable flatness_corners
    variable headroom_corner
    set lines {}
    lappend lines "Laws at tt for $chosen (1.2 uA, N 15)"
    foreach {what value} $laws {
        lappend lines [format "  %-34s %s" $what $value]
    }

    # List the landing runs at tt
    lappend lines "" "Landing at tt (round, MIM side um, frequency Hz, swing V)"
    dict for {name record} $records {
        set runs [lmap run [dict get $record runs] {format "%d %.2f %.5g %.4g" {*}$run}]
        lappend lines [format "  %-20s %s" $name [join $runs ", "]]
    }

    # Tabulate the candidates
    set header [format "  %-20s %-9s %-9s %6s %10s %8s %8s %9s" name nmos pmos mim_um tt_hz swing_v node_ff device_ff]
    foreach corner_name $flatness_corners {
        append header [format " %12s %12s %12s" ${corner_name}_gain ${corner_name}_low% ${corner_name}_high%]
    }
    append header [format " %12s %9s" ${headroom_corner}_ring headroom]
    lappend lines "" "Candidates (gain in GHz/A, deviations at 1.05 and 1.35 uA in %, ring and headroom in V)" $header
    dict for {name record} $records {
        set sizes [dict get $record sizes]
        set nmos "[dict get $sizes nmos_w]/[dict get $sizes nmos_l]"
        set pmos "[dict get $sizes pmos_w]/[dict get $sizes pmos_l]"
        set row [format "  %-20s %-9s %-9s %6.2f %10.5g %8.4g %8.4g %9.4g" $name $nmos $pmos \
            [dict get $sizes load] [dict get $record point frequency] [dict get $record point swing] \
            [expr {[dict get $record node_farads] * 1e15}] [expr {[dict get $record device_farads] * 1e15}]]
        if {[dict exists $record refusal]} {
            append row "  refused: [dict get $record refusal]"
        } else {
            foreach corner_name $flatness_corners {
                append row [format " %12.4g %12.3f %12.3f" [dict get $record figures $corner_name kcco_ghz_per_a] \
                    [dict get $record figures $corner_name deviation_low_pct] \
                    [dict get $record figures $corner_name deviation_high_pct]]
            }
            append row [format " %12.4g %9.4g" [dict get $record ring_volts] [dict get $record headroom]]
        }
        lappend lines $row
    }

    # Tabulate the chosen ring at every corner
    lappend lines "" "Chosen ring $chosen at every corner"
    lappend lines [format "  %-8s %10s %10s %10s %10s %12s" corner kcco_ghz dev_pct low_dev_% high_dev_% f_1.2uA_hz]
    dict for {corner_name corner_figures} $figures {
        lappend lines [format "  %-8s %10.4g %10.3f %10.3f %10.3f %12.6g" $corner_name \
            [dict get $corner_figures kcco_ghz_per_a] [dict get $corner_figures kcco_dev_pct] \
            [dict get $corner_figures deviation_low_pct] [dict get $corner_figures deviation_high_pct] \
            [dict get $corner_figures frequency_hz]]
    }
    return [join $lines \n]
}

# Size the ring and write design/sizes.tcl
proc sizing::main {arguments} {
    variable root
    variable candidates
    variable current
    variable stages
    variable target_hz
    variable headroom_limit

    variable wiring
    set wiring_path ""
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-wiring"} {
        set wiring_path [lindex $arguments 1]
    } elseif {[llength $arguments] > 0} {
        error "usage: tclsh sizing/size_ring.tcl ?-wiring EXTRACTED_NETLIST?"
    }
    set kit [ringstudy::kit {ngspice xschem}]
    set started [clock seconds]
    set corners [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]]
    set constants [sizing::mim_constants $kit]
    puts [format "sizing: kit MIM %.4g fF/um2, sides grown by %.4g um" \
        [expr {[dict get $constants area_farads_per_um2] * 1e15}] [dict get $constants grow_um]]

    # Read the wiring of the last extracted layout
    if {$wiring_path ne ""} {
        ringstudy::check_fresh $wiring_path [list [file join $root design sizes.tcl] [file join $root build gds cco_ring.gds]] \
            "make build/gds/cco_ring.gds && signoff extract signoff/quantizer.toml cco_ring"
        set taps {}
        for {set stage 0} {$stage < $stages} {incr stage} {
            lappend taps TAP$stage
        }
        set wiring [sizing::read_wiring $wiring_path $taps]
        puts [format "sizing: wiring %.4g fF a node on average, %.4g fF to %.4g fF" \
            [expr {[sizing::wiring_farads] * 1e15}] [expr {[tcl::mathfunc::min {*}[dict values $wiring]] * 1e15}] \
            [expr {[tcl::mathfunc::max {*}[dict values $wiring]] * 1e15}]]
    } else {
        puts "sizing: no extracted wiring given, so the loads carry none"
    }
    file delete -force [file join $root build sizing]

    # Land every candidate at tt
    set records [sizing::land $kit $corners $constants $candidates]

    # Simulate flatness and headroom
    set records [sizing::judge $kit $corners $records]

    # Choose the flattest ring with headroom
    set chosen [sizing::choose [dict values $records] $headroom_limit]
    set record [dict get $records $chosen]
    puts "sizing: chose $chosen"

    # Set the laws side by side
    set point [dict get $record point]
    set swing [dict get $point swing]
    set estimate [expr {[dict get $record mim_farads] + [dict get $record device_estimate_farads] + [sizing::wiring_farads]}]
    set laws [list \
        "simulated frequency" [format "%.5g Hz" [dict get $point frequency]] \
        "tap swing Vsw" [format "%.4g V" $swing] \
        "ring supply mean" [format "%.4g V" [dict get $point ring_mean]] \
        "MIM load" [format "%.4g fF" [expr {[dict get $record mim_farads] * 1e15}]] \
        "wiring, extracted" [format "%.4g fF" [expr {[sizing::wiring_farads] * 1e15}]] \
        "devices, kit operating point" [format "%.4g fF" [expr {[dict get $record device_estimate_farads] * 1e15}]] \
        "devices, from the frequency" [format "%.4g fF" [expr {[dict get $record device_farads] * 1e15}]] \
        "charge law f, devices from op" [format "%.5g Hz" [sizing::charge_hz $current $stages $swing $estimate]] \
        "published law f, devices from op" [format "%.5g Hz" [sizing::published_hz $current $stages $swing $estimate]] \
        "charge law CL for target" [format "%.4g fF" [expr {[sizing::charge_farads $current $stages $swing $target_hz] * 1e15}]] \
        "published law CL for target" [format "%.4g fF" [expr {[sizing::published_farads $current $stages $swing $target_hz] * 1e15}]]]

    # Record the chosen ring at the remaining corners
    set figures [sizing::record_corners $kit $corners $record]

    # Write the sizes
    set text [sizing::sizes_text [dict get $record sizes]]
    ringstudy::write_text [file join $root design sizes.tcl] $text
    set report [sizing::summary $records $chosen $laws $figures]
    ringstudy::write_text [file join $root build sizing summary.txt] $report\n
    puts $report
    puts "sizing: wrote design/sizes.tcl with $chosen after [expr {[clock seconds] - $started}] s"
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $::argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
