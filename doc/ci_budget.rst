CI budget
=========

``.ci/run`` must end within 60 minutes, also on a machine with two cores.
The plan budgets the whole run at 100 CPU-minutes, which is 50 minutes of wall
time on two cores with some margin. Each step of ``.ci/run`` prints its wall
time, and this page keeps the times of the last measured runs so that you can
see how much of the hour each new cell, testbench or fault takes.

Measured runs
-------------

Both runs below were made on a fresh clone of commit bb54db1 (six layout
cells, the device tables, the sizing, one fault, no testbenches yet) with an
empty HOME. The first used all eight cores of the machine (``.ci/run``), the
second was held to two cores (``taskset -c 0,1 .ci/run``, so ``nproc`` and
``-j`` are 2).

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
     - 18
     - 20
     - venv in ``.venv`` with numpy, sympy and pytest from PyPI
   * - layout
     - 2
     - 3
     - ``make layout``, six cells through Magic
   * - tables
     - 8
     - 28
     - ``make tables``, ten ngspice runs of one thread each
   * - test
     - 7
     - 9
     - ``make test``, 119 pytest tests
   * - sizing
     - 0
     - 1
     - ``make sizing``, every budget and check of the sizes
   * - signoff
     - 15
     - 24
     - ``signoff run signoff/gc_qmeter.toml`` whole
   * - total
     - 50
     - 85
     - against 3600 s

Inside the 2-core signoff step, DRC took 8 s, LVS 4 s, extraction 6 s and the
``pair_spacing`` fault (a patched copy, its layout rebuilt and DRC run again)
15 s. On eight cores the same checks took 4 s, 1 s, 2 s and 10 s. The ten
device sweeps cost about 50 CPU-seconds in all, which is why they take 28 s on
two cores. The runs differ by a few seconds from one to the next, so treat
these as rough shares.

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
     - 1.7 with the device tables (wall time, 51 s)
   * - pytest
     - 5
     - 0.3 at most (wall time, 9 s)
   * - DRC, LVS, extraction of all cells
     - 14
     - 0.6 for the six pair cells (wall time, 18 s)
   * - testbenches at corners and samples
     - 52
     - not built yet
   * - faults
     - 21
     - 0.5 for ``pair_spacing`` (wall time, 15 s)

The testbench and fault load of the plan is what decides whether the hour
holds on two cores. It stays open in ``signoff/pending`` under
``gallerycells:review:C5`` until the testbenches exist and a 2-core run has
been timed with them. Each testbench's cost per run must be measured and added
here when it is added to the configuration.
