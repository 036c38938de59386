v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -50 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
T {VDD} -75 -24 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=inout}
T {IBIAS} -75 -4 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 16 0 0 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=inout}
T {OUTP} 75 -14 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=inout}
T {OUTN} 75 6 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=FEEDP dir=inout}
T {FEEDP} 75 26 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=FEEDN dir=inout}
T {FEEDN} 75 46 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.3 0.3 {}
