# Schematic writer

set lines {}
set label_count 0

# Add one labelled wire from a pin position
proc label {x y dx dy net} {
    global lines label_count
    incr label_count
    set flip [expr {$dx < 0 ? 0 : 1}]
    lappend lines "N $x $y [expr {$x + $dx}] [expr {$y + $dy}] {lab=$net}"
    lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$label_count lab=$net}"
}
