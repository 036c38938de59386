# Cell placement tests

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set views [file join $root build tests place]
file delete -force $views
file mkdir $views [file join $root build tests tmp]
tcltest::configure -verbose {start pass body error} -tmpdir [file join $root build tests tmp]
lappend auto_path [file join $root lib]
package require sugar
magic::snap internal
magic::addpath $views

# Draw and save a flat child with two ports
magic::load place_child -silent
sugar::pin -name EAST -layer m1 -box {4 1 5 2}
sugar::pin -name NORTH -layer m3 -box {1 5 2 6}
sugar::paint m2 0 0 6 7
magic::save [file join $views place_child.mag]

# Draw and save a child that holds the first one
magic::load place_holder -silent
sugar::place -cell place_child -x 10 -y 20 -flip h
sugar::pin -name WEST -layer m1 -box {8 19 9 20}
magic::save [file join $views place_holder.mag]

# Start an empty parent for each case
set cell_count 0
proc fresh {} {
    global cell_count
    incr cell_count
    magic::load place_case_$cell_count -silent
}

# Give a label's box as Magic finds it, in um
proc found {name} {
    magic::findlabel $name
    return [lmap value [magic::box values] {format %.3f [expr {$value * 0.005}]}]
}

# Give the box that Magic sets around the last placed instance, in um
proc placed_box {} {
    return [lmap value [magic::box values] {format %.3f [expr {$value * 0.005}]}]
}

test place-1.1 {unplaced flip} -body {
    fresh
    list [catch {sugar::place -cell place_child -flip nokit} message] $message
} -match glob -result {1 {*flip "nokit" is not one of none h v hv}}

test place-1.2 {cell without a saved view} -body {
    fresh
    list [catch {sugar::place -cell nokit_cell} message] $message
} -match glob -result {1 {*cell "nokit_cell" has no saved view*}}

test place-1.3 {missing cell name} -body {
    fresh
    list [catch {sugar::place -x 1} message] $message
} -match glob -result {1 {*net name cell is missing}}

test place-1.4 {garbled position} -body {
    fresh
    list [catch {sugar::place -cell place_child -x 1um} message] $message
} -match glob -result {1 {*x "1um" is not a number}}

test place-1.5 {garbled view} -body {
    set path [file join $views place_broken.mag]
    set channel [open $path w]
    puts $channel "tech sky130A\n<< metal1 >>\nrect 0 0 10 10"
    close $channel
    fresh
    list [catch {sugar::place -cell place_broken} message] $message
} -match glob -result {1 {*place_broken.mag is not a Magic view}}

test place-1.6 {view without geometry} -body {
    set path [file join $views place_empty.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\n<< end >>"
    close $channel
    fresh
    list [catch {sugar::place -cell place_empty} message] $message
} -match glob -result {1 {*place_empty.mag holds no geometry}}

# Ports land where Magic puts the labels, in every flip
foreach {case flip} {2.1 none 2.2 h 2.3 v 2.4 hv} {
    test place-$case "ports and box of a flat cell, flip $flip" -body {
        fresh
        set placed [sugar::place -cell place_child -x 3 -y 4 -flip $flip]
        set box [placed_box]
        set instance [dict get $placed instance]
        list [expr {$box eq [dict get $placed bbox]}] \
            [expr {[found $instance/EAST] eq [dict get $placed ports EAST box]}] \
            [expr {[found $instance/NORTH] eq [dict get $placed ports NORTH box]}] \
            [dict get $placed ports NORTH layer]
    } -result {1 1 1 metal3}
}

test place-2.5 {a mirrored copy puts the east port on the west side} -body {
    fresh
    set plain [sugar::place -cell place_child -x 0 -y 0]
    set mirrored [sugar::place -cell place_child -x 20 -y 0 -flip h]
    list [dict get $plain ports EAST box] [dict get $mirrored ports EAST box] [dict get $mirrored bbox]
} -result {{4.000 1.000 5.000 2.000} {21.000 1.000 22.000 2.000} {20.000 0.000 26.000 7.000}}

test place-2.6 {box of a cell that holds a subcell} -body {
    fresh
    set placed [sugar::place -cell place_holder -x 1 -y 1 -flip v]
    set box [placed_box]
    set instance [dict get $placed instance]
    list [expr {$box eq [dict get $placed bbox]}] [dict get $placed bbox] \
        [expr {[found $instance/WEST] eq [dict get $placed ports WEST box]}] [dict exists $placed ports EAST]
} -result {1 {1.000 1.000 9.000 9.000} 1 0}

test place-3.1 {extent of a flat cell and of a holder} -body {
    list [sugar::extent -cell place_child] [sugar::extent -cell place_holder]
} -result {{6.000 7.000} {8.000 8.000}}

test place-3.2 {extent of a cell without a saved view} -body {
    list [catch {sugar::extent -cell nokit_cell} message] $message
} -match glob -result {1 {*cell "nokit_cell" has no saved view*}}

cleanupTests
quit -noprompt
