# Draw one cell into GDS

set root [file normalize [file join [file dirname [info script]] ..]]

# Run the cell's script and write its views
proc draw {root cell} {
    lappend ::auto_path [file join $root lib]
    package require sugar
    foreach sizes {sizes mirror sweep sampler} {
        namespace eval :: [list source [file join $root design $sizes.tcl]]
    }
    namespace eval :: [list source [file join $root design digital.tcl]]

    file mkdir [file join $root build gds] [file join $root build mag]
    magic::snap internal
    magic::addpath [file join $root build mag]
    magic::cellname rename (UNNAMED) $cell
    magic::load $cell -silent
    namespace eval :: [list source [file join $root layout $cell.tcl]]

    magic::select top cell
    magic::drc catchup
    set errors [magic::drc list count total]
    puts "$cell: $errors Magic DRC errors while drawing"
    magic::gds write [file join $root build gds $cell.gds]

    # Save the Magic view last, since saving under a path renames the cell
    magic::save [file join $root build mag $cell.mag]
    puts "$cell: wrote build/gds/$cell.gds"
}

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "draw.tcl: set CELL to the cell to draw"
    exit 1
}
if {[catch {draw $root $env(CELL)} message]} {
    puts stderr "draw.tcl: $env(CELL): $message\n$::errorInfo"
    exit 1
}
quit -noprompt
