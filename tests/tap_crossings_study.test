# Tap crossings study script tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases study]
source [file join $root sizing tap_crossings.tcl]
set kit [file join $env(PDK_ROOT) sky130A]

# Logs

test study-1.1 {clean log passes} -body {
    ringstudy::check_log [file join $cases log_clean.txt]
} -result {}

test study-1.2 {time step too small fails} -body {
    ringstudy::check_log [file join $cases log_timestep.txt]
} -returnCodes error -match glob -result {*log_timestep.txt:3: doAnalyses: TRAN:  Timestep too small*}

test study-1.3 {error line fails} -body {
    ringstudy::check_log [file join $cases log_error.txt]
} -returnCodes error -match glob -result {*log_error.txt:2: Error: no such vector v(tap15)}

test study-1.4 {missing log fails} -body {
    ringstudy::check_log [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {*no_such_log.txt*}

# Corners

test study-2.1 {the specification's corners pair res and cap} -body {
    lsort [dict keys [study::read_corners [file join $root signoff quantizer.limits.toml]]]
} -result {ff_cold ff_hot ss_cold ss_hot tt}

test study-2.2 {unpaired res and cap fail} -body {
    study::read_corners [file join $cases corners_unpaired.toml]
} -returnCodes error -match glob -result {*corner odd has res high and cap low*}

test study-2.3 {file without a corner fails} -body {
    study::read_corners [file join $cases corners_none.toml]
} -returnCodes error -match glob -result {*names no corner}

# Model lines

test study-3.1 {slow corner takes all four high files and no nominal one} -body {
    set corner [dict create name ss_cold process ss vdd 1.1 temp -40 res high cap high]
    set lines [join [study::model_lines $kit $corner] \n]
    list [regexp -all {parameters_res_high|parameters_cap_high|res_high__cap_high\.spice|res_high__cap_high__lin} $lines] \
        [regexp -all {_nom\.spice|res_typical} $lines] [regexp {parameters_fet_ss} $lines]
} -result {4 0 1}

test study-3.2 {fast corner takes the low files} -body {
    set corner [dict create name ff_hot process ff vdd 1.3 temp 125 res low cap low]
    set lines [join [study::model_lines $kit $corner] \n]
    list [regexp -all {parameters_res_low|parameters_cap_low|res_low__cap_low\.spice|res_low__cap_low__lin} $lines] \
        [regexp -all {_nom\.spice|res_typical|_high} $lines] [regexp {parameters_fet_ff} $lines]
} -result {4 0 1}

test study-3.3 {unknown level fails} -body {
    study::model_lines $kit [dict create name odd process tt vdd 1.2 temp 27 res nokit cap nokit]
} -returnCodes error -match glob -result {*res and cap "nokit" are not nom, high or low}

cleanupTests
