# Gate sweep

set gap 1.0
set reach 1.0

# Draw one row a size, every kind side by side on shared rails, and bring out each gate's terminals as ports
set y 0
set row 0
set ground_rails {}
set supply_rails {}
foreach {w l fingers} $sweep_gate_rows {
    incr row
    set x 0
    foreach {kind prefix inputs} {inverter INV {A} nand2 NAND {A B} nor2 NOR {A B} xor2 XOR {A B}} {
        set gate [sugar::gate -kind $kind -nmos [list $w $l $fingers] -pmos [list $w $l $fingers] \
            -inputs [lmap input $inputs {string cat $prefix $row _ $input}] -output $prefix${row}_Y \
            -supply VDD -ground VSS -x $x -y $y]
        foreach terminal [concat [dict get $gate inputs] [list [dict get $gate output]]] {
            sugar::pin -name [dict get $terminal net] -layer m1 -box [dict get $terminal box]
        }
        set x [lindex [dict get $gate bbox] 2]
    }
    lappend ground_rails [dict get $gate ground box]
    lappend supply_rails [dict get $gate supply box]
    set y [expr {[lindex [dict get $gate bbox] 3] + $gap}]
}

# Join the ground rails on the left and the supply rails on the right in metal 2
set right [expr {[tcl::mathfunc::max {*}[lmap rail $supply_rails {lindex $rail 2}]] + $reach}]
foreach net {VSS VDD} rails [list $ground_rails $supply_rails] at [list -$reach $right] {
    set low Inf
    set high -Inf
    foreach rail $rails {
        lassign $rail a b c d
        set centre [expr {($b + $d) / 2.0}]
        sugar::paint m1 [expr {min($a, $at - 0.2)}] $b [expr {max($c, $at + 0.2)}] $d
        sugar::via -from m1 -to m2 -x $at -y $centre
        set low [expr {min($low, $centre)}]
        set high [expr {max($high, $centre)}]
    }
    sugar::pin -name $net -layer m2 -box [list [expr {$at - 0.2}] [expr {$low - 0.2}] [expr {$at + 0.2}] [expr {$high + 0.2}]]
}
