# Inverter chain sweep

set device [list $sweep_mos_min_w $sweep_mos_min_l 1]
set reset [list $sweep_mos_min_w $sweep_mos_min_l]
set width $sweep_ring_typical_width

# Draw an open chain and a ring with the smallest loads, a ring with the smallest buckets alone, and an open
# chain with typical buckets under the smallest loads, each in its own substrate ring. Each stands far enough
# right of the one before that no capacitor comes within a MIM space of the other's metal 3.
set x 0
set guards {}
foreach {taps stages ring loads bucket} [list \
        CHAIN 2 0 [lrepeat 2 $sweep_mim_min_w] {} \
        LOOP 3 1 [lrepeat 3 $sweep_mim_min_w] {} \
        BLOOP 3 1 {} [list $sweep_mos_min_w $sweep_mos_min_l 1] \
        BCHAIN 2 0 [lrepeat 2 $sweep_mim_min_w] [list $sweep_mos_typical_w $sweep_mos_typical_l 2]] {
    set buckets {}
    if {$bucket ne ""} {
        set buckets [list -bucket $bucket -bucket_gate G$taps]
    }
    set chain [sugar::invchain -stages $stages -ring $ring -nmos $device -pmos $device -x $x \
        -loads $loads -load_l $sweep_mim_min_l {*}$buckets -reset $reset \
        -taps $taps -supply V$taps -ground VSS -reset_net R$taps]
    lappend guards [sugar::guardring -box [dict get $chain core] -width $width -type ptap -net VSS]
    set x [expr {[lindex [dict get $chain bbox] 2] + 2 * $width + $sugar::rules(capm.11) + 0.5}]
}

# Join the substrate rings along the ground rails
foreach first [lrange $guards 0 end-1] second [lrange $guards 1 end] {
    lassign [dict get $first outer] a b c d
    lassign [dict get $second outer] e f g h
    sugar::pin -name VSS -layer m1 -box [list $c $b $e [expr {$b + $width}]]
}
