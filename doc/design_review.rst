Design review
=============

Before any design work, concrete cases were worked through the plan by reading and arithmetic, by readers who had no part in it, from the statement of work, the plan, the locked limits and the sign-off manual. A fault was kept only where it could be shown with a failing case. The plan was then fixed, and the architecture note carries each fix below.

First review
------------

Only the primitive library is built so far, so most covering tests come with a later part. Those are named by their row in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 31 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A full-scale step kicks every P tap with charge of one sign, which decays with the slowest mode of the string (26 ns for 1 kohm segments and 0.25 pF per tap), so 7 to 25 mV is left at the next edge against 6.25 mV.
     - high
     - The ladder is sized by its slowest mode. Segments of about 100 ohm give 2.6 ns and under 1 mV at the edge for an 8 fC kick, and both strings draw 0.10 mW. The quiet value of the kickback bench is the same deck with the input at 0 and the clock stopped.
     - A ladder-only deck with equal kicks, whose decay must match the hand value of tau1 within a factor of 2, comes with the ladder (``brief:cell:ladder_sky130`` and ``brief:cell:ladder_ihp``, pending). The row is ``flash_sky130:spec:kickback`` and ``flash_ihp:spec:kickback`` (pending), with the figure of the second review, case 3.
   * - 2
     - On sky130A at ss and 1.5 V the path for code 0 to 1 runs through the latch, an SR NAND, maj3 and 17 xor2_1 in series at 0.41 to 0.49 ns each, which comes to 9.6 to 12 ns against the 10 ns period.
     - high
     - Each Gray bit is a balanced XOR tree (depth 4 for g0), and bubble correction is built from NAND gates. The path from clk to the D pin of the last register is budgeted at 6 ns at ss, both hot and cold. The second review, case 5, ends this path at the Gray registers.
     - The encoder timing bench at ss_hot in CI and at ss and -40 C as a crossing (``brief:bench:encoder_timing``, ``brief:run:crossings_sky130`` and ``brief:run:crossings_ihp``, pending).
   * - 3
     - The first count of 280 CPU minutes already took 140 minutes on 2 cores against a 120-minute cut, and with the fault re-runs (30 flash3 samples, the flash5 ramp at three corners, 30 comparator samples) it came to 500 CPU minutes or more, 65 minutes on 8 cores.
     - high
     - Benches are leaner (servo transitions, shorter window runs), and faults are planted where their row is cheapest (flash3 and the comparator). The budget with the fault re-runs is about 365 CPU minutes, which fits 60 minutes on 8 cores. A full post-layout sign-off of both kits on 2 cores stays out of reach, and no check is dropped to fit it.
     - The CI budget note, with the measured CPU minutes, longest run and wall time of each bench (``brief:study:ci_budget``, pending until the measured costs are in it).
   * - 4
     - At an offset sigma of 3.5 mV each code fails with p = 0.0116, so flash5 yields 71% while flash3 yields 93% and passes 27 of 30 samples 86% of the time (31% at 4.0 mV).
     - high
     - dnl_yield on flash3 requires a mean of at least 0.98, above 0.9^(6/30) = 0.979, which with 30 samples means all 30. The mc200 row leaves the pending list only when the flash5 yield is at least 90%.
     - A pytest case on synthetic offsets (3.5 mV, 31 and 7 comparators, many seeds) that shows both yields comes with the window bench. The rows are ``flash_sky130:spec:dnl_yield``, ``flash_ihp:spec:dnl_yield``, ``brief:fault:half_width_input_dnl_sky130``, ``brief:fault:half_width_input_dnl_ihp``, ``brief:run:mc200_sky130`` and ``brief:run:mc200_ihp`` (pending).
   * - 5
     - Two pairs at 1.7 mV each take 2.40 mV of the 2.5 mV, and a latch of 7 to 15 mV over a preamp gain near 4 on ihp-sg13g2 adds 1.6 to 3.6 mV, for 2.9 to 4.3 mV in total.
     - medium
     - The 2.5 mV is split per kit. Each pair gets 1.5 mV on sky130A and 1.4 mV on ihp-sg13g2, loads and tail get 0.8 mV, and the latch over G gets 1.0 mV (G about 8) and 1.1 mV (G about 4). The sizing script prints each share beside the Monte Carlo total of the whole comparator.
     - The offset bench with 30 samples of the whole comparator and the latch share printed beside it (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:offset_sigma``, ``flash_sky130:spec:offset_spread``, ``flash_ihp:spec:offset_sigma`` and ``flash_ihp:spec:offset_spread``, pending).
   * - 6
     - On ihp-sg13g2 with vcm at 0.80 V, pair A of comparator 31 sits at 0.99 V on a 1.08 V supply, so its load may drop only about 0.25 V, which rules out a diode PMOS (0.37 V or more) and leaves a resistive load a gain of 3.7 at tt and under 2 at 125 C.
     - medium
     - Diode loads are not used. vcm on ihp-sg13g2 moves to about 0.72 V until the DC sweeps fix it, and the offset bench uses the references of comparator 31.
     - DC sweeps of comparator 31 at ss and -40 C and at ff and 125 C in the sizing script (``brief:cell:comparator_ihp`` and ``brief:cell:comparator_sky130``, pending), then the offset rows at comparator 31 as in finding 5.
   * - 7
     - At 8 conversions per LSB a code of 12 counts reads 0.5 LSB, so a true DNL anywhere from 0.375 to 0.625 LSB passes or fails on the phase of the ramp (at 3.0 mV offset the flash5 yield is 91% true and 87.5% as read).
     - medium
     - Transition levels come from a code-boundary servo to 1/64 LSB. The slow-ramp histogram bench (32 conversions per LSB) is kept for the datasheet and as the second simulation of the servo at tt. The second review, case 1, widens the servo window.
     - A synthetic case in tests/cases with transitions planted at known sub-LSB positions comes with the servo. The servo is compared with the histogram on flash5 at tt (``brief:bench:histogram``, pending), and the rows are ``flash_sky130:spec:dnl``, ``flash_sky130:spec:inl``, ``flash_ihp:spec:dnl`` and ``flash_ihp:spec:inl`` (pending).
   * - 8
     - At 1.5 V the sky130_fd_sc_hd tables are slower at -40 C than at 100 C (the ripple chain took 5.8 to 10.5 ns cold at 1.6 V), and no gated corner is ss and cold.
     - high at the crossing
     - The 6 ns budget holds at ss both at 125 C and at -40 C, and the encoder timing bench runs at ss and -40 C among the crossings.
     - As finding 2.
   * - 9
     - 200 flash5 runs of 2.7 us cost about 1,700 CPU minutes on sky130A and 5,000 on ihp-sg13g2, against 2,400 CPU minutes in a 300-minute session on 8 cores.
     - medium
     - mc200 uses the servo bench (about 1.9 us a run), resumes by seed range and runs in batches across sessions, with the seeds and results of each batch committed. The longer servo of the second review, case 1, raises this cost, and it is counted again from measured runs.
     - The mc200 report, which names its seed ranges and runs and compares its yield with the yield predicted from the comparator offset sigma (``brief:run:mc200_sky130`` and ``brief:run:mc200_ihp``, pending).

Second review
-------------

The fixed plan was read a second time in the same way. The six cases below lie in parts that are not built yet, so each was shown with the shortest run that serves: case 1 on a bisection model, case 4 with one tail device at five corners, and the others by arithmetic. Their rules are stated in Open rules, one section per part, and the parts will be built to them.

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 28 11 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
     - Covered by
   * - 1
     - The servo searches only +-0.5 LSB about the nominal threshold, so with six steps a transition planted 0.8 LSB high reads +0.4922 LSB (+12.30 mV), one planted 2.3 LSB high reads the same, and the INL row passes both.
     - high
     - The servo searches +-2 LSB in eight steps to 1/64 LSB, and a figure fails when the ends of its window do not bracket the transition. The same planted transition then reads +0.8047 LSB (error +0.0047 LSB) and fails the INL row, and the one at 2.3 LSB is reported as not bracketed. These figures were printed by the bisection model servo_window.py in doc/scripts, which takes the INL of a single transition as its offset. The servo needs about 330 cycles on flash5 instead of 190.
     - not built yet (Open rules, Transition servo)
     - ``flash_sky130:spec:dnl``, ``flash_sky130:spec:inl``, ``flash_sky130:spec:inl_mismatch``, ``flash_sky130:spec:dnl_yield``, the same four rows of ``flash_ihp``, ``brief:run:mc200_sky130`` and ``brief:run:mc200_ihp`` (pending)
   * - 2
     - About 12 uA per preamp (0.55 mW over 31 preamps at 1.5 V on sky130A) gives loads of about 108 kohm and 4.3 ns with 40 fF, and at 47.66 MHz comparators 1 and 31 must resolve a sample near the peak 10 ns (2.3 time constants) after an overdrive of about 0.75 V the other way.
     - high
     - The preamp time constant and its overdrive recovery are budgeted, and one comparator is sized with the 47.66 MHz sine at the end thresholds before the array is laid out.
     - not built yet (Open rules, Comparator preamp)
     - ``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:enob_nyquist``, ``flash_ihp:spec:enob_nyquist``, ``flash_sky130:spec:power`` and ``flash_ihp:spec:power`` (pending)
   * - 3
     - A full-scale step kicks rp_k and rn_k in opposite directions, so taps that each move 4 mV (0.16 LSB, within the limit on each string) move the threshold rp_k - rn_k by 8 mV (0.32 LSB).
     - high
     - settle_lsb is the largest change of rp_k - rn_k from its quiet value at a sampling edge, over all k, divided by 25 mV.
     - not built yet (Open rules, Ladder kickback measurement)
     - ``flash_sky130:spec:kickback`` and ``flash_ihp:spec:kickback`` (pending)
   * - 4
     - The preamp tails have no bias source, pin or bus, and a fixed gate voltage moves their current several times over corners (nfet_01v8 needs 0.58 V at tt and 27 C but 0.66 V at ss and -40 C for the same 0.1 uA per square, and sg13_lv_nmos 0.23 V and 0.34 V). Held at the gate voltage that gives 0.4 uA at tt and 27 C (0.583 V and 0.238 V), a 2/0.5 tail with 0.3 V on its drain carries 0.052 uA at ss and -40 C and 1.94 uA at ff and 125 C on sky130A, a ratio of 37, and 0.0059 uA and 4.59 uA on ihp-sg13g2, a ratio of 780, as printed by benches/review/run_tail_bias.sh.
     - high
     - One on-chip bias generator or an ibias pin, with its pins, buses, place in the floorplan and power budget, and the same bias circuit in the comparator benches.
     - not built yet (Open rules, Bias)
     - ``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:power``, ``flash_ihp:spec:power``, ``brief:run:crossings_sky130`` and ``brief:run:crossings_ihp`` (pending)
   * - 5
     - With Gray-to-binary ahead of the registers, a late comparator 16 at an input on vt_16 changes g4 while b3 to b0 still hold code 15 (01111), so the register can take b4 = 1 with 1111 and read code 31.
     - high
     - The five Gray bits are registered, then converted, and d[4:0] is registered on the next edge. The latency of 2 cycles goes into the pin table, the servo and the benches.
     - not built yet (Open rules, Encoder)
     - ``brief:cell:encoder_sky130``, ``brief:cell:encoder_ihp`` and ``brief:bench:encoder_timing`` (pending)
   * - 6
     - No gated corner or crossing is sf or fs. At comparator 31 on sky130A with PMOS triode loads and pair A at 1.29 V, a slow PMOS drops more across its load (0.42 V of overdrive cold against 0.56 V at tt) while a fast NMOS pair needs more drain voltage to stay saturated. fs combines both, where ss and ff each relieve one, so a preamp that passes ss and ff can lose its gain, and with it the offset budget, at fs.
     - medium
     - sf and fs at -40 C and at 125 C, at reduced supply, join the crossings for the comparator at the references of comparators 31 and 16, for flash3 and for the encoder.
     - not built yet (Open rules, Crossings)
     - ``brief:run:crossings_sky130`` and ``brief:run:crossings_ihp`` (pending)
