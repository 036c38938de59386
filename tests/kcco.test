# CCO gain arithmetic tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases kcco]
set script [file join $root measure kcco.tcl]
source $script

# Make a frequency curve f = a x + b x^2 + c x^3 (MHz, x in uA)
proc curve {a b c {steps {0.975 1.05 1.125 1.2 1.275 1.35 1.425}}} {
    set currents {}
    set frequencies {}
    foreach x $steps {
        lappend currents [expr {$x * 1e-6}]
        lappend frequencies [expr {($a * $x + $b * $x ** 2 + $c * $x ** 3) * 1e6}]
    }
    return [list $currents $frequencies]
}

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}]
}

# Pick figures from a curve
proc figures_of {a b c args} {
    set figures [kcco::figures {*}[curve $a $b $c]]
    return [lmap key $args {dict get $figures $key}]
}

# The central difference of a cubic over x - h and x + h is a + 2 b x + 3 c x^2 + c h^2.
# The steps give h = 0.075 uA, so the expected gains below hold c h^2 = 0.005625 c,
# in MHz/uA (1 MHz/uA is 1000 GHz/A).

test kcco-1.1 {gain rising with current, larger deviation at the high end} -body {
    lassign [figures_of 0.9 0 0.05 kcco_ghz_per_a kcco_dev_pct deviation_low_pct] kcco deviation low
    list [near $kcco 1116.28125] [near $deviation [expr {100 * 57.375 / 1116.28125}]] \
        [near $low [expr {100 * 50.625 / 1116.28125}]]
} -result {1 1 1}

test kcco-1.2 {gain rising with current, larger deviation at the low end} -body {
    lassign [figures_of 0.6 0.25 -0.05 kcco_ghz_per_a kcco_dev_pct deviation_high_pct] kcco deviation high
    list [near $kcco 983.71875] [near $deviation [expr {100 * 24.375 / 983.71875}]] \
        [near $high [expr {100 * 17.625 / 983.71875}]]
} -result {1 1 1}

test kcco-1.3 {gain falling with current, larger deviation at the high end} -body {
    lassign [figures_of 1.5 0 -0.05 kcco_ghz_per_a kcco_dev_pct deviation_low_pct] kcco deviation low
    list [near $kcco 1283.71875] [near $deviation [expr {100 * 57.375 / 1283.71875}]] \
        [near $low [expr {100 * 50.625 / 1283.71875}]]
} -result {1 1 1}

test kcco-1.4 {gain falling with current, larger deviation at the low end} -body {
    lassign [figures_of 1.5 -0.25 0.05 kcco_ghz_per_a kcco_dev_pct deviation_high_pct] kcco deviation high
    list [near $kcco 1116.28125] [near $deviation [expr {100 * 24.375 / 1116.28125}]] \
        [near $high [expr {100 * 17.625 / 1116.28125}]]
} -result {1 1 1}

test kcco-1.5 {three local gains of a quadratic curve} -body {
    lassign [figures_of 0.9 0.1 0 gain_low_ghz_per_a gain_mid_ghz_per_a gain_high_ghz_per_a] low mid high
    list [near $low 1110] [near $mid 1140] [near $high 1170]
} -result {1 1 1}

# One-sided differences at the ends give the gain at 1.0875 and 1.3125 uA,
# which reads 22.5/1140 = 1.97% here instead of 30/1140 = 2.63%.
test kcco-1.6 {central differences, not one-sided, at the ends} -body {
    lassign [figures_of 0.9 0.1 0 kcco_dev_pct] deviation
    list [near $deviation [expr {100 * 30.0 / 1140}]] [near $deviation [expr {100 * 22.5 / 1140}] 0.01]
} -result {1 0}

test kcco-1.7 {pairs in any order} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    set order {6 2 4 0 3 5 1}
    set shuffled [kcco::figures [lmap i $order {lindex $currents $i}] [lmap i $order {lindex $frequencies $i}]]
    expr {[kcco::figures $currents $frequencies] eq $shuffled}
} -result 1

test kcco-1.8 {current a hair off its step} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset currents 3 1.2000000001e-06
    near [dict get [kcco::figures $currents $frequencies] kcco_ghz_per_a] 1116.28125 1e-3
} -result 1

test kcco-1.9 {offset of two rings over their mean} -body {
    list [near [kcco::offset 1.01e6 0.99e6] 2.0] [near [kcco::offset 0.99e6 1.01e6] -2.0]
} -result {1 1}

# Refuse inputs
test kcco-2.1 {garbled frequency} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset frequencies 3 1.27e+06x
    kcco::figures $currents $frequencies
} -returnCodes error -match glob -result {*"1.27e+06x" is not a number}

test kcco-2.2 {missing frequency} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    kcco::figures $currents [lrange $frequencies 0 5]
} -returnCodes error -result {7 current values but 6 frequencies}

test kcco-2.3 {empty frequency} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset frequencies 4 {}
    kcco::figures $currents $frequencies
} -returnCodes error -match glob -result {*"" is not a number}

test kcco-2.4 {missing step} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    kcco::figures [lrange $currents 1 end] [lrange $frequencies 1 end]
} -returnCodes error -result {no frequency at 0.975 uA}

test kcco-2.5 {zero frequency} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset frequencies 0 0
    kcco::figures $currents $frequencies
} -returnCodes error -match glob -result {*is not positive}

test kcco-2.6 {negative frequency} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset frequencies 6 -1.4e6
    kcco::figures $currents $frequencies
} -returnCodes error -match glob -result {*is not positive}

test kcco-2.7 {current off the steps} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset currents 3 1.25e-06
    kcco::figures $currents $frequencies
} -returnCodes error -match glob -result {current 1.25e-06 A is not one of the steps*}

test kcco-2.8 {current just past the step tolerance} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset currents 3 1.20001e-06
    kcco::figures $currents $frequencies
} -returnCodes error -match glob -result {current 1.20001e-06 A is not one of the steps*}

test kcco-2.9 {step given twice} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset currents 4 1.2e-06
    kcco::figures $currents $frequencies
} -returnCodes error -result {two frequencies at 1.2 uA}

test kcco-2.10 {frequency that is not finite} -body {
    lassign [curve 0.9 0 0.05] currents frequencies
    lset frequencies 2 nan
    kcco::figures $currents $frequencies
} -returnCodes error -match glob -result {*"nan" is not a number}

test kcco-2.11 {flat curve has no gain} -body {
    kcco::figures {*}[curve 0 0 0]
} -returnCodes error -match glob -result {*is not positive}

# Run the script on bench files
proc run_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

test kcco-3.1 {one ring refused, since the bench holds both} -body {
    run_script [file join $cases one_ring.txt]
} -match glob -result {1 {*rings x1 found, not p and n*}}

test kcco-3.2 {two rings and their offset} -body {
    lassign [run_script [file join $cases two_rings.txt]] status output
    list $status [llength [regexp -all -inline -line {^kcco_ghz_per_a = \S+$} $output]] \
        [regexp -line {^kcco_ghz_per_a = 1128\.6$} $output] \
        [llength [regexp -all -inline -line {^kcco_dev_pct = 2\.63158$} $output]] \
        [regexp -line {^offset_pct = 1\.00503$} $output]
} -result {0 2 1 2 1}

test kcco-3.3 {steps file from SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory kcco_run]
    file copy -force [file join $cases two_rings.txt] [file join $::env(SIGNOFF_DIR) kcco_steps.txt]
} -body {
    lassign [run_script] status output
    list $status [regexp -line {^offset_pct = 1\.00503$} $output]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory kcco_run
} -result {0 1}

test kcco-3.16 {both rings from the bench} -body {
    lassign [run_script [file join $cases ss_cold_schematic.txt]] status output
    list $status [regexp -all -inline -line {^\S+ = \S+$} $output]
} -result {0 {{kcco_ghz_per_a = 770.847} {kcco_dev_pct = 1.46519} {kcco_ghz_per_a = 770.847} {kcco_dev_pct = 1.46519} {offset_pct = 0}}}

# The offset is CCO_P less CCO_N whichever ring the file gives first
test kcco-3.11 {offset with CCO_N printed first} -body {
    lassign [run_script [file join $cases n_first.txt]] status output
    list $status [regexp -line {^offset_pct = 1\.00503$} $output]
} -result {0 1}

test kcco-3.12 {offset with CCO_P the slower ring} -body {
    lassign [run_script [file join $cases p_slow.txt]] status output
    list $status [regexp -line {^offset_pct = -1\.00503$} $output]
} -result {0 1}

test kcco-3.13 {rings under other names} -body {
    run_script [file join $cases other_names.txt]
} -match glob -result {1 {*rings xn, xp found, not p and n*}}

test kcco-3.14 {step printed twice} -body {
    run_script [file join $cases duplicated_step.txt]
} -match glob -result {1 {*ring p: two frequencies at 1.2 uA*}}

test kcco-3.15 {steps of another quantity} -body {
    run_script [file join $root tests cases supply two_rings.txt]
} -match glob -result {1 {*garbled line "supply_p = 1.1000000000e+00"*}}

test kcco-3.4 {garbled frequency in the file} -body {
    run_script [file join $cases garbled_frequency.txt]
} -match glob -result {1 {*"1.53882#8451e+06" is not a number*}}

test kcco-3.5 {missing frequency in the file} -body {
    run_script [file join $cases missing_frequency.txt]
} -match glob -result {1 {*no frequency after the current on line 14*}}

test kcco-3.6 {missing step in the file} -body {
    run_script [file join $cases missing_step.txt]
} -match glob -result {1 {*ring p: no frequency at 1.425 uA*}}

test kcco-3.7 {error line in the file} -body {
    run_script [file join $cases error_line.txt]
} -match glob -result {1 {*garbled line "Error: no such vector frequency_p"*}}

test kcco-3.8 {unreadable file} -body {
    run_script [file join $cases no_such_file.txt]
} -match glob -result {1 {*can't read*}}

test kcco-3.9 {no file and no SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_script
} -cleanup {
    array set ::env $saved
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

test kcco-3.10 {empty file} -setup {
    set empty [makeFile "# nothing\n" kcco_empty.txt]
} -body {
    run_script $empty
} -cleanup {
    removeFile kcco_empty.txt
} -match glob -result {1 {*holds no steps*}}

tcltest::cleanupTests
