v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -320 80 -320 {}
L 4 80 -320 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 -320 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
T {VDD} -75 -54 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
T {VSS} -75 -34 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IBIAS dir=inout}
T {IBIAS} -75 -14 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=IINP dir=inout}
T {IINP} -75 6 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=IINN dir=inout}
T {IINN} -75 26 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RST dir=in}
T {RST} -75 46 0 0 0.2 0.2 {}
L 7 80 -290 100 -290 {}
B 5 97.5 -292.5 102.5 -287.5 {name=TAPP0 dir=inout}
T {TAPP0} 75 -294 0 1 0.2 0.2 {}
L 7 80 -270 100 -270 {}
B 5 97.5 -272.5 102.5 -267.5 {name=TAPP1 dir=inout}
T {TAPP1} 75 -274 0 1 0.2 0.2 {}
L 7 80 -250 100 -250 {}
B 5 97.5 -252.5 102.5 -247.5 {name=TAPP2 dir=inout}
T {TAPP2} 75 -254 0 1 0.2 0.2 {}
L 7 80 -230 100 -230 {}
B 5 97.5 -232.5 102.5 -227.5 {name=TAPP3 dir=inout}
T {TAPP3} 75 -234 0 1 0.2 0.2 {}
L 7 80 -210 100 -210 {}
B 5 97.5 -212.5 102.5 -207.5 {name=TAPP4 dir=inout}
T {TAPP4} 75 -214 0 1 0.2 0.2 {}
L 7 80 -190 100 -190 {}
B 5 97.5 -192.5 102.5 -187.5 {name=TAPP5 dir=inout}
T {TAPP5} 75 -194 0 1 0.2 0.2 {}
L 7 80 -170 100 -170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=TAPP6 dir=inout}
T {TAPP6} 75 -174 0 1 0.2 0.2 {}
L 7 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=TAPP7 dir=inout}
T {TAPP7} 75 -154 0 1 0.2 0.2 {}
L 7 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=TAPP8 dir=inout}
T {TAPP8} 75 -134 0 1 0.2 0.2 {}
L 7 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=TAPP9 dir=inout}
T {TAPP9} 75 -114 0 1 0.2 0.2 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=TAPP10 dir=inout}
T {TAPP10} 75 -94 0 1 0.2 0.2 {}
L 7 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=TAPP11 dir=inout}
T {TAPP11} 75 -74 0 1 0.2 0.2 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=TAPP12 dir=inout}
T {TAPP12} 75 -54 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=TAPP13 dir=inout}
T {TAPP13} 75 -34 0 1 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=TAPP14 dir=inout}
T {TAPP14} 75 -14 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=TAPN0 dir=inout}
T {TAPN0} 75 6 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=TAPN1 dir=inout}
T {TAPN1} 75 26 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=TAPN2 dir=inout}
T {TAPN2} 75 46 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=TAPN3 dir=inout}
T {TAPN3} 75 66 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=TAPN4 dir=inout}
T {TAPN4} 75 86 0 1 0.2 0.2 {}
L 7 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=TAPN5 dir=inout}
T {TAPN5} 75 106 0 1 0.2 0.2 {}
L 7 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=TAPN6 dir=inout}
T {TAPN6} 75 126 0 1 0.2 0.2 {}
L 7 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=TAPN7 dir=inout}
T {TAPN7} 75 146 0 1 0.2 0.2 {}
L 7 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=TAPN8 dir=inout}
T {TAPN8} 75 166 0 1 0.2 0.2 {}
L 7 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=TAPN9 dir=inout}
T {TAPN9} 75 186 0 1 0.2 0.2 {}
L 7 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=TAPN10 dir=inout}
T {TAPN10} 75 206 0 1 0.2 0.2 {}
L 7 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=TAPN11 dir=inout}
T {TAPN11} 75 226 0 1 0.2 0.2 {}
L 7 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=TAPN12 dir=inout}
T {TAPN12} 75 246 0 1 0.2 0.2 {}
L 7 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=TAPN13 dir=inout}
T {TAPN13} 75 266 0 1 0.2 0.2 {}
L 7 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=TAPN14 dir=inout}
T {TAPN14} 75 286 0 1 0.2 0.2 {}
T {@symname} -40 -345 0 0 0.3 0.3 {}
T {@name} -40 325 0 0 0.3 0.3 {}
