Flow and CI time
================

``.ci/run`` installs its packages and calls ``make check``, which builds the tools, runs
the unit tests, generates and extracts every cell, characterises them, writes the Verilog
views, prints signoff/pending and runs ``signoff run signoff/amvel.toml``.
Each ngspice run starts on one thread, and signoff runs as many jobs as there are cores, so
nothing else runs beside it.

Measured step times
-------------------

Measured with ``bash scripts/time_ci.sh`` in a fresh clone of commit 645eabc (amvel_lsconv_1
with its Liberty at five corners and its Verilog), once on this machine's 8 cores and once
under ``taskset -c 0,1``. Processor time is user plus system time of the step and all it
started, which is the step's cost in core-seconds.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, wall (s)
     - 8 cores, processor (s)
     - 2 cores, wall (s)
     - 2 cores, processor (s)
   * - package install
     - 4.0
     - 3.9
     - 5.0
     - 4.9
   * - tools (cellgen, cellchar, unit tests built)
     - 12.4
     - 60.0
     - 29.6
     - 57.2
   * - cells and extraction
     - 4.6
     - 5.3
     - 3.9
     - 3.9
   * - unit tests (ctest, pytest)
     - 82.3
     - 135.2
     - 90.1
     - 101.5
   * - characterisation, 5 corners (``make lib``)
     - 31.8
     - 166.5
     - 81.5
     - 159.1
   * - Verilog views
     - 1.0
     - 1.8
     - 0.7
     - 0.8
   * - ``signoff run``
     - 44.6
     - 341.0
     - 178.6
     - 352.0
   * - total
     - 180.7
     - 713.7
     - 389.4
     - 679.4

The whole run cost 11.9 core-minutes on 8 cores and 11.3 on 2, against the bound of
204 core-minutes for the parallel work of the finished library. Characterising one cell at
five corners cost 2.8 core-minutes, of the 100 that the plan sets aside for characterisation.
The pytest cases that run ngspice and signoff (the second opinions) take most of the unit
test time. The plan's budget for the finished library gives about 46 minutes on 8 cores and
about 131 minutes on 2, so the 60-minute limit cannot be held on 2 cores once the library is
complete, and that stands in signoff/pending as ``plan:ci:two_core_budget``.

ngspice threads
---------------

ngspice 45 starts two OpenMP threads unless its start-up file sets ``num_threads``, and it
ignores OMP_NUM_THREADS. ``bash scripts/thread_timing.sh`` starts eight runs of the
amvel_lsconv_1 ramp at once, first with ``set num_threads=1`` in each run folder's .spiceinit
and then without it. On this machine (8 cores) the eight runs took 0.55 to 0.85 s each
(0.87 s wall) with one thread, and 12.6 to 13.2 s each (13.3 s wall) without.
