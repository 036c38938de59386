Tap crossings of the ring
=========================

Each sampler of the quantizer compares two adjacent taps of a ring, TAPk against TAPk+1 of ``cco_ring``. Tap k+1
switches one stage delay after tap k and in the opposite direction, so the two taps cross twice in every period.
While tap k rises, tap k+1 is still high, and the taps meet near the top of the swing. While tap k falls, tap k+1
is still low, and they meet near the bottom. The sampler must resolve a small difference at both of these input
levels.

This study measures both tap crossings on the extracted ring at the five corners of the specification. Its figures
are the input for the choice of the sampler's input stage. It is a design study and not a sign-off check.

The sampler is not built yet. Its input stage must be chosen at both the rising and the falling crossing at every
corner, and the rows ``unbuilt:cell:sampler`` and ``unbuilt:study:crossings`` stay in ``signoff/pending`` until a
sampler bench shows that it decides at both.

Running the study
-----------------

Build and extract the ring, then run the study from the project's root. ``make tap_crossings`` runs
``tclsh sizing/tap_crossings.tcl``.

.. code-block:: sh

   make build/gds/cco_ring.gds build/xschem/cco_ring.spice
   signoff extract signoff/quantizer.toml cco_ring
   make tap_crossings

The script reads the corners from ``signoff/quantizer.limits.toml`` and runs ngspice once for each corner, two
runs at a time, each in its own folder ``build/tap_crossings/CORNER/extracted/``. A run takes about 10 s or
less. Each folder holds the deck, the log, the samples, the thresholds and ``figures.txt``, and
``build/tap_crossings/summary_extracted.txt`` collects every corner. Name corners after the command to run only
those. Add ``-schematic`` to run the schematic netlist ``build/xschem/cco_ring.spice`` instead, in
``build/tap_crossings/CORNER/schematic/``. The script refuses a netlist that is older than ``design/sizes.tcl``
or, for the extracted ring, older than the layout.

Each run feeds RING with 1.2 uA from the corner's VDD through an ideal current source, holds RST high for 50 ns
and then releases it. It steps at most 0.5 ns with reltol of 1e-4 and ``num_threads`` of 1. The measured window
runs from the sixth rising crossing of TAP0 and TAP1 to the sixteenth, so the ring settles for five periods and is
measured over ten. The arithmetic is in ``sizing/tap_crossings_measure.tcl``, and
``tclsh tests/tap_crossings.test`` checks it on synthetic waveforms.

.. list-table:: Figures
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is taken over the window
   * - Ring supply
     - Time average of RING.
   * - Swing
     - Lowest and highest voltage of any tap. Mid-swing lies half way between them.
   * - Rising crossing
     - Voltage at which tap k passes tap k+1 while tap k goes up, interpolated between samples. The figure is the
       mean of 150 tap crossings, 15 pairs (TAP14 and TAP0 included) over 10 periods, with the lowest and highest.
   * - Falling crossing
     - The same while tap k goes down.
   * - Distance from mid-swing
     - Mean crossing less mid-swing.
   * - Stage delay
     - Period over 30, the period being the window over 10.
   * - Edge time
     - 10 % to 90 % of each tap's own swing, averaged over every complete edge of every tap, rising and falling
       apart.

Models
------

The combined library ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` has no section that pairs ss or ff
devices with high or low resistors and capacitors. Its sections ``tt``, ``ss`` and ``ff`` carry nominal
resistors and capacitors, and its sections ``hh`` and ``ll`` carry high and low ones with tt devices. The script
therefore writes out the device section of the corner and swaps its four nominal resistor and capacitor files for
the high or low ones. The ring holds no resistor, so only the MIM constants act on it.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Corner
     - Devices, VDD, temperature
     - Models
   * - ``tt``
     - tt, 1.2 V, 27 C
     - Section ``tt`` as it stands.
   * - ``ss_cold``, ``ss_hot``
     - ss, 1.1 V, -40 C and 125 C
     - Section ``ss`` with ``continuous/parameters_res_high.spice``, ``continuous/parameters_cap_high.spice``,
       ``rescap/res_high__cap_high.spice`` and ``rescap/res_high__cap_high__lin.spice``.
   * - ``ff_cold``, ``ff_hot``
     - ff, 1.3 V, -40 C and 125 C
     - Section ``ff`` with the ``res_low`` and ``cap_low`` files of the same four kinds.

Results
-------

Every figure in this document is of the MIM ring, and the study is to be run again on the bucket ring. The
table gives the extracted ring with 6 um / 1 um PMOS, 1 um / 0.35 um NMOS and MIM loads of 5.88 um or 5.89 um
by 5.89 um, 4.79 um by 5.89 um on TAP0, as the study made it at commit 033fae4. Voltages are in V and times in
ns.

.. list-table:: Tap crossings, extracted ring at 1.2 uA
   :header-rows: 1
   :widths: 10 9 13 16 16 9 9 8 10

   * - Corner
     - Ring supply
     - Swing
     - Rising crossing
     - Falling crossing
     - Rising from mid-swing
     - Falling from mid-swing
     - Stage delay
     - Edge time, rise / fall
   * - ``tt``
     - 0.591
     - -0.002 to 0.609
     - 0.562 (0.561 to 0.564)
     - 0.060 (0.059 to 0.060)
     - +0.259
     - -0.244
     - 26.7
     - 21.6 / 28.1
   * - ``ss_cold``
     - 0.732
     - -0.007 to 0.743
     - 0.666 (0.665 to 0.668)
     - 0.016 (0.015 to 0.016)
     - +0.299
     - -0.352
     - 35.4
     - 47.6 / 16.7
   * - ``ss_hot``
     - 0.557
     - -0.003 to 0.576
     - 0.530 (0.529 to 0.532)
     - 0.094 (0.093 to 0.095)
     - +0.244
     - -0.192
     - 28.7
     - 22.7 / 37.7
   * - ``ff_cold``
     - 0.605
     - -0.002 to 0.623
     - 0.578 (0.576 to 0.579)
     - 0.044 (0.044 to 0.044)
     - +0.267
     - -0.267
     - 24.3
     - 20.6 / 22.7
   * - ``ff_hot``
     - 0.460
     - -0.001 to 0.474
     - 0.440 (0.439 to 0.441)
     - 0.158 (0.157 to 0.158)
     - +0.203
     - -0.079
     - 23.9
     - 22.5 / 49.1

The tap crossings lie far from mid-swing at every corner. The rising ones lie 0.20 V to 0.30 V above it and
the falling ones 0.08 V to 0.35 V below it. At ss_cold the taps meet at 0.666 V on the way up and at 16 mV on
the way down. The falling tap crossings, 16 mV to 158 mV, lie below the input range that the plan gives for the
sampler, about 0.2 V at ff_hot to 0.65 V at ss_cold, and the rising crossing at ss_cold lies just above it.

The 150 rising tap crossings of a corner lie within 4 mV of each other, and the falling ones within 2.2 mV.
The pairs near TAP0, whose node carries the reset switch, a longer wire and a smaller MIM, differ most, and the
difference dies out within a few stages. Each pair crosses at the same voltage in every period. The ring has
settled in the window. Its ten periods agree within 0.02 ns, and the mean ring supply is the same to 0.1 mV in
both halves of the window.

The schematic netlist gives the same tap crossings within 3 mV, while its stage delays are 10 % to 13 %
shorter. The table below sets the study's ``-schematic`` run at commit 033fae4 beside the extracted run.

.. list-table:: Schematic / extracted ring
   :header-rows: 1
   :widths: 16 21 21 14 14 14

   * - Corner
     - Rising crossing (V)
     - Falling crossing (V)
     - Stage delay (ns)
     - Rise time (ns)
     - Fall time (ns)
   * - ``tt``
     - 0.561 / 0.562
     - 0.061 / 0.060
     - 23.5 / 26.7
     - 19.4 / 21.6
     - 24.6 / 28.1
   * - ``ss_cold``
     - 0.665 / 0.666
     - 0.018 / 0.016
     - 31.5 / 35.4
     - 42.4 / 47.6
     - 14.7 / 16.7
   * - ``ss_hot``
     - 0.529 / 0.530
     - 0.095 / 0.094
     - 25.8 / 28.7
     - 20.8 / 22.7
     - 33.7 / 37.7
   * - ``ff_cold``
     - 0.576 / 0.578
     - 0.046 / 0.044
     - 21.1 / 24.3
     - 18.1 / 20.6
     - 19.5 / 22.7
   * - ``ff_hot``
     - 0.439 / 0.440
     - 0.157 / 0.158
     - 21.1 / 23.9
     - 20.2 / 22.5
     - 43.5 / 49.1

What the tap crossings mean for the sampler
-------------------------------------------

Each run also takes an operating point of one nfet_01v8_lvt and one pfet_01v8_lvt, 1 um wide, at L of 0.35 um
and of 1 um. Each device has its source and body at ground, 0.4 V from gate to source and 0.5 V from drain to
source (both negative for the pfet), and the table lists the model's ``vth`` at that point. Both types are given
as the model gives them, positive for an enhancement device, so the short pfet at ff_hot has a threshold below
zero. These are model thresholds, not decision times of a sampler.

.. list-table:: Model thresholds, from the study at commit 033fae4 (V)
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - VDD
     - nfet, L 0.35 um
     - pfet, L 0.35 um
     - nfet, L 1 um
     - pfet, L 1 um
   * - ``tt``
     - 1.2
     - 0.551
     - 0.283
     - 0.494
     - 0.381
   * - ``ss_cold``
     - 1.1
     - 0.641
     - 0.543
     - 0.578
     - 0.618
   * - ``ss_hot``
     - 1.1
     - 0.494
     - 0.201
     - 0.431
     - 0.283
   * - ``ff_cold``
     - 1.3
     - 0.580
     - 0.299
     - 0.530
     - 0.416
   * - ``ff_hot``
     - 1.3
     - 0.432
     - -0.041
     - 0.383
     - 0.079

In a StrongARM the sources of the input pair sit at the tail. An NMOS pair with its tail near ground sees a gate
drive of the crossing voltage less its threshold. A PMOS pair with its tail near VDD sees VDD less the crossing
voltage less its threshold. The next table gives these drives for L of 0.35 um, at the corner's VDD and, for the
PMOS pair, also at 1.1 V. The ring figures do not move with VDD, since the testbench feeds the ring from an ideal
source.

.. list-table:: Gate drive over the model threshold at the mean tap crossings, L 0.35 um (V)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - NMOS, rising
     - NMOS, falling
     - PMOS, rising
     - PMOS, falling
     - PMOS at 1.1 V, rising
     - PMOS at 1.1 V, falling
   * - ``tt``
     - +0.012
     - -0.491
     - +0.355
     - +0.858
     - +0.255
     - +0.758
   * - ``ss_cold``
     - +0.025
     - -0.626
     - -0.110
     - +0.541
     - -0.110
     - +0.541
   * - ``ss_hot``
     - +0.037
     - -0.400
     - +0.368
     - +0.805
     - +0.368
     - +0.805
   * - ``ff_cold``
     - -0.002
     - -0.536
     - +0.423
     - +0.957
     - +0.223
     - +0.757
   * - ``ff_hot``
     - +0.008
     - -0.275
     - +0.901
     - +1.183
     - +0.701
     - +0.984

An NMOS-input StrongARM has its pair within a few tens of millivolts of the model threshold at the rising
crossing, from 2 mV below it at ff_cold to 37 mV above it at ss_hot. At the falling crossing its pair is 0.27 V to
0.63 V below the threshold at every corner, and it would have to decide in deep weak inversion, with its gates at
16 mV at ss_cold.

A PMOS-input StrongARM has its pair at least 0.22 V over the model threshold at both tap crossings at tt,
ss_hot, ff_cold and ff_hot, also with VDD at 1.1 V. At ss_cold its pair is 0.11 V below the threshold at the
rising crossing, which is where the first review saw a PMOS-input StrongARM fail to decide (case 8 of
``doc/design_review.rst``).

Neither pair alone is over its threshold at both tap crossings at every corner. An NMOS pair and a PMOS pair
in parallel have one pair over threshold at every crossing of the table. At the falling tap crossings that is
always the PMOS pair, and at the rising crossing at ss_cold it is only the NMOS pair, by 25 mV. The sampler
bench must therefore drive the candidate input stages with ring waveforms and show a decision at both
tap crossings at every corner. The rising crossing at ss_cold is the hardest point for a PMOS pair or a
parallel pair, and the falling crossing at ss_cold is the hardest for an NMOS pair.
