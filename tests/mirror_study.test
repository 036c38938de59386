# Mirror sizing tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases mirror]
source [file join $root sizing size_mirror.tcl]
set run_dir [file join $root build tests mirror]

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Copy a case file into a run folder as its results
proc case_folder {name} {
    set folder [file join $::run_dir $name]
    file mkdir $folder
    file copy -force [file join $::cases $name.txt] [file join $folder results.txt]
    return $folder
}

# Give a record for the choice
proc record {name area tt ss_cold ring_volts} {
    return [dict create name $name area $area spreads [dict create tt $tt ss_cold $ss_cold] \
        ring_volts $ring_volts vdd 1.1]
}

# Hand figure
# 100 sqrt(2) x 0.01 V um x 5 /V / sqrt(4 x 4 x 2 um x 8 um) = 100 x 1.4142136 x 0.05 / 16 = 0.44194174 %
test mirror-1.1 {hand figure at one point} -body {
    near [mirror::hand_pct 0.01 5 2 8] 0.44194174
} -result 1

# Four times the area halves it
test mirror-1.2 {hand figure falls as the square root of the area} -body {
    near [expr {[mirror::hand_pct 0.01 5 2 8] / [mirror::hand_pct 0.01 5 4 16]}] 2.0 1e-12
} -result 1

test mirror-1.3 {garbled gm/I} -body {
    mirror::hand_pct 0.01 5/V 2 8
} -returnCodes error -result {gm/I "5/V" is not a number}

test mirror-1.4 {zero length} -body {
    mirror::hand_pct 0.01 5 2 0
} -returnCodes error -result {L 0 is not positive}

test mirror-1.5 {kit A_VT of pfet_01v8_lvt} -body {
    set kit [ringstudy::kit {}]
    near [mirror::kit_avt $kit] 10.89e-3 1e-9
} -result 1

test mirror-1.6 {kit without the mismatch form fails} -setup {
    set fake [file join $run_dir fake_kit]
    file delete -force $fake
    file mkdir [file join $fake libs.tech combined continuous]
    ringstudy::write_text [file join $fake libs.tech combined continuous models_fet.spice] \
        ".subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1\n+ delvto = 0\n.ends sky130_fd_pr__pfet_01v8_lvt\n"
    ringstudy::write_text [file join $fake libs.tech combined continuous models_global.spice] \
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02\n"
} -body {
    mirror::kit_avt $fake
} -returnCodes error -match glob -result {the pfet_01v8_lvt of *fake_kit* does not shift its threshold by *}

test mirror-1.7 {kit without its model files fails} -body {
    mirror::kit_avt [file join $run_dir no_such_kit]
} -returnCodes error -match glob -result {can't read *no_such_kit*models_fet.spice*}

# gm/I from two currents
# ln(0.4 uA / 0.2 uA) / (0.6 V - 0.5 V) = 0.693147 / 0.1 = 6.931472 /V
test mirror-2.1 {gm/I from two currents} -body {
    near [mirror::gm_per_volt 0.2e-6 0.5 0.4e-6 0.6] 6.931472
} -result 1

test mirror-2.2 {currents in the wrong order fail} -body {
    mirror::gm_per_volt 0.4e-6 0.5 0.2e-6 0.6
} -returnCodes error -result {high current 2e-07 A is not above low current 4e-07 A}

test mirror-2.3 {Vsg that does not rise fails} -body {
    mirror::gm_per_volt 0.2e-6 0.6 0.4e-6 0.6
} -returnCodes error -result {Vsg 0.6 V at the high current is not above 0.6 V at the low one}

# ln(1.02^2) / (0.84 V - 0.83 V) = 0.0396053 / 0.01 = 3.960525 /V, and the threshold shift of 1 mV
# moves Vsg by 0.835 V - 0.83425 V = 0.75 mV
test mirror-2.4 {gm/I and threshold weight from results files} -body {
    set figure [lindex [mirror::read_units [case_folder gm_good] [case_folder shift_good] {{2.0 7.5}}] 0]
    list [near [dict get $figure gm_per_volt] 3.960525] [near [dict get $figure vsg] 0.835] \
        [near [dict get $figure weight] 0.75]
} -result {1 1 1}

test mirror-2.5 {threshold weight that falls fails} -body {
    mirror::threshold_weight 0.835 0.836 0 1e-3
} -returnCodes error -result {Vsg moved 0.001 V against a threshold shift of 0.001 V}

test mirror-2.6 {threshold shift that did not move fails} -body {
    mirror::read_units [case_folder gm_good] [case_folder shift_flat] {{2.0 7.5}}
} -returnCodes error -result {the kit's threshold shift moved by 0 V only}

test mirror-2.7 {shift results without the threshold fail} -body {
    mirror::read_units [case_folder gm_good] [case_folder shift_missing] {{2.0 7.5}}
} -returnCodes error -match glob -result {*shift_missing*results.txt: no value of delvto_0}

# Spread of (IA - IB) over their mean
# +2 %, -2 % and 0 % have a mean of 0 and a sample sigma of sqrt((4 + 4 + 0) / 2) = 2 %
test mirror-3.1 {spread of a small list} -body {
    near [mirror::spread_pct {{1.01 0.99} {0.99 1.01} {1.0 1.0}}] 2.0
} -result 1

# +6 % and +2 % have a mean of 4 % and a sample sigma of sqrt((4 + 4) / 1) = 2.828427 %
test mirror-3.2 {spread leaves out a common offset} -body {
    near [mirror::spread_pct {{1.03 0.97} {1.01 0.99}}] 2.828427
} -result 1

test mirror-3.3 {one copy gives no spread} -body {
    mirror::spread_pct {{1.01 0.99}}
} -returnCodes error -result {1 copies give no spread}

test mirror-3.4 {zero output current fails} -body {
    mirror::spread_pct {{1.01 0.99} {0 1.0}}
} -returnCodes error -result {output current A 0 is not positive}

test mirror-3.5 {copy that is not a pair fails} -body {
    mirror::spread_pct {{1.01 0.99} {1.0}}
} -returnCodes error -result {copy "1.0" is not a pair of currents}

# (1.2 uA + 1.18 uA) / 2 / 0.3 uA = 3.966667
test mirror-3.6 {mean ratio IA/IR} -body {
    near [mirror::mean_ratio {{1.2e-6 1.1e-6} {1.18e-6 1.3e-6}} 0.3e-6] 3.966667
} -result 1

# Results of the Monte Carlo
# +1 % and -1 % give a sigma of sqrt(2) %
test mirror-4.1 {good results} -body {
    near [mirror::spread_pct [mirror::read_mc [case_folder mc_good] 1 2]] 1.4142136
} -result 1

# Read a case file as one batch's results
proc read_case {name} {
    return [mirror::read_mc [case_folder $name] 1 2]
}

test mirror-4.2 {garbled current fails} -body {
    read_case mc_garbled
} -returnCodes error -match glob -result {*results.txt:2: i(vb1) "1.19400#00000e-06" is not a number}

test mirror-4.3 {missing current fails} -body {
    read_case mc_missing
} -returnCodes error -match glob -result {*results.txt: no value of i(vb2)}

test mirror-4.4 {current given twice fails} -body {
    read_case mc_twice
} -returnCodes error -match glob -result {*results.txt:4: i(va2) given twice}

test mirror-4.5 {error line among the currents fails} -body {
    read_case mc_error_line
} -returnCodes error -match glob -result {*results.txt:2: garbled line "Error: no such vector i(vb1)"}

test mirror-4.6 {missing results file fails} -body {
    mirror::read_mc [file join $run_dir no_such_batch] 1 2
} -returnCodes error -match glob -result {can't read *no_such_batch*results.txt*}

test mirror-4.7 {batch with a copy more than it holds fails} -body {
    mirror::read_mc [case_folder mc_good] 1 3
} -returnCodes error -match glob -result {*results.txt: no value of i(va3)}

test mirror-4.8 {gm results that fall with the current fail} -body {
    mirror::read_units [case_folder gm_reversed] [case_folder shift_good] {{2.0 7.5}}
} -returnCodes error -match glob -result {Vsg 0.83 V at the high current is not above 0.84 V at the low one}

test mirror-4.9 {gm results with a garbled line fail} -body {
    mirror::read_units [case_folder gm_garbled] [case_folder shift_good] {{2.0 7.5}}
} -returnCodes error -match glob -result {*results.txt:4: garbled line "vsg_high_0 8.4000000000e-01"}

# Logs
test mirror-5.1 {clean log passes} -body {
    ringstudy::check_log [file join $cases log_clean.txt]
} -result {}

test mirror-5.2 {singular matrix fails} -body {
    ringstudy::check_log [file join $cases log_singular.txt]
} -returnCodes error -match glob -result {*log_singular.txt:5: Warning: singular matrix:  check node a7}

test mirror-5.3 {error line fails} -body {
    ringstudy::check_log [file join $cases log_error.txt]
} -returnCodes error -match glob -result {*log_error.txt:5: Error: measure  t_first  when(WHEN) : out of interval}

test mirror-5.4 {missing log fails} -body {
    ringstudy::check_log [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {can't read *no_such_log.txt*}

# Monte Carlo against hand figure, within a factor of 1.2 either way
test mirror-6.1 {figures within the tolerance pass} -body {
    list [near [mirror::agree x 0.55 0.5 1.2] 1.1] [near [mirror::agree x 0.5 0.55 1.2] [expr {0.5 / 0.55}]]
} -result {1 1}

test mirror-6.2 {Monte Carlo just over the tolerance fails} -body {
    mirror::agree x 0.605 0.5 1.2
} -returnCodes error -result {x: Monte Carlo spread 0.605% and hand figure 0.5% differ by a factor of 1.210, beyond 1.2}

test mirror-6.3 {Monte Carlo just under the tolerance fails} -body {
    mirror::agree x 0.5 0.605 1.2
} -returnCodes error -result {x: Monte Carlo spread 0.5% and hand figure 0.605% differ by a factor of 0.826, beyond 1.2}

test mirror-6.4 {the tolerance tells sqrt(2) and 2 either way} -body {
    lmap factor [list [expr {sqrt(2)}] [expr {1 / sqrt(2)}] 2 0.5] {
        catch {mirror::agree x [expr {0.5 * $factor}] 0.5 1.2}
    }
} -result {1 1 1 1}

test mirror-6.5 {garbled Monte Carlo figure fails} -body {
    mirror::agree x 0.5% 0.5 1.2
} -returnCodes error -result {Monte Carlo spread of x "0.5%" is not a number}

# Worst corner and choice
test mirror-7.1 {worst corner in either order} -body {
    list [ringstudy::worst {tt 0.45 ss_cold 0.56} spread] [ringstudy::worst {ss_cold 0.56 tt 0.45} spread]
} -result {{ss_cold 0.56} {ss_cold 0.56}}

test mirror-7.2 {least area in either order} -body {
    set small [record w2.0_l7.5 60 0.47 0.58 0.74]
    set large [record w3.0_l7.5 90 0.46 0.56 0.74]
    list [mirror::choose [list $small $large] 0.6 0.3] [mirror::choose [list $large $small] 0.6 0.3]
} -result {w2.0_l7.5 w2.0_l7.5}

test mirror-7.3 {equal areas go to the smaller spread in either order} -body {
    set wide [record w4.0_l5.0 80 0.50 0.59 0.74]
    set long [record w2.0_l10.0 80 0.37 0.45 0.74]
    list [mirror::choose [list $wide $long] 0.6 0.3] [mirror::choose [list $long $wide] 0.6 0.3]
} -result {w2.0_l10.0 w2.0_l10.0}

test mirror-7.4 {spread and headroom at their limits pass} -body {
    mirror::choose [list [record w2.0_l7.5 60 0.47 0.6 0.8]] 0.6 0.3
} -result w2.0_l7.5

test mirror-7.5 {refusal when one is just past the spread and one just past the headroom} -body {
    set spread [record w2.0_l7.5 60 0.47 0.601 0.74]
    set headroom [record w3.0_l7.5 90 0.46 0.56 0.8001]
    mirror::choose [list $spread $headroom] 0.6 0.3
} -returnCodes error -result {no candidate unit qualifies (w2.0_l7.5: spread 0.601% at ss_cold is over 0.6%; w3.0_l7.5: mirror headroom 0.2999 V (VDD 1.1 V less ring supply 0.8001 V) is under 0.3 V)}

test mirror-7.6 {spread past the limit at one corner only is refused} -body {
    set cold [record w2.0_l7.5 60 0.47 0.61 0.74]
    set large [record w3.0_l7.5 90 0.46 0.56 0.74]
    mirror::choose [list $cold $large] 0.6 0.3
} -result w3.0_l7.5

test mirror-7.7 {garbled spread fails} -body {
    mirror::choose [list [record w2.0_l7.5 60 0.47 high 0.74]] 0.6 0.3
} -returnCodes error -result {spread at ss_cold "high" is not a number}

test mirror-7.8 {no candidate at all} -body {
    mirror::choose {} 0.6 0.3
} -returnCodes error -result {no candidate unit qualifies ()}

# Kit threshold check, on lists with known spreads
# Three values m - d, m, m + d have a sample sigma of d.
proc spread_of {sigma} {
    return [list [expr {0.4 - $sigma}] 0.4 [expr {0.4 + $sigma}]]
}

test mirror-8.1 {spreads that scale as A_VT / sqrt(W L) pass} -body {
    set sigmas [mirror::judge_check tt [dict create small [spread_of 3.4437e-3] large [spread_of 1.7219e-3]] 10.89e-3 1.2]
    list [near [dict get $sigmas small sigma] 3.4437e-3] [near [dict get $sigmas large expected] 1.72186e-3 1e-5]
} -result {1 1}

test mirror-8.2 {spread that does not scale with the area fails} -body {
    mirror::judge_check tt [dict create small [spread_of 3.4437e-3] large [spread_of 3.4437e-3]] 10.89e-3 1.2
} -returnCodes error -match glob -result {tt: threshold spread 3.444 mV of the large devices is a factor 2.000 from *}

test mirror-8.3 {two devices with the same threshold fail} -body {
    mirror::judge_check tt [dict create small {0.40 0.41 0.40} large [spread_of 1.7219e-3]] 10.89e-3 1.2
} -returnCodes error -result {tt: two small devices have the same threshold, so the kit gives no shift of its own to each}

# Decks
test mirror-9.1 {batches of 25} -body {
    list [mirror::batches 300 25] [mirror::batches 60 25]
} -result [list [lmap index {1 2 3 4 5 6 7 8 9 10 11 12} {list [expr {($index - 1) * 25 + 1}] 25 $index}] \
    {{1 25 1} {26 25 2} {51 10 3}}]

test mirror-9.2 {mirror of nine units of four segments, no m=} -body {
    set lines [mirror::bank_lines 3.0 7.5]
    set devices [lsearch -all -inline -regexp $lines {^x}]
    list [llength $devices] [llength [lsearch -all -regexp $devices {\sm=}]] \
        [lsearch -inline -regexp $devices {^xr_4 }] [lsearch -inline -regexp $devices {^xa1_1 }] \
        [lsearch -inline -regexp $devices {^xb4_4 }]
} -result {36 0 {xr_4 ref ref r_3 vdd sky130_fd_pr__pfet_01v8_lvt W=3.0 L=7.5} {xa1_1 a1_1 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.0 L=7.5} {xb4_4 outb ref b4_3 vdd sky130_fd_pr__pfet_01v8_lvt W=3.0 L=7.5}}

test mirror-9.3 {Monte Carlo deck takes the mismatch section, a seed and one thread} -setup {
    file mkdir [file join $run_dir kit libs.tech combined continuous]
    ringstudy::write_text [file join $run_dir kit libs.tech combined sky130.lib.spice] \
        ".lib ss_mm\n.param MC_MM_SWITCH=1\n.endl ss_mm\n"
    foreach name {parameters_res_high.spice parameters_cap_high.spice} {
        ringstudy::write_text [file join $run_dir kit libs.tech combined continuous $name] "\n"
    }
} -body {
    set corner [dict create name ss_cold process ss vdd 1.1 temp -40 res high cap high]
    set deck [mirror::mc_deck "test" [file join $run_dir kit] $corner 3.0 7.5 26 2 2 0.7321]
    list [regexp -line {^\.options seed=2$} $deck] [regexp -line {^\.lib \S+sky130\.lib\.spice ss_mm$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^\.temp -40$} $deck] \
        [regexp -line {^VA27 a27 0 0\.7321$} $deck] [regexp -all -line {^IR\d+ ref\d+ 0 3e-07$} $deck]
} -result {1 1 1 1 1 2}

test mirror-9.4 {outputs held above VDD fail} -body {
    set corner [dict create name ss_cold process ss vdd 1.1 temp -40 res high cap high]
    mirror::mc_deck "test" [file join $run_dir kit] $corner 3.0 7.5 1 2 1 1.2
} -returnCodes error -result {ring supply 1.2000 V is not between 0 and VDD 1.1 V}

test mirror-9.5 {section without mismatch fails} -body {
    ringstudy::write_text [file join $run_dir kit libs.tech combined sky130.lib.spice] \
        ".lib ss_mm\n.param MC_MM_SWITCH=0\n.endl ss_mm\n"
    mirror::model_lines [file join $run_dir kit] [dict create name ss_cold process ss temp -40 res high cap high] 1
} -returnCodes error -match glob -result {*sky130.lib.spice has no section ss_mm with MC_MM_SWITCH=1}

# Unit file
test mirror-10.1 {unit file reads back} -body {
    set text [mirror::mirror_text 3.0 7.5]
    set reader [interp create]
    $reader eval $text
    set values [$reader eval {list $mirror_w $mirror_l $mirror_series}]
    interp delete $reader
    list [lindex [split $text \n] 0] $values
} -result {{# Generated by sizing/size_mirror.tcl, do not edit by hand} {3.0 7.5 4}}

test mirror-10.2 {width under 0.42 um} -body {
    mirror::mirror_text 0.41 7.5
} -returnCodes error -result {mirror W 0.41 um is under 0.42 um}

test mirror-10.3 {length over the model's 20 um} -body {
    mirror::mirror_text 3.0 20.005
} -returnCodes error -result {mirror L 20.005 um is over the model's 20.0 um}

test mirror-10.4 {length under 0.35 um} -body {
    mirror::mirror_text 3.0 0.345
} -returnCodes error -result {mirror L 0.345 um is under 0.35 um}

test mirror-10.5 {size off the grid} -body {
    mirror::mirror_text 3.002 7.5
} -returnCodes error -result {mirror W 3.002 um is off the 0.005 um grid}

# Real Monte Carlo of the chosen unit at tt
test mirror-11.1 {chosen unit at tt, 100 copies, within a factor of 1.2 of the hand figure} -setup {
    file delete -force [file join $run_dir real]
} -body {
    set kit [ringstudy::kit {ngspice xschem}]
    set reader [interp create]
    $reader eval [ringstudy::read_text [file join $root design mirror.tcl]]
    lassign [$reader eval {list $mirror_w $mirror_l $mirror_series}] width length series
    interp delete $reader
    if {$series != $mirror::series} {
        error "design/mirror.tcl has $series segments, not $mirror::series"
    }
    set sizes [list [list $width $length]]
    puts "mirror_study.test: making build/xschem/cco_ring.spice"
    exec env -u SUGAR_SIZES make -s -C $root build/xschem/cco_ring.spice 2>@1
    set netlist [file join $root build xschem cco_ring.spice]
    set ports [dict get [ringstudy::ring_ports $netlist [ringstudy::read_text $netlist] $sizing::stages] ports]
    set corners [dict filter [ringstudy::read_corners [file join $root signoff quantizer.limits.toml]] key tt]

    # Run the ring supply and the unit, then the Monte Carlo
    set folder [file join $run_dir real]
    puts "mirror_study.test: ring supply and gm/I of $width/$length at tt"
    ringstudy::run_decks [mirror::prepare_units $folder $kit $corners $sizes $netlist $ports] mirror ringstudy::check_log
    set ring_volts [dict get [sizing::read_point [file join $folder supply tt]] ring_mean]
    set unit [lindex [mirror::read_units [file join $folder gm tt] [file join $folder shift tt] $sizes] 0]
    set folders [mirror::prepare_mc [file join $folder mc] $kit [dict get $corners tt] $width $length 100 $ring_volts]
    puts [format "mirror_study.test: %d Monte Carlo batches with the outputs at %.4f V" [llength $folders] $ring_volts]
    ringstudy::run_decks $folders mirror ringstudy::check_log
    set simulated [mirror::spread_pct [mirror::collect_mc [file join $folder mc] 100]]
    set hand [mirror::hand_pct [mirror::kit_avt $kit] [dict get $unit gm_per_volt] $width $length]
    puts [format "mirror_study.test: Monte Carlo %.4g%%, hand %.4g%% with gm/I %.4g /V, factor %.3f" \
        $simulated $hand [dict get $unit gm_per_volt] [expr {$simulated / $hand}]]
    set factor [mirror::agree "$width/$length at tt" $simulated $hand $mirror::agreement]
    expr {$factor > 0}
} -result 1

tcltest::cleanupTests
