v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -30 220 -60 {lab=N1_D}
C {lab_pin.sym} 220 -60 0 1 {name=l1 lab=N1_D}
N 180 0 150 0 {lab=N1_G}
C {lab_pin.sym} 150 0 0 0 {name=l2 lab=N1_G}
N 220 30 220 60 {lab=N1_S}
C {lab_pin.sym} 220 60 0 1 {name=l3 lab=N1_S}
N 220 0 250 0 {lab=VSS}
C {lab_pin.sym} 250 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 -30 420 -60 {lab=N2_D}
C {lab_pin.sym} 420 -60 0 1 {name=l5 lab=N2_D}
N 380 0 350 0 {lab=N2_G}
C {lab_pin.sym} 350 0 0 0 {name=l6 lab=N2_G}
N 420 30 420 60 {lab=N2_S}
C {lab_pin.sym} 420 60 0 1 {name=l7 lab=N2_S}
N 420 0 450 0 {lab=VSS}
C {lab_pin.sym} 450 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP1
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -270 220 -240 {lab=P1_D}
C {lab_pin.sym} 220 -240 0 1 {name=l9 lab=P1_D}
N 180 -300 150 -300 {lab=P1_G}
C {lab_pin.sym} 150 -300 0 0 {name=l10 lab=P1_G}
N 220 -330 220 -360 {lab=P1_S}
C {lab_pin.sym} 220 -360 0 1 {name=l11 lab=P1_S}
N 220 -300 250 -300 {lab=VDD}
C {lab_pin.sym} 250 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP2
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -270 420 -240 {lab=P2_D}
C {lab_pin.sym} 420 -240 0 1 {name=l13 lab=P2_D}
N 380 -300 350 -300 {lab=P2_G}
C {lab_pin.sym} 350 -300 0 0 {name=l14 lab=P2_G}
N 420 -330 420 -360 {lab=P2_S}
C {lab_pin.sym} 420 -360 0 1 {name=l15 lab=P2_S}
N 420 -300 450 -300 {lab=VDD}
C {lab_pin.sym} 450 -300 0 1 {name=l16 lab=VDD}
C {iopin.sym} -100 -470 0 0 {name=p1 lab=N1_G}
C {iopin.sym} -100 -440 0 0 {name=p2 lab=N1_D}
C {iopin.sym} -100 -410 0 0 {name=p3 lab=N1_S}
C {iopin.sym} -100 -380 0 0 {name=p4 lab=N2_G}
C {iopin.sym} -100 -350 0 0 {name=p5 lab=N2_D}
C {iopin.sym} -100 -320 0 0 {name=p6 lab=N2_S}
C {iopin.sym} -100 -290 0 0 {name=p7 lab=P1_G}
C {iopin.sym} -100 -260 0 0 {name=p8 lab=P1_D}
C {iopin.sym} -100 -230 0 0 {name=p9 lab=P1_S}
C {iopin.sym} -100 -200 0 0 {name=p10 lab=P2_G}
C {iopin.sym} -100 -170 0 0 {name=p11 lab=P2_D}
C {iopin.sym} -100 -140 0 0 {name=p12 lab=P2_S}
C {iopin.sym} -100 -110 0 0 {name=p13 lab=VDD}
C {iopin.sym} -100 -80 0 0 {name=p14 lab=VSS}
