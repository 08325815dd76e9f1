Flow and CI time
================

``.ci/run`` installs its packages and calls ``make check``, which builds the tools, runs
the unit tests, generates and extracts every cell, places and routes the test block,
characterises the cells, writes the Verilog views, prints signoff/pending and runs
``signoff run signoff/amvel.toml``.
Each ngspice run starts on one thread, and signoff runs as many jobs as there are cores, so
nothing else runs beside it.

Measured step times
-------------------

Measured with ``bash scripts/time_ci.sh`` in a fresh clone of commit 64eeac5
(amvel_lsconv_1 and amvel_lsgate_1, each with Liberty at five corners, Verilog, benches,
and the three planted faults), once on this machine's 8 cores and once under
``taskset -c 0,1``. Processor time is user plus system time of the step and all it started,
which is the step's cost in core-seconds.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, wall (s)
     - 8 cores, processor (s)
     - 2 cores, wall (s)
     - 2 cores, processor (s)
   * - package install
     - 4.3
     - 4.0
     - 4.9
     - 4.7
   * - tools (cellgen, cellchar, unit tests built)
     - 12.2
     - 64.1
     - 35.0
     - 68.1
   * - cells and extraction
     - 11.2
     - 12.5
     - 11.6
     - 11.7
   * - unit tests (ctest, soacheck, pytest)
     - 122.7
     - 174.5
     - 123.6
     - 135.5
   * - characterisation, 5 corners (``make lib``)
     - 145.8
     - 972.9
     - 421.2
     - 833.2
   * - Verilog views
     - 2.0
     - 3.5
     - 2.4
     - 2.4
   * - ``signoff run``, faults included
     - 191.4
     - 1178.9
     - 618.9
     - 1125.1
   * - total
     - 489.6
     - 2410.4
     - 1217.6
     - 2180.7

The whole run cost 40.2 core-minutes on 8 cores and 36.3 on 2, against the bound of 204
core-minutes for the parallel work of the finished library. The same script at commit
645eabc, with amvel_lsconv_1 alone, took 180.7 s on 8 cores (11.9 core-minutes) and 389.4 s
on 2.

Characterisation is the step that grows fastest. Two cells cost 16.2 core-minutes against
the 100 core-minutes that the plan sets aside for the whole library. amvel_lsconv_1 alone
cost 2.8 at 645eabc, so most of it is amvel_lsgate_1, whose four switches (each edge of A and
each edge of the control group) run to the quiet supply current at every grid point. With
amvel_lsmux2_1 the library has three cells, and ``make lib JOBS=8`` took 17.6 minutes and
125.8 core-minutes on this machine's 8 cores. That run shared the machine with bench runs
and is not a step time of scripts/time_ci.sh, which was not run again for this library. The
mux has twelve switches per corner, each data pin with both levels of the other data input
and the select group with both data orders, and each of its runs takes two to three times
as long as those of amvel_lsgate_1. The library is past the 100 core-minutes already. The
pytest cases that run ngspice and signoff (the second opinions) take most of the unit test
time. The 60-minute limit cannot be held on 2 cores, and that stands in signoff/pending as
``plan:ci:two_core_budget``.

Test block
----------

``make check`` builds the test block right after the cells (doc/block.rst), and its time is
step ``block`` of scripts/time_ci.sh. At commit 1f24789 ``make block`` took 215.3 s wall and
286.0 processor-seconds on this machine's 8 cores, and 209.7 s wall and 239.9
processor-seconds under ``taskset -c 0,1``, each from an empty build/block with the cells
already built. The flow runs mostly on one thread, so two cores serve it as well as eight.
About two minutes of it are the routers' pin access on the interface cells, and at commit
d14d847 pin access took about 55 s longer in all (doc/block.rst), which was not timed as a
whole. These are single runs of ``/usr/bin/time make block``, not of scripts/time_ci.sh,
which was not run again.

ngspice threads
---------------

ngspice 45 starts two OpenMP threads unless its start-up file sets ``num_threads``, and it
ignores OMP_NUM_THREADS. ``bash scripts/thread_timing.sh`` starts eight runs of the
amvel_lsconv_1 ramp at once, first with ``set num_threads=1`` in each run folder's .spiceinit
and then without it. On this machine (8 cores) the eight runs took 0.55 to 0.85 s each
(0.87 s wall) with one thread, and 12.6 to 13.2 s each (13.3 s wall) without.
