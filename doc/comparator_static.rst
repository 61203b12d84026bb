.. Written by ``python -m nyatile.comparator.study.static.tables`` from the study records
   nyatile/comparator/study/data/study_static_KIT.json, and included in the comparator notes.
   Change the generator or the records, not this file.

sky130A, candidate 1: one averaged static stage
"""""""""""""""""""""""""""""""""""""""""""""""

Design, sizes in um:

- stage 1: inputs W 6 L 1, tails W 8 L 2, 2 fingers, loads 0.35 by 45, averaging resistors 0.35 by 45
- StrongARM: pair W 4 L 0.5, tail W 2 L 0.15, cross-coupled NMOS W 8 L 0.5 and PMOS W 4 L 0.5, reset W 0.5 L 0.15
- SR latch: NMOS W 0.5 L 0.15, PMOS W 0.5 L 0.15
- ibias 7.5 uA, vcm 1.17 V, 3 dummies per end

Run: ``python -m nyatile.comparator.study.static.run --kit sky130A --candidate 1`` at commit 96787a8; wall time 441.1 s.

.. list-table:: Operating figures (power limit 0.85 mW)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - G, DC gain to the latch input
     - 3.06
     - 2.98
     - 2.99
   * - tau_eq (ns), limit 1.7
     - 1.17
     - 1.43
     - 0.96
   * - tau_eq with the 5 fF wiring allowance (ns)
     - 1.39
     - 1.68
     - 1.14
   * - hand tau from R_load and C_out (ns)
     - 1.24
     - 1.50
     - 1.02
   * - power of every preamp stage with dummies (mW)
     - 0.827
     - 0.835
     - 0.820
   * - tail current, each tail (uA)
     - 7.35
     - 7.42
     - 7.28
   * - stage 1 load drop (V)
     - 0.336
     - 0.396
     - 0.286
   * - stage 1 R_load, read at the operating point (kohm)
     - 45.7
     - 53.4
     - 39.2
   * - saturation margin of pair A, B, tail (mV)
     - 473, 789, 202
     - 357, 674, 204
     - 562, 878, 201

.. list-table:: C_out by part, fF on one output
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
   * - stage 1, averaging resistors
     - 1.6
     - 2.0
   * - stage 1, latch input
     - 16.5
     - 16.1
   * - stage 1, load
     - 0.8
     - 1.0
   * - stage 1, pair Cgd
     - 3.0
     - 2.9
   * - stage 1, pair drains
     - 5.1
     - 6.0
   * - stage 1, sum
     - 27.0
     - 28.1
   * - stage 1, wiring allowance (not in the sum)
     - 5.0
     - 5.0

.. list-table:: Offset shares, sigma in mV, input-referred
   :header-rows: 1

   * - Share
     - tt
     - ss_hot
   * - pair A, limit 1.5
     - 1.04
     - 1.05
   * - pair B, limit 1.5
     - 0.99
     - 1.00
   * - loads, limit 0.8
     - 0.41
     - 0.50
   * - tails and the rest of the preamp
     - 0.18
     - not resolved, the counted shares exceed the preamp spread
   * - StrongARM and SR latch over G, limit 1.0
     - 1.77 (miss)
     - 1.83 (miss)
   * - root sum of the shares
     - 2.32
     - 2.39
   * - preamp alone, Monte Carlo
     - 1.51
     - 1.51
   * - Monte Carlo total, 30 samples, design target 2.5 at tt
     - 2.12
     - 2.38
   * - Monte Carlo mean
     - -0.29
     - -0.48
   * - one pair alone, measured, before averaging
     - 1.95
     - 1.97
   * - one pair by the mismatch fit at 4 uA and tt
     - 2.12
     - 2.12
   * - averaging weight of pair A, of pair B
     - 0.532, 0.510
     - 0.530, 0.509

.. list-table:: Kick through the two-string ladder model (32 segments of 100 ohm, 0.25 pF a tap)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - kick_shift_mv, limit 2.5
     - 0.48
     - 0.80
   * - comparator with the largest shift
     - 5
     - 5
   * - comparator 31, largest charge at rp (fC)
     - 0.5
     - 0.6
   * - comparator 16, largest charge at rp (fC)
     - 0.5
     - 0.5
   * - comparator 1, largest charge at rp (fC)
     - 0.5
     - 0.5

.. list-table:: Figures over the corners
   :header-rows: 1

   * - Figure
     - Value
   * - hand tau against tau_eq at tt, limit 30%
     - 5.2%
   * - tail current spread over the corners, limit 1.2
     - 1.037
   * - least saturation margin of comparator 31 over the corners, limit 50 mV
     - 163.9 mV (fs_cold tail)
   * - load drop at 120% ibias, worst
     - 0.476 V (ff_high_rc_ibias120), limit 0.58 V
   * - end pull on comparator 31 by dummies per end (LSB), limit 0.05
     - 1: -0.211, 2: -0.074, 3: -0.024, 4: -0.008, 5: -0.003
   * - dummies per end, needed and used
     - 3, 3
   * - references of the top dummy beyond vrefp
     - 25.0 mV
   * - S1A at half width in every comparator, offset shift at comparator 31
     - 28.54 mV
   * - half-width fault, mean plus 3 sigma against 12 mV
     - 34.59 mV, fails offset_spread
   * - half-width pair device in comparator 16, largest code width change
     - 0.476 LSB against a code width sigma of 0.112
   * - chance that 30 samples catch it past 0.5 LSB
     - 1.0000
   * - CI cost of the comparator lines
     - 12.2 CPU minutes (63 runs of 11.6 s)

.. list-table:: vcm span per corner, where every margin of comparator 31 holds 50 mV and G 0.9 of its peak (V)
   :header-rows: 1

   * - Corner
     - Low
     - High
     - Peak G
   * - ff_hot
     - 0.950
     - 1.400
     - 2.86
   * - fs_cold
     - 1.050
     - 1.400
     - 3.41
   * - fs_hot
     - 1.000
     - 1.400
     - 2.75
   * - sf_cold
     - 0.975
     - 1.400
     - 3.45
   * - sf_hot
     - 0.950
     - 1.400
     - 2.76
   * - ss_cold
     - 1.025
     - 1.400
     - 3.31
   * - tt
     - 1.000
     - 1.400
     - 3.11
   * - common span and proposal
     - 1.050
     - 1.175
     - vcm 1.175, ceiling 1.175

sky130A, candidate 2: an averaged static stage and a second static stage
""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""

Design, sizes in um:

- stage 1: inputs W 6 L 1, tails W 8 L 2, 2 fingers, loads 0.35 by 45, averaging resistors 0.35 by 45
- stage 2: inputs W 3 L 0.5, tails W 8 L 2, 2 fingers, loads 0.35 by 45
- StrongARM: pair W 4 L 0.5, tail W 2 L 0.15, cross-coupled NMOS W 8 L 0.5 and PMOS W 4 L 0.5, reset W 0.5 L 0.15
- SR latch: NMOS W 0.5 L 0.15, PMOS W 0.5 L 0.15
- ibias 7.5 uA, vcm 1.17 V, 3 dummies per end

Run: ``python -m nyatile.comparator.study.static.run --kit sky130A --candidate 2 --quick`` at commit 96787a8; wall time 13.5 s.

.. list-table:: Operating figures (power limit 0.85 mW)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - G, DC gain to the latch input
     - 18.32
     - 17.24
     - 17.72
   * - tau_eq (ns), limit 1.7
     - 1.87 (miss)
     - 2.27 (miss)
     - 1.55
   * - tau_eq with the 5 fF wiring allowance (ns)
     - 2.25 (miss)
     - 2.72 (miss)
     - 1.86 (miss)
   * - hand tau from R_load and C_out (ns)
     - 1.60
     - 1.92
     - 1.35
   * - power of every preamp stage with dummies (mW)
     - 1.509 (miss)
     - 1.519 (miss)
     - 1.499 (miss)
   * - tail current, each tail (uA)
     - 7.35
     - 7.42
     - 7.28
   * - stage 1 load drop (V)
     - 0.336
     - 0.396
     - 0.286
   * - stage 1 R_load, read at the operating point (kohm)
     - 45.7
     - 53.4
     - 39.2
   * - stage 2 load drop (V)
     - 0.335
     - 0.393
     - 0.286
   * - stage 2 R_load, read at the operating point (kohm)
     - 45.7
     - 53.4
     - 39.2
   * - saturation margin of pair A, B, tail (mV)
     - 473, 789, 202
     - 357, 674, 204
     - 562, 878, 201

This candidate ran with ``--quick``: operating point, gain and power only.

ihp-sg13g2, candidate 1: one averaged static stage
""""""""""""""""""""""""""""""""""""""""""""""""""

Design, sizes in um:

- stage 1: inputs W 12 L 0.5, tails W 16 L 4, 2 fingers, loads 0.5 by 43, averaging resistors 0.5 by 43
- StrongARM: pair W 4 L 0.5, tail W 2 L 0.13, cross-coupled NMOS W 12 L 0.5 and PMOS W 6 L 0.5, reset W 0.5 L 0.13
- SR latch: NMOS W 0.5 L 0.13, PMOS W 0.5 L 0.13
- ibias 7.5 uA, vcm 0.67 V, 3 dummies per end

Run: ``python -m nyatile.comparator.study.static.run --kit ihp-sg13g2 --candidate 1`` at commit 96787a8; wall time 319.5 s.

.. list-table:: Operating figures (power limit 0.7 mW)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - G, DC gain to the latch input
     - 1.95
     - 1.66
     - 2.20
   * - tau_eq (ns), limit 1.7
     - 0.98
     - 1.05
     - 0.91
   * - tau_eq with the 5 fF wiring allowance (ns)
     - 1.07
     - 1.15
     - 0.99
   * - hand tau from R_load and C_out (ns)
     - 1.18
     - 1.29
     - 1.07
   * - power of every preamp stage with dummies (mW)
     - 0.660
     - 0.668
     - 0.664
   * - tail current, each tail (uA)
     - 8.16
     - 8.26
     - 8.20
   * - stage 1 load drop (V)
     - 0.179
     - 0.204
     - 0.161
   * - stage 1 R_load, read at the operating point (kohm)
     - 22.0
     - 24.6
     - 19.6
   * - saturation margin of pair A, B, tail (mV)
     - 214, 540, 118
     - 132, 452, 110
     - 258, 588, 137

.. list-table:: C_out by part, fF on one output
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
   * - stage 1, averaging resistors
     - 4.2
     - 4.2
   * - stage 1, latch input
     - 25.8
     - 24.3
   * - stage 1, load
     - 2.1
     - 2.1
   * - stage 1, pair Cgd
     - 14.2
     - 13.8
   * - stage 1, pair drains
     - 7.3
     - 8.2
   * - stage 1, sum
     - 53.5
     - 52.5
   * - stage 1, wiring allowance (not in the sum)
     - 5.0
     - 5.0

.. list-table:: Offset shares, sigma in mV, input-referred
   :header-rows: 1

   * - Share
     - tt
     - ss_hot
   * - pair A, limit 1.4
     - 1.26
     - 1.24
   * - pair B, limit 1.4
     - 1.13
     - 1.13
   * - loads, limit 0.8
     - 0.28
     - 0.37
   * - tails and the rest of the preamp
     - 0.71
     - 0.85
   * - StrongARM and SR latch over G, limit 1.1
     - 2.60 (miss)
     - 2.81 (miss)
   * - root sum of the shares
     - 3.11
     - 3.29
   * - preamp alone, Monte Carlo
     - 1.85
     - 1.92
   * - Monte Carlo total, 30 samples, design target 2.5 at tt
     - 2.63 (miss)
     - 2.88 (miss)
   * - Monte Carlo mean
     - -1.04
     - -1.02
   * - one pair alone, measured, before averaging
     - 2.27
     - 2.23
   * - one pair by the mismatch fit at 4 uA and tt
     - 2.26
     - 2.26
   * - averaging weight of pair A, of pair B
     - 0.554, 0.499
     - 0.555, 0.508

.. list-table:: Kick through the two-string ladder model (32 segments of 100 ohm, 0.25 pF a tap)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - kick_shift_mv, limit 2.5
     - 1.53
     - 1.60
   * - comparator with the largest shift
     - 28
     - 28
   * - comparator 31, largest charge at rp (fC)
     - 2.0
     - 1.8
   * - comparator 16, largest charge at rp (fC)
     - 1.7
     - 1.5
   * - comparator 1, largest charge at rp (fC)
     - 1.7
     - 1.5

.. list-table:: Figures over the corners
   :header-rows: 1

   * - Figure
     - Value
   * - hand tau against tau_eq at tt, limit 30%
     - 16.8%
   * - tail current spread over the corners, limit 1.2
     - 1.181
   * - least saturation margin of comparator 31 over the corners, limit 50 mV
     - 53.6 mV (ff_hot pair_a)
   * - load drop at 120% ibias, worst
     - 0.241 V (ff_high_rc_ibias120), limit 0.25 V
   * - end pull on comparator 31 by dummies per end (LSB), limit 0.05
     - 1: -0.170, 2: -0.055, 3: -0.017, 4: -0.005, 5: -0.002
   * - dummies per end, needed and used
     - 3, 3
   * - references of the top dummy beyond vrefp
     - 25.0 mV
   * - S1A at half width in every comparator, offset shift at comparator 31
     - 33.66 mV
   * - half-width fault, mean plus 3 sigma against 12 mV
     - 40.51 mV, fails offset_spread
   * - half-width pair device in comparator 16, largest code width change
     - 0.622 LSB against a code width sigma of 0.161
   * - chance that 30 samples catch it past 0.5 LSB
     - 1.0000
   * - CI cost of the comparator lines
     - 7.5 CPU minutes (63 runs of 7.1 s)

.. list-table:: vcm span per corner, where every margin of comparator 31 holds 50 mV and G 0.9 of its peak (V)
   :header-rows: 1

   * - Corner
     - Low
     - High
     - Peak G
   * - ff_hot
     - 0.550
     - 0.670
     - 1.62
   * - fs_cold
     - 0.600
     - 0.800
     - 2.37
   * - fs_hot
     - 0.550
     - 0.690
     - 1.59
   * - sf_cold
     - 0.640
     - 0.800
     - 2.35
   * - sf_hot
     - 0.580
     - 0.750
     - 1.56
   * - ss_cold
     - 0.670
     - 0.800
     - 2.34
   * - tt
     - 0.600
     - 0.800
     - 1.95
   * - common span and proposal
     - 0.670
     - 0.670
     - vcm 0.670, ceiling 0.755

ihp-sg13g2, candidate 2: an averaged static stage and a second static stage
"""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""

Design, sizes in um:

- stage 1: inputs W 12 L 0.5, tails W 16 L 4, 2 fingers, loads 0.5 by 43, averaging resistors 0.5 by 43
- stage 2: inputs W 4 L 0.5, tails W 8 L 2, 2 fingers, loads 0.5 by 43
- StrongARM: pair W 4 L 0.5, tail W 2 L 0.13, cross-coupled NMOS W 12 L 0.5 and PMOS W 6 L 0.5, reset W 0.5 L 0.13
- SR latch: NMOS W 0.5 L 0.13, PMOS W 0.5 L 0.13
- ibias 7.5 uA, vcm 0.67 V, 3 dummies per end

Run: ``python -m nyatile.comparator.study.static.run --kit ihp-sg13g2 --candidate 2 --quick`` at commit 96787a8; wall time 21.7 s.

.. list-table:: Operating figures (power limit 0.7 mW)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - G, DC gain to the latch input
     - 4.27
     - 3.26
     - 5.24
   * - tau_eq (ns), limit 1.7
     - 1.30
     - 1.42
     - 1.19
   * - tau_eq with the 5 fF wiring allowance (ns)
     - 1.46
     - 1.59
     - 1.33
   * - hand tau from R_load and C_out (ns)
     - 1.30
     - 1.44
     - 1.19
   * - power of every preamp stage with dummies (mW)
     - 0.974 (miss)
     - 1.008 (miss)
     - 0.968 (miss)
   * - tail current, each tail (uA)
     - 8.16
     - 8.26
     - 8.20
   * - stage 1 load drop (V)
     - 0.179
     - 0.204
     - 0.161
   * - stage 1 R_load, read at the operating point (kohm)
     - 22.0
     - 24.6
     - 19.6
   * - stage 2 load drop (V)
     - 0.103
     - 0.125
     - 0.089
   * - stage 2 R_load, read at the operating point (kohm)
     - 22.0
     - 24.6
     - 19.6
   * - saturation margin of pair A, B, tail (mV)
     - 214, 540, 118
     - 132, 452, 110
     - 258, 588, 137

This candidate ran with ``--quick``: operating point, gain and power only.
