v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched ring pair} 0 -520 0 0 0.5 0.5 {}
T {The mirror feeds each ring supply with 1.2 uA, and IINP and IINN add the signal currents at the same nodes.} 0 -480 0 0 0.3 0.3 {}
T {Each feed of the mirror drives the VB diode of its own ring, so VBP and VBN are never joined.} 0 -450 0 0 0.3 0.3 {}
C {bias_mirror.sym} 600 0 0 0 {name=xmirror}
N 500 -20 470 -20 {lab=VDD}
C {lab_pin.sym} 470 -20 0 0 {name=l1 lab=VDD}
N 500 0 470 0 {lab=IBIAS}
C {lab_pin.sym} 470 0 0 0 {name=l2 lab=IBIAS}
N 500 20 470 20 {lab=VSS}
C {lab_pin.sym} 470 20 0 0 {name=l3 lab=VSS}
N 700 -10 730 -10 {lab=IINP}
C {lab_pin.sym} 730 -10 0 1 {name=l4 lab=IINP}
N 700 10 730 10 {lab=IINN}
C {lab_pin.sym} 730 10 0 1 {name=l5 lab=IINN}
N 700 30 730 30 {lab=VBP}
C {lab_pin.sym} 730 30 0 1 {name=l42 lab=VBP}
N 700 50 730 50 {lab=VBN}
C {lab_pin.sym} 730 50 0 1 {name=l43 lab=VBN}
C {cco_ring.sym} 200 0 0 0 {name=xp}
N 300 -140 330 -140 {lab=TAPP0}
C {lab_pin.sym} 330 -140 0 1 {name=l6 lab=TAPP0}
N 300 -120 330 -120 {lab=TAPP1}
C {lab_pin.sym} 330 -120 0 1 {name=l7 lab=TAPP1}
N 300 -100 330 -100 {lab=TAPP2}
C {lab_pin.sym} 330 -100 0 1 {name=l8 lab=TAPP2}
N 300 -80 330 -80 {lab=TAPP3}
C {lab_pin.sym} 330 -80 0 1 {name=l9 lab=TAPP3}
N 300 -60 330 -60 {lab=TAPP4}
C {lab_pin.sym} 330 -60 0 1 {name=l10 lab=TAPP4}
N 300 -40 330 -40 {lab=TAPP5}
C {lab_pin.sym} 330 -40 0 1 {name=l11 lab=TAPP5}
N 300 -20 330 -20 {lab=TAPP6}
C {lab_pin.sym} 330 -20 0 1 {name=l12 lab=TAPP6}
N 300 0 330 0 {lab=TAPP7}
C {lab_pin.sym} 330 0 0 1 {name=l13 lab=TAPP7}
N 300 20 330 20 {lab=TAPP8}
C {lab_pin.sym} 330 20 0 1 {name=l14 lab=TAPP8}
N 300 40 330 40 {lab=TAPP9}
C {lab_pin.sym} 330 40 0 1 {name=l15 lab=TAPP9}
N 300 60 330 60 {lab=TAPP10}
C {lab_pin.sym} 330 60 0 1 {name=l16 lab=TAPP10}
N 300 80 330 80 {lab=TAPP11}
C {lab_pin.sym} 330 80 0 1 {name=l17 lab=TAPP11}
N 300 100 330 100 {lab=TAPP12}
C {lab_pin.sym} 330 100 0 1 {name=l18 lab=TAPP12}
N 300 120 330 120 {lab=TAPP13}
C {lab_pin.sym} 330 120 0 1 {name=l19 lab=TAPP13}
N 300 140 330 140 {lab=TAPP14}
C {lab_pin.sym} 330 140 0 1 {name=l20 lab=TAPP14}
N 100 -80 70 -80 {lab=IINP}
C {lab_pin.sym} 70 -80 0 0 {name=l21 lab=IINP}
N 100 -140 70 -140 {lab=VBP}
C {lab_pin.sym} 70 -140 0 0 {name=l44 lab=VBP}
N 100 0 70 0 {lab=RST}
C {lab_pin.sym} 70 0 0 0 {name=l22 lab=RST}
N 100 80 70 80 {lab=VSS}
C {lab_pin.sym} 70 80 0 0 {name=l23 lab=VSS}
C {cco_ring.sym} 1000 0 0 0 {name=xn}
N 1100 -140 1130 -140 {lab=TAPN0}
C {lab_pin.sym} 1130 -140 0 1 {name=l24 lab=TAPN0}
N 1100 -120 1130 -120 {lab=TAPN1}
C {lab_pin.sym} 1130 -120 0 1 {name=l25 lab=TAPN1}
N 1100 -100 1130 -100 {lab=TAPN2}
C {lab_pin.sym} 1130 -100 0 1 {name=l26 lab=TAPN2}
N 1100 -80 1130 -80 {lab=TAPN3}
C {lab_pin.sym} 1130 -80 0 1 {name=l27 lab=TAPN3}
N 1100 -60 1130 -60 {lab=TAPN4}
C {lab_pin.sym} 1130 -60 0 1 {name=l28 lab=TAPN4}
N 1100 -40 1130 -40 {lab=TAPN5}
C {lab_pin.sym} 1130 -40 0 1 {name=l29 lab=TAPN5}
N 1100 -20 1130 -20 {lab=TAPN6}
C {lab_pin.sym} 1130 -20 0 1 {name=l30 lab=TAPN6}
N 1100 0 1130 0 {lab=TAPN7}
C {lab_pin.sym} 1130 0 0 1 {name=l31 lab=TAPN7}
N 1100 20 1130 20 {lab=TAPN8}
C {lab_pin.sym} 1130 20 0 1 {name=l32 lab=TAPN8}
N 1100 40 1130 40 {lab=TAPN9}
C {lab_pin.sym} 1130 40 0 1 {name=l33 lab=TAPN9}
N 1100 60 1130 60 {lab=TAPN10}
C {lab_pin.sym} 1130 60 0 1 {name=l34 lab=TAPN10}
N 1100 80 1130 80 {lab=TAPN11}
C {lab_pin.sym} 1130 80 0 1 {name=l35 lab=TAPN11}
N 1100 100 1130 100 {lab=TAPN12}
C {lab_pin.sym} 1130 100 0 1 {name=l36 lab=TAPN12}
N 1100 120 1130 120 {lab=TAPN13}
C {lab_pin.sym} 1130 120 0 1 {name=l37 lab=TAPN13}
N 1100 140 1130 140 {lab=TAPN14}
C {lab_pin.sym} 1130 140 0 1 {name=l38 lab=TAPN14}
N 900 -80 870 -80 {lab=IINN}
C {lab_pin.sym} 870 -80 0 0 {name=l39 lab=IINN}
N 900 -140 870 -140 {lab=VBN}
C {lab_pin.sym} 870 -140 0 0 {name=l45 lab=VBN}
N 900 0 870 0 {lab=RST}
C {lab_pin.sym} 870 0 0 0 {name=l40 lab=RST}
N 900 80 870 80 {lab=VSS}
C {lab_pin.sym} 870 80 0 0 {name=l41 lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -375 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -350 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -300 -325 0 0 {name=p4 lab=IINP}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=IINN}
C {ipin.sym} -300 -275 0 0 {name=p6 lab=RST}
C {iopin.sym} -300 -250 0 0 {name=p7 lab=TAPP0}
C {iopin.sym} -300 -225 0 0 {name=p8 lab=TAPP1}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=TAPP2}
C {iopin.sym} -300 -175 0 0 {name=p10 lab=TAPP3}
C {iopin.sym} -300 -150 0 0 {name=p11 lab=TAPP4}
C {iopin.sym} -300 -125 0 0 {name=p12 lab=TAPP5}
C {iopin.sym} -300 -100 0 0 {name=p13 lab=TAPP6}
C {iopin.sym} -300 -75 0 0 {name=p14 lab=TAPP7}
C {iopin.sym} -300 -50 0 0 {name=p15 lab=TAPP8}
C {iopin.sym} -300 -25 0 0 {name=p16 lab=TAPP9}
C {iopin.sym} -300 0 0 0 {name=p17 lab=TAPP10}
C {iopin.sym} -300 25 0 0 {name=p18 lab=TAPP11}
C {iopin.sym} -300 50 0 0 {name=p19 lab=TAPP12}
C {iopin.sym} -300 75 0 0 {name=p20 lab=TAPP13}
C {iopin.sym} -300 100 0 0 {name=p21 lab=TAPP14}
C {iopin.sym} -300 125 0 0 {name=p22 lab=TAPN0}
C {iopin.sym} -300 150 0 0 {name=p23 lab=TAPN1}
C {iopin.sym} -300 175 0 0 {name=p24 lab=TAPN2}
C {iopin.sym} -300 200 0 0 {name=p25 lab=TAPN3}
C {iopin.sym} -300 225 0 0 {name=p26 lab=TAPN4}
C {iopin.sym} -300 250 0 0 {name=p27 lab=TAPN5}
C {iopin.sym} -300 275 0 0 {name=p28 lab=TAPN6}
C {iopin.sym} -300 300 0 0 {name=p29 lab=TAPN7}
C {iopin.sym} -300 325 0 0 {name=p30 lab=TAPN8}
C {iopin.sym} -300 350 0 0 {name=p31 lab=TAPN9}
C {iopin.sym} -300 375 0 0 {name=p32 lab=TAPN10}
C {iopin.sym} -300 400 0 0 {name=p33 lab=TAPN11}
C {iopin.sym} -300 425 0 0 {name=p34 lab=TAPN12}
C {iopin.sym} -300 450 0 0 {name=p35 lab=TAPN13}
C {iopin.sym} -300 475 0 0 {name=p36 lab=TAPN14}
