# Decoder bench tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases decoder]
set script [file join $root measure decoder.tcl]
source $script
source [file join $root design tap_edges.tcl]

# Run the post script on a case folder and give its exit status and output
proc post {name} {
    global cases script
    set status [catch {exec tclsh $script [file join $cases $name] 2>@1} output]
    return [list $status $output]
}

# Pick the figure lines of an output
proc figures {output} {
    return [regexp -all -inline -line {^\w+ = \S+$} $output]
}

# Give the deck parameters of a corner of the extracted ring
proc corner {name} {
    return [decoder::deck_values [dict get $::tap_edges $name]]
}

# Schedule

test decoder-1.1 {the run steps CCO_N through all 30 states, each phase difference through five} -body {
    set phases {}
    for {set index 0} {$index < [decoder::sample_count]} {incr index} {
        lappend phases [decoder::phase n $index]
    }
    list [llength [lsort -integer -unique $phases]] $decoder::clocks_per_difference
} -result {30 5}

test decoder-1.2 {the expected TH holds as many ones as the phase difference at every sample} -body {
    set wrong {}
    for {set index 0} {$index < [decoder::sample_count]} {incr index} {
        set ones [tcl::mathop::+ {*}[dict get [decoder::expected $index] th]]
        if {$ones != abs([decoder::difference $index])} {
            lappend wrong $index
        }
    }
    list [decoder::sample_count] $wrong
} -result {35 {}}

test decoder-1.3 {both lead orders and half a period are visited} -body {
    lsort -unique [lmap difference $decoder::differences {decoder::lead $difference}]
} -result {half n p}

test decoder-1.4 {tap k+1 is tap k inverted one stage later, across the wrap too} -body {
    set wrong {}
    for {set phase 0} {$phase < 30} {incr phase} {
        set now [decoder::levels $phase]
        set later [decoder::levels [expr {$phase + 1}]]
        for {set tap 0} {$tap < 15} {incr tap} {
            if {[lindex $later [expr {($tap + 1) % 15}]] != 1 - [lindex $now $tap]} {
                lappend wrong "$phase/$tap"
            }
        }
    }
    set wrong
} -result {}

test decoder-1.5 {one tap at mid-edge at every whole phase} -body {
    lsort -unique [lmap phase [lrange [lsearch -all [lrepeat 30 x] x] 0 end] {
        llength [lsearch -all [decoder::levels $phase] 0.5]
    }]
} -result 1

test decoder-1.6 {reads fall on the grid of one clock period, one stage delay before the next clock} -body {
    list [decoder::read_row 0] [decoder::read_row 34] [decoder::stop_time] [decoder::energy_window]
} -result {2 36 468.5 {26 468 34}}

test decoder-1.7 {CCO_P steps the phase difference forward within one clock} -body {
    decoder::increments
} -result {6 7 1 1 7 6}

test decoder-1.8 {a step of seven stages fits in a clock, one of eight does not} -setup {
    set kept $decoder::differences
} -body {
    set decoder::differences {1 8}
    set fits [decoder::increments]
    set decoder::differences {1 9}
    list $fits [catch {decoder::increments} message] $message
} -cleanup {
    set decoder::differences $kept
} -result {7 1 {phase difference 1 to 9 needs 8 extra stages, and one clock holds 1 to 7}}

test decoder-1.9 {a phase difference back to the same value fails} -setup {
    set kept $decoder::differences
} -body {
    set decoder::differences {7 -23}
    decoder::increments
} -cleanup {
    set decoder::differences $kept
} -returnCodes error -result {phase difference 7 to -23 needs 0 extra stages, and one clock holds 1 to 7}

# Tap waveforms

test decoder-2.1 {the tap waveforms of every corner keep the margin at every sample} -body {
    dict map {name figures} $tap_edges {
        format %.3f [decoder::check_waveforms [decoder::deck_values $figures]]
    }
} -result {tt 0.316 ss_cold 0.101 ss_hot 0.366 ff_cold 0.263 ff_hot 0.218}

test decoder-2.2 {a margin just past the least share of tt fails, and one just under it holds} -setup {
    set saved $decoder::margin
} -body {
    set values [corner tt]
    set least [decoder::check_waveforms $values]
    set decoder::margin [expr {$least - 0.001}]
    set under [format %.4f [decoder::check_waveforms $values]]
    set decoder::margin [expr {$least + 0.001}]
    list $under [catch {decoder::check_waveforms $values} message] $message
} -cleanup {
    set decoder::margin $saved
} -match glob -result {0.3161 1 {ring * sample *: taps * differ by 0.316 of the swing the expected way, under 0.32}}

test decoder-2.3 {a rise that would start before time zero fails} -body {
    set values [corner tt]
    dict set values tap_rise [expr {4.1 * [dict get $values stage_delay]}]
    decoder::check_waveforms $values
} -returnCodes error -match glob -result {ring * tap *: PWL time * s does not follow 0 s}

test decoder-2.4 {deck parameters take the full swing from the 10-90 % edge times} -body {
    set values [decoder::deck_values {stage_delay 2e-08 low -0.01 high 0.61 rise 2.4e-08 fall 1.6e-08}]
    lmap key {stage_delay tap_rise tap_fall tap_low tap_high} {format %.4g [dict get $values $key]}
} -result {2e-08 3e-08 2e-08 -0.01 0.61}

test decoder-2.5 {a missing or garbled edge figure fails} -body {
    list [catch {decoder::deck_values {stage_delay 2e-08 low 0 high 0.6 rise 2.4e-08}} one] $one \
        [catch {decoder::deck_values {stage_delay 2e-08 low 0 high 0.6x rise 2.4e-08 fall 1e-8}} two] $two \
        [catch {decoder::deck_values {stage_delay 2e-08 low 0.6 high 0 rise 2.4e-08 fall 1e-8}} three] $three
} -result {1 {no fall} 1 {high "0.6x" is not a number} 1 {high level 0 V is not above the low level 0.6 V}}

test decoder-2.6 {CCO_N repeats one period from its first edge} -body {
    decoder::pwl n 3
} -result {PWL(0 {tap_low} {2*stage_delay-tap_rise/2} {tap_low} {2*stage_delay+tap_rise/2} {tap_high} {17*stage_delay-tap_fall/2} {tap_high} {17*stage_delay+tap_fall/2} {tap_low} {32*stage_delay-tap_rise/2} {tap_low}) r={2*stage_delay-tap_rise/2}}

# Post script on cases

test decoder-3.1 {clean run} -body {
    lassign [post clean] status output
    list $status [figures $output]
} -result {0 {{decoder_errors = 0} {slice_energy_fj = 122.941}}}

test decoder-3.2 {stuck N sampler} -body {
    lassign [post stuck_bit] status output
    list $status [figures $output] [regexp -inline -line {^decoder: QN5 .*$} $output] \
        [regexp -all -line {^decoder: Q\S+ wrong} $output]
} -result {0 {{decoder_errors = 18} {slice_energy_fj = 122.941}} {{decoder: QN5 wrong in 18 samples}} 1}

test decoder-3.3 {two errors while CCO_P leads and five while CCO_N leads} -body {
    lassign [post errors_p_fewer] status output
    list $status [figures $output] [regexp -inline -line {^decoder: \d+ wrong TH bits while .*$} $output]
} -result {0 {{decoder_errors = 7} {slice_energy_fj = 122.941}} {{decoder: 2 wrong TH bits while CCO_P leads, 5 while CCO_N leads, 0 half a period apart}}}

test decoder-3.4 {five errors while CCO_P leads and two while CCO_N leads} -body {
    lassign [post errors_n_fewer] status output
    list $status [figures $output] [regexp -inline -line {^decoder: \d+ wrong TH bits while .*$} $output]
} -result {0 {{decoder_errors = 7} {slice_energy_fj = 122.941}} {{decoder: 5 wrong TH bits while CCO_P leads, 2 while CCO_N leads, 0 half a period apart}}}

test decoder-3.5 {missing bits file} -body {
    lassign [post missing_file] status output
    list $status [figures $output] [string match {*can't read *missing_file/decoder_bits.txt*} $output]
} -result {1 {} 1}

test decoder-3.6 {garbled line} -body {
    lassign [post garbled_line] status output
    list $status [figures $output] [regexp -inline {decoder_bits.txt:\d+: garbled line} $output]
} -result {1 {} {{decoder_bits.txt:15: garbled line}}}

test decoder-3.7 {file that ends before the last samples} -body {
    lassign [post short_file] status output
    list $status [figures $output] [regexp -inline {no row for sample \d+ \(row \d+\), the file ends at row \d+} $output]
} -result {1 {} {{no row for sample 30 (row 32), the file ends at row 31}}}

test decoder-3.8 {undecided bit} -body {
    lassign [post undecided_bit] status output
    list $status [figures $output] [regexp -inline {sample 10 \(row 12\): TH7 at 0.6 V is undecided} $output]
} -result {1 {} {{sample 10 (row 12): TH7 at 0.6 V is undecided}}}

test decoder-3.9 {bits just inside and just past 10 % and 90 % of VDD} -body {
    set low [lrepeat 45 0]
    list [lrange [decoder::row_bits [lreplace $low 0 1 0.119 1.081] 1.2 here] 0 1] \
        [catch {decoder::row_bits [lreplace $low 3 3 0.121] 1.2 here} one] $one \
        [catch {decoder::row_bits [lreplace $low 40 40 1.079] 1.2 here} two] $two
} -result {{0 1} 1 {here: TH3 at 0.121 V is undecided, between 10 % and 90 % of VDD 1.2 V} 1 {here: QN10 at 1.079 V is undecided, between 10 % and 90 % of VDD 1.2 V}}

test decoder-3.10 {run values missing, twice, garbled or not whole} -body {
    set results {}
    foreach {name text} {
        missing "supply = 1.2\nstage_delay = 2.6e-08\nclocks = 209\n"
        twice "supply = 1.2\nstage_delay = 2.6e-08\nclocks = 209\nvdd_charge = 1e-10\nclocks = 209\n"
        garbled "supply = 1.2\nstage_delay = 2.6e-08\nclocks = 209\nvdd_charge = 1e-10C\n"
        fraction "supply = 1.2\nstage_delay = 2.6e-08\nclocks = 209.5\nvdd_charge = 1e-10\n"
        negative "supply = 1.2\nstage_delay = 2.6e-08\nclocks = 209\nvdd_charge = -1e-10\n"
    } {
        set path [makeFile $text run_$name.txt]
        catch {decoder::read_run $path} message
        lappend results [regsub {^.*/} $message {}]
    }
    set results
} -result {{run_missing.txt: no value of vdd_charge} {run_twice.txt:5: clocks given twice} {run_garbled.txt:4: garbled line "vdd_charge = 1e-10C"} {run_fraction.txt: clocks 209.5 is not a whole number of clocks} {run_negative.txt: vdd_charge -1e-10 is not positive}}

test decoder-3.11 {run values behind a plot name} -body {
    set path [makeFile "const.supply = 1.2\ntran1.stage_delay = 2.6e-08\nclocks = 2.09e+02\nvdd_charge = 1e-10\n" run_plot.txt]
    decoder::read_run $path
} -result {supply 1.2 stage_delay 2.6e-08 clocks 209 vdd_charge 1e-10}

test decoder-3.12 {no run folder and no SIGNOFF_DIR} -setup {
    set kept [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    decoder::folder {}
} -cleanup {
    array set env $kept
} -returnCodes error -result {no run folder given and SIGNOFF_DIR is not set}

test decoder-3.13 {bits file with other columns} -body {
    set path [makeFile " time v(th0) v(th1)\n 0 0 0\n" bits_columns.txt]
    decoder::read_bits $path 2.6e-08
} -returnCodes error -match glob -result {*bits_columns.txt:1: header "time v(th0) v(th1)..." is not the columns time v(th0) v(th1) ... v(qn14)}

# Bench schematic

test decoder-4.1 {committed bench is what its generator writes from today's design files and symbols} -body {
    set fresh [file join [tcltest::temporaryDirectory] decoder.sch]
    exec tclsh [file join $root xschem bench decoder_schematic.tcl] $fresh
    expr {[decoder::read_text $fresh] eq [decoder::read_text [file join $root xschem bench decoder.sch]]}
} -cleanup {
    file delete -force $fresh
} -result 1

cleanupTests
