# Sampler sizes

# Input pairs, each side two 0.42 um units of sugar::ccpair, kept small to cut the kick into the taps
set sampler_input_w 0.84
set sampler_input_l 0.35

# Current limiters, always on, so that each input pair integrates near threshold
set sampler_limit_nmos_l 2.0
set sampler_limit_pmos_l 4.0

# Switches and latch, every PMOS that can leak from VDD at 1 um
set sampler_nmos_w 0.42
set sampler_nmos_l 0.35
set sampler_pmos_w 0.42
set sampler_pmos_l 1.0
