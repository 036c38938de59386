# Sizes of the sweep cells

# Transistors at the smallest model and at a typical size, per finger
set sweep_mos_min_w 0.42
set sweep_mos_min_l 0.35
set sweep_mos_typical_w 2.0
set sweep_mos_typical_l 1.0

# MIM capacitors at the kit's smallest and at a typical size
set sweep_mim_min_w 2.0
set sweep_mim_min_l 2.0
set sweep_mim_typical_w 6.0
set sweep_mim_typical_l 4.0

# Guard ring widths, the smallest that holds a contact and the width around cco_ring
set sweep_ring_min_width 0.41
set sweep_ring_typical_width 0.6

# Diode-connected devices, the typical one as units in series
set sweep_diode_series 3

# Gate rows, each a size and a finger count for every device of its gates
set sweep_gate_rows [list \
    $sweep_mos_min_w $sweep_mos_min_l 1 \
    $sweep_mos_min_w $sweep_mos_min_l 2 \
    $sweep_mos_typical_w $sweep_mos_typical_l 2 \
    $sweep_mos_typical_w $sweep_mos_typical_l 3]
