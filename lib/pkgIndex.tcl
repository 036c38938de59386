# Package index of sugar
package ifneeded sugar 0.1 [list apply {{dir} {
    source [file join $dir rules.tcl]
    source [file join $dir sugar.tcl]
}} $dir]
