# Sizes of the digital part

# Draw every gate of the digital part with these devices, a finger each. Every PMOS has L of 1 um, since an off
# pfet_01v8_lvt of L 0.35 um leaks about 0.5 uA at ff and 125 C and one of 1 um about 8 nA (stage sizing, fact 1).
set digital_nmos_w 0.42
set digital_nmos_l 0.35
set digital_nmos_fingers 1
set digital_pmos_w 0.42
set digital_pmos_l 1.0
set digital_pmos_fingers 1

# Clock driver, A and C small, B and D large, each output loaded by the 30 samplers and their wiring
set clock_small_nmos_w $digital_nmos_w
set clock_small_nmos_l $digital_nmos_l
set clock_small_nmos_fingers 8
set clock_small_pmos_w $digital_pmos_w
set clock_small_pmos_l $digital_pmos_l
set clock_small_pmos_fingers 8
set clock_large_nmos_w 0.84
set clock_large_nmos_l 0.35
set clock_large_nmos_fingers 4
set clock_large_pmos_w 1.0
set clock_large_pmos_l 1.0
set clock_large_pmos_fingers 8
