Bucket bias of the rings
========================

Every node of ``cco_ring`` carries a charge bucket, an nfet_01v8_lvt whose source and drain sit on the node and
whose gate sits on VB. The bucket takes a fixed packet of charge from the ring supply in every period, and the
packet grows with VB, so the ring frequency falls as VB rises. VB is made inside the cell by a diode-connected
nfet_01v8_lvt of ``ring_diode_series`` units of ``ring_diode_w`` by ``ring_diode_l`` in series
(``design/sizes.tcl``), and a feed of the bias mirror pushes 0.1 uA into it. A feed is ``ring_feed_units``
mirror units in series. In ``cco_pair`` the feed FEEDP drives VBP, the VB of CCO_P, and FEEDN drives VBN, the
VB of CCO_N, so the two rings never share VB.

VB must therefore stay put when VDD moves, and VBP and VBN must match. The study ``sizing/bucket_bias.tcl``
measures both on the schematic netlists at every corner of the specification, in three parts.

1. It runs ``cco_pair`` at VDD of 1.1 V, 1.2 V and 1.3 V and reports VBP, VBN and the frequency of each ring.
2. It runs the ring alone with VB held by an ideal source and reports how far the frequency moves for each mV
   of VB.
3. It adds up the mismatch of the two rings from the mirror, from VB and from the ring devices, and holds each
   term to its budget.

The study sizes nothing, and it is not a sign-off check. It does not run in CI.

Running the study
-----------------

You need ``PDK_ROOT``, ngspice and xschem on the path. Run the study from the project's root.

.. code-block:: sh

   make bucket_bias JOBS=4

Make first builds ``build/xschem/cco_ring.spice`` and ``build/xschem/cco_pair.spice`` when they are missing or
older than their schematics, and then runs ``tclsh sizing/bucket_bias.tcl -jobs 4``. The script also refuses a
netlist that is older than ``design/sizes.tcl``, ``design/mirror.tcl`` or a schematic that it is made from.
``-jobs`` sets how many ngspice processes run at once, two unless you give it. With four, the whole study took
1341 s at commit f6ca5f4. ``-parts`` runs only some of the parts ``supply``, ``sensitivity`` and ``mismatch``, for
example ``-parts "sensitivity mismatch"``. The mismatch part needs the sensitivity part.

The script empties ``build/bucket_bias/`` first and gives every ngspice run a folder of its own there, with its
deck, ``run.log`` and the values that the deck printed. It prints its tables as it goes and writes every figure
to ``build/bucket_bias/summary.txt``.

.. list-table:: Run folders under ``build/bucket_bias/``
   :header-rows: 1
   :widths: 30 70

   * - Folder
     - Runs
   * - ``supply/CORNER/VDD/``
     - the pair at one supply
   * - ``nominal/CORNER/``
     - the ring alone with its VB fed by an ideal 0.1 uA
   * - ``held/CORNER/low``, ``middle``, ``high``
     - the ring alone with VB held 2 mV under, at and 2 mV over the fed VB
   * - ``vb_feed/CORNER/batch_K/``
     - ten copies of the VB Monte Carlo, each with its own bias mirror
   * - ``vb_diode/CORNER/batch_K/``
     - 25 copies of the VB Monte Carlo with ideal feeds
   * - ``rings/CORNER/sample_K/``
     - one pair of rings of the ring Monte Carlo

The script stops with a message and exit status 1 when a netlist is stale, when the VB nets of the pair are not
on the feeds of the mirror, when a run fails or leaves an error in its log, when a value is missing or garbled,
or when a VB Monte Carlo strays from its hand figure. A term over its budget and a ring whose frequency moves
more than ``vdd_shift`` allows are named in the last lines of the summary, and they leave the exit status at 0.

How each part runs
------------------

Every deck loads the corner's section of the kit's combined library with its resistor and capacitor files, as
the ring sizing does, and runs with ``num_threads`` of 1. Each ring is released from reset after 50 ns, settles
for three periods and is timed over the next 20, from the fourth to the 24th rising crossing of TAP0 and TAP1.
VB and the ring supply are averaged over the same window. The Monte Carlo decks load the mismatch section
``tt_mm``, ``ss_mm`` or ``ff_mm`` of the corner's process, and deck k of a Monte Carlo, counted from 1, runs
with seed k.

VB against VDD
~~~~~~~~~~~~~~

The pair runs at 1.1 V, 1.2 V and 1.3 V at the process and temperature of each corner, with IBIAS drawing 0.3 uA
out of its pin and nothing on IINP and IINN, so each ring takes the mirror's 1.2 uA and each VB the mirror's
feed. The script reports VBP and VBN, their change from 1.1 V to 1.3 V, the frequency of each ring and its shift,
the largest less the smallest frequency over the one at 1.2 V. It reads the limit of the shift from the row
``vdd_shift`` of ``signoff/quantizer.limits.toml``.

Sensitivity
~~~~~~~~~~~

The ring alone takes 1.2 uA from an ideal source. A first run feeds its VB with an ideal 0.1 uA and gives the
nominal VB of the corner. Three more runs hold VB with an ideal voltage source at that VB and 2 mV either side.
The sensitivity is the central difference over the frequency at the nominal VB, in % a mV::

    S = 100 x (f(VB + 2 mV) - f(VB - 2 mV)) / 4 mV / f(VB)

The plan expects about 0.19 % a mV (Time-based quantizer architecture, Stage sizing, fact 2).

Mismatch budget
~~~~~~~~~~~~~~~

The plan gives each corner a budget of 0.55 % of ring frequency, 1 sigma, from the mirror, 0.4 % from VB and
0.3 % from the ring devices (Time-based quantizer architecture, Matching). The study takes the three terms as
follows.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Term
     - How it is taken
   * - mirror
     - The Monte Carlo spread of the chosen mirror unit at the corner, read from the table "The chosen unit at
       every corner" of Bias mirror unit sizing. The mirror study is not run again.
   * - VB
     - 200 copies of two VB diodes, each copy fed by its own bias mirror of the pair's netlist with its own ideal
       0.3 uA reference. The diode units are copied from the ring netlist as the schematic writes them. The term
       is 1 sigma of VBP - VBN in mV times the magnitude of S.
   * - ring
     - 40 pairs of rings, each ring at 1.2 uA from its own ideal source and both on one ideal VB at the corner's
       nominal VB. The term is 1 sigma of (fP - fN) over their mean.

The root-sum-square of the three terms is the 1 sigma mismatch of the pair, and the script prints three times
it beside the ``ring_mismatch`` limit of the specification.

A second VB Monte Carlo feeds each diode from an ideal 0.1 uA source, so that it holds the diodes' own spread
alone. Both are checked against the hand figure sqrt(2) x A_VT / sqrt(W L), where A_VT is the kit's
``sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`` (5.456 mV um) and W L is the gate area of one diode, all its units
together. The script first checks that the kit's nfet_01v8_lvt shifts its threshold by this constant over
sqrt(W L). Each Monte Carlo must lie within a factor of 1.3 of the hand figure either way, which a lost sqrt(2)
or a factor of 2 does not.

The bias mirror holds 72 devices a copy with its diodes, and the parse time of ngspice grows about as the square
of the device count. A deck of 25 such copies took 45 s and a deck of ten about 10 s, so the decks with a mirror
hold ten copies and those with ideal feeds 25.

Results
-------

All figures in this section come from ``make bucket_bias JOBS=4`` at commit f6ca5f4
(``build/bucket_bias/summary.txt``). The diode there is two units of 1.68 um by 20 um, 67.2 um² in all.

VB against VDD
~~~~~~~~~~~~~~

CCO_P and CCO_N gave the same VB and frequencies to the printed digits, as a schematic pair without mismatch
should, so the table gives each corner once.

.. list-table:: The pair against VDD
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - VB at 1.1 V (V)
     - VB at 1.3 V (V)
     - Change (mV)
     - f at 1.1 V (MHz)
     - f at 1.2 V (MHz)
     - f at 1.3 V (MHz)
     - Shift (%)
     - Ring supply at 1.1 V (V)
   * - tt
     - 0.5669
     - 0.5670
     - +0.12
     - 1.42580
     - 1.42934
     - 1.43075
     - 0.346
     - 0.6032
   * - ss_cold
     - 0.6169
     - 0.6169
     - +0.09
     - 1.30211
     - 1.31420
     - 1.31705
     - 1.136
     - 0.7586
   * - ss_hot
     - 0.5543
     - 0.5545
     - +0.25
     - 1.25349
     - 1.25781
     - 1.25930
     - 0.462
     - 0.5694
   * - ff_cold
     - 0.5735
     - 0.5735
     - +0.07
     - 1.59241
     - 1.59537
     - 1.59677
     - 0.273
     - 0.6173
   * - ff_hot
     - 0.5085
     - 0.5087
     - +0.18
     - 1.31160
     - 1.31367
     - 1.31469
     - 0.235
     - 0.4665

VB moves by 0.25 mV at most over the supply range. At the sensitivities below that is under 0.04 % of
frequency, so VB does not follow VDD. The frequency shift of 0.24 % to 1.14 % stays well inside the 3 % of
``vdd_shift``, and almost all of it comes from the mirror outputs. It is largest at ss_cold, where the ring
supply leaves the mirror output 0.34 V at VDD 1.1 V.

Sensitivity
~~~~~~~~~~~

.. list-table:: The ring alone at 1.2 uA
   :header-rows: 1
   :widths: 12 13 13 13 13 13 13

   * - Corner
     - Nominal VB (V)
     - f with VB fed (MHz)
     - f with VB held (MHz)
     - f at VB - 2 mV (MHz)
     - f at VB + 2 mV (MHz)
     - S (% a mV)
   * - tt
     - 0.5689
     - 1.42753
     - 1.44597
     - 1.45147
     - 1.44050
     - -0.1897
   * - ss_cold
     - 0.6184
     - 1.31773
     - 1.33717
     - 1.34218
     - 1.33218
     - -0.1868
   * - ss_hot
     - 0.5571
     - 1.25561
     - 1.26615
     - 1.27001
     - 1.26231
     - -0.1520
   * - ff_cold
     - 0.5751
     - 1.59317
     - 1.61662
     - 1.62383
     - 1.60945
     - -0.2223
   * - ff_hot
     - 0.5113
     - 1.30830
     - 1.31337
     - 1.31762
     - 1.30915
     - -0.1611

The ring loses 0.19 % of frequency for each mV of VB at tt, as the plan expects. The sensitivity runs from
0.152 % a mV at ss_hot to 0.222 % a mV at ff_cold, 0.80 to 1.17 times the plan's figure.

With VB held at the same mean VB, the ring runs 0.4 % (ff_hot) to 1.5 % (ss_cold and ff_cold) faster than with
VB fed by its diode. The buckets push charge into VB at every transition, and a fed VB follows it, while a held
VB does not. The sensitivity is taken with VB held, as the budget asks.

VB spread
~~~~~~~~~

.. list-table:: VBP - VBN, 1 sigma of 200 copies
   :header-rows: 1
   :widths: 12 13 15 15 15 15 15

   * - Corner
     - Hand (mV)
     - With the mirror (mV)
     - Over hand
     - With ideal feeds (mV)
     - Over hand
     - Feed spread (%)
   * - tt
     - 0.9412
     - 1.1342
     - 1.205
     - 0.9218
     - 0.979
     - 0.4644
   * - ss_cold
     - 0.9412
     - 1.1402
     - 1.211
     - 0.9157
     - 0.973
     - 0.5928
   * - ss_hot
     - 0.9412
     - 1.1533
     - 1.225
     - 0.9368
     - 0.995
     - 0.3981
   * - ff_cold
     - 0.9412
     - 1.1122
     - 1.182
     - 0.9112
     - 0.968
     - 0.5203
   * - ff_hot
     - 0.9412
     - 1.1367
     - 1.208
     - 0.9326
     - 0.991
     - 0.3676

With ideal feeds the diodes spread within 3.2 % of the hand figure at every corner. The feeds of the mirror
spread 0.37 % to 0.59 % between FEEDP and FEEDN, and they add about 0.65 mV in quadrature, so that VB spreads
18 % to 23 % more than the hand figure, within the bound of 1.3. The budget takes the figure with the mirror.

The budget
~~~~~~~~~~

.. list-table:: Mismatch of the two rings, 1 sigma in % of ring frequency
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Mirror
     - VB (mV)
     - S (% a mV)
     - VB
     - Ring devices
     - Root-sum-square
     - 3 x RSS
     - Verdict
   * - tt
     - 0.426
     - 1.1342
     - 0.1897
     - 0.2152
     - 0.1902
     - 0.5138
     - 1.541
     - within
   * - ss_cold
     - 0.534
     - 1.1402
     - 0.1868
     - 0.2130
     - 0.1571
     - 0.5960
     - 1.788
     - within
   * - ss_hot
     - 0.365
     - 1.1533
     - 0.1520
     - 0.1753
     - 0.2311
     - 0.4662
     - 1.399
     - within
   * - ff_cold
     - 0.475
     - 1.1122
     - 0.2223
     - 0.2472
     - 0.1822
     - 0.5656
     - 1.697
     - within
   * - ff_hot
     - 0.336
     - 1.1367
     - 0.1611
     - 0.1831
     - **0.5553**
     - 0.6744
     - 2.023
     - **over in ring devices**

The VB term stays at 0.25 % or less, well inside its 0.4 %, and the mirror term meets its 0.55 % with the
least margin at ss_cold, 0.534 %. The ring devices meet 0.3 % at four corners and miss it at ff_hot with
0.555 %, which makes ff_hot the worst corner of the sum too, 0.674 % at 1 sigma. Three times the sum stays
under the 3 % of ``ring_mismatch`` at every corner, 2.02 % at ff_hot.

The 40 pairs at ff_hot spread from -1.09 % to +1.25 %, with no single sample far from the rest. An operating
point of one ring PMOS of 3/1 um alone, with its gate and source at the ring supply of the corner and its drain
at 0 V, passes 20 nA at ff_hot (0.467 V, 125 C), against 1.1 nA at ss_hot and 34 pA at tt. With about half of
the 15 stages off at a time, some 150 nA, an eighth of the ring current, leaks past the stages at ff_hot, and
that leakage follows each PMOS threshold exponentially. It is the likely cause of the spread at ff_hot. A
narrower or longer ring PMOS would leak less, but it would also raise the ring supply at ss_cold, where the
mirror keeps only 0.327 V against the 0.3 V that it needs (Ring stage sizing, The sweep). The study
does not run the leakage check itself, and the miss stands in the open list as ``budget:ring_devices``.

What the study leaves out
-------------------------

The study runs the schematic netlists without wiring and without the sampler load that the benches put on
every tap, so its rings run faster than those of the benches. Its frequencies compare corner against corner and
VB against VB, not against the benches.

The mirror term is the figure of the mirror study, whose Monte Carlo held the outputs at the supplies of the
earlier MIM ring (Bias mirror unit sizing, What this study leaves out). The three terms are taken as
independent, although the feeds and the outputs share the mirror's reference.

The ring Monte Carlo holds both rings on one ideal VB, so it leaves out the kicks of the buckets into a fed VB.
The VB term is the static spread of the diodes and their feeds times the sensitivity of a held VB.

A sigma from 40 samples carries a sampling error of about 11 % at 1 sigma, and one from 200 copies about 5 %.
