.. Written by ``python -m nyatile.comparator.study.closure.tables`` from the study records
   nyatile/comparator/study/data/study_closure_KIT.json, and included in the comparator notes.
   Change the generator or the records, not this file.

sky130A, the designs side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: The worst of each figure over the corners of its own table below, with its corner
   :header-rows: 1

   * - Figure
     - baseline
     - buffered
   * - code-width sigma / upper bound at tt, ss_hot (LSB, bound 0.125)
     - 0.1183 / 0.1299 (miss), 0.1216 / 0.1332 (miss)
     - 0.1088 / 0.1178, 0.1093 / 0.1184
   * - array at nominal ibias, worst corner (mW, budget 1.05 on sky130A and 1.10 on ihp-sg13g2)
     - 1.532 (fs_hot) (miss)
     - 1.008 (ff_hot)
   * - converter estimate at 120% ibias, worst corner (mW, row 1.5)
     - 1.948 (fs_hot) (miss)
     - 1.416 (ff_hot)
   * - hysteresis_mv, worst gated corner (0.78)
     - 2.773 (ff_cold) (miss)
     - 0.117 (ss_hot)
   * - delay_small_ps, worst of the gated corners, ss_cold and sf_cold (4500)
     - 5295 (ss_cold) (miss)
     - 1097 (ss_hot)
   * - delay_ps, same corners (2500)
     - 1906 (ss_cold)
     - 822 (ss_hot)
   * - tau_eq with the wiring allowance, worst gated corner (ns, 1.7)
     - 1.68 (ss_hot)
     - 1.67 (ss_hot)
   * - G at tt / ss_hot
     - 3.06 / 2.98
     - 3.00 / 2.92
   * - kick_shift_mv, worst of tt and ss_hot (2.5)
     - 0.80 (ss_hot)
     - 0.66 (ss_hot)
   * - least margin of the pairs and tails (mV, 50)
     - 151 (top_fs_cold)
     - 159 (top_fs_cold)
   * - end pull, worst gated corner (LSB, 0.05)
     - -0.028 (ss_hot)
     - -0.041 (ff_cold)
   * - StrongARM energy at tt against its switched capacitance (30%)
     - 184.2 against 148.6 fJ, 24%
     - 57.8 against 50.9 fJ, 14%

sky130A, baseline: the preamp study's design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design: ``Design(name='cmp_static1', stages=(StaticStage(pair=Device(w=6.0, l=1.0, fingers=1), tail=Device(w=8.0, l=2.0, fingers=2), load=Resistor(w=0.35, l=45.0, segments=1), average=Resistor(w=0.35, l=45.0, segments=1)),), latch=StrongArm(pair=Device(w=4.0, l=0.5, fingers=1), tail=Device(w=2.0, l=0.15, fingers=1), nmos=Device(w=8.0, l=0.5, fingers=1), pmos=Device(w=4.0, l=0.5, fingers=1), reset=Device(w=0.5, l=0.15, fingers=1), reset_internal=True), hold=NandLatch(nmos=Device(w=0.5, l=0.15, fingers=1), pmos=Device(w=0.5, l=0.15, fingers=1)), extra_ports=(), buffers=None)``, 3 dummies an end, end termination ``None``, ibias 7.5 uA, vcm 1.17 V.

- power: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --workers 6`` at commit 1f3be63; 22.7 s of wall time and 115.1 s of CPU time on 6 workers.
- memory: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --workers 6`` at commit 1f3be63; 99.0 s of wall time and 330.8 s of CPU time on 6 workers.
- widths: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --workers 6`` at commit 1f3be63; 381.9 s of wall time and 2195.1 s of CPU time on 6 workers.
- margins: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --parts margins --workers 6`` at commit 2065d01; 5.6 s of wall time and 30.9 s of CPU time on 6 workers.
- endpull: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --workers 6`` at commit 1f3be63; 20.6 s of wall time and 72.7 s of CPU time on 6 workers.
- op: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --workers 6`` at commit 1f3be63; 5.0 s of wall time and 25.5 s of CPU time on 6 workers.
- kick: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --workers 6`` at commit 1f3be63; 5.4 s of wall time and 24.1 s of CPU time on 6 workers.

.. list-table:: Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV each way every cycle, and the array (mW) at nominal and 120% ibias
   :header-rows: 1

   * - Corner
     - preamp
     - latch
     - hold
     - clock
     - array
     - array at 120%
   * - tt
     - 22.09
     - 18.42
     - 0.67
     - 1.05
     - 1.453
     - 1.601
   * - ss_hot
     - 22.29
     - 19.61
     - 0.79
     - 1.06
     - 1.501
     - 1.646
   * - ff_cold
     - 21.88
     - 17.55
     - 0.62
     - 1.06
     - 1.417
     - 1.566
   * - ss_cold
     - 21.73
     - 18.01
     - 0.61
     - 0.99
     - 1.423
     - 1.570
   * - ff_hot
     - 22.41
     - 19.18
     - 1.52
     - 1.14
     - 1.517
     - 1.663
   * - sf_cold
     - 21.95
     - 17.02
     - 0.58
     - 1.02
     - 1.401
     - 1.549
   * - sf_hot
     - 22.45
     - 18.97
     - 0.95
     - 1.09
     - 1.493
     - 1.641
   * - fs_cold
     - 21.67
     - 18.13
     - 0.62
     - 1.03
     - 1.426
     - 1.572
   * - fs_hot
     - 22.24
     - 20.26
     - 1.12
     - 1.13
     - 1.532
     - 1.678
   * - ss_low_rc
     - 22.02
     - 19.23
     - 0.64
     - 1.03
     - 1.474
     - 1.624
   * - ff_high_rc
     - 22.15
     - 17.53
     - 0.80
     - 1.09
     - 1.433
     - 1.578

- Array at nominal ibias, worst corner fs_hot: 1.532 mW against 1.05 mW (miss).
- Converter at 120% ibias, worst corner fs_hot: array 1.678 mW with the ladders' and encoder's budgets (0.27 mW), 1.948 mW against 1.5 mW (miss).
- StrongARM energy a decision at tt: 184.2 fJ simulated, 148.6 fJ from its switched capacitance, a difference of 24% against 30%.

.. list-table:: Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv (limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)
   :header-rows: 1

   * - Comparator, corner
     - after low
     - after high
     - hysteresis
     - delay_small
     - delay
   * - 16, tt
     - 1.230
     - -1.270
     - 2.500 (miss)
     - 4075
     - 1696
   * - 16, ss_hot
     - 1.191
     - -1.191
     - 2.383 (miss)
     - 2706
     - 1663
   * - 16, ff_cold
     - 1.387
     - -1.387
     - 2.773 (miss)
     - 5151 (miss)
     - 1820
   * - 16, ss_cold
     - 0.801
     - -0.801
     - 1.602
     - 5295 (miss)
     - 1906
   * - 16, sf_cold
     - 1.035
     - -1.035
     - 2.070
     - 5206 (miss)
     - 1698
   * - 31, tt
     - 0.645
     - -1.855
     - 2.500 (miss)
     - 4067
     - 1697
   * - 31, ss_hot
     - 0.566
     - -1.855
     - 2.422 (miss)
     - 2718
     - 1670
   * - 31, ff_cold
     - 0.801
     - -1.973
     - 2.773 (miss)
     - 5151 (miss)
     - 1822
   * - 31, ss_cold
     - 0.215
     - -1.426
     - 1.641
     - 5293 (miss)
     - 1902
   * - 31, sf_cold
     - 0.449
     - -1.660
     - 2.109
     - 5203 (miss)
     - 1697

- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at 1.25 mV going up and low at -1.25 mV going down, a band of 2.50 mV against 2.500 mV by bisection, agreeing within 0.2 mV.

.. list-table:: Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided 90% upper bound of the sigma is held to 0.125
   :header-rows: 1

   * - Corner
     - mean
     - sigma
     - adjacent correlation
     - effective number
     - upper bound
   * - tt
     - 1.0072
     - 0.1183
     - -0.56
     - 109
     - 0.1299 (miss)
   * - ss_hot
     - 0.9890
     - 0.1216
     - -0.55
     - 113
     - 0.1332 (miss)

- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs and the tails, at every gated corner, crossing and ibias point: 151 mV (m34_tb at top_fs_cold) against 50 mV.
- End pull of comparator 31 against nine dummies (LSB): tt -0.027, ss_hot -0.028, ff_cold -0.026, limit 0.05.
- G at tt 3.06, ss_hot 2.98, ff_cold 2.99.
- tau_eq with the 5 fF wiring allowance (ns): tt 1.39, ss_hot 1.68, ff_cold 1.14, limit 1.7.
- kick_shift_mv: ss_hot 0.80 at comparator 5, tt 0.48 at comparator 5, limit 2.5.

sky130A, buffered: the StrongARM resized for energy, buffered
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design: ``Design(name='cmp_buffered', stages=(StaticStage(pair=Device(w=6.0, l=1.0, fingers=1), tail=Device(w=8.0, l=2.0, fingers=2), load=Resistor(w=0.35, l=45.0, segments=1), average=Resistor(w=0.35, l=45.0, segments=1)),), latch=StrongArm(pair=Device(w=4.0, l=0.5, fingers=1), tail=Device(w=0.5, l=0.15, fingers=1), nmos=Device(w=1.0, l=0.3, fingers=1), pmos=Device(w=1.0, l=0.3, fingers=1), reset=Device(w=0.5, l=0.15, fingers=1), reset_internal=False), hold=NandLatch(nmos=Device(w=0.5, l=0.15, fingers=1), pmos=Device(w=0.5, l=0.15, fingers=1)), extra_ports=(), buffers=Buffers(nmos=Device(w=0.42, l=0.15, fingers=1), pmos=Device(w=0.42, l=0.15, fingers=1), count=2))``, 1 dummy an end, end termination ``Resistor(w=0.35, l=45.0, segments=4)``, ibias 7.5 uA, vcm 1.17 V.

- power: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6`` at commit 1f3be63; 28.3 s of wall time and 148.8 s of CPU time on 6 workers.
- memory: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6`` at commit 1f3be63; 85.8 s of wall time and 310.8 s of CPU time on 6 workers.
- widths: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6`` at commit 1f3be63; 611.1 s of wall time and 3542.4 s of CPU time on 6 workers.
- margins: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --parts margins --workers 6`` at commit 2065d01; 5.4 s of wall time and 29.4 s of CPU time on 6 workers.
- endpull: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6`` at commit 1f3be63; 29.6 s of wall time and 115.6 s of CPU time on 6 workers.
- op: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6`` at commit 1f3be63; 5.4 s of wall time and 26.4 s of CPU time on 6 workers.
- kick: ``python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6`` at commit 1f3be63; 6.1 s of wall time and 28.4 s of CPU time on 6 workers.

.. list-table:: Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV each way every cycle, and the array (mW) at nominal and 120% ibias
   :header-rows: 1

   * - Corner
     - preamp
     - latch
     - buffers
     - hold
     - clock
     - array
     - array at 120%
   * - tt
     - 22.09
     - 5.78
     - 0.82
     - 0.67
     - 0.38
     - 0.977
     - 1.114
   * - ss_hot
     - 22.29
     - 5.99
     - 0.93
     - 0.68
     - 0.38
     - 0.994
     - 1.129
   * - ff_cold
     - 21.88
     - 5.66
     - 0.86
     - 0.64
     - 0.37
     - 0.967
     - 1.103
   * - ss_cold
     - 21.73
     - 5.52
     - 0.83
     - 0.63
     - 0.35
     - 0.956
     - 1.091
   * - ff_hot
     - 22.41
     - 6.08
     - 1.10
     - 0.71
     - 0.41
     - 1.008
     - 1.146
   * - sf_cold
     - 21.95
     - 5.43
     - 0.79
     - 0.59
     - 0.35
     - 0.957
     - 1.095
   * - sf_hot
     - 22.45
     - 6.10
     - 0.94
     - 0.66
     - 0.38
     - 1.003
     - 1.140
   * - fs_cold
     - 21.67
     - 5.48
     - 0.89
     - 0.63
     - 0.37
     - 0.955
     - 1.090
   * - fs_hot
     - 22.24
     - 6.23
     - 1.00
     - 0.80
     - 0.41
     - 1.007
     - 1.143
   * - ss_low_rc
     - 22.02
     - 6.10
     - 0.86
     - 0.65
     - 0.36
     - 0.985
     - 1.123
   * - ff_high_rc
     - 22.15
     - 5.42
     - 0.92
     - 0.61
     - 0.39
     - 0.970
     - 1.105

- Array at nominal ibias, worst corner ff_hot: 1.008 mW against 1.05 mW.
- Converter at 120% ibias, worst corner ff_hot: array 1.146 mW with the ladders' and encoder's budgets (0.27 mW), 1.416 mW against 1.5 mW.
- StrongARM energy a decision at tt: 57.8 fJ simulated, 50.9 fJ from its switched capacitance, a difference of 14% against 30%.

.. list-table:: Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv (limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)
   :header-rows: 1

   * - Comparator, corner
     - after low
     - after high
     - hysteresis
     - delay_small
     - delay
   * - 16, tt
     - -0.020
     - 0.020
     - 0.039
     - 886
     - 613
   * - 16, ss_hot
     - -0.059
     - 0.059
     - 0.117
     - 1097
     - 822
   * - 16, ff_cold
     - -0.020
     - 0.020
     - 0.039
     - 708
     - 465
   * - 16, ss_cold
     - -0.020
     - 0.020
     - 0.039
     - 1056
     - 712
   * - 16, sf_cold
     - -0.020
     - 0.020
     - 0.039
     - 924
     - 585
   * - 31, tt
     - -0.645
     - -0.645
     - 0.000
     - 885
     - 613
   * - 31, ss_hot
     - 0.254
     - 0.332
     - 0.078
     - 1093
     - 820
   * - 31, ff_cold
     - -1.191
     - -1.191
     - 0.000
     - 705
     - 466
   * - 31, ss_cold
     - -1.309
     - -1.270
     - 0.039
     - 1063
     - 711
   * - 31, sf_cold
     - -1.230
     - -1.230
     - 0.000
     - 927
     - 586

- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at -0.05 mV going up and low at 0.05 mV going down, a band of 0.10 mV against 0.039 mV by bisection, agreeing within 0.2 mV.

.. list-table:: Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided 90% upper bound of the sigma is held to 0.125
   :header-rows: 1

   * - Corner
     - mean
     - sigma
     - adjacent correlation
     - effective number
     - upper bound
   * - tt
     - 0.9944
     - 0.1088
     - -0.32
     - 145
     - 0.1178
   * - ss_hot
     - 0.9944
     - 0.1093
     - -0.31
     - 146
     - 0.1184

- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs and the tails, at every gated corner, crossing and ibias point: 159 mV (m32_tb at top_fs_cold) against 50 mV.
- End pull of comparator 31 against nine dummies (LSB): tt -0.014, ss_hot 0.030, ff_cold -0.041, limit 0.05.
- G at tt 3.00, ss_hot 2.92, ff_cold 2.93.
- tau_eq with the 5 fF wiring allowance (ns): tt 1.38, ss_hot 1.67, ff_cold 1.13, limit 1.7.
- kick_shift_mv: ss_hot 0.66 at comparator 7, tt 0.47 at comparator 26, limit 2.5.

ihp-sg13g2, the designs side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: The worst of each figure over the corners of its own table below, with its corner
   :header-rows: 1

   * - Figure
     - baseline
     - bleed
     - buffered
     - ends
     - trimmed
   * - code-width sigma / upper bound at tt, ss_hot (LSB, bound 0.125)
     - 0.1893 / 0.2062 (miss), 0.2079 / 0.2270 (miss)
     - 0.1055 / 0.1150, 0.1196 / 0.1306 (miss)
     - 0.1288 / 0.1402 (miss), 0.1464 / 0.1594 (miss)
     - 0.1084 / 0.1183, 0.1239 / 0.1353 (miss)
     - 0.1084 / 0.1183, 0.1239 / 0.1353 (miss)
   * - array at nominal ibias, worst corner (mW, budget 1.05 on sky130A and 1.10 on ihp-sg13g2)
     - 1.797 (ff_hot) (miss)
     - 1.129 (ff_hot) (miss)
     - 1.028 (ff_hot)
     - 1.139 (ff_hot) (miss)
     - 1.095 (ff_hot)
   * - converter estimate at 120% ibias, worst corner (mW, row 1.5)
     - 2.112 (ff_hot) (miss)
     - 1.476 (ff_hot)
     - 1.352 (ff_hot)
     - 1.487 (ff_hot)
     - 1.436 (ff_hot)
   * - hysteresis_mv, worst gated corner (0.78)
     - 7.773 (ss_hot) (miss)
     - 0.156 (ss_hot)
     - 0.117 (ss_hot)
     - 0.156 (ss_hot)
     - 0.156 (ss_hot)
   * - delay_small_ps, worst of the gated corners, ss_cold and sf_cold (4500)
     - 2004 (ss_hot)
     - 2202 (ss_hot)
     - 2267 (ss_hot)
     - 2227 (ss_hot)
     - 2218 (ss_hot)
   * - delay_ps, same corners (2500)
     - 1477 (ss_hot)
     - 1766 (ss_hot)
     - 1824 (ss_hot)
     - 1789 (ss_hot)
     - 1783 (ss_hot)
   * - tau_eq with the wiring allowance, worst gated corner (ns, 1.7)
     - 1.15 (ss_hot)
     - 1.67 (ss_hot)
     - 1.59 (ss_hot)
     - 1.64 (ss_hot)
     - 1.69 (ss_hot)
   * - G at tt / ss_hot
     - 1.95 / 1.66
     - 2.39 / 2.03
     - 1.92 / 1.64
     - 2.28 / 1.93
     - 2.31 / 1.96
   * - kick_shift_mv, worst of tt and ss_hot (2.5)
     - 1.60 (ss_hot)
     - 1.18 (tt)
     - 1.21 (tt)
     - 1.06 (tt)
     - 1.09 (tt)
   * - least margin of the pairs and tails (mV, 50)
     - -14 (bottom_ff_hot) (miss)
     - 44 (top_ss_cold) (miss)
     - 39 (top_ff_hot) (miss)
     - 29 (top_ff_hot) (miss)
     - 55 (bottom_ss_cold)
   * - end pull, worst gated corner (LSB, 0.05)
     - -0.019 (ss_hot)
     - -0.266 (ff_cold) (miss)
     - -0.066 (ff_cold) (miss)
     - -0.038 (ff_cold)
     - -0.268 (ff_cold) (miss)
   * - StrongARM energy at tt against its switched capacitance (30%)
     - 232.0 against 98.8 fJ, 135% (miss)
     - 83.2 against 58.0 fJ, 43% (miss)
     - 91.3 against 68.9 fJ, 33% (miss)
     - 83.8 against 58.2 fJ, 44% (miss)
     - 83.8 against 58.2 fJ, 44% (miss)

ihp-sg13g2, baseline: the preamp study's design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design: ``Design(name='cmp_static1', stages=(StaticStage(pair=Device(w=12.0, l=0.5, fingers=1), tail=Device(w=16.0, l=4.0, fingers=2), load=Resistor(w=0.5, l=43.0, segments=1), average=Resistor(w=0.5, l=43.0, segments=1)),), latch=StrongArm(pair=Device(w=4.0, l=0.5, fingers=1), tail=Device(w=2.0, l=0.13, fingers=1), nmos=Device(w=12.0, l=0.5, fingers=1), pmos=Device(w=6.0, l=0.5, fingers=1), reset=Device(w=0.5, l=0.13, fingers=1), reset_internal=True), hold=NandLatch(nmos=Device(w=0.5, l=0.13, fingers=1), pmos=Device(w=0.5, l=0.13, fingers=1)), extra_ports=(), buffers=None)``, 3 dummies an end, end termination ``None``, ibias 7.5 uA, vcm 0.67 V.

- power: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --workers 6`` at commit 1f3be63; 35.0 s of wall time and 179.9 s of CPU time on 6 workers.
- memory: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --workers 6`` at commit 1f3be63; 206.4 s of wall time and 554.3 s of CPU time on 6 workers.
- widths: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --workers 6`` at commit 1f3be63; 731.6 s of wall time and 4335.7 s of CPU time on 6 workers.
- margins: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --parts margins --workers 6`` at commit 2065d01; 7.2 s of wall time and 40.8 s of CPU time on 6 workers.
- endpull: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --workers 6`` at commit 1f3be63; 3.3 s of wall time and 13.5 s of CPU time on 6 workers.
- op: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --workers 6`` at commit 1f3be63; 7.4 s of wall time and 35.6 s of CPU time on 6 workers.
- kick: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --workers 6`` at commit 1f3be63; 6.3 s of wall time and 30.2 s of CPU time on 6 workers.

.. list-table:: Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV each way every cycle, and the array (mW) at nominal and 120% ibias
   :header-rows: 1

   * - Corner
     - preamp
     - latch
     - hold
     - clock
     - array
     - array at 120%
   * - tt
     - 17.71
     - 23.20
     - 0.51
     - 0.86
     - 1.425
     - 1.531
   * - ss_hot
     - 17.91
     - 24.54
     - 0.57
     - 0.82
     - 1.475
     - 1.578
   * - ff_cold
     - 17.81
     - 23.68
     - 0.53
     - 0.90
     - 1.446
     - 1.554
   * - ss_cold
     - 16.48
     - 19.32
     - 0.43
     - 0.82
     - 1.256
     - 1.362
   * - ff_hot
     - 19.42
     - 32.09
     - 1.55
     - 0.90
     - 1.797
     - 1.892
   * - sf_cold
     - 16.82
     - 20.86
     - 0.44
     - 0.87
     - 1.318
     - 1.422
   * - sf_hot
     - 18.20
     - 27.61
     - 0.91
     - 0.86
     - 1.592
     - 1.692
   * - fs_cold
     - 17.48
     - 21.58
     - 0.45
     - 0.87
     - 1.365
     - 1.473
   * - fs_hot
     - 18.91
     - 28.76
     - 0.92
     - 0.86
     - 1.655
     - 1.755
   * - ss_low_rc
     - 17.11
     - 21.27
     - 0.44
     - 0.82
     - 1.339
     - 1.446
   * - ff_high_rc
     - 18.26
     - 25.36
     - 0.72
     - 0.90
     - 1.520
     - 1.626

- Array at nominal ibias, worst corner ff_hot: 1.797 mW against 1.1 mW (miss).
- Converter at 120% ibias, worst corner ff_hot: array 1.892 mW with the ladders' and encoder's budgets (0.22 mW), 2.112 mW against 1.5 mW (miss).
- StrongARM energy a decision at tt: 232.0 fJ simulated, 98.8 fJ from its switched capacitance, a difference of 135% against 30% (miss).

.. list-table:: Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv (limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)
   :header-rows: 1

   * - Comparator, corner
     - after low
     - after high
     - hysteresis
     - delay_small
     - delay
   * - 16, tt
     - 3.301
     - -3.301
     - 6.602 (miss)
     - 1436
     - 1058
   * - 16, ss_hot
     - 3.809
     - -3.809
     - 7.617 (miss)
     - 2002
     - 1474
   * - 16, ff_cold
     - 3.145
     - -3.145
     - 6.289 (miss)
     - 1080
     - 791
   * - 16, ss_cold
     - 1.465
     - -1.465
     - 2.930
     - 1508
     - 1119
   * - 16, sf_cold
     - 2.012
     - -2.012
     - 4.023
     - 1275
     - 939
   * - 31, tt
     - 2.793
     - -3.848
     - 6.641 (miss)
     - 1442
     - 1060
   * - 31, ss_hot
     - 3.379
     - -4.395
     - 7.773 (miss)
     - 2004
     - 1477
   * - 31, ff_cold
     - 2.676
     - -3.691
     - 6.367 (miss)
     - 1085
     - 794
   * - 31, ss_cold
     - 0.996
     - -1.934
     - 2.930
     - 1518
     - 1122
   * - 31, sf_cold
     - 1.582
     - -2.520
     - 4.102
     - 1277
     - 941

- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at 3.25 mV going up and low at -3.25 mV going down, a band of 6.50 mV against 6.602 mV by bisection, agreeing within 0.2 mV.

.. list-table:: Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided 90% upper bound of the sigma is held to 0.125
   :header-rows: 1

   * - Corner
     - mean
     - sigma
     - adjacent correlation
     - effective number
     - upper bound
   * - tt
     - 0.9931
     - 0.1893
     - -0.47
     - 127
     - 0.2062 (miss)
   * - ss_hot
     - 0.9947
     - 0.2079
     - -0.46
     - 122
     - 0.2270 (miss)

- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs and the tails, at every gated corner, crossing and ibias point: -14 mV (mm2_d at bottom_ff_hot) against 50 mV (miss).
- End pull of comparator 31 against nine dummies (LSB): tt -0.019, ss_hot -0.019, ff_cold -0.018, limit 0.05.
- G at tt 1.95, ss_hot 1.66, ff_cold 2.20.
- tau_eq with the 5 fF wiring allowance (ns): tt 1.07, ss_hot 1.15, ff_cold 0.99, limit 1.7.
- kick_shift_mv: ss_hot 1.60 at comparator 28, tt 1.53 at comparator 28, limit 2.5.

ihp-sg13g2, bleed: a bleed beside the loads, more tail current and a StrongARM sized with the preamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design: ``Design(name='cmp_bleed', stages=(StaticStage(pair=Device(w=12.0, l=0.5, fingers=1), tail=Device(w=16.0, l=4.0, fingers=2), load=Resistor(w=0.5, l=51.0, segments=1), average=Resistor(w=0.5, l=24.0, segments=1), bleed=Bleed(source=Device(w=12.0, l=0.5, fingers=1), mirror=Device(w=6.5, l=4.0, fingers=1), diode=Device(w=6.0, l=0.5, fingers=1))),), latch=StrongArm(pair=Device(w=6.0, l=0.5, fingers=1), tail=Device(w=0.5, l=1.0, fingers=1), nmos=Device(w=4.0, l=0.3, fingers=1), pmos=Device(w=1.0, l=0.3, fingers=1), reset=Device(w=0.5, l=0.13, fingers=1), reset_internal=False), hold=NandLatch(nmos=Device(w=0.5, l=0.13, fingers=1), pmos=Device(w=0.5, l=0.13, fingers=1)), extra_ports=(), buffers=Buffers(nmos=Device(w=0.3, l=0.13, fingers=1), pmos=Device(w=0.3, l=0.13, fingers=1), count=2))``, 1 dummy an end, end termination ``Resistor(w=0.5, l=51.0, segments=4)``, ibias 9.0 uA, vcm 0.67 V.

- power: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 2`` at commit 3dba966; 109.7 s of wall time and 212.8 s of CPU time on 2 workers.
- memory: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 2`` at commit 3dba966; 302.5 s of wall time and 527.7 s of CPU time on 2 workers.
- widths: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 2`` at commit 3dba966; 3678.1 s of wall time and 5852.3 s of CPU time on 2 workers. Decks run again whole after ngspice stopped them on a time step, with the option that ran to the end: widths_tt_13 (gear), widths_tt_15 (gear), widths_tt_21 (rshunt), widths_tt_9 (rshunt).
- margins: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 2`` at commit 3dba966; 14.7 s of wall time and 28.4 s of CPU time on 2 workers.
- endpull: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 2`` at commit 3dba966; 7.2 s of wall time and 12.1 s of CPU time on 2 workers.
- op: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 2`` at commit 3dba966; 14.0 s of wall time and 25.9 s of CPU time on 2 workers.
- kick: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 2`` at commit 3dba966; 17.2 s of wall time and 30.1 s of CPU time on 2 workers.

.. list-table:: Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV each way every cycle, and the array (mW) at nominal and 120% ibias
   :header-rows: 1

   * - Corner
     - preamp
     - latch
     - buffers
     - hold
     - clock
     - reference
     - array
     - array at 120%
   * - tt
     - 21.19
     - 8.32
     - 0.55
     - 0.44
     - 0.65
     - 1.59
     - 1.019
     - 1.143
   * - ss_hot
     - 21.31
     - 7.76
     - 0.57
     - 0.44
     - 0.61
     - 1.71
     - 1.006
     - 1.130
   * - ff_cold
     - 21.40
     - 8.91
     - 0.66
     - 0.40
     - 0.72
     - 1.52
     - 1.049
     - 1.176
   * - ss_cold
     - 19.84
     - 7.46
     - 0.54
     - 0.42
     - 0.61
     - 1.34
     - 0.946
     - 1.064
   * - ff_hot
     - 22.89
     - 9.33
     - 1.14
     - 0.51
     - 0.70
     - 1.89
     - 1.129
     - 1.256
   * - sf_cold
     - 20.25
     - 7.81
     - 0.52
     - 0.45
     - 0.65
     - 1.41
     - 0.971
     - 1.093
   * - sf_hot
     - 21.64
     - 8.32
     - 0.77
     - 0.46
     - 0.64
     - 1.77
     - 1.042
     - 1.168
   * - fs_cold
     - 21.02
     - 8.35
     - 0.57
     - 0.43
     - 0.68
     - 1.45
     - 1.016
     - 1.139
   * - fs_hot
     - 22.38
     - 8.90
     - 0.79
     - 0.45
     - 0.67
     - 1.81
     - 1.085
     - 1.212
   * - ss_low_rc
     - 20.49
     - 7.84
     - 0.52
     - 0.43
     - 0.59
     - 1.51
     - 0.978
     - 1.101
   * - ff_high_rc
     - 21.84
     - 8.79
     - 0.74
     - 0.43
     - 0.71
     - 1.67
     - 1.063
     - 1.189

- Array at nominal ibias, worst corner ff_hot: 1.129 mW against 1.1 mW (miss).
- Converter at 120% ibias, worst corner ff_hot: array 1.256 mW with the ladders' and encoder's budgets (0.22 mW), 1.476 mW against 1.5 mW.
- StrongARM energy a decision at tt: 83.2 fJ simulated, 58.0 fJ from its switched capacitance, a difference of 43% against 30% (miss).

.. list-table:: Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv (limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)
   :header-rows: 1

   * - Comparator, corner
     - after low
     - after high
     - hysteresis
     - delay_small
     - delay
   * - 16, tt
     - -0.020
     - 0.020
     - 0.039
     - 1450
     - 1153
   * - 16, ss_hot
     - -0.059
     - 0.098
     - 0.156
     - 2193
     - 1754
   * - 16, ff_cold
     - -0.020
     - 0.020
     - 0.039
     - 1020
     - 810
   * - 16, ss_cold
     - -0.020
     - 0.020
     - 0.039
     - 1576
     - 1216
   * - 16, sf_cold
     - -0.020
     - 0.020
     - 0.039
     - 1249
     - 985
   * - 31, tt
     - -6.426
     - -6.348
     - 0.078
     - 1463
     - 1162
   * - 31, ss_hot
     - -5.566
     - -5.410
     - 0.156
     - 2202
     - 1766
   * - 31, ff_cold
     - -6.895
     - -6.895
     - 0.000
     - 1021
     - 814
   * - 31, ss_cold
     - -7.090
     - -7.051
     - 0.039
     - 1585
     - 1222
   * - 31, sf_cold
     - -6.973
     - -6.973
     - 0.000
     - 1251
     - 989

- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at -0.05 mV going up and low at 0.05 mV going down, a band of 0.10 mV against 0.039 mV by bisection, agreeing within 0.2 mV.

.. list-table:: Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided 90% upper bound of the sigma is held to 0.125
   :header-rows: 1

   * - Corner
     - mean
     - sigma
     - adjacent correlation
     - effective number
     - upper bound
   * - tt
     - 0.9776
     - 0.1055
     - -0.50
     - 124
     - 0.1150
   * - ss_hot
     - 0.9786
     - 0.1196
     - -0.52
     - 121
     - 0.1306 (miss)

- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs and the tails, at every gated corner, crossing and ibias point: 44 mV (m32_tb at top_ss_cold) against 50 mV (miss).
- Least margin of a bleed, at the same places and points, which no rule judges: 7 mV (m32_pn at top_sf_hot).
- End pull of comparator 31 against nine dummies (LSB): tt -0.247 (miss), ss_hot -0.212 (miss), ff_cold -0.266 (miss), limit 0.05.
- G at tt 2.39, ss_hot 2.03, ff_cold 2.70.
- tau_eq with the 5 fF wiring allowance (ns): tt 1.55, ss_hot 1.67, ff_cold 1.45, limit 1.7.
- Bleed of one output at tt: 2.72 uA of the 9.68 uA that the load node collects; pbias branch of the reference 1.47 uA. Least bleed margin of comparator 31 over the corners and ibias points, which no rule judges: 19 mV (sf_hot).
- kick_shift_mv: ss_hot 0.85 at comparator 5, tt 1.18 at comparator 4, limit 2.5.

ihp-sg13g2, buffered: the StrongARM resized for energy, buffered
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design: ``Design(name='cmp_buffered', stages=(StaticStage(pair=Device(w=12.0, l=0.5, fingers=1), tail=Device(w=16.0, l=4.0, fingers=2), load=Resistor(w=0.5, l=43.0, segments=1), average=Resistor(w=0.5, l=43.0, segments=1), bleed=None),), latch=StrongArm(pair=Device(w=8.0, l=0.5, fingers=1), tail=Device(w=0.5, l=1.0, fingers=1), nmos=Device(w=3.0, l=0.3, fingers=1), pmos=Device(w=1.0, l=0.3, fingers=1), reset=Device(w=0.5, l=0.13, fingers=1), reset_internal=False), hold=NandLatch(nmos=Device(w=0.5, l=0.13, fingers=1), pmos=Device(w=0.5, l=0.13, fingers=1)), extra_ports=(), buffers=Buffers(nmos=Device(w=0.3, l=0.13, fingers=1), pmos=Device(w=0.3, l=0.13, fingers=1), count=2))``, 1 dummy an end, end termination ``Resistor(w=0.5, l=43.0, segments=4)``, ibias 7.5 uA, vcm 0.67 V.

- power: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 3`` at commit 3dba966; 72.6 s of wall time and 192.9 s of CPU time on 3 workers.
- memory: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 3`` at commit 3dba966; 228.5 s of wall time and 549.2 s of CPU time on 3 workers.
- widths: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 3`` at commit 3dba966; 2179.0 s of wall time and 5593.8 s of CPU time on 3 workers. Decks run again whole after ngspice stopped them on a time step, with the option that ran to the end: widths_tt_1 (gear), widths_tt_3 (gear), widths_tt_6 (gear).
- margins: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 3`` at commit 3dba966; 10.7 s of wall time and 31.3 s of CPU time on 3 workers.
- endpull: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 3`` at commit 3dba966; 4.8 s of wall time and 10.7 s of CPU time on 3 workers.
- op: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 3`` at commit 3dba966; 8.2 s of wall time and 23.3 s of CPU time on 3 workers.
- kick: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 3`` at commit 3dba966; 10.6 s of wall time and 25.4 s of CPU time on 3 workers.

.. list-table:: Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV each way every cycle, and the array (mW) at nominal and 120% ibias
   :header-rows: 1

   * - Corner
     - preamp
     - latch
     - buffers
     - hold
     - clock
     - array
     - array at 120%
   * - tt
     - 17.71
     - 9.13
     - 0.59
     - 0.43
     - 0.65
     - 0.927
     - 1.028
   * - ss_hot
     - 17.91
     - 8.24
     - 0.59
     - 0.45
     - 0.60
     - 0.905
     - 1.007
   * - ff_cold
     - 17.81
     - 10.01
     - 0.63
     - 0.45
     - 0.71
     - 0.962
     - 1.064
   * - ss_cold
     - 16.48
     - 8.32
     - 0.51
     - 0.42
     - 0.61
     - 0.858
     - 0.955
   * - ff_hot
     - 19.42
     - 9.95
     - 1.12
     - 0.48
     - 0.69
     - 1.028
     - 1.132
   * - sf_cold
     - 16.82
     - 8.70
     - 0.51
     - 0.45
     - 0.64
     - 0.883
     - 0.981
   * - sf_hot
     - 18.20
     - 8.86
     - 0.79
     - 0.44
     - 0.63
     - 0.941
     - 1.044
   * - fs_cold
     - 17.48
     - 9.34
     - 0.58
     - 0.43
     - 0.67
     - 0.926
     - 1.027
   * - fs_hot
     - 18.91
     - 9.52
     - 0.80
     - 0.45
     - 0.67
     - 0.987
     - 1.090
   * - ss_low_rc
     - 17.11
     - 8.63
     - 0.54
     - 0.43
     - 0.59
     - 0.888
     - 0.989
   * - ff_high_rc
     - 18.26
     - 9.60
     - 0.71
     - 0.43
     - 0.70
     - 0.966
     - 1.068

- Array at nominal ibias, worst corner ff_hot: 1.028 mW against 1.1 mW.
- Converter at 120% ibias, worst corner ff_hot: array 1.132 mW with the ladders' and encoder's budgets (0.22 mW), 1.352 mW against 1.5 mW.
- StrongARM energy a decision at tt: 91.3 fJ simulated, 68.9 fJ from its switched capacitance, a difference of 33% against 30% (miss).

.. list-table:: Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv (limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)
   :header-rows: 1

   * - Comparator, corner
     - after low
     - after high
     - hysteresis
     - delay_small
     - delay
   * - 16, tt
     - -0.020
     - 0.020
     - 0.039
     - 1502
     - 1189
   * - 16, ss_hot
     - -0.059
     - 0.059
     - 0.117
     - 2249
     - 1807
   * - 16, ff_cold
     - -0.020
     - -0.020
     - 0.000
     - 1048
     - 832
   * - 16, ss_cold
     - -0.020
     - 0.020
     - 0.039
     - 1630
     - 1250
   * - 16, sf_cold
     - -0.020
     - -0.020
     - 0.000
     - 1289
     - 1013
   * - 31, tt
     - -2.207
     - -2.246
     - 0.039
     - 1510
     - 1200
   * - 31, ss_hot
     - -1.113
     - -0.996
     - 0.117
     - 2267
     - 1824
   * - 31, ff_cold
     - -2.910
     - -2.910
     - 0.000
     - 1054
     - 842
   * - 31, ss_cold
     - -2.988
     - -2.949
     - 0.039
     - 1648
     - 1261
   * - 31, sf_cold
     - -2.832
     - -2.871
     - 0.039
     - 1301
     - 1023

- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at -0.05 mV going up and low at 0.05 mV going down, a band of 0.10 mV against 0.039 mV by bisection, agreeing within 0.2 mV.

.. list-table:: Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided 90% upper bound of the sigma is held to 0.125
   :header-rows: 1

   * - Corner
     - mean
     - sigma
     - adjacent correlation
     - effective number
     - upper bound
   * - tt
     - 0.9887
     - 0.1288
     - -0.35
     - 131
     - 0.1402 (miss)
   * - ss_hot
     - 0.9886
     - 0.1464
     - -0.37
     - 129
     - 0.1594 (miss)

- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs and the tails, at every gated corner, crossing and ibias point: 39 mV (m32_b at top_ff_hot) against 50 mV (miss).
- End pull of comparator 31 against nine dummies (LSB): tt -0.038, ss_hot 0.008, ff_cold -0.066 (miss), limit 0.05.
- G at tt 1.92, ss_hot 1.64, ff_cold 2.17.
- tau_eq with the 5 fF wiring allowance (ns): tt 1.51, ss_hot 1.59, ff_cold 1.41, limit 1.7.
- kick_shift_mv: ss_hot 0.99 at comparator 5, tt 1.21 at comparator 5, limit 2.5.

ihp-sg13g2, ends: the trimmed design with two dummies an end and a termination of one resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design: ``Design(name='cmp_bleed', stages=(StaticStage(pair=Device(w=12.0, l=0.5, fingers=1), tail=Device(w=16.0, l=4.0, fingers=2), load=Resistor(w=0.5, l=51.0, segments=1), average=Resistor(w=0.5, l=24.0, segments=1), bleed=Bleed(source=Device(w=12.0, l=0.5, fingers=1), mirror=Device(w=6.5, l=4.0, fingers=1), diode=Device(w=6.0, l=0.5, fingers=1))),), latch=StrongArm(pair=Device(w=6.0, l=0.5, fingers=1), tail=Device(w=0.5, l=1.0, fingers=1), nmos=Device(w=4.0, l=0.3, fingers=1), pmos=Device(w=1.0, l=0.3, fingers=1), reset=Device(w=0.5, l=0.13, fingers=1), reset_internal=False), hold=NandLatch(nmos=Device(w=0.5, l=0.13, fingers=1), pmos=Device(w=0.5, l=0.13, fingers=1)), extra_ports=(), buffers=Buffers(nmos=Device(w=0.3, l=0.13, fingers=1), pmos=Device(w=0.3, l=0.13, fingers=1), count=2))``, 2 dummies an end, end termination ``Resistor(w=0.5, l=47.0, segments=1)``, ibias 8.5 uA, vcm 0.68 V.

- power: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6`` at commit a4edfac; 44.3 s of wall time and 230.5 s of CPU time on 6 workers.
- memory: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6`` at commit a4edfac; 186.3 s of wall time and 636.0 s of CPU time on 6 workers.
- widths: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6`` at commit a4edfac; 1246.7 s of wall time and 6119.8 s of CPU time on 6 workers. Decks run again whole after ngspice stopped them on a time step, with the option that ran to the end: widths_tt_11 (gear), widths_tt_5 (gear).
- margins: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6`` at commit a4edfac; 5.5 s of wall time and 29.6 s of CPU time on 6 workers.
- endpull: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6`` at commit a4edfac; 2.2 s of wall time and 10.9 s of CPU time on 6 workers.
- op: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6`` at commit a4edfac; 4.2 s of wall time and 21.0 s of CPU time on 6 workers.
- kick: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6`` at commit a4edfac; 5.6 s of wall time and 25.7 s of CPU time on 6 workers.

.. list-table:: Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV each way every cycle, and the array (mW) at nominal and 120% ibias
   :header-rows: 1

   * - Corner
     - preamp
     - latch
     - buffers
     - hold
     - clock
     - reference
     - array
     - array at 120%
   * - tt
     - 20.16
     - 8.38
     - 0.55
     - 0.44
     - 0.65
     - 1.50
     - 1.027
     - 1.152
   * - ss_hot
     - 20.28
     - 7.82
     - 0.57
     - 0.45
     - 0.61
     - 1.62
     - 1.013
     - 1.139
   * - ff_cold
     - 20.36
     - 8.97
     - 0.65
     - 0.41
     - 0.72
     - 1.43
     - 1.056
     - 1.185
   * - ss_cold
     - 18.88
     - 7.52
     - 0.54
     - 0.42
     - 0.61
     - 1.26
     - 0.953
     - 1.072
   * - ff_hot
     - 21.83
     - 9.39
     - 1.14
     - 0.49
     - 0.70
     - 1.79
     - 1.139
     - 1.267
   * - sf_cold
     - 19.26
     - 7.87
     - 0.53
     - 0.44
     - 0.65
     - 1.33
     - 0.979
     - 1.101
   * - sf_hot
     - 20.59
     - 8.37
     - 0.78
     - 0.46
     - 0.64
     - 1.67
     - 1.049
     - 1.177
   * - fs_cold
     - 20.00
     - 8.41
     - 0.57
     - 0.44
     - 0.68
     - 1.36
     - 1.024
     - 1.148
   * - fs_hot
     - 21.32
     - 8.95
     - 0.80
     - 0.46
     - 0.67
     - 1.71
     - 1.094
     - 1.222
   * - ss_low_rc
     - 19.49
     - 7.89
     - 0.52
     - 0.44
     - 0.59
     - 1.42
     - 0.985
     - 1.109
   * - ff_high_rc
     - 20.78
     - 8.86
     - 0.75
     - 0.43
     - 0.71
     - 1.58
     - 1.071
     - 1.198

- Array at nominal ibias, worst corner ff_hot: 1.139 mW against 1.1 mW (miss).
- Converter at 120% ibias, worst corner ff_hot: array 1.267 mW with the ladders' and encoder's budgets (0.22 mW), 1.487 mW against 1.5 mW.
- StrongARM energy a decision at tt: 83.8 fJ simulated, 58.2 fJ from its switched capacitance, a difference of 44% against 30% (miss).

.. list-table:: Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv (limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)
   :header-rows: 1

   * - Comparator, corner
     - after low
     - after high
     - hysteresis
     - delay_small
     - delay
   * - 16, tt
     - -0.020
     - 0.020
     - 0.039
     - 1461
     - 1164
   * - 16, ss_hot
     - -0.059
     - 0.098
     - 0.156
     - 2209
     - 1771
   * - 16, ff_cold
     - -0.020
     - 0.020
     - 0.039
     - 1027
     - 817
   * - 16, ss_cold
     - -0.020
     - 0.020
     - 0.039
     - 1587
     - 1226
   * - 16, sf_cold
     - -0.020
     - 0.020
     - 0.039
     - 1258
     - 993
   * - 31, tt
     - -0.957
     - -0.918
     - 0.039
     - 1475
     - 1175
   * - 31, ss_hot
     - -0.137
     - -0.020
     - 0.117
     - 2227
     - 1789
   * - 31, ff_cold
     - -1.387
     - -1.387
     - 0.000
     - 1032
     - 824
   * - 31, ss_cold
     - -1.543
     - -1.543
     - 0.000
     - 1596
     - 1236
   * - 31, sf_cold
     - -1.426
     - -1.465
     - 0.039
     - 1264
     - 1001

- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at -0.05 mV going up and low at 0.05 mV going down, a band of 0.10 mV against 0.039 mV by bisection, agreeing within 0.2 mV.

.. list-table:: Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided 90% upper bound of the sigma is held to 0.125
   :header-rows: 1

   * - Corner
     - mean
     - sigma
     - adjacent correlation
     - effective number
     - upper bound
   * - tt
     - 0.9777
     - 0.1084
     - -0.50
     - 124
     - 0.1183
   * - ss_hot
     - 0.9784
     - 0.1239
     - -0.53
     - 121
     - 0.1353 (miss)

- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs and the tails, at every gated corner, crossing and ibias point: 29 mV (m33_b at top_ff_hot) against 50 mV (miss).
- Least margin of a bleed, at the same places and points, which no rule judges: -52 mV (mm1_pp at bottom_sf_hot).
- End pull of comparator 31 against nine dummies (LSB): tt -0.013, ss_hot 0.032, ff_cold -0.038, limit 0.05.
- G at tt 2.28, ss_hot 1.93, ff_cold 2.56.
- tau_eq with the 5 fF wiring allowance (ns): tt 1.52, ss_hot 1.64, ff_cold 1.41, limit 1.7.
- Bleed of one output at tt: 2.56 uA of the 9.21 uA that the load node collects; pbias branch of the reference 1.39 uA. Least bleed margin of comparator 31 over the corners and ibias points, which no rule judges: 16 mV (sf_hot).
- kick_shift_mv: ss_hot 0.78 at comparator 5, tt 1.06 at comparator 4, limit 2.5.

ihp-sg13g2, trimmed: the bleed design at 8.5 uA a tail and 0.68 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design: ``Design(name='cmp_bleed', stages=(StaticStage(pair=Device(w=12.0, l=0.5, fingers=1), tail=Device(w=16.0, l=4.0, fingers=2), load=Resistor(w=0.5, l=51.0, segments=1), average=Resistor(w=0.5, l=24.0, segments=1), bleed=Bleed(source=Device(w=12.0, l=0.5, fingers=1), mirror=Device(w=6.5, l=4.0, fingers=1), diode=Device(w=6.0, l=0.5, fingers=1))),), latch=StrongArm(pair=Device(w=6.0, l=0.5, fingers=1), tail=Device(w=0.5, l=1.0, fingers=1), nmos=Device(w=4.0, l=0.3, fingers=1), pmos=Device(w=1.0, l=0.3, fingers=1), reset=Device(w=0.5, l=0.13, fingers=1), reset_internal=False), hold=NandLatch(nmos=Device(w=0.5, l=0.13, fingers=1), pmos=Device(w=0.5, l=0.13, fingers=1)), extra_ports=(), buffers=Buffers(nmos=Device(w=0.3, l=0.13, fingers=1), pmos=Device(w=0.3, l=0.13, fingers=1), count=2))``, 1 dummy an end, end termination ``Resistor(w=0.5, l=51.0, segments=4)``, ibias 8.5 uA, vcm 0.68 V.

- power: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 3`` at commit 3dba966; 86.3 s of wall time and 217.9 s of CPU time on 3 workers.
- memory: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 3`` at commit 3dba966; 227.8 s of wall time and 542.3 s of CPU time on 3 workers.
- widths: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 3`` at commit 3dba966; 2174.7 s of wall time and 5834.1 s of CPU time on 3 workers. Decks run again whole after ngspice stopped them on a time step, with the option that ran to the end: widths_tt_11 (gear), widths_tt_5 (gear).
- margins: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 3`` at commit 3dba966; 9.9 s of wall time and 28.2 s of CPU time on 3 workers.
- endpull: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 3`` at commit 3dba966; 4.8 s of wall time and 10.9 s of CPU time on 3 workers.
- op: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 3`` at commit 3dba966; 6.4 s of wall time and 17.6 s of CPU time on 3 workers.
- kick: ``python -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 3`` at commit 3dba966; 10.0 s of wall time and 24.3 s of CPU time on 3 workers.

.. list-table:: Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV each way every cycle, and the array (mW) at nominal and 120% ibias
   :header-rows: 1

   * - Corner
     - preamp
     - latch
     - buffers
     - hold
     - clock
     - reference
     - array
     - array at 120%
   * - tt
     - 20.16
     - 8.38
     - 0.55
     - 0.44
     - 0.65
     - 1.50
     - 0.986
     - 1.104
   * - ss_hot
     - 20.28
     - 7.82
     - 0.57
     - 0.45
     - 0.61
     - 1.62
     - 0.973
     - 1.091
   * - ff_cold
     - 20.36
     - 8.97
     - 0.65
     - 0.41
     - 0.72
     - 1.43
     - 1.016
     - 1.137
   * - ss_cold
     - 18.88
     - 7.52
     - 0.54
     - 0.42
     - 0.61
     - 1.26
     - 0.915
     - 1.028
   * - ff_hot
     - 21.83
     - 9.39
     - 1.14
     - 0.49
     - 0.70
     - 1.79
     - 1.095
     - 1.216
   * - sf_cold
     - 19.26
     - 7.87
     - 0.53
     - 0.44
     - 0.65
     - 1.33
     - 0.940
     - 1.055
   * - sf_hot
     - 20.59
     - 8.37
     - 0.78
     - 0.46
     - 0.64
     - 1.67
     - 1.008
     - 1.128
   * - fs_cold
     - 20.00
     - 8.41
     - 0.57
     - 0.44
     - 0.68
     - 1.36
     - 0.984
     - 1.101
   * - fs_hot
     - 21.32
     - 8.95
     - 0.80
     - 0.46
     - 0.67
     - 1.71
     - 1.052
     - 1.172
   * - ss_low_rc
     - 19.49
     - 7.89
     - 0.52
     - 0.44
     - 0.59
     - 1.42
     - 0.946
     - 1.062
   * - ff_high_rc
     - 20.78
     - 8.86
     - 0.75
     - 0.43
     - 0.71
     - 1.58
     - 1.030
     - 1.149

- Array at nominal ibias, worst corner ff_hot: 1.095 mW against 1.1 mW.
- Converter at 120% ibias, worst corner ff_hot: array 1.216 mW with the ladders' and encoder's budgets (0.22 mW), 1.436 mW against 1.5 mW.
- StrongARM energy a decision at tt: 83.8 fJ simulated, 58.2 fJ from its switched capacitance, a difference of 44% against 30% (miss).

.. list-table:: Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv (limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)
   :header-rows: 1

   * - Comparator, corner
     - after low
     - after high
     - hysteresis
     - delay_small
     - delay
   * - 16, tt
     - -0.020
     - 0.020
     - 0.039
     - 1461
     - 1164
   * - 16, ss_hot
     - -0.059
     - 0.098
     - 0.156
     - 2209
     - 1771
   * - 16, ff_cold
     - -0.020
     - 0.020
     - 0.039
     - 1027
     - 817
   * - 16, ss_cold
     - -0.020
     - 0.020
     - 0.039
     - 1587
     - 1226
   * - 16, sf_cold
     - -0.020
     - 0.020
     - 0.039
     - 1258
     - 993
   * - 31, tt
     - -6.465
     - -6.426
     - 0.039
     - 1470
     - 1172
   * - 31, ss_hot
     - -5.645
     - -5.488
     - 0.156
     - 2218
     - 1783
   * - 31, ff_cold
     - -6.973
     - -6.934
     - 0.039
     - 1029
     - 822
   * - 31, ss_cold
     - -7.168
     - -7.129
     - 0.039
     - 1593
     - 1233
   * - 31, sf_cold
     - -7.012
     - -7.012
     - 0.000
     - 1264
     - 999

- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at -0.05 mV going up and low at 0.05 mV going down, a band of 0.10 mV against 0.039 mV by bisection, agreeing within 0.2 mV.

.. list-table:: Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided 90% upper bound of the sigma is held to 0.125
   :header-rows: 1

   * - Corner
     - mean
     - sigma
     - adjacent correlation
     - effective number
     - upper bound
   * - tt
     - 0.9777
     - 0.1084
     - -0.50
     - 124
     - 0.1183
   * - ss_hot
     - 0.9784
     - 0.1239
     - -0.53
     - 121
     - 0.1353 (miss)

- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs and the tails, at every gated corner, crossing and ibias point: 55 mV (m0_ta at bottom_ss_cold) against 50 mV.
- Least margin of a bleed, at the same places and points, which no rule judges: 0 mV (m0_pp at bottom_sf_hot).
- End pull of comparator 31 against nine dummies (LSB): tt -0.250 (miss), ss_hot -0.215 (miss), ff_cold -0.268 (miss), limit 0.05.
- G at tt 2.31, ss_hot 1.96, ff_cold 2.60.
- tau_eq with the 5 fF wiring allowance (ns): tt 1.58, ss_hot 1.69, ff_cold 1.45, limit 1.7.
- Bleed of one output at tt: 2.56 uA of the 9.21 uA that the load node collects; pbias branch of the reference 1.39 uA. Least bleed margin of comparator 31 over the corners and ibias points, which no rule judges: 12 mV (sf_hot).
- kick_shift_mv: ss_hot 0.83 at comparator 5, tt 1.09 at comparator 27, limit 2.5.
