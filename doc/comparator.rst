Comparator
==========

The comparator is a dual-pair preamp, a StrongARM latch and an SR latch. Its input pairs take the largest share of the offset budget, so their area is set from a fit of device mismatch, one per kit, which the sizing script reads.

Mismatch fit
------------

The fit gives the sigma of the input-referred offset of an NMOS pair of W by L um. It is read with ``load_fit(kit)`` and ``sigma_mv(fit, w, l)`` from ``nyatile.comparator.pelgrom``, and the records are ``nyatile/comparator/data/pelgrom_KIT.json``. A belongs to the difference of the two devices (the usual Pelgrom A_VT) and is sqrt(2) times the figure of one device.

Data
~~~~

- Devices are nfet_01v8 on sky130A and sg13_lv_nmos on ihp-sg13g2 at tt and 27 C, with the kits' mismatch sections. The device lines are written by ``nyatile.cells.spice`` from a pair circuit.
- Each pair is diode-connected with 4 uA into each gate, and source and bulk at ground. The figure of one sample is VGS1 - VGS2 in mV, and a data point is its sample standard deviation over seeds 1 to 100.
- One seed is one ngspice run with one thread, holding all 17 pairs, and each device draws its own mismatch. Three runs go side by side.
- The geometries cover four aspect families (W/L of 1, 4, 15 and 1/4) at about 1, 4, 16 and 36 um2, and W 2 L 1 is added for comparison with the architecture note.

Every figure in this section comes from one run of ``make pelgrom`` on a clean working tree at commit 3d6ddd4. The target runs ``python -m nyatile.comparator.mismatch --kit sky130A``, the same for ihp-sg13g2, and then ``python -m nyatile.comparator.mismatch --plot doc/figures/pelgrom.png``. Each record names its command and commit.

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
