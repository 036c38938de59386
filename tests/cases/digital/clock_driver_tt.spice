* Clock driver levels at tt
* The test fills in the kit and the netlist, and runs the deck in a folder of its own.
.lib @KIT@/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 27
.options reltol=1e-4

VDD vdd 0 1.2

* One driver with CLKIN low and one with CLKIN high, each output loaded as by the 30 samplers
xlow vdd 0 0 clk0 clkb0 clock_driver
xhigh vdd 0 vdd clk1 clkb1 clock_driver
C0 clk0 0 400f
C1 clkb0 0 400f
C2 clk1 0 400f
C3 clkb1 0 400f

.control
set num_threads=1
set numdgt=10
op
let vdd = v(vdd)
let clk0 = v(clk0)
let clkb0 = v(clkb0)
let clk1 = v(clk1)
let clkb1 = v(clkb1)
print vdd clk0 clkb0 clk1 clkb1 > results.txt
.endc
.end
