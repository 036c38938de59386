# Sampler input load tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases sampler_load]
source [file join $root sizing sampler_load.tcl]

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# 2 x 1.1e-15 C / 0.55 V = 4 fF
test sampler_load-1.1 {two samplers on a tap} -body {
    near [samplerload::tap_farads -1.1e-15 0.55 2] 4e-15
} -result 1

test sampler_load-1.2 {one sampler on a tap} -body {
    near [samplerload::tap_farads -1.1e-15 0.55 1] 2e-15
} -result 1

test sampler_load-1.3 {smallest charge into the gates} -body {
    near [samplerload::tap_farads -1e-21 0.5 2] 4e-21
} -result 1

test sampler_load-2.1 {no charge} -body {
    samplerload::tap_farads 0 0.55 2
} -returnCodes error -result {gate charge 0 C does not charge the gates}

test sampler_load-2.2 {charge of the wrong sign} -body {
    samplerload::tap_farads 1e-21 0.55 2
} -returnCodes error -result {gate charge 1e-21 C does not charge the gates}

test sampler_load-2.3 {no swing} -body {
    samplerload::tap_farads -1.1e-15 0 2
} -returnCodes error -result {swing 0 V is not positive}

test sampler_load-2.4 {no sampler} -body {
    samplerload::tap_farads -1.1e-15 0.55 0
} -returnCodes error -result {0 samplers a tap, not at least one}

test sampler_load-2.5 {garbled charge} -body {
    samplerload::tap_farads -1.1e-1x5 0.55 2
} -returnCodes error -result {gate charge "-1.1e-1x5" is not a number}

# Check the deck
test sampler_load-3.1 {deck ramps the pair over the swing at the corner} -body {
    set deck [samplerload::deck /kit {name ss_cold process ss vdd 1.1 temp -40} 0.743]
    list [regexp -line {^\.lib /kit/libs\.tech/combined/sky130\.lib\.spice ss$} $deck] \
        [regexp -line {^\.temp -40$} $deck] [regexp -line {^Vdd vdd 0 1\.1$} $deck] \
        [regexp -line {^Vgate gate 0 PWL\(0 0 1e-6 0\.743\)$} $deck] \
        [regexp -line {^Xn 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=0\.42 L=0\.35 nf=1$} $deck] \
        [regexp -line {^Xp vdd gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0\.42 L=0\.35 nf=1$} $deck] \
        [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1 1 1}

# Read results and logs
test sampler_load-4.1 {results of a run} -body {
    dict get [ringstudy::read_results [file join $cases results_good.txt] gate_charge] gate_charge
} -result -1.1166861650e-15

test sampler_load-4.2 {garbled result} -body {
    ringstudy::read_results [file join $cases results_garbled.txt] gate_charge
} -returnCodes error -match glob -result {*"-1.11668#1650e-15" is not a number}

test sampler_load-4.3 {missing result} -body {
    ringstudy::read_results [file join $cases results_missing.txt] gate_charge
} -returnCodes error -match glob -result {*no value of gate_charge}

test sampler_load-4.4 {result given twice} -body {
    ringstudy::read_results [file join $cases results_twice.txt] gate_charge
} -returnCodes error -match glob -result {*gate_charge given twice}

test sampler_load-4.5 {log with an error} -body {
    ringstudy::check_log [file join $cases log_error.txt]
} -returnCodes error -match glob -result {*:2: Error: no such vector i(vgate)}

test sampler_load-4.6 {clean log} -body {
    ringstudy::check_log [file join $cases log_clean.txt]
} -result {}

tcltest::cleanupTests
