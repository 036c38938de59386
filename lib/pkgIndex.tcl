# Package index of sugar
package ifneeded sugar 0.1 [list apply {{dir} {
    foreach part {rules common via mos diode mimcap guardring invchain mirror ccpair gate place} {
        source [file join $dir $part.tcl]
    }
    package provide sugar 0.1
}} $dir]
