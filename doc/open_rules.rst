Open rules
==========

The parts below are not built yet. Each is built to the rules of its section together with the architecture note, which holds wherever the two differ, and the pending rows of a part leave the list only when its rules are met.

Preamp form
-----------

The preamp form is chosen per kit by a study on the schematic, and no comparator row is configured before the choice. The own rows differ between forms, and a row once met may only be tightened, so configuring them early would bind the design to a form it may not keep. Every form keeps the cross pairing of the architecture note (pair A on vinp and rp_k, pair B on vinn and rn_k), so that each pair is balanced at its own threshold and the gain is the same for every k. The candidates are:

- a single averaged static stage with wide, high-gm/ID inputs and a latch sized for the remaining offset share
- an averaged static stage followed by a second gain stage, static or clocked, small enough that its own offset and power fit
- a clocked integrating first stage, whose input area is set by the study together with the other means of offset reduction

A static stage has resistive loads (a poly resistor or a PMOS in triode). A PMOS triode load has a small-signal resistance of about 1.8 times V_drop / I on sky130A at tt and leaves triode at ss and -40 C, so it is sized by its small-signal value at each corner.

A form is chosen on a kit only if it meets all of the following on the schematic:

- the offset split of the architecture note, Offset budget, with its Monte Carlo total of at most 2.5 mV at tt
- the speed and kick rows of the table below
- the power budget of every preamp stage of the 31 comparators and of any dummies, at most 0.85 mW on sky130A and 0.70 mW on ihp-sg13g2
- a CI cost that fits the CI count below

Each candidate's power and CI are counted with its dummies before it is sized. Whether the half-width faults still fail their rows is recorded for every form but does not steer the choice (see Faults and yield under averaging). The comparator notes record every form tried and the reason for the choice. Where no form meets every rule on a kit, the best one is chosen, each miss is named with its figure, and the miss stays in the pending list until three recorded attempts show it out of reach.

The chosen form brings these own rows, which gate CI like the locked rows once met.

.. list-table::
   :header-rows: 1

   * - Own row
     - Static forms
     - Clocked first stage
   * - speed
     - offset.tau_eq_ns at most 1.7 at every corner
     - offset.delay_ps (clock edge to latch decision) at most 1000 at every corner
   * - bias
     - tail spread at most 1.2 and saturation margins at least 50 mV (both read as in Bias), and the ibias crossings
     - none, because the stage has no bias
   * - kick
     - kickback.settle_lsb (the specification's row) and kick_shift_mv at most 2.5 mV (both read as in Kickback)
     - the same
   * - recovery
     - recovery.recovery_errors at most 0
     - the same

The speed of static stages is one figure for the whole chain from the input to the latch input. The offset bench applies a small input at 47.66 MHz, takes the small-signal gain there over the gain at DC, abs(H), and prints::

   tau_eq = sqrt(1 / abs(H)^2 - 1) / (2 pi x 47.66 MHz)

The speed row of 1.7 ns therefore asks for abs(H) of at least 0.891. For one stage tau_eq equals tau_p. Two stages of 1.7 ns each pass only 0.794 and fail, while two equal poles of 1.10 ns pass 0.903. A form with both static and clocked stages takes the static rows and adds delay_ps.

An averaged form needs active dummy preamps at each end of the array, enough that the pull on the end thresholds stays below 0.05 LSB. On sky130A, R_avg / R_load of 0.5 needs 5 dummies per end, and R_avg / R_load of 1 needs 3. A resistive termination at the ends can replace some of them.

- The dummies take their references from strings that extend beyond vrefp and vrefn, with their own pins.
- Their saturation margins are printed and held to the bias row, and their power is counted in the preamp budget above.
- The benches run an end string (comparator 31 with its neighbours and the dummies) and read comparator 31. Offset, recovery and the half-width offset fault share one deck per sample.
- offset_mid_mv comes from the window samples of flash3, whose comparator 4 has the references of comparator 16.
- Recovery at comparator 1 runs at the gated corners only.

Bias
----

This section holds for static stages. Every static preamp tail is an output of the mirror primitive, fed from the ibias pin. The pin takes a current from the chip's bias block into a diode-connected NMOS in the tail tile, and one gate line runs along the array to the tails. A fixed gate voltage is not used, because a weakly inverted tail at a fixed gate voltage spreads its current 37 times on sky130A and 780 times on ihp-sg13g2 between ss at -40 C and ff at 125 C.

- The benches drive ibias from a current source at its nominal value. The source is a stimulus, like the reference sources, and is not part of the block.
- The tail current at each corner is printed beside its tt value, and the highest over the lowest is the tail spread of the bias row. A mirror fed from a fixed current spreads by a few percent, and a looser limit would let the load drop double unseen.
- R_load is sized for the top of the ibias range (120% of nominal) at the high-resistance corner. The drop at balance is then at most 0.58 V on sky130A, which leaves 0.48 V at nominal ibias at ss_hot and 0.40 V at tt, and at most 0.25 V on ihp-sg13g2.
- The sizing script prints the saturation margin (VDS - VDSAT) of pair A and of the tail of comparator 31 at every gated corner and crossing for the bias row. A load that drops too much does not move the threshold of a dual pair, so only this margin and the latch's offset share show it.
- The power figure counts the ibias current at vdda.
- The datasheet states the nominal ibias and the range over which the rows hold, which the ibias crossings cover (see Crossings).

Overdrive recovery
------------------

Recovery is tested by steps, apart from the bandwidth loss that the speed row covers. In the same run the comparator first finds its own threshold by bisection. The input is then held at the opposite full-scale extreme for one period and steps, just after a sampling edge, to 0.25 LSB (6.25 mV) beyond that threshold, so that the next edge must decide the other way.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Held at
     - Steps to
   * - 31
     - -0.4 V
     - own threshold + 6.25 mV
   * - 1
     - +0.4 V
     - own threshold - 6.25 mV
   * - 16
     - -0.4 V, and in a second case +0.4 V
     - own threshold + 6.25 mV, and - 6.25 mV

The cases run at every gated corner. recovery_errors counts the wrong decisions for the recovery row. A single static stage at tau_p of 1.7 ns leaves about 2 mV of a 0.78 V step after 10 ns. A clocked stage is precharged every cycle, so its memory is what the precharge leaves, and the same cases cover it.

Kickback
--------

Two figures cover the kick of the comparators into the ladder. settle_lsb is the specification's row and reads what is left at the sampling edges after full-scale steps. kick_shift_mv is an own row of every form and reads the shift of each threshold during its decision.

The kickback bench runs flash5 with the clock running and the input stepping between the full-scale extremes every cycle, for 16 cycles. The quiet value q_k of rp_k - rn_k comes from the same deck with the input at 0 and the clock stopped. The figure is taken on the threshold, not on a string, because a full-scale step kicks rp_k and rn_k in opposite directions. The taps are read at the 50% point of each rising edge of clk, and for tap k at edge n the deviation is::

   e_k(n) = rp_k(t_n) - rn_k(t_n) - q_k

settle_lsb is the largest abs(e_k(n)) over k = 1 to 31 and every edge of the run, divided by 25 mV, and must be at most 0.25. The deviations of each string are printed for diagnosis and gate nothing. The tests of the post script hold two taps that each move 4 mV. In opposite directions they must give 0.32 LSB and fail, and in the same direction they must give 0 and pass. The worst tap is placed first in one case and last in another.

kick_shift_mv is the largest shift of any threshold that the comparators' own kick causes through the ladder.

- The charge of each comparator at its two reference pins is measured with its tap-side device on, off and balanced.
- The charges drive a model of both strings (32 segments of R_seg, 0.25 pF per tap until the drawn tap capacitance is known), with every comparator in the state that an input at each threshold puts it in, and the shift is read over the decision window.
- The computation is product code (``python -m nyatile.comparator.kick``). It prints kick_shift_mv, the worst over the comparators, with the worst comparator, and it runs once per corner without mismatch.
- A single comparator fed through 10.4 kohm and 0.25 pF is not used as a model, because it overstates the kick at comparator 31 about 21 times (its tap is 97 ohm from vrefp).

The model is compared once with a flash5 transient at tt that holds the input at the threshold of the comparator that the model names worst and reads rp_k - rn_k over its decision window, less the quiet value. The two must agree within 25%. The servo cannot serve for this comparison, because its 1/32 LSB steps cannot tell 2.5 mV from half of it.

Transition servo
----------------

The ramp and window benches find each transition level with a code-boundary servo, a small controller in the deck (Verilog through d_cosim, or XSPICE digital models). Transition k is the input (vinp - vinn) at which the code changes from k-1 to k, and its search starts from the nominal threshold of the converter under test.

- The search window is +-2 LSB (+-50 mV) about the nominal threshold.
- Seven bisection steps bring the bracket to 1/32 LSB (0.78 mV). The reported level is the middle of the last bracket, so it lies within 1/64 LSB of the transition.
- An end of the window is converted only when the bisection ends against it, because the conversions of the bisection already prove every other bracket. When that end does not bracket the transition, the figures that use it fail (dnl_max_lsb, inl_max_lsb, dnl_ok). The post script then prints no value for them, names the transition and the code read at the end, and exits with an error.
- Three searches of adjacent transitions are interleaved, so that the two cycles of latency cost nothing. The controller sets the next input within 1 ns after the rising edge at which d[4:0] arrives. Between adjacent transitions the input jumps by at most about 150 mV, and a static preamp at 1.7 ns leaves about 0.75 mV of the jump 9 ns later, about one step of the servo.
- The servo runs once at ss_hot in reversed order, and its levels must agree with the forward run within 1/32 LSB. If they do not, each input is held for two cycles.

flash5 then needs about 231 cycles and flash3 about 63. The slow-ramp histogram bench (32 conversions per LSB, outside CI) is its second simulation on flash5 at tt.

The synthetic servo case in tests/cases plants transitions at +0.8 and -0.8 LSB, which must read within 1/64 LSB, and transitions inside the last step at each end of the window, where the bisection ends against that end and must convert it. Transitions planted at +2.3 and -2.3 LSB must fail as not bracketed.

Encoder
-------

The output is registered in two ranks, so that a late comparator can change only one bit of a registered word.

.. list-table::
   :header-rows: 1

   * - Rising edge
     - Register
     - Contents
   * - n
     - comparators
     - decide, and the SR latches hold t(1) to t(31)
   * - n+1
     - Gray register
     - g[4:0] from bubble correction and the XOR trees
   * - n+2
     - output register
     - d[4:0], Gray to binary of the registered g[4:0]

- The path from clk to the D pin of the last Gray register must be at most 6 ns, and from the clock of the Gray register through the conversion (four xor2 in series for b0) to the D pin of the last output register at most 4 ns. Both hold at ss at reduced supply, at 125 C and at -40 C.
- Both register ranks are counted in the encoder budget of the architecture note.

The encoder timing bench alternates codes 0 and 1, then 30 and 31, then 15 and 16, every cycle, and checks d[4:0] against the code of two edges earlier. Codes 0/1 and 30/31 toggle only g0, which reaches b0 through one xor2, so the 15/16 pair (Gray 01000 and 11000) is needed to time g4 through all four xor2 to b0. setup_margin_ns is the least margin over both ranks and must be above 0.

The late-comparator case holds the thermometer at code 15 and raises t(16) late.

- The bench first measures when the rise of t(16) reaches the D pin of g4 at each corner.
- It then sweeps that arrival across the capture edge of the Gray register, from -200 ps to +200 ps in 20 ps steps, at tt and ss_hot.
- late_code_errors counts the steps at which d[4:0] reads other than 15 or 16, and must be 0.
- The case fails unless both 15 and 16 were read during the sweep, so a sweep that never reached the edge cannot pass. A test of the post script holds a sweep that read only 15, which must fail.

Faults and yield under averaging
--------------------------------

Averaging spreads a fault planted in one comparator or one tap over its neighbours, and it correlates neighbouring offsets. The design is not weakened so that a fault gets caught, and these rules hold wherever the chosen form averages.

- A half-width input device shifts its comparator by about 31 mV. Adjacent codes then change by (w0 - w1) times the shift, where w0 and w1 are the averaging weights of the faulty preamp and its neighbour. That is about 0.31, 0.17 and 0.09 LSB where averaging cuts the offset 2, 2.5 and 3 times, so beyond about 2 times half_width_input_dnl no longer fails dnl_yield. offset_spread, which reads the faulty comparator directly, still catches half_width_input_offset.
- A bridge of two adjacent taps in both strings keeps about 0.69 of the code's width at R_avg / R_load of 0.5 (DNL about -0.21 LSB on flash3 and -0.31 on flash5), so no code goes missing and shorted_taps_code no longer fails dnl_yield. shorted_taps_lvs still catches the bridge.
- Whether each fault still fails its row is measured for every form and recorded.

Where the chosen form hides a fault from its row, the matching row of the locked pending list is listed in the project's copy with the measured figure and the check that still catches the fault. These rows are left out otherwise.

.. list-table::
   :header-rows: 1

   * - Locked row
     - Listed when
   * - ``flash_sky130:faults:shorted_taps_code``, ``flash_ihp:faults:shorted_taps_code``
     - averaging keeps the bridged code on that kit
   * - ``flash_sky130:faults:half_width_input_dnl``, ``flash_ihp:faults:half_width_input_dnl``
     - averaging spreads the shift below the DNL limit on that kit

Neighbouring offsets correlate with a coefficient rho of about 0.7 to 0.9, so a code width has sigma s sqrt(2 (1 - rho)) rather than s sqrt(2). The yield that mc200 is compared with is then predicted from the code-width sigma measured on adjacent transitions, not from the offset sigma of the comparator.

Crossings
---------

Before the corners count as closed, the shortest bench of each block runs once, outside CI, at each of these crossings. Reduced supply is 1.5 V on sky130A and 1.08 V on ihp-sg13g2.

- ss at -40 C and ff at 125 C, at reduced supply
- sf and fs (mos_sf and mos_fs on ihp-sg13g2), each at -40 C and at 125 C, at reduced supply with nominal resistors and capacitors, because a fast NMOS pair with a slow PMOS load loses headroom where ss and ff each relieve one side
- ss with low resistors and capacitors, and ff with high ones
- tt at the nominal supply of the kit (1.8 V on sky130A, 1.2 V on ihp-sg13g2)
- tt with ibias at 80% and at 120% of nominal (static forms), and the 30-sample offset Monte Carlo at 120%

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Must hold
   * - comparator
     - offset, with the references of comparators 31 and 16, no mismatch
     - a decision on each edge, offset_mv and offset_mid_mv within +-12 mV, and the saturation margins of the bias row
   * - flash3
     - window, no mismatch
     - every transition bracketed, dnl_max_lsb and inl_max_lsb at most 0.5 LSB
   * - encoder
     - encoder_timing
     - d[4:0] correct on each cycle, setup_margin_ns above 0

The crossing report names the corner, temperature, supply and bench of each run with its figures. A block that stops working or misses a limit there is mended and the case kept as a row, or listed.

CI count
--------

CI must stay well inside the 60 minutes of the specification, which are not a row and cannot be listed. The count of the architecture note, about 380 CPU minutes, is checked against measured runs as the benches arrive.

- Every transient bench gives a maximum step (``.tran 10p T 0 100p``), and sky130A runs with reltol=1e-4, set once in the [spice] options of its configuration. A bench that resolves fractions of a millivolt (the servo and the offset bench) is compared once with a run at tighter options, and its levels must agree within 1/16 LSB.
- Model load time is counted per ngspice start. It is 15.6 to 17.2 s for the sky130A models and 0.15 s for ihp-sg13g2, which over about 170 starts comes to about 45 CPU minutes on sky130A.
- The benches of one cell and corner go into one deck where the rows allow it, so that the models load once.
- Both configurations run at once, so that the drawn checks of one kit overlap the simulations of the other. CI already does this.
- Every issue that adds benches measures a whole CI (wall time, serial stage and longest run) in the CI budget note, and keeps it at least 20% below 60 minutes at the slow end of the run-to-run spread of about 25%. Each bench gets a ``minutes`` that covers it.

No check is dropped to fit a smaller machine. A full CI does not fit the 120-minute cut on 2 cores.
