Flow and CI time
================

``.ci/run`` installs its packages and calls ``make check``. That builds the tools, generates
and extracts every cell, and then runs three jobs side by side: the unit tests on two
workers, the test block, and characterisation on every core. The Verilog views and the
pending list follow, and ``signoff run signoff/amvel.toml`` runs alone at the end with as
many jobs as there are cores. Each ngspice run starts on one thread.

The time of a run is its serial work plus its parallel work divided by the cores. The
plan's caps for the three central cells are 7 minutes of serial work and 60 core-minutes,
which is 14.5 minutes on 8 cores and 37 minutes on 2.

Measured step times
-------------------

Measured with ``bash scripts/time_ci.sh`` in fresh clones of commit 7f2bd07, with
``CI=true`` and an empty HOME, once on this machine's 8 cores and once under ``taskset -c
0,1``. The script runs the steps of ``make check`` one by one, with block, tests and lib side
by side as ``make check`` runs them. Processor time is user plus system time of the step and
all it started, which is the step's cost in core-seconds. For its first 28 minutes the run
on 2 cores shared the machine with a clean-clone ``.ci/run`` held to the other six cores by
``taskset -c 2-7``.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, wall (s)
     - 8 cores, processor (s)
     - 2 cores, wall (s)
     - 2 cores, processor (s)
   * - package install
     - 9.8
     - 9.3
     - 7.9
     - 7.6
   * - tools (cellgen, cellchar, unit tests built)
     - 26.6
     - 136.4
     - 68.7
     - 132.8
   * - cells and extraction
     - 113.1
     - 115.5
     - 110.9
     - 110.6
   * - block, unit tests and characterisation side by side
     - 681.0
     - (the three rows below)
     - 2034.1
     - (the three rows below)
   * - of which the block (``make block``)
     - 455.7
     - 529.0
     - 652.2
     - 306.0
   * - of which the unit tests (ctest, soacheck, pytest on 2 workers)
     - 372.0
     - 505.7
     - 578.7
     - 435.7
   * - of which characterisation, 5 corners (``make lib``)
     - 681.0
     - 4067.5
     - 2034.1
     - 3307.1
   * - Verilog views
     - 5.1
     - 7.9
     - 4.1
     - 4.4
   * - ``signoff run``, faults included
     - 626.3
     - 3091.0
     - 1300.4
     - 2419.3
   * - total
     - 1461.9
     - 8462.5
     - 3526.1
     - 6723.5

On 8 cores the run took 24.4 minutes and 141.0 core-minutes, and on 2 cores 58.8 minutes
and 112.1 core-minutes. The same work took less processor time on 2 cores than on 8. The
clean clone of 32234d4 that the CI budget started from took 41.9 minutes and 229
core-minutes on 8 cores. In the signoff run on 8 cores the
spec check took 288.6 s, faults 336.0 s, arcs 67.6 s, abutment 49.1 s, logic 40.7 s, routed
36.0 s and drc 18.5 s. On 2 cores they took 843.8 s, 455.0 s, 170.6 s, 69.4 s, 107.8 s,
66.6 s and 29.5 s. The checks overlap.

The caps are missed. On 8 cores the run took 24.4 minutes and 141 core-minutes against
14.5 minutes and 60 core-minutes, and on 2 cores 58.8 minutes against the plan's 37 and the
40 set as the goal for the central cells. Fitting wall time = serial work + parallel
work / cores to the two runs gives 12.9 minutes of serial work and 92 core-minutes of
parallel work, against 7 and 60. The serial share counts every stretch that leaves cores
idle: extraction runs one cell at a time (113 s), the last sessions of characterisation
run on fewer cores than there are, and parts of signoff do not fill the cores. The clean
clone of 7f2bd07 that ``.ci/run`` checked on six cores (``taskset -c 2-7``, ``CI=true``,
empty HOME) passed in 27.5 minutes and 126 core-minutes, with ``SIGNOFF OPEN``. A clean clone
of 0031f83, which adds only documents, pending rows and one unit test's layout, passed
``.ci/run`` alone on the 8 cores in 17.9 minutes and 107.7 core-minutes, also with
``SIGNOFF OPEN``. Its spec check took 206 s and faults 211 s. That run took 27 % less wall time and 24 % less
processor time than the step table's run on 8 cores for the same work. The caps are judged
here by the step table, the slower of the two.

A clean clone of f776638, which adds the block's timing at five corners, its pdn-check cases
and the bench tests of the review's repairs (the overlap settling, the control pin
capacitances of amvel_lsgate_1), passed ``.ci/run`` alone on the 8 cores in 21.3 minutes
(1276 s wall, ``CI=true``, empty HOME), with ``SIGNOFF OPEN``. Its spec check took 290 s and
faults 254 s, and pytest on two workers 325 s beside characterisation. Processor time was not
taken in that run, so the step table above is not renewed.

Levers
------

Each lever was measured on its own before and after, on this machine.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Lever
     - Before
     - After
   * - Two transients a grid point in cellchar (Characterisation)
     - One transient under a ceiling of 5 % of the input ramp, 1 ps to 5 ps, up to the quiet
       supply current. The three cells at typ with ``-j 8`` on an idle machine: 206 s wall,
       1395 processor-seconds. ``make lib`` at 32234d4: 14.7 minutes and about 110
       core-minutes.
     - The same at typ: 109 s wall, 680 processor-seconds. ``make lib`` at 7f2bd07: 67.8
       core-minutes, beside the block and the unit tests. Delays within 0.08 %, slews
       within 0.4 % of the old form.
   * - Flip bisection to a stated 2 mV, a 1 ns ceiling, one rise and one fall
     - 14 rounds of 105 ns with four edges and a 50 ps ceiling. One run each, four at a
       time: amvel_lsmux2_1 82.1 s at typ and 79.0 s at skew_sf, amvel_lsgate_1 21.4 s and
       amvel_lsconv_1 10.5 s at skew_sf (processor time). ``signoff run --only spec`` at
       32234d4, while other runs shared the machine: 879 s wall, 5900 processor-seconds.
     - 12 rounds of 55 ns. The same runs: 7.5 s, 7.9 s, 2.7 s and 1.6 s. The spec check
       took 288.6 s in the signoff run of the step table, and its runs added up to 1436
       processor-seconds.
   * - Speed bench ceiling of 20 ps instead of 5 ps
     - speed_lsmux2 at slow: 38.3 s.
     - 10.3 s, and one run of each cell (amvel_lsconv_1 at fast, the others at slow) within
       0.4 ps. Not kept: the stand-in
       cells of the bench tests switch in about 3 ps, and under a 20 ps ceiling their delays
       read 3 ps to 7 ps off, past the tests' 2 ps.
   * - Threshold bench ceiling of 4 ns or 10 ns instead of 2 ns
     - threshold_lsgate1 at skew_sf: 3.7 s.
     - 1.8 s and 1.3 s, but the rising threshold moved by up to 5.5e-4 and 7.2e-3 of VDD,
       where the 2 ns ceiling lies within 1.5e-4 of a 0.5 ns one. Not kept.
   * - Block and unit tests beside characterisation
     - Unit tests, then the block: 8.4 minutes before characterisation started, on 8 cores.
     - Both run inside the 681 s of characterisation on 8 cores. The flow is given one make
       job slot, because its Makefile is not safe to run in parallel.
   * - pytest on two workers (pytest-xdist, ``--dist loadfile``)
     - One worker.
     - 372 s wall beside characterisation, 505.7 processor-seconds.
   * - Each fault rebuilds only the cell it patches
     - ``make extract``, every cell: faults 309 s on 8 cores at 32234d4.
     - ``make extract CELLS=...``: faults 336.0 s. The check's own runs dominate. In
       ``signoff run --only faults`` it ran the spec check on a clean copy with two jobs and
       no item named, beside the patched copies, which run their row at every corner.
   * - Pin access of the interface cells in the block
     - 82 s in detailed and 87 s in global routing.
     - Not worked on. The block now runs beside characterisation.

Every spec figure of the signoff run on 8 cores equals that of ``signoff run --only spec``
at 32234d4 to the digits printed, except the flip figures. Those moved by -0.29 mV to
+0.88 mV, inside the bench's 2 mV resolution (worst lsmux2_flip_mc, 0.84002 V before and
0.84058 V after).

Projection for the library
--------------------------

The cost of each kind of cell comes from the runs on 8 cores: characterisation from the
session times in build/char, shared out over the 67.8 core-minutes of ``make lib``, the
spec benches from the run times under build/signoff, and the rest of ``signoff run`` (27.6
core-minutes) shared equally over the three cells.

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
     - Characterisation (core-min)
     - Spec benches (core-min)
     - Other signoff (core-min)
   * - conventional (amvel_lsconv_1)
     - amvel_lsconv_1, amvel_lsdown_1
     - 2.5
     - 2.2
     - 9.2
   * - gated (amvel_lsgate_1)
     - amvel_lsgate_1, amvel_lsgate_4, amvel_lsgatez_1, amvel_isolo_1, amvel_isohi_1
     - 11.2
     - 7.0
     - 9.2
   * - mux (amvel_lsmux2_1)
     - amvel_lsmux2_1, amvel_lsbidir_1
     - 54.1
     - 14.8
     - 9.2
   * - tap and fill (estimated, none is built)
     - amvel_tapdh, amvel_filldh_1, _2, _4
     - 0
     - 0.2
     - 2

With about 28 core-minutes of other work (tools, extraction at 0.64 core-minutes a cell,
block, unit tests), the thirteen cells come to about 360 core-minutes on 8 cores, of which
169 are characterisation, 70 the spec benches and 91 the rest of signoff. At the ratio of the
two runs that is about 285 core-minutes on 2 cores. The serial work grows by about 6 minutes
of extraction, which runs one cell at a time, to about 19 minutes. The library would then
take about 64 minutes on 8 cores and about 160 minutes on 2, past CI's hard 120 minutes.
The plan's caps for the library are 8 minutes of serial work and 176 core-minutes, and the
60-minute limit on 2 cores needs at most 104 core-minutes. The two mux-like cells alone would
take 108 core-minutes of characterisation. ``plan:ci:two_core_budget`` and
``plan:ci:central_budget`` stay in signoff/pending.

Test block
----------

``make block`` took 455.7 s wall and 529.0 processor-seconds beside the unit tests and
characterisation on 8 cores (step table above). At commit 1f24789, alone on the machine,
it took 215.3 s wall and 286.0 processor-seconds on 8 cores and 209.7 s wall under
``taskset -c 0,1``. The flow runs mostly on one thread. About two minutes of it are the
routers' pin access on the interface cells (Test block amvel_bridge, Results).

Yield study
-----------

``make study`` is not part of CI. Its unit tests are, in tests/study: ``python3 -m pytest -q
tests/study`` at commit 71be79f took 22.5 s wall and 34.9 processor-seconds on one worker,
two real samples of amvel_lsconv_1 included. ``make study`` in a clean clone of
ace61a3, alone on the 8 cores, took 59.4 minutes and 7.80 core-hours, almost all of it the
4,500 samples (Yield study and comparisons). ``make study`` at 0c42171 in the work tree took
181 minutes and 21.7 core-hours on a slower machine, 36 minutes of it beside a clean-clone CI
run.

The flip and threshold benches now run a stopped transient once more with a finer ceiling,
which costs time only in the rare run that stops, and the threshold bench integrates with
Gear. A clean-clone ``.ci/run`` at 71be79f passed in 11.5 minutes and 47.4 core-minutes
(``SIGNOFF OPEN``, spec check 158 s), for all of its time beside the study's samples on the
same 8 cores, so it is no measure of the step table. A clean-clone ``.ci/run`` at 033ff3d,
alone on the 8 cores with ``CI=true`` and an empty HOME, passed in 6.5 minutes (390.7 s wall)
and 41.2 core-minutes, with ``SIGNOFF OPEN`` on pending rows only, a spec check of 74 s and
738 unit tests passed (4 xfailed). That is well under the 11.8 and 20.0 minutes of ee00535 in
the plan's table for much the same work, so this machine ran faster than the earlier ones, and
the step table is not renewed from it.

Truth benches with slow edges
-----------------------------

Since commit 933c63a the truth benches also walk the data inputs with edges at the Liberty's
max_transition, which lengthens truth_lsconv1 from 120 ns to 200 ns, truth_lsgate1 from 380 ns
to 580 ns and truth_lsmux2 from 480 ns to 880 ns. In ``signoff run signoff/amvel.toml`` on the
work tree of 40f5055, alone on the 8 cores, each corner of truth_lsmux2 took 27 s to 32 s in
ngspice and 52 s to 63 s more in benches/soa_excess.py, truth_lsgate1 11 s to 12 s and 25 s
to 30 s, and truth_lsconv1 2 s to 12 s and 9 s to 23 s. The spec check took 227 s of the
run's 8.1 minutes, and the faults check 257 s with four faults. The planted fault of
amvel_lsconv_1 (f7eb735) makes five. A clean-clone ``.ci/run`` at 125ca42 passed in 36.4
minutes and 121.5 core-minutes (``SIGNOFF OPEN``, spec check 507 s, faults 5 of 5 in 570 s,
738 unit tests passed with 4 xfailed), for all of its time beside ``make study`` on the same
8 cores, so it is no measure of the step table.

ngspice threads
---------------

ngspice 45 starts two OpenMP threads unless its start-up file sets ``num_threads``, and it
ignores OMP_NUM_THREADS. ``bash scripts/thread_timing.sh`` starts eight runs of the
amvel_lsconv_1 ramp at once, first with ``set num_threads=1`` in each run folder's .spiceinit
and then without it. On this machine (8 cores) the eight runs took 0.55 to 0.85 s each
(0.87 s wall) with one thread, and 12.6 to 13.2 s each (13.3 s wall) without.
