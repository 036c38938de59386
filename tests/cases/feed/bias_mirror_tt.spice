* Bias mirror outputs and feeds at tt
* The test fills in the kit and the netlist, and runs the deck in a folder of its own.
.lib @KIT@/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 27
.options reltol=1e-4

* Supply, and IBIAS drawn out of the pin
VDD vdd 0 1.2
IBIAS ibias 0 0.3u

* Outputs held at the ring supply, feeds at the VB diodes
VOUTP outp 0 0.6
VOUTN outn 0 0.6
VFEEDP feedp 0 0.65
VFEEDN feedn 0 0.65

x1 vdd ibias 0 outp outn feedp feedn bias_mirror

.control
set num_threads=1
set numdgt=10
op
let ibias = 0.3e-6
let ioutp = i(voutp)
let ioutn = i(voutn)
let ifeedp = i(vfeedp)
let ifeedn = i(vfeedn)
print ibias ioutp ioutn ifeedp ifeedn > results.txt
.endc
.end
