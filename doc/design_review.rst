Design review table
===================

This table carries the findings of the design review of the quantizer plan into the project. Each row names the
failing case, the change that answers it, and the file, run or open row that covers it. An open row is a line of
``signoff/pending``, and it stays there until nothing fails under it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Answer in the design
     - Covered by
   * - 1
     - Gain flatness. Rings of narrow or long devices at 0.6 V to 0.8 V on the ring supply changed their gain by
       3.4 % to 3.8 % between 1.05 uA and 1.35 uA at ff_hot, because such a ring runs in moderate inversion.
     - The sizing script swept ten MIM rings towards weak inversion and reached only 2.87 % at ff_hot. The ring
       load then changed to a charge bucket, which takes a fixed packet of charge whatever the swing, and the
       script now sweeps the bucket size and its bias VB for flatness at tt, ff_hot and ss_hot.
     - ``spec:kcco_flatness`` at all five corners on the extracted ``cco_pair`` (``signoff/quantizer.toml``,
       bench ``kcco``), and the sweep in ``doc/sizing.rst``.
   * - 2
     - Mirror headroom. A ring at 0.6 V at ff_hot rose to about 0.95 V at ss_cold and left the mirror 0.17 V at
       VDD 1.1 V, so KCCO fell below its floor and the frequency moved with the supply.
     - The weak-inversion ring sits lower. The sizing script refuses a ring that leaves less than 0.3 V across a
       mirror output at ss_cold and 1.1 V.
     - The headroom check of ``sizing/size_ring.tcl`` and its test in ``tests/sizing.test``, and the check
       of ``sizing/size_mirror.tcl`` with the mirror feeding the ring (``doc/mirror.rst``).
       ``spec:vdd_shift`` (bench ``supply``) and ``spec:kcco_min`` (bench ``kcco``) on the extracted
       ``cco_pair``, which holds the real mirror.
   * - 3
     - Latch polarity. A PMOS-input StrongARM resets its outputs low, and a NAND latch behind it reads zero for
       half of every clock period.
     - The latch outputs of the sampler reset low, and a NOR latch holds Q through the reset phase.
     - ``xschem/sampler.sch`` and the sampler bench (``measure/sampler.tcl``), which counts a decision as wrong
       unless Q still holds it at the end of the clock period, in ``spec:sampler_wrong`` at every corner.
       ``doc/sampler.rst`` describes both. ``spec:thermo_levels`` waits for the quantizer.
   * - 4
     - Power. A sampler slice took 48 fJ to 86 fJ a clock, and a mock quantizer came to 10.2 uW to 12.7 uW at
       ff_hot.
     - A sampler budget of 45 fJ a clock, one shared complementary clock, minimum reset and tail devices.
     - The slice energy at ff_hot in the decoder bench against 45 fJ, ``spec:slice_energy``, which stays open in
       ``signoff/pending`` with its best figure, and the four circuits of ``tclsh sizing/sampler_energy.tcl`` with
       the hand calculation in ``doc/sampler.rst``. The drawn cells already fail ``quantizer:spec:power_max*``,
       since the 30 slices take more than 10 uW at the slice energy of the sampler bench, as its reason in
       ``signoff/pending`` works out.
   * - 5
     - Kickback. Fifteen clocked samplers moved the ring frequency by 7.2 % and made its period wobble, which
       spoils short frequency windows.
     - The kcco and supply benches hold ``cco_pair`` with CLK idle and measure over at least 20 periods. Each
       tap carries a capacitor that stands for the input load of its two samplers, taken from the gate charge
       of a small complementary pair until the sampler exists.
     - Benches ``kcco`` and ``supply``, and the sampler load in ``doc/benches.rst``. The extracted sampler
       load waits in ``unbuilt:cell:sampler`` and the clocked run in ``unbuilt:bench:clocked_kcco``.
   * - 6
     - End gains. One-sided differences at the end steps read the gain half a step inside the range, and a
       failing ring passed.
     - Seven steps from 0.975 uA to 1.425 uA, central differences, reltol of 1e-4.
     - ``measure/kcco.tcl`` and its tests in ``tests/kcco.test``, which also check the order of the two rings
       and the sign of the offset.
   * - 7
     - Dither. With a free-running clock an ideal quantizer's count dithers by one, so monotonicity can't be
       judged.
     - The code bench clocks the quantizer from tap 0 of CCO_N.
     - Not built yet: ``quantizer:spec:thermo_monotonic*``.
   * - 8
     - Sampler input range. A PMOS-input StrongARM never decided at ss_cold near the top of the ring swing.
     - The input stage is chosen by a bench at both crossing voltages. The tap crossings of the extracted ring
       are measured, and they fall outside the plan's input range of about 0.2 V to 0.65 V.
     - The sampler bench clocks the extracted slice with 1 mV between its inputs at the rising and at the falling
       crossing voltage of every corner, ``spec:sampler_decision_time`` (at most 80 ns) and
       ``spec:sampler_wrong``, and drives it with the extracted ring's taps around both crossings,
       ``spec:sampler_crossings``. ``doc/tap_crossings.rst`` gives the crossings and ``doc/sampler.rst`` the
       bench.
   * - 9
     - CI time. Benches on the extracted quantizer would take about 140 CPU minutes.
     - Only the code and power benches hold the quantizer. ``.ci/run`` prints the time of each stage.
     - The CI log, and the figure quoted in ``README.md``: 2715 s on two cores at commit 4c8412f, with the kcco,
       supply and match benches on ``cco_pair``, the sampler bench on one slice, the decoder bench on 30 slices
       and two planted faults.
   * - 10
     - Area. The plan's sum exceeded the stretch row, and it charged the stacked MIM loads to the rings.
     - The MIM loads are stacked over the devices.
     - Stretch row ``area``, once the quantizer exists (``unbuilt:cell:quantizer``).
   * - 11
     - Model range. The layout procs accepted a pfet L with no model.
     - The procs refuse an L outside 0.35 um to 20 um.
     - ``tests/magic/lib.test``.

Cases of the second review
--------------------------

The second review read the plan and the specification and simulated nothing. Each case below held for the plan
as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Answer in the design
     - Covered by
   * - 1
     - The code bench clocks the quantizer from tap 0 of CCO_N, so the N code never changes within a run. A stuck
       N sampler or a miswired MSB position other than the one that the bench visits passes every code row.
     - A bench of the samplers, XOR gates and MSB logic with driven tap waveforms steps CCO_N through all 30 of
       its states at several phase differences in both lead orders, and checks every TH bit and MSB.
     - Bench ``decoder`` and its row ``decoder_errors`` (``signoff/quantizer.toml``), which check every TH bit
       ("Ring pair benches", The decoder bench). The MSB check waits in ``unbuilt:bench:decoder_msb``.
   * - 2
     - The kcco and supply benches run with CLK idle, and the clocked run has no limit. A change in the kick of
       0.22 % of the frequency between two current steps moves a local gain by 2 %.
     - The clocked, extracted quantizer is run over the seven currents and the supply range at the worst
       corners and held to the same limits.
     - Not built yet: ``unbuilt:bench:clocked_kcco``.
   * - 3
     - Adjacent taps cross at two voltages, high when tap k rises and low when it falls, and an input stage that
       is chosen at one crossing can be far below threshold at the other.
     - The sampler input stage is benched with ring waveforms at both tap crossings at every corner, and the
       difference in effective sampling instant must stay well below one stage delay. On the extracted bucket
       ring the taps cross at 0.675 V and 9 mV at ss_cold (``make tap_crossings`` at commit 8081fd8), and no
       single pair type is over its threshold at both.
     - The sampler bench drives the extracted slice through the clock driver with the extracted ring's taps
       around one rising and one falling crossing at every corner, and ``spec:sampler_instant`` holds the
       difference of the two sampling instants to a quarter of the shortest stage delay. ``doc/tap_crossings.rst``
       gives the crossings and ``doc/sampler.rst`` the bench.

Findings of the review of the charge-bucket load
------------------------------------------------

This review followed the change of the ring load from a MIM to a charge bucket, an lvt NMOS on each node with its
gate on a bias VB that a diode makes, one VB for each ring. It worked its cases with short ngspice runs of a
reduced ring without extraction. Its findings carry on the numbers of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Answer in the design
     - Covered by
   * - 12
     - Planted fault. The bucket holds 44 fC of a node's 67 fC at ss_cold, so a MIM eight times wider moves KCCO
       only from 946 GHz/A to 886 GHz/A. The fault ``stage_load_widened`` as written can't fail ``kcco_min``.
     - The patch widens the whole load of one stage, bucket and MIM together, by a factor that the charge law
       gives from the loads in ``design/sizes.tcl`` and the KCCO at ss_cold.
     - The fault ``stage_load_widened`` in ``signoff/quantizer.toml``, written by
       ``tests/faults/stage_load_widened.tcl``. At commit 6f7161b signoff reported it caught by
       ``spec:kcco_min``, with 425.1 GHz/A at ss_hot and 425.4 GHz/A at ss_cold.
   * - 13
     - Mismatch. The mirror spreads 0.64 % at tt and 0.82 % at ss_cold, and the two VB diodes add 0.67 % of
       frequency. With the ring devices the 3-sigma figure reaches 2.8 % at tt and 3.3 % at ss_cold, and about
       one run of 40 samples at tt in four reads over 3 %.
     - Each corner has a budget of 0.55 % for the mirror, 0.4 % for VB and 0.3 % for the ring devices. The mirror
       gets larger units or a lower gm/Id, and the VB diodes four times the area in series units, fed by at least
       three units inside the common-centroid array.
     - ``spec:ring_mismatch`` at tt in CI (bench ``match``), the budget of every corner in
       ``doc/bucket_bias.rst`` (``make bucket_bias``), and the run of 40 samples at ss_cold outside CI in
       ``doc/benches.rst``, section Results on the extracted pair. The mirror and VB terms meet their budgets at
       every corner. The ring devices miss theirs at ff_hot, 0.555 % against 0.3 %, which stands open as
       ``budget:ring_devices``.
   * - 14
     - Power. A sampler that decides at both tap crossings needs a complementary input. Its clocked gates alone
       come to about 22 fF, 37 fJ a clock at 1.3 V, and thirty minimum slices already draw 10.6 uW at ff_hot.
     - The sampler budget is set from a simulated complementary slice at ff_hot before layout, with stacked short
       reset devices or a lower latch rail where the budget needs them.
     - ``tclsh sizing/sampler_energy.tcl`` runs the complementary slice and three other circuits at ff_hot, and
       the decoder bench gives the slice energy with its share of the clock driver in ``spec:slice_energy``, open
       in ``signoff/pending``. ``doc/sampler.rst`` gives the figures and the hand calculation.
   * - 15
     - Sizing law. The small-signal capacitance of the bucket falls from 142 fF near ground to 9 fF at the top of
       the swing. Counted as a capacitor it asks for a negative MIM. Left out, it makes the script size a 70 fF to
       90 fF MIM, and the ring runs at 0.71 MHz, 1.8 times too slow, which a factor-of-2 test lets through.
     - The law is f = I / (N (CL Vsw + Qb)), with the bucket charge Qb from a charge sweep of the drawn bucket at
       VB, and the prediction test holds the law to 10 %.
     - ``sizing-7.2`` in ``tests/sizing.test`` holds the law with the bucket's packet to 10 % of a simulation of
       the bucket ring, and ``sizing-7.3`` shows that the bucket counted as a capacitor near ground or at the
       top of the swing fails that test. ``doc/sizing.rst`` gives the figures.
   * - 16
     - Area. The thirty buckets take about 740 um², the two diodes about 45 um² and their feeds at least 70 um²,
       which brings the sum to 5250 um² before the bounding box, and 800 um² more with matched feeds.
     - The area estimate counts the buckets, the diodes and their feeds. The buckets sit under metal 3, and area
       stays a stretch row.
     - Stretch row ``area`` in ``signoff/quantizer.limits.toml``, which signoff prints and does not judge, so no
       open row stands for it. Its layout waits in ``unbuilt:cell:quantizer``.
