v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1
model=cap_mim_m3_1
W="tcleval($sweep_mim_min_w)"
L="tcleval($sweep_mim_min_l)"
MF=1
spiceprefix=X
}
N 200 -30 200 -50 {lab=C1_TOP}
C {lab_pin.sym} 200 -50 0 1 {name=l1 lab=C1_TOP}
N 200 30 200 50 {lab=C1_BOTTOM}
C {lab_pin.sym} 200 50 0 1 {name=l2 lab=C1_BOTTOM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2
model=cap_mim_m3_1
W="tcleval($sweep_mim_typical_w)"
L="tcleval($sweep_mim_typical_l)"
MF=1
spiceprefix=X
}
N 400 -30 400 -50 {lab=C2_TOP}
C {lab_pin.sym} 400 -50 0 1 {name=l3 lab=C2_TOP}
N 400 30 400 50 {lab=C2_BOTTOM}
C {lab_pin.sym} 400 50 0 1 {name=l4 lab=C2_BOTTOM}
C {iopin.sym} -100 -170 0 0 {name=p1 lab=C1_TOP}
C {iopin.sym} -100 -140 0 0 {name=p2 lab=C1_BOTTOM}
C {iopin.sym} -100 -110 0 0 {name=p3 lab=C2_TOP}
C {iopin.sym} -100 -80 0 0 {name=p4 lab=C2_BOTTOM}
