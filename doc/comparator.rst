Comparator
==========

The comparator is a dual-pair preamp, a StrongARM latch and an SR latch. On both kits the preamp is one averaged static stage, chosen by the preamp study below. The closure study further below runs each design with its clock. It chose the sky130A latch, with two inverters a side between the StrongARM and the SR latch, one dummy an end and a resistive end termination. On ihp-sg13g2 it chose a stage with a PMOS bleed beside its loads and a StrongARM with a current-limiting tail and buffered outputs, whose end pull still misses. Its input pairs take the largest share of the offset budget, so their area is set from a fit of device mismatch, one per kit, which the sizing script reads.

Mismatch fit
------------

The fit gives the sigma of the input-referred offset of an NMOS pair of W by L um. It is read with ``load_fit(kit)`` and ``sigma_mv(fit, w, l)`` from ``nyatile.comparator.study.mismatch.fit``, and the records are ``nyatile/comparator/study/data/pelgrom_KIT.json``. A belongs to the difference of the two devices (the usual Pelgrom A_VT) and is sqrt(2) times the figure of one device.

Data
~~~~

- Devices are nfet_01v8 on sky130A and sg13_lv_nmos on ihp-sg13g2 at tt and 27 C, with the kits' mismatch sections. The device lines are written by ``nyatile.cells.spice`` from a pair circuit.
- Each pair is diode-connected with 4 uA into each gate, and source and bulk at ground. The figure of one sample is VGS1 - VGS2 in mV, and a data point is its sample standard deviation over seeds 1 to 100.
- One seed is one ngspice run with one thread, holding all 17 pairs, and each device draws its own mismatch. Three runs go side by side.
- The geometries cover four aspect families (W/L of 1, 4, 15 and 1/4) at about 1, 4, 16 and 36 um2, and W 2 L 1 is added for comparison with the architecture note.

Every figure in this section comes from one run of ``make pelgrom`` on a clean working tree at commit 3d6ddd4. The target runs ``python -m nyatile.comparator.study.mismatch.run --kit sky130A``, the same for ihp-sg13g2, and then the same module with ``--plot doc/figures/pelgrom.png``. Each record names its command and commit. At that commit the module was ``nyatile.comparator.mismatch``, which is the name the records give.

Fit
~~~

The fit is a least-squares fit on sigma^2 with coefficients of at least zero. Each point is weighted by the sampling error of its sigma^2, sigma^2 sqrt(2/(n - 1)) for n samples. The weights are taken from the data and then once more from the fit, so that a point that came out low by chance does not pull the fit down. Three forms are fitted:

- area only, sigma^2 = A^2/(W L)
- with a width term, sigma^2 = A^2/(W L) + B^2/(W^2 L)
- with a length term, sigma^2 = A^2/(W L) + B^2/(W L^2)

Of the two forms with a second term, the one with the lower chi-square is kept only if it lowers chi-square by more than 6.63 below the area-only form. That is the 1% point of chi-square with one degree of freedom, so sampling noise alone would add a term about one time in a hundred.

.. list-table:: Fitted coefficients (run of ``make pelgrom`` above)
   :header-rows: 1

   * - Kit
     - Form chosen
     - A (mV um)
     - B (mV um^1.5)
     - chi-square, area only
     - chi-square, width term
     - chi-square, length term
   * - sky130A
     - width term
     - 4.92
     - 3.97
     - 77.0
     - 22.4
     - 75.5
   * - ihp-sg13g2
     - area only
     - 5.53
     - none
     - 13.6
     - 9.0
     - 13.6

On sky130A the narrow devices match worse than their area predicts (7.76 mV at W 0.5 L 2 against 5.73 mV at W 2 L 0.5), and the width term takes that up. It follows the kit's own model, whose nfet_01v8 subcircuit scales its threshold draw by 0.965 + 0.245/W (W in um). With 17 points and two coefficients, sampling noise alone gives a chi-square of 22.4 or more about one time in ten. The worst point is W 1 L 4, 16% below the fit. The short wide points at L 0.26 and 0.515 um lie 17 and 13% above it, which the width term does not take up, and the length term fits the whole set worse (chi-square 75.5).

On ihp-sg13g2 the width term lowers chi-square by 4.6 only, so the area law is kept. Its A of 5.53 mV um is about sqrt(2) times the 3.9 mV um per device of the kit's threshold draw.

The architecture note (nyatile-flash architecture, Offset budget) reports that W 15 L 1 matches worse than W 4 L 4 on sky130A (2.01 against 1.32 mV). These runs do not show it. W 15 L 1 gave 1.18 mV and W 4 L 4 gave 1.22 mV. The note's ihp-sg13g2 figures look like those of single devices (1.09 mV at W 4 L 4 there, 1.44/sqrt(2) = 1.02 mV here), and if so its A_VT values are sqrt(2) too low for a pair. At the shares of the offset split (1.5 mV per pair on sky130A, 1.4 mV on ihp-sg13g2), the fits need a square device of about 12.7 um2 on sky130A and 15.6 um2 on ihp-sg13g2, against the 25 and 18 um2 that the note assumed.

.. list-table:: Data points, sigma of VGS1 - VGS2 in mV over 100 samples each (run of ``make pelgrom`` above)
   :header-rows: 1

   * - W (um)
     - L (um)
     - Area (um2)
     - sky130A
     - sky130A fit
     - ihp-sg13g2
     - ihp-sg13g2 fit
   * - 1
     - 1
     - 1.00
     - 6.85
     - 6.32
     - 5.65
     - 5.53
   * - 2
     - 2
     - 4.00
     - 2.79
     - 2.83
     - 3.09
     - 2.77
   * - 4
     - 4
     - 16.00
     - 1.22
     - 1.33
     - 1.44
     - 1.38
   * - 6
     - 6
     - 36.00
     - 0.84
     - 0.86
     - 0.93
     - 0.92
   * - 2
     - 0.5
     - 1.00
     - 5.73
     - 5.67
     - 5.94
     - 5.53
   * - 4
     - 1
     - 4.00
     - 2.74
     - 2.65
     - 2.85
     - 2.77
   * - 8
     - 2
     - 16.00
     - 1.19
     - 1.28
     - 1.25
     - 1.38
   * - 12
     - 3
     - 36.00
     - 0.86
     - 0.84
     - 0.90
     - 0.92
   * - 3.875
     - 0.26
     - 1.01
     - 6.23
     - 5.30
     - 5.36
     - 5.51
   * - 7.75
     - 0.515
     - 3.99
     - 2.89
     - 2.56
     - 2.57
     - 2.77
   * - 15
     - 1
     - 15.00
     - 1.18
     - 1.30
     - 1.31
     - 1.43
   * - 23.25
     - 1.55
     - 36.04
     - 0.81
     - 0.83
     - 0.82
     - 0.92
   * - 0.5
     - 2
     - 1.00
     - 7.76
     - 7.47
     - 6.10
     - 5.53
   * - 1
     - 4
     - 4.00
     - 2.67
     - 3.16
     - 2.79
     - 2.77
   * - 2
     - 8
     - 16.00
     - 1.30
     - 1.42
     - 1.37
     - 1.38
   * - 3
     - 12
     - 36.00
     - 0.91
     - 0.90
     - 0.92
     - 0.92
   * - 2
     - 1
     - 2.00
     - 3.98
     - 4.01
     - 3.84
     - 3.91

.. image:: figures/pelgrom.png

The plot shows each aspect family with the chosen fit along it (run of ``make pelgrom`` above).

Second reading
~~~~~~~~~~~~~~

One point per kit, W 4 L 4, is read a second way over the same seeds 1 to 100. The pair has an ideal 8 uA tail, ideal 50 kohm loads from vdd (1.5 V on sky130A and 1.08 V on ihp-sg13g2) and bulk at ground, with the inputs at a common mode of 1.1 V on sky130A and 0.72 V on ihp-sg13g2. The differential input is swept from -20 to +20 mV in steps of 0.25 mV, and the input offset is the zero crossing of the output difference, found by linear interpolation (ngspice ``meas``). The pair is then solved at that input, where both drains are equal, and the threshold difference is read from the devices' own operating-point variable ``vth`` (``@m.x1.xm1.msky130_fd_pr__nfet_01v8[vth]`` inside the sky130A subcircuit, and ``@n.x1.xm1.nsg13_lv_nmos[vth]`` of the PSP device on ihp-sg13g2). The two sigmas must agree within 20%.

.. list-table:: Second reading at W 4 L 4 (run of ``make pelgrom`` above)
   :header-rows: 1

   * - Kit
     - Threshold difference sigma
     - Searched offset sigma
     - Ratio
     - Correlation
     - Fit
     - Diode bench
   * - sky130A
     - 1.330 mV
     - 1.351 mV
     - 0.985
     - 1.000
     - 1.327 mV
     - 1.215 mV
   * - ihp-sg13g2
     - 1.423 mV
     - 1.467 mV
     - 0.970
     - 0.989
     - 1.383 mV
     - 1.443 mV

Both kits agree well within 20%. The sky130A model draws only the threshold, so the two readings match sample by sample. The ihp-sg13g2 model also draws the mobility and the drawn W and L, which the threshold reading leaves out, so its threshold sigma is 3% low. The diode bench at W 4 L 4 draws its own devices. It differs from the searched offset by 10% on sky130A and 2% on ihp-sg13g2, within the sampling error of two sigmas of 100 samples each (about 10%).

Run time
~~~~~~~~

``make pelgrom`` took 45.8 s of wall time and 129 s of CPU time on this 8-core machine while other work shared it (sky130A 23.5 s, ihp-sg13g2 17.9 s, the plot and start-up about 4 s). Four runs of the same simulations took 44 to 52 s and gave identical figures. The target is not part of CI.

The fit, its refusals (fewer than two gate areas, a garbled, NaN or unknown record, fewer than two samples, an unknown kit) and the rule on each side of its threshold are tested in ``tests/test_pelgrom.py`` on synthetic points, without ngspice.

Preamp study
------------

The preamp form is chosen per kit from schematic figures before any comparator row is configured. A form is kept on a kit only if it meets the offset split with its Monte Carlo total (2.5 mV at tt), tau_eq of at most 1.7 ns at tt, ss_hot and ff_cold, kick_shift_mv of at most 2.5 mV, the power budget of every preamp stage counted with its dummies (0.85 mW on sky130A, 0.70 mW on ihp-sg13g2), and a CI cost that fits the budget. Whether the half-width faults still fail their rows is recorded, but it does not steer the choice.

Choice
~~~~~~

This choice counted the preamp stages alone. The closure study below ran the designs with their clock, reopened the latch on both kits, and closed the sky130A comparator with a resized latch on the same stage.

We choose candidate 1, one averaged static stage, on both kits. It is the only candidate of the study whose power fits the budget on either kit, because candidate 2 below and the clocked candidates 3 and 2b (Clocked preamp candidates) take more than the budget leaves. On sky130A it meets every figure of the rule at tt. On ihp-sg13g2 it misses the offset total, and that miss stays open in signoff/pending.

.. list-table:: Candidate 1 against the choice rule (make study-static at 96787a8)
   :header-rows: 1

   * - Figure
     - Limit
     - sky130A
     - ihp-sg13g2
   * - Monte Carlo total at tt, 30 samples
     - 2.5 mV
     - 2.12 mV
     - 2.63 mV, a miss
   * - Monte Carlo total at ss_hot
     - none, shown for the latch share
     - 2.38 mV
     - 2.88 mV
   * - tau_eq, worst of tt, ss_hot and ff_cold
     - 1.7 ns
     - 1.43 ns (ss_hot)
     - 1.05 ns (ss_hot)
   * - kick_shift_mv, worst of tt and ss_hot
     - 2.5 mV
     - 0.80 mV (ss_hot)
     - 1.60 mV (ss_hot)
   * - power of every preamp stage with 3 dummies per end, worst
     - 0.85 and 0.70 mW
     - 0.835 mW
     - 0.668 mW
   * - CI cost of the comparator lines
     - see below
     - 12.2 CPU minutes
     - 7.5 CPU minutes

On sky130A the pairs take less than their share and the latch more. After averaging, pair A and pair B give 1.04 and 0.99 mV against 1.5 mV each, and the StrongARM and SR latch over G give 1.77 mV at tt and 1.83 mV at ss_hot against 1.0 mV, but the total is 2.12 mV at tt and 2.38 mV at ss_hot, within 2.5 mV. tau_eq with the 5 fF wiring allowance on each output is 1.68 ns at ss_hot, so the drawn comparator has about 1% of margin on the speed rule, and the layout must keep the preamp outputs short.

On ihp-sg13g2 the headroom of 1.08 V holds G to 1.95 at tt and 1.66 at ss_hot, so the latch share over G is 2.60 mV and the total 2.63 mV at tt. Candidate 2 would lift G to about 4 but takes 1.008 mW against 0.70 mW. The miss is the first recorded attempt at it. It is named in the reason of flash_ihp:spec:dnl_yield, because 2.5 mV is the design target that the DNL yield needs (the offset_sigma row itself holds 4 mV). The total stays below the 3.0 mV at which 90% of converters hold their DNL (nyatile-flash architecture, Offset budget).

The latch was sized twice on each kit. The first sizing had a StrongARM pair of W 8 L 0.5 and cross-coupled devices of W 6 and W 3 on ihp-sg13g2, and a pair of W 4 L 0.5 with cross-coupled devices of W 4 and W 2 on sky130A. Its figures come from ``make study-static`` at commit a246e59, whose records were committed in c7d45f3.

- On ihp-sg13g2 kick_shift_mv was 4.14 mV at tt and 4.55 mV at ss_hot, with peak charges of 2.5 to 3.7 fC at each reference pin against 0.4 to 0.8 fC on sky130A. Charge that enters rp and rn alike does not shift rp_j - rn_j, because the two strings are alike, so only the difference of the two pins counts. Node probes on the kick deck, outside the study, showed where that difference comes from. When the clock rises, the StrongARM pair's gates draw channel charge from the preamp outputs, unequally when the input is off balance, and the preamp passes the difference on to the taps through the Cgd of its reference-side devices. Halving the StrongARM pair to W 4 cut kick_shift_mv to 1.53 mV at tt and 1.60 mV at ss_hot. Doubling the cross-coupled devices to W 12 and W 6 held the latch share (2.64 mV before, 2.60 mV after, at tt).
- On sky130A the total was 2.26 mV at tt and 2.87 mV at ss_hot, with a latch share of 1.71 and 2.19 mV. Doubling the cross-coupled devices to W 8 and W 4 gave the figures above. A wider StrongARM pair would add latch input capacitance, which the speed rule does not leave room for.

Both changes came from latch variants that were tried outside the study with its own bench functions, and only the two sizings above are recorded. Those runs also showed that the larger cross pair makes the latch slower to part at small overdrive. The recovery and crossing rows of the comparator will measure that, and it is not part of this study.

CI cost is counted as the CPU seconds of one Monte Carlo sample of the study's offset deck (an end string of nine comparators with the dummies, twelve bisection trials) times 63 runs. These are 30 samples at tt, the three gated corners, and the 30 samples of the half-width offset fault, 12.2 and 7.5 CPU minutes in all at 96787a8 (11.6 s and 7.1 s a sample). The CPU time of a sample moves with the load on the machine: on sky130A it was 32.5 s at a246e59 and 21.7 s at bf81e6e, when other runs shared the machine, and 11.6 s at 96787a8, when the target ran alone, so these counts hold only to a factor of about 3. The architecture note counts 10 and 4 CPU minutes for the comparator's offset and recovery and puts the comparator's fault re-run into a shared 52 and 56. The 33 runs without the fault come to 6.4 and 3.9 CPU minutes at 96787a8, before recovery, within those counts, but at the per-sample times of bf81e6e they came to 12.0 and 8.9 CPU minutes, which would add about 6.9 CPU minutes to a count of 380 that already sat at the 20% margin. Signoff runs its own benches, so the real cost is measured when the comparator rows are configured. We name this as a risk to the CI budget. Every candidate of the study is averaged and runs the same end string, so none is cheaper.

Static candidates
~~~~~~~~~~~~~~~~~

Candidate 1 is one cross-paired static stage. Each pair has its own tail mirrored from the bias line, the two pairs share poly loads to vdda, and averaging resistors of the load's size (R_avg / R_load of 1) join each output to the same output of the next comparator up. The strings of references run three comparators beyond each end to feed three active dummy preamps per end. A StrongARM latch and an SR latch follow. Candidate 2 adds a second static stage without averaging between the first stage and the latch. The study is run by

.. code-block:: shell

   make study-static

which runs ``python -m nyatile.comparator.study.static.run --kit KIT --candidate 1`` and ``--candidate 2 --quick`` for both kits, writes its decks under build/study/KIT and its figures to nyatile/comparator/study/data/study_static_KIT.json, and writes every table of the candidates into the Tables section below with ``python -m nyatile.comparator.study.static.tables``. Each record names its command and commit. The figures in this section, the fault figures with them, come from the whole target run at commit 96787a8 from a clean tree. It took 800 s of wall time, 441 s and 320 s for candidate 1 and 14 s and 22 s for candidate 2 on sky130A and ihp-sg13g2, with two ngspice runs at a time and no other run on the machine. The records before it, at bf81e6e and c5e14c3 (when the study was the module ``nyatile.comparator.sizing`` and read each trial from q) with the fault benches rerun alone at 7a622fa, took 855 s and 741 s while other runs shared the machine. Their figures were the same on ihp-sg13g2 to every printed digit, and on sky130A they differ where the Method below says.

Method
^^^^^^

Every bench is an end string. Comparator 31 is read, with five comparators below it and the three dummies above, each on its own taps at the chosen vcm, with the inputs through 50 ohm, and a bench current source of 7.5 uA into the bias diode.

- The operating point is solved with the clock held high and every latch set to the side that the input at threshold 31 gives it. G is the small-signal gain from the input to the latch input at 1 kHz, and tau_eq comes from the gain at 47.66 MHz over G, as the architecture note defines it.
- C_out by part is read from the devices' operating-point capacitances, and the resistor parts from a probe of each resistor alone. The hand time constant is R_load times the sum of the parts, with R_load the load drop over half the stage current. It must lie within 30% of tau_eq at tt. It also gives tau_eq with the 5 fF wiring allowance, which is not in the sum.
- Power is vdd times the stage current of 31 comparators and the dummies, and the bias current.
- Each Monte Carlo sample (seeds 1 to 30 at tt and at ss_hot) finds the input at which comparator 31 turns high by bisection, one clock edge a trial, and then the zero crossing of its latch input. The latch share over G is the spread of their difference.
- Each trial is read as the sign of the StrongARM's differential output 3.9 ns after the clock edge, by ``decision`` in ``nyatile.comparator.study.reading``, as the closure study below reads it. A latch that has not parted is counted by the side it leans to, not counted high. The mean of the thresholds is -0.29 mV at tt on sky130A and -1.04 mV on ihp-sg13g2. The records at bf81e6e and c5e14c3 read q instead, on which a StrongARM that had not parted in time counted high. That put the overdrive the latch needs to decide in 3.9 ns into each threshold: the sky130A mean was -1.27 mV at tt and -0.59 mV at ss_hot, the latch share 1.79 and 1.76 mV, and the total 2.13 and 2.33 mV. The ihp-sg13g2 figures were the same under both readings, to every printed digit.
- The pair share is the measured spread of one input pair alone at the stage's tail current, times the averaging weight of that pair. The weights are read from the gain of the latch input to every tap. The load share is the measured spread of two load resistors times the load drop over G.
- The kick charges of comparators 31, 16 and 1 are measured in three states (input 200 mV above, 200 mV below, and at its threshold). The other comparators take the nearest measured one, and kick_shift_mv is read on the ladder model of Kick shift with 100 ohm segments, 0.25 pF a tap and a window of 1 ns after the edge.
- End pull is the shift of threshold 31 with one to five dummies per end against nine, without mismatch.
- The faults are patches in tests/faults that the study applies to a copy of the package, which then writes the same benches as the clean package. The package itself draws no faulty device. The patch of the offset fault (half_width_input_offset) halves input device S1A in the comparator's circuit description, so every comparator of the end string has it, as every instance of the cell will in the converter. The patch of the DNL study (half_width_read_comparator) gives only comparator 16 of a middle string a copy with S1A at half width, and thresholds 14 to 18 are read. The chance that 30 samples catch the DNL fault comes from the code-width spread of the Monte Carlo.
- vcm is swept with the references at ss_cold, ff_hot, sf_cold, sf_hot, fs_cold and fs_hot, and at tt. At each vcm the saturation margins of comparator 31 and its gain are read, and a vcm is good at a corner when every margin holds 50 mV and G holds 0.9 of its peak.

Candidate 1
^^^^^^^^^^^

On sky130A the inputs are W 6 L 1 and the loads and averaging resistors are 0.35 by 45 um. On ihp-sg13g2 the inputs are W 12 L 0.5 and the resistors 0.5 by 43 um. Both run at 7.5 uA per tail. The full tables are in the Tables section below. The main figures follow.

.. list-table:: Candidate 1 at tt and ss_hot (make study-static at 96787a8)
   :header-rows: 1

   * - Figure
     - sky130A tt
     - sky130A ss_hot
     - ihp-sg13g2 tt
     - ihp-sg13g2 ss_hot
   * - G
     - 3.06
     - 2.98
     - 1.95
     - 1.66
   * - tau_eq (ns)
     - 1.17
     - 1.43
     - 0.98
     - 1.05
   * - tau_eq with the wiring allowance (ns)
     - 1.39
     - 1.68
     - 1.07
     - 1.15
   * - hand time constant (ns)
     - 1.24
     - 1.50
     - 1.18
     - 1.29
   * - C_out, pair drains and Cgd (fF)
     - 8.1
     - 9.0
     - 21.5
     - 22.0
   * - C_out, latch input (fF)
     - 16.5
     - 16.1
     - 25.8
     - 24.3
   * - C_out, load and averaging resistors (fF)
     - 2.4
     - 3.0
     - 6.2
     - 6.3
   * - R_load at the operating point (kohm)
     - 45.7
     - 53.4
     - 22.0
     - 24.6
   * - pair A share (mV)
     - 1.04
     - 1.05
     - 1.26
     - 1.24
   * - pair B share (mV)
     - 0.99
     - 1.00
     - 1.13
     - 1.13
   * - loads share (mV)
     - 0.41
     - 0.50
     - 0.28
     - 0.37
   * - tails and the rest (mV)
     - 0.18
     - not resolved
     - 0.71
     - 0.85
   * - StrongARM and SR latch over G (mV)
     - 1.77
     - 1.83
     - 2.60
     - 2.81
   * - Monte Carlo total, 30 samples (mV)
     - 2.12
     - 2.38
     - 2.63
     - 2.88
   * - power with dummies (mW)
     - 0.827
     - 0.835
     - 0.660
     - 0.668
   * - kick_shift_mv
     - 0.48
     - 0.80
     - 1.53
     - 1.60
   * - least saturation margin, pair A (mV)
     - 473
     - 357
     - 214
     - 132

The rest of the preamp spread, after pair A, pair B and the loads, is not resolved on sky130A at ss_hot, because those three shares already come to 1.53 mV against a Monte Carlo preamp spread of 1.51 mV, within the sampling error of 30 samples.

The hand time constant lies 5.2% above tau_eq at tt on sky130A and 16.8% above it on ihp-sg13g2, within the 30% that the study allows.

Both kits need three dummies per end. Their end pull on threshold 31 is 0.024 LSB on sky130A and 0.017 LSB on ihp-sg13g2, and the top dummy's references lie 25 mV beyond vrefp and vrefn. The tail current spreads by 1.04 over the corners on sky130A and 1.18 on ihp-sg13g2, against 1.2. The load drop at 120% ibias is at most 0.48 V on sky130A (limit 0.58 V) and 0.241 V on ihp-sg13g2 (limit 0.25 V), both at ff_high_rc.

The half-width offset fault moves comparator 31 by 28.5 mV on sky130A and 33.7 mV on ihp-sg13g2, so its mean plus three sigma is 34.6 and 40.5 mV against 12 mV, and it fails offset_spread on both kits. Because every comparator carries it, averaging does not dilute it. With S1A halved in comparator 31 alone, as the study first ran it at bf81e6e and c5e14c3, the shift was 11.2 and 10.6 mV. Averaging spreads the DNL fault over the neighbours. Threshold 16 moves by 17.3 and 21.3 mV, and the widest code changes by 0.48 and 0.62 LSB, so 30 samples catch it past 0.5 LSB with a chance of more than 0.9999 on both kits.

vcm
^^^

.. list-table:: vcm span of comparator 31, every margin at least 50 mV and G at least 0.9 of its peak (make study-static at 96787a8)
   :header-rows: 1

   * - Corner
     - sky130A
     - ihp-sg13g2
   * - ff_hot
     - 0.950 to 1.400 V
     - 0.550 to 0.670 V
   * - fs_cold
     - 1.050 to 1.400 V
     - 0.600 to 0.800 V
   * - fs_hot
     - 1.000 to 1.400 V
     - 0.550 to 0.690 V
   * - sf_cold
     - 0.975 to 1.400 V
     - 0.640 to 0.800 V
   * - sf_hot
     - 0.950 to 1.400 V
     - 0.580 to 0.750 V
   * - ss_cold
     - 1.025 to 1.400 V
     - 0.670 to 0.800 V
   * - tt
     - 1.000 to 1.400 V
     - 0.600 to 0.800 V
   * - common span
     - 1.050 to 1.175 V
     - 0.670 to 0.670 V
   * - proposal, and the ceiling from the references
     - 1.175 V, 1.175 V
     - 0.670 V, 0.755 V

On sky130A every corner holds from 1.05 V up to the top of the sweep (1.40 V). The upper end is set instead by the references. The outermost dummies' taps reach vcm + 0.225 V, and we keep them 0.1 V below vdda, which gives 1.175 V. Across that span the least margin is the tail's, so the study proposes 1.175 V, and the candidate ran at 1.17 V.

On ihp-sg13g2 the span closes to one point. At ss_cold the tail needs vcm of at least 0.67 V, and at ff_hot pair A keeps 50 mV only up to 0.67 V. The candidate runs there, with 52 mV of margin on pair A at ff_hot in the sweep and 54 mV in the operating point. This leaves no room for the drawn comparator's IR drop or for a common-mode error of vrefp and vrefn, and the comparator rows at ff_hot and ss_cold will show it.

Candidate 2
^^^^^^^^^^^

Candidate 2 was run for its operating point, gain and power only (``--quick``), because its power already shows that it cannot close. The second stage (W 3 L 0.5 inputs on sky130A and W 4 L 0.5 on ihp-sg13g2, with its own loads and no averaging) lifts G at tt to 18.32 and 4.27, but every preamp stage then takes 1.519 and 1.008 mW at worst, against 0.85 and 0.70 mW. Its tau_eq on sky130A is also 2.27 ns at ss_hot. It is dropped on both kits.

Tables
^^^^^^

Every table of the static candidates follows, per kit and candidate, each naming the run that made it. A figure marked (miss) fails its limit.

.. include:: comparator_static.rst

Clocked preamp candidates
~~~~~~~~~~~~~~~~~~~~~~~~~

The clocked stage is a cross-paired integrating stage. Pair A compares vinp with rp and pair B compares
vinn with rn, each pair on its own tail switched by clk, and their drains are summed on two integrating
nodes that PMOS devices precharge to vdda while clk is low. When clk rises the nodes discharge, the node
that collects vinp and rn falling faster when vinp - vinn lies above rp - rn. An inverter on each node
hands the faster fall over to the StrongARM as the faster rise, so the StrongARM's inputs start at vss
and its pair turns on only as the stage's common mode falls. A later clocked stage draws one pair,
because its references are its own inputs crossed. The stage is ``ClockedStage`` in the clocked stage
module, and the study is run by

.. code-block:: shell

   make study-clocked

which runs ``python -m nyatile.comparator.study.clocked.run --kit KIT`` for both kits, writes its decks
under build/study/KIT/clocked and its figures to nyatile/comparator/study/data/study_clocked_KIT.json.
Every figure below comes from that command at commit 02700e1, when the module was
``nyatile.comparator.study_clocked``. It took 27 s of wall time for both kits, with two
ngspice runs at a time.

Method
^^^^^^

Each figure comes from one deck per corner with the references of comparator 31, the inputs through
50 ohm and a 100 MHz clock. The deck runs three cycles twice, at 20 mV above and below the nominal
threshold, and reads the third rising edge. The clocked stage is put on its own supply, precharge and
clock pins, and its pair drains are split from the integrating nodes by a bench ammeter, so that the
energy per decision is read by part.

- The pairs and shared sources take the charge that flows through the pair drains while clk is low, when
  the sources rise back towards the gate voltage less a threshold.
- The integrating nodes take the rest of the precharge supply. It is negative where the clock edge
  pushes more charge back into that supply than the nodes draw.
- The inverters take their own supply, and the clocked gates take the clock pin's charge over the
  rising edge.

Switched capacitance is each part's charge over vdd. The gain is the difference of the integrating
nodes when their mean has fallen to vdd/2, over the difference at the stage's input. The delay runs
from the clock edge at 50% to the StrongARM outputs parting by vdd/2, the greater of the two signs.
Power for 31 comparators is the energy per decision at 100 MHz. The budget of every preamp stage (0.85
mW on sky130A and 0.70 mW on ihp-sg13g2) leaves 274 fJ and 226 fJ per decision for one comparator.

Candidate 3, a clocked first stage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The input devices are square at the area of the offset split by the mismatch fit above, W 3.57 L 3.57
(12.7 um2) on sky130A and W 3.955 L 3.955 (15.6 um2) on ihp-sg13g2. The tails are W 1 at the kit's minimum length, the precharge devices
W 2, and the inverters minimum width with the PMOS twice the NMOS.

.. table:: Candidate 3 on sky130A

   ========================================== ========= =========
   Figure                                      tt        ss_hot
   ========================================== ========= =========
   energy per decision                         386 fJ    417 fJ
   power for 31 comparators                    1.20 mW   1.29 mW
   pairs and shared sources                    155 fF    165 fF
   integrating nodes                           -0.6 fF   2.2 fF
   inverters                                   8.3 fF    9.3 fF
   clocked gates                               8.7 fF    8.5 fF
   source swing of pair A                      0.58 V    0.60 V
   gain at the hand-over                       2.56      1.98
   hand-over after the edge                    490 ps    654 ps
   delay, edge to latch decision               868 ps    1081 ps
   ========================================== ========= =========

.. table:: Candidate 3 on ihp-sg13g2

   ========================================== ========= =========
   Figure                                      tt        ss_hot
   ========================================== ========= =========
   energy per decision                         372 fJ    362 fJ
   power for 31 comparators                    1.15 mW   1.12 mW
   pairs and shared sources                    311 fF    303 fF
   integrating nodes                           -13 fF    -14 fF
   inverters                                   9.3 fF    9.9 fF
   clocked gates                               11.4 fF   10.4 fF
   source swing of pair A                      0.60 V    0.58 V
   gain at the hand-over                       0.99      0.66
   hand-over after the edge                    576 ps    801 ps
   delay, edge to latch decision               1026 ps   1400 ps
   ========================================== ========= =========

Almost all of the energy is the refill of the pair sources and channels while clk is low. We repeated
the decks at four input areas and fitted the energy as a line in the area of one input device.

.. list-table:: Candidate 3 over input area, energy and delay at tt
   :header-rows: 1

   * - Kit
     - Split area
     - About half
     - About a quarter
     - About a tenth
   * - sky130A
     - 12.7 um2, 386 fJ, 868 ps
     - 6.25 um2, 237 fJ, 663 ps
     - 3.19 um2, 165 fJ, 545 ps
     - 1.14 um2, 112 fJ, 447 ps
   * - ihp-sg13g2
     - 15.6 um2, 372 fJ, 1026 ps
     - 7.67 um2, 216 fJ, 751 ps
     - 3.92 um2, 142 fJ, 599 ps
     - 1.40 um2, 91 fJ, 475 ps

The line meets the budget at 7.9 um2 per device on sky130A (7.1 um2 at ss_hot) and at 8.2 um2 on
ihp-sg13g2 (8.4 um2 at ss_hot). By the mismatch fit a pair of that area has 1.94 mV on sky130A and
1.93 mV on ihp-sg13g2, and with the split's other shares (0.8 mV, and 1.0 or 1.1 mV for the latch) the
comparator would have 3.0 mV and 3.1 mV against 2.5 mV.

Candidate 3 is dropped on both kits. At the split's area it takes 1.20 mW on sky130A and 1.15 mW on
ihp-sg13g2 at tt against 0.85 and 0.70 mW, and the area that fits the budget leaves the offset at 3.0
and 3.1 mV. Its delay at the split's area is also over 1000 ps at ss_hot on sky130A and at both corners
on ihp-sg13g2. We did not study other means of offset reduction for it.

Candidate 2b, an averaged static stage and a clocked second stage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first stage is a representative averaged static stage, StaticStage with W 15 L 1 inputs (two
fingers of 7.5), tails mirrored at 7.5 uA each (15 uA per comparator) and poly loads. In the bench the
averaging resistors end on the comparator's own outputs. The clocked second stage has one pair of W 1.75
L 1.75 on sky130A and W 3 L 3 on ihp-sg13g2, tails W 0.5, and the same precharge and inverters as
candidate 3. The first stage's power is the architecture note's 15 uA figure for 31 comparators with
five dummies per end at R_avg / R_load of 0.5, 41 preamps in all. The note gives that dummy count for
sky130A, and we used it for ihp-sg13g2 as well.

.. table:: Candidate 2b on sky130A

   ========================================== ========= =========
   Figure                                      tt        ss_hot
   ========================================== ========= =========
   clocked stage, energy per decision          105 fJ    105 fJ
   clocked stage, power for 31                 0.33 mW   0.33 mW
   pair and shared source                      16.3 fF   15.2 fF
   integrating nodes                           8.2 fF    8.4 fF
   inverters                                   16.1 fF   16.7 fF
   clocked gates                               6.2 fF    6.4 fF
   clocked stage gain at the hand-over         7.2       6.5
   first stage gain in this bench              1.6       1.5
   delay, edge to latch decision               867 ps    1145 ps
   first stage with dummies                    0.93 mW   0.93 mW
   every preamp stage                          1.25 mW   1.25 mW
   ========================================== ========= =========

.. table:: Candidate 2b on ihp-sg13g2

   ========================================== ========= =========
   Figure                                      tt        ss_hot
   ========================================== ========= =========
   clocked stage, energy per decision          155 fJ    145 fJ
   clocked stage, power for 31                 0.48 mW   0.45 mW
   pair and shared source                      94 fF     87 fF
   integrating nodes                           9.1 fF    7.6 fF
   inverters                                   21.4 fF   21.4 fF
   clocked gates                               8.7 fF    8.1 fF
   clocked stage gain at the hand-over         3.4       2.7
   first stage gain in this bench              0.78      0.66
   delay, edge to latch decision               963 ps    1352 ps
   first stage with dummies                    0.66 mW   0.66 mW
   every preamp stage                          1.14 mW   1.11 mW
   ========================================== ========= =========

Candidate 2b is dropped on both kits. On sky130A the first stage with its dummies already takes 0.93 mW
against 0.85 mW, and with averaging at R_avg / R_load of 1 and three dummies per end (0.83 mW) it would
leave 0.02 mW, or 6.5 fJ per decision, for a clocked stage that took 105 fJ. On ihp-sg13g2 the first
stage leaves 0.04 mW, or 13 fJ per decision, and the clocked stage took 155 fJ. The clocked stage's own
delay at ss_hot on ihp-sg13g2 (1352 ps) is also over 1000 ps. The first stage in this bench has less
gain than the note's measured stages (4.7 and 2.4 at tt), because its loads were not sized to the
headroom rule; the drop rests on power, which does not depend on that gain.

Not run
^^^^^^^

Both candidates were dropped on their measured power, so the figures that the study asks of a kept
candidate were not produced. These are the offset shares and the Monte Carlo total, kick_shift_mv and
its charge file, the CPU seconds per Monte Carlo sample, the half-width faults, the vcm sweeps at the
crossings and the hand value of the delay. An energy deck took 1.7 s on sky130A and 2.8 s on
ihp-sg13g2. Within 5 mV of comparator 31's nominal threshold candidate 3 did not follow the sign of
the input on sky130A (at 2 mV it decided high for both signs, and at 5 mV low for both), so its gain
and delay were read at 20 mV. That behaviour was not investigated.


Closure study
-------------

The preamp study chose its designs on the preamp stages alone. Run with their clock, the chosen comparators did not close: their latches took most of the power budget, the SR latch's state moved the threshold with the last decision, and the sky130A StrongARM stalled at ss_cold (Design review of the architecture, seventh reading). The closure study runs each design whole, with its clock, on the schematic, and reads the figures that the comparator's rows and the budgets need. It is run by

.. code-block:: shell

   make study-closure

which runs ``python -m nyatile.comparator.study.closure.run --kit KIT --design NAME --workers 6`` for the sky130A designs ``buffered`` and ``baseline`` and the ihp-sg13g2 designs ``baseline``, ``buffered``, ``bleed`` and ``trimmed``, writes its decks under build/study/closure/KIT/NAME and its figures to nyatile/comparator/study/data/study_closure_KIT.json, and writes every table into the Tables section below with ``python -m nyatile.comparator.study.closure.tables``. ``baseline`` is the preamp study's design of each kit. Each part of a record names its command and commit. The target took 2308 s of wall time at commit 1f3be63 from a clean tree, with six ngspice runs at a time while other work shared the machine. The saturation margins were then read at both array ends by ``--parts margins`` at commit 2065d01 (24 s for the three designs). The ihp-sg13g2 attempts ``buffered``, ``bleed`` and ``trimmed`` were run side by side at 3dba966 on three, two and three ngspice runs at a time, and took 42, 69 and 42 minutes of wall time; ``ends`` ran at a4edfac on six. The code widths take most of the time, 46 to 72 CPU seconds a sample on the first designs and about 89 to 106 on the ihp-sg13g2 attempts, where a deck that stopped ran again whole.

Method
~~~~~~

- Every trial of a search is read as the sign of the StrongARM's differential output 3.9 ns after the rising edge (nyatile-flash architecture, Benches), by ``decision`` in ``nyatile.comparator.study.reading``. A latch that has not parted is counted by the side it leans to, and outputs that read equal are refused. Each trial prints its input and both outputs, and the study replays the whole bisection from these lines, so the deck's own choice of each next input is checked, not trusted. From commit 1f3be63 the static study's offset searches are read the same way, and its records above were made so at 96787a8.
- Supply current by part is read on comparator 16 of a middle string (comparators 11 to 21). Its preamp loads, StrongARM, buffers and SR latch each draw from their own source, and it has its own clock source. The input crosses its threshold by 12.5 mV each way every cycle, so the buffers and the SR latch switch every cycle, the most they can. The charge of each source over four cycles gives each part's power, and the clock's share is its charge over the rising edges times vdd, which a clock driver draws. The array is the preamps of the 31 comparators and the dummies, 31 latches with their buffers, SR latches and clock shares, and the ibias reference. It is read at the gated corners and the eight process and temperature crossings, at nominal ibias and at 120%. The kit's nominal supply is a functional crossing and is not counted (nyatile-flash architecture, Latch).
- The preamp's power at tt was compared once with vdd times the current of both tails at the operating point, read by the static study's functions in the same records: 22.09 against 22.05 uW on sky130A (``buffered``) and 17.71 against 17.62 uW on ihp-sg13g2, both at 1f3be63.
- The converter's estimate at 120% ibias is the worst array at 120% plus the budgets of the ladders (0.12 mW) and of the encoder, registers and clock spine (0.15 mW on sky130A, 0.10 mW on ihp-sg13g2), which are not built yet.
- The StrongARM's energy a decision at tt is compared with vdd times the charge of its switched capacitance. Each of the five StrongARM nodes (the outputs, the two internal nodes and the tail node) is held by a source at its level at the end of reset and at the end of an evaluation. A small signal on one node returns through the other held nodes' sources, so the sum of the currents is that node's capacitance to the nodes that do not switch. Its mean over the two phases times the node's swing in the power run gives its charge. The two must agree within 30%. A first version of this check took each node's capacitance in reset alone, with the other nodes free, and read 28.5 fJ against 59.9 fJ. The input pair's channel charge, which appears only once the tail node falls, was missing from it.
- hysteresis_mv is read on comparator 16 of the middle string and on comparator 31 of the end string, at the gated corners and at ss_cold and sf_cold, without mismatch. Two bisections of 9 steps over 10 mV either side of the nominal threshold (0.039 mV at the end) run each trial from the operating point for two cycles. The first cycle decides at 25 mV below the threshold for one search and 25 mV above it for the other, and the input takes the trial value 1 ns after that edge. hysteresis_mv is the absolute difference of the two thresholds. At tt comparator 16 is also stepped by 0.1 mV a cycle up and down over 1.5 mV beyond both thresholds, one decision a cycle. The band it reads must agree with the bisection within 0.2 mV, two steps.
- delay_small_ps and delay_ps run after the two searches, from a forced decision of the opposite sign to 1/32 LSB and to 0.25 LSB beyond the threshold just found, in both senses. Each is the time from the clock's 50% point to the SR latch output's 50% crossing, read from the waveform, and the slower sense is kept. ngspice's own measure of the same run must agree within 2 ps. A q that does not cross in the cycle, by the waveform and by ngspice's measure alike, counts as a stall and fails both rows. A stall by one reading alone is refused. This reading of a stall was added after the records at 1f3be63, in which no delay stalled.
- The code widths are the six inner widths between comparators 13 and 19 of a middle string of 13 comparators (10 to 22), 30 mismatch samples at tt and at ss_hot. Each threshold is a plain bisection of 9 steps over 12 mV either side (16 mV on ihp-sg13g2). The sigma is taken over the 180 widths. Adjacent widths share a threshold, so they are counted at their effective number n^2 / sum of rho^2 over all pairs, with each lag's correlation read within the samples. The bound is the one-sided 90% chi-square bound of the sigma at that number. Noise in the lag correlations only lowers the effective number, so the bound errs high.
- Saturation margins (VDS - VDSAT) are read on both pairs and both tails of comparator 31 and the top dummy, and of comparator 1 and the bottom dummy, at the input of the read threshold, at every gated corner, crossing and ibias point.
- End pull is the shift of comparator 31's latch-input crossing against a string with nine dummies and no termination, at the gated corners.
- G, tau_eq and kick_shift_mv come from the static study's own functions on each design.
- Where a stage has a bleed (ihp-sg13g2, ``bleed`` and ``trimmed``), the hand time constant takes R_load as the drop over the load's own current, the tail current less the bleed's, and C_out counts the bleed's drain. The reference's pbias branch draws from its own source, whose charge in the power deck is counted once for the array beside the ibias current. The bleeds' saturation margins are printed beside those of the pairs and tails but are not judged: the rule of the architecture note (Bias) names the pairs and tails, and what a bleed in triode costs shows in G and tau_eq, which are read at every corner.
- The clocked decks run with ngspice's KLU solver. On ihp-sg13g2 the StrongARMs with a narrow tail stopped single decks with "timestep too small" in a decision near a threshold, and which decks stopped changed with the solver options. In whole runs of the study that stopped and left no record, three of the first 24 code-width decks of ``buffered`` stopped under KLU alone (commit ed81660), a memory deck of ``bleed`` under the default solver (5d34735), another code-width deck of ``buffered`` under KLU with Gear integration (a6332e7), and four code-width decks of ``buffered`` and ``trimmed`` under KLU with reltol=1e-4 (87641ab). Single decks of these were then run alone under other options: of the last four, three ran to their end with Gear added, and the fourth only with a shunt of 1e15 ohm from every node to ground. Those single runs are not recorded either. So a deck that stops is run again whole by ``nyatile.comparator.study.closure.solver``, first with Gear integration and then with that shunt (1 fA at 1 V) in place of Gear, and each record names the decks that were run again and the option that ran them to their end. A deck that stops under all three fails the study. The CPU time of a run that stopped is not counted. From commit d35a7d7 the decks hold the SR latch states with .ic, which removed the cause of these stops (Time-step stops below).

Choice
~~~~~~

On sky130A we choose ``buffered``, named ``cmp_buffered``. It has the preamp study's averaged static stage unchanged. The StrongARM has an input pair of W 4 L 0.5, cross-coupled NMOS and PMOS of W 1 L 0.3, a tail of W 0.5 L 0.15 and reset devices on its outputs only. Two inverters of W 0.42 L 0.15 a side sit between the StrongARM and the SR latch, so both StrongARM outputs carry the same load whichever state the SR latch holds. One active dummy an end and a termination of four load resistors in series (about 4 R_load) from the outer output to vdda replace the two further dummies of each end. Its devices are nfet_01v8, pfet_01v8 and the kit's poly resistor. It meets every figure of the closure on the schematic (``make study-closure`` at 1f3be63, the saturation margins by ``--parts margins`` at 2065d01):

.. list-table:: sky130A, the chosen design against the closure
   :header-rows: 1

   * - Figure
     - Limit
     - buffered
     - baseline (preamp study)
   * - code-width sigma, upper bound at tt / ss_hot
     - 0.125 LSB
     - 0.1088, 0.118 / 0.1093, 0.118
     - 0.1183, 0.130 / 0.1216, 0.133, misses
   * - hysteresis_mv, worst gated corner
     - 0.78 mV
     - 0.117 (ss_hot)
     - 2.77 (ff_cold), a miss
   * - delay_small_ps, worst of the gated corners, ss_cold and sf_cold
     - 4500 ps
     - 1097 (ss_hot)
     - 5295 (ss_cold), a miss
   * - delay_ps, same corners
     - 2500 ps
     - 822 (ss_hot)
     - 1906 (ss_cold)
   * - array at nominal ibias, worst gated corner or crossing
     - 1.05 mW
     - 1.008 (ff_hot)
     - 1.532 (fs_hot), a miss
   * - converter at 120% ibias, with the budgets of the ladders and encoder
     - 1.5 mW
     - 1.416 (ff_hot)
     - 1.948 (fs_hot), a miss
   * - tau_eq with the 5 fF wiring allowance, worst gated corner
     - 1.7 ns
     - 1.67 (ss_hot)
     - 1.68 (ss_hot)
   * - kick_shift_mv, worst of tt and ss_hot
     - 2.5 mV
     - 0.66 (ss_hot)
     - 0.80 (ss_hot)
   * - least saturation margin, comparators 1 and 31 and the outermost dummies
     - 50 mV
     - 159 (top dummy's second tail, fs_cold)
     - 151 (top dummy's second tail, fs_cold)
   * - end pull, worst gated corner
     - 0.05 LSB
     - 0.041 (ff_cold)
     - 0.024 (three dummies, preamp study)
   * - StrongARM energy against its switched capacitance, tt
     - 30%
     - 57.8 against 50.9 fJ, 14%
     - 184.2 against 148.6 fJ, 24%

The preamp study's sky130A design, run the same way, repeats the seventh reading's figures: 184 fJ a decision in its StrongARM at tt, a band of 2.5 mV between the thresholds after a low and a high decision, and 5.3 ns from the clock to q at 1/32 LSB at ss_cold, where its outputs stall before they part. Its measured code-width sigma of 0.1183 LSB at tt lies above the 0.112 LSB that the preamp study has from a model of its shares (its record at 96787a8; 0.113 LSB at bf81e6e, when a trial was read from q), and its bound of 0.130 LSB misses.

The chosen design's margins are thin in two places. tau_eq with the wiring allowance keeps 2% at ss_hot, so the drawn preamp outputs must stay short, as before. The code-width bound keeps 6%. At tt the comparator takes 22.1 uW in its preamp and 7.6 uW in its latch, buffers, SR latch and clock share, 57.8, 8.2, 6.7 and 3.8 fJ a decision. The array takes 0.977 mW at tt, 0.729 mW of it in the 33 preamps.

Attempts
~~~~~~~~

The latch was sized in three steps on sky130A. Steps 1 and 3 ran the study's bench functions from a short script outside the study, and step 2 ran the study whole. The scripts of steps 1 and 3 were not committed and their commits were not recorded, so their figures below cannot be remade from the repository and name no run beyond that. Only the study's own runs at 1f3be63 and 2065d01 are recorded in the data.

1. The resized StrongARM of the architecture note's short study (cross pairs W 1 L 0.15, tail W 2, buffers of W 0.5 and W 1) with three dummies an end. Its power deck at tt gave 22.1 uW for the preamp and 8.7 uW for the rest, 1.098 mW for the array before any other corner, and about 1.054 mW with two dummies an end. End strings with one or two dummies and a termination of two to six load resistors in series to vdda, at the gated corners and the eight crossings, gave end pulls of -0.038 to +0.033 LSB with one dummy and four resistors, and -0.017 to +0.008 LSB with two dummies and four resistors. One dummy and four resistors was kept.
2. The same latch with its tail cut to W 0.5 and the termination, run whole by ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6`` at commit 5ee5cd6. It met every figure but one. The array took 1.030 mW at ff_hot, hysteresis_mv was at most 0.117 mV, delay_small_ps at most 866 ps, and the StrongARM took 56.7 fJ a decision. The code-width sigma was 0.1172 LSB at tt with an upper bound of 0.1270 LSB, a miss, and 0.1161 and 0.1257 LSB at ss_hot. That record was not committed. Tails of W 2, W 1 and W 0.5 took 5.99, 5.81 and 5.67 uW in the StrongARM at tt, so the tail was not where the energy went.
3. The narrowest buffers and longer cross pairs, by the short script: five latches with buffers of W 0.42 and cross pairs of W 1 L 0.15, W 2 L 0.15 (NMOS only), W 1 L 0.3 (NMOS only), W 1 L 0.3 (both) and W 1 L 0.5 (both). Power at tt, ff_hot and fs_hot and the delays at ss_cold were read for each, and 30 samples of code widths at tt for the last two. The narrowest buffers alone saved about 30 uW on the array at ff_hot (0.999 mW). The code-width bounds were 0.1178 LSB at L 0.3 and 0.1183 LSB at L 0.5, so the cross pairs had stopped counting at L 0.3, and L 0.5 only cost power (1.031 mW at ff_hot against 1.008 mW) and speed (1650 ps at 1/32 LSB at ss_cold against 1056 ps). W 1 L 0.3 on both sides was kept, and the study's run at 1f3be63 above is that design.

The termination draws no current of its own. Its resistors pull the outer dummy's far output up toward vdda, as the saturated neighbour beyond the end would, and the tails carry the same current as before.

ihp-sg13g2 attempts
~~~~~~~~~~~~~~~~~~~

At 1.08 V the preamp's gain is held by headroom, and the latch that would make its share small spends more than the power row leaves (nyatile-flash architecture, Latch). Five designs were run whole through the closure study on ihp-sg13g2. Attempt 1 is the preamp study's design (``baseline``, ``make study-closure`` at 1f3be63, margins at 2065d01). Attempts 2 to 4 (``buffered``, ``bleed`` and ``trimmed``) were each run whole by their line of ``make study-closure`` at commit 3dba966 from a clean tree, and attempt 5 (``ends``) at a4edfac. The side-by-side table at the head of the ihp-sg13g2 tables below gives the worst of each figure with its corner, and each design's own tables follow it. The figures below are those records'.

Attempt 1, the preamp study's design
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

- The array takes 1.425 mW at tt and 1.797 mW at ff_hot, against 1.10 mW. Its StrongARM takes 232 fJ a decision at tt and 321 fJ at ff_hot. The preamps take 0.655 to 0.719 mW. At 120% ibias the converter's estimate is 2.11 mW, against 1.5 mW.
- hysteresis_mv is 6.60 mV on comparator 16 at tt and at most 7.77 mV (comparator 31 at ss_hot), against 0.78 mV. The stepping run read a band of 6.5 mV at tt, and the seventh reading's band was about 7 mV.
- The code-width sigma is 0.189 LSB at tt and 0.208 LSB at ss_hot, with upper bounds of 0.206 and 0.227 LSB, against 0.125 LSB.
- The least saturation margin is -14.3 mV, on the input device at the reference of the outermost dummy's high pair at ff_hot, at both ends (the seventh reading's -14 mV). Comparator 31's pair A keeps 54 mV there.
- It meets the delays (delay_small_ps at most 2004 ps and delay_ps at most 1477 ps, at ss_hot), tau_eq (1.15 ns with the wiring allowance), kick_shift_mv (1.60 mV) and the end pull (0.019 LSB).
- Its StrongARM's energy does not agree with its switched capacitance: 232 fJ simulated against 98.8 fJ from the node charges, 2.35 times. The difference was not traced. The node charges do not count current that runs from the supply to ground while both sides of the cross pairs conduct, and this latch, with cross pairs of W 12 and W 6 at 1.08 V, regenerates slowly. That explanation is not checked.

Attempt 2, the latch alone
^^^^^^^^^^^^^^^^^^^^^^^^^^

``buffered`` keeps the preamp study's stage and replaces the latch. The StrongARM has an input pair of W 8 L 0.5, a tail of W 0.5 L 1 that limits its current, cross-coupled NMOS of W 3 L 0.3 and PMOS of W 1 L 0.3 and reset on its outputs only. Two inverters of W 0.3 L 0.13 a side sit ahead of the SR latch. One dummy an end and a termination of four load resistors in series replace two dummies an end, as on sky130A. The sizes came from a short screening of StrongARMs alone, fed from ideal sources at the preamp's output common mode of 0.88 V with 20 mismatch samples a point, run by a script outside the project that was not committed. Its figures are not recorded here, and only the study judges the designs. What it showed, and what the designs follow: at 1.08 V the cross-coupled NMOS, which carry the current of the input device below them, come into the offset about one to one, and a tail that limits the current cut both that share and the energy, at the cost of delay.

- The latch alone closes energy and memory. The StrongARM takes 91.3 fJ a decision at tt against 232 fJ, the array 1.028 mW at ff_hot, and hysteresis_mv is at most 0.117 mV, with delay_ps at most 1824 ps (ss_hot).
- The code widths do not close: 0.1288 LSB at tt with an upper bound of 0.1402 LSB. G stays at 1.92 at tt and 1.64 at ss_hot.
- The least margin is 39 mV, on the top dummy's pair at ff_hot, and the end pull is -0.066 LSB at ff_cold. Both miss. The StrongARM's energy lies 33% above its switched capacitance (91.3 against 68.9 fJ), just outside the 30% agreement.

Why the gain does not follow the latch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A static stage with resistive loads has G = gm R_load, and its load carries one tail current at balance, so G = (gm/ID) V_drop / 2 with V_drop = R_load I_tail. The pair already runs at gm/ID of about 21.7 (attempt 1's record at tt: G 1.95 over 22.0 kohm, with 4.08 uA a device from a tail of 8.16 uA), near the weak-inversion limit, and the headroom rule bounds the drop (0.25 V at 120% ibias and the high-resistance corner). So G stays near 1.95 at tt whatever the current. The bandwidth rule is far from binding there: tau_eq with the wiring allowance was 1.15 ns at ss_hot in attempt 1 and 1.59 ns in attempt 2, whose latch input is twice as large.

A PMOS bleed from vdda to each output carries part of the load node's current past the load, so a longer load gives more gain at the same drop. Then tau_p = R_load C_out binds instead, and G / tau_p = gm / C_out: at the bandwidth rule, G grows only with gm, that is with tail current, or with less C_out. The latch's input capacitance C_L is part of C_out, its offset falls as 1 / sqrt(C_L) while G falls as 1 / (C_0 + C_L), so the latch's share over G is least near C_L = C_0, the rest of C_out (nyatile-flash architecture, Preamp bandwidth and recovery).

Attempts 3 and 4, a bleed
^^^^^^^^^^^^^^^^^^^^^^^^^

``bleed`` runs the tails at 9 uA (20% more), with a load of W 0.5 L 51 in place of L 43 and averaging resistors of W 0.5 L 24 (R_avg / R_load about 0.47). Each output has a bleed of W 12 L 0.5, whose gate line pbias a PMOS diode of W 6 L 0.5 sets, fed by an NMOS of W 6.5 L 4 on the tail's bias line in the reference. The StrongARM has an input pair of W 6 L 0.5, a tail of W 0.5 L 1, cross-coupled NMOS of W 4 L 0.3 and PMOS of W 1 L 0.3. Its input takes 39 fF of the 76 fF at an output (``trimmed`` at tt), against 37 fF for the rest, of which the bleed's drain is 10 fF.

At 9 uA ``bleed`` gave a code-width sigma of 0.1055 LSB at tt with an upper bound of 0.1150 LSB, G of 2.39 at tt and 2.03 at ss_hot, and tau_eq of 1.67 ns at ss_hot with the wiring allowance. Its array took 1.129 mW at ff_hot, over the 1.10 mW of the budget, with a converter estimate of 1.476 mW at 120% ibias, and the tails of comparator 31 and the top dummy kept only 49 and 44 mV at ss_cold. Four of its code-width decks stopped on a time step: two ran again with Gear integration and two, which stopped with Gear as well, with the shunt.

``trimmed`` is the same circuit at 8.5 uA and an input common mode of 0.68 V in place of 0.67 V. The 0.68 V gives the tails at ss_cold the margin that the pairs at ff_hot can spare.

- Code widths: 0.1084 LSB at tt with an upper bound of 0.1183 LSB, which meets the target, and 0.1239 LSB at ss_hot with a bound of 0.1353 LSB. The target is at tt.
- G is 2.31 at tt and 1.96 at ss_hot, against 1.95 and 1.66 in attempt 1. tau_eq with the wiring allowance is 1.69 ns at ss_hot, 0.8% under the rule. The drawn preamp outputs must stay short.
- Each bleed carries 2.56 uA of the 9.21 uA that its load node collects at tt (28%), and the reference's pbias branch 1.39 uA. The drop at 120% ibias and ff_high_rc is 0.222 V against 0.25 V. The bleeds' margin falls to 12 mV on comparator 31 at sf_hot and to 0.5 mV on the bottom dummy, which no rule judges. Their G at every corner is the measured one.
- Power: the array takes 0.986 mW at tt and 1.095 mW at ff_hot, against 1.10 mW. The converter's estimate at 120% ibias is 1.436 mW at ff_hot, against 1.5 mW. The StrongARM takes 83.8 fJ a decision at tt, the buffers 5.5 fJ, the SR latch 4.4 fJ and the clock share 6.5 fJ, and each preamp 20.2 uW.
- hysteresis_mv is at most 0.156 mV (ss_hot). The stepping run at tt read a band of 0.1 mV, one step. delay_small_ps is at most 2218 ps and delay_ps at most 1783 ps, both at ss_hot.
- kick_shift_mv is 1.09 mV at tt and 0.83 mV at ss_hot. The least margin of the pairs and tails is 55 mV, on the bottom dummy's tail at ss_cold. The tail current spreads 1.17 times over the corners.
- Two figures miss. The end pull is -0.250 LSB at tt and -0.268 LSB at ff_cold, against 0.05 LSB: a termination of four load resistors suits averaging of R_avg / R_load near 1 (sky130A), and at 0.47 the averaging reaches further than one dummy and that termination cover. The StrongARM's energy lies 44% above its switched capacitance (83.8 against 58.2 fJ).

Attempt 5, the end pull
^^^^^^^^^^^^^^^^^^^^^^^

``ends`` is ``trimmed`` with two dummies an end and a termination of one resistor of W 0.5 L 47 at each end, chosen by runs of the end pull alone in the working tree, which are not recorded. Its end pull is -0.013 LSB at tt, +0.032 LSB at ss_hot and -0.039 LSB at ff_cold, which meets the 0.05 LSB. The second dummy's references lie 12.5 mV further out, and its pair at the high reference keeps only 29 mV at ff_hot against 50 mV, at both ends. Its array takes 1.139 mW at ff_hot, over the 1.10 mW of the budget, and the converter's estimate at 120% ibias is 1.487 mW, 0.013 mW under the row. Its middle string is that of ``trimmed``, so its code widths are the same to every digit. Its other figures lie within their limits but for the energy agreement, which misses as for ``trimmed`` (side-by-side table below).

So at one dummy an end the end pull misses, and at two the outer dummy's margin does. Between them lie a termination that stands for the saturated neighbours on both outputs of the outer dummy, not only on the one that a resistor to vdda can stand for, and a preamp whose drop leaves the dummy's pair more headroom. Neither was tried.

Costed and not run
^^^^^^^^^^^^^^^^^^

- The clocked integrating first stage (candidate 3 of the preamp study) gave a gain of 0.99 at tt and 0.66 at ss_hot at the hand-over on ihp-sg13g2 and took 1.15 mW for 31 comparators at the split's area before any latch (Clocked preamp candidates above). A gain below 1 would not divide the latch's share at all, and its power alone passes what the row leaves beside the latches, so it was not run again.
- A second static stage took 0.31 to 0.34 mW for 31 (nyatile-flash architecture, Latch), about the whole room that the bleed designs leave under the row at 120% ibias, and was not run.
- A termination without any dummy was run once on ``trimmed`` in the working tree for its end pull alone, and missed the 0.05 LSB by far. That run is not recorded, so its figure is not given.

Choice
^^^^^^

We choose ``trimmed`` on ihp-sg13g2, named ``cmp_bleed`` (``nyatile.comparator.designs.ihp_trimmed``). It is the only design of the five that meets, on the schematic, the code-width target at tt, hysteresis_mv, delay_small_ps and delay_ps, tau_eq, kick_shift_mv and the margins of the pairs and tails, within the power row and the array's budget. Its devices are sg13_lv_nmos and sg13_lv_pmos and the kit's poly resistor. Two figures of the closure miss and stand in signoff/pending: the end pull of threshold 31 (-0.268 LSB at ff_cold), and the StrongARM's energy against its switched capacitance (44%, where the node charges account for 58.2 of the 83.8 fJ and the rest was not traced). Its thin places are tau_eq (0.8% under the rule at ss_hot), the code-width bound (5% under the target) and the bleeds, whose margin is 12 mV on comparator 31 at sf_hot and nil on the outer dummies. The code-width sigma at ss_hot, 0.1239 LSB with a bound of 0.1353 LSB, lies above the target, which is set at tt (nyatile-flash architecture, Latch).

The measured code-width sigma at tt, 0.1084 LSB, is well under the 0.18 LSB that the architecture note's arithmetic expected within the budget. That arithmetic took its latches from a short study of StrongARMs with a strong tail (4.9 mV at the latch for 209 fJ at G of 1.95). Here the StrongARM has a current-limiting tail and takes 83.8 fJ, and the bleed raised G to 2.31. The study reads the code widths whole and does not split them into the latch's and the preamp's shares, so how much of the gain each change brought was not measured.

Power split
^^^^^^^^^^^

The chosen design stays within the split of the architecture note (Budgets), so no power was moved from the encoder's or the margin's share. Its array takes 1.095 mW at ff_hot, its worst corner, against 1.10 mW. With the budgets of the ladders (0.12 mW) and of the encoder, registers and clock spine (0.10 mW), which are not built yet, the converter comes to 1.315 mW at nominal ibias against the 1.35 mW that keeps 10% of the row for extraction, and to 1.436 mW at 120% ibias against the 1.5 mW row. So 0.064 mW, 4.3% of the row, is left at 120% ibias for what extraction, the drawn wiring and the encoder's own figure add. ``bleed`` would have taken 0.029 mW of the margin at nominal ibias and left 0.024 mW at 120%.


Time-step stops
~~~~~~~~~~~~~~~

Every trial of a clocked deck starts from its own operating point with the clock low. The StrongARM outputs are then reset high, so each SR latch holds with both inputs high and is bistable. The decks named the state of each SR latch with a nodeset, but on ihp-sg13g2 the operating point of every trial is found only by gmin stepping (ngspice's log says so in each trial), and it left most SR latches of the string balanced, both outputs near 0.53 V. A balanced latch does not move until the StrongARMs, slowed by their current-limiting tail, pull their outputs down and its buffers start to drive it, about half a nanosecond after the clock edge in the two stopped trials. It then regenerates by itself from an imbalance of microvolts, which the truncation error does not see, so the step stays at the deck's 100 ps cap while the latch's negative conductance overtakes the 2C/h of its outputs. The Newton matrix is then nearly singular along that latch's differential mode.

Both solvers refactor with the pivots of their last full factorization, which ngspice makes at the first time point or after an exactly zero pivot, and their refactorizations (klu_refactor in KLU, spFactor in Sparse 1.3) test a pivot for nothing else. So the solves lose accuracy there, and which solver or option fails on a given trial depends on its rounding. Under KLU one solve left NaN in the solution, as the first trace found and as ngspice reports for node bias at every retried step when the lone trial below runs with its ngdebug variable set (a run outside the script). A retried step starts from that solution, so every smaller step failed in the same way down to 1.25e-22 s, and the node that ngspice names is only the first one it checks. The two stops of the study's record were reproduced with the decks as they were at 3dba966 (option set ``nodeset`` below, which moves the .ic entries back into the nodeset line, screening run at 82500b7):

.. list-table:: Stops of the decks whose SR latches were set by nodesets, base options (.options klu)
   :header-rows: 1

   * - Deck
     - Trial stopped (search, index, offset)
     - Threshold found by the held deck
     - Stop time
     - Node named
     - SR latches balanced at the first operating point
   * - widths_tt_5
     - c19, 2, +4.0 mV
     - +1.72 mV
     - 1.0490 ns
     - bias
     - 11 of 13
   * - widths_tt_11
     - c15, 3, +2.0 mV
     - +3.16 mV
     - 1.0615 ns
     - pbias
     - 11 of 13

The thresholds were read from the logs of the full run below. Both trials lie 2.3 and 1.2 mV from them, as the later trials of every bisection do. We found nothing that ties a stop to the read comparator's own decision, whose nodes are not in the weak mode. The four other decks of the screening ran to their end with 3 to 12 latches balanced at their first operating point. A failed tran inside the search loop does not end the loop, so the deck went on, and its bisection took the stopped trial as a low decision.

The stopped trial of widths_tt_5, run alone (``--trial``), shows the mechanism. Up to 0.874 ns every option set took the same 28 time points in 73 Newton iterations. The nodeset deck under KLU then needed 70 iterations for the next four time points, where the default solver and the held deck needed 14. At 0.874 ns the least singular value of the nodeset deck's matrix was 2.0e-6 S (condition number 4.9e11), with its vector on q14, qb14 and four internal nodes of their devices, the balanced SR latch of comparator 14. With the latches held it was 1.8e-5 S (5.6e10), on xc13.q_mid alone, the stack node of an SR latch NAND whose lower device is off.

.. list-table:: The stopped trials run alone to 4.5 ns, at d1c2d14 (printed, not recorded)
   :header-rows: 1

   * - Trial
     - Option set
     - Newton iterations, time points
     - End
   * - widths_tt_5, c19 2
     - nodeset
     - 3418, 49
     - stopped at 1.049 ns
   * - widths_tt_5, c19 2
     - nodeset_pivrel
     - 303, 73
     - ran
   * - widths_tt_5, c19 2
     - base (held)
     - 257, 74
     - ran
   * - widths_tt_11, c15 3
     - nodeset
     - 3216, 46
     - stopped at 1.0615 ns
   * - widths_tt_11, c15 3
     - nodeset_sparse
     - 301, 74
     - ran
   * - widths_tt_11, c15 3
     - base (held)
     - 257, 74
     - ran

The mend is in the deck. From commit d35a7d7 every clocked deck of the closure study (widths, memory, stepping and power) holds the SR latch states that the nodesets named with an .ic line, by ``latch_states``, now in ``nyatile.comparator.string``. ngspice holds an .ic node at its value while it finds the transient's operating point and releases it at the first time point, so every trial starts with its SR latches resolved. The StrongARM outputs keep their nodesets, because the reset devices pull them high at that point anyway. The option set stays the study's base, ``.options klu`` alone. We chose this because it removes the balanced latch, the one state in which a mode regenerates unseen by the step control, and it leaves the solver settings as they were. The options that ran single decks before (Gear, a 1e15 ohm shunt, pivrel=0.1) move where and how the solves round near that mode and leave the mode in place. A shunt of 1e-15 S cannot change the conditioning beside about 2e-5 S of 2C/h on a femtofarad node at 100 ps.

The held decks ran every deck of the widths part at tt and ss_hot over seeds 1 to 30, and the memory and power decks at tt, ss_hot and ff_cold, to their end, with no deck run again:

.. list-table:: Held decks, base options, run at d35a7d7 (three ngspice runs at a time, about 33 minutes of wall time)
   :header-rows: 1

   * - Decks
     - Corners
     - Ran to their end
     - CPU s a deck
     - Record at 3dba966, CPU s a deck
   * - widths, seeds 1 to 30
     - tt
     - 30 of 30
     - 83.2
     - 105.1, two decks run again with Gear
   * - widths, seeds 1 to 30
     - ss_hot
     - 30 of 30
     - 92.7
     - 89.3
   * - memory16, memory31
     - tt, ss_hot, ff_cold
     - 6 of 6
     - 59.9 and 33.9
     - 49.3 for the ten decks of five corners and the stepping deck
   * - power, power120
     - tt, ss_hot, ff_cold
     - 6 of 6
     - 8.5 and 10.3
     - 8.1 for the 26 decks of 13 corners and the capacitance deck

The 72 decks took 5618 CPU seconds. Timings on this machine vary by about 25% from run to run, so the cost was compared on the same six decks as well (below) and on the Newton iterations of the lone trials, which do not vary: 257 for the held deck against 301 and 303 under the other two options. The held decks read the same figures. At ss_hot all 30 samples gave the same code widths as the record at 3dba966, and at tt 19 of 30 did, the others within 0.0075 LSB, for a sigma of 0.1085 LSB and a bound of 0.1184 LSB against 0.1084 and 0.1183. The memory thresholds and hysteresis_mv were the same, the delays 2.0 to 2.8 ps longer, and the array power within 0.1 uW. These comparisons were read from the logs of the full run with the study's own readers by a short script that was not committed.

.. list-table:: Screening on six code-width decks, run at 82500b7 (base at d35a7d7)
   :header-rows: 1

   * - Option set
     - Decks and .options
     - Stopped
     - CPU s of the six decks
   * - nodeset
     - as at 3dba966, ``.options klu``
     - widths_tt_5, widths_tt_11
     - 502, of which 318 for the four that ran
   * - nodeset_pivrel
     - as at 3dba966, ``.options klu pivrel=0.1``
     - none
     - 540
   * - base
     - held, ``.options klu``
     - none
     - 494

pivrel=0.1 ran both stopped decks, as the first trace found, but it changes only the pivots chosen at the first time point. The latches still start balanced, in widths_tt_1 10 of them against 3 under KLU alone, and the lone trial still took 129 iterations up to 0.974 ns where the held deck took 87. It cost 9% more CPU than the held decks on the six. It was not run on the whole set.

The runs, each with ``python -m nyatile.comparator.study.closure.stops`` and the arguments given, are recorded in nyatile/comparator/study/data/study_stops_ihp-sg13g2.json but for the lone trials:

- ``--options base --parts widths,memory,power --corners tt,ss_hot,ff_cold --seeds 1-30 --workers 3``, at d35a7d7;
- ``--options nodeset,nodeset_pivrel --parts widths --corners tt,ss_hot --names widths_tt_5,widths_tt_11,widths_tt_1,widths_tt_2,widths_ss_hot_1,widths_ss_hot_2 --workers 3``, at 82500b7;
- the lone trials at d1c2d14: ``--options nodeset,nodeset_sparse,base --trial widths_tt_5,c19,4`` with ``--until 0.874`` and ``--until 0.974``, ``--options nodeset,nodeset_pivrel --trial widths_tt_5,c19,4 --until 0.974``, ``--options nodeset,base --trial widths_tt_5,c19,4 --until 0.874 --dump``, ``--options nodeset,nodeset_pivrel,base --trial widths_tt_5,c19,4`` and ``--options nodeset,nodeset_sparse,base --trial widths_tt_11,c15,2``.

What was not run:

- the stepping deck and the memory and power decks at the other corners and crossings, the seeds past 30, the mc200 seeds and the faulted decks;
- the study whole with the held decks (``make study-closure``), so its record and the tables below remain those of 3dba966, and the fallback of ``nyatile.comparator.study.closure.solver`` stays in place, although no deck of the run above needed it;
- sky130A, whose closure decks take the same .ic lines from d35a7d7;
- the clocked decks of other benches, which do not use these builders;
- the cause of the fall to gmin stepping, a singular matrix at the first iteration of the operating point, which ngspice places on an internal node of a PSP device.


Tables
~~~~~~

Every table of the closure study follows, per kit and design, each naming the run that made it. A figure marked (miss) fails its limit.

.. include:: comparator_closure.rst


Comparator cell
---------------

The cell of each kit is the design that the closure study chose (``cmp_buffered`` on sky130A, ``trimmed`` named ``cmp_bleed`` on ihp-sg13g2), written by ``nyatile.comparator.cell`` from its circuit description under the name ``comparator``. ``make build`` writes it to build/KIT/comparator.spice beside the bias reference, build/KIT/bias_reference.spice. Neither is drawn yet, so both sign-off configurations list them with an empty layout and judge their rows on the schematic.

.. list-table:: Ports of the comparator cell
   :header-rows: 1

   * - Port
     - Function
   * - vinp, vinn
     - differential input, pair A on vinp and pair B on vinn
   * - rp, rn
     - the comparator's taps of the P and N strings
   * - clk
     - evaluates while high, resets while low
   * - bias
     - gate line of both tails, set by the bias reference
   * - q, qb
     - SR latch outputs, q high when vinp - vinn lies above rp - rn
   * - vdda, vss
     - supply and ground
   * - p1p_above, p1n_above
     - far ends of the half averaging resistors toward comparator k + 1
   * - p1p_below, p1n_below
     - far ends of the half averaging resistors toward comparator k - 1
   * - pbias
     - gate line of the bleeds (ihp-sg13g2 only)

Each preamp output holds half of its averaging resistor toward each neighbour, so that a cell joins its neighbours the same way upright or mirrored. A half of a single segment is the same resistor at half its length, so the averaging between two comparators now has two segment heads where the closure study had one. The two tails are output devices only, one on each pair's source, with their gates on the bias line and separate drains. The one diode of the bias line, and on ihp-sg13g2 the pbias branch, sit in the bias reference, which the array's tail tile will hold. The benches read the StrongARM outputs lp and ln and the preamp outputs p1p and p1n of comparator 31 as inner nets of the cell (``PROBED`` in ``nyatile.comparator.cell``), so the layout must label these four nets.

.. list-table:: Devices of the comparator cell, W and L in um
   :header-rows: 1

   * - Part
     - sky130A
     - ihp-sg13g2
   * - input pairs A and B (four devices)
     - nfet_01v8 W 6 L 1
     - sg13_lv_nmos W 12 L 0.5
   * - tails (two, of two fingers each)
     - nfet_01v8 W 8 L 2
     - sg13_lv_nmos W 16 L 4
   * - loads (one an output)
     - res_high_po W 0.35 L 45
     - rppd W 0.5 L 51
   * - half averaging resistors (two an output)
     - res_high_po W 0.35 L 22.5
     - rppd W 0.5 L 12
   * - bleeds (one an output, gates on pbias)
     - none
     - sg13_lv_pmos W 12 L 0.5
   * - StrongARM input pair, tail
     - W 4 L 0.5, W 0.5 L 0.15
     - W 6 L 0.5, W 0.5 L 1
   * - StrongARM cross-coupled NMOS, PMOS, output resets
     - W 1 L 0.3, W 1 L 0.3, W 0.5 L 0.15
     - W 4 L 0.3, W 1 L 0.3, W 0.5 L 0.13
   * - buffers, two inverters a side
     - W 0.42 L 0.15
     - W 0.3 L 0.13
   * - SR latch, two NAND gates
     - W 0.5 L 0.15
     - W 0.5 L 0.13
   * - bias reference
     - two diode-connected nfet_01v8 W 8 L 2
     - two diode-connected sg13_lv_nmos W 16 L 4, an sg13_lv_nmos W 6.5 L 4 mirror into a diode-connected sg13_lv_pmos W 6 L 0.5 on pbias
   * - nominal ibias, input common mode
     - 7.5 uA, 1.17 V
     - 8.5 uA, 0.68 V
   * - array ends
     - one dummy, and four res_high_po W 0.35 L 45 in series from the outer half to vdda
     - one dummy, and four rppd W 0.5 L 51 in series from the outer half to vdda

Benches
~~~~~~~

Both benches run the end string of the closure study: comparators 26 to 31 and one dummy above (32), each on its own tap sources, with the averaging halves joined and the termination (the deck's own subcircuit ``end_termination``, of kit resistors) from the top dummy's outer n half to vdda. The inputs are driven through 50 ohm, ibias comes from a current source into the bias reference as a stimulus, and comparator 31 has its own ground source, whose current is the current of its two tails once the SR latch has been set. ``python -m nyatile.comparator.decks`` writes the committed decks in benches/offset and benches/comparator_timing, and ``make build`` writes the same decks into build/KIT, which the configurations run. The ``rebuilt`` check of signoff holds the two equal.

- The offset bench finds comparator 31's threshold by a bisection of 13 trials over 40 mV either side of its nominal threshold (10 uV at the end), one run from the operating point a trial. The input sources are moved with alter between trials, which keeps the sample's mismatch without the reset that alterparam would need. Each trial is read as the sign of lp - ln 3.9 ns after the rising edge, and the post script replays the bisection from the trial lines and prints offset_mv. The 40 mV leave room for the half-width fault. It runs the 30 mismatch samples at tt.
- The comparator timing bench runs at the gated corners without mismatch. It reads the gain from the input to comparator 31's latch input at 1 kHz and at 47.66 MHz with the clock high (tau_eq_ns), the tail current at the end of a reset phase with the input at the nominal threshold (tail_ua, the mean of the two tails), two bisections of 9 trials over 10 mV after forced decisions at 25 mV below and above the threshold (hysteresis_mv, 0.039 mV at the end), and the delays from a forced opposite decision to 1/32 LSB and 1/4 LSB beyond each threshold found (delay_small_ps and delay_ps, the slower sense), with clk driven from an ideal source with 50 ps edges and q and qb unloaded, so the load that q drives in the array adds to them. Each delay is read from the waveform and by ngspice's own measure of the same run, which must agree within 2 ps. A q that does not cross in its cycle is a stall and fails the run.
- A run whose log shows a collapsed time step, an aborted analysis, an error or a failed gmin or source stepping prints no figure, because a failed analysis inside a .control loop does not end the loop. A singular matrix in an operating point that gmin stepping then solves is not such a stop.

The tail spread is the goal ``tail_spread``, the ratio of the rows tail_highest and tail_lowest, which signoff records as the highest and lowest tail_ua over the corners. Each of those rows also holds the tail within 1.2 times of ibias either way.


Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are those of ``signoff run`` on both configurations in the CI run of a clean clone of commit 67e5675 (``HOME=$(mktemp -d) CI=true bash .ci/run``, the locked files beside it read-only), read from its build/signoff/NAME/spec/values.csv. Every deck of both benches ran to its end on both kits, 30 samples at tt and the three gated corners, under ``.options klu`` with the SR latches held (sky130A with reltol=1e-4 from its configuration).

.. list-table:: Comparator cell on the schematic, comparator 31 of the end string
   :header-rows: 1

   * - Figure
     - Limit
     - sky130A tt / ss_hot / ff_cold
     - ihp-sg13g2 tt / ss_hot / ff_cold
   * - offset_mv, sigma of 30 samples at tt
     - 4 mV
     - 2.91
     - 2.28
   * - offset_mv, mean - 3 sigma and mean + 3 sigma at tt
     - +-12 mV
     - -9.28, +8.20
     - -13.39 (miss), +0.26
   * - tau_eq_ns
     - 1.7 ns
     - 1.156 / 1.408 / 0.944
     - 1.474 / 1.577 / 1.356
   * - hysteresis_mv
     - 0.78 mV
     - 0.039 / 0.078 / 0
     - 0.078 / 0.156 / 0.039
   * - delay_ps, q unloaded
     - 2500 ps
     - 615 / 823 / 467
     - 1174 / 1784 / 823
   * - delay_small_ps, q unloaded
     - 4500 ps
     - 892 / 1098 / 709
     - 1475 / 2220 / 1031
   * - tail_ua (ibias 7.5 uA on sky130A, 8.5 uA on ihp-sg13g2)
     - 
     - 7.359 / 7.396 / 7.305
     - 9.161 / 9.227 / 9.244
   * - tail spread, highest over lowest
     - 1.2
     - 1.012
     - 1.009

On ihp-sg13g2 comparator 31 sits 6.57 mV below its threshold on average, which is the end pull of the closure study (-0.250 LSB, -6.25 mV, at tt with one dummy and four load resistors, its record of ``trimmed`` at 3dba966). With a sigma of 2.28 mV that puts the mean - 3 sigma at -13.39 mV, outside the offset_spread row, so the row misses on the schematic and stands in signoff/pending with that figure until the end pull is closed. The tail current of ihp-sg13g2 lies 8% above ibias at every gated corner, as it did in the closure study, and the mirror error was not traced. The tt figures agree with the closure study's operating point of the same design (tau_eq 1.161 ns and a tail of 7.35 uA on sky130A in its record at 1f3be63, 1.477 ns and 9.21 uA on ihp-sg13g2 at 3dba966, both without the 5 fF wiring allowance), so splitting the averaging resistors into halves moved neither by more than 0.6%.

Second readings
~~~~~~~~~~~~~~~

``make cell-checks`` runs ``python -m nyatile.comparator.study.cell_checks`` on each kit, which runs both benches by ``signoff sim`` at tt on the schematic and compares them with readings of their own. Its records are nyatile/comparator/study/data/cell_checks_KIT.json, each naming its commit.

- tau_eq_ns against the hand R_load C_out of the closure study's operating point of the same string at tt, within 30%: 1.156 against 1.210 ns on sky130A (4.4%), and 1.474 against 1.919 ns on ihp-sg13g2 (23.2%). The ihp-sg13g2 hand value takes R_load as the drop over the load's own current (25.4 kohm) with 75.6 fF at the output. It reads high there, as it did in the closure study (1.477 against 1.916 ns), and the reason was not traced.
- hysteresis_mv against a run that steps comparator 31 by 0.1 mV a cycle from 1.5 mV below both thresholds to 1.5 mV above and back, within 0.2 mV: the stepping run turned at the same step in both directions on both kits (a band below 0.1 mV), against 0.039 mV by bisection on sky130A and 0.078 mV on ihp-sg13g2. Both readings are small, so the comparison shows that the bench finds no memory that the stepping run misses, not that it measures a large one rightly.
- offset_mv of samples 1 to 5 against the same decks, as signoff wrote them, run again at reltol=1e-5 with a tenth of every time step, within 1/16 LSB (1.56 mV): at most 0.029 mV apart on both kits.

The sky130A record is at commit 5df6458 and the ihp-sg13g2 record at 8e7f555.

Half-width fault
~~~~~~~~~~~~~~~~

The fault half_width_input_offset halves input device S1A1 (pair A, gate on vinp) of comparator 31 alone. Its patch gives the benches a copy of the comparator cell with that device at half width for comparator 31 and leaves the neighbours and the dummy on the cell, so the shift is spread over the averaging network as it would be in the array. On sky130A it is a [[fault]] of the configuration that must fail offset_spread on the schematic (the item ``spec:offset_spread/schematic``), and in that CI run it did so (mean - 3 sigma +2.53 mV and mean + 3 sigma +20.84 mV, against +-12 mV). On ihp-sg13g2 the clean design already misses that item through its end pull, so the fault has no passing item to turn and is not configured. ``python -m nyatile.comparator.study.fault_samples --kit ihp-sg13g2`` runs the bench in a faulted copy of the project: all 30 faulted decks ran to their end, and comparator 31 moved by 16.94 mV on average, to a mean of +10.37 mV with a sigma of 2.39 mV (+3.21 to +17.52 mV), which would fail the row (record nyatile/comparator/study/data/fault_samples_ihp-sg13g2.json, at commit 8e7f555). The fault enters the ihp-sg13g2 configuration once the end pull is closed, and the half-width device enters the layout with the drawn comparator.


Kick shift
----------

kick_shift_mv is the largest shift of any threshold rp_j - rn_j that the comparators' own kick causes through the ladder. It is computed by ``nyatile.comparator.kick`` on a linear model of both strings. Each string has 32 segments of R_seg between ideal sources at vrefp and vrefn, and C_tap from every tap node to ground. The strings meet only through the comparators, so each is solved on its own. The charge at each pin is taken as linear between its samples, and each string is solved exactly in its modes (the eigenvectors of the tridiagonal conductance matrix scaled by the tap capacitances) instead of by time steps. A uniform string decays with its slowest mode, tau1 = R_seg C_tap / (2 (1 - cos(pi/32))), about 104 R_seg C_tap.

For each threshold j the input is taken exactly at vt_j. Comparator j is then balanced, comparators 1 to j - 1 see the input above their thresholds, and comparators j + 1 to 31 see it below. Every comparator injects the charge of its state into its own rp and rn taps at once, and rp_j - rn_j is read over the decision window, at evenly spaced times and at every charge sample that falls in it. The largest magnitude is kept for each threshold, and kick_shift_mv is the largest of these, with its threshold reported as the worst comparator. The flash5 comparison at tt holds its input at that comparator's threshold. A single comparator behind the Thevenin resistance of its tap is not used, because it overstates the own kick of comparator 31 about 21 times (Design review of the architecture, reading 5.3).

The computation runs once per corner without mismatch. It reports the figure and does not judge it, because the limit belongs to the kick row of the preamp study.

Charges
~~~~~~~

Each comparator is described in three states (``above``, ``below`` and ``balanced``, named by the input against that comparator's own threshold), and each state holds the cumulative charge into the rp pin and into the rn pin. A waveform is a list of times in s from the clock edge and a list of charges in C of the same length. Charge is positive into the ladder node, which is the opposite sign of a current measured into the comparator pin. The charge is zero before the first sample, so a first value other than zero is a step at that time, and the last value is held after the last sample.

.. code-block:: json

   {
     "source": "comparator 16, sky130A, tt",
     "comparators": {
       "1": {
         "above":    {"rp": {"time": [0.0, 5e-11, 2e-10], "charge": [0.0, 6e-15, 4e-15]},
                      "rn": {"time": [0.0, 5e-11, 2e-10], "charge": [0.0, -6e-15, -4e-15]}},
         "below":    {"rp": {"time": [0.0], "charge": [0.0]}, "rn": {"time": [0.0], "charge": [0.0]}},
         "balanced": {"rp": {"time": [0.0], "charge": [0.0]}, "rn": {"time": [0.0], "charge": [0.0]}}
       }
     }
   }

Only comparator 1 is shown above, and ``comparators`` must hold every comparator from 1 to segments - 1. When only a few comparators are measured, ``same_for_all`` replaces ``comparators`` and holds the three states of one comparator, which are then used for every k. ``source`` is optional free text.

Calls
~~~~~

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``read_charges(path, segments=32)``
     - a charge table from a JSON file in the format above
   * - ``charges_from(comparators, segments=32)``
     - a charge table from Python data shaped like the ``comparators`` entry, keyed by int or str
   * - ``same_for_all(states, segments=32)``
     - a charge table that gives every comparator one set of three states
   * - ``kick_shift(charges, r_seg, c_tap, window, segments=32, points=1001)``
     - a ``KickShift`` result

``r_seg`` is in ohm. ``c_tap`` is in F, either one value for every tap, one value per tap used on both strings, or a 2 x (segments - 1) array whose first row is rp_1 upward and whose second row is rn_1 upward. ``window`` is the start and end of the decision window in s from the clock edge, and ``points`` is the number of evenly spaced read times in it. ``segments`` may also be 8 or 16 for flash3 and flash4.

.. list-table::
   :header-rows: 1

   * - Result
     - Meaning
   * - ``time``
     - read times in the window, s
   * - ``rp``, ``rn``
     - deviation of rp_j and rn_j from their quiet values, in V, one row per threshold j with the states of that threshold
   * - ``shift``
     - ``rp - rn``, the threshold shift
   * - ``peak_mv``
     - largest magnitude of the shift of each threshold
   * - ``kick_shift_mv``, ``worst_comparator``
     - largest ``peak_mv`` and its threshold j

Command
~~~~~~~

::

   python -m nyatile.comparator.kick CHARGES.json --r-seg 100 --c-tap 0.25e-12 --window 0 1e-9

The command prints ``kick_shift_mv = X`` and ``worst_comparator = j`` and exits with 0. ``--segments`` and ``--points`` take the values of the call. A file or a parameter that is refused gives one line on stderr beginning with ``error:`` and exit status 2.

Refusals
~~~~~~~~

Each of the following is refused with a ``KickError`` that names the comparator, state and pin, or the parameter:

- a missing comparator, state or pin, a comparator number outside 1 to segments - 1, or an unknown key
- a NaN or infinite value, a value that is not a number, or an empty list
- times that do not increase, or time and charge lists of unequal length
- an empty file, a file that is not JSON, or JSON that is not an object of the format above
- R_seg or any C_tap at or below 0, a C_tap list of the wrong length, or segments other than 8, 16 or 32
- a window that ends before it starts, or before the first charge sample

The tests check a step into one tap against Q / C_tap, the decay of a uniform step against tau1 within 2%, and an 8-segment case against ``scipy.integrate.solve_ivp`` on the same network within 1%.
