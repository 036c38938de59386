* Ring pair with both feeds on the VB of their rings
.subckt cco_pair VDD VSS IBIAS IINP IINN RST TAPP0 TAPP1 TAPP2 TAPP3 TAPP4 TAPP5 TAPP6 TAPP7 TAPP8 TAPP9 TAPP10 TAPP11 TAPP12
+ TAPP13 TAPP14 TAPN0 TAPN1 TAPN2 TAPN3 TAPN4 TAPN5 TAPN6 TAPN7 TAPN8 TAPN9 TAPN10 TAPN11 TAPN12 TAPN13 TAPN14
*.PININFO VDD:B VSS:B IBIAS:B IINP:B IINN:B RST:I
xmirror VDD IBIAS VSS IINP IINN VBP VBN bias_mirror
xn TAPN0 TAPN1 TAPN2 TAPN3 TAPN4 TAPN5 TAPN6 TAPN7 TAPN8 TAPN9 TAPN10 TAPN11 TAPN12 TAPN13 TAPN14 IINN RST VSS VBN
+ cco_ring
xp TAPP0 TAPP1 TAPP2 TAPP3 TAPP4 TAPP5 TAPP6 TAPP7 TAPP8 TAPP9 TAPP10 TAPP11 TAPP12 TAPP13 TAPP14 IINP RST VSS VBP
+ cco_ring
.ends

.subckt bias_mirror VDD IBIAS VSS OUTP OUTN FEEDP FEEDN
XMR_0 R_1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=7.5 W=2.0 nf=1
.ends

.subckt cco_ring TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 RING RST VSS VB
XMD1 VB VB VB_1 VSS sky130_fd_pr__nfet_01v8_lvt L=20.0 W=0.84 nf=1
XMD0 VB_1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20.0 W=0.84 nf=1
.ends
