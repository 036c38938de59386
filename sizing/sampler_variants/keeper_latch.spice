* Sampler variant keeper_latch
* As the cell, with a cross-coupled keeper and two NMOS set devices in place of the NOR latch.
.subckt sampler_keeper_latch VDD VSS CLK CLKB INP INN Q
XMNL NL VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT TN CLK NL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 DNN INN TN VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR1 DNP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2 DNN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL PL VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT TP CLKB PL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 DPP INP TP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 DPN INN TP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR1 DPP CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 DPN CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX1 DNP DPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 DNN DPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLT TL CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP1 OUTP OUTN TL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP2 OUTN OUTP TL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN1 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1 OUTP DNP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2 OUTN DNN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1 Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 QB Q VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1 QB OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 Q OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
