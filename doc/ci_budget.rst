CI budget
=========

``.ci/run`` must end within 60 minutes, also on a machine with two cores, and
the plan budgets the whole run at 50 minutes of wall time there. Each step of
``.ci/run`` prints its wall time. This page keeps the times of the measured
runs, so that you can see how much of the hour each new cell, testbench or
fault takes. The budget is kept in wall minutes on two cores, and each fault
counts its runs in full, because signoff runs a fault's row one run after the
other.

Two forms of the sign-off
-------------------------

With every row at its 45 points in CI, 2-core runs on clean clones took
4386 s (commit 0860643) and 4756 s (commit 3436890, with an empty HOME) with
only ``ota_ac``, ``ota_booster`` and ``peak_loop`` in their rows, while the
245 runs of ``peak_offset`` cost 446 CPU-minutes on their own and ran outside
CI. So CI now runs the short form of the specification
(``signoff/gc_qmeter.toml``: ten points, 10 mismatch samples at sf, -40 C,
3.0 V and at ff, -40 C, 5.5 V, the ring-down at tt once it exists), and the
release form
(``signoff/gc_qmeter_release.toml``: 45 points, 40 samples at each corner)
runs before a release. Both forms include the same design file, so CI judges
the same cells, testbenches and faults. ``peak_offset`` runs in both.

Measured runs
-------------

The CI run was made on a fresh clone of commit 0bb3527 (gc_peak_compare with
the level shift and the preset, five more cells and the compare-error test)
with an empty HOME, alone on the 8-core machine under ``taskset -c 0,1
.ci/run``, so ``nproc`` and ``-j`` are 2. It passed (rc 0, SIGNOFF OPEN, 10
of 10 faults) in 1539 s. The run before it, on commit 550b8b6, took 1279 s:
``peak_offset`` now takes 9.4 cycles a run on average against 8.0 (the
release form's 245 runs), which moved the testbench rows from 374 s to
612 s, and the compare-error test added about 50 s to pytest.

.. list-table:: Wall minutes on two cores, against the plan's shares
   :header-rows: 1

   * - step
     - plan
     - short form, 0bb3527, 2 cores
     - what the step holds
   * - install, build, blocks
     - 5
     - 2.8
     - packages and tools (0 s), layout 27 s, block 41 s, wiring 38 s,
       device tables 57 s, schematics, benches, rings, units and sizing 3 s
   * - pytest
     - 4
     - 3.6
     - ``make test`` 216 s with the venv and the netlists; 529 passed and 4
       listed misses in 196 s
   * - DRC, LVS, extraction of every cell and block
     - 7
     - 4.3
     - DRC 33 s, LVS 86 s, extraction 140 s, partly at the same time
   * - testbenches in the short form
     - 22
     - 10.2
     - 612 s: ``ota_ac``, ``ota_booster`` and ``peak_loop`` at seven points,
       ``peak_offset`` at seven points and 10 samples
   * - faults
     - 12
     - 7.6
     - 453 s for the ten faults, ``tail_quarter`` with ``ota_ugf`` at seven
       points
   * - comparisons after the sign-off
     - none
     - 1.5
     - ``make test-after-signoff``, 10 passed and 3 listed misses in 91 s
   * - total
     - 50
     - 25.7
     - the signoff step took 1066 s of wall time, because its checks overlap

The review mends on commit 4e418e9 (no new cell, testbench or fault) ran the
same way: rc 0, SIGNOFF OPEN, 10 of 10 faults, 1602 s (``make test`` 233 s,
signoff 1095 s with its testbench rows 648 s and faults 445 s, comparisons
after it 80 s). The 63 s between the two runs are in the steps that the
machine's timing moves run to run; nothing was added.

The lock copy that moved the short form to ten points and its mismatch rows
to 10 samples at each of sf_3v0_cold and ff_5v5_cold (30 runs of
``peak_offset``, 10 each of ``ota_ac``, ``ota_booster`` and ``peak_loop``,
and ``tail_quarter`` at ten points) ran the same way on commit 7b05c41:
rc 0, SIGNOFF OPEN, 10 of 10 faults, 1446 s (``make test`` 167 s, signoff
1039 s with its testbench rows 500 s and faults 539 s, comparisons after it
83 s). The testbench rows took less than the 648 s of the seven-point form,
with 13 more runs of ``peak_offset``. The machine's speed moves between such
runs (see the cost of each testbench below), so the two figures do not
measure what a run costs.

.. list-table:: The release form, commit 511eb60, 8 cores
   :header-rows: 1

   * - step
     - wall seconds
   * - build (venv, netlists, layout, schematics, benches, block, tables)
     - 89
   * - DRC, LVS, extraction
     - 21, 28, 31
   * - testbench rows (245 runs of ``peak_offset``, 45 each of ``ota_ac``,
       ``ota_booster`` and ``peak_loop``)
     - 1148
   * - faults (``tail_quarter`` at 45 points one run after the other)
     - 919
   * - signoff in all
     - 2068

Review case C5 (the hour on two cores) closed with the run on commit
81ea8ee. What will come next (the layout of gc_peak_compare, the ring-down
at tt twice, the clock testbenches and ``swapped_phases``) has 24.3 minutes
of the 50 left after the run on commit 0bb3527.

Cost of each testbench
----------------------

.. list-table::
   :header-rows: 1

   * - testbench
     - runs in the short form
     - wall time of one run
     - how it was measured
   * - ``peak_offset``
     - 30 (10 points, 10 samples at sf_3v0_cold and at ff_5v5_cold)
     - 20.6 s for a run of 8 cycles, 30.6 s for one of 10, alone on one core
     - the tt and fs, 125 C, 5.5 V runs of the release form of commit 511eb60,
       run again side by side on two otherwise idle cores; in the release
       form itself, eight at a time on eight cores, the 245 runs took 17.0 to
       42.5 s (27.7 s on average)
   * - ``ota_ac``
     - 10 for the rows, 10 more in ``tail_quarter``
     - 21.5 s on the extracted gc_ota, eight at a time
     - the 50 runs of the release form of commit 511eb60 (17.8 to 34.9 s),
       from the times of each run folder's deck and log
   * - ``ota_booster``
     - 10
     - 12.9 s on the extracted gc_ota, eight at a time
     - the 45 runs of the same release form (at most 19.0 s)
   * - ``peak_loop``
     - 10, on the gc_peak_compare schematic
     - 13.0 s, eight at a time
     - the 45 runs of the same release form (9.2 to 18.5 s)

A run of ``peak_offset`` is one transient of repeated 5.25 us cycles, each
a precharge, a track and a compare at one reference (see
``doc/gc_peak_compare.rst``). The models load and the operating point is
solved once, about 4 s, and each cycle costs about 2 s alone on one core.
The search takes 6 to 10 cycles a run for both thresholds, 8.0 on average
over the 245 runs of the release form, and 23 of them took 10. The earlier
search (commit 67b591b) ran a transient of its own for each reference, each
with its operating point, 12.5 a run on average. In three pairs of runs side
by side on two cores, its tt run cost 39.7 to 54.5 s with KLU and the same
run of this search 21.4 to 23.4 s (a working copy before the checks of
failed readings were added, with the same 8 cycles); it cost 89 s with
SPARSE on the day it was added. The machine's speed moves by up to half between such measurements,
so only runs made side by side are compared. A run of 10 cycles reaches the
30 s a run that the plan allows, and the extracted gc_peak_compare will cost
more a cycle; that is to be measured when the layout lands.

A run of ``ota_ac`` is seven AC sweeps (two thresholds, three output levels,
and the low margin at VTH1), two single-point AC runs for the supply
rejection and two DC sweeps for the supply current. Each analysis solves the
operating point again, about 0.5 s, and the models take about 2 s to load.
A run of ``ota_booster`` loads the models once and sweeps the four booster
loops. gc_ota is extracted with C only: with R as well, each operating point
needed gmin stepping on about 10000 nodes and took 35 s with SPARSE and 10 s
with KLU, which would have made each run of ``ota_ac`` cost minutes.

A run of ``peak_loop`` solves eight operating points (two thresholds, two
rectifier currents, a voltage and a current injection each) and sweeps AC
after each. Each operating point needs dynamic gmin stepping, about 1700
Newton iterations, because the track loop closes through the one-way
rectifier.

Earlier runs
------------

Each pair of runs below was made on a fresh clone with an empty HOME, both at
the same time on separate cores of one 8-core machine: the 6-core run under
``taskset -c 2-7 .ci/run`` and the 2-core run under ``taskset -c 0,1
.ci/run``, so ``nproc`` and ``-j`` are 6 and 2. Because the two runs shared
the machine's memory and disks, their times are somewhat higher than either
run alone.

On commit 2aaf9a1 CI builds 37 cells of five primitives, composes gc_ota from
them, netlists its schematic, runs the wiring, ring and unit steps, the device
tables and the sizing, runs ``ota_ac`` and ``ota_booster`` at their 45 points
each on the extracted gc_ota, and runs the eight faults. Commit 66f63fd, the
one before the composer, ran the same on the gc_ota schematic, with the
booster loops as a post script of ``ota_ac`` and without ``booster_short``.

.. list-table:: Step times, seconds of wall time
   :header-rows: 1

   * - step
     - 2aaf9a1, 6 cores
     - 2aaf9a1, 2 cores
     - 66f63fd, 6 cores
     - 66f63fd, 2 cores
     - what it does
   * - packages, tools
     - 0
     - 0
     - 0
     - 0
     - Debian packages (make, patch, rsync) were already present
   * - test
     - 122
     - 117
     - 117
     - 115
     - ``make test`` on the clean tree, with the venv it makes
   * - layout
     - 8
     - 17
     - 6
     - 16
     - ``make layout``, 37 cells through Magic
   * - block
     - 38
     - 43
     -
     -
     - ``make block``, gc_ota composed in four attempts of balancing
   * - wiring
     - 18
     - 29
     - 13
     - 26
     - ``make wiring``, ``signoff extract`` and the sums of the pairs
   * - rings, units, sizing
     - 1
     - 3
     - 1
     - 1
     - the ring check, the unit check and ``make sizing``
   * - tables
     - 10
     - 29
     - 11
     - 27
     - ``make tables``, ten ngspice runs of one thread each
   * - signoff
     - 947
     - 1501
     - 1754
     - 2225
     - ``signoff run signoff/gc_qmeter.toml`` whole
   * - total
     - 1144
     - 1739
     - 1902
     - 2410
     - against 3600 s

Inside the 2-core signoff step of commit 2aaf9a1, DRC took 26 s, LVS 71 s,
extraction 77 s, the testbench rows 604 s and the eight faults 896 s. On
commit 66f63fd the rows took 674 s and the faults 1550 s. The faults are
dominated by ``tail_quarter``, which simulates the ``ota_ugf`` row at all 45
points again, one run after the other, so it takes about the same time on any
number of cores. Moving the booster loops from a post script of ``ota_ac``
into a bench of their own took them out of that fault, and KLU (``[spice]
options = "klu"``) solves each operating point faster.

On commit 0860643 (with ``peak_loop`` on the schematic and the tests of
``peak_smoke``, ``peak_loop`` and ``peak_offset``) a 2-core run under
``taskset -c 6,7`` passed (rc 0, SIGNOFF OPEN, 9 of 9 faults) but took
4386 s: test 719 s, block 76 s, wiring 66 s, tables 87 s, signoff 3400 s
(DRC 97 s, LVS 127 s, extraction 210 s, testbench rows 1788 s, faults
1610 s). For most of that run ``peak_offset``'s 245 runs used the other six
cores, so it is slower than a run alone, but the hour on two cores is not
shown to hold with ``peak_loop`` added, which kept
``gallerycells:review:C5`` open until the short form. On commit 2c7b346 a 6-core run, also beside
other runs, passed in 3271 s.

