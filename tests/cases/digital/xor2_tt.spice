* XOR gate truth table at tt
* The test fills in the kit and the netlist, and runs the deck in a folder of its own.
.lib @KIT@/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 27
.options reltol=1e-4

VDD vdd 0 1.2

* One gate for each row of the table, A first
x00 0 0 y00 vdd 0 xor2
x01 0 vdd y01 vdd 0 xor2
x10 vdd 0 y10 vdd 0 xor2
x11 vdd vdd y11 vdd 0 xor2

.control
set num_threads=1
set numdgt=10
op
let vdd = v(vdd)
let y00 = v(y00)
let y01 = v(y01)
let y10 = v(y10)
let y11 = v(y11)
print vdd y00 y01 y10 y11 > results.txt
.endc
.end
