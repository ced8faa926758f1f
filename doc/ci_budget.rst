CI budget
=========

``.ci/run`` must end within 60 minutes, also on a machine with two cores.
The plan budgets the whole run at 100 CPU-minutes, which is 50 minutes of wall
time on two cores with some margin. Each step of ``.ci/run`` prints its wall
time, and this page keeps the times of the last measured runs so that you can
see how much of the hour each new cell, testbench or fault takes.

Measured runs
-------------

Both runs below were made on a fresh clone of commit 4bf1bae (six layout
cells, the wiring step, the device tables, the sizing, two faults, no
testbenches yet) with an empty HOME. The first used all eight cores of the
machine (``.ci/run``), the second was held to two cores
(``taskset -c 0,1 .ci/run``, so ``nproc`` and ``-j`` are 2).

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
     - 4
     - ``make layout``, six cells through Magic
   * - wiring
     - 3
     - 5
     - ``make wiring``, ``signoff extract`` of the six cells and the port sums
   * - tables
     - 9
     - 27
     - ``make tables``, ten ngspice runs of one thread each
   * - test
     - 15
     - 15
     - ``make test``, 146 pytest tests
   * - sizing
     - 1
     - 1
     - ``make sizing``, every budget and check of the sizes
   * - signoff
     - 15
     - 21
     - ``signoff run signoff/gc_qmeter.toml`` whole
   * - total
     - 63
     - 93
     - against 3600 s

Inside the 2-core signoff step, the two faults (``pair_spacing`` and
``dummy_width``, each a patched copy with its layout rebuilt and DRC or LVS
run again) took 15 s together. On eight cores they took 10 s. The ten device
sweeps cost about 50 CPU-seconds in all, which is why they take 27 s on two
cores. The pytest step grew by about 6 s with the ngspice runs of the wiring
tests, which load the kit's model library three times. The runs differ by a
few seconds from one to the next, so treat these as rough shares.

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
     - 1.9 with the device tables and the wiring step (wall time, 56 s)
   * - pytest
     - 5
     - 0.5 at most (wall time, 15 s)
   * - DRC, LVS, extraction of all cells
     - 14
     - 0.5 for the six pair cells (DRC 6 s, LVS 4 s, extraction 6 s of wall time)
   * - testbenches at corners and samples
     - 52
     - not built yet
   * - faults
     - 21
     - 0.5 for ``pair_spacing`` and ``dummy_width`` (wall time, 15 s)

The testbench and fault load of the plan is what decides whether the hour
holds on two cores. It stays open in ``signoff/pending`` under
``gallerycells:review:C5`` until the testbenches exist and a 2-core run has
been timed with them. Each testbench's cost per run must be measured and added
here when it is added to the configuration.
