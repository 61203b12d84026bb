# nyatile-flash

A Python 3.11 package that draws layout primitives in klayout.db, writes the matching SPICE subcircuits from one circuit description, and will tile them into a fully differential 3, 4 and 5-bit flash ADC on sky130A and ihp-sg13g2. The converter is specified at reduced supply (1.5 V on sky130A, 1.08 V on ihp-sg13g2) over corners, mismatch and extraction.

## What is built

The primitive library, drawn by the same code on sky130A and on ihp-sg13g2 (nfet_01v8, pfet_01v8 and res_high_po on sky130A, sg13_lv_nmos, sg13_lv_pmos and rppd on ihp-sg13g2). The sizes below are those of sky130A, and the notes on the primitive library give both kits.

| Cell | Circuit | Drawing |
|---|---|---|
| mos_array_nmos, mos_array_pmos | nfet_01v8 or pfet_01v8, four fingers of W = 1 um, L = 0.15 um, repeated instances | fingers in one diffusion with a shorted dummy at each end, met2 source and drain straps, poly gate strap, a tap strip as body tie |
| cc_pair_nmos | two nfet_01v8 of four fingers each, W = 1 um, L = 0.5 um | ABBA in a row, end dummies, substrate guard ring |
| mirror_nmos | diode-connected reference and output at 1:2, W = 1 um, L = 1 um | reference units spread symmetrically through the output units, end dummies, substrate guard ring |
| res_strip_unit | four series segments of about 100 ohm each (res_high_po 5.73 um by 0.51 um, rppd 2 um by 0.5 um), every tap a port | one segment a column, end dummies tied to the body, substrate guard ring |
| cc_pair_2d_nmos, cc_pair_2d_pmos | the same pair in two dimensions | AB over BA (ABBA over BAAB for four units), a dummy row above and below and dummy fingers at the row ends, so dummies ring the array, nets joined on met1 tracks beside it |
| ring_sub_nmos, ring_well_pmos | the four-finger arrays with a substrate ring (p+ tap) and an n-well ring (n+ tap) | the ring is the only body tie |
| mos_array_nmos_min, mos_array_nmos_long, mirror_pmos, mirror_nmos_1to4, res_strip_wide | the primitives at the ends of their parameter ranges (the kit's least W, L = 2 um, a 1:1 and a 1:4 mirror, eight long segments) | as above |

The comparator of each kit, chosen by the closure study of the comparator notes, is written as the cell `comparator` with its bias reference `bias_reference`, as netlists alone until it is drawn. Its two sign-off benches are benches/offset (comparator 31's threshold, 30 mismatch samples) and benches/comparator_timing (tau_eq, hysteresis, both delays and the tail current at the corners), whose decks the package writes and whose post scripts print the figures.

Each primitive is a circuit first. `nyatile.cells.circuit` holds the devices, sizes and nets, `nyatile.cells.spice` writes the subcircuit through a jinja2 template, and the layout generators in the package `nyatile.cells.primitives`, one module a primitive family, draw from the same description, so LVS compares the drawing against an intent that the drawing did not produce. No subcircuit carries `m=`. A generator refuses a parameter that the kit description does not allow (an unknown device kind, a size that is not finite, below the kit minimum, above the largest that the converter needs or off its grid, a resistor width without a model, a count that is not a whole number or out of its range) before it draws, with a message that names the parameter, the value and what is allowed. The build command prints such a refusal on one line, exits 2 and writes nothing. The kit description in `nyatile/kits` names the layers, the rules with the kit file and rule name each comes from, the device models, the implant and resistor layers and the standard-cell row height. The kits differ only there.

## Commands

On a fresh machine with the process kits in `$PDK_ROOT`, from the repository root:

    make venv build-all       # virtual environment, then every layout and netlist into build/KIT
    make test                 # the test suite (pytest)

`make cell-checks` and `make bench-cost` (outside CI) compare the comparator benches with second readings and measure their CPU time, `make rings-all` runs the project's guard-ring check on every built layout, `make draw-random` (outside CI) draws twelve random accepted cells a kit and runs the guard-ring check and the kits' DRC on them, `make margins` measures the ihp-sg13g2 latch-up (LU.b) and wide-line spacing margins of every ihp-sg13g2 layout, and `bash .ci/run` runs what CI runs.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/flash_sky130.toml` and `signoff run signoff/flash_ihp.toml` run the kit's DRC (KLayout, and Magic on sky130A), LVS (Magic and netgen), extraction and the specification rows. Each configuration includes the locked specification limits unchanged. Its last line says whether the design is signed off, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the open list in `signoff/pending`, which CI prints. No release is cut while that list holds a row.
