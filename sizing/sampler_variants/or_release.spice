* Sampler variant or_release
* Inverters on the PMOS stage nodes and series holds release the latch outputs, which a clocked PMOS tail pulls up.
.subckt sampler_or_release VDD VSS CLK CLKB INP INN Q
XMNT TN CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 DNN INN TN VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR1 DNP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2 DNN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT TP CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 DPP INP TP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 DPN INN TP VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR1 DPP CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 DPN CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 EP DPP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 EP DPP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 EN DPN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 EN DPN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLT VL CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP1 OUTP OUTN VL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP2 OUTN OUTP VL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN1 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLN2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1 OUTP DNP H1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2 H1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3 OUTN DNN H2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH4 H2 EP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1 QA1 OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2 Q QB QA1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3 Q OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4 Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1 QB1 OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 QB Q QB1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 QB OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
