Open rules
==========

The parts below are not built yet. Each is built to the rules of its section together with the architecture note, and the pending rows of a part leave the list only when its rules are met.

Transition servo
----------------

The ramp and window benches find each transition level with a code-boundary servo in the deck. Transition k is the input (vinp - vinn) at which the code changes from k-1 to k, and its search starts from the nominal threshold of the converter under test.

- The search window is +-2 LSB (+-50 mV) about the nominal threshold.
- Before bisecting, the servo converts once at each end of the window. The low end must give a code below k and the high end a code of k or more.
- Eight bisection steps bring the bracket to 1/64 LSB (0.39 mV). The reported level is the middle of the last bracket, so it lies within 1/128 LSB of the transition.
- When the window ends do not bracket a transition, the figures that use it fail (dnl_max_lsb, inl_max_lsb, dnl_ok). The post script then prints no value for these figures, names the transition and the code read at each end, and exits with an error.
- The code arrives two cycles after its sampling edge (see Encoder), and three searches are interleaved to avoid losing cycles to that latency.

Each transition takes ten conversions (two window ends and eight steps). flash5 then needs about 330 cycles (3.3 us) and flash3 about 90 (0.9 us), where the architecture note counts 190 and 45. The ramp, window and mc200 runs and their fault re-runs grow in proportion, and the CI budget note records their measured cost.

The synthetic servo case in tests/cases plants transitions at +0.8 and -0.8 LSB, which must read within 1/128 LSB, and at +2.3 and -2.3 LSB, which must fail as not bracketed.

Comparator preamp
-----------------

The preamp sets the speed of the comparator as well as its gain. Its output time constant is tau_p = R_load C_out, where C_out holds the latch input, the load and the wiring of the drawn comparator. The budgets of the architecture note give these starting values.

.. list-table::
   :header-rows: 1

   * - Kit
     - Current per preamp
     - Load (drop at balance)
     - tau_p at 40 fF
   * - sky130A
     - 11.8 uA
     - 108 kohm (0.64 V)
     - 4.3 ns
   * - ihp-sg13g2
     - 10.5 uA
     - 48 kohm (0.25 V)
     - 1.9 ns

- The sizing script prints tau_p with R_load and C_out for each kit at tt, ss_hot and ff_cold.
- tau_p must be at most 2.5 ns at ss_hot, which leaves four time constants in the 10 ns period.
- On sky130A at 40 fF and the same load drop, 2.5 ns needs about 0.95 mW for the 31 preamps, which takes the total to 1.56 mW, above the 1.5 mW of the specification. C_out and the power split are therefore set together (at 30 fF the preamps need about 0.71 mW and the total is 1.32 mW).

Before the slice is drawn, one comparator passes a recovery test at the end thresholds. It uses the bias circuit of the array (see Bias) and runs with the references of comparator 31 and, in a second run, of comparator 1.

- The input is a 47.66 MHz sine (61 cycles in 128 samples at 100 MHz) of 0.4 V amplitude differential (0 dBFS) around 0 V, driven through 50 ohm, with its phase set so that a sample falls on each peak.
- The test runs on each kit at tt, ss_hot and ff_cold.
- The bench prints recovery_errors, the number of samples that lie more than 0.25 LSB (6.25 mV) from the threshold and are decided otherwise than by an ideal comparator. It must be 0.

At 0 dBFS the peak lies 1 LSB beyond vt_31. Counting the samples of 0.4 V sin(2 pi 61 n / 128 + pi / 2) for n = 0 to 127 that lie above 0.38125 V (0.25 LSB beyond vt_31) gives 13, and the same count below -0.38125 V gives 13. Each of them follows a sample near the opposite peak by one period, because successive samples are 172 degrees apart.

Bias
----

Each preamp tail is an output of the mirror primitive, fed from one reference current. A fixed gate voltage is not allowed. The reference is either an on-chip generator or an ibias pin, and the bias part chooses one and adds it to the following:

- the pin table (an ibias input with its nominal current), or the supply and start-up of a generator
- the vertical buses (one bias line shared by all slices)
- the floorplan (the reference device and any generator in the tail tile)
- the power budget, with the bias current counted in sine_nyquist.power_mw (an ibias current counts at vdda)

The requirements hold for either choice.

- The tail current at each gated corner and crossing is printed beside its tt value. The highest over the lowest must be at most 2.
- The power budget is counted at the highest tail current, and the gain and tau_p of the preamp at the lowest.
- A generator must start with vdda ramped from 0 V to VDD in 1 us, at each gated corner and crossing, and reach within 5% of its final current 1 us after the ramp ends.
- The offset bench, the recovery test and the flash benches use the bias circuit of the array. With an ibias pin the bench drives it from an ideal current source at its nominal value.

Ladder kickback measurement
---------------------------

The kickback bench keeps the stimulus of the architecture note, Ladder (flash5, clock running, input stepping between the full-scale extremes every cycle, 16 cycles). The quiet value of each tap comes from the same deck with the input at 0 and the clock stopped.

The figure is taken on the threshold, not on a string, because a full-scale step kicks rp_k and rn_k in opposite directions. The tap voltages are read at the 50% point of each rising edge of clk, and for tap k at edge n the deviation is::

   e_k(n) = rp_k(t_n) - rn_k(t_n) - q_k

where q_k is the quiet value of rp_k - rn_k. settle_lsb is the largest abs(e_k(n)) over k = 1 to 31 and all edges of the run, divided by 25 mV. The limit is the specification's 0.25 LSB. The deviations of each string are printed for diagnosis and gate nothing.

The tests of the post script hold two taps that each move 4 mV. In opposite directions they must give 0.32 LSB and fail, and in the same direction they must give 0 and pass. The worst tap is placed first in one case and last in another.

Encoder
-------

The output is registered in two ranks so that a late comparator can change only one bit of a registered word.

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
     - d[4:0], Gray-to-binary of the registered g[4:0]

The output row of the pin table changes as follows, and the servo and the benches use this latency.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - d[4:0]
     - out
     - offset binary code, registered on the second rising edge after the sampling edge (latency 2 cycles)

- The path from clk to the D pin of the last Gray register must be at most 6 ns, and from the Gray register clock through the conversion (four xor2 in series for b0) to the D pin of the last output register at most 4 ns. Both hold at ss at reduced supply, at 125 C and at -40 C.
- The encoder timing bench alternates codes 0 and 1, then 30 and 31, on successive cycles and checks d[4:0] against the code of two edges earlier. setup_margin_ns is the least margin over both ranks and must be above 0.
- A late-comparator case holds the thermometer at code 15 and raises t(16) at delays swept across the capture edge of the Gray register, from -200 ps to +200 ps in 20 ps steps, at tt and ss_hot. The bench prints late_code_errors, the number of steps at which d[4:0] reads other than 15 or 16, and it must be 0.
- The five extra flip-flops are counted in the encoder budget of the architecture note.

Crossings
---------

The skewed corners join the crossings of the architecture note. They run once each, outside CI, at reduced supply (1.5 V on sky130A, 1.08 V on ihp-sg13g2) with nominal resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - sky130A
     - ihp-sg13g2
     - Temperatures
   * - slow NMOS, fast PMOS
     - sf
     - mos_sf
     - -40 C and 125 C
   * - fast NMOS, slow PMOS
     - fs
     - mos_fs
     - -40 C and 125 C

Each of the four cases runs on three blocks, 24 runs over both kits.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Must hold
   * - comparator
     - offset, with the references of comparators 31 and 16, no mismatch
     - a decision on each edge, offset_mv and offset_mid_mv within +-12 mV
   * - flash3
     - window, no mismatch
     - all transitions bracketed, dnl_max_lsb and inl_max_lsb at most 0.5 LSB
   * - encoder
     - encoder_timing
     - d[4:0] correct on each cycle, setup_margin_ns above 0

The crossing report names the corner, temperature, supply and bench of each run with its figures. A block that stops working or misses a limit there is mended and the case kept as a row, or listed.
