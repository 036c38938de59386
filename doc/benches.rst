Ring pair benches
=================

The benches kcco, supply and match hold the cell ``cco_pair``, which is the bias mirror and the two rings CCO_P
and CCO_N. They judge the gain, supply and matching rows of the specification on the ring pair alone, so that
they stay short enough for CI. This guide tells you what each bench does, where its sampler load comes from and
what the benches gave on the extracted pair.

How the benches drive the pair
------------------------------

Every bench drives ``cco_pair`` in the same way.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Drive
   * - VDD
     - V1, at the corner's ``vdd``, which signoff sets. The supply bench steps V1 itself.
   * - IBIAS
     - an ideal sink of 0.3 uA to ground, so the mirror gives each ring 1.2 uA
   * - IINP, IINN
     - ideal sources from ground into the ring supplies. Only the kcco bench sets them, and the other benches
       leave the pins open.
   * - RST
     - high for 50 ns, then low, so that both rings start together from the same state
   * - TAPP0 to TAPP14, TAPN0 to TAPN14
     - a capacitor to ground on every tap that stands for the input load of its samplers
   * - CLK
     - not on the pair. No sampler is clocked, so the rings run without kickback.

Each run times both rings in the same way. It lets each ring settle for three periods and then times 20
periods between rising tap crossings of TAP0 and TAP1, at reltol of 1e-4. Two ``.meas`` lines wait for the 25th
crossing of each ring, and ``autostop`` ends the transient only when both have passed it. The slower ring
therefore always gets its 20 periods, and a slow corner only makes the run longer. With CCO_N at 0.7 uA and
CCO_P at 1.2 uA at tt, a run ended at the 25th crossing of CCO_N at 28.5 us, long after that of CCO_P at
17.8 us. The transient stops at
400 us at the latest, which is room for about 60 kHz.

The rings have settled by the fourth crossing at ss and -40 C, though not at ff_hot (The time step). At ss and
-40 C with VDD at 1.1 V and 1.2 uA, three windows of
20 periods that start at the 4th, 24th and 44th crossing of CCO_P gave 1.1284143 MHz, 1.1284306 MHz and
1.1284313 MHz. That run left out the high MIM corner, so it shows the settling and not the ss_cold frequency.
It and the run with CCO_N at 0.7 uA above were one-off edits of the kcco deck on the schematic, made while the
bench was written at commit 24eab15, and are not kept as scripts.

Each deck writes its steps to a file in the run folder, and a script in ``measure/`` reads it and prints the
figures. The file holds two lines a ring and step, such as ``current_p = 1.2e-06`` and then
``frequency_p = 1.36e+06``. Ring p is CCO_P and ring n is CCO_N. The scripts refuse a file that lacks either
ring or holds another, a line that they can't read, a step that is missing or given twice, and a frequency that
is not a positive number. ``measure/supply.tcl`` and ``measure/match.tcl`` use the reader, step matching and
offset arithmetic of ``measure/kcco.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 12 34 28 26

   * - Bench
     - Runs
     - Prints
     - Rows
   * - kcco
     - seven ring currents, 0.975 uA to 1.425 uA, at every corner
     - ``kcco_ghz_per_a`` and ``kcco_dev_pct`` for each ring, ``offset_pct``
     - kcco_min, kcco_flatness, ring_offset
   * - supply
     - VDD at 1.1 V, 1.2 V and 1.3 V at every corner's process and temperature
     - ``fshift_pct`` for each ring
     - vdd_shift
   * - match
     - 1.2 uA, once a mismatch sample, 40 samples at tt
     - ``mismatch_pct``
     - ring_mismatch

The kcco bench
--------------

ISIGNALP and ISIGNALN add the same signal current to both rings, from -0.225 uA to +0.225 uA in steps of
0.075 uA, so that each ring runs at 0.975 uA to 1.425 uA around the 1.2 uA of the mirror. The steps file gives
each step as the ring current, 1.2 uA plus the signal current. The mirror's own error shifts every step by the
same amount and does not enter the gain, which is the slope of the frequency against the signal current.

``measure/kcco.tcl`` takes the local gain at 1.05 uA, 1.2 uA and 1.35 uA as the central difference of the steps
on either side. ``kcco_ghz_per_a`` is the gain at 1.2 uA, and ``kcco_dev_pct`` is the larger deviation of the
two end gains from it. ``offset_pct`` is CCO_P less CCO_N over their mean at 1.2 uA, in %, whichever ring the
file gives first.

The supply bench
----------------

V1 steps VDD through 1.1 V, 1.2 V and 1.3 V at the process and temperature of the corner, whatever the corner's
own ``vdd``. IINP and IINN stay open, so each ring runs from its 1.2 uA of mirror current. ``measure/supply.tcl``
prints ``fshift_pct`` for each ring, the largest less the smallest of the three frequencies over the frequency
at 1.2 V, in %.

The match bench
---------------

The match bench runs the pair once at 1.2 uA. signoff gives each run its own mismatch sample, 40 of them at tt
for the row ``ring_mismatch``, and judges the mean plus and minus 3 sigma. ``measure/match.tcl`` prints
``mismatch_pct`` once a sample, CCO_P less CCO_N over their mean, in %.

The sampler load
----------------

Each tap carries a capacitor to ground that stands for the input load of its two samplers, since each tap is
the INP of one sampler and the INN of the next. ``make sampler_load`` runs the sampler bench on the extracted
``sampler`` at every corner and writes the largest ``input_cap_ff`` to ``design/benches.tcl``, which the bench
schematics read through ``xschem/xschemrc``. The bench ramps both inputs of one slice together from 0 V to the
top of the corner's tap swing with CLK idle, and the charge of both sources over the swing is the load of one
tap ("Sampler", The sampler bench).

.. list-table:: Load of a tap, ``make sampler_load`` at commit 1eee25a
   :header-rows: 1
   :widths: 30 70

   * - Corner
     - Load (fF)
   * - tt
     - 5.93
   * - ss_cold
     - 5.99
   * - ss_hot
     - 5.88
   * - ff_cold
     - 5.90
   * - ff_hot
     - 5.71

The benches carry 5.99 fF a tap at every corner. Of that, the extracted wiring of INP and INN is 3.7 fF to
4.0 fF, of which 2.1 fF lies between the two inputs along the gate rails of the input pairs. The schematic slice
takes 2.5 fF to 2.7 fF. Before the sampler was drawn, the benches carried 3.7 fF, the gate charge of a
complementary pair of 0.42 um x 0.35 um. The capacitor is linear and taken with CLK idle. The load of a clocked
sampler and its kick wait for the clocked run in ``unbuilt:bench:clocked_kcco``.

The time step
-------------

Each transient of the kcco bench takes steps of at most 2 ns, and those of the supply and match benches steps
of at most 4 ns, at reltol of 1e-4. A stage delay is 24 ns to 30 ns and an edge 10 ns to 50 ns. The step was
chosen by a study that ran each bench on the extracted pair at every corner with the largest step at 0.5 ns,
1 ns, 2 ns and 4 ns, and once at 0.5 ns with reltol of 1e-5 as the reference. The flatness figure is the one
that the step moves most, since it takes the differences of frequencies 6 % apart.

.. list-table:: ``kcco_dev_pct`` of CCO_P for each largest step, and the seconds of one kcco run on one core
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 0.5 ns, reltol 1e-5
     - 1 ns
     - 2 ns
     - 4 ns
   * - tt
     - 1.325
     - 1.346, 169 s
     - 1.216, 92 s
     - 1.332, 60 s
   * - ss_cold
     - 1.178
     - 1.150, 184 s
     - 1.211, 116 s
     - 1.258, 97 s
   * - ss_hot
     - 1.547
     - 1.551, 186 s
     - 1.581, 101 s
     - 1.578, 53 s
   * - ff_cold
     - 1.203
     - 1.272, 151 s
     - 1.188, 86 s
     - 1.157, 69 s
   * - ff_hot
     - 1.658
     - 1.721, 174 s
     - 1.687, 90 s
     - 1.793, 48 s

At 1 ns the figure lies within 0.07 points of the reference, at 2 ns within 0.11 points and at 4 ns within 0.14
points. At ff_hot, the corner with the least margin, 2 ns reads 0.03 points above the reference, but at tt it reads
0.109 points under it, on the side that would let a failing ring pass. The kcco bench
runs at 2 ns because CI has no room for 1 ns once the sampler and decoder benches run as well, and its figures
carry that spread. The flatness row passes by 0.30 points at 2 ns in CI at commit 4c8412f, nearly three times the spread. The supply
and match figures moved by no more than 0.011 and 0.003 points at 4 ns. The runs are the files of
``build/tmax/`` in the study's work folder at commit f8ccde5 and are not kept as a script, so the table is their
record.

The reference is 0.5 ns at reltol 1e-5 because 0.5 ns at reltol 1e-4 is no reference. Below 1 ns at reltol 1e-4
the small error that Newton's tolerance leaves at every time point adds up over the points of a run. At 0.5 ns
the flatness figure read 2.91 % at ff_hot, and at 0.25 ns the ring at tt ran 1 % slow at 0.975 uA and read
3.28 %. At 4 ns with reltol 1e-5 the figure lay within 0.014 points of the reference at every corner, in 119 s to
244 s a corner. That would buy accuracy at about the cost of 1 ns, but not the time that CI needs.

The same study found that the rings have not settled when the bench starts to time them at ff_hot. Windows of 20
periods from the 4th, 24th, 44th, 64th and 84th crossing at 1 ns gave 937.958, 938.656, 938.671, 938.678 and
938.697 kHz at 0.975 uA, and 1159.664, 1160.858, 1160.866, 1160.866 and 1160.866 kHz at 1.2 uA. The window that
the bench times runs 744 ppm and 1030 ppm slow, and the difference of the two errors moves ``kcco_dev_pct`` by
about 0.2 points. The settling of the bench is unchanged, and ``unbuilt:bench:kcco_settling`` stands for it.

Results on the extracted pair
-----------------------------

Since the sampler was drawn, the taps carry 5.99 fF in place of 3.7 fF and the kcco bench steps at most 2 ns.
In the CI run of commit 4c8412f every ring row holds at every corner. Each ring runs 1.8 % to 2.4 % slower at
1.2 uA, 1.1954 MHz at tt, and the gain falls by 1.9 % to 2.5 %.

.. list-table:: kcco bench of CCO_P, CI run of commit 4c8412f
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Frequency at 1.2 uA (MHz)
     - KCCO (GHz/A)
     - Worst deviation (%)
   * - tt
     - 1.1954
     - 920.2
     - 1.253
   * - ss_cold
     - 1.0639
     - 831.2
     - 1.226
   * - ss_hot
     - 1.0722
     - 814.2
     - 1.592
   * - ff_cold
     - 1.3122
     - 1022.0
     - 1.258
   * - ff_hot
     - 1.1392
     - 954.5
     - 1.703

In the same run the rings differ by at most 0.0006 % without mismatch, the 40 samples at tt give -1.620 % to
+1.746 % at 3 sigma, and the frequency moves at most 1.123 % over VDD, at ss_cold. The tables below are those of
the pair before the sampler was drawn.

These figures come from ``signoff run signoff/quantizer.toml`` at commit b334df7, on the extracted bucket
``cco_pair`` with 3.7 fF on every tap and the mirror unit of ``design/mirror.tcl`` (2.0 um x 7.5 um, four in
series). The two rings give the same figures to within 0.001 %, so each row shows CCO_P. Each corner runs at its
own supply, 1.1 V at ss_cold and ss_hot, 1.2 V at tt and 1.3 V at ff_cold and ff_hot.

.. list-table:: kcco bench
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Frequency at 1.2 uA (MHz)
     - Gain at 1.05, 1.2 and 1.35 uA (GHz/A)
     - Worst deviation (%)
     - offset_pct (%)
   * - tt
     - 1.2218
     - 954.3, 941.6, 929.9
     - 1.345
     - -0.0001
   * - ss_cold
     - 1.0895
     - 862.7, 852.9, 843.3
     - 1.150
     - 0.0002
   * - ss_hot
     - 1.0921
     - 843.5, 830.6, 818.8
     - 1.551
     - -0.0003
   * - ff_cold
     - 1.3438
     - 1057.7, 1044.4, 1033.8
     - 1.272
     - 0.0000
   * - ff_hot
     - 1.1597
     - 989.7, 972.9, 958.4
     - 1.721
     - -0.0005

The gain stays above the 500 GHz/A floor at every corner, with 830.6 GHz/A at ss_hot, and the flatness row holds
at every corner, with 1.721 % at ff_hot. The rings run 2.3 % under 1.25 MHz at tt. The sizing script lands
1.2571 MHz on the schematic ring with the wiring of the extracted ring, and the drawn buckets add source and
drain junctions that the schematic leaves out (Ring stage sizing, The extracted pair).

.. list-table:: supply bench
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Frequency at 1.1 V (MHz)
     - Frequency at 1.2 V (MHz)
     - Frequency at 1.3 V (MHz)
     - fshift_pct (%)
   * - tt
     - 1.2188
     - 1.2218
     - 1.2230
     - 0.345
   * - ss_cold
     - 1.0895
     - 1.0995
     - 1.1019
     - 1.126
   * - ss_hot
     - 1.0921
     - 1.0959
     - 1.0972
     - 0.466
   * - ff_cold
     - 1.3402
     - 1.3427
     - 1.3438
     - 0.270
   * - ff_hot
     - 1.1570
     - 1.1588
     - 1.1597
     - 0.234

The frequency rises with VDD at every corner. The largest shift, 1.126 % at ss_cold, comes mostly from the step
from 1.1 V to 1.2 V, where the mirror output has the least voltage across it. It is inside the row's 3 %. VB
itself hardly moves with VDD, as the "Bucket bias of the rings" guide shows.

The match bench gave a mean of 0.064 % and a 3-sigma range of -1.622 % to +1.750 % over the 40 samples at tt,
inside the row's 3 %.

The row judges only tt. Outside CI, ``signoff sim signoff/quantizer.toml match --corner ss_cold --samples 40``
at commit 6f7161b gave a 3-sigma range of -2.010 % to +2.173 % at ss_cold, with a sigma of 0.697 % and samples
from -1.226 % to +1.387 %, inside 3 %. The bucket bias study puts the three terms of the budget together at
0.596 % at ss_cold on the schematic rings ("Bucket bias of the rings", The budget), 15 % under this figure, which
is a little more than the sampling error of a sigma from 40 samples.

Each bench corner runs one ngspice process on one core. The README gives the time of the whole CI run.

What the benches leave out
--------------------------

signoff runs the benches on the extracted pair. No sampler is clocked, so they leave out the kick of the samplers, which lowered a ring's
frequency by 7.2 % in finding 5 of the "Design review table". They also leave out a failure. The rings fail
kcco_flatness at ff_hot once their samplers are clocked, since a clocked sampler loads its taps far more than
the capacitor taken with CLK idle, and that charge does not grow with the ring current. One run of the clocked,
extracted quantizer measures both, and it waits on the open list as ``unbuilt:bench:clocked_kcco``.

The decoder bench
-----------------

The decoder bench holds the 30 samplers, the phase detector ``xor_pd`` and the clock driver, and drives the ring
taps from ideal sources instead of from the rings. It can therefore set the phase of each ring at every sample,
step CCO_N through all 30 of its states at several phase differences in both lead orders, and check every TH
bit. It answers case 1 of the second review in the "Design review table". The schematic
``xschem/bench/decoder.sch`` is written by ``xschem/bench/decoder_schematic.tcl``, and ``measure/decoder.tcl``
judges each run.

What the bench drives
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Instance or source
     - Connection
   * - VDD
     - the corner's ``vdd`` on net VDD, which feeds the 30 samplers and ``clock_driver`` and nothing else
   * - VXOR
     - the same voltage on net VDDXOR, which feeds ``xor_pd`` alone
   * - VCLKIN
     - a pulse from 0 V to ``vdd`` on CLKIN, with edges of 100 ps, a period of 13 stage delays and a high
       time of 6.5 stage delays. Its first rising edge falls 6 ns before 14 stage delays.
   * - ``xclock``
     - ``clock_driver`` from CLKIN to CLK and CLKB, which every sampler shares
   * - VTAPP0 to VTAPP14, VTAPN0 to VTAPN14
     - PWL waveforms of the taps of CCO_P and CCO_N on TAPP0 to TAPP14 and TAPN0 to TAPN14
   * - ``xsampler_p0`` to ``xsampler_p14``
     - sampler k of CCO_P, with INP on TAPPk, INN on the next tap (TAPP0 after TAPP14) and Q on QPk
   * - ``xsampler_n0`` to ``xsampler_n14``
     - the same on the taps of CCO_N, with Q on QNk
   * - ``xxor``
     - ``xor_pd`` from QP0 to QP14 and QN0 to QN14 to TH0 to TH14

The generator reads the pin positions of ``sampler``, ``xor_pd`` and ``clock_driver`` from their symbols and
labels every pin. Run it again whenever a symbol moves a pin, and commit the schematic with it.

The tap waveforms
~~~~~~~~~~~~~~~~~

Each ring is modelled as 15 taps. The ring phase is counted in stage delays, so one period of the ring is 30.
Tap k switches at phase k and at phase k + 15. An even tap rises at k and falls at k + 15, and an odd tap falls
at k and rises at k + 15, so tap k+1 is tap k inverted one stage later. Each switch is a linear ramp between the
ring's low and high levels, centred on its switching time. A ramp lasts the 10-90 % edge time of the extracted
ring over 0.8, rising and falling apart.

The deck writes every PWL time as an expression of five parameters, so that one deck serves every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Meaning
   * - ``stage_delay``
     - the stage delay D of the extracted ring
   * - ``tap_rise``, ``tap_fall``
     - the full duration of a rising and of a falling ramp
   * - ``tap_low``, ``tap_high``
     - the lowest and highest tap voltage of the extracted ring

The figures come from the crossing study ("Tap crossings of the ring"). When ``make tap_crossings`` runs on the
extracted ring at all five corners, it writes them to ``design/tap_edges.tcl``, with the temperature and VDD of
each corner. The generator writes the tt figures as the deck's defaults, and the deck's control block picks
the corner's figures by ``$temp`` and VDD, sets them with ``alterparam`` and reloads the circuit with ``reset``
before the transient. A deck at a temperature and VDD that no corner of the file has prints a line and runs
nothing, and the check then fails for want of its files. After a new crossing study, run the generator again
and commit the schematic with ``design/tap_edges.tcl``.

The generator checks the waveforms of every corner before it writes the schematic. Every PWL time must follow
the one before, so that no two ramps of a tap overlap and the first ramp starts after time zero. A sampler reads
its inputs 2 ns to 11 ns after the edge of CLKIN (the sampler bench in "Sampler"), so at both ends of that
window after every clock edge, adjacent taps must differ by at least a tenth of the swing in the direction that
the expected bit gives. The closest pair differs by 10.1 % of the swing at ss_cold, where a fall lasts 12.7 ns,
and by 21.8 % to 36.6 % at the other corners.

The schedule
~~~~~~~~~~~~

The samples fall at 14 + 13 m stage delays for sample m, where both rings sit at whole phases, and each rising
edge of CLKIN comes 6 ns before its sample. At a whole phase one tap of each ring is half way through its ramp
and every adjacent pair differs by a wide margin, so every expected bit is plain. The lead puts the instants
at which the samplers read their inputs about the whole phase. Without it, a fast fall at ss_cold met its
neighbour 6.3 ns after the sample, before the slowest sampler had read, and 33 TH bits of the run read the next
state (``signoff sim signoff/quantizer.toml decoder --corner ss_cold`` at commit fadcf2d). CCO_N is at phase 13 m (mod 30) at sample m, so that
30 clocks visit all of its states.

CCO_P leads CCO_N by a phase difference d, and the bench steps d through 1, 7, 14, 15, -14, -7 and -1 stage
delays, five clocks each, 35 clocks in all. A positive d means that CCO_P leads. The first 30 samples visit all
30 states of CCO_N, and the phase difference changes every five of them, so that both lead orders and half a
period meet every tap. The count of ones in the expected TH is the size of d. Between the last sample of one
difference and the first of the next, CCO_P runs at twice its rate for as many stage delays as d must grow,
starting three stage delays after the sample. Its taps switch earlier there and keep their waveforms
continuous, and each step is at most 7 stages, which fits in one clock with three stage delays to spare on
either side.

The bench is short because each clock of 30 samplers costs about 4 s of ngspice time at tt on the schematic
netlists, 151 s for the 35 clocks, and the bench runs at five corners in CI. A stuck sampler output or a
miswired XOR input is wrong in about half of the states of its ring, so 35 clocks still find either.

Edges centred before two stage delays are taken as done when the run starts. CCO_N runs at one rate, so each of
its taps gives one period and repeats it with ``r=``. The taps of CCO_P give every edge. The transient runs to
468.5 stage delays.

What the check judges
~~~~~~~~~~~~~~~~~~~~~

The deck writes two files into its run folder. ``decoder_run.txt`` holds the supply, the stage delay, the
count of clocks and the charge that VDD delivered, as ``name = value`` lines. ``decoder_bits.txt`` holds TH0 to
TH14, QP0 to QP14 and QN0 to QN14 on a grid of one clock period from time zero, which ``linearize`` makes. Each
sample is read one stage delay before the next clock edge, so the bits have settled.

``measure/decoder.tcl`` recomputes the expected QP, QN and TH of every sample from the schedule in
``measure/decoder_schedule.tcl``, which the generator also uses. A bit is 1 above half the supply. It prints
the count of wrong TH bits at each phase difference and for each lead order, every sampler output that was
wrong, and the first wrong samples, and then its two figures.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Figure
     - Meaning
     - Row
   * - ``decoder_errors``
     - the count of wrong TH bits over the run, both lead orders
     - ``decoder_errors``, at most 0 at every corner
   * - ``slice_energy_fj``
     - the charge of VDD over the 34 clocks after the first, each from one stage delay before its edge, times
       VDD, over the clocks, over 30. This is the energy a clock of one sampler with its share of the clock
       driver while the rings run.
     - none. The row ``slice_energy`` judges the sampler bench's figure, which has full-swing inputs that swap
       at every clock (``doc/sampler.rst``).

The check fails, and prints no figure, on a missing file, a line that it can't read, a header with other
columns, a row that is off the clock grid by more than a hundredth of a stage delay, a sample with no row, and
a bit between 10 % and 90 % of the supply. ``tclsh tests/decoder.test`` tests the schedule, the waveform check
and the check itself on the cases in ``tests/cases/decoder/``, which ``tests/cases/decoder/write_cases.tcl``
writes.

The planted bugs
~~~~~~~~~~~~~~~~

Two patches in ``tests/faults/`` plant a bug in a copy of the bench. ``decoder_stuck_sampler.patch`` ties QN5,
the output of ``xsampler_n5``, to ground through a 0 V source. ``decoder_miswired_xor.patch`` wires the QP3
input of ``xor_pd`` to QP4. Two suites copy ``xschem/``, ``design/`` and ``measure/``, apply a patch,
netlist the bench with xschem, run the deck at tt on the schematic netlists and run the check. The unpatched
bench is the row ``decoder_errors``, which signoff runs on the extracted cells at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Suite
     - Copy
     - Passes when
   * - ``tests/decoder_stuck.test``
     - ``decoder_stuck_sampler.patch``
     - ``decoder_errors`` is above 0
   * - ``tests/decoder_miswired.test``
     - ``decoder_miswired_xor.patch``
     - ``decoder_errors`` is above 0

Each suite holds one run, of about two and a half minutes. The
patches follow the line numbers of the generated schematic, so make them again when the generator changes it.

Running the bench
~~~~~~~~~~~~~~~~~

Write the schematic, netlist it and run it at one corner on the schematic netlists.

.. code-block:: sh

   tclsh xschem/bench/decoder_schematic.tcl
   make build/bench/decoder.spice
   signoff sim signoff/quantizer.toml decoder --corner tt --schematic

To run the deck without signoff, add ``.param vdd=1.2`` and ``.temp 27`` after its first line and run it with
``ngspice -b`` in a folder of its own, then run ``tclsh measure/decoder.tcl FOLDER``.
