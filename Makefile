# Quantizer build

PDK ?= sky130A

# Keep a candidate file of the sizing script out of the normal build
unexport SUGAR_SIZES

KIT := $(PDK_ROOT)/$(PDK)
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/$(PDK).magicrc
# Pass one --tcl only, since xschem keeps the last one given.
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

CELLS := cco_ring bias_mirror cco_pair sweep_mos sweep_mimcap sweep_invchain sweep_guardring sweep_mirror sweep_ccpair sweep_diode sweep_gate xor_pd clock_driver sampler
BENCHES := $(basename $(notdir $(wildcard xschem/bench/*.sch)))

CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH_NETLISTS := $(BENCHES:%=build/bench/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SYMBOLS := $(wildcard xschem/*.sym)
DESIGN := design/sizes.tcl design/mirror.tcl design/sweep.tcl design/benches.tcl design/digital.tcl design/sampler.tcl

# Build only what the ring pair benches hold, which is all that the planted faults of the pair need
PAIR := build/gds/cco_pair.gds build/xschem/cco_pair.spice build/bench/kcco.spice build/bench/supply.spice build/bench/match.spice

.PHONY: all pair netlists layouts sizes mirror sampler_load tap_crossings bucket_bias test kit clean
.DELETE_ON_ERROR:

all: netlists layouts

pair: $(PAIR)

netlists: $(CELL_NETLISTS) $(BENCH_NETLISTS)

layouts: $(LAYOUTS)

# Check the kit
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(KIT)" || { echo "no kit at $(KIT)"; exit 1; }

# Size the ring stages, with the wiring of the last extracted ring when there is one
WIRING := $(wildcard build/extracted/cco_ring.spice)

JOBS ?= 2

sizes: kit
	tclsh sizing/size_ring.tcl $(if $(WIRING),-wiring $(WIRING)) -jobs $(JOBS)

# Take the sampler input load of the benches from the sampler bench on the extracted cells
sampler_load: kit
	tclsh sizing/sampler_load.tcl

# Size the bias mirror unit, with the ring netlist for the headroom run
mirror: kit build/xschem/cco_ring.spice
	tclsh sizing/size_mirror.tcl

# Measure the tap crossings of the extracted ring, JOBS runs at a time, and give the decoder bench its tap edges
tap_crossings: kit
	tclsh sizing/tap_crossings.tcl $(if $(JOBS),-jobs $(JOBS))

# Study VB of both rings on the schematic netlists, with JOBS ngspice processes at a time (2 unless given)
bucket_bias: kit build/xschem/cco_ring.spice build/xschem/cco_pair.spice
	tclsh sizing/bucket_bias.tcl $(if $(JOBS),-jobs $(JOBS))

# Netlist cells as subcircuits
build/xschem/%.spice: xschem/%.sch $(SYMBOLS) $(DESIGN) xschem/xschemrc | kit
	@mkdir -p $(@D) "$(HOME)/.xschem"
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* for $<"; rm -f $@; exit 1; }

# Netlist the phase detector again when its gate changes
build/xschem/xor_pd.spice: xschem/xor2.sch

# Netlist testbenches as decks
build/bench/%.spice: xschem/bench/%.sch $(CELLS:%=xschem/%.sch) $(SYMBOLS) $(DESIGN) xschem/xschemrc | kit
	@mkdir -p $(@D) "$(HOME)/.xschem"
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Netlist the decoder bench again when a cell that it holds changes
build/bench/decoder.spice: $(wildcard xschem/sampler.sch xschem/xor_pd.sch xschem/xor2.sch xschem/clock_driver.sch)

# Draw layouts
build/gds/%.gds: layout/%.tcl layout/draw.tcl $(wildcard lib/*.tcl) $(DESIGN) | kit
	@mkdir -p $(@D) build/mag
	CELL=$* $(MAGIC) layout/draw.tcl < /dev/null
	@test -s $@ || { echo "Magic wrote no layout for $*"; exit 1; }

# Place the ring pair from the drawn rings and mirror
build/gds/cco_pair.gds: build/gds/cco_ring.gds build/gds/bias_mirror.gds

# Place the sampler's PMOS input pair from its own drawn cell
build/gds/sampler.gds: build/gds/sampler_pmos_pair.gds

# Draw the sweep cells with their shared parts
build/gds/sweep_mos.gds build/gds/sweep_guardring.gds build/gds/sweep_diode.gds: layout/sweep_parts.tcl

# Run the suites, print the open list, then sign off with the verdict last
test: all
	@begin=$$(date +%s); tclsh tests/all.tcl; suites=$$?; \
	  echo "=== tcltest suites took $$(( $$(date +%s) - begin )) s"; \
	  echo "=== open list (signoff/pending)"; grep -v '^#' signoff/pending | grep .; \
	  signoff run signoff/quantizer.toml; verdict=$$?; \
	  test $$suites -eq 0 && test $$verdict -eq 0

clean:
	rm -rf build
