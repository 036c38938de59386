Tap crossings of the ring
=========================

Each sampler of the quantizer compares two adjacent taps of a ring, TAPk against TAPk+1 of ``cco_ring``. Tap k+1
switches one stage delay after tap k and in the opposite direction, so the two taps cross twice in every period.
While tap k rises, tap k+1 is still high, and the taps meet near the top of the swing. While tap k falls, tap k+1
is still low, and they meet near the bottom. The sampler must resolve a small difference at both of these input
levels.

This study measures both tap crossings on the extracted ring at the five corners of the specification. The ring
carries a charge bucket on every node, an nfet_01v8_lvt with its gate on VB. A bucket holds its charge only
while its node is near ground, so it changes the tap waveforms where the falling crossing lies. The figures are
the input for the choice of the sampler's input stage. It is a design study and not a sign-off check.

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
runs at a time unless told otherwise, each in its own folder ``build/tap_crossings/CORNER/extracted/``. A run
takes about 10 s or less. Each folder holds the deck, the log, the samples, the thresholds and ``figures.txt``, and
``build/tap_crossings/summary_extracted.txt`` collects every corner. Name corners after the command to run only
those. Add ``-schematic`` to run the schematic netlist ``build/xschem/cco_ring.spice`` instead, in
``build/tap_crossings/CORNER/schematic/``. Add ``-jobs N`` to run N corners at a time, which ``make
tap_crossings JOBS=N`` passes on. The script refuses a netlist that is older than ``design/sizes.tcl`` or, for
the extracted ring, older than the layout.

A run on the extracted ring at all five corners also writes ``design/tap_edges.tcl``, which gives the decoder
bench the stage delay, the lowest and highest tap voltage and the rise and fall times of each corner. A run
at fewer corners or on the schematic leaves that file as it is.

Each run feeds RING with 1.2 uA from the corner's VDD through an ideal current source. It feeds VB with 0.3 uA
over ``ring_feed_units`` of ``design/sizes.tcl``, 0.1 uA, which is what a feed of the mirror gives. It holds RST
high for 50 ns and then releases it, and it steps at most 0.5 ns with reltol of 1e-4 and ``num_threads`` of 1.
The measured window runs from the sixth rising crossing of TAP0 and TAP1 to the sixteenth, so the ring settles
for five periods and is measured over ten. The arithmetic is in ``sizing/tap_crossings_measure.tcl``, and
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
the high or low ones. The ring holds no resistor, so of these files only the MIM constants act on it, through
the MIM trims.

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

The figures are those of the extracted bucket ring at 1.2 uA, as ``make tap_crossings`` gave them at commit
8081fd8. That ring has 3 um / 1 um PMOS, 1 um / 0.35 um NMOS, a bucket of 4.1 um by 4.1 um on every node, MIM
trims of 3.68 um to 3.91 um by 2 um, a VB diode of two 1.68 um / 20 um units in series and a 0.42 um / 0.35 um
reset switch. Voltages are in V and times in ns. The figures of the earlier MIM ring are in the history of this
guide (git log).

.. list-table:: Tap crossings, extracted bucket ring at 1.2 uA, ``make tap_crossings`` at commit 8081fd8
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
     - 0.6044
     - -0.0060 to 0.6233
     - 0.5608 (0.5600 to 0.5622)
     - 0.0413 (0.0400 to 0.0420)
     - +0.2522
     - -0.2674
     - 26.34
     - 27.41 / 21.75
   * - ``ss_cold``
     - 0.7595
     - -0.0151 to 0.7797
     - 0.6749 (0.6742 to 0.6763)
     - 0.0089 (0.0077 to 0.0096)
     - +0.2926
     - -0.3734
     - 29.06
     - 38.82 / 10.13
   * - ``ss_hot``
     - 0.5705
     - -0.0024 to 0.5889
     - 0.5266 (0.5260 to 0.5276)
     - 0.0672 (0.0663 to 0.0678)
     - +0.2334
     - -0.2260
     - 29.50
     - 29.74 / 32.12
   * - ``ff_cold``
     - 0.6184
     - -0.0074 to 0.6395
     - 0.5775 (0.5765 to 0.5792)
     - 0.0303 (0.0290 to 0.0310)
     - +0.2615
     - -0.2857
     - 23.88
     - 25.21 / 16.86
   * - ``ff_hot``
     - 0.4674
     - 0.0003 to 0.4808
     - 0.4353 (0.4348 to 0.4360)
     - 0.1239 (0.1236 to 0.1241)
     - +0.1948
     - -0.1167
     - 28.14
     - 29.79 / 52.55

The tap crossings lie far from mid-swing at every corner. The rising ones lie 0.19 V to 0.29 V above it and the
falling ones 0.12 V to 0.37 V below it. Over the five corners the taps meet at 0.435 V to 0.675 V on the way up
and at 9 mV to 124 mV on the way down. The extremes of both lie at ss_cold, where the taps meet at 0.675 V and at
9 mV, and at ff_hot, where they meet at 0.435 V and at 124 mV. The falling crossings lie below the input range of
about 0.2 V to 0.65 V in finding 8 of the design review table, and the rising crossing at ss_cold lies above it.

The bucket ring differs from the MIM ring of commit 033fae4 most near ground. Its falling crossings lie
lower at every corner, by 7 mV at ss_cold up to 34 mV at ff_hot, where the MIM ring's taps met at 158 mV. Its
rising crossings lie within 5 mV of the MIM ring's, except at ss_cold, where they lie 9 mV higher. The ring supply
sits 7 mV to 28 mV higher and the top of the swing 7 mV to 37 mV higher, most at ss_cold. The stage delay varies
less over the corners, from 23.88 ns at ff_cold to 29.50 ns at ss_hot, where the MIM ring ran from 23.9 ns to
35.4 ns. The edges changed shape as well. A tap now rises more slowly than on the MIM ring at every corner except
ss_cold and falls faster at every corner except ff_hot. At tt it rises in 27.41 ns and falls in 21.75 ns, where
the MIM ring took 21.6 ns and 28.1 ns.

The 150 rising tap crossings of a corner lie within 2.7 mV of each other, and the falling ones within 2.0 mV.
At every corner the pairs that hold TAP0 or TAP8, the two nodes whose tracks span one column, and the pairs
TAP10 and TAP11 and TAP12 and TAP13 cross higher on the way up and lower on the way down than the other nine
pairs, and they make most of that spread. In the schematic netlist the pairs agree within 1.6 mV on the way up
and 0.6 mV on the way down, so most of the spread comes from the wiring.

The crossings have settled in the window. In the samples of the same runs each pair crosses at the same voltage
within 0.2 mV in every period, and the mean ring supply is the same to 0.1 mV in both halves of the window. The
period still shortens a little at the start of the window. It moves most at ff_hot, where the ten periods fall
from 845.49 ns to 843.97 ns, and the mean over the window lies 0.04 % above the last period. The stage delays in
the table are long by no more than that.

The schematic netlist gives the same tap crossings within 3.1 mV, while its stage delays are 9 % to 13 % shorter
and its edge times 7 % to 17 % shorter. Its rising crossings lie lower than the extracted ones at every corner. The
table below sets the study's ``-schematic`` run at commit 8081fd8 beside the extracted run of ``make
tap_crossings`` at the same commit.

.. list-table:: Schematic / extracted bucket ring, both at commit 8081fd8
   :header-rows: 1
   :widths: 16 21 21 14 14 14

   * - Corner
     - Rising crossing (V)
     - Falling crossing (V)
     - Stage delay (ns)
     - Rise time (ns)
     - Fall time (ns)
   * - ``tt``
     - 0.5577 / 0.5608
     - 0.0412 / 0.0413
     - 23.34 / 26.34
     - 25.07 / 27.41
     - 18.92 / 21.75
   * - ``ss_cold``
     - 0.6737 / 0.6749
     - 0.0095 / 0.0089
     - 25.30 / 29.06
     - 33.46 / 38.82
     - 8.41 / 10.13
   * - ``ss_hot``
     - 0.5240 / 0.5266
     - 0.0668 / 0.0672
     - 26.54 / 29.50
     - 27.59 / 29.74
     - 28.78 / 32.12
   * - ``ff_cold``
     - 0.5744 / 0.5775
     - 0.0305 / 0.0303
     - 20.91 / 23.88
     - 22.73 / 25.21
     - 14.32 / 16.86
   * - ``ff_hot``
     - 0.4332 / 0.4353
     - 0.1228 / 0.1239
     - 25.50 / 28.14
     - 27.60 / 29.79
     - 48.70 / 52.55

What the tap crossings mean for the sampler
-------------------------------------------

Each run also takes an operating point of one nfet_01v8_lvt and one pfet_01v8_lvt, 1 um wide, at L of 0.35 um
and of 1 um. Each device has its source and body at ground, 0.4 V from gate to source and 0.5 V from drain to
source (both negative for the pfet), and the table lists the model's ``vth`` at that point. Both types are given
as the model gives them, positive for an enhancement device, so the short pfet at ff_hot has a threshold below
zero. These are model thresholds, not decision times of a sampler.

.. list-table:: Model thresholds, ``make tap_crossings`` at commit 8081fd8 (V)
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
     - 0.5506
     - 0.2826
     - 0.4941
     - 0.3805
   * - ``ss_cold``
     - 1.1
     - 0.6412
     - 0.5432
     - 0.5776
     - 0.6181
   * - ``ss_hot``
     - 1.1
     - 0.4939
     - 0.2010
     - 0.4311
     - 0.2835
   * - ``ff_cold``
     - 1.3
     - 0.5799
     - 0.2989
     - 0.5297
     - 0.4158
   * - ``ff_hot``
     - 1.3
     - 0.4323
     - -0.0412
     - 0.3828
     - 0.0787

In a StrongARM the sources of the input pair sit at the tail. An NMOS pair with its tail near ground sees a gate
drive of the crossing voltage less its threshold. A PMOS pair with its tail near VDD sees VDD less the crossing
voltage less its threshold. The next table gives these drives from the same run for L of 0.35 um, at the
corner's VDD and, for the PMOS pair, also at 1.1 V. The ring figures do not move with VDD, since the testbench
feeds the ring and VB from ideal sources.

.. list-table:: Gate drive over the model threshold at the mean tap crossings, L 0.35 um, commit 8081fd8 (V)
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
     - +0.0102
     - -0.5094
     - +0.3565
     - +0.8761
     - +0.2565
     - +0.7761
   * - ``ss_cold``
     - +0.0337
     - -0.6323
     - -0.1181
     - +0.5479
     - -0.1181
     - +0.5479
   * - ``ss_hot``
     - +0.0327
     - -0.4267
     - +0.3723
     - +0.8318
     - +0.3723
     - +0.8318
   * - ``ff_cold``
     - -0.0024
     - -0.5496
     - +0.4236
     - +0.9708
     - +0.2236
     - +0.7708
   * - ``ff_hot``
     - +0.0030
     - -0.3084
     - +0.9059
     - +1.2173
     - +0.7059
     - +1.0173

An NMOS-input StrongARM has its pair within a few tens of millivolts of the model threshold at the rising
crossing, from 2 mV below it at ff_cold to 34 mV above it at ss_cold. At the falling crossing its pair is 0.31 V
to 0.63 V below the threshold at every corner, and it would have to decide in deep weak inversion, with its gates
at 9 mV at ss_cold.

A PMOS-input StrongARM has its pair at least 0.22 V over the model threshold at both tap crossings at tt, ss_hot,
ff_cold and ff_hot, also with VDD at 1.1 V. At ss_cold its pair is 0.12 V below the threshold at the rising
crossing, which is where the first review saw a PMOS-input StrongARM fail to decide (finding 8 of the design
review table).

Neither pair alone is over its threshold at both tap crossings at every corner. An NMOS pair and a PMOS pair in
parallel have one pair over threshold at every crossing of the table. At the falling tap crossings that is always
the PMOS pair, and at the rising crossing at ss_cold it is only the NMOS pair, by 34 mV.

What the sampler must do
------------------------

The sampler therefore needs a complementary input stage, or another scheme that a bench proves. Size it so that
it does the following at each of the five corners.

- Decide the sign of TAPk less TAPk+1 with both inputs at the rising crossing of the corner and with both at its
  falling crossing, as the Results table gives them. A decision at one crossing is not enough, since every
  sampler sees both in each period.
- Decide at the falling crossing on its PMOS half alone, because the NMOS pair is 0.31 V to 0.63 V below its
  threshold there at every corner.
- Decide at the rising crossing at ss_cold on its NMOS half alone, because the PMOS pair is below its threshold
  there and the NMOS pair is only 34 mV above it.
- Keep the difference between its effective sampling instants at the two crossings well below one stage delay of
  the corner.

The sampler bench drives the candidate input stages with ring waveforms and shows a decision at both tap
crossings at every corner. The rising crossing at ss_cold is the hardest point for a PMOS pair or a parallel
pair, and the falling crossing at ss_cold, at 9 mV, is the hardest for an NMOS pair.
