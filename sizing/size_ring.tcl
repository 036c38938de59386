# Ring stage sizing

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stages 15
    variable current 1.2e-6
    variable target_hz 1.25e6
    variable bias_current 0.3e-6

    # Land within 1% when the grid allows, refuse a ring more than 2% off
    variable aim 0.01
    variable accept 0.02
    variable corrections 3

    variable headroom_limit 0.3
    variable headroom_corner ss_cold
    variable flatness_corners {tt ff_hot ss_hot}
    variable record_corners {ff_cold ss_cold}

    variable min_width 0.42
    variable min_length 0.35
    variable max_length 20.0
    variable device_grid 0.005
    variable min_load 2.0
    variable load_grid 0.01
    variable load_length 2.0
    variable first_load 3.0

    # Extracted wiring of each tap, empty until a layout has been extracted
    variable wiring {}

    # Sampler input load of every tap, as the kcco bench carries it
    variable sampler_farads 0.0

    # Stage devices, reset switch and VB diode unit, widths and lengths in um
    variable ring {nmos_w 1.0 nmos_l 0.35 pmos_w 3.0 pmos_l 1.0}
    variable reset_width 0.42
    variable reset_length 0.35
    variable diode_length 20.0

    # Candidate buckets and biases
    # The bucket is square. A diode of narrower units or a feed of fewer mirror units raises VB. Every
    # diode keeps at least four times the gate area of one 0.42/20 um device. The schematic draws two
    # diode units, so every candidate keeps two.
    variable candidates {
        {bucket 3.5 diode_w 0.84 diode_series 2 feed_units 3}
        {bucket 3.7 diode_w 0.84 diode_series 2 feed_units 3}
        {bucket 3.8 diode_w 0.84 diode_series 2 feed_units 3}
        {bucket 3.9 diode_w 0.84 diode_series 2 feed_units 3}
        {bucket 4.0 diode_w 0.84 diode_series 2 feed_units 3}
        {bucket 4.1 diode_w 1.68 diode_series 2 feed_units 3}
        {bucket 4.4 diode_w 1.68 diode_series 2 feed_units 3}
        {bucket 3.6 diode_w 0.84 diode_series 2 feed_units 2}
    }

    # Charge sweep of one bucket, node ramped from 0 V to 1 V
    variable sweep_top 1.0
    variable sweep_seconds 1e-3
    variable sweep_step 0.025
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

# Give the charge law, f = I / (N (CL Vsw + Qb))
proc sizing::charge_hz {current stages swing farads {packet 0.0}} {
    foreach {what value} [list current $current stages $stages swing $swing load $farads] {
        sizing::positive $what $value
    }
    ringstudy::number packet $packet
    if {$packet < 0} {
        error "packet $packet is negative"
    }
    return [expr {double($current) / ($stages * ($farads * $swing + $packet))}]
}

# Solve the charge law for the node load
proc sizing::charge_farads {current stages swing hertz {packet 0.0}} {
    foreach {what value} [list current $current stages $stages swing $swing frequency $hertz] {
        sizing::positive $what $value
    }
    ringstudy::number packet $packet
    set farads [expr {(double($current) / ($stages * $hertz) - $packet) / $swing}]
    if {$farads <= 0} {
        error [format "a packet of %.4g fC leaves no load for %.5g Hz" [expr {$packet * 1e15}] $hertz]
    }
    return $farads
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

# Give the width of the MIM trim for a capacitance, on the load grid, at the fixed trim length
proc sizing::mim_width {constants farads} {
    variable min_load
    variable load_grid
    variable load_length
    sizing::positive "MIM capacitance" $farads
    set grow [dict get $constants grow_um]
    set width [expr {$farads / [dict get $constants area_farads_per_um2] / ($load_length + $grow) - $grow}]
    set width [expr {round($width / $load_grid) * $load_grid}]
    if {$width < $min_load - 1e-9} {
        error [format "MIM of %.4g fF needs a width of %.3f um, under %.2f um" [expr {$farads * 1e15}] $width $min_load]
    }
    return [format %.2f $width]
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
proc sizing::load_trims {constants} {
    variable wiring
    variable stages
    variable load_grid
    variable load_length
    if {[dict size $wiring] == 0} {
        return {}
    }
    set least [tcl::mathfunc::min {*}[dict values $wiring]]
    set per_um [expr {[dict get $constants area_farads_per_um2] * ($load_length + [dict get $constants grow_um])}]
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

# Name a candidate by its bucket and bias
proc sizing::candidate_name {sizes} {
    return [format "b%s_d%sx%d_f%d" [sizing::decimal [dict get $sizes bucket]] \
        [sizing::decimal [dict get $sizes diode_w]] [dict get $sizes diode_series] [dict get $sizes feed_units]]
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

# Give the feed current of a candidate's VB diode
proc sizing::feed_current {sizes} {
    variable bias_current
    return [expr {$bias_current / [dict get $sizes feed_units]}]
}

# Write the sizes file text of one ring
proc sizing::sizes_text {sizes} {
    variable stages
    variable min_width
    variable min_length
    variable max_length
    variable device_grid
    variable min_load
    variable load_grid
    variable load_length
    variable reset_width
    variable reset_length
    variable diode_length

    # Refuse sizes that the kit or the layout cannot take
    foreach key {nmos_w pmos_w bucket diode_w} {
        set value [ringstudy::number $key [dict get $sizes $key]]
        if {$value < $min_width} {
            error "$key $value um is under $min_width um"
        }
    }
    foreach key {nmos_l pmos_l bucket} {
        set value [ringstudy::number $key [dict get $sizes $key]]
        if {$value < $min_length} {
            error "$key $value um is under $min_length um"
        }
        if {$value > $max_length} {
            error "$key $value um is over $max_length um"
        }
    }
    foreach key {nmos_w nmos_l pmos_w pmos_l bucket diode_w} {
        if {![sizing::on_grid [dict get $sizes $key] $device_grid]} {
            error "$key [dict get $sizes $key] um is off the $device_grid um grid"
        }
    }
    foreach key {diode_series feed_units} {
        set value [dict get $sizes $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$key \"$value\" is not a count of at least 1"
        }
    }
    set load [ringstudy::number "load" [dict get $sizes load]]
    if {$load < $min_load} {
        error "load width $load um is under $min_load um"
    }
    if {![sizing::on_grid $load $load_grid]} {
        error "load width $load um is off the $load_grid um grid"
    }

    set widths {}
    set trims [expr {[dict exists $sizes trims] ? [dict get $sizes trims] : {}}]
    if {[llength $trims] && [llength $trims] != $stages} {
        error "[llength $trims] load trims for $stages nodes"
    }
    for {set stage 0} {$stage < $stages} {incr stage} {
        set trim [expr {[llength $trims] ? [ringstudy::number "trim" [lindex $trims $stage]] : 0.0}]
        set width [expr {$load - $trim}]
        if {$width < $min_load - 1e-9} {
            error [format "load width %s um of node %d is under %s um" [sizing::decimal $width] $stage [sizing::decimal $min_load]]
        }
        if {![sizing::on_grid $width $load_grid]} {
            error "load width $width um of node $stage is off the $load_grid um grid"
        }
        lappend widths $width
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
    append text "set ring_bucket_w [sizing::decimal [dict get $sizes bucket]]\n"
    append text "set ring_bucket_l [sizing::decimal [dict get $sizes bucket]]\n"
    for {set stage 0} {$stage < $stages} {incr stage} {
        append text "set ring_bucket_fingers($stage) 1\n"
    }
    append text "set ring_load_l [sizing::decimal $load_length]\n"
    for {set stage 0} {$stage < $stages} {incr stage} {
        append text "set ring_load_w($stage) [sizing::decimal [lindex $widths $stage]]\n"
    }
    append text "set ring_diode_w [sizing::decimal [dict get $sizes diode_w]]\n"
    append text "set ring_diode_l [sizing::decimal $diode_length]\n"
    append text "set ring_diode_series [dict get $sizes diode_series]\n"
    append text "set ring_feed_units [dict get $sizes feed_units]\n"
    return $text
}

# Read the ports and devices of the ring netlist
# A device whose gate is on VB is a bucket when its source and drain share a node, and a diode unit otherwise.
proc sizing::read_netlist {path} {
    set text [ringstudy::read_text $path]
    set found [ringstudy::ring_ports $path $text $sizing::stages]
    set devices {}
    set buckets {}
    set diodes {}
    set loads {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set model [lindex $fields 5]
        if {[regexp {^sky130_fd_pr__(n|p)fet_\w+$} $model]} {
            lassign $fields name drain gate source body
            if {![regexp {\sW=(\S+)} $line -> width] || ![regexp {\sL=(\S+)} $line -> length]} {
                error "$path: device $name has no W or L"
            }
            set device [dict create name [string tolower $name] drain $drain gate $gate source $source \
                body $body model $model width $width length $length]
            if {$gate ne "VB"} {
                lappend devices $device
            } elseif {$drain eq $source} {
                lappend buckets $device
            } else {
                lappend diodes $device
            }
        } elseif {[lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            if {![regexp {\sW=(\S+)} $line -> width] || ![regexp {\sL=(\S+)} $line -> length]} {
                error "$path: MIM [lindex $fields 0] has no W or L"
            }
            lappend loads [dict create node [lindex $fields 1] width $width length $length]
        }
    }
    set taps [dict get $found taps]
    set loaded [lsort [lmap bucket $buckets {dict get $bucket drain}]]
    if {$loaded ne [lsort $taps]} {
        error "$path: buckets on [llength $loaded] nodes, not one on each of the [llength $taps] taps"
    }
    if {[llength $diodes] == 0} {
        error "$path: no VB diode"
    }
    return [dict create ports [dict get $found ports] taps $taps devices $devices buckets $buckets \
        diodes $diodes loads $loads]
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
# The buckets are left out, since the law counts them by their charge packet.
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
proc sizing::deck_head {title kit corner ring netlist ring_current feed} {
    variable sampler_farads
    set vdd [dict get $corner vdd]
    set lines [list "* $title"]
    lappend lines {*}[sizing::corner_lines $kit $corner]
    lappend lines ".include $netlist"
    lappend lines ".options reltol=1e-4 autostop"
    lappend lines {*}[ringstudy::ring_lines $vdd $ring_current [dict get $ring ports] "the sizing decks" $feed]
    if {[dict size $sizing::wiring]} {
        lappend lines "* Wiring of the extracted layout, lumped to ground"
        dict for {tap farads} $sizing::wiring {
            lappend lines [format "Cwiring_%s %s 0 %.6g" [string tolower $tap] [string tolower $tap] $farads]
        }
    }
    if {$sampler_farads > 0} {
        lappend lines "* Sampler input load, as the kcco bench carries it"
        foreach tap [dict get $ring taps] {
            lappend lines [format "Csampler_%s %s 0 %.6g" [string tolower $tap] [string tolower $tap] $sampler_farads]
        }
    }
    lappend lines "* Stop each run one crossing after the window"
    lappend lines ".meas tran t_stop when v(tap0)=v(tap1) rise=25"
    return $lines
}

# Write a deck that times the ring at one current
# It skips three periods of settling and times 20, as the kcco bench does.
proc sizing::point_deck {title kit corner ring netlist ring_current feed with_caps} {
    set lines [sizing::deck_head $title $kit $corner $ring $netlist $ring_current $feed]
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
        "meas tran vb_mean avg v(vb) from=t_first to=t_last" \
        "let swing = tap_high - tap_low" \
        "print frequency swing ring_mean ring_peak vb_mean > results.txt" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Write a deck that steps the ring current as the kcco bench does
proc sizing::sweep_deck {title kit corner ring netlist feed} {
    set steps [lmap step $kcco::steps_ua {format %.6g [expr {$step * 1e-6}]}]
    set lines [sizing::deck_head $title $kit $corner $ring $netlist [lindex $steps 0] $feed]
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

# Write a deck that sweeps the charge of one bucket on its own VB diode
# The node ramps slowly from 0 V, so the bucket stays at its quasi-static charge, and the charge that
# the node has given the bucket is the integral of the ramp source's current.
proc sizing::charge_deck {title kit corner ring feed} {
    variable sweep_top
    variable sweep_seconds
    variable sweep_step
    set bucket [lindex [dict get $ring buckets] 0]
    set model [dict get $bucket model]
    set lines [list "* $title"]
    lappend lines {*}[sizing::corner_lines $kit $corner]
    lappend lines ".options reltol=1e-4" "VDD vdd 0 [dict get $corner vdd]" "IFEED vdd vb $feed"
    set diodes [dict get $ring diodes]
    set count [llength $diodes]
    set index 0
    foreach diode $diodes {
        set top [expr {$index == 0 ? "vb" : "unit$index"}]
        incr index
        set bottom [expr {$index == $count ? "0" : "unit$index"}]
        lappend lines "Xdiode$index $top vb $bottom 0 [dict get $diode model] W=[dict get $diode width] L=[dict get $diode length] nf=1"
    }
    lappend lines "Xbucket node vb node 0 $model W=[dict get $bucket width] L=[dict get $bucket length] nf=1"
    lappend lines "VNODE node 0 PWL(0 0 $sweep_seconds $sweep_top)"
    set device "@m.xbucket.m$model"
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "op" \
        "print v(vb) $device\[vth\] $device\[cgg\] > op.txt" \
        "showmod m.xbucket.m$model : toxe epsrox" \
        [format "tran %.6g %.6g" [expr {$sweep_seconds / 1000}] $sweep_seconds]
    set names {}
    set steps [expr {int(round($sweep_top / $sweep_step))}]
    for {set step 1} {$step <= $steps} {incr step} {
        set seconds [expr {$sweep_seconds * $step / $steps}]
        lappend lines [format "meas tran q_%d integ i(vnode) from=0 to=%.6g" $step $seconds]
        lappend names q_$step
    }
    lappend lines "print [join $names] > charge.txt" ".endc" ".end"
    return [join $lines \n]\n
}

# Read a charge sweep into a table of node volts and charge given, with the bucket's operating point
# The oxide constants come from the model listing that showmod wrote into the run's log.
proc sizing::read_charge {folder {log run.log}} {
    variable sweep_top
    variable sweep_step
    set steps [expr {int(round($sweep_top / $sweep_step))}]
    set names {}
    for {set step 1} {$step <= $steps} {incr step} {
        lappend names q_$step
    }
    set values [ringstudy::read_results [file join $folder charge.txt] $names]
    set table [list 0.0 0.0]
    for {set step 1} {$step <= $steps} {incr step} {
        # Turn the source current, which flows into its positive node, into charge given to the bucket
        lappend table [expr {$step * $sweep_step}] [expr {-[dict get $values q_$step]}]
    }
    set point [ringstudy::read_results [file join $folder op.txt] {}]
    set found [dict create table $table]
    foreach {key pattern} {vb {^v\(vb\)$} vth {\[vth\]$} cgg {\[cgg\]$}} {
        set match [lsearch -inline -regexp [dict keys $point] $pattern]
        if {$match eq ""} {
            error "[ringstudy::short $folder]/op.txt: no $key"
        }
        dict set found $key [dict get $point $match]
    }
    set listing [ringstudy::read_text [file join $folder $log]]
    foreach key {toxe epsrox} {
        if {![regexp -line "^\\s*$key\\s+(\\S+)\\s*$" $listing -> value]} {
            error "[ringstudy::short $folder]/$log: no model value $key"
        }
        dict set found $key [ringstudy::number $key $value]
    }
    return $found
}

# Give the charge that a bucket takes as its node rises from 0 V to a swing
proc sizing::packet {table volts} {
    ringstudy::number "swing" $volts
    set previous_volts ""
    foreach {node charge} $table {
        if {$previous_volts ne "" && $node <= $previous_volts} {
            error "charge table is not in rising node order"
        }
        set previous_volts $node
    }
    set previous_volts ""
    foreach {node charge} $table {
        if {$previous_volts ne "" && $volts <= $node && $volts >= $previous_volts} {
            set share [expr {($volts - $previous_volts) / ($node - $previous_volts)}]
            return [expr {$previous_charge + $share * ($charge - $previous_charge)}]
        }
        set previous_volts $node
        set previous_charge $charge
    }
    error [format "swing %.4g V lies outside the charge sweep" $volts]
}

# Give the bucket's small-signal capacitance near ground and at a swing
proc sizing::bucket_farads {table volts} {
    variable sweep_step
    set low [expr {[sizing::packet $table $sweep_step] / $sweep_step}]
    set high [expr {([sizing::packet $table [expr {$volts + $sweep_step}]] - \
        [sizing::packet $table [expr {$volts - $sweep_step}]]) / (2 * $sweep_step)}]
    return [list $low $high]
}

# Give the hand packet, Cox W L times the overdrive
proc sizing::hand_packet {charge bucket} {
    set area [expr {[dict get $bucket width] * [dict get $bucket length] * 1e-12}]
    set oxide [expr {[dict get $charge epsrox] * 8.854187e-12 / [dict get $charge toxe]}]
    return [expr {$oxide * $area * ([dict get $charge vb] - [dict get $charge vth])}]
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
        if {[regexp {^set (ring_\w+) (\S+)$} $line -> name value]} {
            dict set expected $name $value
        }
    }
    set found [dict create ring_diode_series [llength [dict get $ring diodes]] \
        ring_diode_w [dict get [lindex [dict get $ring diodes] 0] width]]
    foreach device [dict get $ring devices] {
        if {[dict get $device gate] eq "TAP0"} {
            set type [expr {[string match *pfet* [dict get $device model]] ? "pmos" : "nmos"}]
            dict set found ring_${type}_w [dict get $device width]
        }
    }
    set bucket [lindex [dict get $ring buckets] 0]
    dict set found ring_bucket_w [dict get $bucket width]
    dict set found ring_bucket_l [dict get $bucket length]
    dict set found ring_load_l [dict get [lindex [dict get $ring loads] 0] length]
    dict for {name value} $found {
        if {abs($value - [dict get $expected $name]) > 1e-9} {
            error "$netlist carries $name $value, not [dict get $expected $name] from $sizes"
        }
    }
    return $ring
}

# Read a timing run
proc sizing::read_point {folder} {
    return [ringstudy::read_results [file join $folder results.txt] {frequency swing ring_mean ring_peak vb_mean}]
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

# Sweep the bucket charge of every candidate at every corner
proc sizing::sweep_charges {kit corners records} {
    variable root
    set folders {}
    dict for {name record} $records {
        dict for {corner_name corner} $corners {
            set folder [file join $root build sizing $name charge_$corner_name]
            file delete -force $folder
            file mkdir $folder
            ringstudy::write_text [file join $folder deck.spice] [sizing::charge_deck "bucket charge $name $corner_name" \
                $kit $corner [dict get $record ring] [sizing::feed_current [dict get $record sizes]]]
            lappend folders $folder
        }
    }
    ringstudy::run_decks $folders sizing ringstudy::check_log
    dict for {name record} $records {
        dict for {corner_name corner} $corners {
            dict set records $name charges $corner_name [sizing::read_charge [file join $root build sizing $name charge_$corner_name]]
        }
    }
    return $records
}

# Land each candidate at the target frequency at tt
proc sizing::land {kit corners constants candidates} {
    variable root
    variable ring
    variable current
    variable stages
    variable target_hz
    variable aim
    variable accept
    variable corrections
    variable first_load
    variable sampler_farads

    set tt [dict get $corners tt]
    set records [dict create]
    set open {}
    foreach candidate $candidates {
        set sizes [dict merge $ring $candidate]
        set name [sizing::candidate_name $sizes]
        dict set sizes load $first_load
        dict set sizes trims [sizing::load_trims $constants]
        set folder [file join $root build sizing $name tt_0]
        set netlisted [sizing::prepare $folder $sizes]
        dict set records $name [dict create name $name sizes $sizes runs {} ring $netlisted folder $folder]
        lappend open $name
    }
    set records [sizing::sweep_charges $kit $corners $records]

    for {set round 0} {$round <= $corrections && [llength $open] > 0} {incr round} {
        puts "sizing: round $round at tt, [llength $open] candidates"
        set folders {}
        foreach name $open {
            set folder [file join $root build sizing $name tt_$round]
            if {$round > 0} {
                dict set records $name ring [sizing::prepare $folder [dict get $records $name sizes]]
            }
            dict set records $name folder $folder
            set netlisted [dict get $records $name ring]
            ringstudy::write_text [file join $folder deck.spice] [sizing::point_deck "sizing $name tt round $round" \
                $kit $tt $netlisted [file join $folder cco_ring.spice] $current \
                [sizing::feed_current [dict get $records $name sizes]] [expr {$round == 0}]]
            lappend folders $folder
        }
        ringstudy::run_decks $folders sizing ringstudy::check_log

        # Correct the MIM from the frequency
        set still {}
        foreach name $open {
            set record [dict get $records $name]
            set folder [dict get $record folder]
            set point [sizing::read_point $folder]
            set netlisted [dict get $record ring]
            if {$round == 0} {
                set caps [ringstudy::read_results [file join $folder caps.txt] {}]
                dict set record device_estimate_farads [sizing::device_farads $netlisted $caps]
            }
            set hertz [dict get $point frequency]
            set swing [dict get $point swing]
            set packet [sizing::packet [dict get $record charges tt table] $swing]
            set mim [sizing::load_farads $constants $netlisted]
            set node [sizing::charge_farads $current $stages $swing $hertz $packet]
            set fixed [expr {[sizing::wiring_farads] + $sampler_farads}]
            set device [expr {$node - $mim - $fixed}]
            dict set record point $point
            dict set record packet $packet
            dict set record mim_farads $mim
            dict set record node_farads $node
            dict set record device_farads $device
            dict lappend record runs [list $round [dict get $record sizes load] $hertz $swing]
            set error [expr {$hertz / $target_hz - 1}]
            puts [format "sizing: %s round %d, MIM %.2f um, %.5g Hz (%+.2f%%), swing %.4g V, packet %.4g fC, node %.4g fF, devices %.4g fF" \
                $name $round [dict get $record sizes load] $hertz [expr {100 * $error}] $swing \
                [expr {$packet * 1e15}] [expr {$node * 1e15}] [expr {$device * 1e15}]]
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
            if {[catch {
                set wanted [expr {[sizing::charge_farads $current $stages $swing $target_hz $packet] - $device - $fixed}]
                sizing::mim_width $constants $wanted
            } width]} {
                dict set record refusal "can't reach [format %.4g $target_hz] Hz: $width"
                puts "sizing: $name refused, [dict get $record refusal]"
                dict set records $name $record
                continue
            }
            if {$width == [dict get $record sizes load]} {
                if {abs($error) > $accept} {
                    dict set record refusal [format "%.2f%% off %.4g Hz on the MIM grid" [expr {100 * $error}] $target_hz]
                }
                dict set records $name $record
                continue
            }
            dict set record sizes load $width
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
        set netlisted [dict get $record ring]
        set netlist [file join [dict get $record folder] cco_ring.spice]
        set feed [sizing::feed_current [dict get $record sizes]]
        foreach corner_name $flatness_corners {
            set folder [file join $root build sizing $name $corner_name]
            file delete -force $folder
            file mkdir $folder
            ringstudy::write_text [file join $folder deck.spice] [sizing::sweep_deck "sizing $name $corner_name sweep" \
                $kit [dict get $corners $corner_name] $netlisted $netlist $feed]
            lappend folders $folder
        }
        set folder [file join $root build sizing $name $headroom_corner]
        file delete -force $folder
        file mkdir $folder
        ringstudy::write_text [file join $folder deck.spice] [sizing::point_deck "sizing $name $headroom_corner headroom" \
            $kit [dict get $corners $headroom_corner] $netlisted $netlist $top_current $feed 0]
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
            $kit [dict get $corners $corner_name] [dict get $record ring] [file join [dict get $record folder] cco_ring.spice] \
            [sizing::feed_current [dict get $record sizes]]]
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
        lappend lines [format "  %-40s %s" $what $value]
    }

    # List the landing runs at tt
    lappend lines "" "Landing at tt (round, MIM width um, frequency Hz, swing V)"
    dict for {name record} $records {
        set runs [lmap run [dict get $record runs] {format "%d %.2f %.5g %.4g" {*}$run}]
        lappend lines [format "  %-14s %s" $name [join $runs ", "]]
    }

    # Tabulate the bucket charge at every corner
    lappend lines "" "Bucket at every corner (VB V, packet fC up to 0.5 V)"
    dict for {name record} $records {
        set row [format "  %-14s" $name]
        dict for {corner_name charge} [dict get $record charges] {
            append row [format " %s %.4g %.4g" $corner_name [dict get $charge vb] \
                [expr {[sizing::packet [dict get $charge table] 0.5] * 1e15}]]
        }
        lappend lines $row
    }

    # Tabulate the candidates
    set header [format "  %-14s %6s %10s %8s %8s %8s %9s" name mim_um tt_hz swing_v qb_fc node_ff device_ff]
    foreach corner_name $flatness_corners {
        append header [format " %12s %12s %12s" ${corner_name}_gain ${corner_name}_low% ${corner_name}_high%]
    }
    append header [format " %12s %9s" ${headroom_corner}_ring headroom]
    lappend lines "" "Candidates (gain in GHz/A, deviations at 1.05 and 1.35 uA in %, ring and headroom in V)" $header
    dict for {name record} $records {
        set sizes [dict get $record sizes]
        if {![dict exists $record point]} {
            lappend lines [format "  %-14s refused: %s" $name [dict get $record refusal]]
            continue
        }
        set row [format "  %-14s %6.2f %10.5g %8.4g %8.4g %8.4g %9.4g" $name \
            [dict get $sizes load] [dict get $record point frequency] [dict get $record point swing] \
            [expr {[dict get $record packet] * 1e15}] \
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

# Set the laws side by side for the chosen ring
proc sizing::laws {record} {
    variable current
    variable stages
    variable target_hz
    variable sampler_farads
    set point [dict get $record point]
    set swing [dict get $point swing]
    set charge [dict get $record charges tt]
    set packet [dict get $record packet]
    set bucket [lindex [dict get $record ring buckets] 0]
    set hand [sizing::hand_packet $charge $bucket]
    lassign [sizing::bucket_farads [dict get $charge table] $swing] low high
    set estimate [expr {[dict get $record mim_farads] + [dict get $record device_estimate_farads] + \
        [sizing::wiring_farads] + $sampler_farads}]
    return [list \
        "simulated frequency" [format "%.5g Hz" [dict get $point frequency]] \
        "tap swing Vsw" [format "%.4g V" $swing] \
        "ring supply mean" [format "%.4g V" [dict get $point ring_mean]] \
        "VB in the ring, mean" [format "%.4g V" [dict get $point vb_mean]] \
        "VB of the charge sweep" [format "%.4g V" [dict get $charge vb]] \
        "bucket threshold at 0 V" [format "%.4g V" [dict get $charge vth]] \
        "bucket packet Qb, charge sweep" [format "%.4g fC" [expr {$packet * 1e15}]] \
        "bucket packet, Cox W L overdrive" [format "%.4g fC" [expr {$hand * 1e15}]] \
        "bucket capacitance near 0 V" [format "%.4g fF" [expr {$low * 1e15}]] \
        "bucket capacitance at Vsw" [format "%.4g fF" [expr {$high * 1e15}]] \
        "MIM load" [format "%.4g fF" [expr {[dict get $record mim_farads] * 1e15}]] \
        "wiring, extracted" [format "%.4g fF" [expr {[sizing::wiring_farads] * 1e15}]] \
        "sampler load" [format "%.4g fF" [expr {$sampler_farads * 1e15}]] \
        "devices, kit operating point" [format "%.4g fF" [expr {[dict get $record device_estimate_farads] * 1e15}]] \
        "devices, from the frequency" [format "%.4g fF" [expr {[dict get $record device_farads] * 1e15}]] \
        "charge law f, with Qb" [format "%.5g Hz" [sizing::charge_hz $current $stages $swing $estimate $packet]] \
        "charge law f, bucket as C near 0 V" [format "%.5g Hz" [sizing::charge_hz $current $stages $swing [expr {$estimate + $low}]]] \
        "charge law f, bucket as C at Vsw" [format "%.5g Hz" [sizing::charge_hz $current $stages $swing [expr {$estimate + $high}]]] \
        "published law f, with Qb as C Vsw" [format "%.5g Hz" [sizing::published_hz $current $stages $swing [expr {$estimate + $packet / $swing}]]] \
        "charge law CL for target, with Qb" [format "%.4g fF" [expr {[sizing::charge_farads $current $stages $swing $target_hz $packet] * 1e15}]]]
}

# Read the sampler load that the benches carry
proc sizing::read_sampler_load {} {
    variable root
    set path [file join $root design benches.tcl]
    if {![regexp -line {^set sampler_load_ff (\S+)$} [ringstudy::read_text $path] -> femto]} {
        error "$path: no sampler_load_ff"
    }
    return [expr {[sizing::positive "sampler load" $femto] * 1e-15}]
}

# Size the ring and write design/sizes.tcl
proc sizing::main {arguments} {
    variable root
    variable candidates
    variable stages
    variable headroom_limit
    variable wiring
    variable sampler_farads

    set wiring_path ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option eq "-wiring" && [llength $arguments] > 0} {
            set arguments [lassign $arguments wiring_path]
        } elseif {$option eq "-jobs" && [llength $arguments] > 0} {
            set arguments [lassign $arguments jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                error "jobs \"$jobs\" is not a count of at least 1"
            }
            set ringstudy::workers $jobs
        } else {
            error "usage: tclsh sizing/size_ring.tcl ?-wiring EXTRACTED_NETLIST? ?-jobs COUNT?"
        }
    }
    set kit [ringstudy::kit {ngspice xschem}]
    set started [clock seconds]
    set corners [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]]
    set constants [sizing::mim_constants $kit]
    set sampler_farads [sizing::read_sampler_load]
    puts [format "sizing: kit MIM %.4g fF/um2, sides grown by %.4g um, sampler load %.4g fF a tap" \
        [expr {[dict get $constants area_farads_per_um2] * 1e15}] [dict get $constants grow_um] [expr {$sampler_farads * 1e15}]]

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
    set laws [sizing::laws $record]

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
