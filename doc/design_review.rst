Design review
=============

The plan of the converter was read six times by working concrete cases through it, and a fault was kept only where it could be shown with a failing case. The first two reviews worked from the statement of work, the plan, the locked limits and the sign-off manual. The third review and the fourth to sixth readings each took the plan as fixed after the one before, and checked it by reading, arithmetic and short model runs (numpy models of the preamp, the averaging chain and the two ladder strings, and short ngspice runs on the kit models). Those runs are not held in this repository, and their figures are quoted from the design review of the architecture and the architecture note. The plan was fixed after each reading, and the architecture note carries every fix below. Where a later reading changed a fix, the fix column of the earlier case says so and keeps the figures shown at the time.

First review
------------

Only the primitive library is built in full so far, so most covering tests come with a later part. Those are named by their row in the pending list.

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
     - Each Gray bit is a balanced XOR tree (depth 4 for g0), and bubble correction is built from NAND gates. The path from clk to the D pin of the last register is budgeted at 6 ns at ss, both hot and cold. The second review, case 5, ends this path at the Gray registers, and 3.3 adds the 15/16 alternation to the bench.
     - The encoder timing bench at ss_hot in CI and at ss and -40 C as a crossing (``brief:bench:encoder_timing``, ``brief:run:crossings_sky130`` and ``brief:run:crossings_ihp``, pending).
   * - 3
     - The first count of 280 CPU minutes already took 140 minutes on 2 cores against a 120-minute cut, and with the fault re-runs (30 flash3 samples, the flash5 ramp at three corners, 30 comparator samples) it came to 500 CPU minutes or more, 65 minutes on 8 cores.
     - high
     - Benches are leaner (servo transitions, shorter window runs), and faults are planted where their row is cheapest (flash3 and the comparator). The budget with the fault re-runs is about 365 CPU minutes, which fits 60 minutes on 8 cores. A full post-layout sign-off of both kits on 2 cores stays out of reach, and no check is dropped to fit it. Recounted in 3.2 and 4.3 to about 380 CPU minutes (about 48 minutes on 8 cores) with the shorter servo and the model load time.
     - The CI budget note, with the measured CPU minutes, longest run and wall time of each bench. Its pending row (``brief:study:ci_budget``) left the list when the note first held measured costs, and every issue that adds benches measures a whole CI again.
   * - 4
     - At an offset sigma of 3.5 mV each code fails with p = 0.0116, so flash5 yields 71% while flash3 yields 93% and passes 27 of 30 samples 86% of the time (31% at 4.0 mV).
     - high
     - dnl_yield on flash3 requires a mean of at least 0.98, above 0.9^(6/30) = 0.979, which with 30 samples means all 30. The mc200 row leaves the pending list only when the flash5 yield is at least 90%.
     - A pytest case on synthetic offsets (3.5 mV, 31 and 7 comparators, many seeds) that shows both yields comes with the window bench. The rows are ``flash_sky130:spec:dnl_yield``, ``flash_ihp:spec:dnl_yield``, ``brief:fault:half_width_input_dnl_sky130``, ``brief:fault:half_width_input_dnl_ihp``, ``brief:run:mc200_sky130`` and ``brief:run:mc200_ihp`` (pending).
   * - 5
     - Two pairs at 1.7 mV each take 2.40 mV of the 2.5 mV, and a latch of 7 to 15 mV over a preamp gain near 4 on ihp-sg13g2 adds 1.6 to 3.6 mV, for 2.9 to 4.3 mV in total.
     - medium
     - The 2.5 mV is split per kit. Each pair gets 1.5 mV on sky130A and 1.4 mV on ihp-sg13g2, loads and tail get 0.8 mV, and the latch over G gets 1.0 mV (G about 8) and 1.1 mV (G about 4). The sizing script prints each share beside the Monte Carlo total of the whole comparator. Refined in 4.1: G is stated per corner for the chosen preamp form, and the input area of the latch follows from it.
     - The offset bench with 30 samples of the whole comparator and the latch share printed beside it (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:offset_sigma``, ``flash_sky130:spec:offset_spread``, ``flash_ihp:spec:offset_sigma`` and ``flash_ihp:spec:offset_spread``, pending).
   * - 6
     - On ihp-sg13g2 with vcm at 0.80 V, pair A of comparator 31 sits at 0.99 V on a 1.08 V supply, so its load may drop only about 0.25 V, which rules out a diode PMOS (0.37 V or more) and leaves a resistive load a gain of 3.7 at tt and under 2 at 125 C.
     - medium
     - Diode loads are not used. vcm on ihp-sg13g2 moves to about 0.72 V until the DC sweeps fix it, and the offset bench uses the references of comparator 31.
     - DC sweeps of comparator 31 at ss and -40 C and at ff and 125 C in the sizing script (``brief:cell:comparator_ihp`` and ``brief:cell:comparator_sky130``, pending), then the offset rows at comparator 31 as in finding 5.
   * - 7
     - At 8 conversions per LSB a code of 12 counts reads 0.5 LSB, so a true DNL anywhere from 0.375 to 0.625 LSB passes or fails on the phase of the ramp (at 3.0 mV offset the flash5 yield is 91% true and 87.5% as read).
     - medium
     - Transition levels come from a code-boundary servo to 1/64 LSB. The slow-ramp histogram bench (32 conversions per LSB) is kept for the datasheet and as the second simulation of the servo at tt. The second review, case 1, widens the servo window, and 3.2 refines it to seven steps to 1/32 LSB.
     - A synthetic case in tests/cases with transitions planted at known sub-LSB positions comes with the servo. The servo is compared with the histogram on flash5 at tt (``brief:bench:histogram``, pending), and the rows are ``flash_sky130:spec:dnl``, ``flash_sky130:spec:inl``, ``flash_ihp:spec:dnl`` and ``flash_ihp:spec:inl`` (pending).
   * - 8
     - At 1.5 V the sky130_fd_sc_hd tables are slower at -40 C than at 100 C (the ripple chain took 5.8 to 10.5 ns cold at 1.6 V), and no gated corner is ss and cold.
     - high at the crossing
     - The 6 ns budget holds at ss both at 125 C and at -40 C, and the encoder timing bench runs at ss and -40 C among the crossings.
     - As finding 2.
   * - 9
     - 200 flash5 runs of 2.7 us cost about 1,700 CPU minutes on sky130A and 5,000 on ihp-sg13g2, against 2,400 CPU minutes in a 300-minute session on 8 cores.
     - medium
     - mc200 uses the servo bench (about 1.9 us a run), resumes by seed range and runs in batches across sessions, with the seeds and results of each batch committed. The longer servo of the second review, case 1, raises this cost, and it is counted again from measured runs. With the servo of 3.2 (about 2.3 us a run) the architecture note counts about 7 minutes a sample on sky130A and 11 on ihp-sg13g2, so about 1,400 and 2,200 CPU minutes.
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
     - The servo searches +-2 LSB in eight steps to 1/64 LSB, and a figure fails when the ends of its window do not bracket the transition. The same planted transition then reads +0.8047 LSB (error +0.0047 LSB) and fails the INL row, and the one at 2.3 LSB is reported as not bracketed. These figures were printed by the bisection model servo_window.py in doc/scripts, which takes the INL of a single transition as its offset. The servo needs about 330 cycles on flash5 instead of 190. Refined in 3.2: seven bisection steps to 1/32 LSB over the same +-2 LSB window, and an end of the window converted only when the bisection ends against it, so flash5 needs about 231 cycles and flash3 about 63.
     - not built yet (Open rules, Transition servo)
     - ``flash_sky130:spec:dnl``, ``flash_sky130:spec:inl``, ``flash_sky130:spec:inl_mismatch``, ``flash_sky130:spec:dnl_yield``, the same four rows of ``flash_ihp``, ``brief:run:mc200_sky130`` and ``brief:run:mc200_ihp`` (pending)
   * - 2
     - About 12 uA per preamp (0.55 mW over 31 preamps at 1.5 V on sky130A) gives loads of about 108 kohm and 4.3 ns with 40 fF, and at 47.66 MHz comparators 1 and 31 must resolve a sample near the peak 10 ns (2.3 time constants) after an overdrive of about 0.75 V the other way.
     - high
     - The preamp time constant and its overdrive recovery are budgeted, and one comparator is sized with the 47.66 MHz sine at the end thresholds before the array is laid out. Refined in 3.1 and 6.4: static stages must hold tau_eq, the speed of the whole chain at 47.66 MHz, at most 1.7 ns at every corner, and recovery is tested by steps apart from the bandwidth.
     - not built yet (Open rules, Preamp form and Overdrive recovery)
     - ``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:enob_nyquist``, ``flash_ihp:spec:enob_nyquist``, ``flash_sky130:spec:power`` and ``flash_ihp:spec:power`` (pending)
   * - 3
     - A full-scale step kicks rp_k and rn_k in opposite directions, so taps that each move 4 mV (0.16 LSB, within the limit on each string) move the threshold rp_k - rn_k by 8 mV (0.32 LSB).
     - high
     - settle_lsb is the largest change of rp_k - rn_k from its quiet value at a sampling edge, over all k, divided by 25 mV.
     - not built yet (Open rules, Kickback)
     - ``flash_sky130:spec:kickback`` and ``flash_ihp:spec:kickback`` (pending)
   * - 4
     - The preamp tails have no bias source, pin or bus, and a fixed gate voltage moves their current several times over corners (nfet_01v8 needs 0.58 V at tt and 27 C but 0.66 V at ss and -40 C for the same 0.1 uA per square, and sg13_lv_nmos 0.23 V and 0.34 V). Held at the gate voltage that gives 0.4 uA at tt and 27 C (0.583 V and 0.238 V), a 2/0.5 tail with 0.3 V on its drain carries 0.052 uA at ss and -40 C and 1.94 uA at ff and 125 C on sky130A, a ratio of 37, and 0.0059 uA and 4.59 uA on ihp-sg13g2, a ratio of 780, as printed by benches/review/run_tail_bias.sh.
     - high
     - One on-chip bias generator or an ibias pin, with its pins, buses, place in the floorplan and power budget, and the same bias circuit in the comparator benches. The architecture note has since fixed an ibias pin into the mirror primitive, with no generator. Refined in 3.4: the tail spread must be at most 1.2 and the saturation margins of pair A and of the tail of comparator 31 at least 50 mV.
     - not built yet (Open rules, Bias). The mirror primitive is built.
     - ``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:power``, ``flash_ihp:spec:power``, ``brief:run:crossings_sky130`` and ``brief:run:crossings_ihp`` (pending)
   * - 5
     - With Gray-to-binary ahead of the registers, a late comparator 16 at an input on vt_16 changes g4 while b3 to b0 still hold code 15 (01111), so the register can take b4 = 1 with 1111 and read code 31.
     - high
     - The five Gray bits are registered, then converted, and d[4:0] is registered on the next edge. The latency of 2 cycles goes into the pin table, the servo and the benches. The bench that times the conversion is refined in 3.3.
     - not built yet (Open rules, Encoder)
     - ``brief:cell:encoder_sky130``, ``brief:cell:encoder_ihp`` and ``brief:bench:encoder_timing`` (pending)
   * - 6
     - No gated corner or crossing is sf or fs. At comparator 31 on sky130A with PMOS triode loads and pair A at 1.29 V, a slow PMOS drops more across its load (0.42 V of overdrive cold against 0.56 V at tt) while a fast NMOS pair needs more drain voltage to stay saturated. fs combines both, where ss and ff each relieve one, so a preamp that passes ss and ff can lose its gain, and with it the offset budget, at fs.
     - medium
     - sf and fs at -40 C and at 125 C, at reduced supply, join the crossings for the comparator at the references of comparators 31 and 16, for flash3 and for the encoder.
     - not built yet (Open rules, Crossings)
     - ``brief:run:crossings_sky130`` and ``brief:run:crossings_ihp`` (pending)

Third review
------------

The plan as fixed after the second review was checked by arithmetic and a behavioural numpy model of a first-order preamp ahead of an ideal latch. The design review of the architecture states no severity for this review or for the readings after it, so these cases are not graded.

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 28 11 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
     - Covered by
   * - 3.1
     - With tau_p = 2.5 ns the preamp passes a 47.66 MHz sine at 0.80 of its amplitude and 37 degrees late. Sampled at the edge, comparator 31 sees the 400 mV peak as about 256 mV against vt_31 = 375 mV, so the sine recovery test of the second review counts 26 errors at 2.5 ns and still 2 at 0.2 ns. With 2.5 mV offsets the Nyquist ENOB falls to 4.45 (4.39 at the 5th percentile), below 4.5.
     - not graded
     - tau_p is sized by the Nyquist ENOB and must be at most 1.7 ns at ss_hot (amplitude 0.89, ENOB 4.72 and 4.64 at the 5th percentile in a 300-draw model). A clocked integrating preamp is named as the alternative. Recovery is tested apart from the bandwidth, by steps from the opposite full-scale extreme to 0.25 LSB beyond the comparator's own threshold, in place of the sine test. The preamp power of this fix (0.71 mW on sky130A) was raised in 6.2. Refined in 6.4: static stages are held to tau_eq, one figure for the whole chain, at most 1.7 ns at every corner, and a clocked stage adds delay_ps (4.2).
     - not built yet (Open rules, Preamp form and Overdrive recovery)
     - offset.tau_eq_ns and recovery.recovery_errors at every corner, own rows configured once the form is chosen, and sine_nyquist.enob on flash5. Until then ``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:enob_nyquist`` and ``flash_ihp:spec:enob_nyquist`` (pending).
   * - 3.2
     - The 330-cycle servo and the 90-cycle window of the second review scale the CI lines of the plan to about 553 CPU minutes, 69 minutes on 8 cores, against the 365 of the budget table.
     - not graded
     - Seven bisection steps to 1/32 LSB, and an end of the window converted only when the bisection ends against it (231 cycles on flash5, 63 on flash3). The CI table is recounted from the measured ngspice cost with the chosen options. Refined in 4.3 with the model load time and in 4.4 with the order of the searches.
     - not built yet (Open rules, Transition servo and CI count)
     - The CI budget note, measured again by every issue that adds benches (it has no pending row of its own). A synthetic servo case whose bisection ends against each window end comes with the servo, which ``flash_sky130:spec:dnl``, ``flash_sky130:spec:inl``, ``flash_sky130:spec:dnl_yield``, ``flash_sky130:spec:inl_mismatch`` and the same four rows of ``flash_ihp`` stand for (pending).
   * - 3.3
     - Codes 0/1 and 30/31 toggle only g0, which reaches b0 through one xor2, so the four-xor2 path of the output rank is never timed. The late-comparator sweep of +-200 ps about the clock edge lands after the edge once two NAND levels and the track from slice 16 are added, so every step reads 15 and late_code_errors is 0 whatever the design does.
     - not graded
     - A 15/16 alternation (Gray 01000 and 11000) times g4 through four xor2 to b0. The sweep is referenced to the measured arrival of t(16) at the D pin of g4, and the case fails unless both 15 and 16 are read.
     - not built yet (Open rules, Encoder)
     - encoder_timing on flash5 at every corner, and a test of its post script in which a sweep that read only 15 must fail (``brief:bench:encoder_timing``, ``brief:cell:encoder_sky130`` and ``brief:cell:encoder_ihp``, pending).
   * - 3.4
     - On sky130A the load drops 0.64 V against about 0.7 V available at comparator 31, so 120% of ibias drops 0.77 V and pair A leaves saturation by 0.07 V, while a tail spread row of 2 allows a drop of 1.28 V. The threshold of a dual pair does not move, so no offset bench without mismatch shows it.
     - not graded
     - R_load is sized for 120% of ibias at the high-resistance corner (a drop of 0.58 V on sky130A), and the tail spread must be at most 1.2. The saturation margins of pair A and of the tail of comparator 31 are printed at every corner and crossing and must be at least 50 mV, and the 30-sample offset Monte Carlo runs at 120% ibias among the crossings.
     - not built yet (Open rules, Bias)
     - The margin table of the sizing script and the 120% crossing (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``brief:run:crossings_sky130`` and ``brief:run:crossings_ihp``, pending).
   * - 3.5
     - A preamp output reset released at the rising edge leaves the preamp at about 0.33 G while the latch decides, so the latch's own offset enters at 3.1 to 9 mV and the total reaches 3.8 to 9.2 mV against 4 mV.
     - not graded
     - No preamp output reset is used.
     - not built yet. The comparator circuit description has no preamp reset.
     - No test is needed while there is no reset. The comparator rows stand for it (``brief:cell:comparator_sky130`` and ``brief:cell:comparator_ihp``, pending).

Fourth reading
--------------

The plan as fixed after the third review was checked by arithmetic and short ngspice runs on the kit models (gm/ID, drain capacitance, gate charge and model load time). The servo's end rule, the encoder bench changes, the ENOB table and the headroom of pair A were found sound. Two short runs on the kit models then checked its premises, a first cut of the clocked form and a mismatch measurement on devices of several shapes, and their figures are in the architecture note, Preamp form and Offset budget. The fixes of this reading were not read again, because the preamp study that they call for produces the figures that a further reading would check.

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 28 11 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
     - Covered by
   * - 4.1
     - At 15 um2 and 3.8 uA per device, gm/ID is 22.3 at tt and 17.7 at ss_hot, not 20. The headroom rule leaves a load drop of 0.48 V at ss_hot and 0.40 V at tt, so G is about 4.4 rather than 6 to 8, and each pair drain adds 11.3 fF that C_out left out. Holding the latch share at 1.0 mV then needs about 42 fF and 2.7 ns, and 1.7 ns takes about 1.75 mW in total. On ihp-sg13g2 G is at most 2.6.
     - not graded
     - G is stated per corner from its own load drop, and C_out counts the pair drains and Cgd. The preamp forms are sized on both kits before any comparator row is configured, and the choice per kit is recorded. The study was widened after this reading to three forms (static, averaged static and clocked), with the candidates and choice rule of the architecture note, Preamp form.
     - being studied (Comparator, Preamp study)
     - The study's table per form and kit (G, C_out by part, offset shares, tau_p or integration time, power), then the offset rows on the chosen form (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:offset_sigma``, ``flash_sky130:spec:offset_spread``, ``flash_ihp:spec:offset_sigma`` and ``flash_ihp:spec:offset_spread``, pending).
   * - 4.2
     - The clocked form has no tau_p, tail current or ibias, so rows of the static form, once met, could not be removed. Its 15 um2 devices draw about 15 fC each at every edge (13.2 and 17.0 fC on the two tap-side devices of comparator 31), so the taps see about 60 mV in common and up to 15 mV differential during the integration, and the input pins a common-mode dip of 133 mV. settle_lsb reads before the edge and does not see it.
     - not graded
     - The own rows are set per form (the table of the architecture note, Preamp form) and configured only after the choice. kick_shift_mv, with a design value of at most 2.5 mV, is printed with the references fed through the slowest ladder mode (10.4 kohm and 0.25 pF), and INL on flash5 gates the effect. Replaced in 5.3 and 6.5: kick_shift_mv comes from a two-string model driven by each comparator's measured kick charges, and the single-comparator model is not used.
     - not built yet (Open rules, Preamp form and Kickback). The two-string computation of 5.3 that replaced its kick model is built.
     - The own rows of the chosen form, kick_shift_mv in the study, and the INL rows on flash5 (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:inl`` and ``flash_ihp:spec:inl``, pending).
   * - 4.3
     - Each ngspice start loads the sky130A models in 15.6 to 17.2 s, and CI starts about 170 runs on that kit, so about 45 CPU minutes were missing. With the DRC and LVS re-runs of the layout faults the total is about 380 CPU minutes, 48 minutes on 8 fully packed cores.
     - not graded
     - Load time is counted per run, the benches of one cell and corner share one deck where the rows allow it, both configurations run at once, and each issue that adds benches measures a whole CI and keeps 20% below 60 minutes.
     - in part. CI already runs both configurations at once, and the CI budget note measures a whole CI of the primitive library. The rest comes with the first benches (Open rules, CI count).
     - The CI budget note with the measured wall time, serial stage and longest run of a whole CI (no pending row of its own).
   * - 4.4
     - With three searches interleaved 11 transitions apart, each conversion follows a jump of about 0.65 V, and a static tau_p of 1.7 ns leaves 3.3 mV (0.13 LSB) at the next edge, against a resolution of 0.78 mV. A controller that sets the input at the falling edge leaves 7.9 mV even for adjacent transitions.
     - not graded
     - Adjacent transitions are interleaved, and the input is set within 1 ns after the rising edge. The servo runs once at ss_hot in reversed order, and its levels must agree with the forward run within 1/32 LSB, or else each input is held two cycles.
     - not built yet (Open rules, Transition servo)
     - The reversed-order run at ss_hot, recorded beside the forward one (``flash_sky130:spec:dnl``, ``flash_sky130:spec:inl``, ``flash_ihp:spec:dnl`` and ``flash_ihp:spec:inl``, pending).

Fifth reading
-------------

The plan with the three preamp forms was checked with numpy models of an averaging chain and of the two ladder strings. The static-form current identity was found right for a poly load. Two simulation studies on the kit models, a clocked first cut and averaged static preamps, were run beside this reading, and their figures are in the architecture note, Preamp form. The changes after this reading were taken up by the sixth reading.

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 28 11 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
     - Covered by
   * - 5.1
     - Averaging spreads the 31 mV shift of a half-width input device over its neighbours, so adjacent codes change by (w0 - w1) x 31 mV, which is 0.31, 0.17 and 0.09 LSB where averaging cuts the offset 2, 2.5 and 3 times. In a flash3 model with three dummies per end the fault fails dnl_yield in 75 to 85% of 30-sample sets at 2 times and almost never at 3 times. Neighbouring offsets also correlate (0.70 to 0.91), so the yield predicted from the offset sigma is wrong.
     - not graded
     - The design is not weakened to catch the fault. Whether each half-width fault still fails its row is recorded for every form. Where the chosen form hides it, the fault stays listed with its figure, and offset_spread, read on the faulty comparator, still catches it. mc200 is compared with the yield predicted from the code-width sigma of adjacent transitions.
     - not built yet (Open rules, Faults and yield under averaging)
     - The fault runs of the chosen form and the mc200 report (``brief:fault:half_width_input_dnl_sky130``, ``brief:fault:half_width_input_dnl_ihp``, ``brief:fault:half_width_input_offset_sky130``, ``brief:fault:half_width_input_offset_ihp``, ``brief:run:mc200_sky130`` and ``brief:run:mc200_ihp``, pending). Where the chosen form hides the DNL fault, the locked rows ``flash_sky130:faults:half_width_input_dnl`` and ``flash_ihp:faults:half_width_input_dnl`` are listed with the measured figure.
   * - 5.2
     - With one dummy per end, comparator 1 moves by +0.28 to +1.20 LSB, and the nominal INL of flash5 reaches 0.73 LSB where averaging cuts the offset three times. flash3 cannot show it, because all seven of its comparators are ends and the endpoint fit absorbs the pull, and the seven-comparator benches read the middle.
     - not graded
     - The number of dummies per end follows from the averaging kernel, so that the pull on the end thresholds stays below 0.05 LSB, and the dummies have their own extended reference pins, saturation margins and power. The benches of an averaged form run an end string.
     - not built yet (Open rules, Preamp form)
     - The offset bench on the end string and the INL of flash5 (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``brief:cell:ladder_sky130``, ``brief:cell:ladder_ihp``, ``flash_sky130:spec:inl`` and ``flash_ihp:spec:inl``, pending).
   * - 5.3
     - rp_31 is 97 ohm from vrefp, and the slowest ladder mode there is 0.10 of its peak, so 10.4 kohm and 0.25 pF overstate its own kick about 21 times. The model also leaves out the other comparators, and a 10 fC difference between a tap-side device on and off would shift comparators 4 and 28 by about 5 mV, where no bench reads.
     - not graded
     - kick_shift_mv is the largest threshold shift over all comparators, computed from each comparator's measured kick charges (tap-side device on, off and balanced) on a model of both strings with 32 segments, once per corner, and compared once with flash5 at tt against ideal per-tap sources. Refined in 6.5: the flash5 comparison reads rp_k - rn_k directly at the comparator that the model names worst, within 25%.
     - in part. The kick_shift_mv computation on the two-string model is built (``nyatile.comparator.kick`` with tests/test_kick.py) and prints the worst comparator. The measured charges of the chosen comparator and the flash5 comparison are not built yet (Open rules, Kickback).
     - kick_shift_mv from the measured charges in the study, then as an own row, and the flash5 comparison (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``brief:cell:flash5_sky130`` and ``brief:cell:flash5_ihp``, pending).
   * - 5.4
     - Energy grows with the switched input area, while offset falls only as its square root. At the area of the offset split the energy of the clocked first cut becomes 2.1 to 2.6 mW on sky130A and 1.5 to 1.9 mW on ihp-sg13g2.
     - not graded
     - The clocked form stays a candidate only as a first stage whose area is set by the study together with the other means of offset reduction, and the study records why it is kept or dropped. Only the energy of the first cut stands, because it ran with pair A on vinp and vinn rather than the cross pairing.
     - being studied (Comparator, Preamp study)
     - The study's table (``brief:cell:comparator_sky130`` and ``brief:cell:comparator_ihp``, pending).
   * - 5.5
     - The seven-comparator offset and recovery benches of an averaged form and their fault re-runs raise CI to about 536 CPU minutes, 67 minutes on 8 cores.
     - not graded
     - Each form's CI cost is part of the choice, offset and recovery share one deck, and kick_shift_mv runs once per corner without mismatch. Refined in 6.3: one end-string deck per sample, offset_mid_mv from the window samples of flash3, and recovery at comparator 1 at the corners only.
     - not built yet (Open rules, Preamp form and CI count)
     - The measured CI in the CI budget note before the form's rows are configured. Until then ``brief:cell:comparator_sky130`` and ``brief:cell:comparator_ihp`` (pending).

Sixth reading
-------------

The plan after the fifth reading was checked by arithmetic and numpy on its own figures, with a linear model of the averaging chain. The fixes of this reading have not been read again.

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 28 11 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
     - Covered by
   * - 6.1
     - At R_avg / R_load of 0.5 with 5 dummies per end, taps 3 and 4 of flash3 bridged in both strings leave the code at 0.69 of its width (DNL -0.21 LSB on flash3, -0.31 on flash5), so no code is missing and dnl_yield passes in 87% of 30-sample seed sets. half_width_input_dnl passes in 86%. An uncaught fault fails the faults check, and the project could add only 'tool:' rows to the locked pending list.
     - not graded
     - The averaged figures are stated, shorted_taps_lvs is named as the check that still catches the bridge, and the locked pending list gains rows for shorted_taps_code and half_width_input_dnl on both kits, which the project lists only where its chosen averaged form hides the fault, with the measured figure.
     - not built yet (Open rules, Faults and yield under averaging). The locked rows exist, and the project's list leaves them out until a form hides a fault.
     - The fault runs of the chosen form (``brief:fault:shorted_taps_code_sky130``, ``brief:fault:shorted_taps_code_ihp``, ``brief:fault:shorted_taps_lvs_sky130``, ``brief:fault:shorted_taps_lvs_ihp``, ``brief:fault:half_width_input_dnl_sky130`` and ``brief:fault:half_width_input_dnl_ihp``, pending), with ``flash_sky130:faults:shorted_taps_code``, ``flash_sky130:faults:half_width_input_dnl``, ``flash_ihp:faults:shorted_taps_code`` and ``flash_ihp:faults:half_width_input_dnl`` listed only where a fault is hidden.
   * - 6.2
     - An end pull of 0.05 LSB at R_avg / R_load of 0.5 needs 5 dummies per end, so 41 preamps take 0.92 mW at the measured 15 uA each, and with the extended ladder, bias, latches and encoder the total is 1.58 mW. The budget still showed 0.71 mW of preamps.
     - not graded
     - Every preamp stage, dummies included, gets at most 0.85 mW on sky130A, and each candidate's power is counted with its dummies before it is sized. R_avg / R_load of 1 with 3 dummies per end (0.034 LSB, 0.83 mW) and a resistive end termination are named.
     - being studied (Comparator, Preamp study)
     - The study's power per candidate with its dummies, then the power rows (``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:power`` and ``flash_ihp:spec:power``, pending).
   * - 6.3
     - Seven-comparator benches at every sample and the fault re-run raise CI to about 538 CPU minutes, 67 minutes on 8 cores, and the 60 minutes are not a row that can be listed.
     - not graded
     - One end-string deck per sample holds the offset at comparator 31, recovery and the half-width offset fault. offset_mid_mv comes from the window samples of flash3, recovery at comparator 1 runs at the corners only, and each candidate's CI is counted before it is sized.
     - being studied (Comparator, Preamp study)
     - The measured CI before the form's rows are configured. Until then ``brief:cell:comparator_sky130`` and ``brief:cell:comparator_ihp`` (pending).
   * - 6.4
     - tau_p of 1.7 ns per stage passes only 0.794 of the amplitude at 47.66 MHz over two stages (ENOB 4.45 mean and 4.37 at the 5th percentile), while two equal poles of 1.10 ns pass 0.903.
     - not graded
     - The speed of static stages is one figure for the chain, tau_eq, taken from the small-signal gain at 47.66 MHz over the gain at DC, and it must be at most 1.7 ns at every corner. Any clocked stage adds delay_ps.
     - not built yet (Open rules, Preamp form)
     - offset.tau_eq_ns at every corner, an own row configured once the form is chosen. Until then ``brief:cell:comparator_sky130``, ``brief:cell:comparator_ihp``, ``flash_sky130:spec:enob_nyquist`` and ``flash_ihp:spec:enob_nyquist`` (pending).
   * - 6.5
     - The flash5 servo resolves 1/32 LSB (0.78 mV) and its comparison accepts 1/16 LSB, so a kick_shift_mv of 2.5 mV cannot be told from half of it.
     - not graded
     - The comparison holds the input at the threshold of the comparator that the model names worst and reads rp_k - rn_k over its decision window directly, and the two must agree within 25%. The budget row names the worst comparator.
     - not built yet (Open rules, Kickback). The kick_shift_mv command already prints the worst comparator that the transient needs.
     - That transient on flash5 at tt (``brief:cell:flash5_sky130`` and ``brief:cell:flash5_ihp``, pending).

Ninth reading
-------------

The plan's sections on the chosen comparators and their layout, the solver rule and the ladder segment were read against the closure records, the package's circuit and primitives and short runs of the kick model (Design review of the architecture, ninth reading). The seventh and eighth readings are not tabled here yet. The covering runs below are those of the comparator cell, on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 28 11 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
     - Covered by
   * - 9.1
     - A bare tap of about 35 fF gives kick_shift_mv of 2.83 mV on sky130A and 5.75 mV on ihp-sg13g2 against 2.5 mV, and a longer segment makes it worse.
     - serious
     - Each tap carries a capacitor to vss, sized with the extracted tap for kick_shift_mv of at most 2.0 mV, and the segment is set by the slow-mode residual and the ladder's power.
     - not built yet
     - The ladder's segment and capacitor choice (``brief:cell:ladder_sky130``, ``brief:cell:ladder_ihp``, pending).
   * - 9.2
     - An averaging resistor placed whole in a slice with its pins on one edge joins mirrored slices with no resistor and with two in turn.
     - serious
     - Each comparator holds half of each averaging resistor toward each neighbour, with pins toward comparator k + 1 and k - 1, and the end dummies' outer halves take the termination.
     - built in the circuit (Comparator notes, Comparator cell)
     - The circuit tests of the halves and of the end string's joints and termination. LVS of the seven-slice stack and of flash3 and flash5 comes with the layout (``brief:cell:slice_sky130``, ``brief:cell:slice_ihp``, pending).
   * - 9.3
     - A diode in every comparator splits ibias over 34 diodes (about 0.22 uA a tail), and one tail output shared by both pairs lets pair A take it all at comparator 31.
     - serious
     - The two tails are output devices only, with gates on the bias line and separate drains, and the bias reference holds the one diode.
     - built in the circuit
     - tail_ua of the comparator timing bench at every gated corner against ibias (rows tail_highest and tail_lowest, goal tail_spread), and the cell test that the tails have separate drains and no diode. LVS against two separate tails comes with the layout.
   * - 9.4
     - The forced searches in every sample of the offset deck add about 90 CPU minutes to CI.
     - serious
     - The 30-sample offset deck holds only the offset search, and hysteresis, the delays, tau_eq and the tail current run in a timing deck at the three corners.
     - built
     - The measured CPU seconds of both benches in the CI budget note.
   * - 9.5
     - Solver options fitted to one build stop again once a layout moves a decision.
     - serious
     - The cause is found and mended in the deck, and the option set that stands must run every deck to its end.
     - traced and mended (Comparator notes, Time-step stops)
     - Every run of the two benches on both kits, 30 samples at tt and the three gated corners, under plain KLU with the SR latches held.
   * - 9.6
     - delay_ps and delay_small_ps read q unloaded from an ideal clock edge, so the encoder's load and a buffered clock add to them in the array.
     - medium
     - The comparator notes and the rows say so.
     - documented
     - None yet.
