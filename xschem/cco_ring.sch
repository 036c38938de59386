v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MP0
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MN0
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 180 -400 180 -325 {lab=TAP0}
N 180 -325 180 -250 {lab=TAP0}
N 140 -325 180 -325 {lab=TAP0}
C {lab_pin.sym} 140 -325 0 0 {name=l1 lab=TAP0}
N 220 -370 220 -325 {lab=TAP1}
N 220 -325 220 -280 {lab=TAP1}
N 220 -325 260 -325 {lab=TAP1}
C {lab_pin.sym} 260 -325 0 1 {name=l2 lab=TAP1}
N 220 -430 220 -460 {lab=RING}
C {lab_pin.sym} 220 -460 0 1 {name=l3 lab=RING}
N 220 -400 250 -400 {lab=RING}
C {lab_pin.sym} 250 -400 0 1 {name=l4 lab=RING}
N 220 -220 220 -190 {lab=VSS}
C {lab_pin.sym} 220 -190 0 1 {name=l5 lab=VSS}
N 220 -250 250 -250 {lab=VSS}
C {lab_pin.sym} 250 -250 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C0
model=cap_mim_m3_1
W="tcleval($ring_load_w(0))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 200 -130 200 -150 {lab=TAP0}
C {lab_pin.sym} 200 -150 0 1 {name=l7 lab=TAP0}
N 200 -70 200 -50 {lab=VSS}
C {lab_pin.sym} 200 -50 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MP1
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MN1
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 380 -400 380 -325 {lab=TAP1}
N 380 -325 380 -250 {lab=TAP1}
N 340 -325 380 -325 {lab=TAP1}
C {lab_pin.sym} 340 -325 0 0 {name=l9 lab=TAP1}
N 420 -370 420 -325 {lab=TAP2}
N 420 -325 420 -280 {lab=TAP2}
N 420 -325 460 -325 {lab=TAP2}
C {lab_pin.sym} 460 -325 0 1 {name=l10 lab=TAP2}
N 420 -430 420 -460 {lab=RING}
C {lab_pin.sym} 420 -460 0 1 {name=l11 lab=RING}
N 420 -400 450 -400 {lab=RING}
C {lab_pin.sym} 450 -400 0 1 {name=l12 lab=RING}
N 420 -220 420 -190 {lab=VSS}
C {lab_pin.sym} 420 -190 0 1 {name=l13 lab=VSS}
N 420 -250 450 -250 {lab=VSS}
C {lab_pin.sym} 450 -250 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1
model=cap_mim_m3_1
W="tcleval($ring_load_w(1))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 400 -130 400 -150 {lab=TAP1}
C {lab_pin.sym} 400 -150 0 1 {name=l15 lab=TAP1}
N 400 -70 400 -50 {lab=VSS}
C {lab_pin.sym} 400 -50 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MP2
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=MN2
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 580 -400 580 -325 {lab=TAP2}
N 580 -325 580 -250 {lab=TAP2}
N 540 -325 580 -325 {lab=TAP2}
C {lab_pin.sym} 540 -325 0 0 {name=l17 lab=TAP2}
N 620 -370 620 -325 {lab=TAP3}
N 620 -325 620 -280 {lab=TAP3}
N 620 -325 660 -325 {lab=TAP3}
C {lab_pin.sym} 660 -325 0 1 {name=l18 lab=TAP3}
N 620 -430 620 -460 {lab=RING}
C {lab_pin.sym} 620 -460 0 1 {name=l19 lab=RING}
N 620 -400 650 -400 {lab=RING}
C {lab_pin.sym} 650 -400 0 1 {name=l20 lab=RING}
N 620 -220 620 -190 {lab=VSS}
C {lab_pin.sym} 620 -190 0 1 {name=l21 lab=VSS}
N 620 -250 650 -250 {lab=VSS}
C {lab_pin.sym} 650 -250 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C2
model=cap_mim_m3_1
W="tcleval($ring_load_w(2))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 600 -130 600 -150 {lab=TAP2}
C {lab_pin.sym} 600 -150 0 1 {name=l23 lab=TAP2}
N 600 -70 600 -50 {lab=VSS}
C {lab_pin.sym} 600 -50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP3
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -250 0 0 {name=MN3
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 780 -400 780 -325 {lab=TAP3}
N 780 -325 780 -250 {lab=TAP3}
N 740 -325 780 -325 {lab=TAP3}
C {lab_pin.sym} 740 -325 0 0 {name=l25 lab=TAP3}
N 820 -370 820 -325 {lab=TAP4}
N 820 -325 820 -280 {lab=TAP4}
N 820 -325 860 -325 {lab=TAP4}
C {lab_pin.sym} 860 -325 0 1 {name=l26 lab=TAP4}
N 820 -430 820 -460 {lab=RING}
C {lab_pin.sym} 820 -460 0 1 {name=l27 lab=RING}
N 820 -400 850 -400 {lab=RING}
C {lab_pin.sym} 850 -400 0 1 {name=l28 lab=RING}
N 820 -220 820 -190 {lab=VSS}
C {lab_pin.sym} 820 -190 0 1 {name=l29 lab=VSS}
N 820 -250 850 -250 {lab=VSS}
C {lab_pin.sym} 850 -250 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C3
model=cap_mim_m3_1
W="tcleval($ring_load_w(3))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 800 -130 800 -150 {lab=TAP3}
C {lab_pin.sym} 800 -150 0 1 {name=l31 lab=TAP3}
N 800 -70 800 -50 {lab=VSS}
C {lab_pin.sym} 800 -50 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MP4
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=MN4
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 980 -400 980 -325 {lab=TAP4}
N 980 -325 980 -250 {lab=TAP4}
N 940 -325 980 -325 {lab=TAP4}
C {lab_pin.sym} 940 -325 0 0 {name=l33 lab=TAP4}
N 1020 -370 1020 -325 {lab=TAP5}
N 1020 -325 1020 -280 {lab=TAP5}
N 1020 -325 1060 -325 {lab=TAP5}
C {lab_pin.sym} 1060 -325 0 1 {name=l34 lab=TAP5}
N 1020 -430 1020 -460 {lab=RING}
C {lab_pin.sym} 1020 -460 0 1 {name=l35 lab=RING}
N 1020 -400 1050 -400 {lab=RING}
C {lab_pin.sym} 1050 -400 0 1 {name=l36 lab=RING}
N 1020 -220 1020 -190 {lab=VSS}
C {lab_pin.sym} 1020 -190 0 1 {name=l37 lab=VSS}
N 1020 -250 1050 -250 {lab=VSS}
C {lab_pin.sym} 1050 -250 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=C4
model=cap_mim_m3_1
W="tcleval($ring_load_w(4))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 1000 -130 1000 -150 {lab=TAP4}
C {lab_pin.sym} 1000 -150 0 1 {name=l39 lab=TAP4}
N 1000 -70 1000 -50 {lab=VSS}
C {lab_pin.sym} 1000 -50 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MP5
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -250 0 0 {name=MN5
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1180 -400 1180 -325 {lab=TAP5}
N 1180 -325 1180 -250 {lab=TAP5}
N 1140 -325 1180 -325 {lab=TAP5}
C {lab_pin.sym} 1140 -325 0 0 {name=l41 lab=TAP5}
N 1220 -370 1220 -325 {lab=TAP6}
N 1220 -325 1220 -280 {lab=TAP6}
N 1220 -325 1260 -325 {lab=TAP6}
C {lab_pin.sym} 1260 -325 0 1 {name=l42 lab=TAP6}
N 1220 -430 1220 -460 {lab=RING}
C {lab_pin.sym} 1220 -460 0 1 {name=l43 lab=RING}
N 1220 -400 1250 -400 {lab=RING}
C {lab_pin.sym} 1250 -400 0 1 {name=l44 lab=RING}
N 1220 -220 1220 -190 {lab=VSS}
C {lab_pin.sym} 1220 -190 0 1 {name=l45 lab=VSS}
N 1220 -250 1250 -250 {lab=VSS}
C {lab_pin.sym} 1250 -250 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C5
model=cap_mim_m3_1
W="tcleval($ring_load_w(5))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 1200 -130 1200 -150 {lab=TAP5}
C {lab_pin.sym} 1200 -150 0 1 {name=l47 lab=TAP5}
N 1200 -70 1200 -50 {lab=VSS}
C {lab_pin.sym} 1200 -50 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MP6
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -250 0 0 {name=MN6
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1380 -400 1380 -325 {lab=TAP6}
N 1380 -325 1380 -250 {lab=TAP6}
N 1340 -325 1380 -325 {lab=TAP6}
C {lab_pin.sym} 1340 -325 0 0 {name=l49 lab=TAP6}
N 1420 -370 1420 -325 {lab=TAP7}
N 1420 -325 1420 -280 {lab=TAP7}
N 1420 -325 1460 -325 {lab=TAP7}
C {lab_pin.sym} 1460 -325 0 1 {name=l50 lab=TAP7}
N 1420 -430 1420 -460 {lab=RING}
C {lab_pin.sym} 1420 -460 0 1 {name=l51 lab=RING}
N 1420 -400 1450 -400 {lab=RING}
C {lab_pin.sym} 1450 -400 0 1 {name=l52 lab=RING}
N 1420 -220 1420 -190 {lab=VSS}
C {lab_pin.sym} 1420 -190 0 1 {name=l53 lab=VSS}
N 1420 -250 1450 -250 {lab=VSS}
C {lab_pin.sym} 1450 -250 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -100 0 0 {name=C6
model=cap_mim_m3_1
W="tcleval($ring_load_w(6))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 1400 -130 1400 -150 {lab=TAP6}
C {lab_pin.sym} 1400 -150 0 1 {name=l55 lab=TAP6}
N 1400 -70 1400 -50 {lab=VSS}
C {lab_pin.sym} 1400 -50 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=MP7
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -250 0 0 {name=MN7
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1580 -400 1580 -325 {lab=TAP7}
N 1580 -325 1580 -250 {lab=TAP7}
N 1540 -325 1580 -325 {lab=TAP7}
C {lab_pin.sym} 1540 -325 0 0 {name=l57 lab=TAP7}
N 1620 -370 1620 -325 {lab=TAP8}
N 1620 -325 1620 -280 {lab=TAP8}
N 1620 -325 1660 -325 {lab=TAP8}
C {lab_pin.sym} 1660 -325 0 1 {name=l58 lab=TAP8}
N 1620 -430 1620 -460 {lab=RING}
C {lab_pin.sym} 1620 -460 0 1 {name=l59 lab=RING}
N 1620 -400 1650 -400 {lab=RING}
C {lab_pin.sym} 1650 -400 0 1 {name=l60 lab=RING}
N 1620 -220 1620 -190 {lab=VSS}
C {lab_pin.sym} 1620 -190 0 1 {name=l61 lab=VSS}
N 1620 -250 1650 -250 {lab=VSS}
C {lab_pin.sym} 1650 -250 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=C7
model=cap_mim_m3_1
W="tcleval($ring_load_w(7))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 1600 -130 1600 -150 {lab=TAP7}
C {lab_pin.sym} 1600 -150 0 1 {name=l63 lab=TAP7}
N 1600 -70 1600 -50 {lab=VSS}
C {lab_pin.sym} 1600 -50 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MP8
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -250 0 0 {name=MN8
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1780 -400 1780 -325 {lab=TAP8}
N 1780 -325 1780 -250 {lab=TAP8}
N 1740 -325 1780 -325 {lab=TAP8}
C {lab_pin.sym} 1740 -325 0 0 {name=l65 lab=TAP8}
N 1820 -370 1820 -325 {lab=TAP9}
N 1820 -325 1820 -280 {lab=TAP9}
N 1820 -325 1860 -325 {lab=TAP9}
C {lab_pin.sym} 1860 -325 0 1 {name=l66 lab=TAP9}
N 1820 -430 1820 -460 {lab=RING}
C {lab_pin.sym} 1820 -460 0 1 {name=l67 lab=RING}
N 1820 -400 1850 -400 {lab=RING}
C {lab_pin.sym} 1850 -400 0 1 {name=l68 lab=RING}
N 1820 -220 1820 -190 {lab=VSS}
C {lab_pin.sym} 1820 -190 0 1 {name=l69 lab=VSS}
N 1820 -250 1850 -250 {lab=VSS}
C {lab_pin.sym} 1850 -250 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=C8
model=cap_mim_m3_1
W="tcleval($ring_load_w(8))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 1800 -130 1800 -150 {lab=TAP8}
C {lab_pin.sym} 1800 -150 0 1 {name=l71 lab=TAP8}
N 1800 -70 1800 -50 {lab=VSS}
C {lab_pin.sym} 1800 -50 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MP9
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -250 0 0 {name=MN9
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1980 -400 1980 -325 {lab=TAP9}
N 1980 -325 1980 -250 {lab=TAP9}
N 1940 -325 1980 -325 {lab=TAP9}
C {lab_pin.sym} 1940 -325 0 0 {name=l73 lab=TAP9}
N 2020 -370 2020 -325 {lab=TAP10}
N 2020 -325 2020 -280 {lab=TAP10}
N 2020 -325 2060 -325 {lab=TAP10}
C {lab_pin.sym} 2060 -325 0 1 {name=l74 lab=TAP10}
N 2020 -430 2020 -460 {lab=RING}
C {lab_pin.sym} 2020 -460 0 1 {name=l75 lab=RING}
N 2020 -400 2050 -400 {lab=RING}
C {lab_pin.sym} 2050 -400 0 1 {name=l76 lab=RING}
N 2020 -220 2020 -190 {lab=VSS}
C {lab_pin.sym} 2020 -190 0 1 {name=l77 lab=VSS}
N 2020 -250 2050 -250 {lab=VSS}
C {lab_pin.sym} 2050 -250 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -100 0 0 {name=C9
model=cap_mim_m3_1
W="tcleval($ring_load_w(9))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 2000 -130 2000 -150 {lab=TAP9}
C {lab_pin.sym} 2000 -150 0 1 {name=l79 lab=TAP9}
N 2000 -70 2000 -50 {lab=VSS}
C {lab_pin.sym} 2000 -50 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=MP10
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -250 0 0 {name=MN10
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2180 -400 2180 -325 {lab=TAP10}
N 2180 -325 2180 -250 {lab=TAP10}
N 2140 -325 2180 -325 {lab=TAP10}
C {lab_pin.sym} 2140 -325 0 0 {name=l81 lab=TAP10}
N 2220 -370 2220 -325 {lab=TAP11}
N 2220 -325 2220 -280 {lab=TAP11}
N 2220 -325 2260 -325 {lab=TAP11}
C {lab_pin.sym} 2260 -325 0 1 {name=l82 lab=TAP11}
N 2220 -430 2220 -460 {lab=RING}
C {lab_pin.sym} 2220 -460 0 1 {name=l83 lab=RING}
N 2220 -400 2250 -400 {lab=RING}
C {lab_pin.sym} 2250 -400 0 1 {name=l84 lab=RING}
N 2220 -220 2220 -190 {lab=VSS}
C {lab_pin.sym} 2220 -190 0 1 {name=l85 lab=VSS}
N 2220 -250 2250 -250 {lab=VSS}
C {lab_pin.sym} 2250 -250 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -100 0 0 {name=C10
model=cap_mim_m3_1
W="tcleval($ring_load_w(10))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 2200 -130 2200 -150 {lab=TAP10}
C {lab_pin.sym} 2200 -150 0 1 {name=l87 lab=TAP10}
N 2200 -70 2200 -50 {lab=VSS}
C {lab_pin.sym} 2200 -50 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=MP11
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -250 0 0 {name=MN11
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2380 -400 2380 -325 {lab=TAP11}
N 2380 -325 2380 -250 {lab=TAP11}
N 2340 -325 2380 -325 {lab=TAP11}
C {lab_pin.sym} 2340 -325 0 0 {name=l89 lab=TAP11}
N 2420 -370 2420 -325 {lab=TAP12}
N 2420 -325 2420 -280 {lab=TAP12}
N 2420 -325 2460 -325 {lab=TAP12}
C {lab_pin.sym} 2460 -325 0 1 {name=l90 lab=TAP12}
N 2420 -430 2420 -460 {lab=RING}
C {lab_pin.sym} 2420 -460 0 1 {name=l91 lab=RING}
N 2420 -400 2450 -400 {lab=RING}
C {lab_pin.sym} 2450 -400 0 1 {name=l92 lab=RING}
N 2420 -220 2420 -190 {lab=VSS}
C {lab_pin.sym} 2420 -190 0 1 {name=l93 lab=VSS}
N 2420 -250 2450 -250 {lab=VSS}
C {lab_pin.sym} 2450 -250 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -100 0 0 {name=C11
model=cap_mim_m3_1
W="tcleval($ring_load_w(11))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 2400 -130 2400 -150 {lab=TAP11}
C {lab_pin.sym} 2400 -150 0 1 {name=l95 lab=TAP11}
N 2400 -70 2400 -50 {lab=VSS}
C {lab_pin.sym} 2400 -50 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -400 0 0 {name=MP12
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -250 0 0 {name=MN12
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2580 -400 2580 -325 {lab=TAP12}
N 2580 -325 2580 -250 {lab=TAP12}
N 2540 -325 2580 -325 {lab=TAP12}
C {lab_pin.sym} 2540 -325 0 0 {name=l97 lab=TAP12}
N 2620 -370 2620 -325 {lab=TAP13}
N 2620 -325 2620 -280 {lab=TAP13}
N 2620 -325 2660 -325 {lab=TAP13}
C {lab_pin.sym} 2660 -325 0 1 {name=l98 lab=TAP13}
N 2620 -430 2620 -460 {lab=RING}
C {lab_pin.sym} 2620 -460 0 1 {name=l99 lab=RING}
N 2620 -400 2650 -400 {lab=RING}
C {lab_pin.sym} 2650 -400 0 1 {name=l100 lab=RING}
N 2620 -220 2620 -190 {lab=VSS}
C {lab_pin.sym} 2620 -190 0 1 {name=l101 lab=VSS}
N 2620 -250 2650 -250 {lab=VSS}
C {lab_pin.sym} 2650 -250 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -100 0 0 {name=C12
model=cap_mim_m3_1
W="tcleval($ring_load_w(12))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 2600 -130 2600 -150 {lab=TAP12}
C {lab_pin.sym} 2600 -150 0 1 {name=l103 lab=TAP12}
N 2600 -70 2600 -50 {lab=VSS}
C {lab_pin.sym} 2600 -50 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -400 0 0 {name=MP13
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -250 0 0 {name=MN13
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2780 -400 2780 -325 {lab=TAP13}
N 2780 -325 2780 -250 {lab=TAP13}
N 2740 -325 2780 -325 {lab=TAP13}
C {lab_pin.sym} 2740 -325 0 0 {name=l105 lab=TAP13}
N 2820 -370 2820 -325 {lab=TAP14}
N 2820 -325 2820 -280 {lab=TAP14}
N 2820 -325 2860 -325 {lab=TAP14}
C {lab_pin.sym} 2860 -325 0 1 {name=l106 lab=TAP14}
N 2820 -430 2820 -460 {lab=RING}
C {lab_pin.sym} 2820 -460 0 1 {name=l107 lab=RING}
N 2820 -400 2850 -400 {lab=RING}
C {lab_pin.sym} 2850 -400 0 1 {name=l108 lab=RING}
N 2820 -220 2820 -190 {lab=VSS}
C {lab_pin.sym} 2820 -190 0 1 {name=l109 lab=VSS}
N 2820 -250 2850 -250 {lab=VSS}
C {lab_pin.sym} 2850 -250 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -100 0 0 {name=C13
model=cap_mim_m3_1
W="tcleval($ring_load_w(13))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 2800 -130 2800 -150 {lab=TAP13}
C {lab_pin.sym} 2800 -150 0 1 {name=l111 lab=TAP13}
N 2800 -70 2800 -50 {lab=VSS}
C {lab_pin.sym} 2800 -50 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -400 0 0 {name=MP14
W="tcleval($ring_pmos_w)"
L="tcleval($ring_pmos_l)"
nf="tcleval($ring_pmos_fingers)"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -250 0 0 {name=MN14
W="tcleval($ring_nmos_w)"
L="tcleval($ring_nmos_l)"
nf="tcleval($ring_nmos_fingers)"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2980 -400 2980 -325 {lab=TAP14}
N 2980 -325 2980 -250 {lab=TAP14}
N 2940 -325 2980 -325 {lab=TAP14}
C {lab_pin.sym} 2940 -325 0 0 {name=l113 lab=TAP14}
N 3020 -370 3020 -325 {lab=TAP0}
N 3020 -325 3020 -280 {lab=TAP0}
N 3020 -325 3060 -325 {lab=TAP0}
C {lab_pin.sym} 3060 -325 0 1 {name=l114 lab=TAP0}
N 3020 -430 3020 -460 {lab=RING}
C {lab_pin.sym} 3020 -460 0 1 {name=l115 lab=RING}
N 3020 -400 3050 -400 {lab=RING}
C {lab_pin.sym} 3050 -400 0 1 {name=l116 lab=RING}
N 3020 -220 3020 -190 {lab=VSS}
C {lab_pin.sym} 3020 -190 0 1 {name=l117 lab=VSS}
N 3020 -250 3050 -250 {lab=VSS}
C {lab_pin.sym} 3050 -250 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -100 0 0 {name=C14
model=cap_mim_m3_1
W="tcleval($ring_load_w(14))"
L="tcleval($ring_load_l)"
MF=1
spiceprefix=X
}
N 3000 -130 3000 -150 {lab=TAP14}
C {lab_pin.sym} 3000 -150 0 1 {name=l119 lab=TAP14}
N 3000 -70 3000 -50 {lab=VSS}
C {lab_pin.sym} 3000 -50 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MR
W="tcleval($ring_reset_w)"
L="tcleval($ring_reset_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 70 220 40 {lab=TAP0}
C {lab_pin.sym} 220 40 0 1 {name=l121 lab=TAP0}
N 180 100 140 100 {lab=RST}
C {lab_pin.sym} 140 100 0 0 {name=l122 lab=RST}
N 220 130 220 160 {lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l123 lab=VSS}
N 220 100 250 100 {lab=VSS}
C {lab_pin.sym} 250 100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MB0
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(0)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(0))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 270 220 240 {lab=TAP0}
C {lab_pin.sym} 220 240 0 1 {name=l125 lab=TAP0}
N 180 300 140 300 {lab=VB}
C {lab_pin.sym} 140 300 0 0 {name=l126 lab=VB}
N 220 330 220 360 {lab=TAP0}
C {lab_pin.sym} 220 360 0 1 {name=l127 lab=TAP0}
N 220 300 250 300 {lab=VSS}
C {lab_pin.sym} 250 300 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MB1
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(1)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(1))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 270 420 240 {lab=TAP1}
C {lab_pin.sym} 420 240 0 1 {name=l129 lab=TAP1}
N 380 300 340 300 {lab=VB}
C {lab_pin.sym} 340 300 0 0 {name=l130 lab=VB}
N 420 330 420 360 {lab=TAP1}
C {lab_pin.sym} 420 360 0 1 {name=l131 lab=TAP1}
N 420 300 450 300 {lab=VSS}
C {lab_pin.sym} 450 300 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MB2
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(2)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(2))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 270 620 240 {lab=TAP2}
C {lab_pin.sym} 620 240 0 1 {name=l133 lab=TAP2}
N 580 300 540 300 {lab=VB}
C {lab_pin.sym} 540 300 0 0 {name=l134 lab=VB}
N 620 330 620 360 {lab=TAP2}
C {lab_pin.sym} 620 360 0 1 {name=l135 lab=TAP2}
N 620 300 650 300 {lab=VSS}
C {lab_pin.sym} 650 300 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MB3
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(3)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(3))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 270 820 240 {lab=TAP3}
C {lab_pin.sym} 820 240 0 1 {name=l137 lab=TAP3}
N 780 300 740 300 {lab=VB}
C {lab_pin.sym} 740 300 0 0 {name=l138 lab=VB}
N 820 330 820 360 {lab=TAP3}
C {lab_pin.sym} 820 360 0 1 {name=l139 lab=TAP3}
N 820 300 850 300 {lab=VSS}
C {lab_pin.sym} 850 300 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MB4
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(4)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(4))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 270 1020 240 {lab=TAP4}
C {lab_pin.sym} 1020 240 0 1 {name=l141 lab=TAP4}
N 980 300 940 300 {lab=VB}
C {lab_pin.sym} 940 300 0 0 {name=l142 lab=VB}
N 1020 330 1020 360 {lab=TAP4}
C {lab_pin.sym} 1020 360 0 1 {name=l143 lab=TAP4}
N 1020 300 1050 300 {lab=VSS}
C {lab_pin.sym} 1050 300 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MB5
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(5)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(5))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1220 270 1220 240 {lab=TAP5}
C {lab_pin.sym} 1220 240 0 1 {name=l145 lab=TAP5}
N 1180 300 1140 300 {lab=VB}
C {lab_pin.sym} 1140 300 0 0 {name=l146 lab=VB}
N 1220 330 1220 360 {lab=TAP5}
C {lab_pin.sym} 1220 360 0 1 {name=l147 lab=TAP5}
N 1220 300 1250 300 {lab=VSS}
C {lab_pin.sym} 1250 300 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MB6
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(6)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(6))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1420 270 1420 240 {lab=TAP6}
C {lab_pin.sym} 1420 240 0 1 {name=l149 lab=TAP6}
N 1380 300 1340 300 {lab=VB}
C {lab_pin.sym} 1340 300 0 0 {name=l150 lab=VB}
N 1420 330 1420 360 {lab=TAP6}
C {lab_pin.sym} 1420 360 0 1 {name=l151 lab=TAP6}
N 1420 300 1450 300 {lab=VSS}
C {lab_pin.sym} 1450 300 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MB7
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(7)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(7))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1620 270 1620 240 {lab=TAP7}
C {lab_pin.sym} 1620 240 0 1 {name=l153 lab=TAP7}
N 1580 300 1540 300 {lab=VB}
C {lab_pin.sym} 1540 300 0 0 {name=l154 lab=VB}
N 1620 330 1620 360 {lab=TAP7}
C {lab_pin.sym} 1620 360 0 1 {name=l155 lab=TAP7}
N 1620 300 1650 300 {lab=VSS}
C {lab_pin.sym} 1650 300 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MB8
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(8)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(8))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1820 270 1820 240 {lab=TAP8}
C {lab_pin.sym} 1820 240 0 1 {name=l157 lab=TAP8}
N 1780 300 1740 300 {lab=VB}
C {lab_pin.sym} 1740 300 0 0 {name=l158 lab=VB}
N 1820 330 1820 360 {lab=TAP8}
C {lab_pin.sym} 1820 360 0 1 {name=l159 lab=TAP8}
N 1820 300 1850 300 {lab=VSS}
C {lab_pin.sym} 1850 300 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MB9
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(9)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(9))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2020 270 2020 240 {lab=TAP9}
C {lab_pin.sym} 2020 240 0 1 {name=l161 lab=TAP9}
N 1980 300 1940 300 {lab=VB}
C {lab_pin.sym} 1940 300 0 0 {name=l162 lab=VB}
N 2020 330 2020 360 {lab=TAP9}
C {lab_pin.sym} 2020 360 0 1 {name=l163 lab=TAP9}
N 2020 300 2050 300 {lab=VSS}
C {lab_pin.sym} 2050 300 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=MB10
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(10)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(10))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2220 270 2220 240 {lab=TAP10}
C {lab_pin.sym} 2220 240 0 1 {name=l165 lab=TAP10}
N 2180 300 2140 300 {lab=VB}
C {lab_pin.sym} 2140 300 0 0 {name=l166 lab=VB}
N 2220 330 2220 360 {lab=TAP10}
C {lab_pin.sym} 2220 360 0 1 {name=l167 lab=TAP10}
N 2220 300 2250 300 {lab=VSS}
C {lab_pin.sym} 2250 300 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=MB11
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(11)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(11))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2420 270 2420 240 {lab=TAP11}
C {lab_pin.sym} 2420 240 0 1 {name=l169 lab=TAP11}
N 2380 300 2340 300 {lab=VB}
C {lab_pin.sym} 2340 300 0 0 {name=l170 lab=VB}
N 2420 330 2420 360 {lab=TAP11}
C {lab_pin.sym} 2420 360 0 1 {name=l171 lab=TAP11}
N 2420 300 2450 300 {lab=VSS}
C {lab_pin.sym} 2450 300 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=MB12
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(12)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(12))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2620 270 2620 240 {lab=TAP12}
C {lab_pin.sym} 2620 240 0 1 {name=l173 lab=TAP12}
N 2580 300 2540 300 {lab=VB}
C {lab_pin.sym} 2540 300 0 0 {name=l174 lab=VB}
N 2620 330 2620 360 {lab=TAP12}
C {lab_pin.sym} 2620 360 0 1 {name=l175 lab=TAP12}
N 2620 300 2650 300 {lab=VSS}
C {lab_pin.sym} 2650 300 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 300 0 0 {name=MB13
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(13)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(13))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2820 270 2820 240 {lab=TAP13}
C {lab_pin.sym} 2820 240 0 1 {name=l177 lab=TAP13}
N 2780 300 2740 300 {lab=VB}
C {lab_pin.sym} 2740 300 0 0 {name=l178 lab=VB}
N 2820 330 2820 360 {lab=TAP13}
C {lab_pin.sym} 2820 360 0 1 {name=l179 lab=TAP13}
N 2820 300 2850 300 {lab=VSS}
C {lab_pin.sym} 2850 300 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 300 0 0 {name=MB14
W="tcleval([expr $ring_bucket_w * $ring_bucket_fingers(14)])"
L="tcleval($ring_bucket_l)"
nf="tcleval($ring_bucket_fingers(14))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3020 270 3020 240 {lab=TAP14}
C {lab_pin.sym} 3020 240 0 1 {name=l181 lab=TAP14}
N 2980 300 2940 300 {lab=VB}
C {lab_pin.sym} 2940 300 0 0 {name=l182 lab=VB}
N 3020 330 3020 360 {lab=TAP14}
C {lab_pin.sym} 3020 360 0 1 {name=l183 lab=TAP14}
N 3020 300 3050 300 {lab=VSS}
C {lab_pin.sym} 3050 300 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 100 0 0 {name=MD1
W="tcleval($ring_diode_w)"
L="tcleval($ring_diode_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3420 70 3420 40 {lab=VB}
C {lab_pin.sym} 3420 40 0 1 {name=l185 lab=VB}
N 3380 100 3340 100 {lab=VB}
C {lab_pin.sym} 3340 100 0 0 {name=l186 lab=VB}
N 3420 130 3420 160 {lab=VB_1}
C {lab_pin.sym} 3420 160 0 1 {name=l187 lab=VB_1}
N 3420 100 3450 100 {lab=VSS}
C {lab_pin.sym} 3450 100 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 250 0 0 {name=MD0
W="tcleval($ring_diode_w)"
L="tcleval($ring_diode_l)"
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3420 220 3420 190 {lab=VB_1}
C {lab_pin.sym} 3420 190 0 1 {name=l189 lab=VB_1}
N 3380 250 3340 250 {lab=VB}
C {lab_pin.sym} 3340 250 0 0 {name=l190 lab=VB}
N 3420 280 3420 310 {lab=VSS}
C {lab_pin.sym} 3420 310 0 1 {name=l191 lab=VSS}
N 3420 250 3450 250 {lab=VSS}
C {lab_pin.sym} 3450 250 0 1 {name=l192 lab=VSS}
C {iopin.sym} -100 -470 0 0 {name=p1 lab=TAP0}
C {iopin.sym} -100 -440 0 0 {name=p2 lab=TAP1}
C {iopin.sym} -100 -410 0 0 {name=p3 lab=TAP2}
C {iopin.sym} -100 -380 0 0 {name=p4 lab=TAP3}
C {iopin.sym} -100 -350 0 0 {name=p5 lab=TAP4}
C {iopin.sym} -100 -320 0 0 {name=p6 lab=TAP5}
C {iopin.sym} -100 -290 0 0 {name=p7 lab=TAP6}
C {iopin.sym} -100 -260 0 0 {name=p8 lab=TAP7}
C {iopin.sym} -100 -230 0 0 {name=p9 lab=TAP8}
C {iopin.sym} -100 -200 0 0 {name=p10 lab=TAP9}
C {iopin.sym} -100 -170 0 0 {name=p11 lab=TAP10}
C {iopin.sym} -100 -140 0 0 {name=p12 lab=TAP11}
C {iopin.sym} -100 -110 0 0 {name=p13 lab=TAP12}
C {iopin.sym} -100 -80 0 0 {name=p14 lab=TAP13}
C {iopin.sym} -100 -50 0 0 {name=p15 lab=TAP14}
C {iopin.sym} -100 -20 0 0 {name=p16 lab=RING}
C {ipin.sym} -100 10 0 0 {name=p17 lab=RST}
C {iopin.sym} -100 40 0 0 {name=p18 lab=VSS}
C {iopin.sym} -100 70 0 0 {name=p19 lab=VB}
