# Sampler PMOS input pair

# Draw the pair in a cell of its own, so that the sampler can stand it upside down
set pair [sugar::ccpair -type pfet_01v8_lvt -w [expr {$sampler_input_w / 2.0}] -l $sampler_input_l \
    -gate_a INP -gate_b INN -drain_a DPP -drain_b DPN -source TP -body VDD]

# Label the rails
foreach terminal {gate_a gate_b drain_a drain_b source} {
    sugar::pin -name [dict get $pair $terminal net] -layer m2 -box [dict get $pair $terminal box]
}
