Sampler
=======

Each ring of the quantizer is read by 15 samplers. Sampler k compares tap k of its ring (INP) with tap k+1
(INN) at the rising edge of CLK, and its output Q is high when INP was above INN. Q holds for the whole clock
period. The two codes of the rings go to ``xor_pd``, which gives TH[k] = QP[k] xor QN[k].

Adjacent taps cross twice a period. While tap k rises they meet near the top of the swing, and while it falls
they meet near the bottom, 0.435 V to 0.675 V and 9 mV to 124 mV over the corners (``doc/tap_crossings.rst``).
No single input pair is above its threshold at both crossings, so the sampler has two input stages that work in
parallel and a latch that either of them can release.

The circuit
-----------

The sampler is a two-stage sense amplifier with complementary input stages, 29 transistors in all. Its schematic
``xschem/sampler.sch`` is written by ``xschem/sampler_schematic.tcl`` from the sizes in ``design/sampler.tcl``,
and ``layout/sampler.tcl`` draws the same devices.

.. list-table:: Stages of the sampler
   :header-rows: 1
   :widths: 22 28 50

   * - Stage
     - Devices
     - What it does
   * - NMOS input stage
     - MNL, MNT, MN1, MN2, MPR1, MPR2
     - While CLK is low, MPR1 and MPR2 precharge DNP and DNN to VDD. When CLK rises, the pair MN1 and MN2
       discharges them through the tail MNT, DNP faster when INP is higher. It works at the rising crossing.
   * - PMOS input stage
     - MPL, MPT, MP1, MP2, MNR1, MNR2
     - While CLKB is high, MNR1 and MNR2 hold DPP and DPN at VSS. When CLKB falls, the pair MP1 and MP2 charges
       them through the tail MPT, DPN faster when INP is higher. It works at the falling crossing.
   * - Cross injection
     - MX1, MX2
     - DPN pulls DNP down and DPP pulls DNN down, so either input stage moves the same pair of nodes in the same
       sense.
   * - Latch
     - MLT, MLP1, MLP2, MLN1, MLN2, MH1, MH2
     - MH1 and MH2 hold OUTP and OUTN low until DNP or DNN falls. The first output to be released rises through
       the clocked tail MLT, and the cross-coupled pair regenerates.
   * - Output latch
     - MA1 to MA4, MB1 to MB4
     - Two NOR gates hold Q while both latch outputs are low in the reset phase.

Both input stages integrate, so each decides after a time set by its tail current. MNL and MPL are always on
and limit those currents, so that each pair works near its threshold where its gain is highest. Without them the
PMOS pair is fully on at the falling crossing and ends its integration before 1 mV can build up a difference.

The latch outputs reset low, so the output latch is made of NOR gates, which hold their state while both
inputs are low. A NAND latch would be forced during the reset phase (finding 3 of the design review).

Every PMOS that can be off between VDD and a low node is 1 um long. That holds for the precharge devices, the
tails and the latch and NOR PMOS. The PMOS input pair is 0.35 um long, since its tail is off whenever the pair
could leak. The NMOS are 0.35 um long, apart from the limiter.

.. list-table:: ``design/sampler.tcl``
   :header-rows: 1
   :widths: 30 12 58

   * - Name
     - Value
     - Meaning
   * - ``sampler_input_w``, ``sampler_input_l``
     - 0.84, 0.35
     - each input device in um, drawn by ``sugar::ccpair`` as two units of 0.42 um a side
   * - ``sampler_limit_nmos_l``
     - 2.0
     - length of MNL, 0.42 um wide
   * - ``sampler_limit_pmos_l``
     - 4.0
     - length of MPL, 0.42 um wide
   * - ``sampler_nmos_w``, ``sampler_nmos_l``
     - 0.42, 0.35
     - every other NMOS
   * - ``sampler_pmos_w``, ``sampler_pmos_l``
     - 0.42, 1.0
     - every other PMOS

.. list-table:: Ports of ``sampler``, in the order of the subcircuit
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Meaning
   * - VDD
     - supply
     - 1.1 V to 1.3 V, also the n-well
   * - VSS
     - ground
     - ground and substrate
   * - CLK
     - input
     - evaluates on the rising edge, from ``clock_driver``
   * - CLKB
     - input
     - the complement of CLK, from the same driver
   * - INP
     - input
     - tap k of the ring
   * - INN
     - input
     - tap k+1 of the ring
   * - Q
     - output
     - high when INP was above INN at the last rising edge of CLK

The sampler bench
-----------------

The bench ``sampler`` in ``signoff/quantizer.toml`` runs ``tclsh measure/sampler.tcl`` once for each corner,
on the extracted ``sampler`` and ``clock_driver``. It reads the tap waveforms of the corner from
``tests/cases/tap_waveforms/``, writes its decks into the run folder and runs ngspice three times.

1. It clocks the slice from ideal complementary clocks with 1 ns edges at 3 MHz, with both inputs at the voltage
   of one tap crossing and 1 mV between them. The sign of the difference turns in every reset phase, so Q
   toggles at every rising edge. The run is made at the rising and at the falling crossing voltage. It gives
   the decision time from CLK to Q, the clock edges at which Q ends wrong, the charge that each input takes in
   the evaluation and in the reset half of each clock, and the charge that CLK and CLKB take at a rising edge.
2. It drives the slice with the taps of the extracted ring around one rising and one falling crossing, clocked
   through ``clock_driver``. Capacitors of 29 times the clock charge of step 1 stand for the other slices on
   CLK and CLKB. It halves the clock time 12 times between 40 ns before and 20 ns after the crossing, and the
   clock time at which the decision flips gives the effective sampling instant.
3. It holds CLK low, as the ring benches do, and ramps both inputs together from 0 V to the top of the swing.
   The charge that both sources give over the swing is the load of one tap, which is the INP of one sampler
   and the INN of the next.

.. list-table:: Figures of the sampler bench
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``crossing_decisions``
     - crossings, of the two, at which the slice decides right both 40 ns before and 20 ns after the crossing
   * - ``instant_rising_ns``, ``instant_falling_ns``
     - time from the CLKIN edge of the clock driver to the instant at which the slice reads its inputs
   * - ``instant_share_pct``
     - difference of the two instants over the shortest stage delay of the ring at that corner
   * - ``decision_time_ns``
     - longest time from CLK to Q with 1 mV between the inputs
   * - ``wrong_decisions``
     - clock edges of step 1 at which Q ends wrong
   * - ``kick_fc``
     - largest charge into an input in half a clock
   * - ``input_cap_ff``
     - load of one tap, charge over swing with CLK idle
   * - ``clock_cap_ff``, ``clockb_cap_ff``
     - charge over VDD that CLK and CLKB take at a rising edge of CLK

The shortest stage delay is the shortest time between two successive crossings of any adjacent pair in the
extracted ring. A tap rises much more slowly than it falls at ss_cold, so successive crossings there are 13.5 ns
and 44.6 ns apart, and the quarter that the plan allows is 3.38 ns.

Results on the extracted cells
------------------------------

These figures come from ``signoff run signoff/quantizer.toml`` in the CI run of commit 4c8412f, on the extracted
``sampler`` and ``clock_driver``. Instants are from the CLKIN edge of the driver, in ns.

.. list-table:: Sampler bench, CI run of commit 4c8412f
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Rising instant
     - Falling instant
     - Shortest stage delay
     - Instant share (%)
     - Decision time (ns)
     - Offset (mV)
     - Kick (fC)
     - Slice energy (fJ)
   * - tt
     - 6.63
     - 5.22
     - 23.35
     - 6.0
     - 17.5
     - 2.6
     - 1.47
     - 163.5
   * - ss_cold
     - 7.45
     - 10.50
     - 13.52
     - 22.5
     - 55.4
     - 4.6
     - 0.84
     - 110.7
   * - ss_hot
     - 9.62
     - 7.80
     - 28.24
     - 6.4
     - 25.8
     - 2.3
     - 1.31
     - 136.6
   * - ff_cold
     - 4.11
     - 3.23
     - 19.35
     - 4.5
     - 10.8
     - 3.0
     - 1.68
     - 193.6
   * - ff_hot
     - 3.64
     - 4.29
     - 21.80
     - 3.0
     - 10.1
     - 15.4
     - 1.91
     - 227.5

The slice decides right on both sides of both crossings at every corner and holds every decision of the 1 mV
run to the end of its clock. The two sampling instants lie closest to the limit at ss_cold, 3.05 ns apart
against the 3.38 ns that a quarter of the shortest stage delay allows. There the falling crossing, which the
PMOS stage decides, is read later, and the clock driver starts that stage one inverter after the NMOS stage.
The small inverters A and C of the driver have eight fingers for that reason. While the driver was sized, runs
of ``signoff sim signoff/quantizer.toml sampler --schematic`` put the instants at ss_cold 20.7 % of the stage
delay apart with four fingers and 9.2 % with eight. Those runs are not kept. The decision time is longest at ss_cold, 55.4 ns against 80 ns. Each tap carries 5.7 fF to
6.0 fF with CLK idle, and CLK and CLKB take 8.1 fF to 12.3 fF a slice.

The offset is the input difference at which the decision flips, the largest of four trip points. The schematic
slice flips within 0.2 mV, and the extracted one 2.3 mV to 15.4 mV from zero, since ``sugar::ccpair`` lays the
drain rail of unit A beside the common source rail and so loads one drain of each pair more than the other
(README, The sampler). Adjacent taps part at about 10 mV/ns or more near a crossing, so 15 mV moves a decision
by about 1.5 ns, but the library should give both drains the same neighbours.

The slice energy is 110.7 fJ to 227.5 fJ, against the 45 fJ of the plan at ff_hot. The decoder bench, whose
slices see the taps of running rings, gave 237.7 fJ at ff_hot in the same run. The extracted slice takes about
twice the energy of the schematic one in the energy study, since its wiring adds about 8 fF to each of DNP and
DNN and 5 fF to each latch output, and the clock driver's share, a 30th of its charge, is about a quarter of
the figure. The row ``slice_energy`` stays open.

The tap waveforms
-----------------

``tclsh sizing/tap_waveforms.tcl`` writes one file a corner from the samples of ``make tap_crossings``. It takes
TAP3 and TAP4 over 80 ns before and 100 ns after the first rising crossing of the second half of the run and the
falling crossing after it, and keeps a sample whenever either tap has moved by 1 mV. The first line of each file
names the commit of the run. Rerun both after the ring changes.

.. code-block:: sh

   signoff extract signoff/quantizer.toml cco_ring
   make tap_crossings
   tclsh sizing/tap_waveforms.tcl

The load of the ring benches
----------------------------

``make sampler_load`` runs the sampler bench on the extracted cells at every corner with ``signoff sim`` and
writes the largest ``input_cap_ff`` to ``design/benches.tcl``. The kcco and supply benches put that capacitor
on every tap. It is a linear stand-in for a load that is not linear, taken with CLK idle. The clocked load and
the kick are left to the clocked run in ``unbuilt:bench:clocked_kcco``.

Energy
------

The plan gives a slice 45 fJ a clock at ff_hot and 1.3 V, with its share of the clock driver and its leakage.
The sampler does not meet it. The row ``slice_energy`` judges the sampler bench's figure on the extracted
cells, and it stays open in ``signoff/pending`` with its best figure.

``tclsh sizing/sampler_energy.tcl`` runs the cell's schematic netlist and three other circuits that were tried
for it, at ff, 125 C and 1.3 V. Each run clocks one slice at 3 MHz from ideal clock sources and counts the
charge that CLK and CLKB take at their rising edges as drawn from VDD, as a driver would draw it. The inputs
sit at one tap crossing voltage with 1 mV between them, or at 0.24 V with 0.48 V between them, as adjacent taps
of a running ring mostly are, and the sign of the difference turns at every clock. The netlists carry the
devices' junctions and no wiring. The circuits in ``sizing/sampler_variants/`` are complete slices of the same
input stages.

.. list-table:: Energy a clock at ff_hot, ``tclsh sizing/sampler_energy.tcl`` at commit ecd6f55 (fJ)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Circuit
     - Rising crossing
     - Falling crossing
     - Full swing
   * - the cell, a latch on a clocked tail with NMOS holds
     - 108.7
     - 113.9
     - 100.9
   * - ``pullup_latch``, PMOS pull-ups gated by DNP and DNN and NMOS resets on CLKB
     - 111.9
     - 116.3
     - 103.2
   * - ``keeper_latch``, the cell with a keeper and set devices in place of the NOR latch
     - 112.4, no decision
     - 112.3, no decision
     - 102.1
   * - ``or_release``, inverters on DPP and DPN and series holds, no limiters
     - 132.4
     - 126.2
     - 117.4

A hand count of the cell's capacitance shows where the energy goes. The oxide of 8.33 fF/um² gives the clocked
gates, 0.987 um² on CLK and 1.134 um² on CLKB, 17.7 fF in all, which is 29.9 fJ at 1.3 V. Each clock swings both
of DNP and DNN and both of DPP and DPN, about 2.2 fF each with their gates and junctions, one latch output with
the gates that it drives, about 10.4 fF, the tails, about 3 fF, and one node of the NOR latch when the decision
changes, about 5.7 fF. That is 27.9 fF, or 47.2 fJ. Three PMOS of 0.42 um / 1 um are off at a time, and at about
8 nA each (fact 1 of the plan's stage sizing) they leak 10.8 fJ over a clock. The sum, 87.9 fJ, is 78 % to 87 %
of the simulated figures. The rest is current through the latch PMOS into the held outputs before the holds let
go. The clocked gates alone take two thirds of the budget, since every PMOS on a clock must be 1 um long.
