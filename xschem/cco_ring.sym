v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 80 -170 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -170 {}
L 7 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=TAP0 dir=inout}
T {TAP0} 75 -144 0 1 0.2 0.2 {}
L 7 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=TAP1 dir=inout}
T {TAP1} 75 -124 0 1 0.2 0.2 {}
L 7 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=TAP2 dir=inout}
T {TAP2} 75 -104 0 1 0.2 0.2 {}
L 7 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=TAP3 dir=inout}
T {TAP3} 75 -84 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=TAP4 dir=inout}
T {TAP4} 75 -64 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=TAP5 dir=inout}
T {TAP5} 75 -44 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=TAP6 dir=inout}
T {TAP6} 75 -24 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=TAP7 dir=inout}
T {TAP7} 75 -4 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=TAP8 dir=inout}
T {TAP8} 75 16 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=TAP9 dir=inout}
T {TAP9} 75 36 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=TAP10 dir=inout}
T {TAP10} 75 56 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=TAP11 dir=inout}
T {TAP11} 75 76 0 1 0.2 0.2 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=TAP12 dir=inout}
T {TAP12} 75 96 0 1 0.2 0.2 {}
L 7 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=TAP13 dir=inout}
T {TAP13} 75 116 0 1 0.2 0.2 {}
L 7 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=TAP14 dir=inout}
T {TAP14} 75 136 0 1 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RING dir=inout}
T {RING} -75 -84 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST dir=in}
T {RST} -75 -4 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {VSS} -75 76 0 0 0.2 0.2 {}
L 7 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VB dir=inout}
T {VB} -75 -144 0 0 0.2 0.2 {}
T {@symname} -40 -195 0 0 0.3 0.3 {}
T {@name} -40 175 0 0 0.3 0.3 {}
