CI budget
=========

CI builds every layout and netlist of both kits from source, runs the guard-ring check, the test suite and the ihp-sg13g2 rule margins, and then runs ``signoff run`` on both configurations at once, so that one kit's drawn checks overlap the other's. With only the primitive library built, the whole run is short, and nearly all of its time goes to installing the Python environment and to sign-off.

The figures below come from one run of ``.ci/run`` under ``/usr/bin/time -v`` on a clean clone of commit e6b745d, with the locked files beside it, an empty HOME and CI=true, on an 8-core machine. Each step was then timed alone in the same clone.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - CPU time (user and system)
   * - ``make venv`` (virtual environment and the package with its test extra, from PyPI)
     - 33.7 s
     - 33.0 s
   * - ``make build-all`` (14 primitive cells on each kit)
     - 1.6 s
     - 1.6 s
   * - ``make rings-all`` (guard-ring check on the 10 ringed cells of each kit)
     - 2.0 s
     - 1.9 s
   * - ``make test`` (344 tests)
     - 14.0 s
     - 13.9 s
   * - ``make margins`` (LU.b and wide-line margins of the 14 ihp-sg13g2 cells), measured without its build
     - 0.6 s
     - 0.6 s
   * - ``signoff run signoff/flash_sky130.toml`` alone
     - 23.4 s
     - 47.4 s
   * - ``signoff run signoff/flash_ihp.toml`` alone
     - 36.7 s
     - 82.1 s
   * - whole ``.ci/run``, both sign-off runs at once
     - 90.3 s
     - 192.6 s (3.2 CPU minutes)

The longest single step is the ihp-sg13g2 sign-off at 37 s, of which DRC (the kit's main deck and its maximal rule set) takes about 14 s and the two faults, each rebuilding the cells in a copy of the project, about 16 s. The virtual environment took 16.9 s in the previous measurement and 33.7 s here, so the download from PyPI varies by about a factor of two from run to run.

The split of the primitives into one module a family, with their refusals, brought the suite to 596 tests. On a clean clone of commit 78f67b0, run the same way, ``make test`` alone took 17.2 s wall and 17.0 s CPU, and the whole ``.ci/run`` took 99.7 s wall and 191.6 s CPU. The other steps are as in the table.

Comparator benches
------------------

The comparator cell brought the first simulated rows. ``make bench-cost`` runs ``python -m nyatile.comparator.study.bench_cost``, which runs each bench by ``signoff sim`` on the schematic as sign-off does and counts the CPU seconds of signoff and its ngspice runs. Its record, nyatile/comparator/study/data/bench_cost.json, was made at commit 5df6458 with no other simulation on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - sky130A
     - ihp-sg13g2
   * - offset, CPU s a sample (30 samples at tt)
     - 6.6
     - 11.0
   * - comparator_timing, CPU s a corner (three corners)
     - 24.2
     - 42.0
   * - wall time of the 30 samples, eight cores
     - 28.4 s
     - 49.9 s

A CI run holds the offset bench's 30 samples and the timing bench's three corners on each kit, and on sky130A the half_width_input_offset fault re-runs the 30 offset samples. That is 30 x 6.6 x 2 + 3 x 24.2 = 469 CPU s (7.8 CPU minutes) on sky130A and 30 x 11.0 + 3 x 42.0 = 456 CPU s (7.6 CPU minutes) on ihp-sg13g2, against the architecture note's first estimate of 15 and 20 CPU minutes for these lines. The ihp-sg13g2 fault is not configured yet and will add about 5.5 CPU minutes. The offset deck is cheaper than the estimate because each of its 13 trials is one clock edge of 4.5 ns from the operating point, and the timing deck carries the forced searches only once a corner.

A whole ``.ci/run`` on a clean clone of commit 67e5675, with the locked files beside it read-only, an empty HOME and CI=true, on 8 cores, took 252 s of wall time and 18.8 CPU minutes (18 min 3 s user and 43 s system in its children, as the script prints them), and passed with both configurations SIGNOFF OPEN. Its longest steps were signoff's spec check of ihp-sg13g2 at 128 s and the faults check of sky130A at 111 s, which re-runs the 30 offset samples in a copy of the project, and the two configurations ran side by side. The run used 4.2 minutes of the 48 minutes that the CI count allows, 5.3 at the slow end of the 25% spread. On 2 cores the 18.8 CPU minutes would take about 10 minutes.

The architecture note's budget of about 380 CPU minutes belongs to the finished converter on both kits. Of the benches that carry it only the comparator's are built, and they come to less than half of the 35 CPU minutes that the note counted for them, so this run says nothing yet about the flash3 window, flash5 and their faults. Each issue that adds a bench measures it here again, with its longest run.
