Ring stage sizing
=================

The ring cell ``cco_ring`` has 15 current-starved inverter stages that run from the ring supply node RING, a MIM
load from every tap to VSS and a reset switch on TAP0. The sizing script ``sizing/size_ring.tcl`` chooses the
stage devices and the MIM load and writes them to ``design/sizes.tcl``. The schematic reads that file through
``xschem/xschemrc`` and the layout scripts read it directly, so each size is given once.

The sizes in ``design/sizes.tcl`` now are these.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Note
   * - ring NMOS, 15 of them
     - 1.0
     - 0.35
     - 1
     -
   * - ring PMOS, 15 of them
     - 6.0
     - 1.0
     - 1
     - source and body on RING
   * - reset NMOS on TAP0
     - 0.42
     - 0.35
     - 1
     - not sized by the sweep
   * - MIM load on TAP1 to TAP14
     - 5.88 to 5.89
     - 5.89
     - 1
     - 72.9 fF to 73.0 fF at the nominal corner
   * - MIM load on TAP0
     - 4.79
     - 5.89
     - 1
     - narrower by the extra wiring of the wrap

Running the script
------------------

You need ``PDK_ROOT``, ngspice and xschem on the path. Run the script with::

    make sizes

When an extracted ring exists in ``build/extracted/cco_ring.spice``, ``make sizes`` passes it to the script
with ``-wiring``, and the script sizes the loads around the wiring of that layout. The section on wiring below
says how. It takes about 9 minutes on two cores, and it never runs more than two ngspice processes at a time. The script
empties ``build/sizing/`` first, then writes one folder for each candidate with one folder for each run. A run
folder holds the candidate's ``sizes.tcl``, its netlist, the deck, ``run.log`` and the values that the deck
printed. The tables below are also written to ``build/sizing/summary.txt``. The script rewrites
``design/sizes.tcl`` only at the very end. If a run fails, a value is missing or garbled, or no candidate
qualifies, it stops with a message and exit status 1 and leaves the file as it was.

After a new sizing, netlist again with ``make build/xschem/cco_ring.spice build/bench/kcco.spice`` (or ``make``)
and commit ``design/sizes.tcl`` together with the script. The normal build only reads the file.

The script netlists each candidate from the schematic itself. It sets ``SUGAR_SIZES`` to the candidate's
``sizes.tcl`` for its own xschem runs, and ``xschem/xschemrc`` then reads that file in place of
``design/sizes.tcl``. Keep ``SUGAR_SIZES`` unset in your shell. Make does not track it, so a stray value would
netlist the wrong sizes into ``build/``.

How a candidate is sized
------------------------

Every candidate is landed at 1.25 MHz with 1.2 uA at tt before its flatness is judged, because flatness means
little at another frequency. The steps are these.

1. The script netlists the candidate with a first MIM of 6.5 um x 6.5 um and runs it at tt and 1.2 uA. The deck
   holds the ring in reset for 50 ns, lets it settle for three periods and times 20 periods between rising
   tap crossings of TAP0 and TAP1, with reltol of 1e-4, as the kcco bench does.
2. Vsw is the peak-to-peak swing of TAP0 over the same 20 periods. Each node takes a charge of CL times its
   swing from the ring supply once a period, which is the quantity that the charge law counts. The paper defines
   Vsw the same way. The swing sits 10 mV to 20 mV above the mean ring supply, because the taps overshoot it.
3. The node load follows from the charge law, CL = I / (N f Vsw). The device capacitance of a node is CL less the
   MIM.
4. The MIM for 1.25 MHz is I / (N x 1.25 MHz x Vsw) less that device capacitance. The script turns it into a
   square MIM on the 0.01 um grid and runs again.
5. It stops within 1 % of 1.25 MHz, or after three corrections. It refuses a ring that stays more than 2 % off,
   or that would need a MIM side under 2 um.

With ``-wiring``, every deck also carries the extracted wiring capacitance of each tap as a capacitor to ground,
and the MIM of step 4 is the node load less the devices and the mean wiring.

The kit models ``sky130_fd_pr__cap_mim_m3_1`` in ``libs.tech/combined/continuous/models_capacitors.spice`` as
C = ca (W + dw) (L + dw). At the nominal corner ``parameters_cap_nom.spice`` in the same folder gives
``sw_cap_mim_ca`` = 2 fF/um² and ``sw_cap_mim_dw`` = 0.15 um. The model has no separate perimeter term. Growing
each side by dw adds ca dw / 2, or 0.15 fF, for each um of perimeter. The script reads both constants from the kit
and stops if the model's formula has changed.

The corners come from ``signoff/quantizer.limits.toml``. Each deck loads the tt, ss or ff section of the kit's
combined library and then the corner's resistor and capacitor parameter files (``parameters_cap_high.spice`` at
ss, ``parameters_cap_low.spice`` at ff). The combined library has no section with both slow or fast devices and a
high or low MIM. The deck sets the temperature with ``.temp`` and the supply from the corner.

Wiring
------

In the layout, the wire that closes the ring runs back over the whole row on metal 3, so TAP0 carries about
twice the wiring of the other taps. The extracted ring with equal 6.35 um loads gave 24.05 fF on TAP0 against
10.76 fF to 10.92 fF on the others. An unequal node would make one stage delay longer than the rest and one step
of the thermometer code wider.

With ``-wiring``, the script sums every capacitor of the extracted netlist that touches a tap, coupling to another
net included, and narrows each tap's MIM by its wiring above that of the least-wired tap. One um of width on a
5.89 um load is 12.1 fF, so TAP0's load is 1.1 um narrower than the rest. The frequency target then holds with
the mean wiring (11.8 fF) included.

The wiring depends a little on the loads drawn. After the trim, the extracted ring gives 21.5 fF on TAP0 and
about 10.0 fF on the others, so TAP0 ends with about 1.8 fF, or 1.7 % of a node, less than the rest. The figures
here come from two passes. The first, ``tclsh sizing/size_ring.tcl`` without wiring, chose the same devices with
equal 6.35 um loads. The layout of that ring was extracted with ``signoff extract signoff/quantizer.toml
cco_ring``, and ``make sizes`` then ran with its wiring at commit 2f0215e.

The two laws
------------

The paper (Kim et al., "Design of a Current-Controlled Oscillator for Wide-Dynamic-Range, Time-Based,
Delta-Sigma Modulator", section II, equation 1) writes f = I / (1.05 N² Vsw CL). The plan uses the charge law
f = I / (N Vsw CL), since the whole ring current charges one node at a time. The table sets both side by side
for the chosen ring at tt and 1.2 uA. Vsw is 0.6077 V. For the predictions, CL is the mean MIM (72.0 fF), the
mean extracted wiring (11.8 fF) and the device capacitance from the kit's operating point of the stopped ring
(27.35 fF), so that nothing in it comes from the measured frequency. That device capacitance sums, for each tap, the ``cgg`` of the gates it drives and
the ``cdd`` and ``capbd`` of the drains that drive it, without Miller doubling. From ``make sizes`` at commit
2f0215e (``build/sizing/summary.txt``):

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Law
     - Formula
     - Frequency at 1.2 uA
     - Node load for 1.25 MHz
   * - charge law
     - I / (N Vsw CL)
     - 1.185 MHz
     - 105.3 fF
   * - published law
     - I / (1.05 N² Vsw CL)
     - 75.2 kHz
     - 6.69 fF
   * - simulation
     -
     - 1.2588 MHz
     - 104.6 fF, of which 20.8 fF devices and 11.8 fF wiring

The charge law comes within 6 % of the simulation. The published law is low by a factor of 1.05 N, or 15.75,
and it asks for a node load smaller than the devices alone. It cannot size this ring. The operating point reads
the devices about 6.5 fF higher than the frequency does, most likely because it takes every device at a rail of
the stopped ring and not through a transition. The sizing uses the figure from the frequency.

The test ``sizing-7.2`` in ``tests/sizing.test`` repeats this prediction on ``build/xschem/cco_ring.spice`` and
requires it within 25 % of the simulation. The test ``sizing-7.3`` shows that twice or half the prediction, and
the published law, would fail it.

The sweep
---------

The script tries ten rings. All of them landed within 1 % of 1.25 MHz. For each it simulates the seven
current steps of the kcco bench (0.975 uA to 1.425 uA) at ff_hot and ss_hot and reports the gain at 1.2 uA and
the larger deviation of the end gains, as ``measure/kcco.tcl`` computes them. It then runs the ring at ss_cold
and 1.425 uA for the headroom. From ``make sizes`` at commit 2f0215e (``build/sizing/summary.txt``):

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 10 8 8 9 8 9 8 8 8

   * - NMOS W/L
     - PMOS W/L
     - MIM side (um)
     - tt frequency (MHz)
     - Vsw at tt (V)
     - devices (fF)
     - ff_hot gain (GHz/A)
     - ff_hot deviation (%)
     - ss_hot gain (GHz/A)
     - ss_hot deviation (%)
     - ss_cold ring (V)
     - headroom (V)
   * - 2.0/0.35
     - 4.0/1.0
     - 6.13
     - 1.2599
     - 0.588
     - 18.3
     - 1171
     - 2.960
     - 838.6
     - 2.522
     - 0.749
     - 0.351
   * - 4.0/0.35
     - 8.0/1.0
     - 5.81
     - 1.2566
     - 0.549
     - 34.1
     - 1160
     - 3.097
     - 862.2
     - 2.368
     - 0.716
     - 0.384
   * - 8.0/0.35
     - 16.0/1.0
     - 4.75
     - 1.2484
     - 0.514
     - 65.8
     - 1127
     - 3.989
     - 876.5
     - 2.473
     - 0.676
     - 0.424
   * - 1.0/0.35
     - 4.0/1.0
     - 6.04
     - 1.2607
     - 0.616
     - 15.6
     - 1146
     - 2.889
     - 827
     - 2.532
     - 0.759
     - 0.341
   * - **1.0/0.35**
     - **6.0/1.0**
     - **5.89**
     - **1.2588**
     - **0.608**
     - **20.8**
     - **1116**
     - **2.868**
     - **828.5**
     - **2.356**
     - **0.743**
     - **0.357**
   * - 1.0/0.35
     - 8.0/1.0
     - 5.70
     - 1.2588
     - 0.603
     - 26.2
     - 1090
     - 2.972
     - 828.3
     - 2.317
     - 0.732
     - 0.368
   * - 2.0/0.35
     - 8.0/1.0
     - 5.84
     - 1.2599
     - 0.568
     - 29.2
     - 1121
     - 2.958
     - 846.5
     - 2.273
     - 0.722
     - 0.378
   * - 2.0/0.7
     - 4.0/1.0
     - 5.99
     - 1.2594
     - 0.592
     - 21.1
     - 1139
     - 3.230
     - 827.9
     - 2.773
     - 0.749
     - 0.351
   * - 1.0/0.35
     - 9.0/1.5
     - 4.96
     - 1.2555
     - 0.614
     - 40.7
     - 946.9
     - 3.231
     - 792.8
     - 2.823
     - 0.751
     - 0.349
   * - 1.0/0.35
     - 2.0/0.5
     - 6.50
     - 1.2623
     - 0.601
     - 6.3
     - 1186
     - 7.718
     - 844.7
     - 2.213
     - 0.719
     - 0.381

Apart from the PMOS of 0.5 um at ff_hot, every ring's gain falls as the current rises, and the deviation at
1.05 uA is the larger one. The summary lists both deviations of every candidate.

Three attempts at the flatness row
----------------------------------

The row ``kcco_flatness`` allows 2 % at every corner. No candidate meets it at ff_hot or at ss_hot, and the chosen
ring also misses it at tt. The sweep holds three attempts.

1. Wider devices at the plan's lengths. Going from NMOS 2/0.35 and PMOS 4/1 to twice and four times the width
   lowers Vsw at tt from 0.588 V to 0.514 V and adds headroom, but the device capacitance grows from 18 fF to
   66 fF. The deviation at ff_hot grows from 2.96 % to 3.10 % and 3.99 %. Widening alone does not flatten this
   ring.
2. A narrow NMOS against a wide PMOS. With the NMOS at 1/0.35 and the PMOS at 4, 6 and 8 um, ff_hot gives 2.89 %,
   2.87 % and 2.97 %. This is the best region found, and it is flat to within 0.1 %.
3. Other lengths. A longer NMOS (2/0.7) gives 3.23 %, and a longer PMOS at the same W/L as the best ring (9/1.5)
   gives 3.23 %, since both add gate capacitance. A PMOS of 0.5 um (2/0.5) gives 7.72 % at ff_hot. Its off
   devices leak from the ring supply at 125 C, and the gain then rises with the current instead of falling. This
   run is the ff_hot evidence for keeping every ring PMOS at 1 um or longer.

The best worst-case figure is 2.87 %, so the row is out of reach with stage sizing alone. The plan's other route
is a load whose charge grows more slowly than the swing, such as junction or depletion-mode MOS capacitance in
place of part of the MIM. That needs a change to the ``cco_ring`` schematic and layout, and it was not tried here.

The chosen ring
---------------

The script keeps the candidate with the smallest worst deviation over ff_hot and ss_hot among those that leave
the mirror its headroom. That is NMOS 1.0/0.35, PMOS 6.0/1.0 and a MIM of 5.89 um x 5.89 um, with TAP0's load
4.79 um wide. Its 2.868 % is only 0.02 % better than the PMOS of 4 um, which this study cannot tell apart. The wider PMOS was kept because it is the
figure the rule picks, and it leaves 16 mV more headroom.

From ``make sizes`` at commit 2f0215e (``build/sizing/summary.txt``), the chosen ring at every corner, as a
schematic with the wiring lumped to ground:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Gain at 1.2 uA (GHz/A)
     - Deviation at 1.05 uA (%)
     - Deviation at 1.35 uA (%)
     - Frequency at 1.2 uA (MHz)
   * - tt
     - 917.6
     - 2.075
     - 1.875
     - 1.2588
   * - ff_hot
     - 1116
     - 2.868
     - 2.498
     - 1.4008
   * - ss_hot
     - 828.5
     - 2.356
     - 2.103
     - 1.1660
   * - ff_cold
     - 1026
     - 1.858
     - 1.689
     - 1.3814
   * - ss_cold
     - 719.6
     - 1.446
     - 1.309
     - 0.9486

The gain stays above the 500 GHz/A floor at every corner.

On the extracted ring
---------------------

``signoff run signoff/quantizer.toml`` at commit 2f0215e simulates the kcco bench on the extracted
``cco_ring`` at every corner. Its runs (``build/signoff/quantizer/spec/kcco/CORNER/post.log``) give these figures.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Gain at 1.2 uA (GHz/A)
     - Worst deviation (%)
     - Frequency at 1.2 uA (MHz)
     - Row kcco_flatness
   * - tt
     - 911.6
     - 2.117
     - 1.2507
     - fails
   * - ff_hot
     - 1111
     - 2.893
     - 1.3972
     - fails
   * - ss_hot
     - 822.5
     - 2.347
     - 1.1574
     - fails
   * - ff_cold
     - 1020
     - 1.866
     - 1.3739
     - holds
   * - ss_cold
     - 714.5
     - 1.433
     - 0.9414
     - holds

The extracted ring lands within 0.1 % of 1.25 MHz at tt. The row ``kcco_min`` holds with 714.5 GHz/A at its
worst corner, and ``kcco_flatness`` stays on the open list with 2.893 % at ff_hot.

Mirror headroom
---------------

The mirror output that feeds RING needs at least 0.3 V across it at ss_cold with VDD at 1.1 V. The script takes
the ring supply at ss_cold and the top step of 1.425 uA, as its mean over the 20 timed periods, and subtracts it
from the corner's VDD. It uses the mean because the mirror output stays in saturation over a period and the
ripple on RING is small. For the chosen ring the mean is 0.7429 V and the peak 0.7482 V, so the headroom is
0.357 V. Every candidate passed, with 0.341 V to 0.424 V. A ring that left less than 0.3 V would be refused, and
the script fails when no candidate is left.

What this study leaves out
--------------------------

The runs use the schematic with an ideal current source on RING and the extracted wiring lumped to ground. They
leave out the sampler input load on the taps and the output resistance of the mirror. The kcco bench now holds
``cco_pair`` with the mirror and a sampler load on every tap, and "Ring pair benches" gives its figures.
