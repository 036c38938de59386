* No capacitor on TAP2
.subckt cco_ring TAP0 TAP1 TAP2 RING VSS
C0 TAP0 VSS 10e-15
C1 TAP1 VSS 9e-15
.ends
