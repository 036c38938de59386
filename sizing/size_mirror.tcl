# Bias mirror unit sizing

namespace eval mirror {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable reference 0.3e-6
    variable ratio 4
    variable series 4

    # Hold each output at the ring supply of its corner, from a run of the nominal ring at 1.2 uA.
    # One hold of VDD less 0.36 V at every corner left the outputs out of saturation at the hot corners.

    # Split the copies into decks of 25, since the parse time of ngspice grows about as the square
    # of the kit's device count. Batch k, counted from 1, runs with seed k in every Monte Carlo.
    variable copies 300
    variable batch 25

    # Take gm/I from 0.3 uA over 1.02 and times 1.02
    variable gm_step 1.02

    # Shift the kit's pfet_01v8_lvt threshold parameter by 0.5 mV to weigh a threshold against the gate
    variable shift_name sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc
    variable shift_volts 0.5e-3

    # Hold the two figures within a factor of 1.2 either way, about halfway in log to sqrt(2)
    variable agreement 1.2

    variable spread_limit 0.6
    variable headroom_limit 0.3
    variable headroom_corner ss_cold
    variable held_volts 0.6

    # Check the kit's threshold shifts on single devices of 10 um2 and 40 um2
    variable check_sizes {small {2.0 5.0} large {4.0 10.0}}
    variable check_count 300
    variable check_seed 1001

    variable min_width 0.42
    variable min_length 0.35
    variable max_length 20.0
    variable device_grid 0.005

    # Candidate segments, W and L in um, four in series a unit
    variable candidates {
        {2.0 5.0} {2.0 7.5} {2.0 10.0}
        {3.0 5.0} {3.0 7.5} {3.0 10.0}
        {4.0 5.0} {4.0 7.5} {4.0 10.0}
    }
}
source [file join $mirror::root sizing size_ring.tcl]

# Give the size name of a candidate
proc mirror::candidate_name {width length} {
    return "w[sizing::decimal $width]_l[sizing::decimal $length]"
}

# Give the gate area of one unit in um2
proc mirror::unit_area {width length} {
    variable series
    return [expr {$series * $width * $length}]
}

# Read the kit's threshold mismatch constant of pfet_01v8_lvt or nfet_01v8_lvt in V um
# The kit shifts each device's threshold by the constant times AGAUSS(0,1,1) over sqrt(W L) in um.
proc mirror::kit_avt {kit {type pfet}} {
    if {$type ni {pfet nfet}} {
        error "device type \"$type\" is not pfet or nfet"
    }
    set folder [file join $kit libs.tech combined continuous]
    set device ${type}_01v8_lvt
    set name sw_mm_vth0_sky130_fd_pr__$device
    set model [ringstudy::read_text [file join $folder models_fet.spice]]
    set start [string first ".subckt  sky130_fd_pr__$device " $model]
    set end [string first ".ends sky130_fd_pr__$device" $model $start]
    set form "$name*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if {$start < 0 || $end < 0 || [string first $form [string range $model $start $end]] < 0} {
        error "the $device of $folder/models_fet.spice does not shift its threshold by $name over sqrt(W L)"
    }
    set path [file join $folder models_global.spice]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" [ringstudy::read_text $path] -> value]} {
        error "$path: no value of $name"
    }
    return [sizing::positive $name $value]
}

# Give the hand figure of the output spread in %, sqrt(2) A_VT (gm/I) / sqrt(4 x 4 x W x L)
proc mirror::hand_pct {avt gm_per_volt width length} {
    variable ratio
    variable series
    foreach {what value} [list A_VT $avt gm/I $gm_per_volt W $width L $length] {
        sizing::positive $what $value
    }
    return [expr {100 * sqrt(2) * $avt * $gm_per_volt / sqrt($ratio * $series * $width * $length)}]
}

# Give gm/I as d ln(I) / d Vsg from two currents
proc mirror::gm_per_volt {low_current low_volts high_current high_volts} {
    foreach {what value} [list "low current" $low_current "high current" $high_current] {
        sizing::positive $what $value
    }
    ringstudy::number "low Vsg" $low_volts
    ringstudy::number "high Vsg" $high_volts
    if {$high_current <= $low_current} {
        error [format "high current %.4g A is not above low current %.4g A" $high_current $low_current]
    }
    if {$high_volts <= $low_volts} {
        error [format "Vsg %.4g V at the high current is not above %.4g V at the low one" $high_volts $low_volts]
    }
    return [expr {log(double($high_current) / $low_current) / ($high_volts - $low_volts)}]
}

# Give the 1 sigma spread in % of (IA - IB) over their mean
proc mirror::spread_pct {pairs} {
    if {[llength $pairs] < 2} {
        error "[llength $pairs] copies give no spread"
    }
    set values {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "copy \"$pair\" is not a pair of currents"
        }
        lassign $pair first second
        sizing::positive "output current A" $first
        sizing::positive "output current B" $second
        lappend values [expr {100.0 * ($first - $second) / (($first + $second) / 2.0)}]
    }
    return [ringstudy::sigma $values]
}

# Give the mean of IA / IR
proc mirror::mean_ratio {pairs reference} {
    sizing::positive "reference current" $reference
    if {[llength $pairs] == 0} {
        error "no copy to average"
    }
    set sum 0.0
    foreach pair $pairs {
        set sum [expr {$sum + [sizing::positive "output current A" [lindex $pair 0]] / $reference}]
    }
    return [expr {$sum / [llength $pairs]}]
}

# Refuse a Monte Carlo figure that the hand figure does not bear out
proc mirror::agree {what simulated hand tolerance {unit %}} {
    sizing::positive "Monte Carlo spread of $what" $simulated
    sizing::positive "hand spread of $what" $hand
    set factor [expr {$simulated / $hand}]
    if {$factor > $tolerance || $factor < 1.0 / $tolerance} {
        error [format "%s: Monte Carlo spread %.4g%s and hand figure %.4g%s differ by a factor of %.3f, beyond %.3g" \
            $what $simulated $unit $hand $unit $factor $tolerance]
    }
    return $factor
}

# Choose the unit of least gate area that holds the spread and the headroom
# Each record holds name, area, spreads (corner to percent), headroom and vdd, or a refusal.
# Equal areas go to the smaller worst spread.
proc mirror::choose {records spread_limit headroom_limit} {
    set best ""
    set refusals {}
    foreach record $records {
        set name [dict get $record name]
        if {[dict exists $record refusal]} {
            lappend refusals "$name: [dict get $record refusal]"
            continue
        }
        lassign [ringstudy::worst [dict get $record spreads] spread] corner pct
        if {$pct > $spread_limit} {
            lappend refusals [format "%s: spread %.4g%% at %s is over %.4g%%" $name $pct $corner $spread_limit]
            continue
        }
        if {[catch {sizing::check_headroom [dict get $record ring_volts] [dict get $record vdd] $headroom_limit} message]} {
            lappend refusals "$name: $message"
            continue
        }
        set area [sizing::positive "area of $name" [dict get $record area]]
        if {$best eq "" || $area < $best_area - 1e-9 || (abs($area - $best_area) <= 1e-9 && $pct < $best_pct)} {
            set best $name
            set best_area $area
            set best_pct $pct
        }
    }
    if {$best eq ""} {
        error "no candidate unit qualifies ([join $refusals {; }])"
    }
    return $best
}

# Write the lines of one unit, four segments in series from TOP down to BOTTOM
proc mirror::unit_lines {name top bottom gate width length} {
    variable series
    set lines {}
    set source $top
    for {set segment 1} {$segment <= $series} {incr segment} {
        set drain [expr {$segment == $series ? $bottom : "${name}_$segment"}]
        lappend lines "x${name}_$segment $drain $gate $source vdd sky130_fd_pr__pfet_01v8_lvt W=$width L=$length"
        set source $drain
    }
    return $lines
}

# Write the mirror subcircuit, one reference unit and four units for each output
# The n-well sits on VDD. The dummies are left out, since their gates are off.
proc mirror::bank_lines {width length} {
    variable ratio
    set lines [list ".subckt bias_mirror vdd ref outa outb"]
    lappend lines {*}[mirror::unit_lines r vdd ref ref $width $length]
    foreach output {a b} {
        for {set unit 1} {$unit <= $ratio} {incr unit} {
            lappend lines {*}[mirror::unit_lines $output$unit vdd out$output ref $width $length]
        }
    }
    lappend lines ".ends bias_mirror"
    return $lines
}

# Write the model lines of a corner, with mismatch or without
proc mirror::model_lines {kit corner with_mismatch} {
    set process [dict get $corner process]
    if {$with_mismatch} {
        set section ${process}_mm
        set library [file join $kit libs.tech combined sky130.lib.spice]
        set text [ringstudy::read_text $library]
        if {![regexp -lineanchor "^\\.lib $section\\s*\n(.*?)^\\.endl $section" $text -> body]
            || ![regexp -line {^\.param MC_MM_SWITCH=1\s*$} $body]} {
            error "$library has no section $section with MC_MM_SWITCH=1"
        }
        set corner [dict replace $corner process $section]
    }
    return [sizing::corner_lines $kit $corner]
}

# Write the Monte Carlo deck of one batch of copies, the outputs held at RING_VOLTS
proc mirror::mc_deck {title kit corner width length first count seed ring_volts} {
    variable reference
    set vdd [dict get $corner vdd]
    set held [format %.4f [ringstudy::number "ring supply" $ring_volts]]
    if {$held <= 0 || $held >= $vdd} {
        error "ring supply $held V is not between 0 and VDD $vdd V"
    }
    set lines [list "* $title" ".options seed=$seed"]
    lappend lines {*}[mirror::model_lines $kit $corner 1]
    lappend lines {*}[mirror::bank_lines $width $length]
    lappend lines "VDD vdd 0 $vdd"

    # Give each copy its reference and hold its outputs
    set prints {}
    for {set copy $first} {$copy < $first + $count} {incr copy} {
        lappend lines "IR$copy ref$copy 0 [format %.6g $reference]" "xm$copy vdd ref$copy a$copy b$copy bias_mirror" \
            "VA$copy a$copy 0 $held" "VB$copy b$copy 0 $held"
        lappend prints "print i(va$copy) i(vb$copy) [expr {$copy == $first ? ">" : ">>"}] results.txt"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "op" {*}$prints ".endc" ".end"
    return [join $lines \n]\n
}

# Read the output currents of one batch
proc mirror::read_mc {folder first count} {
    set names {}
    for {set copy $first} {$copy < $first + $count} {incr copy} {
        lappend names i(va$copy) i(vb$copy)
    }
    set values [ringstudy::read_results [file join $folder results.txt] $names]
    if {[dict size $values] != [llength $names]} {
        error "[ringstudy::short $folder]: [dict size $values] currents, not [llength $names]"
    }
    set pairs {}
    for {set copy $first} {$copy < $first + $count} {incr copy} {
        lappend pairs [list [dict get $values i(va$copy)] [dict get $values i(vb$copy)]]
    }
    return $pairs
}

# Write the deck of nominal diode-connected units for every candidate
# The gm/I deck runs each unit at three currents. The shift deck runs it at 0.3 uA with the kit's
# threshold parameter moved, and both print the threshold shift that the kit gave the top segment.
proc mirror::unit_deck {title kit corner sizes shifted} {
    variable reference
    variable gm_step
    variable shift_name
    variable shift_volts
    set lines [list "* $title"]
    lappend lines {*}[mirror::model_lines $kit $corner 0]
    set levels [list mid $reference]
    if {$shifted} {
        lappend lines ".param $shift_name = $shift_volts"
    } else {
        lappend levels low [expr {$reference / $gm_step}] high [expr {$reference * $gm_step}]
    }
    lappend lines "VDD vdd 0 [dict get $corner vdd]"
    set prints {}
    set index 0
    foreach size $sizes {
        lassign $size width length
        foreach {level current} $levels {
            set node ${level}_$index
            lappend lines {*}[mirror::unit_lines $node vdd $node $node $width $length]
            lappend lines [format "I%s %s 0 %.9g" $node $node $current]
            lappend prints "let vsg_$node = v(vdd) - v($node)" "print vsg_$node >> results.txt"
        }
        lappend prints "let delvto_$index = @m.xmid_${index}_1.msky130_fd_pr__pfet_01v8_lvt\[delvto\]" \
            "print delvto_$index >> results.txt"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "op" "echo > results.txt" {*}$prints ".endc" ".end"
    return [join $lines \n]\n
}

# Give how far the unit's Vsg moves for each volt of the kit's threshold shift, at a fixed current
proc mirror::threshold_weight {vsg shifted_vsg delvto shifted_delvto} {
    foreach {what value} [list Vsg $vsg "shifted Vsg" $shifted_vsg "threshold shift" $delvto \
        "shifted threshold shift" $shifted_delvto] {
        ringstudy::number $what $value
    }
    set moved [expr {$shifted_delvto - $delvto}]
    if {abs($moved) < 1e-6} {
        error [format "the kit's threshold shift moved by %.4g V only" $moved]
    }
    set weight [expr {($vsg - $shifted_vsg) / $moved}]
    if {$weight <= 0} {
        error [format "Vsg moved %.4g V against a threshold shift of %.4g V" [expr {$shifted_vsg - $vsg}] $moved]
    }
    return $weight
}

# Read gm/I, Vsg and the threshold weight of every candidate at one corner
proc mirror::read_units {folder shifted_folder sizes} {
    variable reference
    variable gm_step
    set names {}
    set shifted_names {}
    for {set index 0} {$index < [llength $sizes]} {incr index} {
        lappend names vsg_low_$index vsg_mid_$index vsg_high_$index delvto_$index
        lappend shifted_names vsg_mid_$index delvto_$index
    }
    set values [ringstudy::read_results [file join $folder results.txt] $names]
    set shifted [ringstudy::read_results [file join $shifted_folder results.txt] $shifted_names]
    set figures {}
    for {set index 0} {$index < [llength $sizes]} {incr index} {
        set gm [mirror::gm_per_volt [expr {$reference / $gm_step}] [dict get $values vsg_low_$index] \
            [expr {$reference * $gm_step}] [dict get $values vsg_high_$index]]
        set weight [mirror::threshold_weight [dict get $values vsg_mid_$index] [dict get $shifted vsg_mid_$index] \
            [dict get $values delvto_$index] [dict get $shifted delvto_$index]]
        lappend figures [dict create gm_per_volt $gm vsg [dict get $values vsg_mid_$index] weight $weight]
    }
    return $figures
}

# Write the deck that feeds the ring from output A at the headroom corner
# Output B, equal to A without mismatch, is held 0.6 V below VDD to give the current there.
proc mirror::headroom_deck {title kit corner width length netlist ports extra} {
    variable reference
    variable held_volts
    set vdd [dict get $corner vdd]
    set lines [list "* $title"]
    lappend lines {*}[mirror::model_lines $kit $corner 0]
    lappend lines ".include $netlist" ".options reltol=1e-4 autostop"
    lappend lines {*}[mirror::bank_lines $width $length]
    lappend lines {*}[ringstudy::ring_lines $vdd $extra $ports "the mirror study" [ringstudy::feed_current]]
    lappend lines "IR ref 0 [format %.6g $reference]" "xmirror vdd ref feed held bias_mirror" "VFEED feed ring 0" \
        "VHELD held 0 [format %.6g [expr {$vdd - $held_volts}]]"
    lappend lines "* Stop each run one crossing after the window" ".meas tran t_stop when v(tap0)=v(tap1) rise=25"
    lappend lines ".control" "set num_threads=1" "set numdgt=10" \
        "tran 1n 400u" \
        "meas tran t_first when v(tap0)=v(tap1) rise=4" \
        "meas tran t_last when v(tap0)=v(tap1) rise=24" \
        "let frequency = 20 / (t_last - t_first)" \
        "meas tran ring_mean avg v(ring) from=t_first to=t_last" \
        "meas tran feed_mean avg i(vfeed) from=t_first to=t_last" \
        "meas tran held_mean avg i(vheld) from=t_first to=t_last" \
        "print frequency ring_mean feed_mean held_mean > results.txt" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Read the headroom run
proc mirror::read_headroom {folder} {
    return [ringstudy::read_results [file join $folder results.txt] {frequency ring_mean feed_mean held_mean}]
}

# Write the deck that checks the kit's threshold shifts on single devices
proc mirror::check_deck {title kit corner} {
    variable check_sizes
    variable check_count
    variable check_seed
    set lines [list "* $title" ".options seed=$check_seed"]
    lappend lines {*}[mirror::model_lines $kit $corner 1]
    lappend lines "VDD vdd 0 [dict get $corner vdd]"
    set prints {}
    dict for {group size} $check_sizes {
        lassign $size width length
        for {set copy 1} {$copy <= $check_count} {incr copy} {
            lappend lines "x${group}_$copy 0 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=$width L=$length"
            lappend prints "print @m.x${group}_$copy.msky130_fd_pr__pfet_01v8_lvt\[vth\] >> results.txt"
        }
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "op" "echo > results.txt" {*}$prints ".endc" ".end"
    return [join $lines \n]\n
}

# Check that every device has its own threshold shift, scaled as A_VT / sqrt(W L)
proc mirror::judge_check {what thresholds avt tolerance} {
    variable check_sizes
    set sigmas {}
    dict for {group size} $check_sizes {
        set values [dict get $thresholds $group]
        if {[llength [lsort -unique -real $values]] != [llength $values]} {
            error "$what: two $group devices have the same threshold, so the kit gives no shift of its own to each"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($sum / ([llength $values] - 1))}]
        lassign $size width length
        set expected [expr {$avt / sqrt($width * $length)}]
        dict set sigmas $group [dict create sigma $sigma expected $expected]
        set factor [expr {$sigma / $expected}]
        if {$factor > $tolerance || $factor < 1.0 / $tolerance} {
            error [format "%s: threshold spread %.4g mV of the %s devices is a factor %.3f from A_VT / sqrt(W L) = %.4g mV" \
                $what [expr {$sigma * 1e3}] $group $factor [expr {$expected * 1e3}]]
        }
    }
    return $sigmas
}

# Read the thresholds of a check run
proc mirror::read_check {folder} {
    variable check_sizes
    variable check_count
    set names {}
    dict for {group size} $check_sizes {
        for {set copy 1} {$copy <= $check_count} {incr copy} {
            lappend names @m.x${group}_$copy.msky130_fd_pr__pfet_01v8_lvt\[vth\]
        }
    }
    set values [ringstudy::read_results [file join $folder results.txt] $names]
    set thresholds {}
    dict for {group size} $check_sizes {
        for {set copy 1} {$copy <= $check_count} {incr copy} {
            dict lappend thresholds $group [dict get $values @m.x${group}_$copy.msky130_fd_pr__pfet_01v8_lvt\[vth\]]
        }
    }
    return $thresholds
}

# Write the unit file text
proc mirror::mirror_text {width length} {
    variable series
    variable min_width
    variable min_length
    variable max_length
    variable device_grid
    set width [ringstudy::number "mirror W" $width]
    set length [ringstudy::number "mirror L" $length]
    if {$width < $min_width} {
        error "mirror W $width um is under $min_width um"
    }
    if {$length < $min_length} {
        error "mirror L $length um is under $min_length um"
    }
    if {$length > $max_length} {
        error "mirror L $length um is over the model's $max_length um"
    }
    foreach {what value} [list W $width L $length] {
        if {![sizing::on_grid $value $device_grid]} {
            error "mirror $what $value um is off the $device_grid um grid"
        }
    }
    set text "# Generated by sizing/size_mirror.tcl, do not edit by hand\n"
    append text "set mirror_w [sizing::decimal $width]\n"
    append text "set mirror_l [sizing::decimal $length]\n"
    append text "set mirror_series $series\n"
    return $text
}

# Give the batches of a Monte Carlo, each as first copy, count and seed
proc mirror::batches {copies batch} {
    set batches {}
    set index 0
    for {set first 1} {$first <= $copies} {incr first $batch} {
        lappend batches [list $first [expr {min($batch, $copies - $first + 1)}] [incr index]]
    }
    return $batches
}

# Write the Monte Carlo decks of one candidate at one corner
proc mirror::prepare_mc {folder kit corner width length copies ring_volts} {
    variable batch
    set folders {}
    foreach part [mirror::batches $copies $batch] {
        lassign $part first count seed
        set sub [file join $folder batch_$seed]
        file mkdir $sub
        ringstudy::write_text [file join $sub deck.spice] [mirror::mc_deck \
            "mirror [mirror::candidate_name $width $length] [dict get $corner name] copies $first to [expr {$first + $count - 1}]" \
            $kit $corner $width $length $first $count $seed $ring_volts]
        lappend folders $sub
    }
    return $folders
}

# Read every batch of one Monte Carlo
proc mirror::collect_mc {folder copies} {
    variable batch
    set pairs {}
    foreach part [mirror::batches $copies $batch] {
        lassign $part first count seed
        lappend pairs {*}[mirror::read_mc [file join $folder batch_$seed] $first $count]
    }
    return $pairs
}

# Write the decks of the ring supply and of the nominal units at every corner
proc mirror::prepare_units {folder kit corners sizes netlist ports} {
    variable reference
    variable ratio
    set ring [dict create ports $ports devices {}]
    set folders {}
    dict for {name corner} $corners {
        foreach kind {supply gm shift} {
            set sub [file join $folder $kind $name]
            file mkdir $sub
            switch $kind {
                supply {
                    set deck [sizing::point_deck "mirror ring supply at $name" $kit $corner $ring $netlist \
                        [expr {$ratio * $reference}] [ringstudy::feed_current] 0]
                }
                gm {set deck [mirror::unit_deck "mirror units at $name" $kit $corner $sizes 0]}
                shift {set deck [mirror::unit_deck "mirror units at $name, threshold shifted" $kit $corner $sizes 1]}
            }
            ringstudy::write_text [file join $sub deck.spice] $deck
            lappend folders $sub
        }
    }
    return $folders
}

# Check the kit's mismatch on each process that the corners use
proc mirror::check_kit {kit corners avt} {
    variable root
    variable agreement
    set folders {}
    set processes {}
    dict for {name corner} $corners {
        set process [dict get $corner process]
        if {[dict exists $processes $process]} {
            continue
        }
        dict set processes $process $name
        set folder [file join $root build mirror check $process]
        file mkdir $folder
        ringstudy::write_text [file join $folder deck.spice] \
            [mirror::check_deck "mirror threshold check at ${process}_mm" $kit $corner]
        lappend folders $folder
    }
    ringstudy::run_decks $folders mirror ringstudy::check_log
    set checks {}
    dict for {process name} $processes {
        set thresholds [mirror::read_check [file join $root build mirror check $process]]
        set sigmas [mirror::judge_check "${process}_mm" $thresholds $avt $agreement]
        dict set checks $process $sigmas
        puts [format "mirror: %s_mm gives every device its own threshold, %.4g mV and %.4g mV against %.4g mV and %.4g mV" \
            $process [expr {[dict get $sigmas small sigma] * 1e3}] [expr {[dict get $sigmas large sigma] * 1e3}] \
            [expr {[dict get $sigmas small expected] * 1e3}] [expr {[dict get $sigmas large expected] * 1e3}]]
    }
    return $checks
}

# Print the summary tables
proc mirror::summary {avt checks corners supplies records chosen} {
    variable reference
    variable ratio
    variable copies
    variable check_count
    variable headroom_corner
    variable held_volts
    variable spread_limit
    variable agreement
    set lines {}
    lappend lines [format "Kit A_VT of pfet_01v8_lvt %.4g mV um" [expr {$avt * 1e3}]]
    lappend lines "" "Threshold check ($check_count devices a size, 1 sigma in mV, simulated against A_VT / sqrt(W L))"
    lappend lines [format "  %-8s %12s %12s %12s %12s" process 10um2 expected 40um2 expected]
    dict for {process sigmas} $checks {
        lappend lines [format "  %-8s %12.4g %12.4g %12.4g %12.4g" ${process}_mm \
            [expr {[dict get $sigmas small sigma] * 1e3}] [expr {[dict get $sigmas small expected] * 1e3}] \
            [expr {[dict get $sigmas large sigma] * 1e3}] [expr {[dict get $sigmas large expected] * 1e3}]]
    }

    # List the output holds
    lappend lines "" [format "Ring supply of the nominal ring at %.2g uA, where the outputs are held (V)" \
        [expr {$ratio * $reference * 1e6}]]
    lappend lines [format "  %-8s %8s %8s %8s" corner vdd ring vsd]
    dict for {name ring_volts} $supplies {
        set vdd [dict get $corners $name vdd]
        lappend lines [format "  %-8s %8.3f %8.4f %8.4f" $name $vdd $ring_volts [expr {$vdd - $ring_volts}]]
    }

    # Tabulate the spreads
    set header [format "  %-12s %8s" name area_um2]
    foreach corner [dict keys $corners] {
        append header [format " %17s" $corner]
    }
    lappend lines "" [format "Spread of (IA - IB) / mean, 1 sigma in %%, Monte Carlo / hand (%d copies, limit %.2f%%)" \
        $copies $spread_limit] $header
    dict for {name record} $records {
        set row [format "  %-12s %8.2f" $name [dict get $record area]]
        foreach corner [dict keys $corners] {
            append row [format " %17s" [format "%.3f / %.3f" [dict get $record spreads $corner] [dict get $record hands $corner]]]
        }
        lappend lines $row
    }

    # Tabulate the ratio of the figures and the threshold weight
    lappend lines "" [format "Monte Carlo over hand (held within %.2f either way) / Vsg shift over the kit's threshold shift" \
        $agreement] [format "  %-12s%s" name [string range $header 23 end]]
    dict for {name record} $records {
        set row [format "  %-12s" $name]
        foreach corner [dict keys $corners] {
            append row [format " %17s" [format "%.3f / %.3f" \
                [expr {[dict get $record spreads $corner] / [dict get $record hands $corner]}] \
                [dict get $record weights $corner]]]
        }
        lappend lines $row
    }

    # Tabulate gm/I and the mean ratio
    set header [format "  %-12s" name]
    foreach corner [dict keys $corners] {
        append header [format " %22s" $corner]
    }
    lappend lines "" [format "gm/I of one unit at %.2g uA in /V, its Vsg in V, and mean IA/IR of the Monte Carlo (nominal %d)" \
        [expr {$reference * 1e6}] $ratio] $header
    dict for {name record} $records {
        set row [format "  %-12s" $name]
        foreach corner [dict keys $corners] {
            append row [format " %22s" [format "%.3f %.4f %.4f" [dict get $record gms $corner] \
                [dict get $record vsgs $corner] [dict get $record ratios $corner]]]
        }
        lappend lines $row
    }

    # Tabulate the headroom
    lappend lines "" [format "Headroom at %s with the ring at 1.425 uA (V, uA), and output A against B held %.2f V below VDD" \
        $headroom_corner $held_volts]
    lappend lines [format "  %-12s %10s %10s %10s %10s %10s %12s" name ring_v headroom feed_ua held_ua feed/held ring_hz]
    dict for {name record} $records {
        lappend lines [format "  %-12s %10.4f %10.4f %10.4f %10.4f %10.4f %12.6g" $name [dict get $record ring_volts] \
            [dict get $record headroom] [expr {[dict get $record feed] * 1e6}] [expr {[dict get $record held] * 1e6}] \
            [expr {[dict get $record feed] / [dict get $record held]}] [dict get $record frequency]]
    }
    if {$chosen ne ""} {
        lappend lines "" "Chosen unit $chosen, four segments in series"
    }
    return [join $lines \n]
}

# Size the mirror unit and write design/mirror.tcl
proc mirror::main {arguments} {
    variable root
    variable candidates
    variable copies
    variable reference
    variable ratio
    variable agreement
    variable spread_limit
    variable headroom_limit
    variable headroom_corner
    variable held_volts

    if {[llength $arguments] > 0} {
        error "usage: tclsh sizing/size_mirror.tcl"
    }
    set kit [ringstudy::kit {ngspice}]
    set started [clock seconds]
    set corners [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]]
    if {![dict exists $corners $headroom_corner]} {
        error "the specification has no corner $headroom_corner"
    }
    set netlist [file join $root build xschem cco_ring.spice]
    ringstudy::check_fresh $netlist [list [file join $root design sizes.tcl] [file join $root xschem cco_ring.sch]] \
        "make build/xschem/cco_ring.spice"
    set ports [dict get [ringstudy::ring_ports $netlist [ringstudy::read_text $netlist] $sizing::stages] ports]
    set avt [mirror::kit_avt $kit]
    puts [format "mirror: kit A_VT %.4g mV um, %d candidates at %d corners" [expr {$avt * 1e3}] \
        [llength $candidates] [dict size $corners]]
    set folder [file join $root build mirror]
    file delete -force $folder

    # Check the kit's mismatch first
    set checks [mirror::check_kit $kit $corners $avt]

    # Run the ring supply and the nominal units
    ringstudy::run_decks [mirror::prepare_units $folder $kit $corners $candidates $netlist $ports] \
        mirror ringstudy::check_log
    set supplies [dict create]
    set units [dict create]
    dict for {name corner} $corners {
        set point [sizing::read_point [file join $folder supply $name]]
        dict set supplies $name [dict get $point ring_mean]
        dict set units $name [mirror::read_units [file join $folder gm $name] [file join $folder shift $name] $candidates]
        puts [format "mirror: ring supply %.4f V at %s, so the outputs are held with %.4f V across them" \
            [dict get $point ring_mean] $name [expr {[dict get $corner vdd] - [dict get $point ring_mean]}]]
    }

    # Write the Monte Carlo and headroom decks
    set top_current [expr {[tcl::mathfunc::max {*}$kcco::steps_ua] * 1e-6}]
    set extra [expr {$top_current - $ratio * $reference}]
    set folders {}
    foreach size $candidates {
        lassign $size width length
        set name [mirror::candidate_name $width $length]
        set sub [file join $folder $name headroom]
        file mkdir $sub
        ringstudy::write_text [file join $sub deck.spice] [mirror::headroom_deck "mirror $name headroom" $kit \
            [dict get $corners $headroom_corner] $width $length $netlist $ports $extra]
        lappend folders $sub
        dict for {corner_name corner} $corners {
            lappend folders {*}[mirror::prepare_mc [file join $folder $name $corner_name] $kit $corner $width $length \
                $copies [dict get $supplies $corner_name]]
        }
    }
    puts "mirror: [llength $folders] decks"
    ringstudy::run_decks $folders mirror ringstudy::check_log

    # Read the figures back
    set records [dict create]
    set index 0
    foreach size $candidates {
        lassign $size width length
        set name [mirror::candidate_name $width $length]
        set record [dict create name $name width $width length $length area [mirror::unit_area $width $length]]
        dict for {corner_name corner} $corners {
            set pairs [mirror::collect_mc [file join $folder $name $corner_name] $copies]
            set unit [lindex [dict get $units $corner_name] $index]
            dict set record spreads $corner_name [mirror::spread_pct $pairs]
            dict set record hands $corner_name [mirror::hand_pct $avt [dict get $unit gm_per_volt] $width $length]
            dict set record gms $corner_name [dict get $unit gm_per_volt]
            dict set record vsgs $corner_name [dict get $unit vsg]
            dict set record weights $corner_name [dict get $unit weight]
            dict set record ratios $corner_name [mirror::mean_ratio $pairs $reference]
        }
        set point [mirror::read_headroom [file join $folder $name headroom]]
        set vdd [dict get $corners $headroom_corner vdd]
        dict set record vdd $vdd
        dict set record ring_volts [dict get $point ring_mean]
        dict set record headroom [expr {$vdd - [dict get $point ring_mean]}]
        dict set record feed [dict get $point feed_mean]
        dict set record held [dict get $point held_mean]
        dict set record frequency [dict get $point frequency]
        lassign [ringstudy::worst [dict get $record spreads] spread] corner pct
        puts [format "mirror: %s worst spread %.3f%% at %s (hand %.3f%%), headroom %.4g V, output at %.4g of its current at %.2g V" \
            $name $pct $corner [dict get $record hands $corner] [dict get $record headroom] \
            [expr {[dict get $record feed] / [dict get $record held]}] $held_volts]
        dict set records $name $record
        incr index
    }
    set report [mirror::summary $avt $checks $corners $supplies $records ""]
    ringstudy::write_text [file join $folder summary.txt] $report\n
    puts $report

    # Hold the Monte Carlo to the hand figures
    dict for {name record} $records {
        foreach corner_name [dict keys $corners] {
            mirror::agree "$name at $corner_name" [dict get $record spreads $corner_name] \
                [dict get $record hands $corner_name] $agreement
        }
    }

    # Choose and write the unit
    set chosen [mirror::choose [dict values $records] $spread_limit $headroom_limit]
    set record [dict get $records $chosen]
    set text [mirror::mirror_text [dict get $record width] [dict get $record length]]
    set report [mirror::summary $avt $checks $corners $supplies $records $chosen]
    ringstudy::write_text [file join $folder summary.txt] $report\n
    ringstudy::write_text [file join $root design mirror.tcl] $text
    puts "mirror: chose $chosen"
    puts "mirror: wrote design/mirror.tcl after [expr {[clock seconds] - $started}] s"
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mirror::main $::argv} message]} {
        puts stderr "mirror: $message"
        exit 1
    }
}
