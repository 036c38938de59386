# Inverter chain sweep

set device [list $sweep_mos_min_w $sweep_mos_min_l 1]
set reset [list $sweep_mos_min_w $sweep_mos_min_l]
set width $sweep_ring_typical_width

# Draw an open chain of two stages in its substrate ring
set chain [sugar::invchain -stages 2 -ring 0 -nmos $device -pmos $device \
    -loads [lrepeat 2 $sweep_mim_min_w] -load_l $sweep_mim_min_l -reset $reset \
    -taps CHAIN -supply VCHAIN -ground VSS -reset_net RCHAIN]
set chain_guard [sugar::guardring -box [dict get $chain core] -width $width -type ptap -net VSS]

# Draw a three-stage ring beside it, far enough that no capacitor comes within a MIM space of the other's metal 3
set x [expr {[lindex [dict get $chain bbox] 2] + 2 * $width + $sugar::rules(capm.11) + 0.5}]
set ring [sugar::invchain -stages 3 -ring 1 -nmos $device -pmos $device -x $x \
    -loads [lrepeat 3 $sweep_mim_min_w] -load_l $sweep_mim_min_l -reset $reset \
    -taps LOOP -supply VLOOP -ground VSS -reset_net RLOOP]
set ring_guard [sugar::guardring -box [dict get $ring core] -width $width -type ptap -net VSS]

# Join the two substrate rings along the ground rails
lassign [dict get $chain_guard outer] a b c d
lassign [dict get $ring_guard outer] e f g h
sugar::pin -name VSS -layer m1 -box [list $c $b $e [expr {$b + $width}]]
