* Three taps, coupling and ground capacitors in two notations
.subckt cco_ring TAP0 TAP1 TAP2 RING VSS
C0 TAP0 VSS 10e-15
C1 TAP0 TAP1 2f
C2 TAP1 VSS 8.5e-15
C3 TAP2 RING 500a
C4 TAP2 VSS 1.05e-14
C5 RING VSS 4e-14
.ends
