# sugar-phase

sugar-phase is the time-based quantizer of a neural-recording delta-sigma modulator on SKY130, and the Magic Tcl
library of layout primitives, `sugar`, that draws it. Every transistor of the block is an nfet_01v8_lvt or a
pfet_01v8_lvt, and every cell is drawn from the library's procs.

The quantizer holds two 15-stage current-controlled rings fed by one PMOS mirror. Samplers read adjacent taps of
each ring at every clock edge, and XOR gates turn the two codes into the thermometer code TH[14:0], with a lead/lag
bit MSB. The cells built so far are `cco_ring`, one ring with its bucket loads, MIM trims, VB diode, reset switch,
n-well tie and guard ring, `bias_mirror`, the PMOS mirror that feeds both rings, `cco_pair`, the mirror with
both rings, `sampler`, one sampling flip-flop, `xor_pd`, the fifteen XOR gates that make TH[14:0], and
`clock_driver`, the complementary clock of the samplers.

## The ring cell

`cco_ring` is one 15-stage ring. Each stage is a pfet_01v8_lvt over an nfet_01v8_lvt. The PMOS sources and their
n-well sit on the ring supply RING, which the bias mirror feeds with a current, so the frequency follows that
current. Each stage output carries a charge bucket, an nfet_01v8_lvt with its source and drain on the node and
its gate on VB, and a small MIM trim to VSS drawn over the bucket. A diode-connected nfet_01v8_lvt, drawn as
units in series, makes VB inside the cell from the feed current that you push into VB. An NMOS switch holds node
0 low while RST is high, and a p-tap guard ring ties the substrate to VSS. The sizes are read from
`design/sizes.tcl` by both the schematic and the layout.

The first eight stages stand on every other column going right, and the last seven come back between them, so
that the ring closes at the left end without a wire across the cell. Every node runs on a metal 3 track over
the devices from its driver to the next stage, two columns for most nodes and one column for nodes 0 and 8.
The buckets sit in a row above the n-well, under the MIM trims, and the VB diode lies above them on the
buckets' gate bus. The cell is 77.2 um by 15.7 um (1214 um²).

The netlisted subcircuit has its ports in the order TAP0 to TAP14, RING, RST, VSS, VB.

| Port | Direction | Meaning |
| --- | --- | --- |
| TAP0 to TAP14 | output | the ring nodes, TAPk being the input of stage k and the output of stage k-1 |
| RING | supply | the ring supply, fed with the ring current |
| RST | input | high holds TAP0 at VSS, and the ring starts when it falls |
| VSS | ground | ground and substrate |
| VB | bias | the bucket gates and the top of the VB diode, into which the bias mirror pushes the diode's feed |

## The bias mirror

`bias_mirror` is a pfet_01v8_lvt mirror from VDD with a ratio of 1:4:4. IBIAS, 0.3 uA drawn out of the pin,
flows through one diode-connected reference unit, and each output of four units gives 1.2 uA. Every unit is four
segments in series, drawn in four rows, so that a long device keeps within the kit's model range. Two feeds
FEEDP and FEEDN give the VB diodes of the rings 0.1 uA each. A feed is three units in series, so it carries a
third of a unit's current with the gate area of three units. The units stand in the common-centroid pattern
D A B F G B A G R F B A F G A B D, where F and G are the feeds, with dummies D tied off to VDD at both ends.
Every output has its centroid on the middle unit. An n-tap ring on VDD ties the well, and a p-tap ring on VSS
surrounds it. The segment size is read from `design/mirror.tcl`, which `make mirror` writes (see "Sizing the
mirror" below), and the count of units in a feed is `ring_feed_units` in `design/sizes.tcl`. `doc/mirror.rst`
tells you why the pattern was chosen and what the feeds carry at tt.

| Port | Direction | Meaning |
| --- | --- | --- |
| VDD | supply | the supply, 1.1 V to 1.3 V |
| IBIAS | input | the reference current, 0.3 uA drawn out of the pin |
| OUTP, OUTN | output | 1.2 uA each, into the ring supplies of CCO_P and CCO_N |
| FEEDP, FEEDN | output | 0.1 uA each, into the VB diodes of CCO_P and CCO_N |
| VSS | ground | ground and substrate |

`xschem/bias_mirror_schematic.tcl` writes the schematic `xschem/bias_mirror.sch` from `mirror_series` and
`ring_feed_units`. After either changes, run it with tclsh and commit the schematic with it. A test in
`tests/feed.test` fails while the committed schematic differs from what the script writes.

## The ring pair

`cco_pair` places two `cco_ring` cells as mirror images about the centre line, their reset ends facing, with
`bias_mirror` above them and its outputs facing down. Each output drops in metal 2 to its ring's supply over the
mirror's dummies, and each reaches up to the higher of the two output tracks, so that both routes are mirror
images too.

Each feed of the mirror drops in the same way, further in over the dummy, to the VB bus of its own ring. FEEDP
drives VBP, the bucket bias of CCO_P, and FEEDN drives VBN, that of CCO_N, and the two are never joined. The feed
drops are mirror images of equal length in metal 2, and each reaches up to the higher of the two feed tracks.
They stand more than 5 um from the supply drops and end on the VB bus, well above the tap tracks and the ring
supply.

The mirror's tracks keep the two rings apart. VDD shields part the two feeds and part OUTN from the FEEDN
chain, IBIAS parts the two outputs, and each feed runs beside the last link of its own chain. In the extraction
of `cco_pair` (`signoff extract signoff/quantizer.toml cco_pair`), every tap of CCO_P has the same wiring as the
same tap of CCO_N, and the capacitors of the netlist add up to 79.15 fF on VBP and 78.87 fF on VBN. The drops add
about 1.4 fF to each. VBP and VBN see their own chains and ring supplies alike within 2 %, and no coupling from
one ring's VB to the other ring reaches 0.5 fF. The mirror guide (Bias mirror unit
sizing, The track order) gives the order and every coupling. With the earlier order, in which the feeds coupled
about 15 fF across the rings, the extracted rings differed by 0.037 % in frequency at tt without mismatch
(`signoff sim signoff/quantizer.toml kcco --corner tt` at commit bfa3869).

| Port | Direction | Meaning |
| --- | --- | --- |
| VDD, VSS | supply | the supply and ground |
| IBIAS | input | the reference current of the mirror |
| IINP, IINN | input | the ring supplies of CCO_P and CCO_N, where the signal currents are added |
| RST | input | high holds TAP0 of both rings at VSS, and both start together when it falls |
| TAPP0 to TAPP14, TAPN0 to TAPN14 | output | the nodes of CCO_P and CCO_N |

## The sampler

`sampler` is one of the quantizer's 30 sampling flip-flops. While CLK is high, two integrating input stages compare
INP with INN. An NMOS pair discharges DNP and DNN and a PMOS pair charges DPP and DPN, each through a clocked tail
device and an always-on limiter, and MX1 and MX2 let the PMOS stage pull DNP and DNN down, so that the faster stage
decides. MH1 holds OUTP low until DNP falls, and MH2 holds OUTN low until DNN falls. The output that is released
first rises through the clocked tail MLT, and the cross-coupled latch regenerates. A NOR latch holds Q while CLK is
low and both latch outputs are held low. `xschem/sampler_schematic.tcl` writes the schematic `xschem/sampler.sch`,
and the sizes are in `design/sampler.tcl`, which both the schematic and the layout read.

The layout is two mirrored halves about a vertical centre line, the P side (DNP, DPP, OUTP) on the left and the
N side on the right. The two input pairs stand on the centre line, each drawn by `sugar::ccpair` in ABBA order with
two 0.42 um units a side. `layout/sampler_pmos_pair.tcl` draws the PMOS pair in a cell of its own, which the sampler
places upside down under the NMOS pair, so that the gate rails of the two pairs face each other. INP joins its two
rails with a short metal 2 loop left of the pairs and INN with one on the right, and neither passes a clock. MNL
and MNT stand above the NMOS pair, and MPT and MPL below the PMOS pair.

Beside the NMOS pair, each half holds its reset device MPR in an n-tap ring, with MX under the ring. MNR stands in
the row of the PMOS tail. The latch and the NOR latch fill two rows across the bottom of the cell, each PMOS over
the NMOS of the same gate, and the outputs cross to the other half on metal 2 between the rows. MLT stands on the
centre line of the PMOS row, where CLKB drops to its gate, and TL joins its drain to the sources of MLP1 and MLP2
on metal 2 above the row. MH1 and MH2 stand at the centre of the NMOS row. DNP and DNN leave MX's drain down lanes
at the cell edges and reach the gates of MH1 and MH2 on the lowest metal 2 level, DNP from the left and DNN from
the right. Since DNP, DNN and TL are charged at every clock, their long runs are 0.17 um wide. All PMOS share one
n-well on VDD, tied by the two rings and by two n-tap rings under the lower VDD track, and a p-tap ring on VSS
surrounds the cell.

Every track is metal 2 and runs across the whole cell, so that slices abut in a row. VSS, VDD and CLK run along
the top, CLKB, VSS and VDD between the PMOS tail and the latch, and VSS along the bottom. Each clock track stands
0.5 um from the next track, which keeps its wiring down. The cell uses no metal above metal 2, so that metal 3 and
the MIM layers stay free over the slices. The guard ring measures 14.96 um by 21.32 um, and with its implants the
cell is 15.21 um by 21.57 um, the 328.1 um² that `signoff run signoff/quantizer.toml --only drc,lvs,pex` reports at
commit 61a5015.

In the extraction (`signoff extract signoff/quantizer.toml sampler sweep_ccpair` at commit 61a5015), the
capacitors of the sampler's netlist add up to 3.71 fF on INP and 3.98 fF on INN, of which 2.14 fF lie between the
two, mostly along the adjacent gate rails of the pairs. No clock couples to either input by more than 0.002 fF.
CLK carries 3.94 fF and CLKB 4.48 fF. OUTP and OUTN carry 5.10 fF and 5.07 fF, and TL 1.72 fF. MLT's drain faces
the OUTN spine and its source the OUTP spine, so OUTN couples 0.20 fF to TL where OUTP couples 0.11 fF.

DNP and DNN run the height of the cell to their hold devices, and DNP carries 8.05 fF against 7.57 fF on DNN.
Each couples about 2.4 fF to VSS and 1.7 fF to 1.9 fF to VDD, and the lowest level runs under Q, which takes
0.63 fF from DNP and 0.88 fF from DNN. DPP carries 4.41 fF against 3.90 fF on DPN, because `sugar::ccpair` lays
the drain rail of unit A beside the source rail. DNP couples 1.23 fF to TN where DNN couples 0.64 fF, much as the
pair NA of `sweep_ccpair` couples 1.22 fF and 0.62 fF from its two drains to its source. Both pairs take the P side
as unit A, so that the extra load slows DNP in the NMOS stage and DPP in the PMOS stage, which favour opposite
sides. They do not cancel. The sampler bench finds the extracted slice's trip point 2.3 mV to 15.4 mV from zero
over the corners (`input_offset_mv`, CI run of commit 4c8412f), where the schematic's lies within 0.2 mV, and
it therefore clocks its 1 mV about the trip point.

The netlisted subcircuit has its ports in the order VDD, VSS, CLK, CLKB, INP, INN, Q.

| Port | Direction | Meaning |
| --- | --- | --- |
| VDD | supply | the supply |
| VSS | ground | ground and substrate |
| CLK | input | high to decide, low to reset the input stages and the latch |
| CLKB | input | the complement of CLK |
| INP, INN | input | the two ring taps that the slice compares |
| Q | output | high when INP was above INN at the last decision, held while CLK is low |

## The phase detector

`xor_pd` holds fifteen XOR gates in one row on shared rails, and gate k gives TH[k] = QP[k] xor QN[k]. Each gate
is the twelve-device `xor2` of `sugar::gate`, with its own input inverters, so that it needs only QP[k] and QN[k].
Every NMOS is 0.42 um by 0.35 um and every PMOS 0.42 um by 1.0 um, one finger each, as `design/digital.tcl` gives
them. A p-tap guard ring on VSS surrounds the row and is joined to its ground rail at both ends. Each input rises
in metal 3 to a port on the top edge and each output falls in metal 3 to a port on the bottom edge, so that you
can reach them from the samplers above and the MSB logic below. VDD is the supply rail inside the ring, in
metal 1, and VSS is the lower side of the ring. The cell is 178.6 um by 6.81 um (1216 um²).

The netlisted subcircuit has its ports in the order VDD, VSS, QP0 to QP14, QN0 to QN14, TH0 to TH14. Its
schematic `xschem/xor_pd.sch` repeats the gate `xschem/xor2.sch` fifteen times.

| Port | Direction | Meaning |
| --- | --- | --- |
| VDD, VSS | supply | the supply and ground |
| QP0 to QP14 | input | the sampled code of CCO_P |
| QN0 to QN14 | input | the sampled code of CCO_N |
| TH0 to TH14 | output | the thermometer code, TH[k] high where the two codes differ |

## The clock driver

`clock_driver` is the one complementary clock of the 30 samplers. CLKIN drives inverter A to node X, and X drives
the final inverter B, whose output is CLK, so that CLK follows CLKIN. X also drives inverter C to node Y, and Y
drives the final inverter D, whose output is CLKB. The four inverters stand in the order A, B, C, D on shared
rails, each stretched to the height of the large ones, and a p-tap guard ring on VSS surrounds them. X and Y run
in metal 2 across the channel of the row.

Each output drives about 400 fF of samplers and wiring, so CLK and CLKB each leave on a metal 3 strap 1 um wide
along the whole cell, CLK on the bottom edge and CLKB on the top edge. CLKIN leaves in metal 3 on the left edge.
The cell is 28.7 um by 7.81 um (224 um²).

| Inverter | NMOS | PMOS |
| --- | --- | --- |
| A, C | 1 finger of 0.42 um by 0.35 um | 1 finger of 0.42 um by 1.0 um |
| B, D | 4 fingers of 0.84 um by 0.35 um | 8 fingers of 1.0 um by 1.0 um |

The sizes are named variables in `design/digital.tcl` (`clock_small_*` for A and C, `clock_large_*` for B and
D), which both the schematic and the layout read, so you can retune them without touching the scripts. After
you change a finger count, run `tclsh xschem/digital_schematics.tcl` (see below). The netlisted subcircuit has
its ports in the order VDD, VSS, CLKIN, CLK, CLKB.

| Port | Direction | Meaning |
| --- | --- | --- |
| VDD, VSS | supply | the supply and ground |
| CLKIN | input | the sampling clock, 3 MHz |
| CLK | output | the clock of the samplers, in phase with CLKIN |
| CLKB | output | its complement, one inverter later than CLK |

## The digital sizes and schematics

`design/digital.tcl` gives the devices of every gate of the digital part, an NMOS of 0.42 um by 0.35 um and a
PMOS of 0.42 um by 1.0 um, and the sizes of the clock driver. Every PMOS of the digital part has L of 1 um, for
the leakage that the plan's stage sizing gives in its first fact.

`xschem/digital_schematics.tcl` writes `xor2`, `xor_pd` and `clock_driver`, each schematic with its symbol, from
that file. Every finger is drawn as a device of its own, since ngspice refuses the kit's NMOS of four fingers of
0.84 um (nf=4) in its parameter check. After you change a finger count, run the script with tclsh and commit its
files. The test `digital-3.1` in `tests/digital.test` fails while a committed file differs from what the script
writes, and `digital-4.1` and `digital-4.2` check the truth table of `xor2` and the levels of `clock_driver` on
the schematic netlists at tt.

## The layout library

`lib/` is the Tcl package `sugar`. Load it in Magic with `lappend auto_path lib; package require sugar`. Every
proc takes `-name value` options in um, draws in the edit cell, and returns a dictionary of its terminals. It
refuses a size outside the kit's models or the design rules, a value that is not a number, an unknown type and
a missing net name, with a message that names the option, and then draws nothing.

| Proc | Draws |
| --- | --- |
| `sugar::mos` | one nfet_01v8_lvt or pfet_01v8_lvt with any number of fingers, its gates joined on one side, its sources in li on the other and its drains in metal 1 |
| `sugar::mirror` | a current mirror of unit devices in a pattern such as D A B B A R A B B A D, each unit drawn as segments in series, one row a segment, with dummies tied off at both ends, a common gate and every drain taken to a metal 1 track of its net. With `-chains {F 3}` the units of letter F are put in series from left to right, each later unit's source lifted to a link track. With `-track_order` the tracks run from the devices outward in the order given, a link written as `{F 1}`, and each track of the source net is a shield tied to both dummies |
| `sugar::ccpair` | two matched devices A and B with a common source, in ABBA order or as a 2 x 2 cross, each net on a metal 2 strap across the pair, under one n-well for PMOS |
| `sugar::mimcap` | a cap_mim_m3_1 with its metal 3 bottom plate and metal 4 top plate |
| `sugar::invchain` | an open inverter chain or a ring, with a MIM load, a charge bucket or both on every stage, every node on a metal 3 track and a reset switch on node 0 |
| `sugar::diode` | a diode-connected nfet_01v8_lvt or pfet_01v8_lvt of units in series, the lowest on the source, every gate and the top drain on one net |
| `sugar::guardring` | a p-tap or n-tap ring up to metal 1 around a box, an n-tap ring in a well at least as wide as the smallest well |
| `sugar::gate`, `sugar::gate_extent` | a static CMOS inverter, nand2, nor2 or xor2 with its own rails, and the width and smallest height of one |
| `sugar::via`, `sugar::pin` | a contact stack between two layers, and a labelled port on a metal |
| `sugar::place`, `sugar::extent` | an instance of a drawn cell, flipped as asked, with its ports where they land, and the size of a drawn cell |

The design rules are given once, in `lib/rules.tcl`. Each cell has a script `layout/CELL.tcl` that draws it from
these procs, and `layout/draw.tcl` runs it in Magic and writes `build/gds/CELL.gds`.

### Static gates

`sugar::gate` draws one static CMOS gate from `sugar::mos` alone. Its NMOS stand in a row on a p-tap ground rail,
and its PMOS in a row above them under an n-well with an n-tap supply rail. Each input has a column of one NMOS
and one PMOS whose gates are joined in li out to a lane on the left, and a series node runs in li along the
outer bars of two neighbouring devices. Gates of the same size have the same height, so you can abut them in a
row, where their rails and wells merge. Give `-height` to stretch a smaller gate to the height of a larger one.

| Kind | Inputs | Devices |
| --- | --- | --- |
| `inverter` | 1 | one NMOS and one PMOS |
| `nand2` | 2 | NMOS of A over B in series to ground, PMOS in parallel |
| `nor2` | 2 | NMOS in parallel, PMOS of B over A in series from the supply |
| `xor2` | 2 | two input inverters, NMOS stacks of A and B and of not A and not B, and PMOS pairs of A or B in series with not A or not B, twelve devices |

| Option | Meaning |
| --- | --- |
| `-kind` | one of the kinds above |
| `-nmos`, `-pmos` | `{w l fingers}` of every NMOS and every PMOS, W a finger in um |
| `-inputs` | the input nets in order, A first |
| `-output`, `-supply`, `-ground` | the output net and the rails |
| `-x`, `-y` | the lower left corner, 0 0 unless given |
| `-height` | the height in um, at least the gate's own |

The proc returns a dictionary. `inputs` is a list of terminals in the order given, and `output`, `supply` and
`ground` are one terminal each. A terminal holds `net`, `layer` and `box`, every one of them in metal 1, and an
input also holds `lane`, the li column in which you may drop a via at any height. The dictionary also holds
`tracks` (the metal 2 tracks of the nets inside an `xor2`, by net), `devices` (each column's gate and the
dictionaries of its NMOS and PMOS), `well`, `width`, `height` and `bbox`. `sugar::gate_extent` takes `-kind`,
`-nmos` and `-pmos` and returns the width and the smallest height without drawing. Both refuse a W under
0.42 um, an L under 0.35 um or over 20 um, a finger count under one, a value that is not a number, an unknown
kind, a missing net name, one net on two terminals and a height under the gate's own, and then draw nothing.
`tests/magic/gate.test` holds a case just past each limit and draws each kind.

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
| `sweep_invchain` | an open chain of two stages and a three-stage ring with the smallest devices and loads, a three-stage ring with the smallest buckets and no MIM, and an open chain with typical two-finger buckets under the smallest loads, each in its own p-tap ring, every tap, supply, reset and bucket gate a port |
| `sweep_diode` | an nfet_01v8_lvt diode of one smallest unit and one of three typical units in a p-tap ring on VSS, and the same in pfet_01v8_lvt, each in an n-tap ring on VDD, every diode's gate and drain net and its source a port |
| `sweep_guardring` | p-tap rings on VSS and n-tap rings on VDD at the smallest and at a typical width, each around a smallest device that it ties |
| `sweep_gate` | every kind of `sugar::gate` in four rows, at the smallest size with one and with two fingers and at a typical size with two and with three fingers, the ground rails joined in metal 2 on the left and the supply rails on the right, every input and output a port |

The PMOS of `sweep_mos` stand close enough that their wells overlap. In both `sweep_mos` and `sweep_guardring` the
well of the n-tap ring meets the devices' wells at both ends, and stays a full well space clear of them above and
below.

| Cell | Draws |
| --- | --- |
| `sweep_mirror` | an NMOS array of the smallest segment in one row with a diode-connected letter, PMOS arrays of two and of three rows, one of them with a gate net that no letter drives, and the smallest chain, two NMOS units of the smallest segment in series, each in its guard rings |
| `sweep_ccpair` | NMOS pairs in ABBA order at the smallest size and as a cross with two fingers, and PMOS pairs in ABBA order with three fingers and as a cross, each in its guard rings |

`xschem/sweep_schematics.tcl` writes the schematics of these two cells and of `sweep_invchain`, `sweep_diode` and
`sweep_gate`.
After you change it or `design/sweep.tcl`, run it with tclsh and commit the schematics with it.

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

`make sizes` runs `sizing/size_ring.tcl`. It sweeps eight charge buckets and VB biases, sweeps the charge of
each bucket on its own diode at every corner, lands each ring at 1.25 MHz with 1.2 uA at tt by its MIM trim,
simulates the gain flatness at tt, ff_hot and ss_hot, checks the mirror headroom at ss_cold and rewrites
`design/sizes.tcl` with the flattest ring. The law it solves is f = I / (N (CL Vsw + Qb)), where Qb is the charge
packet of one bucket. When `build/extracted/cco_ring.spice` exists, the script also takes the wiring of that
layout into the trims. `make sizes JOBS=3` runs three ngspice processes at once. After a new sizing, run `make`,
extract again with `signoff extract signoff/quantizer.toml cco_ring`, and run `make sizes` once more, so that the
trims match the wiring of the ring as drawn. The normal build only reads `design/sizes.tcl`. `doc/sizing.rst`
gives the sweep, the law against a simulation and the figures of the chosen ring.

## Sizing the mirror

`make mirror` runs `sizing/size_mirror.tcl`. It draws the mirror alone through a Monte Carlo run with the kit's
mismatch at every corner, compares the spread of the two outputs with a hand figure from the kit's mismatch
parameter and gm/I, checks that the mirror keeps 0.3 V across each output at ss_cold and VDD 1.1 V with the
ring attached, and writes the smallest unit that meets a spread of 0.6 % (1 sigma) at every corner to
`design/mirror.tcl`. `doc/mirror.rst` gives the candidates and the figures.

## Benches

The benches of the specification hold `cco_pair`, so that CI stays short. Each tap carries a capacitor that stands
for the input load of its two samplers with CLK idle. With the samplers clocked, the rings fail kcco_flatness at
ff_hot, and that run waits in `unbuilt:bench:clocked_kcco`. `make sampler_load` runs `sizing/sampler_load.tcl`,
which takes that load from the sampler bench on the extracted sampler at every corner and writes the largest to
`design/benches.tcl`. `doc/benches.rst` tells you how each bench drives the pair, and `doc/sampler.rst` how the
sampler bench drives one slice.

| Bench | Runs | Prints | Rows |
| --- | --- | --- | --- |
| kcco | seven ring currents from 0.975 uA to 1.425 uA at every corner | `kcco_ghz_per_a` and `kcco_dev_pct` of each ring, `offset_pct` | kcco_min, kcco_flatness, ring_offset |
| supply | VDD at 1.1 V, 1.2 V and 1.3 V at every corner's process and temperature | `fshift_pct` of each ring | vdd_shift |
| match | both rings at 1.2 uA, 40 mismatch samples at tt | `mismatch_pct` | ring_mismatch |
| sampler | one slice through `clock_driver` at every corner, with the extracted ring's taps around both crossings and with 1 mV about its trip points | `instant_share_pct`, `decision_time_ns`, `wrong_decisions`, `crossing_decisions`, `slice_energy_fj`, `input_cap_ff` and more | sampler_instant, sampler_decision_time, sampler_wrong, sampler_crossings, slice_energy |
| decoder | 30 samplers, `xor_pd` and `clock_driver` on piecewise-linear taps, 35 clocks through all 30 states of CCO_N in both lead orders | `decoder_errors` | decoder_errors |

The sampler and decoder rows are the project's own, in `signoff/quantizer.toml`, and not the locked
specification's.

The start-up bench `xschem/bench/startup.sch` holds two `cco_ring` cells and runs in the test suite, not in
`signoff`. One ring starts with RST low from a ramp of its supply current, 0 to 1.2 uA over 10 us, and its VB feed
ramps with it. The other runs from a steady current and feed and starts when RST falls at 20 us. Each feed is
0.3 uA over `ring_feed_units`, which is what the mirror gives. `tests/startup.test` runs the netlist at tt, and
again at ss_cold with the corner's model lines and supply from the specification in place of the bench's own,
each in a run folder of its own. It passes when every sample from 25 us to 40 us shows one transition point in
each ring.

## Planted faults

`signoff` plants each fault in a copy of the project, builds it with `make pair`, which makes only what the ring
pair benches hold, and checks that the row named fails. Each patch in `tests/faults/` says in its first lines that it is a deliberate test bug.

| Fault | Patch | Caught by |
| --- | --- | --- |
| stage_load_widened | the bucket and the MIM trim of ring node 7 widened together in `design/sizes.tcl`, by the factor that the charge law gives from the ss_cold KCCO and 500 GHz/A | spec:kcco_min |
| mirror_missized | a fifth unit on output OUTP of the mirror, in schematic and layout alike | spec:ring_offset |

`tclsh tests/faults/stage_load_widened.tcl` writes the stage_load_widened patch from `design/sizes.tcl` and the
ss_cold KCCO of the last `signoff run` (`build/signoff/quantizer/spec/values.csv`). Run it after every new
sizing, since the patch names lines of the sizes file. The test `widen-3.3` fails while the committed patch
differs from what the generator writes from the committed sizes.

In `signoff run signoff/quantizer.toml` at commit 6f7161b, mirror_missized moved `offset_pct` to 20.1 % to
22.1 % at the five corners, and stage_load_widened brought KCCO to 425.4 GHz/A at ss_cold and 425.1 GHz/A at
ss_hot, 481.7 GHz/A at tt and 498.1 GHz/A at ff_hot. Only ff_cold stayed above the floor, at 530.3 GHz/A. With
the sampler load and 2 ns steps, the CI run of commit 4c8412f caught both again, mirror_missized at 20.0 % to
22.0 % and stage_load_widened at 420.5 GHz/A at ss_hot, with ff_cold at 526.5 GHz/A. The
generator widens node 7 by 24.3 times, so that the charge law puts KCCO at ss_cold at 500 GHz/A over a margin of
1.5, about 333 GHz/A. The simulated ring lands higher than the law, and the margin keeps the fault caught.

## Studies

`make tap_crossings` runs `sizing/tap_crossings.tcl`, which measures where adjacent taps of the extracted ring
cross at each corner. The sampler's input stage is chosen from these figures, and `doc/tap_crossings.rst` gives
them. `make bucket_bias` runs `sizing/bucket_bias.tcl` on the schematic netlists of `cco_ring` and `cco_pair`. It
measures how VB follows VDD, how the ring frequency follows VB, and the mismatch budget of mirror, VB and ring
devices at every corner, and `doc/bucket_bias.rst` gives the figures. Neither study runs in CI.
`doc/design_review.rst` follows each finding of the design reviews to the file, run or open row that answers it.

## Layout of the project

| Folder | Contents |
| --- | --- |
| lib/ | the layout library `sugar` and its design rules (lib/rules.tcl) |
| layout/ | one script per cell that draws it from the library, the parts that the sweep cells share and the sampler's PMOS input pair |
| xschem/ | schematics and symbols of the cells, and the testbenches in xschem/bench/ |
| measure/ | the scripts that turn bench results into figures |
| sizing/ | the stage and mirror sizing scripts, the sampler load study, the tap crossings study and its tap waveforms, the bucket bias study and the sampler energy study with its circuits |
| design/ | sizes.tcl and mirror.tcl, written by the sizing scripts, benches.tcl, written by the sampler load study, tap_edges.tcl, written by the tap crossings study, the sizes of the sweep cells in sweep.tcl, those of the digital part in digital.tcl and those of the sampler in sampler.tcl |
| signoff/ | the sign-off configuration, the locked specification and the open list |
| tests/ | tcltest suites, tests/magic/ (suites that run inside Magic), tests/cases/, tests/fixtures/ and tests/faults/ (planted faults) |
| doc/ | the design review table and study reports |

## CI time

`.ci/run` prints the time of each stage and must end within 60 minutes on a 2-core machine. On 2026-12-23, a
fresh clone of commit 4c8412f with an empty HOME took 2715 s for `bash .ci/run` pinned to two cores with
`taskset`. Of that the tcltest suites took 375 s, the benches of the specification 1326 s and the reruns of the
two planted faults 999 s. The kcco bench steps at most 2 ns and the supply and match benches 4 ns
(`doc/benches.rst`, The time step), and the faults rebuild only the ring pair, which together made room for the
sampler and decoder benches. The decoder bench takes 3.3 to 5 minutes a corner on the extracted cells, and its
two planted bugs about 2.5 minutes each in the tcltest suites. Earlier runs of the same machine moved by
several minutes from run to run, so about 15 minutes of the hour are spare.

## Open items

`signoff/pending` holds every row of the specification that is not met yet, with its best figure and the reason,
and every cell, bench, check and fault that is not built yet. CI prints it with every run.
