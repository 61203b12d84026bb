CI budget
=========

CI builds every layout and netlist from source, runs the test suite and runs ``signoff run`` on each configuration. With only the primitive library built, the whole run is short, and nearly all of its time goes to installing the Python environment and to sign-off.

The figures below come from one run of ``.ci/run`` under ``/usr/bin/time -v`` on a clean clone of commit 1c0952b, with the locked files beside it, an empty HOME and CI=true, on an 8-core machine. Each step was then timed alone in the same clone.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - CPU time (user and system)
   * - ``make venv`` (virtual environment and the package with its test extra, from PyPI)
     - 16.9 s
     - 16.3 s
   * - ``make build-all`` (14 primitive cells on sky130A)
     - 0.5 s
     - 0.5 s
   * - ``make rings-all`` (guard-ring check on the 10 ringed cells)
     - 0.8 s
     - 0.7 s
   * - ``make test`` (195 tests)
     - 6.6 s
     - 6.6 s
   * - ``signoff run signoff/flash_sky130.toml``
     - 11.0 s
     - 24.1 s
   * - whole ``.ci/run``
     - 32.8 s
     - 43.8 s (0.73 CPU minutes)

Inside sign-off, DRC (KLayout and Magic) took 4 s, LVS 1 s, extraction 1 s and the two faults 6 s, each fault rebuilding the cells in a copy of the project. The longest single step is sign-off at 11 s.

The architecture note's budget of about 365 CPU minutes belongs to the finished converter on both kits. The benches that carry it (comparator offset, flash3 window, flash5 at three corners and the fault re-runs) are not built yet, so this run says nothing about that figure. Each issue that adds a bench measures it here again, with its longest run.
