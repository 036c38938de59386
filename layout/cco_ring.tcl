# Current-controlled ring

set loads {}
set bucket_fingers {}
for {set stage 0} {$stage < $ring_stages} {incr stage} {
    set node [expr {($stage + 1) % $ring_stages}]
    lappend loads $ring_load_w($node)
    lappend bucket_fingers $ring_bucket_fingers($node)
}

# Draw the ring with a bucket and a MIM trim on every node
set ring [sugar::invchain -stages $ring_stages -ring 1 \
    -nmos [list $ring_nmos_w $ring_nmos_l $ring_nmos_fingers] \
    -pmos [list $ring_pmos_w $ring_pmos_l $ring_pmos_fingers] \
    -loads $loads -load_l $ring_load_l \
    -bucket [list $ring_bucket_w $ring_bucket_l $bucket_fingers] -bucket_gate VB \
    -reset [list $ring_reset_w $ring_reset_l] \
    -taps TAP -supply RING -ground VSS -reset_net RST]

# Stand the VB diode on the bucket gate bus, its gate bar in line with the buckets' bars
lassign [dict get $ring bucket_gate box] bus_left bus_low bus_right bus_high
set bucket [lindex [dict get $ring buckets] 0]
set diode_y [expr {$bus_high + $bus_low - [lindex [dict get $bucket diffusion] 3]}]
set diode [sugar::diode -type nfet_01v8_lvt -w $ring_diode_w -l $ring_diode_l -series $ring_diode_series \
    -x [lindex [dict get $bucket diffusion] 0] -y $diode_y -gate_side bottom \
    -drain VB -source VSS -body VSS]

# Surround both with the substrate tie, an li space above the diode's source bars
lassign [dict get $ring core] left bottom right top
lassign [dict get $diode bbox] a b c d
set guard_top [expr {max($top, $d + 0.3)}]
sugar::guardring -box [list $left $bottom $right $guard_top] -width 0.6 -type ptap -net VSS

# Tie the lowest diode unit's source bar up to the guard ring
lassign [dict get $diode source box] a b c d
set source_x [lindex [dict get $diode source x] 0]
sugar::paint li [expr {$source_x - 0.085}] $b [expr {$source_x + 0.085}] $guard_top
