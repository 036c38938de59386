Ring stage sizing
=================

The ring cell ``cco_ring`` has 15 current-starved inverter stages that run from the ring supply node RING. Every
node carries a charge bucket, an nfet_01v8_lvt whose source and drain sit on the node and whose gate sits on VB,
and a small MIM trim to VSS. VB comes from a diode-connected nfet_01v8_lvt of two series units inside the cell,
fed through the port VB by a feed output of the bias mirror. A reset switch holds TAP0 low. The sizing script
``sizing/size_ring.tcl`` chooses the bucket, the VB diode, the feed and the MIM trim, and writes them to
``design/sizes.tcl``. The schematic reads that file through ``xschem/xschemrc`` and the layout scripts read it
directly, so each size is given once.

The sizes in ``design/sizes.tcl`` now are these.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Device
     - W (um)
     - L (um)
     - Count
     - Note
   * - ring NMOS
     - 1.0
     - 0.35
     - 15
     -
   * - ring PMOS
     - 3.0
     - 1.0
     - 15
     - source and body on RING
   * - bucket
     - 4.1
     - 4.1
     - 15
     - one finger on each node (``ring_bucket_fingers``), gate on VB
   * - MIM trim
     - 3.68 to 3.91
     - 2.0
     - 15
     - each node narrowed by its extracted wiring
   * - VB diode unit
     - 1.68
     - 20.0
     - 2
     - in series, 67 um² of gate in all
   * - reset NMOS on TAP0
     - 0.42
     - 0.35
     - 1
     - not sized by the sweep

``ring_feed_units`` is 3, so the bias mirror feeds each diode with three mirror units in series, a third of its
0.3 uA reference. The stage devices are fixed in the script. The sweep of the MIM ring, which chose them, is
summarised at the end of this guide.

The charge law with a bucket
----------------------------

Each node rises once a period, and all the charge for that comes from the ring supply. A capacitive load takes
CL Vsw. The bucket holds an inversion charge only while its node is near ground, so it takes a packet Qb that
hardly depends on the swing. The frequency is then

    f = I / (N (CL Vsw + Qb))

with N = 15, CL the node's MIM, devices, wiring and sampler load, and Vsw the peak-to-peak swing of a tap. The
script measures Qb with a charge sweep of one bucket at each corner. The deck holds the bucket's gate on its own
VB diode, fed with the candidate's feed current from an ideal source, and ramps the node from 0 V to 1 V over 1 ms.
The charge that the ramp source gives the bucket, read every 25 mV, is a table of charge against node voltage,
and Qb is its value at the swing.

Counting the bucket as a capacitor does not work. Its small-signal capacitance is 133 fF near ground and 6.6 fF at
the top of the swing, so a law with either value is wrong by nearly a factor of 2.

Running the script
------------------

You need ``PDK_ROOT``, ngspice and xschem on the path. Run the script with::

    make sizes JOBS=3

When an extracted ring exists in ``build/extracted/cco_ring.spice``, ``make sizes`` passes it to the script
with ``-wiring``, and the script sizes the trims around the wiring of that layout. ``JOBS`` sets how many ngspice
processes run at once (2 if you leave it out). With three it takes about 8 minutes. The script empties
``build/sizing/`` first, then writes one folder for each candidate with one folder for each run. A run folder
holds the candidate's ``sizes.tcl``, its netlist, the deck, ``run.log`` and the values that the deck printed. The
tables below are also written to ``build/sizing/summary.txt``. The script rewrites ``design/sizes.tcl`` only at the
very end. If a run fails, a value is missing or garbled, or no candidate qualifies, it stops with a message and
exit status 1 and leaves the file as it was.

After a new sizing, run ``make`` and commit ``design/sizes.tcl`` together with the script. The normal build only
reads the file. Regenerate the planted fault with ``tclsh tests/faults/stage_load_widened.tcl`` after the next
``signoff run``, since its patch names lines of the file.

The script netlists each candidate from the schematic itself. It sets ``SUGAR_SIZES`` to the candidate's
``sizes.tcl`` for its own xschem runs, and ``xschem/xschemrc`` then reads that file in place of
``design/sizes.tcl``. Keep ``SUGAR_SIZES`` unset in your shell. Make does not track it, so a stray value would
netlist the wrong sizes into ``build/``. The schematic draws two diode units, so every candidate keeps two.

How a candidate is sized
------------------------

1. The script netlists the candidate with a first MIM trim of 3 um and checks that the netlist carries its
   sizes. It runs the bucket charge sweep at all five corners.
2. It runs the ring at tt and 1.2 uA, with the extracted wiring of each tap and the sampler load of
   ``design/benches.tcl`` (3.7 fF) as capacitors to ground, and the feed into VB from an ideal source. The deck
   holds the ring in reset for 50 ns, lets it settle for three periods and times 20 periods between rising
   crossings of TAP0 and TAP1, with reltol of 1e-4, as the kcco bench does. Vsw is the peak-to-peak swing of TAP0
   over the same periods.
3. The law, solved with the measured frequency and Qb at Vsw, gives the capacitive load of a node. Less the MIM,
   the wiring and the sampler load, that is the device capacitance.
4. The trim for 1.25 MHz is (I / (N x 1.25 MHz) - Qb) / Vsw less the devices, wiring and sampler load. The script
   turns it into a MIM width at 2 um length on the 0.01 um grid, narrows each node by its wiring above the
   least-wired tap, and runs again.
5. It stops within 1 % of 1.25 MHz or after three corrections. It refuses a ring that stays more than 2 % off, or
   that would need a trim under the kit's 2 um.
6. It runs the seven current steps of the kcco bench at tt, ff_hot and ss_hot, and the ring at ss_cold, VDD 1.1 V
   and 1.425 uA for the mirror headroom, which must be at least 0.3 V.
7. It keeps the candidate with the smallest worst deviation over tt, ff_hot and ss_hot among those with headroom,
   and records it at ff_cold and ss_cold.

The corners come from ``signoff/quantizer.limits.toml``. Each deck loads the tt, ss or ff section of the kit's
combined library and then the corner's resistor and capacitor parameter files. The kit models
``sky130_fd_pr__cap_mim_m3_1`` as C = ca (W + dw) (L + dw), with ca = 2 fF/um² and dw = 0.15 um at the nominal
corner, and the script reads both constants from the kit.

The law against the simulation
------------------------------

All figures from here up to the section "The extracted pair" come from
``tclsh sizing/size_ring.tcl -wiring build/extracted/cco_ring.spice -jobs 3`` at commit fdcc231
(``build/sizing/summary.txt``), with the wiring of the ring extracted at that commit. ``make sizes JOBS=3`` runs
the same command today.

For the chosen ring at tt and 1.2 uA, Vsw is 0.6275 V and the bucket's packet is 35.95 fC. CL sums the MIM
(16.95 fF), the mean extracted wiring (8.64 fF), the sampler load (3.7 fF) and the device capacitance that the
kit's operating point gives for the stopped ring (17.1 fF), so nothing in it comes from the measured frequency.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Law
     - Frequency at 1.2 uA
     - Against the simulation
   * - simulation
     - 1.2571 MHz
     -
   * - charge law with Qb
     - 1.2298 MHz
     - -2.2 %
   * - bucket as 133 fF (near 0 V)
     - 0.7106 MHz
     - -43 %
   * - bucket as 6.6 fF (at Vsw)
     - 2.404 MHz
     - +91 %
   * - published law, I / (1.05 N² Vsw CL), with Qb as Qb / Vsw of capacitance
     - 78.1 kHz
     - a factor of 16 low

The test ``sizing-7.2`` in ``tests/sizing.test`` repeats the prediction on ``build/xschem/cco_ring.spice``
without wiring and requires it within 10 % of the simulation. The test ``sizing-7.3`` shows that twice or half
the prediction, the published law, and the bucket counted as a capacitor at either end of the swing all fail it.

The packet against a hand figure
--------------------------------

A hand figure for the packet is Cox W L times the overdrive. With the oxide of the model (4.148 nm, so Cox is
8.32 fF/um²), the bucket's 16.81 um² and VB of 0.5687 V over the threshold of 0.4438 V that the operating point
reports at 0 V on the node, it gives 17.5 fC. The sweep gives 35.95 fC, about twice as much.

Most of the difference is in the model's charge. At 0 V on the node, the kit's BSIM4 card holds 33.6 fC of
channel charge on source and drain together (its ``qd`` plus ``qs``), and 0.23 fC at Vsw. Its capacitance model
(``capmod`` 2) starts the inversion charge 0.17 V below the DC threshold (``voffcv`` = -0.17 V) and smooths its
onset over ``noff`` = 3.87 times the usual slope, so at an overdrive of 0.125 V the channel holds the charge that
the simple formula gives at about 0.25 V. The remaining 2.4 fC is the overlap and junction charge of source and
drain over the swing. The hand figure therefore only places the packet within a factor of 2, and the script uses
the sweep.

The sweep
---------

The script tries eight buckets and biases. Each bucket is square. A diode of narrower units, or a feed of fewer
mirror units, raises VB and with it the packet. Every diode has at least four times the gate area of one
0.42/20 um device.

.. list-table::
   :header-rows: 1
   :widths: 8 10 6 9 9 8 9 9 9 9 9 9

   * - Bucket side (um)
     - Diode unit W/L (um)
     - Feed units
     - VB at tt (V)
     - MIM width (um)
     - Qb at tt (fC)
     - tt frequency (MHz)
     - tt deviation (%)
     - ff_hot deviation (%)
     - ss_hot deviation (%)
     - ss_cold ring (V)
     - headroom (V)
   * - 3.5
     - 0.84/20
     - 3
     - 0.644
     - 5.28
     - 32.3
     - 1.2584
     - 1.427
     - 1.874
     - 1.643
     - 0.773
     - 0.327
   * - 3.7
     - 0.84/20
     - 3
     - 0.644
     - 3.85
     - 36.1
     - 1.2572
     - 1.331
     - 1.781
     - 1.539
     - 0.773
     - 0.327
   * - 3.8
     - 0.84/20
     - 3
     - 0.644
     - 3.00
     - 38.0
     - 1.2623
     - 1.282
     - 1.733
     - 1.483
     - 0.773
     - 0.327
   * - 3.9
     - 0.84/20
     - 3
     - 0.644
     - 2.36
     - 40.0
     - 1.2554
     - 1.237
     - 1.691
     - 1.432
     - 0.773
     - 0.327
   * - 4.0
     - 0.84/20
     - 3
     - 0.644
     - refused
     - 42.1
     - 1.185
     - needs a trim of 1.59 um
     -
     -
     -
     -
   * - **4.1**
     - **1.68/20**
     - **3**
     - **0.569**
     - **3.91**
     - **36.0**
     - **1.2571**
     - **1.338**
     - **1.650**
     - **1.495**
     - **0.773**
     - **0.327**
   * - 4.4
     - 1.68/20
     - 3
     - 0.569
     - refused
     - 41.3
     - 1.2002
     - needs a trim of 1.90 um
     -
     -
     -
     -
   * - 3.6
     - 0.84/20
     - 2
     - 0.693
     - 3.00
     - 38.4
     - 1.2558
     - 1.252
     - 1.800
     - 1.503
     - 0.773
     - 0.327

Every candidate bends most at ff_hot, where the ring supply is lowest and the bucket's charge still moves
across the top of the swing. A larger packet flattens the ring until the MIM trim reaches the kit's 2 um, and at a
given packet a lower VB (the wider diode) flattens it further, since the bucket then empties closer to ground.
The chosen ring meets the 2 % row with 0.35 % to spare at ff_hot. The headroom hardly moves, because the ring
supply at ss_cold is set by the stage devices, which all candidates share.

The VB diode of 1.68/20 um units has eight times the gate area of a single 0.42/20 um device, which the mismatch
budget of the VB term needs (Bucket bias of the rings, The budget).

The chosen ring at every corner
-------------------------------

As a schematic with the wiring lumped to ground and an ideal feed:

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 14 14

   * - Corner
     - Gain at 1.2 uA (GHz/A)
     - Deviation at 1.05 uA (%)
     - Deviation at 1.35 uA (%)
     - Frequency at 1.2 uA (MHz)
     - VB (V)
   * - tt
     - 968.7
     - 1.338
     - 1.248
     - 1.2571
     - 0.569
   * - ff_hot
     - 993
     - 1.650
     - 1.487
     - 1.1797
     - 0.511
   * - ss_hot
     - 857.8
     - 1.495
     - 1.361
     - 1.1274
     - 0.557
   * - ff_cold
     - 1073
     - 1.226
     - 0.929
     - 1.3803
     - 0.575
   * - ss_cold
     - 894.6
     - 1.057
     - 0.970
     - 1.1419
     - 0.619

The VB column comes from the charge sweeps, with the diode fed 0.1 uA.

The extracted pair
------------------

``signoff run signoff/quantizer.toml`` at commit b334df7 ran the kcco bench on the extracted ``cco_pair``, with
each ring fed by the bias mirror, its VB diode fed by a mirror feed and 3.7 fF on every tap.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 14 14

   * - Corner
     - Gain at 1.2 uA (GHz/A)
     - Deviation at 1.05 uA (%)
     - Deviation at 1.35 uA (%)
     - Frequency at 1.2 uA (MHz)
     - Deviation as a schematic (%)
   * - tt
     - 941.6
     - 1.345
     - 1.247
     - 1.2218
     - 1.338
   * - ff_hot
     - 972.9
     - 1.721
     - 1.494
     - 1.1597
     - 1.650
   * - ss_hot
     - 830.6
     - 1.551
     - 1.418
     - 1.0921
     - 1.495
   * - ff_cold
     - 1044.4
     - 1.272
     - 1.014
     - 1.3438
     - 1.226
   * - ss_cold
     - 852.9
     - 1.150
     - 1.130
     - 1.0895
     - 1.057

The extracted pair bends 0.01 to 0.07 points more than the schematic, and the row ``kcco_flatness`` holds at every
corner, with 0.28 % to spare at ff_hot. The gain stays 330 GHz/A or more above the 500 GHz/A floor.

The rings run at 1.2218 MHz at tt, 2.3 % under the 1.25 MHz that the trims aim at. The extractor gives each bucket
a source area of 2.668 um² and perimeter of 20.14 um, where the schematic gives 1.189 um² and 8.78 um, because
the drawn source region runs round the gate to its contact. With the junction constants of nfet_01v8_lvt at tt
(``cjs`` 1.209 fF/um², ``cjsws`` 0.036 fF/um), the extra area and perimeter add about 2.2 fF to each node at zero
bias, some 1.3 fC a swing of 0.6 V, or about 2 % of the node's charge. The wiring that the script reads does not
hold it, since the script takes only the wires and MIM areas of the extracted ring. The kcco and supply rows judge gain and shift, not frequency, so the shortfall fails no row. It moves the
operating point of the quantizer by 2.3 %, and the next sizing should take the junctions of the drawn buckets
into its trims.

Earlier attempts with MIM loads
-------------------------------

Before the buckets, every node carried only a MIM of about 73 fF. The script then swept ten stage sizings (wider
devices at the plan's lengths, a narrow NMOS against PMOS of 4 to 8 um, and longer devices), and the best, NMOS
1.0/0.35 and PMOS 6.0/1.0, bent 2.868 % at ff_hot as a schematic (``make sizes`` at commit 2f0215e). The extracted
pair bent 2.858 % at ff_hot (``signoff run`` at commit c4d7039). Those three attempts showed that stage sizing
alone cannot reach the row, because the charge of a MIM node grows with the swing, and the swing grows with the
current. The bucket ring keeps that NMOS and PMOS 3.0/1.0, which the plan's runs of a reduced bucket ring used.
