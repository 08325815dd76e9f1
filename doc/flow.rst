Flow and CI time
================

``.ci/run`` installs its packages and calls ``make check``, which runs the unit tests,
generates every cell, prints signoff/pending and runs ``signoff run signoff/amvel.toml``.
Each ngspice run starts on one thread, and signoff runs as many jobs as there are cores, so
nothing else runs beside it.

Measured step times
-------------------

Measured with ``bash scripts/time_ci.sh`` in a fresh clone of the repository on this
machine (8 cores), once as it is and once under ``taskset -c 0,1``, at the state of the
library that holds amvel_lsconv_1 only.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - package install
     - 5.9
     - 5.7
   * - tools (cellgen)
     - 10.9
     - 18.5
   * - unit tests (ctest, pytest)
     - 34.7
     - 31.2
   * - cells (GDS, LEF)
     - 3.6
     - 2.8
   * - ``signoff run``
     - 51.0
     - 153.0
   * - total
     - 106.1
     - 211.2

Almost all of the sign-off time is the specification benches of amvel_lsconv_1, of which
the mismatch rows run 30 samples each at skew_sf. The plan's budget for the finished library
(18 serial minutes and 186 core-minutes) gives about 41 minutes on 8 cores and about
111 minutes on 2. The 60-minute limit therefore cannot be held on 2 cores once the library is
complete, and that stands in signoff/pending as ``plan:ci:two_core_budget``.

ngspice threads
---------------

ngspice 45 starts two OpenMP threads unless its start-up file sets ``num_threads``, and it
ignores OMP_NUM_THREADS. ``bash scripts/thread_timing.sh`` starts eight runs of the
amvel_lsconv_1 ramp at once, first with ``set num_threads=1`` in each run folder's .spiceinit
and then without it. On this machine (8 cores) the eight runs took 0.55 to 0.85 s each
(0.87 s wall) with one thread, and 12.6 to 13.2 s each (13.3 s wall) without.
