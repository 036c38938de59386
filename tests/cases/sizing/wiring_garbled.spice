* A capacitor value that is not a number
.subckt cco_ring TAP0 TAP1 TAP2 RING VSS
C0 TAP0 VSS 10e-15
C1 TAP1 VSS ten
C2 TAP2 VSS 1e-14
.ends
