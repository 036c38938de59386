# sugar-phase

sugar-phase is the time-based quantizer of a neural-recording delta-sigma modulator on SKY130, and the Magic Tcl
library of layout primitives, `sugar`, that draws it. Every transistor of the block is an nfet_01v8_lvt or a
pfet_01v8_lvt, and every cell is drawn from the library's procs.

The quantizer holds two 15-stage current-controlled rings fed by one PMOS mirror. Samplers read adjacent taps of
each ring at every clock edge, and XOR gates turn the two codes into the thermometer code TH[14:0], with a lead/lag
bit MSB. The first cell built is `cco_ring`, one ring with its MIM loads, reset switch, n-well tie and guard ring.

## The ring cell

`cco_ring` is one 15-stage ring. Each stage is a pfet_01v8_lvt over an nfet_01v8_lvt, and each stage output
carries a MIM capacitor to VSS, drawn over the devices. The PMOS sources and their n-well sit on the ring supply
RING, which the bias mirror feeds with a current, so the frequency follows that current. An NMOS switch holds
node 0 low while RST is high, and a p-tap guard ring ties the substrate to VSS. The stage sizes are read from
`design/sizes.tcl` by both the schematic and the layout.

| Port | Direction | Meaning |
| --- | --- | --- |
| TAP0 to TAP14 | output | the ring nodes, TAPk being the input of stage k and the output of stage k-1 |
| RING | supply | the ring supply, fed with the ring current |
| RST | input | high holds TAP0 at VSS, and the ring starts when it falls |
| VSS | ground | ground and substrate |

## The layout library

`lib/` is the Tcl package `sugar`. Load it in Magic with `lappend auto_path lib; package require sugar`. Every
proc takes `-name value` options in um, draws in the edit cell, and returns a dictionary of its terminals. It
refuses a size outside the kit's models or the design rules, a value that is not a number, an unknown type and
a missing net name, with a message that names the option, and then draws nothing.

| Proc | Draws |
| --- | --- |
| `sugar::mos` | one nfet_01v8_lvt or pfet_01v8_lvt with any number of fingers, its gates joined on one side, its sources in li on the other and its drains in metal 1 |
| `sugar::mirror` | a current mirror of unit devices in a pattern such as D A B B A R A B B A D, each unit drawn as segments in series, one row a segment, with dummies tied off at both ends, a common gate and every drain taken to a metal 1 track of its net |
| `sugar::ccpair` | two matched devices A and B with a common source, in ABBA order or as a 2 x 2 cross, each net on a metal 2 strap across the pair, under one n-well for PMOS |
| `sugar::mimcap` | a cap_mim_m3_1 with its metal 3 bottom plate and metal 4 top plate |
| `sugar::invchain` | an open inverter chain or a ring, with a MIM load on every stage, every node brought up to metal 3 and a reset switch on node 0 |
| `sugar::guardring` | a p-tap or n-tap ring up to metal 1 around a box, an n-tap ring in a well at least as wide as the smallest well |
| `sugar::via`, `sugar::pin` | a contact stack between two layers, and a labelled port on a metal |
| `sugar::place`, `sugar::extent` | an instance of a drawn cell, flipped as asked, with its ports where they land, and the size of a drawn cell |

The design rules are given once, in `lib/rules.tcl`. Each cell has a script `layout/CELL.tcl` that draws it from
these procs, and `layout/draw.tcl` runs it in Magic and writes `build/gds/CELL.gds`.

## The sweep cells

The sweep cells sign off the library itself. Each draws one primitive at its smallest legal size and at a
typical size, and `signoff` judges them like any other cell, with DRC in the KLayout deck and in Magic's full rules,
LVS with device sizes against the schematic, and extraction. The sizes are in `design/sweep.tcl`, which both the
schematics and the layout scripts read. The devices' gates, drains and sources are brought out as ports by
`layout/sweep_parts.tcl`, which draws only through the library's procs.

| Cell | Draws |
| --- | --- |
| `sweep_mos` | six nfet_01v8_lvt in a p-tap ring on VSS and six pfet_01v8_lvt in an n-tap ring on VDD, each type at the smallest and at a typical size with one, two and three fingers, the gate side alternating so that each size and each finger count has its gate on both sides, and every gate, drain and source a port |
| `sweep_mimcap` | a cap_mim_m3_1 at the kit's smallest size and one at a typical size, each plate a port |
| `sweep_invchain` | an open chain of two stages and a three-stage ring with the smallest devices and loads, each in its own p-tap ring, every tap, supply and reset a port |
| `sweep_guardring` | p-tap rings on VSS and n-tap rings on VDD at the smallest and at a typical width, each around a smallest device that it ties |

The PMOS of `sweep_mos` stand close enough that their wells overlap. In both `sweep_mos` and `sweep_guardring` the
well of the n-tap ring meets the devices' wells at both ends, and stays a full well space clear of them above and
below. Sweep cells for `sugar::mirror` and `sugar::ccpair` follow those
primitives.

## What you need

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off command, a tool that the project needs and does not contain |
| Magic 8.3 | draws every layout from lib/ |
| xschem 3.4 | schematics, symbols and testbenches |
| ngspice 45 | the benches and the sizing script |
| KLayout, Netgen | run by `signoff` for DRC and LVS |
| tclsh 8.6 with tcltest, GNU make | the build and the test suites |

Set `PDK_ROOT` to the folder that holds `sky130A`. The CI script `.ci/run` installs the Debian packages that the
build uses (make, tcl, tcllib, rsync) and checks that the other tools are on the path.

## Building and testing

You need two commands.

```
make        # build every netlist and layout from source into build/
make test   # the same build, the tcltest suites, then signoff run signoff/quantizer.toml
```

`make test` ends with the output of `signoff run`, whose last line is its verdict. Only `SIGNOFF PASS` means that
the quantizer is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list
`signoff/pending`, and `SIGNOFF FAIL` means that something failed that is not on it. The test runner prints
`N passed, N failed` as its last line. A case that fails and is listed in `tests/misses` is printed as a listed
miss and does not fail the run.

## Sizing the ring

`make sizes` runs `sizing/size_ring.tcl`, which lands ten candidate rings at 1.25 MHz with 1.2 uA at tt, simulates
their gain flatness at ff_hot and ss_hot, checks the mirror headroom at ss_cold and rewrites `design/sizes.tcl`
with the flattest ring. When `build/extracted/cco_ring.spice` exists, the script also takes the wiring of that
layout into the loads. After a new sizing, run `make`, extract again with
`signoff extract signoff/quantizer.toml cco_ring`, and run `make sizes` once more, so that the loads match the
wiring of the ring as drawn. The normal build only reads `design/sizes.tcl`. `doc/sizing.rst` gives the sweep,
the laws and the figures of the chosen ring.

## Studies

`make crossings` runs `sizing/crossings.tcl`, which measures where adjacent taps of the extracted ring cross at
each corner. The sampler's input stage is chosen from these figures, and `doc/crossings.rst` gives them.
`doc/design_review.rst` follows each finding of the design reviews to the file, run or open row that answers it.

## Layout of the project

| Folder | Contents |
| --- | --- |
| lib/ | the layout library `sugar` and its design rules (lib/rules.tcl) |
| layout/ | one script per cell that draws it from the library, and the parts that the sweep cells share |
| xschem/ | schematics and symbols of the cells, and the testbenches in xschem/bench/ |
| measure/ | the scripts that turn bench results into figures |
| sizing/ | the stage sizing script and the crossing study |
| design/ | sizes.tcl, written by the sizing script, and the sizes of the sweep cells in sweep.tcl |
| signoff/ | the sign-off configuration, the locked specification and the open list |
| tests/ | tcltest suites, tests/magic/ (suites that run inside Magic), tests/cases/ and tests/fixtures/ |
| doc/ | the design review table and study reports |

## CI time

`.ci/run` prints the time of each stage and must end within 60 minutes on a 2-core machine. On 2026-12-22, a
fresh clone of commit a3668de with an empty HOME took 135 s for `taskset -c 0,1 bash .ci/run`, of which the
tcltest suites took 24 s and the rest of `make test`, mostly the kcco bench at five corners, 108 s.

## Open items

`signoff/pending` holds every row of the specification that is not met yet, with its best figure and the reason,
and every cell, bench, check and fault that is not built yet. CI prints it with every run.
