Bias mirror unit sizing
=======================

The bias mirror feeds both rings from VDD. It is a pfet_01v8_lvt mirror whose n-well sits on VDD. IBIAS, 0.3 uA
drawn out of the pin by the bias source, flows through one diode-connected reference unit R. Two outputs A and B
of four units each feed RINGP and RINGN with 1.2 uA each, a ratio of 1:4:4. Each unit is four segments of W/L in
series, drawn as four rows, so that a unit has an effective length of 4 L. Two feeds, FEEDP and FEEDN, each give
the VB diode of one ring a third of IBIAS. The units lie in one row, with a dummy D at each end, as described in
`The feeds and the pattern`_ below.

The frequency of a ring follows its current, so the mismatch of A and B appears almost one to one as frequency
mismatch between the rings. The sizing script ``sizing/size_mirror.tcl`` chooses the segment W and L and writes
them to ``design/mirror.tcl``, for the schematic and the layout of the mirror to read.

.. list-table:: ``design/mirror.tcl``
   :header-rows: 1
   :widths: 25 15 60

   * - Name
     - Value
     - Meaning
   * - ``mirror_w``
     - 2.0
     - width of one segment in um
   * - ``mirror_l``
     - 7.5
     - length of one segment in um
   * - ``mirror_series``
     - 4
     - segments in series in each unit

The feeds and the pattern
-------------------------

Each feed is a chain of three units in series, so that it carries a third of a unit's current, 0.1 uA, with the
gate area of three units. The three units share the gate IBIAS. The first unit's source is on VDD, each unit's
drain drives the next unit's source, and the last unit's drain is the feed. The count of units in a feed is
``ring_feed_units`` in ``design/sizes.tcl``, and both the schematic and the layout read it.

.. list-table:: Ports of ``bias_mirror``
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Direction
     - Meaning
   * - VDD
     - supply
     - the supply and the n-well
   * - IBIAS
     - input
     - the reference, 0.3 uA drawn out of the pin
   * - OUTP, OUTN
     - output
     - 1.2 uA each, into the ring supplies of CCO_P and CCO_N
   * - FEEDP, FEEDN
     - output
     - 0.1 uA each, into the VB diodes of CCO_P and CCO_N
   * - VSS
     - ground
     - the substrate ring

The 15 active units lie in one row, with a dummy at each end::

    position  0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    letter    D A B F G B A G R F B  A  F  G  A  B  D

F is FEEDP and G is FEEDN. Counted from the middle unit R at position 8, the units stand at these offsets.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Letter
     - Offsets from R
     - Sum
     - Sum of squares
   * - R
     - 0
     - 0
     - 0
   * - A (OUTP)
     - -7, -2, +3, +6
     - 0
     - 98
   * - B (OUTN)
     - -6, -3, +2, +7
     - 0
     - 98
   * - F (FEEDP)
     - -5, +1, +4
     - 0
     - 42
   * - G (FEEDN)
     - -4, -1, +5
     - 0
     - 42

The pattern was chosen for three reasons.

1. Every output has its centroid exactly on R, so a linear gradient across the row moves every output by the
   same fraction and leaves the ratios alone.
2. B is the mirror image of A, and G the mirror image of F. Each pair therefore has equal sums of squares as well
   as equal sums, so a gradient of second order across the row moves both outputs of a pair alike. The two
   rings then see the same error in current and in VB.
3. No two units of one letter stand side by side, so every output is spread over the whole row.

The three units of a feed can't stand symmetrically, since the middle position belongs to R, but their offsets
still sum to zero.

The units of a feed are chained from left to right, as ``sugar::mirror`` chains every chained letter. FEEDP runs
through positions 3, 9 and 12, and FEEDN through 4, 7 and 13. The units at the same place in the two chains
stand at 3 and 4, at 9 and 7, and at 12 and 13, offsets of -1, +2 and -1 between the feeds. In a series stack,
the units towards the drain set more of the current than the unit at VDD (see `Monte Carlo against the hand
figure`_). As long as that weight grows evenly along the chain, the two weighted centroids move by the same
amount, because the three offsets sum to zero and so does their sum weighted by 0, 1 and 2. Only a curved
weight leaves a residue.

Among all orders with R in the middle and every centroid exact, and counting orders that only swap the names
within a pair as one, two meet the three reasons and this condition on the series order. The other,
D A F B G B G A R B F A F A G B D, puts the units at the same place in the two chains two and four positions
apart, so this pattern was taken.

In the layout, the first unit of a chain sits on the VDD rail like any other unit. Each later unit has its
source lifted off the rail. Its bottom row's source is taken up the unit's source column in metal 2 to a link
track above the array, which also carries the drain of the unit before it. Each feed needs two link tracks. The
metal 1 rail runs on under a lifted unit, and only its li is broken there.

The track order
---------------

Every net and link of the array has a metal 1 track above the top row, and every track spans the whole row, 148
um. Two tracks side by side couple about 15 fF. With the tracks in the order of the letters, FEEDP ran beside OUTN
and FEEDN beside the first link of the FEEDP chain, so VBP coupled 15.24 fF to IINN, VBN 15.28 fF to that link,
and VBP and VBN 15.28 fF to each other in the extracted ``cco_pair``. Every node transition pushes charge into
VB, so such a coupling ties the rings together, which is why the plan gives each ring a VB of its own
(Time-based quantizer architecture, The circuit).

``layout/bias_mirror.tcl`` therefore gives ``sugar::mirror`` the track order with ``-track_order``, with three shields on VDD. The
tracks run from the devices outward as in the table. In ``cco_pair`` the mirror is flipped, so the last track
faces the rings.

.. list-table:: Tracks of ``bias_mirror``
   :header-rows: 1
   :widths: 15 35 50

   * - Track
     - Net
     - Neighbours
   * - 1
     - VDD
     - the top row of units, OUTP
   * - 2
     - OUTP
     - VDD, IBIAS
   * - 3
     - IBIAS
     - OUTP, OUTN
   * - 4
     - OUTN
     - IBIAS, VDD
   * - 5
     - VDD
     - OUTN, FEEDN link 1
   * - 6
     - FEEDN link 1
     - VDD, FEEDN link 2
   * - 7
     - FEEDN link 2
     - FEEDN link 1, FEEDN
   * - 8
     - FEEDN
     - FEEDN link 2, VDD
   * - 9
     - VDD
     - FEEDN, FEEDP
   * - 10
     - FEEDP
     - VDD, FEEDP link 2
   * - 11
     - FEEDP link 2
     - FEEDP, FEEDP link 1
   * - 12
     - FEEDP link 1
     - FEEDP link 2, the n-tap ring

The order follows four rules.

1. No track of one ring lies beside a track of the other. A shield parts the two feeds, and another parts OUTN
   from the FEEDN chain.
2. Each feed lies beside the last link of its own chain, the link into the unit that drives it, and beside a
   shield on its other side. Both VB nets thus see the same large coupling to their own chain.
3. Each output has IBIAS on one side and a shield on the other, so both see the same. The shield of track 1 keeps
   OUTP off the gates of the top row, which IBIAS drives.
4. FEEDP lies above every link of the FEEDN chain. Each drain or link rises in metal 2 from its unit and crosses
   every track below its own, so no riser of the FEEDN chain crosses FEEDP. The risers of the FEEDP chain do
   cross FEEDN, but a crossing couples only about 0.07 fF.

A shield is a track of the array's source net. ``sugar::mirror`` ties every shield in metal 2 to the top drain
of both dummies, at the middle of each dummy, which leaves the drops of ``cco_pair`` near the dummy's edges
clear. The three shields add 1.5 um to the height of the array.

The table gives every coupling of VBP and VBN over 0.1 fF in the extracted ``cco_pair``
(``signoff extract signoff/quantizer.toml cco_pair``), leaving out the taps. Each ring adds 0.90 fF to 1.04 fF
from each of its taps and 0.28 fF from the node inside its VB diode, the same in both rings.

.. list-table:: Couplings of the bucket biases in the extracted ``cco_pair`` (fF)
   :header-rows: 1
   :widths: 50 25 25

   * - To
     - VBP
     - VBN
   * - VSS
     - 23.46
     - 23.50
   * - VDD
     - 17.99
     - 17.95
   * - own chain, last link
     - 15.32
     - 15.19
   * - own chain, first link
     - 0.21
     - 0.07
   * - own ring supply (IINP for VBP, IINN for VBN)
     - 5.56
     - 5.57
   * - IBIAS
     - 0.31
     - 0.38
   * - the other VB
     - 0.21
     - 0.21
   * - the other ring supply
     - 0.12
     - 0.13
   * - other chain, first link
     - 0.06
     - 0.21
   * - other chain, last link
     - 0.47
     - 0.21

VBP and VBN couple to their own ring supplies within 0.2 % of each other, and to their own chains, 15.54 fF and
15.27 fF, within 1.8 %. The chains differ because the four risers of the FEEDP chain cross FEEDP and the FEEDP
drop crosses both its links, while FEEDN crosses each of its own links only once, where it rises to its track.

Every coupling from one ring's VB to the other ring is below 0.5 fF. The largest, 0.47 fF from VBP to the last
link of the FEEDN chain, does not come from the tracks. The pattern puts the last unit of FEEDP, whose drain
rises to FEEDP on its right, beside the last unit of FEEDN, whose source rises to that link on its left, and the
two risers run side by side about 0.4 um apart. Only another pattern would remove it.

The outputs see the same as each other too. IINP couples 16.84 fF to IBIAS and IINN 16.58 fF, and the two ring
supplies couple 0.40 fF to each other, against 15.45 fF in the order of the letters.

The cell measures 148.21 um by 23.40 um in GDS, 3468.1 um², against 97.33 um by 18.90 um and 1839.5 um² without
the feeds. Its drawn outline, the outer edge of the p-tap ring, runs from (-1.8, -1.8) to (146.16, 21.35) um.
The GDS adds the p-select implant around the p-tap ring.

Checking the feeds
------------------

``tests/feed.test`` runs the deck ``tests/cases/feed/bias_mirror_tt.spice`` on the schematic netlist
``build/xschem/bias_mirror.spice`` at tt and 1.2 V. IBIAS draws 0.3 uA out of the pin, OUTP and OUTN are held
at 0.6 V and FEEDP and FEEDN at 0.65 V. The test fails when either feed is more than 3 % from a third of IBIAS,
or when the run leaves an error in its log or a missing or garbled current. The same deck ran on the extracted
netlist of ``signoff run signoff/quantizer.toml --only drc,lvs,pex`` at commit 256d8b2.

.. list-table:: Currents at tt, commit 256d8b2
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Netlist
     - OUTP (uA)
     - OUTN (uA)
     - FEEDP (nA)
     - FEEDN (nA)
   * - schematic
     - 1.19721
     - 1.19721
     - 97.650
     - 97.650
   * - extracted
     - 1.19721
     - 1.19721
     - 97.650
     - 97.650

Each feed runs 2.35 % under a third of IBIAS, within the 3 % of the test but not by much. The outputs run
0.23 % under four times IBIAS. The same deck with the feeds held at 0.291 V, so that they have the reference's
0.909 V across them, gave 97.800 nA, so the drop across the feed explains only 0.15 % of the offset. The rest
lies in the kit's model, which does not carry a stack of twelve segments at exactly a third of the current of
a stack of four.

Running the script
------------------

You need ``PDK_ROOT``, ngspice and xschem on the path. Run the study from the project's root with::

    make mirror

Make first builds the ring netlist ``build/xschem/cco_ring.spice`` when it is missing or older than its
sources, and then runs ``tclsh sizing/size_mirror.tcl``. The script also refuses a ring netlist that is older
than ``design/sizes.tcl`` or the ring schematic. It takes about 48 minutes on two cores and never runs more than
two ngspice processes at a time.

The script empties ``build/mirror/`` first. Each run has a folder of its own there, holding its deck, ``run.log``
and the values that the deck printed. The folders ``check/``, ``supply/``, ``gm/`` and ``shift/`` hold one run for
each process or corner, and each candidate has a folder with its headroom run and one folder of Monte Carlo
batches for each corner. The tables below are written to ``build/mirror/summary.txt``.

The script rewrites ``design/mirror.tcl`` only at the very end. It stops with a message and exit status 1, and
leaves the file as it was, when a run fails, a value is missing or garbled, the kit's mismatch does not behave as
the study assumes, a Monte Carlo figure strays from its hand figure, or no candidate qualifies. After a new
choice, commit ``design/mirror.tcl`` together with the script.

How a candidate is judged
-------------------------

The script takes the corners from ``signoff/quantizer.limits.toml``, each with its process, VDD and temperature.
The ngspice decks load the matching section of the kit's combined library and the corner's resistor and
capacitor files, as the ring sizing does. Every run uses ``num_threads`` of 1 and a fixed seed.

1. It checks the kit's mismatch. For each process it runs 300 single segments of 2/5 um and 300 of 4/10 um in the
   mismatch section (``tt_mm``, ``ss_mm`` or ``ff_mm``, which set ``MC_MM_SWITCH`` to 1) and reads each device's
   threshold. No two devices of a size may have the same threshold, and the spread of each size must lie within
   a factor of 1.2 of A_VT / sqrt(W L).
2. It runs the nominal ring netlist at each corner with 1.2 uA from an ideal source, released from reset as in the
   ring sizing, and takes the mean ring supply over 20 periods. The Monte Carlo holds the outputs at this
   voltage.
3. It runs one nominal unit of each candidate, diode-connected, at each corner. gm/I is d ln(I) / d Vsg from
   0.3 uA / 1.02 and 0.3 uA x 1.02. A second run at 0.3 uA moves the kit's threshold parameter
   ``sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc`` by 0.5 mV, and the script reads how far Vsg moves for each volt of
   the threshold shift that the kit then gives each segment. This threshold weight explains the Monte Carlo
   below, and no choice depends on it.
4. It runs the Monte Carlo. Each copy is a whole mirror with its own ideal 0.3 uA reference and its outputs held
   by voltage sources at the ring supply of step 2. The figure is the 1 sigma spread of (IA - IB) / ((IA + IB) / 2)
   over 300 copies, in %, and the script also reports the mean of IA / IR.
5. It computes the hand figure sqrt(2) x A_VT x (gm/I) / sqrt(4 x 4 x W x L). A_VT is read from the kit's
   ``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`` (10.89 mV um), and the script first checks that the kit's
   pfet_01v8_lvt shifts its threshold by this constant over sqrt(W L). The study stops when the Monte Carlo and
   hand figures of any candidate at any corner differ by more than a factor of 1.2 either way. That bound lies
   about halfway, in log, between agreement and a factor of sqrt(2), so a lost sqrt(2) or a factor of 2 fails it.
6. It checks the headroom at ss_cold and VDD 1.1 V. Output A of the nominal candidate feeds the ring netlist,
   with 0.225 uA more from an ideal source, which brings the ring to the top step of the kcco bench, 1.425 uA.
   The headroom is 1.1 V less the mean ring supply over 20 periods, and it must be at least 0.3 V. In the same
   run, output B is held 0.6 V below VDD, and the ratio of A's current to B's shows how saturated A is.
7. It chooses the candidate of least gate area whose spread is at most 0.6 % at every corner and whose headroom
   holds. Of two equal areas, it takes the one with the smaller worst spread.

ngspice copies the 42 model bins of the kit's pfet subcircuit into every instance, and its parse time grows
about as the square of the device count. A trial deck of 300 copies (10,800 devices) had not finished after
20 minutes. The script therefore splits the 300 copies of a Monte Carlo into 12 decks of 25 copies, which take
about 10 s each. Deck k, counted from 1, runs with seed k, so every candidate and corner sees the same random
numbers, and differences between candidates come from their sizes and not from the draw.

Results
-------

All figures in this section come from ``make mirror`` at commit 75fb294 (``build/mirror/summary.txt``).

The kit's mismatch behaves as the study assumes. Every device had a threshold of its own. The 2/5 um segments
spread 3.40 mV against 3.44 mV from A_VT / sqrt(W L), and the 4/10 um segments 1.68 mV against 1.72 mV, the same
in all three mismatch sections.

The outputs were held at these ring supplies, from the nominal MIM ring at 1.2 uA.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - VDD (V)
     - Ring supply (V)
     - Across each output (V)
   * - tt
     - 1.2
     - 0.5907
     - 0.6093
   * - ss_cold
     - 1.1
     - 0.7322
     - 0.3678
   * - ss_hot
     - 1.1
     - 0.5573
     - 0.5427
   * - ff_cold
     - 1.3
     - 0.6054
     - 0.6946
   * - ff_hot
     - 1.3
     - 0.4598
     - 0.8402

The table gives every candidate's spread as the Monte Carlo figure over the hand figure, in % at 1 sigma. The
area is that of one unit, 4 W L. The headroom is at ss_cold with the ring at 1.425 uA.

.. list-table::
   :header-rows: 1
   :widths: 12 9 13 13 13 13 13 9

   * - Segment W/L (um)
     - Unit area (um²)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Headroom (V)
   * - 2.0/5.0
     - 40
     - 0.609 / 0.677
     - 0.762 / 0.824
     - 0.534 / 0.584
     - 0.672 / 0.767
     - 0.488 / 0.556
     - 0.3577
   * - **2.0/7.5**
     - **60**
     - **0.426 / 0.479**
     - **0.534 / 0.579**
     - **0.365 / 0.408**
     - **0.475 / 0.548**
     - **0.336 / 0.392**
     - **0.3578**
   * - 2.0/10.0
     - 80
     - 0.325 / 0.373
     - 0.398 / 0.447
     - 0.272 / 0.316
     - 0.362 / 0.428
     - 0.255 / 0.306
     - 0.3582
   * - 3.0/5.0
     - 60
     - 0.591 / 0.644
     - 0.743 / 0.790
     - 0.522 / 0.559
     - 0.654 / 0.726
     - 0.476 / 0.527
     - 0.3576
   * - 3.0/7.5
     - 90
     - 0.418 / 0.458
     - 0.529 / 0.559
     - 0.364 / 0.393
     - 0.466 / 0.520
     - 0.331 / 0.372
     - 0.3576
   * - 3.0/10.0
     - 120
     - 0.321 / 0.357
     - 0.405 / 0.433
     - 0.277 / 0.305
     - 0.357 / 0.407
     - 0.253 / 0.291
     - 0.3577
   * - 4.0/5.0
     - 80
     - 0.573 / 0.620
     - 0.725 / 0.768
     - 0.507 / 0.539
     - 0.637 / 0.700
     - 0.462 / 0.505
     - 0.3576
   * - 4.0/7.5
     - 120
     - 0.403 / 0.440
     - 0.515 / 0.545
     - 0.353 / 0.379
     - 0.449 / 0.499
     - 0.320 / 0.356
     - 0.3575
   * - 4.0/10.0
     - 160
     - 0.310 / 0.344
     - 0.396 / 0.424
     - 0.271 / 0.295
     - 0.344 / 0.391
     - 0.244 / 0.278
     - 0.3575

Every candidate is worst at ss_cold, where gm/I is highest. The three units of 5 um segments miss the 0.6 %
limit there, with 0.725 % to 0.762 %, and the other six meet it. Every candidate leaves 0.3575 V to 0.3582 V of
headroom, since the ring sets its own supply as long as the mirror delivers the current. The mirror output there
carries 0.984 to 0.996 of the current that it carries with 0.6 V across it.

The quick estimate for a 3/30 um stack, gm/I of 5.7 /V at tt and 6.9 /V at ss_cold and a hand spread of 0.46 %
and 0.56 %, matches the 3.0/7.5 candidate, with 5.637 /V and 6.886 /V and 0.458 % and 0.559 %. The design review
(Design review of the quantizer plan, Review of the charge-bucket load, finding 13) gave 0.64 % at tt and 0.82 %
at ss_cold for units of 4/16 um. That agrees with the 4.0/5.0 candidate here, whose units of 4/20 um spread
0.573 % and 0.725 %, once the smaller area is taken into account.

The chosen unit
---------------

The script chose segments of 2.0 um by 7.5 um, four in series, the least gate area that meets the limit. Its unit
covers 60 um², and the eleven units of the mirror, dummies included, cover 660 um² of gate. The 3.0/5.0 unit has
the same area but spreads 0.743 % at ss_cold.

.. list-table:: The chosen unit at every corner
   :header-rows: 1
   :widths: 12 13 12 12 13 13 12 13

   * - Corner
     - Monte Carlo (%)
     - Hand (%)
     - Monte Carlo over hand
     - Threshold weight
     - gm/I (/V)
     - Vsg (V)
     - Mean IA/IR
   * - tt
     - 0.426
     - 0.479
     - 0.890
     - 0.723
     - 4.817
     - 0.909
     - 3.991
   * - ss_cold
     - 0.534
     - 0.579
     - 0.922
     - 0.777
     - 5.823
     - 1.043
     - 3.956
   * - ss_hot
     - 0.365
     - 0.408
     - 0.896
     - 0.739
     - 4.099
     - 0.886
     - 3.979
   * - ff_cold
     - 0.475
     - 0.548
     - 0.866
     - 0.700
     - 5.509
     - 0.900
     - 3.995
   * - ff_hot
     - 0.336
     - 0.392
     - 0.857
     - 0.684
     - 3.939
     - 0.743
     - 4.003

At ss_cold with the ring at 1.425 uA, the chosen mirror's output A carries 1.1850 uA into a ring supply of
0.7422 V, which leaves 0.3578 V of headroom. With 0.6 V across it, the same output carries 1.1967 uA, so the
output runs at 0.990 of that current. The test ``mirror-11.1`` in ``tests/mirror_study.test`` runs 100 copies of
the chosen unit at tt. ``tclsh tests/mirror_study.test`` at commit 75fb294, with the ``design/mirror.tcl`` that
the run above wrote, gave 0.4415 % against the hand figure of 0.4789 %, a factor of 0.922.

Monte Carlo against the hand figure
-----------------------------------

The Monte Carlo runs 5 % to 17 % below the hand figure. Over all candidates and corners, its figure lies between
0.834 and 0.947 of the hand figure. It is lowest for long, narrow units and at the fast and hot corners, where a
unit runs furthest into strong inversion. Two effects pull in opposite directions.

The hand figure treats the kit's random threshold shift as a shift of the gate. In the kit's pfet_01v8_lvt model
it is not. With the current held at 0.3 uA, a shift of every segment's threshold parameter moves Vsg by only
0.658 to 0.815 of that shift, and the current follows the same fraction of what gm/I predicts. This threshold
weight alone would put the Monte Carlo 18 % to 34 % below the hand figure.

The hand figure also counts a unit as one device of area 4 W L, whose four segments weigh equally. In a stack, the
segment at the drain end, where the channel is thinnest, sets more of the current than the segment at VDD. Four
unequal weights with the same sum give a larger spread than four equal ones. The ratio of the Monte Carlo over
hand figure to the threshold weight lies between 1.16 and 1.27, which is the size of this effect together with the
sampling error of 300 copies, about 4 % at 1 sigma. The study does not measure the weights of the segments.

The closest case to the bound is the 2.0/10.0 unit at ff_hot, at 0.834 against the bound of 0.833. A unit longer
or narrower than the candidates here would likely stop the study at ff_hot, and the bound or the hand figure would
then need the threshold weight.

The first run, ``make mirror`` at commit cafe97d, held every output 0.36 V below VDD at every corner, which is the
ring supply at ss_cold. At the hot corners the outputs then left saturation. The mean IA/IR of the 2.0/10.0 unit
fell to 3.52 at ff_hot, the Monte Carlo of the 2.0/7.5 unit there gave 0.248 % against 0.392 % by hand, and the
study stopped at the 2.0/5.0 unit at ss_hot with a factor of 0.824. A mirror output in triode is less sensitive to
its threshold, so that hold understated the spread. Each corner's own ring supply keeps the mean IA/IR between
3.934 and 4.014.

What this study leaves out
--------------------------

The chosen unit needs a Vsg of 1.043 V at ss_cold, and the reference leaves the bias source that draws IBIAS only
57 mV below VDD at 1.1 V. The choice judges area, spread and headroom only. A wider unit lowers Vsg, to 0.941 V
for the 4.0/7.5 unit at twice the area and to 0.889 V for the 4.0/5.0 unit, which misses the spread. The bias
source must be checked against this before the mirror is drawn.

The limit of 0.6 % is the figure of this study. The mismatch budget of the plan (Time-based quantizer
architecture, Matching) gives the mirror 0.55 % at every corner. The chosen unit meets both, with 0.534 % at
ss_cold.

The ring netlist is today's MIM ring. The bucket ring of the plan (Time-based quantizer architecture, Stage
sizing, fact 3) sits near 0.77 V at ss_cold and would leave about 0.33 V across the mirror output, so the hold of step 2 and the headroom run move with it. Run ``make mirror``
again once the bucket ring is built.

The study simulates the mirror as a schematic. It leaves out the dummies, whose gates are off, the wiring and any
gradient across the array, which the common-centroid pattern is meant to cancel. It also leaves out the feeds of
the bucket bias diodes, which the drawn mirror now holds inside the same row, and the spread of VB that their
mismatch gives (Time-based quantizer architecture, Matching).
