CI time
=======

CI must end within 60 minutes on a 2-core machine. The plan's budget is 3 minutes for installation, 2 for layout and extraction, 16 for characterisation, 3 for block place and route, 3 for the project's own tests and 33 for signoff, of which the Monte Carlo rows may take 8. It has no line for the studies of ``make study``, whose time is taken from the slack of layout and extraction. .ci/run prints the wall time of each stage, and the Makefile prints those of each characterisation job, each study, the own tests and signoff.

Run of commit 1bfc3f9
---------------------

.ci/run on a fresh clone of commit 1bfc3f9, with an empty HOME, pinned to two cores (``taskset -c 0,1``) of an 8-core machine, on 2026-12-20, with ivdfrbp2_1 redrawn, the constraints of a multi-bit flop searched in the worst side state, the clock-energy bench and the Monte Carlo rows and fault. Nothing else ran on the machine during the run; the start-up figure below was measured after it ended. It ended green, with SIGNOFF OPEN, in 2,514 s, but the Monte Carlo share is over its 8 minutes (below).

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
     - budget (s)
   * - .ci/install (nothing was missing, so apt did not run)
     - 0
     - 180
   * - layout and extraction (``make layout extract``, three cells)
     - 7
     - 120
   * - characterisation (``make -j2 characterise verilog``, three cells at three corners)
     - 728
     - 960
   * - block place and route (``make block``; routing took 95 s of it)
     - 97
     - 180
   * - study (``make -j2 study``)
     - 31
     -
   * - ``make -j2`` (nothing left to build)
     - 0
     -
   * - own tests (``tclsh tests/all.tcl``, 375 tests)
     - 150
     - 180
   * - signoff (``signoff run signoff/ivlsreg.toml``)
     - 1,501
     - 1,980
   * - mismatch report (``make mismatch``)
     - 0
     -
   * - whole run
     - 2,514
     - 3,600

Of signoff's checks, spec took 1,121 s, arcs 589 s, faults 378 s, logic 312 s, routed 86 s, abutment 65 s and drc 34 s, side by side on the two cores. The characterisation jobs took 9, 8 and 10 s for ivls_lh_1, 277, 335 and 277 s for ivdfrbp2_1 and 153, 163 and 155 s for ivlsdfrbp_1 at typ, slow and fast, 1,387 CPU-seconds in all against 694 in the run of commit db2e850. Most of the growth is ivdfrbp2_1's: its setup, hold, recovery and removal are now searched with the other bit in each side state and checked in the others.

Monte Carlo share
^^^^^^^^^^^^^^^^^

The Monte Carlo item asked for this count before its rows were switched on. The cost of one run of each bench was measured in scratch runs while the benches were written, but the count was written here only after the rows ran in CI, in the run above.

.. list-table::
   :header-rows: 1

   * - work
     - runs
     - CPU-seconds a run
     - CPU-seconds
   * - switching_yield, benches/ivls_lh_1_switching.sp, 300 samples at slow and sf_cold, one 22.2 ns transient at a 50 ps step
     - 600
     - 0.61
     - 365
   * - contention_margin and contention_margin_sigma (one bench), benches/ivls_lh_1_margin.sp, 100 samples at slow and sf_cold, 6 or 7 transients a sample
     - 200
     - 1.76
     - 351
   * - switching_yield_lsdfrbp, benches/ivlsdfrbp_1_switching.sp, 300 samples at slow, one 23.6 ns transient at a 100 ps step
     - 300
     - 0.93
     - 279
   * - the fault lh_1_latch_pmos_widened, which runs switching_yield again at both corners
     - 600
     - 0.57 to 0.63
     - 340 to 376
   * - all
     - 1,700
     -
     - about 1,360, 11.3 minutes on 2 cores

In the run above, the samples of switching ran from 22:37:40 to 22:44:16 (396 s, beside the end of the arcs check), those of margin to 22:47:06 (170 s) and those of switching_lsdfrbp_1 from 22:47:27 to 22:50:06 (159 s), and the faults check, with the 600 runs of the widened PMOS in it, took 378 s. That agrees with the count. The share is over the plan's 8 minutes by about 3.3 minutes, and it is on signoff/pending.

Most of it is start-up. signoff starts one ngspice for each sample, and each loads the OSDI models and parses the kit's model libraries. On the same machine, 20 runs of a sample's deck from the run above (slow, sample 20) with the transient cut to 0.2 ns took 0.46 CPU-seconds each, against 0.59 for the whole deck. The 1,700 runs spend about 780 CPU-seconds, 6.5 minutes on 2 cores, in start-up alone, whatever the benches do. Cuts on the project's side were found and not made, since together they would leave the share at about 9.5 minutes: ``alter`` in place of ``alterparam`` and ``reset`` in the margin bench (about 60 CPU-seconds), a shorter ivlsdfrbp_1 bench (about 90) and a first bracket placed nearer each corner's nominal lowest switching VDD (about 40).

Nine cells
^^^^^^^^^^

By the count and ratios used in the run of commit ded1288 below (ivdfrbp4_1 at twice ivdfrbp2_1, ivedfrbp2_1 at 1.1 times it, ivls_lh_en_1 at twice ivls_lh_1 and the other combinational cells at one ivls_lh_1 each), the nine cells' characterisation comes to about 4,190 CPU-seconds, 35 minutes on 2 cores, against the budget of 16. If signoff's checks other than the Monte Carlo rows (about 820 s of its 1,501) grew in the same ratio, 3.0, signoff would take about 3,160 s against its 1,980. Both are estimates by count, not runs, and with them CI would not end within 60 minutes. A cut by count in the side-state searches of the multi-bit flops, and a measured signoff time, come before ivdfrbp4_1 and ivedfrbp2_1. This is on signoff/pending.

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

Signoff judged one cell, ivls_lh_1, so its 35 s are the cost of one cell. Of its checks, abutment took 32 s and drc 24 s, running side by side; faults (one planted fault through lvs) took 2 s. Characterisation, extraction for characterisation, and the block are not in CI yet, so their stages have no time (plan:ci:characterisation_time in signoff/pending at the time, closed when characterisation first ran in CI).
