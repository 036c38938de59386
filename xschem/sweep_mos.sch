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
W="tcleval([expr 2 * $sweep_mos_min_w])"
L="tcleval($sweep_mos_min_l)"
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN3
W="tcleval([expr 3 * $sweep_mos_min_w])"
L="tcleval($sweep_mos_min_l)"
nf=3
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 -30 620 -60 {lab=N3_D}
C {lab_pin.sym} 620 -60 0 1 {name=l9 lab=N3_D}
N 580 0 550 0 {lab=N3_G}
C {lab_pin.sym} 550 0 0 0 {name=l10 lab=N3_G}
N 620 30 620 60 {lab=N3_S}
C {lab_pin.sym} 620 60 0 1 {name=l11 lab=N3_S}
N 620 0 650 0 {lab=VSS}
C {lab_pin.sym} 650 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN4
W="tcleval($sweep_mos_typical_w)"
L="tcleval($sweep_mos_typical_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 -30 820 -60 {lab=N4_D}
C {lab_pin.sym} 820 -60 0 1 {name=l13 lab=N4_D}
N 780 0 750 0 {lab=N4_G}
C {lab_pin.sym} 750 0 0 0 {name=l14 lab=N4_G}
N 820 30 820 60 {lab=N4_S}
C {lab_pin.sym} 820 60 0 1 {name=l15 lab=N4_S}
N 820 0 850 0 {lab=VSS}
C {lab_pin.sym} 850 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN5
W="tcleval([expr 2 * $sweep_mos_typical_w])"
L="tcleval($sweep_mos_typical_l)"
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 -30 1020 -60 {lab=N5_D}
C {lab_pin.sym} 1020 -60 0 1 {name=l17 lab=N5_D}
N 980 0 950 0 {lab=N5_G}
C {lab_pin.sym} 950 0 0 0 {name=l18 lab=N5_G}
N 1020 30 1020 60 {lab=N5_S}
C {lab_pin.sym} 1020 60 0 1 {name=l19 lab=N5_S}
N 1020 0 1050 0 {lab=VSS}
C {lab_pin.sym} 1050 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN6
W="tcleval([expr 3 * $sweep_mos_typical_w])"
L="tcleval($sweep_mos_typical_l)"
nf=3
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1220 -30 1220 -60 {lab=N6_D}
C {lab_pin.sym} 1220 -60 0 1 {name=l21 lab=N6_D}
N 1180 0 1150 0 {lab=N6_G}
C {lab_pin.sym} 1150 0 0 0 {name=l22 lab=N6_G}
N 1220 30 1220 60 {lab=N6_S}
C {lab_pin.sym} 1220 60 0 1 {name=l23 lab=N6_S}
N 1220 0 1250 0 {lab=VSS}
C {lab_pin.sym} 1250 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP1
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -270 220 -240 {lab=P1_D}
C {lab_pin.sym} 220 -240 0 1 {name=l25 lab=P1_D}
N 180 -300 150 -300 {lab=P1_G}
C {lab_pin.sym} 150 -300 0 0 {name=l26 lab=P1_G}
N 220 -330 220 -360 {lab=P1_S}
C {lab_pin.sym} 220 -360 0 1 {name=l27 lab=P1_S}
N 220 -300 250 -300 {lab=VDD}
C {lab_pin.sym} 250 -300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP2
W="tcleval([expr 2 * $sweep_mos_min_w])"
L="tcleval($sweep_mos_min_l)"
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -270 420 -240 {lab=P2_D}
C {lab_pin.sym} 420 -240 0 1 {name=l29 lab=P2_D}
N 380 -300 350 -300 {lab=P2_G}
C {lab_pin.sym} 350 -300 0 0 {name=l30 lab=P2_G}
N 420 -330 420 -360 {lab=P2_S}
C {lab_pin.sym} 420 -360 0 1 {name=l31 lab=P2_S}
N 420 -300 450 -300 {lab=VDD}
C {lab_pin.sym} 450 -300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP3
W="tcleval([expr 3 * $sweep_mos_min_w])"
L="tcleval($sweep_mos_min_l)"
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -270 620 -240 {lab=P3_D}
C {lab_pin.sym} 620 -240 0 1 {name=l33 lab=P3_D}
N 580 -300 550 -300 {lab=P3_G}
C {lab_pin.sym} 550 -300 0 0 {name=l34 lab=P3_G}
N 620 -330 620 -360 {lab=P3_S}
C {lab_pin.sym} 620 -360 0 1 {name=l35 lab=P3_S}
N 620 -300 650 -300 {lab=VDD}
C {lab_pin.sym} 650 -300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MP4
W="tcleval($sweep_mos_typical_w)"
L="tcleval($sweep_mos_typical_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 820 -270 820 -240 {lab=P4_D}
C {lab_pin.sym} 820 -240 0 1 {name=l37 lab=P4_D}
N 780 -300 750 -300 {lab=P4_G}
C {lab_pin.sym} 750 -300 0 0 {name=l38 lab=P4_G}
N 820 -330 820 -360 {lab=P4_S}
C {lab_pin.sym} 820 -360 0 1 {name=l39 lab=P4_S}
N 820 -300 850 -300 {lab=VDD}
C {lab_pin.sym} 850 -300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MP5
W="tcleval([expr 2 * $sweep_mos_typical_w])"
L="tcleval($sweep_mos_typical_l)"
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1020 -270 1020 -240 {lab=P5_D}
C {lab_pin.sym} 1020 -240 0 1 {name=l41 lab=P5_D}
N 980 -300 950 -300 {lab=P5_G}
C {lab_pin.sym} 950 -300 0 0 {name=l42 lab=P5_G}
N 1020 -330 1020 -360 {lab=P5_S}
C {lab_pin.sym} 1020 -360 0 1 {name=l43 lab=P5_S}
N 1020 -300 1050 -300 {lab=VDD}
C {lab_pin.sym} 1050 -300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP6
W="tcleval([expr 3 * $sweep_mos_typical_w])"
L="tcleval($sweep_mos_typical_l)"
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 -270 1220 -240 {lab=P6_D}
C {lab_pin.sym} 1220 -240 0 1 {name=l45 lab=P6_D}
N 1180 -300 1150 -300 {lab=P6_G}
C {lab_pin.sym} 1150 -300 0 0 {name=l46 lab=P6_G}
N 1220 -330 1220 -360 {lab=P6_S}
C {lab_pin.sym} 1220 -360 0 1 {name=l47 lab=P6_S}
N 1220 -300 1250 -300 {lab=VDD}
C {lab_pin.sym} 1250 -300 0 1 {name=l48 lab=VDD}
C {iopin.sym} -100 -470 0 0 {name=p1 lab=N1_G}
C {iopin.sym} -100 -440 0 0 {name=p2 lab=N1_D}
C {iopin.sym} -100 -410 0 0 {name=p3 lab=N1_S}
C {iopin.sym} -100 -380 0 0 {name=p4 lab=N2_G}
C {iopin.sym} -100 -350 0 0 {name=p5 lab=N2_D}
C {iopin.sym} -100 -320 0 0 {name=p6 lab=N2_S}
C {iopin.sym} -100 -290 0 0 {name=p7 lab=N3_G}
C {iopin.sym} -100 -260 0 0 {name=p8 lab=N3_D}
C {iopin.sym} -100 -230 0 0 {name=p9 lab=N3_S}
C {iopin.sym} -100 -200 0 0 {name=p10 lab=N4_G}
C {iopin.sym} -100 -170 0 0 {name=p11 lab=N4_D}
C {iopin.sym} -100 -140 0 0 {name=p12 lab=N4_S}
C {iopin.sym} -100 -110 0 0 {name=p13 lab=N5_G}
C {iopin.sym} -100 -80 0 0 {name=p14 lab=N5_D}
C {iopin.sym} -100 -50 0 0 {name=p15 lab=N5_S}
C {iopin.sym} -100 -20 0 0 {name=p16 lab=N6_G}
C {iopin.sym} -100 10 0 0 {name=p17 lab=N6_D}
C {iopin.sym} -100 40 0 0 {name=p18 lab=N6_S}
C {iopin.sym} -100 70 0 0 {name=p19 lab=P1_G}
C {iopin.sym} -100 100 0 0 {name=p20 lab=P1_D}
C {iopin.sym} -100 130 0 0 {name=p21 lab=P1_S}
C {iopin.sym} -100 160 0 0 {name=p22 lab=P2_G}
C {iopin.sym} -100 190 0 0 {name=p23 lab=P2_D}
C {iopin.sym} -100 220 0 0 {name=p24 lab=P2_S}
C {iopin.sym} -100 250 0 0 {name=p25 lab=P3_G}
C {iopin.sym} -100 280 0 0 {name=p26 lab=P3_D}
C {iopin.sym} -100 310 0 0 {name=p27 lab=P3_S}
C {iopin.sym} -100 340 0 0 {name=p28 lab=P4_G}
C {iopin.sym} -100 370 0 0 {name=p29 lab=P4_D}
C {iopin.sym} -100 400 0 0 {name=p30 lab=P4_S}
C {iopin.sym} -100 430 0 0 {name=p31 lab=P5_G}
C {iopin.sym} -100 460 0 0 {name=p32 lab=P5_D}
C {iopin.sym} -100 490 0 0 {name=p33 lab=P5_S}
C {iopin.sym} -100 520 0 0 {name=p34 lab=P6_G}
C {iopin.sym} -100 550 0 0 {name=p35 lab=P6_D}
C {iopin.sym} -100 580 0 0 {name=p36 lab=P6_S}
C {iopin.sym} -100 610 0 0 {name=p37 lab=VDD}
C {iopin.sym} -100 640 0 0 {name=p38 lab=VSS}
