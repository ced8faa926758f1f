CI budget
=========

``.ci/run`` must end within 60 minutes, also on a machine with two cores.
The plan budgets the whole run at 100 CPU-minutes, which is 50 minutes of wall
time on two cores with some margin. Each step of ``.ci/run`` prints its wall
time, and this page keeps the times of the last measured runs so that you can
see how much of the hour each new cell, testbench or fault takes.

Measured runs
-------------

Both runs below were made on a fresh clone with an empty HOME. The 8-core run
used commit da45748 (``.ci/run``) and the 2-core run commit 6ca4188
(``taskset -c 0,1 .ci/run``, so ``nproc`` and ``-j`` are 2). The two commits
build the same layouts: 18 cells of five primitives (six pairs, four mirrors,
four switches, four MiM arrays), the wiring and ring steps, the device tables,
the sizing and five faults, with no testbenches yet.

.. list-table:: Step times, seconds of wall time
   :header-rows: 1

   * - step
     - 8 cores
     - 2 cores
     - what it does
   * - packages
     - 0
     - 0
     - Debian packages (make, patch, rsync) were already present
   * - tools
     - 0
     - 0
     - checks for magic, netgen, ngspice, klayout, xschem and signoff
   * - python
     - 16
     - 16
     - venv in ``.venv`` with KLayout, numpy, sympy and pytest from PyPI
   * - layout
     - 2
     - 8
     - ``make layout``, 18 cells through Magic
   * - wiring
     - 6
     - 12
     - ``make wiring``, ``signoff extract`` of the 18 cells and the port sums
   * - rings
     - 1
     - 0
     - ``make rings``, the ring check on the 18 GDS files
   * - tables
     - 8
     - 21
     - ``make tables``, ten ngspice runs of one thread each
   * - test
     - 18
     - 17
     - ``make test``, 257 pytest tests
   * - sizing
     - 1
     - 1
     - ``make sizing``, every budget and check of the sizes
   * - signoff
     - 40
     - 76
     - ``signoff run signoff/gc_qmeter.toml`` whole
   * - total
     - 92
     - 151
     - against 3600 s

Inside the 2-core signoff step, DRC took 14 s, LVS 11 s, extraction 14 s and
the five faults 61 s (each a patched copy with its layout rebuilt and DRC,
LVS or the ring check run again). On eight cores the same checks took 10 s,
3 s, 5 s and 30 s. The faults are now the largest share of the layout work,
about 12 s each on two cores. The runs differ by a few seconds from one to
the next, so treat these as rough shares.

Plan against measurement
------------------------

The plan sets these shares of the 100 CPU-minutes. Only the layout share can
be compared today, because no testbench exists yet.

.. list-table:: Planned CPU-minutes
   :header-rows: 1

   * - step
     - planned
     - measured on 2 cores
   * - install and build
     - 8
     - 1.9 with the device tables and the wiring and ring steps (wall time, 57 s)
   * - pytest
     - 5
     - 0.6 at most (wall time, 17 s)
   * - DRC, LVS, extraction of all cells
     - 14
     - 1.3 for the 18 cells (DRC 14 s, LVS 11 s, extraction 14 s of wall time)
   * - testbenches at corners and samples
     - 52
     - not built yet
   * - faults
     - 21
     - 2.0 for the five layout faults (wall time, 61 s)

The testbench and fault load of the plan is what decides whether the hour
holds on two cores. It stays open in ``signoff/pending`` under
``gallerycells:review:C5`` until the testbenches exist and a 2-core run has
been timed with them. Each testbench's cost per run must be measured and added
here when it is added to the configuration.
