CI time
=======

CI must end within 60 minutes on a 2-core machine. The plan's budget is 3 minutes for installation, 4 for layout and extraction, 20 for characterisation, 5 for block place and route, 3 for the project's own tests and 25 for signoff. .ci/run prints the wall time of each stage, and the Makefile prints those of the own tests and of signoff inside ``make test``.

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
