# Sampler input load tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
tcltest::configure -verbose {start pass body error} {*}$argv
set cases [file join $root tests cases sampler_load]
source [file join $root sizing sampler_load.tcl]

# Read a case file
proc case {name} {
    return [ringstudy::read_text [file join $::cases $name]]
}

test sampler_load-1.1 {the load of one corner from the printed line} -body {
    samplerload::read_figure [case sim_good.txt] sampler ss_cold input_cap_ff
} -result 2.7245

test sampler_load-1.2 {another corner is not taken for this one} -body {
    samplerload::read_figure [case sim_good.txt] sampler tt input_cap_ff
} -returnCodes error -result {0 lines of bench sampler at tt, not one}

foreach {name file message} {
    1.3 sim_garbled_value.txt {input_cap_ff at ss_cold "2.72x45" is not a number}
    1.4 sim_no_figure.txt {bench sampler printed no input_cap_ff at ss_cold}
    1.5 sim_garbled_pair.txt {can't read "instant_share_pct 9.21" of bench sampler at ss_cold}
    1.6 sim_twice.txt {2 lines of bench sampler at ss_cold, not one}
    1.7 sim_no_line.txt {0 lines of bench sampler at ss_cold, not one}
} {
    test sampler_load-$name "a bad output fails: $file" -body {
        samplerload::read_figure [case $file] sampler ss_cold input_cap_ff
    } -returnCodes error -result $message
}

test sampler_load-2.1 {the largest load in either order} -body {
    list [samplerload::largest {tt 2.6 ss_cold 2.8 ff_hot 2.5}] [samplerload::largest {ff_hot 2.5 ss_cold 2.8 tt 2.6}]
} -result {ss_cold ss_cold}

test sampler_load-2.2 {no load fails} -body {
    samplerload::largest {}
} -returnCodes error -result {no load was measured}

test sampler_load-2.3 {a load that is not positive fails} -body {
    samplerload::largest {tt 2.6 ss_cold 0}
} -returnCodes error -result {load 0 fF at ss_cold is not positive}

cleanupTests
