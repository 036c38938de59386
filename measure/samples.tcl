# Waveform sample reader

namespace eval samples {}

# Read the samples that ngspice's wrdata wrote, with its header of names
proc samples::read {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "$path: no header of names on the first line"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path:$number: [llength $line] fields, not [llength $names]"
        }
        lappend rows $line
    }
    return [dict create names $names rows $rows]
}
