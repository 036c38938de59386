v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} 0 -220 0 0 0.5 0.5 {}
T {Every unit is four segments in series, as the layout draws it in four rows. The pattern D A B B A R A B B A D is in layout/bias_mirror.tcl.} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MD0_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -30 120 -40 {lab=VDD}
C {lab_pin.sym} 120 -40 0 1 {name=l1 lab=VDD}
N 120 30 120 40 {lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l2 lab=VDD}
N 80 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=VDD}
N 120 0 150 0 {lab=VDD}
C {lab_pin.sym} 150 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MD0_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 70 120 60 {lab=VDD}
C {lab_pin.sym} 120 60 0 1 {name=l5 lab=VDD}
N 120 130 120 140 {lab=VDD}
C {lab_pin.sym} 120 140 0 1 {name=l6 lab=VDD}
N 80 100 60 100 {lab=VDD}
C {lab_pin.sym} 60 100 0 0 {name=l7 lab=VDD}
N 120 100 150 100 {lab=VDD}
C {lab_pin.sym} 150 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MD0_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 170 120 160 {lab=VDD}
C {lab_pin.sym} 120 160 0 1 {name=l9 lab=VDD}
N 120 230 120 240 {lab=VDD}
C {lab_pin.sym} 120 240 0 1 {name=l10 lab=VDD}
N 80 200 60 200 {lab=VDD}
C {lab_pin.sym} 60 200 0 0 {name=l11 lab=VDD}
N 120 200 150 200 {lab=VDD}
C {lab_pin.sym} 150 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MD0_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 270 120 260 {lab=VDD}
C {lab_pin.sym} 120 260 0 1 {name=l13 lab=VDD}
N 120 330 120 340 {lab=VDD}
C {lab_pin.sym} 120 340 0 1 {name=l14 lab=VDD}
N 80 300 60 300 {lab=VDD}
C {lab_pin.sym} 60 300 0 0 {name=l15 lab=VDD}
N 120 300 150 300 {lab=VDD}
C {lab_pin.sym} 150 300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MA0_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -30 280 -40 {lab=VDD}
C {lab_pin.sym} 280 -40 0 1 {name=l17 lab=VDD}
N 280 30 280 40 {lab=A0_1}
C {lab_pin.sym} 280 40 0 1 {name=l18 lab=A0_1}
N 240 0 220 0 {lab=IBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l19 lab=IBIAS}
N 280 0 310 0 {lab=VDD}
C {lab_pin.sym} 310 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 100 0 0 {name=MA0_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 70 280 60 {lab=A0_1}
C {lab_pin.sym} 280 60 0 1 {name=l21 lab=A0_1}
N 280 130 280 140 {lab=A0_2}
C {lab_pin.sym} 280 140 0 1 {name=l22 lab=A0_2}
N 240 100 220 100 {lab=IBIAS}
C {lab_pin.sym} 220 100 0 0 {name=l23 lab=IBIAS}
N 280 100 310 100 {lab=VDD}
C {lab_pin.sym} 310 100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MA0_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 170 280 160 {lab=A0_2}
C {lab_pin.sym} 280 160 0 1 {name=l25 lab=A0_2}
N 280 230 280 240 {lab=A0_3}
C {lab_pin.sym} 280 240 0 1 {name=l26 lab=A0_3}
N 240 200 220 200 {lab=IBIAS}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=IBIAS}
N 280 200 310 200 {lab=VDD}
C {lab_pin.sym} 310 200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=MA0_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 270 280 260 {lab=A0_3}
C {lab_pin.sym} 280 260 0 1 {name=l29 lab=A0_3}
N 280 330 280 340 {lab=OUTP}
C {lab_pin.sym} 280 340 0 1 {name=l30 lab=OUTP}
N 240 300 220 300 {lab=IBIAS}
C {lab_pin.sym} 220 300 0 0 {name=l31 lab=IBIAS}
N 280 300 310 300 {lab=VDD}
C {lab_pin.sym} 310 300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MB0_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 440 -30 440 -40 {lab=VDD}
C {lab_pin.sym} 440 -40 0 1 {name=l33 lab=VDD}
N 440 30 440 40 {lab=B0_1}
C {lab_pin.sym} 440 40 0 1 {name=l34 lab=B0_1}
N 400 0 380 0 {lab=IBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l35 lab=IBIAS}
N 440 0 470 0 {lab=VDD}
C {lab_pin.sym} 470 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 0 {name=MB0_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 440 70 440 60 {lab=B0_1}
C {lab_pin.sym} 440 60 0 1 {name=l37 lab=B0_1}
N 440 130 440 140 {lab=B0_2}
C {lab_pin.sym} 440 140 0 1 {name=l38 lab=B0_2}
N 400 100 380 100 {lab=IBIAS}
C {lab_pin.sym} 380 100 0 0 {name=l39 lab=IBIAS}
N 440 100 470 100 {lab=VDD}
C {lab_pin.sym} 470 100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=MB0_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 440 170 440 160 {lab=B0_2}
C {lab_pin.sym} 440 160 0 1 {name=l41 lab=B0_2}
N 440 230 440 240 {lab=B0_3}
C {lab_pin.sym} 440 240 0 1 {name=l42 lab=B0_3}
N 400 200 380 200 {lab=IBIAS}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=IBIAS}
N 440 200 470 200 {lab=VDD}
C {lab_pin.sym} 470 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=MB0_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 440 270 440 260 {lab=B0_3}
C {lab_pin.sym} 440 260 0 1 {name=l45 lab=B0_3}
N 440 330 440 340 {lab=OUTN}
C {lab_pin.sym} 440 340 0 1 {name=l46 lab=OUTN}
N 400 300 380 300 {lab=IBIAS}
C {lab_pin.sym} 380 300 0 0 {name=l47 lab=IBIAS}
N 440 300 470 300 {lab=VDD}
C {lab_pin.sym} 470 300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=MB1_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 -30 600 -40 {lab=VDD}
C {lab_pin.sym} 600 -40 0 1 {name=l49 lab=VDD}
N 600 30 600 40 {lab=B1_1}
C {lab_pin.sym} 600 40 0 1 {name=l50 lab=B1_1}
N 560 0 540 0 {lab=IBIAS}
C {lab_pin.sym} 540 0 0 0 {name=l51 lab=IBIAS}
N 600 0 630 0 {lab=VDD}
C {lab_pin.sym} 630 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 100 0 0 {name=MB1_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 70 600 60 {lab=B1_1}
C {lab_pin.sym} 600 60 0 1 {name=l53 lab=B1_1}
N 600 130 600 140 {lab=B1_2}
C {lab_pin.sym} 600 140 0 1 {name=l54 lab=B1_2}
N 560 100 540 100 {lab=IBIAS}
C {lab_pin.sym} 540 100 0 0 {name=l55 lab=IBIAS}
N 600 100 630 100 {lab=VDD}
C {lab_pin.sym} 630 100 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 200 0 0 {name=MB1_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 170 600 160 {lab=B1_2}
C {lab_pin.sym} 600 160 0 1 {name=l57 lab=B1_2}
N 600 230 600 240 {lab=B1_3}
C {lab_pin.sym} 600 240 0 1 {name=l58 lab=B1_3}
N 560 200 540 200 {lab=IBIAS}
C {lab_pin.sym} 540 200 0 0 {name=l59 lab=IBIAS}
N 600 200 630 200 {lab=VDD}
C {lab_pin.sym} 630 200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 300 0 0 {name=MB1_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 270 600 260 {lab=B1_3}
C {lab_pin.sym} 600 260 0 1 {name=l61 lab=B1_3}
N 600 330 600 340 {lab=OUTN}
C {lab_pin.sym} 600 340 0 1 {name=l62 lab=OUTN}
N 560 300 540 300 {lab=IBIAS}
C {lab_pin.sym} 540 300 0 0 {name=l63 lab=IBIAS}
N 600 300 630 300 {lab=VDD}
C {lab_pin.sym} 630 300 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 0 0 0 {name=MA1_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 760 -30 760 -40 {lab=VDD}
C {lab_pin.sym} 760 -40 0 1 {name=l65 lab=VDD}
N 760 30 760 40 {lab=A1_1}
C {lab_pin.sym} 760 40 0 1 {name=l66 lab=A1_1}
N 720 0 700 0 {lab=IBIAS}
C {lab_pin.sym} 700 0 0 0 {name=l67 lab=IBIAS}
N 760 0 790 0 {lab=VDD}
C {lab_pin.sym} 790 0 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 100 0 0 {name=MA1_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 760 70 760 60 {lab=A1_1}
C {lab_pin.sym} 760 60 0 1 {name=l69 lab=A1_1}
N 760 130 760 140 {lab=A1_2}
C {lab_pin.sym} 760 140 0 1 {name=l70 lab=A1_2}
N 720 100 700 100 {lab=IBIAS}
C {lab_pin.sym} 700 100 0 0 {name=l71 lab=IBIAS}
N 760 100 790 100 {lab=VDD}
C {lab_pin.sym} 790 100 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 200 0 0 {name=MA1_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 760 170 760 160 {lab=A1_2}
C {lab_pin.sym} 760 160 0 1 {name=l73 lab=A1_2}
N 760 230 760 240 {lab=A1_3}
C {lab_pin.sym} 760 240 0 1 {name=l74 lab=A1_3}
N 720 200 700 200 {lab=IBIAS}
C {lab_pin.sym} 700 200 0 0 {name=l75 lab=IBIAS}
N 760 200 790 200 {lab=VDD}
C {lab_pin.sym} 790 200 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 300 0 0 {name=MA1_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 760 270 760 260 {lab=A1_3}
C {lab_pin.sym} 760 260 0 1 {name=l77 lab=A1_3}
N 760 330 760 340 {lab=OUTP}
C {lab_pin.sym} 760 340 0 1 {name=l78 lab=OUTP}
N 720 300 700 300 {lab=IBIAS}
C {lab_pin.sym} 700 300 0 0 {name=l79 lab=IBIAS}
N 760 300 790 300 {lab=VDD}
C {lab_pin.sym} 790 300 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MR_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 -30 920 -40 {lab=VDD}
C {lab_pin.sym} 920 -40 0 1 {name=l81 lab=VDD}
N 920 30 920 40 {lab=R_1}
C {lab_pin.sym} 920 40 0 1 {name=l82 lab=R_1}
N 880 0 860 0 {lab=IBIAS}
C {lab_pin.sym} 860 0 0 0 {name=l83 lab=IBIAS}
N 920 0 950 0 {lab=VDD}
C {lab_pin.sym} 950 0 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MR_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 70 920 60 {lab=R_1}
C {lab_pin.sym} 920 60 0 1 {name=l85 lab=R_1}
N 920 130 920 140 {lab=R_2}
C {lab_pin.sym} 920 140 0 1 {name=l86 lab=R_2}
N 880 100 860 100 {lab=IBIAS}
C {lab_pin.sym} 860 100 0 0 {name=l87 lab=IBIAS}
N 920 100 950 100 {lab=VDD}
C {lab_pin.sym} 950 100 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MR_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 170 920 160 {lab=R_2}
C {lab_pin.sym} 920 160 0 1 {name=l89 lab=R_2}
N 920 230 920 240 {lab=R_3}
C {lab_pin.sym} 920 240 0 1 {name=l90 lab=R_3}
N 880 200 860 200 {lab=IBIAS}
C {lab_pin.sym} 860 200 0 0 {name=l91 lab=IBIAS}
N 920 200 950 200 {lab=VDD}
C {lab_pin.sym} 950 200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MR_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 270 920 260 {lab=R_3}
C {lab_pin.sym} 920 260 0 1 {name=l93 lab=R_3}
N 920 330 920 340 {lab=IBIAS}
C {lab_pin.sym} 920 340 0 1 {name=l94 lab=IBIAS}
N 880 300 860 300 {lab=IBIAS}
C {lab_pin.sym} 860 300 0 0 {name=l95 lab=IBIAS}
N 920 300 950 300 {lab=VDD}
C {lab_pin.sym} 950 300 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 0 0 0 {name=MA2_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1080 -30 1080 -40 {lab=VDD}
C {lab_pin.sym} 1080 -40 0 1 {name=l97 lab=VDD}
N 1080 30 1080 40 {lab=A2_1}
C {lab_pin.sym} 1080 40 0 1 {name=l98 lab=A2_1}
N 1040 0 1020 0 {lab=IBIAS}
C {lab_pin.sym} 1020 0 0 0 {name=l99 lab=IBIAS}
N 1080 0 1110 0 {lab=VDD}
C {lab_pin.sym} 1110 0 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 100 0 0 {name=MA2_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1080 70 1080 60 {lab=A2_1}
C {lab_pin.sym} 1080 60 0 1 {name=l101 lab=A2_1}
N 1080 130 1080 140 {lab=A2_2}
C {lab_pin.sym} 1080 140 0 1 {name=l102 lab=A2_2}
N 1040 100 1020 100 {lab=IBIAS}
C {lab_pin.sym} 1020 100 0 0 {name=l103 lab=IBIAS}
N 1080 100 1110 100 {lab=VDD}
C {lab_pin.sym} 1110 100 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 200 0 0 {name=MA2_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1080 170 1080 160 {lab=A2_2}
C {lab_pin.sym} 1080 160 0 1 {name=l105 lab=A2_2}
N 1080 230 1080 240 {lab=A2_3}
C {lab_pin.sym} 1080 240 0 1 {name=l106 lab=A2_3}
N 1040 200 1020 200 {lab=IBIAS}
C {lab_pin.sym} 1020 200 0 0 {name=l107 lab=IBIAS}
N 1080 200 1110 200 {lab=VDD}
C {lab_pin.sym} 1110 200 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 300 0 0 {name=MA2_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1080 270 1080 260 {lab=A2_3}
C {lab_pin.sym} 1080 260 0 1 {name=l109 lab=A2_3}
N 1080 330 1080 340 {lab=OUTP}
C {lab_pin.sym} 1080 340 0 1 {name=l110 lab=OUTP}
N 1040 300 1020 300 {lab=IBIAS}
C {lab_pin.sym} 1020 300 0 0 {name=l111 lab=IBIAS}
N 1080 300 1110 300 {lab=VDD}
C {lab_pin.sym} 1110 300 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 0 0 0 {name=MB2_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1240 -30 1240 -40 {lab=VDD}
C {lab_pin.sym} 1240 -40 0 1 {name=l113 lab=VDD}
N 1240 30 1240 40 {lab=B2_1}
C {lab_pin.sym} 1240 40 0 1 {name=l114 lab=B2_1}
N 1200 0 1180 0 {lab=IBIAS}
C {lab_pin.sym} 1180 0 0 0 {name=l115 lab=IBIAS}
N 1240 0 1270 0 {lab=VDD}
C {lab_pin.sym} 1270 0 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 100 0 0 {name=MB2_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1240 70 1240 60 {lab=B2_1}
C {lab_pin.sym} 1240 60 0 1 {name=l117 lab=B2_1}
N 1240 130 1240 140 {lab=B2_2}
C {lab_pin.sym} 1240 140 0 1 {name=l118 lab=B2_2}
N 1200 100 1180 100 {lab=IBIAS}
C {lab_pin.sym} 1180 100 0 0 {name=l119 lab=IBIAS}
N 1240 100 1270 100 {lab=VDD}
C {lab_pin.sym} 1270 100 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 200 0 0 {name=MB2_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1240 170 1240 160 {lab=B2_2}
C {lab_pin.sym} 1240 160 0 1 {name=l121 lab=B2_2}
N 1240 230 1240 240 {lab=B2_3}
C {lab_pin.sym} 1240 240 0 1 {name=l122 lab=B2_3}
N 1200 200 1180 200 {lab=IBIAS}
C {lab_pin.sym} 1180 200 0 0 {name=l123 lab=IBIAS}
N 1240 200 1270 200 {lab=VDD}
C {lab_pin.sym} 1270 200 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 300 0 0 {name=MB2_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1240 270 1240 260 {lab=B2_3}
C {lab_pin.sym} 1240 260 0 1 {name=l125 lab=B2_3}
N 1240 330 1240 340 {lab=OUTN}
C {lab_pin.sym} 1240 340 0 1 {name=l126 lab=OUTN}
N 1200 300 1180 300 {lab=IBIAS}
C {lab_pin.sym} 1180 300 0 0 {name=l127 lab=IBIAS}
N 1240 300 1270 300 {lab=VDD}
C {lab_pin.sym} 1270 300 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 0 0 0 {name=MB3_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1400 -30 1400 -40 {lab=VDD}
C {lab_pin.sym} 1400 -40 0 1 {name=l129 lab=VDD}
N 1400 30 1400 40 {lab=B3_1}
C {lab_pin.sym} 1400 40 0 1 {name=l130 lab=B3_1}
N 1360 0 1340 0 {lab=IBIAS}
C {lab_pin.sym} 1340 0 0 0 {name=l131 lab=IBIAS}
N 1400 0 1430 0 {lab=VDD}
C {lab_pin.sym} 1430 0 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 100 0 0 {name=MB3_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1400 70 1400 60 {lab=B3_1}
C {lab_pin.sym} 1400 60 0 1 {name=l133 lab=B3_1}
N 1400 130 1400 140 {lab=B3_2}
C {lab_pin.sym} 1400 140 0 1 {name=l134 lab=B3_2}
N 1360 100 1340 100 {lab=IBIAS}
C {lab_pin.sym} 1340 100 0 0 {name=l135 lab=IBIAS}
N 1400 100 1430 100 {lab=VDD}
C {lab_pin.sym} 1430 100 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 200 0 0 {name=MB3_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1400 170 1400 160 {lab=B3_2}
C {lab_pin.sym} 1400 160 0 1 {name=l137 lab=B3_2}
N 1400 230 1400 240 {lab=B3_3}
C {lab_pin.sym} 1400 240 0 1 {name=l138 lab=B3_3}
N 1360 200 1340 200 {lab=IBIAS}
C {lab_pin.sym} 1340 200 0 0 {name=l139 lab=IBIAS}
N 1400 200 1430 200 {lab=VDD}
C {lab_pin.sym} 1430 200 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 300 0 0 {name=MB3_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1400 270 1400 260 {lab=B3_3}
C {lab_pin.sym} 1400 260 0 1 {name=l141 lab=B3_3}
N 1400 330 1400 340 {lab=OUTN}
C {lab_pin.sym} 1400 340 0 1 {name=l142 lab=OUTN}
N 1360 300 1340 300 {lab=IBIAS}
C {lab_pin.sym} 1340 300 0 0 {name=l143 lab=IBIAS}
N 1400 300 1430 300 {lab=VDD}
C {lab_pin.sym} 1430 300 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 0 0 0 {name=MA3_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1560 -30 1560 -40 {lab=VDD}
C {lab_pin.sym} 1560 -40 0 1 {name=l145 lab=VDD}
N 1560 30 1560 40 {lab=A3_1}
C {lab_pin.sym} 1560 40 0 1 {name=l146 lab=A3_1}
N 1520 0 1500 0 {lab=IBIAS}
C {lab_pin.sym} 1500 0 0 0 {name=l147 lab=IBIAS}
N 1560 0 1590 0 {lab=VDD}
C {lab_pin.sym} 1590 0 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 100 0 0 {name=MA3_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1560 70 1560 60 {lab=A3_1}
C {lab_pin.sym} 1560 60 0 1 {name=l149 lab=A3_1}
N 1560 130 1560 140 {lab=A3_2}
C {lab_pin.sym} 1560 140 0 1 {name=l150 lab=A3_2}
N 1520 100 1500 100 {lab=IBIAS}
C {lab_pin.sym} 1500 100 0 0 {name=l151 lab=IBIAS}
N 1560 100 1590 100 {lab=VDD}
C {lab_pin.sym} 1590 100 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 200 0 0 {name=MA3_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1560 170 1560 160 {lab=A3_2}
C {lab_pin.sym} 1560 160 0 1 {name=l153 lab=A3_2}
N 1560 230 1560 240 {lab=A3_3}
C {lab_pin.sym} 1560 240 0 1 {name=l154 lab=A3_3}
N 1520 200 1500 200 {lab=IBIAS}
C {lab_pin.sym} 1500 200 0 0 {name=l155 lab=IBIAS}
N 1560 200 1590 200 {lab=VDD}
C {lab_pin.sym} 1590 200 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 300 0 0 {name=MA3_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1560 270 1560 260 {lab=A3_3}
C {lab_pin.sym} 1560 260 0 1 {name=l157 lab=A3_3}
N 1560 330 1560 340 {lab=OUTP}
C {lab_pin.sym} 1560 340 0 1 {name=l158 lab=OUTP}
N 1520 300 1500 300 {lab=IBIAS}
C {lab_pin.sym} 1500 300 0 0 {name=l159 lab=IBIAS}
N 1560 300 1590 300 {lab=VDD}
C {lab_pin.sym} 1590 300 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MD1_0
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1720 -30 1720 -40 {lab=VDD}
C {lab_pin.sym} 1720 -40 0 1 {name=l161 lab=VDD}
N 1720 30 1720 40 {lab=VDD}
C {lab_pin.sym} 1720 40 0 1 {name=l162 lab=VDD}
N 1680 0 1660 0 {lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l163 lab=VDD}
N 1720 0 1750 0 {lab=VDD}
C {lab_pin.sym} 1750 0 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=MD1_1
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1720 70 1720 60 {lab=VDD}
C {lab_pin.sym} 1720 60 0 1 {name=l165 lab=VDD}
N 1720 130 1720 140 {lab=VDD}
C {lab_pin.sym} 1720 140 0 1 {name=l166 lab=VDD}
N 1680 100 1660 100 {lab=VDD}
C {lab_pin.sym} 1660 100 0 0 {name=l167 lab=VDD}
N 1720 100 1750 100 {lab=VDD}
C {lab_pin.sym} 1750 100 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=MD1_2
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1720 170 1720 160 {lab=VDD}
C {lab_pin.sym} 1720 160 0 1 {name=l169 lab=VDD}
N 1720 230 1720 240 {lab=VDD}
C {lab_pin.sym} 1720 240 0 1 {name=l170 lab=VDD}
N 1680 200 1660 200 {lab=VDD}
C {lab_pin.sym} 1660 200 0 0 {name=l171 lab=VDD}
N 1720 200 1750 200 {lab=VDD}
C {lab_pin.sym} 1750 200 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 300 0 0 {name=MD1_3
W="tcleval($mirror_w)"
L="tcleval($mirror_l)"
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1720 270 1720 260 {lab=VDD}
C {lab_pin.sym} 1720 260 0 1 {name=l173 lab=VDD}
N 1720 330 1720 340 {lab=VDD}
C {lab_pin.sym} 1720 340 0 1 {name=l174 lab=VDD}
N 1680 300 1660 300 {lab=VDD}
C {lab_pin.sym} 1660 300 0 0 {name=l175 lab=VDD}
N 1720 300 1750 300 {lab=VDD}
C {lab_pin.sym} 1750 300 0 1 {name=l176 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -200 20 0 0 {name=p5 lab=OUTN}
