CI time
=======

CI must end within 60 minutes on a 2-core machine. The plan's budget is 3 minutes for installation, 2 for layout and extraction, 16 for characterisation, 3 for block place and route, 3 for the project's own tests and 33 for signoff, of which the Monte Carlo rows may take 8. It has no line for the studies of ``make study``, whose time is taken from the slack of layout and extraction. .ci/run prints the wall time of each stage, and the Makefile prints those of each characterisation job, each study, the own tests and signoff.

Run of commit 1fa35c0
---------------------

.ci/run on a fresh clone of commit 1fa35c0, with an empty HOME, pinned to two cores (``taskset -c 0,1``) of an 8-core machine, on 2026-12-20, with the up-shifter study added. Other work ran on the remaining six cores at the same time (a load average of 5 to 6), so every stage took longer than in the run of commit db2e850 below with the same cells: routing 112 s against 74 s, characterisation 459 s against 348 s. It ended green, with SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
     - budget (s)
   * - .ci/install (nothing was missing, so apt did not run)
     - 1
     - 180
   * - layout and extraction (``make layout extract``, three cells)
     - 7
     - 120
   * - characterisation (``make -j2 characterise verilog``, three cells at three corners)
     - 459
     - 960
   * - block place and route (``make block``)
     - 116
     - 180
   * - study (``make -j2 study``)
     - 30
     -
   * - own tests (``tclsh tests/all.tcl``)
     - 123
     - 180
   * - signoff (``signoff run signoff/ivlsreg.toml``)
     - 752
     - 1980
   * - whole run
     - 1488
     - 3600

The study's three parts took 24 s (minimum VDDL, 1,000 Monte Carlo samples of a DC sweep), 30 s (contention, 6 DC sweeps and 54 transients) and 5 s (sg13g2_LevelUp at six points) on the two workers. Of signoff's checks, arcs took 537 s, spec 460 s, logic 359 s, faults 213 s, abutment 99 s and routed 80 s, side by side on the two cores. The spec check now also runs the bench minimum_vddl (8 transients a corner at two corners) and the kit cells' measure benches at three corners.

Run of commit db2e850
---------------------

.ci/run on a fresh clone of commit db2e850, with an empty HOME, pinned to two cores (``taskset -c 0,1``) of an 8-core machine, on 2026-12-20, with the three central cells characterised and the first shadow register placed and routed. It ended green, with SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
     - budget (s)
   * - .ci/install (nothing was missing, so apt did not run)
     - 0
     - 180
   * - layout and extraction (``make layout extract``, three cells)
     - 5
     - 240
   * - characterisation (``make -j2 characterise verilog``, three cells at three corners)
     - 348
     - 1200
   * - block place and route (``make block``; routing took 74 s of it)
     - 76
     - 300
   * - ``make -j2`` (nothing left to build)
     - 0
     -
   * - own tests (``tclsh tests/all.tcl``, 246 tests)
     - 55
     - 180
   * - signoff (``signoff run signoff/ivlsreg.toml``)
     - 567
     - 1500
   * - whole run
     - 1051
     - 3600

Of signoff's checks, arcs took 393 s, logic 320 s, spec 248 s, faults 173 s, abutment 80 s and routed 57 s, side by side on the two cores. The own tests include tests/block.test, which times the routed block at three corners and runs it in Icarus. The characterisation jobs took 5 to 7 s for ivls_lh_1, 104, 117 and 134 s for ivdfrbp2_1 and 93, 103 and 125 s for ivlsdfrbp_1 at typ, slow and fast, 694 CPU-seconds in all; by the count and ratios of the run of commit ded1288 below, the nine cells come to about 1,885 CPU-seconds, 15.7 minutes on 2 cores, against the budget of 20.

Signoff's arcs, logic, spec and faults checks grow with the cells. If signoff's whole time grew as the characterisation count does, 2.7 times from three cells to nine, it would take about 1,530 s against its budget of 1,500 s. That is an estimate, not a run: signoff's time must be measured again as each cell is added, and a cut by count planned before the multi-bit flops come in.

Run of commit ded1288
---------------------

.ci/run on a fresh clone of commit ded1288, with an empty HOME, pinned to two cores (``taskset -c 0,1``) of an 8-core machine, on 2026-12-20, with the three central cells characterised at three corners inside ``make -j2``. It ended green, with SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
     - budget (s)
   * - .ci/install (nothing was missing, so apt did not run)
     - 1
     - 180
   * - ``make -j2`` (layout, extraction, characterisation, Liberty and Verilog of three cells)
     - 349
     - 240 for layout and extraction, 1200 for characterisation
   * - own tests (``tclsh tests/all.tcl``, 181 tests)
     - 53
     - 180
   * - signoff (``signoff run signoff/ivlsreg.toml``)
     - 585
     - 1500
   * - whole run
     - 988
     - 3600

Of signoff's checks, arcs took 394 s, logic 325 s, spec 250 s and faults 190 s (the logic fault simulates ivdfrbp2_1 again), side by side on the two cores. Signoff grew from 78 s to 585 s with the Liberty and Verilog of three cells, so its share must be measured again as cells are added.

Characterisation
^^^^^^^^^^^^^^^^

Each job is one cell at one corner, with one ngspice thread, two jobs at a time. Times are from the run above.

.. list-table::
   :header-rows: 1

   * - cell
     - transients at each corner
     - typ (s)
     - slow (s)
     - fast (s)
   * - ivls_lh_1
     - 25 table points, in one ngspice run, and 2 operating points
     - 6
     - 6
     - 6
   * - ivdfrbp2_1
     - 33 for the table points (16 simulated, 9 interpolated, with two runs each), 125 to 148 searches in 29 to 33 rounds, one operating point of 12 states
     - 126
     - 122
     - 103
   * - ivlsdfrbp_1
     - 33 for the table points, 151 to 190 searches in 28 to 36 rounds, one operating point of 12 states
     - 114
     - 109
     - 93

A table transient of the up-shifter costs about 0.25 s, a flop's table point about 2 s and a search transient 0.45 to 0.6 s. The three cells took 685 CPU-seconds, 343 s on the two cores. By count, with ivdfrbp4_1 at twice ivdfrbp2_1, ivedfrbp2_1 at 1.1 times it, ivls_lh_en_1 at twice ivls_lh_1 and the other combinational cells at one ivls_lh_1 each, the nine cells of the plan come to about 1,860 CPU-seconds, 15.5 minutes on 2 cores, against the budget of 20. To keep to it, a flop's tables simulate 16 of their 25 points and interpolate the rest, its leakage takes the 12 states in which every bit is alike, and the energy of D and RESET_B is taken at three slews.

Run of commit e15afe0
---------------------

.ci/run on a fresh clone of commit e15afe0, with an empty HOME, pinned to two cores (``taskset -c 0,1``) of an 8-core machine, on 2026-12-20, with the three central cells drawn and their measure-set benches in the specification. It ended green, with SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
     - budget (s)
   * - .ci/install (nothing was missing, so apt did not run)
     - 0
     - 180
   * - ``make`` (layout of three cells)
     - 3
     - 240
   * - own tests (``tclsh tests/all.tcl``, 115 tests)
     - 33
     - 180
   * - signoff (``signoff run signoff/ivlsreg.toml``)
     - 78
     - 1500
   * - whole run
     - 114
     - 3600

Of signoff's checks, spec took 71 s (the three measure benches at every corner and point of their rows), abutment 63 s and drc 38 s, side by side, and faults 6 s. measure.test takes most of the own tests' time, since it runs the three benches on the schematics. Characterisation and the block are not in CI yet.

Run of commit e80f392
---------------------

.ci/run on a fresh clone of commit e80f392, with an empty HOME, pinned to two cores (``taskset -c 0,1``) of an 8-core machine, on 2026-12-20. It ended green, with SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
     - budget (s)
   * - .ci/install (nothing was missing, so apt did not run)
     - 0
     - 180
   * - ``make`` (layout of ivls_lh_1)
     - 1
     - 240
   * - own tests (``tclsh tests/all.tcl``, 76 tests)
     - 8
     - 180
   * - signoff (``signoff run signoff/ivlsreg.toml``)
     - 35
     - 1500
   * - whole run
     - 44
     - 3600

Signoff judged one cell, ivls_lh_1, so its 35 s are the cost of one cell. Of its checks, abutment took 32 s and drc 24 s, running side by side; faults (one planted fault through lvs) took 2 s. Characterisation, extraction for characterisation, and the block are not in CI yet, so their stages have no time (plan:ci:characterisation_time in signoff/pending).
