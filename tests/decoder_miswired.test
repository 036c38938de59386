# Decoder bench with a miswired XOR input

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp] {*}$argv
source [file join $root tests decoder_faults.tcl]

test faults-3.1 {a miswired XOR input gives wrong TH bits} -body {
    expr {[faults::run miswired_xor decoder_miswired_xor.patch] > 0}
} -result 1

cleanupTests
