# Ring sizing tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases sizing]
source [file join $root sizing size_ring.tcl]
set netlist [file join $root build xschem cco_ring.spice]
set run_dir [file join $root build tests sizing]

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-3}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Give a record for the choice
proc record {name ff_hot ss_hot ring_volts} {
    return [dict create name $name deviations [dict create ff_hot $ff_hot ss_hot $ss_hot] \
        ring_volts $ring_volts vdd 1.1]
}

set constants [dict create area_farads_per_um2 2e-15 grow_um 0.15]

# Give candidate sizes with some values changed
set base {nmos_w 1.0 nmos_l 0.35 pmos_w 3.0 pmos_l 1.0 bucket 4.1 diode_w 0.84 diode_series 2 feed_units 3 load 2.5}
proc sizes {args} {
    return [dict merge $::base $args]
}

# Both laws against the hand figures
# 1.2e-6 / (1.05 * 15^2 * 0.6 * 100e-15) = 1.2e-6 / 1.4175e-11 = 84656.08 Hz
test sizing-1.1 {published law} -body {
    near [sizing::published_hz 1.2e-6 15 0.6 100e-15] 84656.08
} -result 1

# 1.2e-6 / (15 * 0.6 * 100e-15) = 1.2e-6 / 9e-13 = 1333333.3 Hz
test sizing-1.2 {charge law} -body {
    near [sizing::charge_hz 1.2e-6 15 0.6 100e-15] 1333333.3
} -result 1

# 1.2e-6 / (15 * 0.574 * 1.25e6) = 1.2e-6 / 1.07625e7 = 111.498 fF
test sizing-1.3 {charge law solved for the node load} -body {
    near [sizing::charge_farads 1.2e-6 15 0.574 1.25e6] 111.498e-15
} -result 1

# 1.2e-6 / (1.05 * 15^2 * 0.574 * 1.25e6) = 1.2e-6 / 1.69509375e8 = 7.07925 fF
test sizing-1.4 {published law solved for the node load} -body {
    near [sizing::published_farads 1.2e-6 15 0.574 1.25e6] 7.07925e-15
} -result 1

# The two laws differ by 1.05 * 15 = 15.75
test sizing-1.5 {ratio of the laws} -body {
    near [expr {[sizing::charge_hz 1.2e-6 15 0.6 1e-13] / [sizing::published_hz 1.2e-6 15 0.6 1e-13]}] 15.75 1e-9
} -result 1

test sizing-1.6 {garbled swing} -body {
    sizing::charge_hz 1.2e-6 15 0.6V 100e-15
} -returnCodes error -result {swing "0.6V" is not a number}

test sizing-1.7 {zero load} -body {
    sizing::charge_hz 1.2e-6 15 0.6 0
} -returnCodes error -result {load 0 is not positive}

test sizing-1.8 {zero frequency in the solved law} -body {
    sizing::published_farads 1.2e-6 15 0.6 0
} -returnCodes error -result {frequency 0 is not positive}

# 1.2e-6 / (15 * (20e-15 * 0.6 + 44e-15)) = 1.2e-6 / 8.4e-13 = 1428571.4 Hz
test sizing-1.11 {charge law with a bucket packet} -body {
    near [sizing::charge_hz 1.2e-6 15 0.6 20e-15 44e-15] 1428571.4
} -result 1

# (1.2e-6 / (15 * 1.25e6) - 44e-15) / 0.6 = (64e-15 - 44e-15) / 0.6 = 33.333 fF
test sizing-1.12 {law with a packet solved for the node load} -body {
    near [sizing::charge_farads 1.2e-6 15 0.6 1.25e6 44e-15] 33.3333e-15
} -result 1

test sizing-1.13 {packet larger than the charge a node may take} -body {
    sizing::charge_farads 1.2e-6 15 0.6 1.25e6 65e-15
} -returnCodes error -result {a packet of 65 fC leaves no load for 1.25e+06 Hz}

test sizing-1.14 {negative packet} -body {
    sizing::charge_hz 1.2e-6 15 0.6 20e-15 -1e-15
} -returnCodes error -result {packet -1e-15 is negative}

# Bucket charge table: 10 fC at 0.1 V, 30 fC at 0.2 V, 32 fC at 0.3 V
set table {0.0 0.0 0.1 10e-15 0.2 30e-15 0.3 32e-15}

test sizing-1.15 {packet between two sweep points} -body {
    list [near [sizing::packet $table 0.15] 20e-15 1e-9] [near [sizing::packet $table 0.3] 32e-15 1e-9]
} -result {1 1}

test sizing-1.16 {swing past the sweep} -body {
    sizing::packet $table 0.31
} -returnCodes error -result {swing 0.31 V lies outside the charge sweep}

test sizing-1.17 {table out of order} -body {
    sizing::packet {0.0 0.0 0.2 30e-15 0.1 10e-15} 0.15
} -returnCodes error -result {charge table is not in rising node order}

# 3.9 * 8.854187e-12 / 4.148e-9 = 8.3249e-3 F/m2, times 16.81e-12 m2 and 0.2 V = 27.988 fC
test sizing-1.18 {hand packet, Cox W L times the overdrive} -body {
    near [sizing::hand_packet {epsrox 3.9 toxe 4.148e-9 vb 0.644 vth 0.444} {width 4.1 length 4.1}] 27.988e-15 1e-4
} -result 1

# Freshness of an extracted netlist
test sizing-1.9 {netlist newer than its sources passes, older fails} -body {
    set fresh_folder [file join $run_dir fresh]
    file mkdir $fresh_folder
    set fresh_source [file join $fresh_folder layout.gds]
    set fresh_netlist [file join $fresh_folder extracted.spice]
    ringstudy::write_text $fresh_source x
    ringstudy::write_text $fresh_netlist x
    file mtime $fresh_source 1000000000
    file mtime $fresh_netlist 1000000100
    set newer [catch {ringstudy::check_fresh $fresh_netlist [list $fresh_source] "extract it"}]
    file mtime $fresh_source 1000000200
    set older [catch {ringstudy::check_fresh $fresh_netlist [list $fresh_source] "extract it"} message]
    list $newer $older [string match "*extracted.spice is older than*layout.gds; rebuild with extract it" $message]
} -result {0 1 1}

test sizing-1.10 {missing netlist fails} -body {
    ringstudy::check_fresh [file join $run_dir fresh none.spice] {} "extract it"
} -returnCodes error -match glob -result {no *none.spice; make it with extract it}

# The kit's MIM
# 2e-15 * (6.5 + 0.15)^2 = 2e-15 * 44.2225 = 88.445 fF
test sizing-2.1 {MIM capacitance} -body {
    near [sizing::mim_farads $constants 6.5 6.5] 88.445e-15 1e-9
} -result 1

# 20 fF / 2 fF / (2.0 + 0.15) - 0.15 = 4.651 - 0.15 = 4.501, on the grid 4.50
test sizing-2.2 {MIM width for a load at the trim length, on the grid} -body {
    sizing::mim_width $constants 20e-15
} -result 4.50

# 8 fF / 2 fF / 2.15 - 0.15 = 1.71 um
test sizing-2.3 {MIM width under 2 um} -body {
    sizing::mim_width $constants 8e-15
} -returnCodes error -match glob -result {MIM of 8 fF needs a width of 1.710 um, under 2.00 um}

test sizing-2.4 {kit constants from the model files} -body {
    set read [sizing::mim_constants [file join $env(PDK_ROOT) sky130A]]
    list [near [dict get $read area_farads_per_um2] 2e-15 1e-9] [near [dict get $read grow_um] 0.15 1e-9]
} -result {1 1}

# Node capacitance of two devices in a loop
# TAP0 holds 3 fF of gate, 2 fF of drain and 1 fF of junction, TAP1 5, 1 and 0.5 fF, a mean of 6.25 fF
proc loop_of_two {} {
    set devices [list \
        [dict create name xmn0 drain TAP1 gate TAP0 model nfet] \
        [dict create name xmn1 drain TAP0 gate TAP1 model nfet]]
    set caps [dict create \
        {@m.x1.xmn0.mnfet[cgg]} 3e-15 {@m.x1.xmn0.mnfet[cdd]} 1e-15 {@m.x1.xmn0.mnfet[capbd]} 0.5e-15 \
        {@m.x1.xmn1.mnfet[cgg]} 5e-15 {@m.x1.xmn1.mnfet[cdd]} 2e-15 {@m.x1.xmn1.mnfet[capbd]} 1e-15]
    return [list [dict create taps {TAP0 TAP1} devices $devices] $caps]
}

test sizing-2.5 {device capacitance of a node} -body {
    lassign [loop_of_two] ring caps
    near [sizing::device_farads $ring $caps] 6.25e-15 1e-9
} -result 1

test sizing-2.6 {missing device capacitance} -body {
    lassign [loop_of_two] ring caps
    sizing::device_farads $ring [dict remove $caps {@m.x1.xmn1.mnfet[capbd]}]
} -returnCodes error -result {no operating point value @m.x1.xmn1.mnfet[capbd]}

# Mirror headroom at 1.1 V, at least 0.3 V
test sizing-3.1 {ring just under the limit passes} -body {
    near [sizing::check_headroom 0.799 1.1 0.3] 0.301 1e-9
} -result 1

test sizing-3.2 {ring just over the limit fails} -body {
    sizing::check_headroom 0.801 1.1 0.3
} -returnCodes error -result {mirror headroom 0.299 V (VDD 1.1 V less ring supply 0.801 V) is under 0.3 V}

test sizing-3.3 {ring at the limit passes} -body {
    near [sizing::check_headroom 0.8 1.1 0.3] 0.3 1e-9
} -result 1

test sizing-3.4 {garbled ring supply} -body {
    sizing::check_headroom 0.8.1 1.1 0.3
} -returnCodes error -result {ring supply "0.8.1" is not a number}

test sizing-3.5 {missing ring supply} -body {
    sizing::check_headroom {} 1.1 0.3
} -returnCodes error -result {ring supply "" is not a number}

# Worst corner and choice, both orders
test sizing-4.1 {worst corner first} -body {
    ringstudy::worst {ff_hot 2.9 ss_hot 2.5} deviation
} -result {ff_hot 2.9}

test sizing-4.2 {worst corner second} -body {
    ringstudy::worst {ff_hot 2.5 ss_hot 2.9} deviation
} -result {ss_hot 2.9}

test sizing-4.3 {no corner} -body {
    ringstudy::worst {} deviation
} -returnCodes error -result {no corner to judge}

test sizing-4.4 {garbled deviation} -body {
    ringstudy::worst {ff_hot 2.5 ss_hot nan} deviation
} -returnCodes error -result {deviation at ss_hot "nan" is not a number}

test sizing-4.5 {flatter candidate second} -body {
    sizing::choose [list [record bent 2.9 2.4 0.7] [record flat 2.6 2.8 0.7]] 0.3
} -result flat

test sizing-4.6 {flatter candidate first} -body {
    sizing::choose [list [record flat 2.6 2.8 0.7] [record bent 2.9 2.4 0.7]] 0.3
} -result flat

test sizing-4.7 {flatter candidate short of headroom, either order} -body {
    list [sizing::choose [list [record flat 2.6 2.5 0.801] [record bent 2.9 2.4 0.799]] 0.3] \
        [sizing::choose [list [record bent 2.9 2.4 0.799] [record flat 2.6 2.5 0.801]] 0.3]
} -result {bent bent}

test sizing-4.8 {refused candidate is not chosen} -body {
    set refused [record flat 2.0 2.0 0.7]
    dict set refused refusal "can't reach 1.25e+06 Hz"
    sizing::choose [list $refused [record bent 2.9 2.4 0.7]] 0.3
} -result bent

test sizing-4.9 {no candidate qualifies} -body {
    sizing::choose [list [record flat 2.6 2.5 0.801] [record bent 2.9 2.4 0.85]] 0.3
} -returnCodes error -match glob -result {no candidate ring qualifies (flat: mirror headroom 0.299 V*; bent: mirror headroom 0.25 V*)}

# Simulation output
test sizing-5.1 {results as ngspice prints them} -body {
    set values [ringstudy::read_results [file join $cases results_good.txt] {frequency swing ring_mean ring_peak}]
    list [dict get $values frequency] [dict get $values swing]
} -result {1.2492431148e+06 5.8813668700e-01}

test sizing-5.2 {garbled value} -body {
    ringstudy::read_results [file join $cases results_garbled.txt] {frequency swing}
} -returnCodes error -match glob -result {*results_garbled.txt:1: frequency "1.24924#31148e+06" is not a number}

test sizing-5.3 {missing value} -body {
    ringstudy::read_results [file join $cases results_missing.txt] {frequency swing}
} -returnCodes error -match glob -result {*results_missing.txt: no value of swing}

test sizing-5.4 {error line among the values} -body {
    ringstudy::read_results [file join $cases results_error_line.txt] {frequency swing}
} -returnCodes error -match glob -result {*results_error_line.txt:2: garbled line "Error: no such vector swing"}

test sizing-5.5 {value given twice} -body {
    ringstudy::read_results [file join $cases results_twice.txt] {frequency swing}
} -returnCodes error -match glob -result {*results_twice.txt:3: swing given twice}

test sizing-5.6 {empty results} -setup {
    set empty [makeFile "" sizing_empty.txt]
} -body {
    ringstudy::read_results $empty {frequency}
} -cleanup {
    removeFile sizing_empty.txt
} -returnCodes error -match glob -result {*sizing_empty.txt: no value of frequency}

test sizing-5.7 {no results file} -body {
    ringstudy::read_results [file join $cases no_such_file.txt] {frequency}
} -returnCodes error -match glob -result {can't read *no_such_file.txt*}

test sizing-5.8 {log with an error} -body {
    ringstudy::check_log [file join $cases log_error.txt]
} -returnCodes error -match glob -result {*log_error.txt:5: Error: measure  t_first  when(WHEN) : out of interval}

test sizing-5.9 {clean log} -body {
    ringstudy::check_log [file join $cases log_clean.txt]
} -result {}

test sizing-5.10 {netlist of another cell} -body {
    sizing::read_netlist [file join $cases netlist_other_cell.txt]
} -returnCodes error -match glob -result {*holds no subcircuit cco_ring}

test sizing-5.11 {corners from the specification} -body {
    set corners [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]]
    list [lsort [dict keys $corners]] [dict get $corners ss_cold process] [dict get $corners ss_cold vdd] \
        [dict get $corners ss_cold temp] [dict get $corners ss_cold cap] [dict get $corners tt cap]
} -result {{ff_cold ff_hot ss_cold ss_hot tt} ss 1.1 -40 high nom}

test sizing-5.12 {garbled corner line} -setup {
    set limits [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n" sizing_limits.toml]
} -body {
    ringstudy::read_corners $limits
} -cleanup {
    removeFile sizing_limits.toml
} -returnCodes error -match glob -result {*sizing_limits.toml:3: can't read the corner line "process tt"}

test sizing-5.13 {buckets and diode told apart from the stage devices} -body {
    set ring [sizing::read_netlist [file join $cases netlist_good.txt]]
    list [llength [dict get $ring devices]] [llength [dict get $ring buckets]] [llength [dict get $ring diodes]] \
        [lsearch -inline [dict get $ring ports] VB]
} -result {30 15 2 VB}

test sizing-5.14 {tap without a bucket fails} -body {
    sizing::read_netlist [file join $cases netlist_bucket_missing.txt]
} -returnCodes error -match glob -result {*buckets on 14 nodes, not one on each of the 15 taps}

test sizing-5.15 {ring without a VB diode fails} -body {
    sizing::read_netlist [file join $cases netlist_no_diode.txt]
} -returnCodes error -match glob -result {*no VB diode}

# The good sweep gives 200 fF up to 0.2 V and 10 fF throughout, so 45 fC at 0.5 V
test sizing-5.16 {charge sweep read back} -body {
    set charge [sizing::read_charge [file join $cases charge_good] model.txt]
    lassign [sizing::bucket_farads [dict get $charge table] 0.5] low high
    list [near [sizing::packet [dict get $charge table] 0.5] 45e-15 1e-6] [near $low 210e-15 1e-6] \
        [near $high 10e-15 1e-6] [dict get $charge vb] [dict get $charge toxe] [dict get $charge epsrox]
} -result {1 1 1 6.4400000000e-01 4.148e-09 3.9}

test sizing-5.17 {garbled charge value} -body {
    sizing::read_charge [file join $cases charge_garbled] model.txt
} -returnCodes error -match glob -result {*charge.txt:10: q_10 "-4.5e-14x" is not a number}

test sizing-5.18 {charge sweep without the oxide thickness} -body {
    sizing::read_charge [file join $cases charge_no_toxe] model.txt
} -returnCodes error -match glob -result {*model.txt: no model value toxe}

test sizing-5.19 {ring port VB without a feed} -body {
    ringstudy::ring_lines 1.2 1.2e-6 {RING VSS RST VB TAP0} "the test"
} -returnCodes error -result {ring port VB needs a feed current from the test}

# Sizes file
test sizing-6.1 {first line says who wrote it} -body {
    lindex [split [sizing::sizes_text [sizes]] \n] 0
} -result {# Generated by sizing/size_ring.tcl, do not edit by hand}

test sizing-6.2 {sizes read back} -body {
    set reader [interp create]
    $reader eval [sizing::sizes_text [sizes]]
    set values [$reader eval {list $ring_stages $ring_nmos_w $ring_nmos_l $ring_nmos_fingers $ring_pmos_w \
        $ring_pmos_l $ring_pmos_fingers $ring_reset_w $ring_reset_l $ring_bucket_w $ring_bucket_l \
        $ring_bucket_fingers(0) $ring_bucket_fingers(14) $ring_load_l $ring_load_w(0) $ring_load_w(14) [array size ring_load_w] \
        $ring_diode_w $ring_diode_l $ring_diode_series $ring_feed_units}]
    interp delete $reader
    set values
} -result {15 1.0 0.35 1 3.0 1.0 1 0.42 0.35 4.1 4.1 1 1 2.0 2.5 2.5 15 0.84 20.0 2 3}

test sizing-6.3 {width under 0.42 um} -body {
    sizing::sizes_text [sizes nmos_w 0.41]
} -returnCodes error -result {nmos_w 0.41 um is under 0.42 um}

test sizing-6.4 {length under 0.35 um} -body {
    sizing::sizes_text [sizes pmos_l 0.34]
} -returnCodes error -result {pmos_l 0.34 um is under 0.35 um}

test sizing-6.5 {MIM under 2 um} -body {
    sizing::sizes_text [sizes load 1.99]
} -returnCodes error -result {load width 1.99 um is under 2.0 um}

test sizing-6.6 {MIM off its grid} -body {
    sizing::sizes_text [sizes load 2.505]
} -returnCodes error -result {load width 2.505 um is off the 0.01 um grid}

test sizing-6.7 {device off the layout grid} -body {
    sizing::sizes_text [sizes nmos_w 1.002]
} -returnCodes error -result {nmos_w 1.002 um is off the 0.005 um grid}

test sizing-6.8 {bucket just under the kit's width and just over its length} -body {
    list [catch {sizing::sizes_text [sizes bucket 0.415]} message] $message \
        [catch {sizing::sizes_text [sizes bucket 20.005]} message] $message
} -result {1 {bucket 0.415 um is under 0.42 um} 1 {bucket 20.005 um is over 20.0 um}}

test sizing-6.9 {diode series and feed units must be counts} -body {
    list [catch {sizing::sizes_text [sizes diode_series 0]} message] $message \
        [catch {sizing::sizes_text [sizes feed_units three]} message] $message
} -result {1 {diode_series "0" is not a count of at least 1} 1 {feed_units "three" is not a count of at least 1}}

test sizing-6.10 {feed current is a share of the reference} -body {
    list [near [sizing::feed_current [sizes feed_units 3]] 0.1e-6 1e-9] [near [sizing::feed_current [sizes feed_units 2]] 0.15e-6 1e-9]
} -result {1 1}

# Simulate the schematic netlist at tt, and sweep one bucket's charge
test sizing-7.1 {ring netlist runs in ngspice} -setup {
    file delete -force [file join $run_dir tt] [file join $run_dir charge]
} -body {
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the path"
    }
    puts "sizing.test: making $netlist"
    exec env -u SUGAR_SIZES make -s -C $root build/xschem/cco_ring.spice 2>@1
    set ::ring [sizing::read_netlist $netlist]
    set sizing::sampler_farads [sizing::read_sampler_load]
    set feed [ringstudy::feed_current]
    set kit [file join $env(PDK_ROOT) sky130A]
    set corners [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]]
    set folder [file join $run_dir tt]
    file mkdir $folder
    ringstudy::write_text [file join $folder deck.spice] [sizing::point_deck "sizing test at tt" \
        $kit [dict get $corners tt] $::ring $netlist 1.2e-6 $feed 1]
    set charge_folder [file join $run_dir charge]
    file mkdir $charge_folder
    ringstudy::write_text [file join $charge_folder deck.spice] [sizing::charge_deck "bucket charge test at tt" \
        $kit [dict get $corners tt] $::ring $feed]
    puts "sizing.test: running ngspice in $folder and $charge_folder"
    ringstudy::run_decks [list $folder $charge_folder] sizing ringstudy::check_log
    set ::point [sizing::read_point $folder]
    set ::caps [ringstudy::read_results [file join $folder caps.txt] {}]
    set ::charge [sizing::read_charge $charge_folder]
    set reader [interp create]
    $reader eval [ringstudy::read_text [file join $root design sizes.tcl]]
    set series [$reader eval {set ring_diode_series}]
    interp delete $reader
    list [llength [dict get $::ring devices]] [llength [dict get $::ring buckets]] [llength [dict get $::ring loads]] \
        [expr {[llength [dict get $::ring diodes]] == $series}]
} -result {31 15 15 1}

# Take Vsw from the run, Qb from the charge sweep at Vsw, and CL from the kit's MIM formula, the
# sampler load and the kit's operating-point device capacitances of the stopped ring, so that
# nothing comes from the measured frequency. The test carries no extracted wiring.
proc predicted {{bucket packet}} {
    set kit_constants [sizing::mim_constants [file join $::env(PDK_ROOT) sky130A]]
    set swing [dict get $::point swing]
    set load [expr {[sizing::load_farads $kit_constants $::ring] + [sizing::device_farads $::ring $::caps] + \
        $sizing::sampler_farads}]
    set table [dict get $::charge table]
    lassign [sizing::bucket_farads $table $swing] low high
    switch -- $bucket {
        packet {set hertz [sizing::charge_hz 1.2e-6 15 $swing $load [sizing::packet $table $swing]]}
        low {set hertz [sizing::charge_hz 1.2e-6 15 $swing [expr {$load + $low}]]}
        high {set hertz [sizing::charge_hz 1.2e-6 15 $swing [expr {$load + $high}]]}
    }
    puts [format "sizing.test: %.5g Hz simulated, %.5g Hz from the law with the bucket as %s, swing %.4g V, node %.4g fF, packet %.4g fC" \
        [dict get $::point frequency] $hertz $bucket $swing [expr {$load * 1e15}] \
        [expr {[sizing::packet $table $swing] * 1e15}]]
    return $hertz
}

test sizing-7.2 {charge law with the bucket packet within 10% of the simulation} -body {
    expr {abs([predicted] / [dict get $::point frequency] - 1) <= 0.10}
} -result 1

test sizing-7.3 {the test tells a factor of 2, the published law and a bucket counted as a capacitor} -body {
    set simulated [dict get $::point frequency]
    set hertz [predicted]
    set published [expr {$hertz / 15.75}]
    lmap guess [list [expr {2 * $hertz}] [expr {$hertz / 2}] $published [predicted low] [predicted high]] {
        expr {abs($guess / $simulated - 1) <= 0.10}
    }
} -result {0 0 0 0 0}

test sizing-7.4 {candidate sizes reach the netlist} -body {
    set folder [file join $run_dir candidate]
    puts "sizing.test: netlisting a candidate in $folder"
    set ring [sizing::prepare $folder [sizes nmos_w 1.5 pmos_w 3.5 bucket 3.8 diode_w 1.68 load 2.7]]
    set text [ringstudy::read_text [file join $folder cco_ring.spice]]
    list [lsort -unique [lmap device [dict get $ring devices] {
            if {[dict get $device gate] ne "TAP7"} continue
            list [dict get $device width] [dict get $device length]
        }]] \
        [lsort -unique [lmap bucket [dict get $ring buckets] {list [dict get $bucket width] [dict get $bucket length]}]] \
        [lsort -unique [lmap diode [dict get $ring diodes] {list [dict get $diode width] [dict get $diode length]}]] \
        [llength [dict get $ring diodes]] \
        [lsort -unique [lmap load [dict get $ring loads] {list [dict get $load width] [dict get $load length]}]]
} -result {{{1.5 0.35} {3.5 1.0}} {{3.8 3.8}} {{1.68 20.0}} 2 {{2.7 2.0}}}

# Extracted wiring
# TAP0 carries 10 fF + 2 fF, TAP1 2 fF + 8.5 fF and TAP2 0.5 fF + 10.5 fF.
test sizing-8.1 {wiring sums every capacitor on a tap} -body {
    set wiring [sizing::read_wiring [file join $cases wiring_good.spice] {TAP0 TAP1 TAP2}]
    lmap tap {TAP0 TAP1 TAP2} {near [dict get $wiring $tap] [dict get {TAP0 12e-15 TAP1 10.5e-15 TAP2 11e-15} $tap] 1e-9}
} -result {1 1 1}

test sizing-8.2 {garbled capacitor fails} -body {
    sizing::read_wiring [file join $cases wiring_garbled.spice] {TAP0 TAP1 TAP2}
} -returnCodes error -match glob -result {*garbled capacitor line "C1 TAP1 VSS ten"}

test sizing-8.3 {tap without wiring fails} -body {
    sizing::read_wiring [file join $cases wiring_missing_tap.spice] {TAP0 TAP1 TAP2}
} -returnCodes error -match glob -result {*no wiring capacitance on TAP2}

test sizing-8.4 {missing netlist fails} -body {
    sizing::read_wiring [file join $cases no_such_netlist.spice] {TAP0}
} -returnCodes error -match glob -result {*no_such_netlist.spice*}

# With 2 fF/um2 and sides grown by 0.15 um, one um of width on a 2 um long trim is 2 * 2.15 = 4.3 fF.
# TAP0 carries 4.3 fF above the least-wired tap and TAP5 2.15 fF, so they narrow by 1 um and 0.5 um.
test sizing-8.5 {trims narrow the more heavily wired nodes, in either place} -body {
    set results {}
    foreach heavy {0 14} other {5 9} {
        set sizing::wiring {}
        for {set stage 0} {$stage < 15} {incr stage} {
            dict set sizing::wiring TAP$stage 11e-15
        }
        dict set sizing::wiring TAP$heavy 15.3e-15
        dict set sizing::wiring TAP$other 13.15e-15
        set trims [sizing::load_trims $constants]
        lappend results [lindex $trims $heavy] [lindex $trims $other] [lindex $trims 3]
    }
    set sizing::wiring {}
    set results
} -result {1.00 0.50 0.00 1.00 0.50 0.00}

test sizing-8.6 {trimmed widths reach the sizes file} -body {
    set text [sizing::sizes_text [sizes load 3.0 trims [concat 1.00 [lrepeat 14 0.00]]]]
    list [regexp -line {^set ring_load_w\(0\) 2.0$} $text] [regexp -line {^set ring_load_w\(1\) 3.0$} $text] \
        [regexp -line {^set ring_load_l 2.0$} $text]
} -result {1 1 1}

test sizing-8.7 {trim that leaves a load under the kit's smallest fails} -body {
    sizing::sizes_text [sizes load 2.5 trims [concat 0.51 [lrepeat 14 0.00]]]
} -returnCodes error -match glob -result {*load width 1.99 um of node 0 is under 2.0 um}

test sizing-8.8 {without wiring the loads stay equal and carry no trim} -body {
    set sizing::wiring {}
    list [sizing::load_trims $constants] [sizing::wiring_farads]
} -result {{} 0.0}

tcltest::cleanupTests
