# Planted fault generator tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases widen]
source [file join $root tests faults stage_load_widened.tcl]
set constants [dict create area_farads_per_um2 2e-15 grow_um 0.15]

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# 1.3 x 900 / 500 = 2.34, so one of 15 nodes carries 1 + 15 x 1.34 = 21.1 node loads
test widen-1.1 {factor from the charge law} -body {
    near [widen::factor 15 900 500 1.3] 21.1
} -result 1

# With the node at 21.1 loads the sum is 14 + 21.1 = 35.1 loads, 2.34 times 15
test widen-1.2 {factor grows the summed charge by the margin times KCCO over the floor} -body {
    set factor [widen::factor 15 900 500 1.3]
    near [expr {(14 + $factor) / 15.0}] [expr {1.3 * 900 / 500.0}]
} -result 1

test widen-1.3 {KCCO just above the floor over the margin still widens} -body {
    expr {[widen::factor 15 384.7 500 1.3] > 1}
} -result 1

test widen-1.4 {KCCO just under the floor over the margin fails} -body {
    widen::factor 15 384.6 500 1.3
} -returnCodes error -result {KCCO 384.6 GHz/A already lies under 500 GHz/A / 1.3}

test widen-2.1 {lower ring at ss_cold, second row lower} -body {
    widen::read_kcco [file join $cases values_second_lower.csv]
} -result 900.0

test widen-2.2 {lower ring at ss_cold, first row lower} -body {
    widen::read_kcco [file join $cases values_first_lower.csv]
} -result 900.0

test widen-2.3 {garbled KCCO fails} -body {
    widen::read_kcco [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*values_garbled.csv:2: KCCO "9x0.0" is not a number}

test widen-2.4 {table without ss_cold fails} -body {
    widen::read_kcco [file join $cases values_missing.csv]
} -returnCodes error -match glob -result {*values_missing.csv: no KCCO at ss_cold}

test widen-2.6 {missing table fails} -body {
    widen::read_kcco [file join $cases no_values.csv]
} -returnCodes error -match glob -result {can't read *no_values.csv*}

test widen-2.5 {floor read from the specification} -body {
    widen::read_floor [file join $root signoff quantizer.limits.toml]
} -result 500

# With the margin of 1.5 the factor is 1 + 15 x (1.5 x 900 / 500 - 1) = 26.5, so the MIM becomes
# 26.5 x (2.85 + 0.15) - 0.15 = 79.35 um wide, and 26.5 fingers round up to 27
test widen-3.1 {patch widens the bucket and the MIM of node 7 alike} -body {
    set text [widen::patch [file join $cases sizes_good.tcl] 900 500 $constants]
    list [string match "Deliberate test bug*" $text] \
        [regexp -line {^\+set ring_bucket_fingers\(7\) 27$} $text] [regexp -line {^\+set ring_load_w\(7\) 79.35$} $text] \
        [regexp -line {^@@ -2 \+2 @@$} $text] [regexp -line {^@@ -4 \+4 @@$} $text]
} -result {1 1 1 1 1}

test widen-3.2 {sizes without the bucket of the node fail} -body {
    widen::patch [file join $cases sizes_no_bucket.tcl] 900 500 $constants
} -returnCodes error -match glob -result {*sizes_no_bucket.tcl: no ring_bucket_fingers(7)}

test widen-3.3 {committed patch matches its generator and the committed sizes} -body {
    set expected [widen::patch [file join $root design sizes.tcl] [widen::read_committed_kcco] 500 \
        [sizing::mim_constants [file join $env(PDK_ROOT) sky130A]]]
    string equal $expected [ringstudy::read_text [file join $root tests faults stage_load_widened.patch]]
} -result 1

tcltest::cleanupTests
