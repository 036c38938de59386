v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MPC0
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -370 220 -340 {lab=CHAIN1}
C {lab_pin.sym} 220 -340 0 1 {name=l1 lab=CHAIN1}
N 180 -400 150 -400 {lab=CHAIN0}
C {lab_pin.sym} 150 -400 0 0 {name=l2 lab=CHAIN0}
N 220 -430 220 -460 {lab=VCHAIN}
C {lab_pin.sym} 220 -460 0 1 {name=l3 lab=VCHAIN}
N 220 -400 250 -400 {lab=VCHAIN}
C {lab_pin.sym} 250 -400 0 1 {name=l4 lab=VCHAIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MNC0
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -280 220 -310 {lab=CHAIN1}
C {lab_pin.sym} 220 -310 0 1 {name=l5 lab=CHAIN1}
N 180 -250 150 -250 {lab=CHAIN0}
C {lab_pin.sym} 150 -250 0 0 {name=l6 lab=CHAIN0}
N 220 -220 220 -190 {lab=VSS}
C {lab_pin.sym} 220 -190 0 1 {name=l7 lab=VSS}
N 220 -250 250 -250 {lab=VSS}
C {lab_pin.sym} 250 -250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CC0
model=cap_mim_m3_1
W="tcleval($sweep_mim_min_w)"
L="tcleval($sweep_mim_min_l)"
MF=1
spiceprefix=X
}
N 200 -130 200 -150 {lab=CHAIN1}
C {lab_pin.sym} 200 -150 0 1 {name=l9 lab=CHAIN1}
N 200 -70 200 -50 {lab=VSS}
C {lab_pin.sym} 200 -50 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MPC1
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -370 420 -340 {lab=CHAIN2}
C {lab_pin.sym} 420 -340 0 1 {name=l11 lab=CHAIN2}
N 380 -400 350 -400 {lab=CHAIN1}
C {lab_pin.sym} 350 -400 0 0 {name=l12 lab=CHAIN1}
N 420 -430 420 -460 {lab=VCHAIN}
C {lab_pin.sym} 420 -460 0 1 {name=l13 lab=VCHAIN}
N 420 -400 450 -400 {lab=VCHAIN}
C {lab_pin.sym} 450 -400 0 1 {name=l14 lab=VCHAIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MNC1
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 -280 420 -310 {lab=CHAIN2}
C {lab_pin.sym} 420 -310 0 1 {name=l15 lab=CHAIN2}
N 380 -250 350 -250 {lab=CHAIN1}
C {lab_pin.sym} 350 -250 0 0 {name=l16 lab=CHAIN1}
N 420 -220 420 -190 {lab=VSS}
C {lab_pin.sym} 420 -190 0 1 {name=l17 lab=VSS}
N 420 -250 450 -250 {lab=VSS}
C {lab_pin.sym} 450 -250 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CC1
model=cap_mim_m3_1
W="tcleval($sweep_mim_min_w)"
L="tcleval($sweep_mim_min_l)"
MF=1
spiceprefix=X
}
N 400 -130 400 -150 {lab=CHAIN2}
C {lab_pin.sym} 400 -150 0 1 {name=l19 lab=CHAIN2}
N 400 -70 400 -50 {lab=VSS}
C {lab_pin.sym} 400 -50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MRC
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 70 220 40 {lab=CHAIN0}
C {lab_pin.sym} 220 40 0 1 {name=l21 lab=CHAIN0}
N 180 100 150 100 {lab=RCHAIN}
C {lab_pin.sym} 150 100 0 0 {name=l22 lab=RCHAIN}
N 220 130 220 160 {lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l23 lab=VSS}
N 220 100 250 100 {lab=VSS}
C {lab_pin.sym} 250 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MPL0
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 530 220 560 {lab=LOOP1}
C {lab_pin.sym} 220 560 0 1 {name=l25 lab=LOOP1}
N 180 500 150 500 {lab=LOOP0}
C {lab_pin.sym} 150 500 0 0 {name=l26 lab=LOOP0}
N 220 470 220 440 {lab=VLOOP}
C {lab_pin.sym} 220 440 0 1 {name=l27 lab=VLOOP}
N 220 500 250 500 {lab=VLOOP}
C {lab_pin.sym} 250 500 0 1 {name=l28 lab=VLOOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 650 0 0 {name=MNL0
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 620 220 590 {lab=LOOP1}
C {lab_pin.sym} 220 590 0 1 {name=l29 lab=LOOP1}
N 180 650 150 650 {lab=LOOP0}
C {lab_pin.sym} 150 650 0 0 {name=l30 lab=LOOP0}
N 220 680 220 710 {lab=VSS}
C {lab_pin.sym} 220 710 0 1 {name=l31 lab=VSS}
N 220 650 250 650 {lab=VSS}
C {lab_pin.sym} 250 650 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CL0
model=cap_mim_m3_1
W="tcleval($sweep_mim_min_w)"
L="tcleval($sweep_mim_min_l)"
MF=1
spiceprefix=X
}
N 200 770 200 750 {lab=LOOP1}
C {lab_pin.sym} 200 750 0 1 {name=l33 lab=LOOP1}
N 200 830 200 850 {lab=VSS}
C {lab_pin.sym} 200 850 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MPL1
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 530 420 560 {lab=LOOP2}
C {lab_pin.sym} 420 560 0 1 {name=l35 lab=LOOP2}
N 380 500 350 500 {lab=LOOP1}
C {lab_pin.sym} 350 500 0 0 {name=l36 lab=LOOP1}
N 420 470 420 440 {lab=VLOOP}
C {lab_pin.sym} 420 440 0 1 {name=l37 lab=VLOOP}
N 420 500 450 500 {lab=VLOOP}
C {lab_pin.sym} 450 500 0 1 {name=l38 lab=VLOOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=MNL1
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 620 420 590 {lab=LOOP2}
C {lab_pin.sym} 420 590 0 1 {name=l39 lab=LOOP2}
N 380 650 350 650 {lab=LOOP1}
C {lab_pin.sym} 350 650 0 0 {name=l40 lab=LOOP1}
N 420 680 420 710 {lab=VSS}
C {lab_pin.sym} 420 710 0 1 {name=l41 lab=VSS}
N 420 650 450 650 {lab=VSS}
C {lab_pin.sym} 450 650 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CL1
model=cap_mim_m3_1
W="tcleval($sweep_mim_min_w)"
L="tcleval($sweep_mim_min_l)"
MF=1
spiceprefix=X
}
N 400 770 400 750 {lab=LOOP2}
C {lab_pin.sym} 400 750 0 1 {name=l43 lab=LOOP2}
N 400 830 400 850 {lab=VSS}
C {lab_pin.sym} 400 850 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MPL2
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 530 620 560 {lab=LOOP0}
C {lab_pin.sym} 620 560 0 1 {name=l45 lab=LOOP0}
N 580 500 550 500 {lab=LOOP2}
C {lab_pin.sym} 550 500 0 0 {name=l46 lab=LOOP2}
N 620 470 620 440 {lab=VLOOP}
C {lab_pin.sym} 620 440 0 1 {name=l47 lab=VLOOP}
N 620 500 650 500 {lab=VLOOP}
C {lab_pin.sym} 650 500 0 1 {name=l48 lab=VLOOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 650 0 0 {name=MNL2
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 620 620 590 {lab=LOOP0}
C {lab_pin.sym} 620 590 0 1 {name=l49 lab=LOOP0}
N 580 650 550 650 {lab=LOOP2}
C {lab_pin.sym} 550 650 0 0 {name=l50 lab=LOOP2}
N 620 680 620 710 {lab=VSS}
C {lab_pin.sym} 620 710 0 1 {name=l51 lab=VSS}
N 620 650 650 650 {lab=VSS}
C {lab_pin.sym} 650 650 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CL2
model=cap_mim_m3_1
W="tcleval($sweep_mim_min_w)"
L="tcleval($sweep_mim_min_l)"
MF=1
spiceprefix=X
}
N 600 770 600 750 {lab=LOOP0}
C {lab_pin.sym} 600 750 0 1 {name=l53 lab=LOOP0}
N 600 830 600 850 {lab=VSS}
C {lab_pin.sym} 600 850 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MRL
W="tcleval($sweep_mos_min_w)"
L="tcleval($sweep_mos_min_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 970 220 940 {lab=LOOP0}
C {lab_pin.sym} 220 940 0 1 {name=l55 lab=LOOP0}
N 180 1000 150 1000 {lab=RLOOP}
C {lab_pin.sym} 150 1000 0 0 {name=l56 lab=RLOOP}
N 220 1030 220 1060 {lab=VSS}
C {lab_pin.sym} 220 1060 0 1 {name=l57 lab=VSS}
N 220 1000 250 1000 {lab=VSS}
C {lab_pin.sym} 250 1000 0 1 {name=l58 lab=VSS}
C {iopin.sym} -100 -470 0 0 {name=p1 lab=CHAIN0}
C {iopin.sym} -100 -440 0 0 {name=p2 lab=CHAIN1}
C {iopin.sym} -100 -410 0 0 {name=p3 lab=CHAIN2}
C {iopin.sym} -100 -380 0 0 {name=p4 lab=VCHAIN}
C {iopin.sym} -100 -350 0 0 {name=p5 lab=RCHAIN}
C {iopin.sym} -100 -320 0 0 {name=p6 lab=LOOP0}
C {iopin.sym} -100 -290 0 0 {name=p7 lab=LOOP1}
C {iopin.sym} -100 -260 0 0 {name=p8 lab=LOOP2}
C {iopin.sym} -100 -230 0 0 {name=p9 lab=VLOOP}
C {iopin.sym} -100 -200 0 0 {name=p10 lab=RLOOP}
C {iopin.sym} -100 -170 0 0 {name=p11 lab=VSS}
