# Current-controlled ring

set loads {}
for {set stage 0} {$stage < $ring_stages} {incr stage} {
    lappend loads $ring_load_w([expr {($stage + 1) % $ring_stages}])
}

# Draw the ring
set ring [sugar::invchain -stages $ring_stages -ring 1 \
    -nmos [list $ring_nmos_w $ring_nmos_l $ring_nmos_fingers] \
    -pmos [list $ring_pmos_w $ring_pmos_l $ring_pmos_fingers] \
    -loads $loads -load_l $ring_load_l -reset [list $ring_reset_w $ring_reset_l] \
    -taps TAP -supply RING -ground VSS -reset_net RST]

# Surround it with the substrate tie
sugar::guardring -box [dict get $ring core] -width 0.6 -type ptap -net VSS
