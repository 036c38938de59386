# Bucket bias study

namespace eval bucket {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ring_current 1.2e-6
    variable bias_current 0.3e-6
    variable supplies {1.1 1.2 1.3}
    variable parts {supply sensitivity mismatch}

    # Time 20 periods after three of settling, as the kcco bench does
    variable first_rise 4
    variable periods 20

    # Step VB by 2 mV either way for the sensitivity
    variable step_volts 2e-3
    variable plan_pct_per_mv 0.19

    # Split the VB Monte Carlo into small decks, since the parse time of ngspice grows about as the
    # square of the device count. A copy with its bias mirror holds 72 devices, so 10 copies take
    # about 10 s a deck where 25 take 45 s. Deck k, counted from 1, runs with seed k.
    variable vb_copies 200
    variable feed_batch 10
    variable diode_batch 25

    # Run one pair of rings a deck, sample k with seed k
    variable ring_samples 40

    # Hold the VB Monte Carlo within a factor of 1.3 of its hand figure either way, which a lost
    # sqrt(2) or a factor of 2 does not meet
    variable agreement 1.3

    # Mismatch budget of each corner, 1 sigma in % of ring frequency
    variable budget {mirror 0.55 vb 0.4 ring 0.3}
}
source [file join $bucket::root sizing size_mirror.tcl]
source [file join $bucket::root measure supply.tcl]

# Report a figure line on the terminal and in the summary
proc bucket::say {line} {
    variable summary
    puts $line
    if {[info exists summary]} {
        set channel [open $summary a]
        puts $channel $line
        close $channel
    }
}

# Read the Monte Carlo column of the chosen unit's table in the mirror guide
proc bucket::mirror_figures {path corners} {
    set caption "The chosen unit at every corner"
    set column "Monte Carlo (%)"
    set lines [split [ringstudy::read_text $path] \n]
    set start [lsearch -exact $lines ".. list-table:: $caption"]
    if {$start < 0} {
        error "$path has no table \"$caption\""
    }

    # Gather the rows of the list table
    set rows {}
    foreach line [lrange $lines $start+1 end] {
        if {[regexp {^\s*$} $line] || [regexp {^\s+:} $line]} {
            continue
        }
        if {[regexp {^\s+\* - (.*)$} $line -> cell]} {
            lappend rows [list [string trim $cell]]
        } elseif {[regexp {^\s+- (.*)$} $line -> cell] && [llength $rows] > 0} {
            lset rows end end+1 [string trim $cell]
        } else {
            break
        }
    }
    set header [lindex $rows 0]
    set index [lsearch -exact $header $column]
    if {[lindex $header 0] ne "Corner" || $index < 0} {
        error "$path: table \"$caption\" has no columns Corner and $column"
    }
    set figures [dict create]
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != [llength $header]} {
            error "$path: row \"[join $row {, }]\" of table \"$caption\" has [llength $row] cells, not [llength $header]"
        }
        set corner [lindex $row 0]
        if {[dict exists $figures $corner]} {
            error "$path: corner $corner twice in table \"$caption\""
        }
        dict set figures $corner [sizing::positive "mirror spread at $corner" [lindex $row $index]]
    }
    set chosen [dict create]
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            error "$path: no mirror spread at $corner in table \"$caption\""
        }
        dict set chosen $corner [dict get $figures $corner]
    }
    return $chosen
}

# Join the continuation lines of a netlist
proc bucket::netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read the ports and the body lines of every subcircuit
proc bucket::subcircuits {path} {
    set found [dict create]
    set name ""
    foreach line [bucket::netlist_lines [ringstudy::read_text $path]] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set name [lindex $fields 1]
            dict set found $name [dict create ports [lrange $fields 2 end] lines {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && $line ne "" && [string index $line 0] ne "*"} {
            dict with found $name {lappend lines $line}
        }
    }
    return $found
}

# Give the net of each port of one instance line
proc bucket::instance_nets {line ports} {
    set fields [regexp -all -inline {\S+} $line]
    set nets [lrange $fields 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        error "instance [lindex $fields 0] has [llength $nets] nets for the [llength $ports] ports of [lindex $fields end]"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

# Find the VB nets of the pair and check that each feed drives its own ring
# Ring P is the ring whose supply is IINP.
proc bucket::pair_nets {path} {
    set cells [bucket::subcircuits $path]
    foreach cell {cco_pair bias_mirror cco_ring} {
        if {![dict exists $cells $cell]} {
            error "$path holds no subcircuit $cell"
        }
    }
    set mirrors {}
    set rings [dict create]
    foreach line [dict get $cells cco_pair lines] {
        switch -- [lindex $line end] {
            bias_mirror {lappend mirrors [bucket::instance_nets $line [dict get $cells bias_mirror ports]]}
            cco_ring {
                set nets [bucket::instance_nets $line [dict get $cells cco_ring ports]]
                dict set rings [dict get $nets RING] $nets
            }
        }
    }
    if {[llength $mirrors] != 1 || [dict size $rings] != 2} {
        error "$path: cco_pair holds [llength $mirrors] bias mirrors and [dict size $rings] rings on their own supplies, not 1 and 2"
    }
    set mirror [lindex $mirrors 0]
    set nets [dict create]
    foreach side {P N} {
        if {![dict exists $rings IIN$side]} {
            error "$path: no ring of cco_pair has its supply on IIN$side"
        }
        set vb [dict get $rings IIN$side VB]
        set feed [dict get $mirror FEED$side]
        if {$vb ne $feed} {
            error "$path: VB of ring $side is on $vb and FEED$side on $feed, so the feed does not drive the ring's VB"
        }
        dict set nets $side [string tolower $vb]
    }
    if {[dict get $nets P] eq [dict get $nets N]} {
        error "$path: both rings share VB net [dict get $nets P]"
    }
    return $nets
}

# Give the VB diode units of the ring netlist, their lines and their gate area
# The units must run in series from VB down to VSS.
proc bucket::diode {path} {
    set ring [sizing::read_netlist $path]
    set units [dict get $ring diodes]
    set by_drain [dict create]
    set area 0.0
    foreach unit $units {
        dict set by_drain [dict get $unit drain] $unit
        set area [expr {$area + [sizing::positive "diode W" [dict get $unit width]] \
            * [sizing::positive "diode L" [dict get $unit length]]}]
    }

    # Walk the chain from VB
    set net VB
    set chain {}
    while {[dict exists $by_drain $net] && [llength $chain] < [llength $units]} {
        set unit [dict get $by_drain $net]
        lappend chain [dict get $unit name]
        set net [dict get $unit source]
    }
    if {$net ne "VSS" || [llength $chain] != [llength $units]} {
        error "$path: the [llength $units] diode units do not run in series from VB to VSS"
    }

    # Copy the units' lines as the schematic writes them
    set lines {}
    foreach line [dict get [bucket::subcircuits $path] cco_ring lines] {
        if {[string tolower [lindex $line 0]] in $chain} {
            lappend lines $line
        }
    }
    return [dict create lines $lines area $area count [llength $chain]]
}

# Give the hand figure of the spread of VBP - VBN in mV
# A_VT over the square root of one diode's gate area, times sqrt(2) for the two diodes
proc bucket::hand_mv {avt area} {
    sizing::positive "A_VT" $avt
    sizing::positive "diode gate area" $area
    return [expr {1e3 * sqrt(2) * $avt / sqrt($area)}]
}

# Give df/dVB in % of the middle frequency per mV from three points {VB frequency}
# The outer points give a central difference, so the middle one must lie halfway between them.
proc bucket::sensitivity {points} {
    if {[llength $points] != 3} {
        error "[llength $points] points, not three"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "point \"$point\" is not a VB and a frequency"
        }
        ringstudy::number "VB" [lindex $point 0]
        sizing::positive "frequency at VB [lindex $point 0] V" [lindex $point 1]
    }
    lassign [lsort -real -index 0 $points] low middle high
    set span [expr {[lindex $high 0] - [lindex $low 0]}]
    if {[lindex $middle 0] - [lindex $low 0] <= 0 || [lindex $high 0] - [lindex $middle 0] <= 0} {
        error "two points share one VB"
    }
    if {abs([lindex $middle 0] - ([lindex $low 0] + [lindex $high 0]) / 2.0) > 0.01 * $span} {
        error [format "VB %.6g V does not lie halfway between %.6g V and %.6g V" \
            [lindex $middle 0] [lindex $low 0] [lindex $high 0]]
    }
    return [expr {100.0 * ([lindex $high 1] - [lindex $low 1]) / ($span * 1e3) / [lindex $middle 1]}]
}

# Give the root-sum-square of the terms
proc bucket::rss {terms} {
    if {[llength $terms] == 0} {
        error "no term to sum"
    }
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + [ringstudy::number "budget term" $term] ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Judge one corner's terms against the budget
# It returns the root-sum-square and the terms over their limit, a term at its limit being within it.
proc bucket::judge {terms limits} {
    set over {}
    dict for {name limit} $limits {
        if {![dict exists $terms $name]} {
            error "no $name term"
        }
        set value [ringstudy::number "$name term" [dict get $terms $name]]
        if {$value < 0} {
            error "$name term $value is negative"
        }
        if {$value > $limit} {
            lappend over $name
        }
    }
    if {[dict size $terms] != [dict size $limits]} {
        error "terms [dict keys $terms] do not match the budget's [dict keys $limits]"
    }
    return [dict create rss [bucket::rss [dict values $terms]] over $over]
}

# Pick the worst corner of each term
proc bucket::worst_terms {budgets names} {
    set worst [dict create]
    foreach name $names {
        set figures [dict create]
        dict for {corner terms} $budgets {
            dict set figures $corner [dict get $terms $name]
        }
        dict set worst $name [ringstudy::worst $figures $name]
    }
    return $worst
}

# Write the lines that time one ring and average VB and its supply over the window
proc bucket::timing_lines {ring tap0 tap1 vb supply} {
    variable first_rise
    variable periods
    set last [expr {$first_rise + $periods}]
    return [list \
        "meas tran t_first_$ring when v($tap0)=v($tap1) rise=$first_rise" \
        "meas tran t_last_$ring when v($tap0)=v($tap1) rise=$last" \
        "let frequency_$ring = $periods / (t_last_$ring - t_first_$ring)" \
        "meas tran vb_$ring avg v($vb) from=t_first_$ring to=t_last_$ring" \
        "meas tran supply_$ring avg v($supply) from=t_first_$ring to=t_last_$ring"]
}

# Write the tail of a timed deck, which stops one crossing past every ring's window
# STOPS holds a ring name and its first two taps for each ring.
proc bucket::timed_control {stops timings prints} {
    variable first_rise
    variable periods
    set lines {}
    foreach {ring tap0 tap1} $stops {
        lappend lines ".meas tran t_stop_$ring when v($tap0)=v($tap1) rise=[expr {$first_rise + $periods + 1}]"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "tran 1n 400u" {*}$timings \
        "print [join $prints] > results.txt" ".endc" ".end"
    return $lines
}

# Write a deck of rings at 1.2 uA each, from VB fed by an ideal current or held by a voltage
# DRIVE is {feed AMPS}, which gives each ring its own VB, or {held VOLTS}, which holds one VB for all.
proc bucket::ring_deck {title models netlist ports vdd rings drive {seed ""}} {
    variable ring_current
    lassign $drive kind value
    if {$kind ni {feed held}} {
        error "VB drive \"$kind\" is not feed or held"
    }
    set lines [list "* Generated by sizing/bucket_bias.tcl, $title"]
    if {$seed ne ""} {
        lappend lines ".options seed=$seed"
    }
    lappend lines {*}$models ".include $netlist" ".options reltol=1e-4 autostop" \
        "VDD vdd 0 $vdd" "VRST rst 0 PWL(0 $vdd 50n $vdd 51n 0)"
    if {$kind eq "held"} {
        lappend lines [format "VVB vb 0 %.9g" $value]
    }
    set stops {}
    set timings {}
    set prints {}
    foreach ring $rings {
        set vb [expr {$kind eq "held" ? "vb" : "${ring}_vb"}]
        if {$kind eq "feed"} {
            lappend lines [format "IFEED_%s vdd %s %.6g" $ring $vb $value]
        }
        set nets {}
        foreach port $ports {
            switch -regexp -- $port {
                {^TAP[0-9]+$} {lappend nets ${ring}_[string tolower $port]}
                {^RING$} {lappend nets ${ring}_supply}
                {^RST$} {lappend nets rst}
                {^VSS$} {lappend nets 0}
                {^VB$} {lappend nets $vb}
                default {error "ring port $port is not known to the study"}
            }
        }
        lappend lines [format "I_%s vdd %s_supply %.6g" $ring $ring $ring_current] "x_$ring [join $nets] cco_ring"
        lappend stops $ring ${ring}_tap0 ${ring}_tap1
        lappend timings {*}[bucket::timing_lines $ring ${ring}_tap0 ${ring}_tap1 $vb ${ring}_supply]
        lappend prints frequency_$ring vb_$ring supply_$ring
    }
    lappend lines {*}[bucket::timed_control $stops $timings $prints]
    return [join $lines \n]\n
}

# Write a deck of the ring pair, released from reset with IBIAS drawn out of its pin
proc bucket::pair_deck {title models netlist ports vdd vb_nets} {
    variable bias_current
    set lines [list "* Generated by sizing/bucket_bias.tcl, $title" {*}$models ".include $netlist" \
        ".options reltol=1e-4 autostop" "VDD vdd 0 $vdd" "VRST rst 0 PWL(0 $vdd 50n $vdd 51n 0)" \
        [format "IBIAS ibias 0 %.6g" $bias_current] "IINP iinp 0 0" "IINN iinn 0 0"]
    set nets {}
    foreach port $ports {
        switch -regexp -- $port {
            {^(TAP[PN][0-9]+|IBIAS|IINP|IINN|RST|VDD)$} {lappend nets [string tolower $port]}
            {^VSS$} {lappend nets 0}
            default {error "pair port $port is not known to the study"}
        }
    }
    lappend lines "x1 [join $nets] cco_pair"
    set stops {}
    set timings {}
    set prints {}
    foreach side {p n} {
        lappend stops $side tap${side}0 tap${side}1
        lappend timings {*}[bucket::timing_lines $side tap${side}0 tap${side}1 \
            x1.[dict get $vb_nets [string toupper $side]] iin$side]
        lappend prints frequency_$side vb_$side supply_$side
    }
    lappend lines {*}[bucket::timed_control $stops $timings $prints]
    return [join $lines \n]\n
}

# Write one deck of VB Monte Carlo copies, each two diodes fed by a bias mirror or by ideal feeds
proc bucket::vb_deck {title models vdd diode first count seed {mirror ""}} {
    variable bias_current
    set lines [list "* Generated by sizing/bucket_bias.tcl, $title" ".options seed=$seed" {*}$models]
    if {$mirror ne ""} {
        lappend lines ".include [dict get $mirror netlist]"
    }
    lappend lines ".subckt vb_diode VB VSS" {*}[dict get $diode lines] ".ends vb_diode" "VDD vdd 0 $vdd"
    set prints {}
    for {set copy $first} {$copy < $first + $count} {incr copy} {
        if {$mirror ne ""} {
            set nets {}
            foreach port [dict get $mirror ports] {
                switch -- $port {
                    VDD {lappend nets vdd}
                    IBIAS {lappend nets ibias$copy}
                    FEEDP {lappend nets feedp$copy}
                    FEEDN {lappend nets feedn$copy}
                    VSS - OUTP - OUTN {lappend nets 0}
                    default {error "mirror port $port is not known to the study"}
                }
            }
            lappend lines [format "IBIAS%d ibias%d 0 %.6g" $copy $copy $bias_current] \
                "xm$copy [join $nets] bias_mirror" "VFP$copy feedp$copy vbp$copy 0" "VFN$copy feedn$copy vbn$copy 0"
            set vectors "v(vbp$copy) v(vbn$copy) i(vfp$copy) i(vfn$copy)"
        } else {
            lappend lines "IFP$copy vdd vbp$copy [ringstudy::feed_current]" "IFN$copy vdd vbn$copy [ringstudy::feed_current]"
            set vectors "v(vbp$copy) v(vbn$copy)"
        }
        lappend lines "xdp$copy vbp$copy 0 vb_diode" "xdn$copy vbn$copy 0 vb_diode"
        lappend prints "print $vectors [expr {$copy == $first ? ">" : ">>"}] results.txt"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "op" {*}$prints ".endc" ".end"
    return [join $lines \n]\n
}

# Read one timed run
proc bucket::read_timing {folder rings} {
    set names {}
    foreach ring $rings {
        lappend names frequency_$ring vb_$ring supply_$ring
    }
    set values [ringstudy::read_results [file join $folder results.txt] $names]
    set timing [dict create]
    foreach ring $rings {
        dict set timing $ring [dict create \
            frequency [sizing::positive "[ringstudy::short $folder]: frequency_$ring" [dict get $values frequency_$ring]] \
            vb [dict get $values vb_$ring] supply [dict get $values supply_$ring]]
    }
    return $timing
}

# Read one deck of VB Monte Carlo copies, each as {VBP VBN} or {VBP VBN IFEEDP IFEEDN}
proc bucket::read_vb {folder first count with_feed} {
    set wanted {}
    for {set copy $first} {$copy < $first + $count} {incr copy} {
        set vectors [list v(vbp$copy) v(vbn$copy)]
        if {$with_feed} {
            lappend vectors i(vfp$copy) i(vfn$copy)
        }
        lappend wanted $vectors
    }
    set names [concat {*}$wanted]
    set values [ringstudy::read_results [file join $folder results.txt] $names]
    if {[dict size $values] != [llength $names]} {
        error "[ringstudy::short $folder]: [dict size $values] values, not [llength $names]"
    }
    return [lmap vectors $wanted {lmap vector $vectors {dict get $values $vector}}]
}

# Give the spread of VBP - VBN in mV and, with the feeds, of their currents in %
proc bucket::vb_spread {copies} {
    set differences [lmap copy $copies {expr {1e3 * ([lindex $copy 0] - [lindex $copy 1])}}]
    set spread [dict create vb_mv [ringstudy::sigma $differences]]
    if {[llength [lindex $copies 0]] == 4} {
        dict set spread feed_pct [mirror::spread_pct [lmap copy $copies {lrange $copy 2 3}]]
    }
    return $spread
}

# Write the decks of the first runs: the ring alone fed by an ideal current, the VB Monte Carlo and the pair
proc bucket::first_decks {folder kit corners netlists ring_ports pair chosen} {
    variable vb_copies
    variable feed_batch
    variable diode_batch
    variable supplies
    set folders {}
    dict for {name corner} $corners {
        set vdd [dict get $corner vdd]
        if {"supply" in $chosen} {
            foreach supply $supplies {
                set sub [file join $folder supply $name $supply]
                file mkdir $sub
                ringstudy::write_text [file join $sub deck.spice] [bucket::pair_deck \
                    "pair at $name and VDD $supply V" [sizing::corner_lines $kit $corner] \
                    [dict get $netlists pair] [dict get $pair ports] $supply [dict get $pair vb_nets]]
                lappend folders $sub
            }
        }
        if {"sensitivity" in $chosen} {
            set sub [file join $folder nominal $name]
            file mkdir $sub
            ringstudy::write_text [file join $sub deck.spice] [bucket::ring_deck "ring fed at $name" \
                [sizing::corner_lines $kit $corner] [dict get $netlists ring] $ring_ports $vdd ring \
                [list feed [ringstudy::feed_current]]]
            lappend folders $sub
        }
        if {"mismatch" in $chosen} {
            set models [mirror::model_lines $kit $corner 1]
            foreach {kind batch mirror} [list feed $feed_batch [dict get $pair mirror] diode $diode_batch ""] {
                foreach part [mirror::batches $vb_copies $batch] {
                    lassign $part first count seed
                    set sub [file join $folder vb_$kind $name batch_$seed]
                    file mkdir $sub
                    ringstudy::write_text [file join $sub deck.spice] [bucket::vb_deck \
                        "VB Monte Carlo, $kind, $name, copies $first to [expr {$first + $count - 1}]" \
                        $models $vdd [dict get $pair diode] $first $count $seed $mirror]
                    lappend folders $sub
                }
            }
        }
    }
    return $folders
}

# Write the decks of the second runs: the ring alone at three held VB and the ring pairs of the Monte Carlo
proc bucket::second_decks {folder kit corners netlists ring_ports nominal chosen} {
    variable step_volts
    variable ring_samples
    set folders {}
    dict for {name corner} $corners {
        set vdd [dict get $corner vdd]
        set vb [dict get $nominal $name vb]
        if {"sensitivity" in $chosen} {
            foreach {label shift} [list low -$step_volts middle 0 high $step_volts] {
                set sub [file join $folder held $name $label]
                file mkdir $sub
                ringstudy::write_text [file join $sub deck.spice] [bucket::ring_deck "ring held at $name, VB $label" \
                    [sizing::corner_lines $kit $corner] [dict get $netlists ring] $ring_ports $vdd ring \
                    [list held [expr {$vb + $shift}]]]
                lappend folders $sub
            }
        }
        if {"mismatch" in $chosen} {
            set models [mirror::model_lines $kit $corner 1]
            for {set sample 1} {$sample <= $ring_samples} {incr sample} {
                set sub [file join $folder rings $name sample_$sample]
                file mkdir $sub
                ringstudy::write_text [file join $sub deck.spice] [bucket::ring_deck \
                    "ring pair Monte Carlo at $name, sample $sample" $models [dict get $netlists ring] $ring_ports \
                    $vdd {p n} [list held $vb] $sample]
                lappend folders $sub
            }
        }
    }
    return $folders
}

# Gather the VB Monte Carlo of one corner
proc bucket::collect_vb {folder name} {
    variable vb_copies
    variable feed_batch
    variable diode_batch
    set spreads [dict create]
    foreach {kind batch with_feed} [list feed $feed_batch 1 diode $diode_batch 0] {
        set copies {}
        foreach part [mirror::batches $vb_copies $batch] {
            lassign $part first count seed
            lappend copies {*}[bucket::read_vb [file join $folder vb_$kind $name batch_$seed] $first $count $with_feed]
        }
        dict set spreads $kind [bucket::vb_spread $copies]
    }
    return $spreads
}

# Give one quantity of the pair runs at every supply, for one corner and ring
proc bucket::supply_values {pair name side quantity} {
    variable supplies
    return [lmap supply $supplies {dict get $pair $name $supply $side $quantity}]
}

# Write a table row of a corner and ring
proc bucket::row {label values form} {
    set row [format "  %-10s" $label]
    foreach value $values {
        append row [format " $form" $value]
    }
    return $row
}

# Print VB, the frequencies and the ring supplies of the pair against VDD
proc bucket::supply_tables {corners pair limit} {
    variable supplies
    set header [bucket::row corner [lmap supply $supplies {set supply "$supply V"}] %8s]
    set rings {}
    foreach name [dict keys $corners] {
        lappend rings $name P $name N
    }

    # Tabulate VB
    bucket::say ""
    bucket::say "Part 1. VB of the pair against VDD, IBIAS 0.3 uA, IINP = IINN = 0 (V, change from 1.1 V to 1.3 V in mV)"
    bucket::say "$header [format %9s change]"
    foreach {name side} $rings {
        set values [bucket::supply_values $pair $name [string tolower $side] vb]
        bucket::say [format "%s %+9.2f" [bucket::row "$name $side" $values %8.4f] \
            [expr {1e3 * ([lindex $values end] - [lindex $values 0])}]]
    }

    # Tabulate the frequencies against the limit
    bucket::say ""
    bucket::say "Part 1. Ring frequency against VDD (MHz) and its shift over the frequency at 1.2 V (%, vdd_shift at most $limit %)"
    bucket::say "$header [format "%9s %8s" shift verdict]"
    set over {}
    foreach {name side} $rings {
        set frequencies [bucket::supply_values $pair $name [string tolower $side] frequency]
        set shift [dict get [supply::shift $supplies $frequencies] fshift_pct]
        set verdict [expr {$shift > $limit ? "over" : "within"}]
        if {$verdict eq "over"} {
            lappend over "$name $side"
        }
        bucket::say [format "%s %9.3f %8s" [bucket::row "$name $side" [lmap frequency $frequencies {expr {$frequency / 1e6}}] \
            %8.5f] $shift $verdict]
    }

    # Tabulate the ring supplies
    bucket::say ""
    bucket::say "Part 1. Ring supplies of the pair (V)"
    bucket::say $header
    foreach {name side} $rings {
        bucket::say [bucket::row "$name $side" [bucket::supply_values $pair $name [string tolower $side] supply] %8.4f]
    }
    return $over
}

# Print the sensitivity table
proc bucket::sensitivity_table {corners nominal held sensitivities} {
    variable plan_pct_per_mv
    variable step_volts
    bucket::say ""
    bucket::say [format "Part 2. Ring alone at 1.2 uA, VB held at the nominal VB and %.3g mV either way (V, MHz, %%/mV)" \
        [expr {$step_volts * 1e3}]]
    bucket::say [format "  %-10s %8s %9s %9s %9s %9s %9s %9s" corner vb_fed f_fed f_low f_held f_high df/dvb \
        "vs $plan_pct_per_mv"]
    dict for {name corner} $corners {
        set row [format "  %-10s %8.4f %9.5f" $name [dict get $nominal $name vb] [expr {[dict get $nominal $name frequency] / 1e6}]]
        foreach label {low middle high} {
            append row [format " %9.5f" [expr {[dict get $held $name $label] / 1e6}]]
        }
        set value [dict get $sensitivities $name]
        bucket::say [format "%s %+9.4f %9.3f" $row $value [expr {abs($value) / $plan_pct_per_mv}]]
    }
}

# Print the mismatch tables and judge the budget
proc bucket::mismatch_tables {corners avt diode vb rings sensitivities mirror mismatch_limit} {
    variable vb_copies
    variable ring_samples
    variable agreement
    variable budget
    bucket::say ""
    bucket::say [format "Part 3a. VBP - VBN, 1 sigma of %d copies (mV), A_VT %.4g mV um, diode of %d units and %.4g um2" \
        $vb_copies [expr {$avt * 1e3}] [dict get $diode count] [dict get $diode area]]
    bucket::say [format "  %-10s %9s %9s %9s %9s %9s %10s" corner hand mirror factor ideal factor feed_pct]
    dict for {name corner} $corners {
        set hand [bucket::hand_mv $avt [dict get $diode area]]
        set fed [dict get $vb $name feed vb_mv]
        set ideal [dict get $vb $name diode vb_mv]
        bucket::say [format "  %-10s %9.4f %9.4f %9.3f %9.4f %9.3f %10.4f" $name $hand $fed [expr {$fed / $hand}] \
            $ideal [expr {$ideal / $hand}] [dict get $vb $name feed feed_pct]]
    }
    bucket::say "  mirror: both diodes fed by the feeds of one bias mirror each copy; ideal: by ideal 0.1 uA sources"
    bucket::say "  factor: Monte Carlo over hand, held within $agreement either way"

    # Tabulate the terms
    set budgets [dict create]
    bucket::say ""
    bucket::say [format "Part 3. Mismatch budget, 1 sigma in %% of ring frequency (limits mirror %s, VB %s, ring %s)" \
        [dict get $budget mirror] [dict get $budget vb] [dict get $budget ring]]
    bucket::say [format "  %-10s %9s %9s %9s %9s %9s %9s %9s  %s" corner mirror vb_mv pct/mv vb ring rss 3rss verdict]
    set misses {}
    dict for {name corner} $corners {
        set sensitivity [expr {abs([dict get $sensitivities $name])}]
        set terms [dict create mirror [dict get $mirror $name] \
            vb [expr {[dict get $vb $name feed vb_mv] * $sensitivity}] ring [dict get $rings $name]]
        dict set budgets $name $terms
        set judged [bucket::judge $terms $budget]
        set over [dict get $judged over]
        set verdict [expr {[llength $over] ? "over in [join $over {, }]" : "within"}]
        if {[llength $over]} {
            lappend misses "$name ([join $over {, }])"
        }
        bucket::say [format "  %-10s %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f  %s" $name [dict get $terms mirror] \
            [dict get $vb $name feed vb_mv] $sensitivity [dict get $terms vb] [dict get $terms ring] \
            [dict get $judged rss] [expr {3 * [dict get $judged rss]}] $verdict]
    }
    bucket::say "  mirror: Monte Carlo of the chosen unit (Bias mirror unit sizing, The chosen unit)"
    bucket::say "  ring: $ring_samples pairs of rings at 1.2 uA each from one held VB"
    bucket::say "  3rss against ring_mismatch at most $mismatch_limit %"
    dict for {term found} [bucket::worst_terms $budgets {mirror vb ring}] {
        lassign $found corner value
        bucket::say [format "  worst %-6s %.4f %% at %s" $term $value $corner]
    }
    return $misses
}

# Run the study
proc bucket::main {arguments} {
    variable root
    variable parts
    variable summary
    variable agreement
    variable step_volts
    variable ring_samples
    variable supplies

    # Read the options
    set usage "usage: tclsh sizing/bucket_bias.tcl ?-jobs COUNT? ?-parts {supply sensitivity mismatch}?"
    set chosen $parts
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option eq "-jobs" && [llength $arguments] > 0} {
            set arguments [lassign $arguments jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                error "jobs \"$jobs\" is not a count of at least 1"
            }
            set ringstudy::workers $jobs
        } elseif {$option eq "-parts" && [llength $arguments] > 0} {
            set arguments [lassign $arguments chosen]
            if {![string is list $chosen] || [llength $chosen] == 0} {
                error "parts \"$chosen\" are not a list of $parts"
            }
            foreach part $chosen {
                if {$part ni $parts} {
                    error "part \"$part\" is not one of $parts"
                }
            }
            if {"mismatch" in $chosen && "sensitivity" ni $chosen} {
                error "part mismatch needs part sensitivity"
            }
        } else {
            error $usage
        }
    }
    set kit [ringstudy::kit ngspice]
    set started [clock seconds]
    set limits [file join $root signoff quantizer.limits.toml]
    set corners [ringstudy::read_corners $limits]
    set shift_limit [ringstudy::read_limit $limits vdd_shift max]
    set mismatch_limit [ringstudy::read_limit $limits ring_mismatch max]

    # Refuse stale netlists
    set sizes [file join $root design sizes.tcl]
    set netlists [dict create ring [file join $root build xschem cco_ring.spice] pair [file join $root build xschem cco_pair.spice]]
    ringstudy::check_fresh [dict get $netlists ring] [list $sizes [file join $root xschem cco_ring.sch]] \
        "make build/xschem/cco_ring.spice"
    ringstudy::check_fresh [dict get $netlists pair] [list $sizes [file join $root design mirror.tcl] \
        [file join $root xschem cco_pair.sch] [file join $root xschem cco_ring.sch] [file join $root xschem bias_mirror.sch]] \
        "make build/xschem/cco_pair.spice"
    set ring_ports [dict get [ringstudy::ring_ports [dict get $netlists ring] \
        [ringstudy::read_text [dict get $netlists ring]] $sizing::stages] ports]
    set cells [bucket::subcircuits [dict get $netlists pair]]
    set pair [dict create ports [dict get $cells cco_pair ports] diode [bucket::diode [dict get $netlists ring]] \
        mirror [dict create netlist [dict get $netlists pair] ports [dict get $cells bias_mirror ports]]]
    if {"supply" in $chosen} {
        dict set pair vb_nets [bucket::pair_nets [dict get $netlists pair]]
    }

    # Read the fixed figures
    set mirror [bucket::mirror_figures [file join $root doc mirror.rst] [dict keys $corners]]
    set avt [mirror::kit_avt $kit nfet]
    set folder [file join $root build bucket_bias]
    file delete -force $folder
    file mkdir $folder
    set summary [file join $folder summary.txt]
    bucket::say "# Generated by sizing/bucket_bias.tcl, parts [join $chosen {, }]"
    bucket::say "bucket_bias: [ringstudy::short [dict get $netlists ring]] and [ringstudy::short [dict get $netlists pair]],\
        [dict size $corners] corners, [ringstudy::short $folder]"
    bucket::say [format "bucket_bias: feed %.4g uA, diode of %d units and %.4g um2, kit A_VT of nfet_01v8_lvt %.4g mV um" \
        [expr {[ringstudy::feed_current] * 1e6}] [dict get $pair diode count] [dict get $pair diode area] [expr {$avt * 1e3}]]
    if {"supply" in $chosen} {
        bucket::say "bucket_bias: VB nets of the pair [dict get $pair vb_nets P] and [dict get $pair vb_nets N]"
    }

    # Run the pair, the fed ring and the VB Monte Carlo
    set folders [bucket::first_decks $folder $kit $corners $netlists $ring_ports $pair $chosen]
    puts "bucket_bias: [llength $folders] decks in the first round"
    ringstudy::run_decks $folders bucket_bias ringstudy::check_log %.1f

    # Judge the VB Monte Carlo first
    set nominal [dict create]
    set vb [dict create]
    set pair_runs [dict create]
    dict for {name corner} $corners {
        if {"sensitivity" in $chosen} {
            dict set nominal $name [dict get [bucket::read_timing [file join $folder nominal $name] ring] ring]
        }
        if {"mismatch" in $chosen} {
            dict set vb $name [bucket::collect_vb $folder $name]
        }
        if {"supply" in $chosen} {
            foreach supply $supplies {
                dict set pair_runs $name $supply [bucket::read_timing [file join $folder supply $name $supply] {p n}]
            }
        }
    }
    if {"mismatch" in $chosen} {
        set hand [bucket::hand_mv $avt [dict get $pair diode area]]
        set strays {}
        dict for {name corner} $corners {
            foreach kind {feed diode} {
                if {[catch {mirror::agree "VBP - VBN ($kind) at $name" [dict get $vb $name $kind vb_mv] $hand \
                        $agreement " mV"} message]} {
                    lappend strays $message
                }
            }
        }
        if {[llength $strays]} {
            dict for {name corner} $corners {
                bucket::say [format "bucket_bias: VBP - VBN at %s, %.4f mV with the mirror, %.4f mV with ideal feeds, hand %.4f mV" \
                    $name [dict get $vb $name feed vb_mv] [dict get $vb $name diode vb_mv] $hand]
            }
            error [join $strays "; "]
        }
    }

    # Run the ring at held VB and the ring pairs
    set misses {}
    set shift_over {}
    if {"sensitivity" in $chosen} {
        set folders [bucket::second_decks $folder $kit $corners $netlists $ring_ports $nominal $chosen]
        puts "bucket_bias: [llength $folders] decks in the second round"
        ringstudy::run_decks $folders bucket_bias ringstudy::check_log %.1f
    }
    if {"supply" in $chosen} {
        set shift_over [bucket::supply_tables $corners $pair_runs $shift_limit]
    }
    if {"sensitivity" in $chosen} {
        set held [dict create]
        set sensitivities [dict create]
        dict for {name corner} $corners {
            set points {}
            foreach label {low middle high} {
                set run [dict get [bucket::read_timing [file join $folder held $name $label] ring] ring]
                dict set held $name $label [dict get $run frequency]
                lappend points [list [dict get $run vb] [dict get $run frequency]]
            }
            dict set sensitivities $name [bucket::sensitivity $points]
        }
        bucket::sensitivity_table $corners $nominal $held $sensitivities
    }
    if {"mismatch" in $chosen} {
        set rings [dict create]
        dict for {name corner} $corners {
            set pairs {}
            for {set sample 1} {$sample <= $ring_samples} {incr sample} {
                set run [bucket::read_timing [file join $folder rings $name sample_$sample] {p n}]
                lappend pairs [list [dict get $run p frequency] [dict get $run n frequency]]
            }
            dict set rings $name [mirror::spread_pct $pairs]
        }
        set misses [bucket::mismatch_tables $corners $avt [dict get $pair diode] $vb $rings $sensitivities $mirror \
            $mismatch_limit]
    }

    # Close with the verdicts
    bucket::say ""
    foreach {what list} [list "vdd_shift is over its limit for" $shift_over "the mismatch budget is missed at" $misses] {
        if {[llength $list]} {
            bucket::say "bucket_bias: $what [join $list {; }]"
        }
    }
    bucket::say "bucket_bias: done after [expr {[clock seconds] - $started}] s"
}

# Run only as a script, so that the tests can source the procs
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bucket::main $::argv} message]} {
        puts stderr "bucket_bias: $message"
        if {[info exists bucket::summary]} {
            set channel [open $bucket::summary a]
            puts $channel "bucket_bias: $message"
            close $channel
        }
        exit 1
    }
}
