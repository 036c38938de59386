v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
T {VDD} -75 -54 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
T {VSS} -75 -34 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLK dir=inout}
T {CLK} -75 -14 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLKB dir=inout}
T {CLKB} -75 6 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INP dir=inout}
T {INP} -75 26 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=INN dir=inout}
T {INN} -75 46 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=inout}
T {Q} 75 -4 0 1 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.3 0.3 {}
