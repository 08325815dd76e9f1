Design review
=============

The plan was reviewed before any cell was drawn, and a second review of the plan and the
specification followed. Each finding below is stated in this project's terms, with the fix
and the test or run that covers it. Where that test belongs to a later build step, the row
says so, and the item stands in signoff/pending until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With double-height rows, the platform's Metal1 followpins put VDD on the VSS rail at
       37.80 um, the top rail of every interface cell and flipped kit row, and short VDD to VSS.
     - blocker
     - The block gets its own PDN script with a plain Metal1 stripe pair, VSS first, 7.56 um
       pitch and 3.78 um between the pair.
     - Routed LVS of amvel_bridge: ``signoff run signoff/amvel.toml`` on the work tree of
       commit d14d847, with the block that ``make block`` built there, found 2130 devices
       matching (Test block amvel_bridge, Results). block/pdn_check.tcl stops the flow when a Metal1 rail is off
       that grid.
   * - 2
     - A VDDH bar under a TopMetal1 strap column (x = 40.32 um) picks up the Metal2 pads of
       pdngen's via stack and shorts VDDH to VSS.
     - blocker
     - The floorplan script keeps every VDDH bar and the Metal4 spine 0.3 um clear of each
       strap column; the keep-out is documented for users.
     - tests/block/test_keepout.py (0.29 um refused, 0.30 um accepted); block/pdn_check.tcl
       on the shapes pdngen drew; block/vddh.tcl keeps the Metal4 spine clear with the same
       procedure. Routed DRC and LVS in the same run at commit d14d847 pass (Test block amvel_bridge, Results).
   * - 3
     - The SOA rows took the instantaneous peak, which capacitive kicks through the pull-downs
       push far above the 50 mV limit at the fast corner.
     - blocker
     - The figure is the largest terminal-pair voltage held for 1 ns or longer, with the raw
       peak printed beside it.
     - ``truth_lsconv1`` on the extracted amvel_lsconv_1 in ``signoff run``: at the fast
       corner hv_peak_mv = 411 while hv_excess_mv = 0. Unit cases in
       tests/benches/test_soa_excess.py: a 100 ps spike of 400 mV gives 0, a held 60 mV is
       reported as 60. ``truth_lsgate1`` in the same run: hv_excess_mv at most 5.7 against a
       raw peak of 588 mV (doc/cells/amvel_lsgate_1.rst).
   * - 4
     - Reversing the T3 to T5 ratio moves the flip voltage the good way and only slows the
       fall, so neither the flip nor the speed row catches the planted fault.
     - blocker
     - The catch is the arcs check of amvel_lsgate_1, with the speed row at slow where the
       patched copy misses it. T3 gets about half the W/L of T5. Each catch is confirmed with
       ``signoff sim`` before its ``[[fault]]`` entry is written.
     - Faults check in ``signoff run``: entries pullup_ratio_reversed (arcs, the A to X fall
       at slow 1887 ps against 1213 ps in the table) and pullup_ratio_reversed_speed (1845 ps
       at slow against the 1500 ps row).
   * - 5
     - CI took longer than the hard limit on 2 cores.
     - blocker
     - The budget is counted in core-minutes. The 60-minute limit on 2 cores stays on the
       pending list while the planned work cannot meet it.
     - ``.ci/run`` timed on 8 cores and under ``taskset -c 0,1`` (Flow and CI time).
   * - 6
     - ngspice 45 starts two OpenMP threads and ignores OMP_NUM_THREADS, so parallel runs
       crowd each other.
     - major
     - Every run folder gets a .spiceinit with ``set num_threads=1``; signoff gets the same
       line through ``[spice] init``.
     - Eight decks in parallel by scripts/thread_timing.sh (Flow and CI time); unit test of the
       bench tests' run folder. cellchar's .spiceinit is checked by the unit test
       deck.spiceinit_holds_one_thread and by tests/tools/test_cellchar_cli.py.
   * - 7
     - In the high-impedance row of amvel_lsgate_1 every edge of A pumps charge out of
       NODE_B, which drifts from 3.6 V to 2.2 V within 590 ns at the fast corner.
     - major
     - The row is checked as held for 20 ns with A toggling and with the settled supply
       current under 1 uA.
     - ``truth_lsgate1`` at every corner, fast included: X held within 10 % of its rail for
       the 20 ns, with the settled supply current under 1 uA. The row is entered with A low
       and with A high, and a transmission-gate keeper holds NODE_B at either level in it
       (doc/cells/amvel_lsgate_1.rst).
   * - 8
     - With EN swapped for EN_MUX in the mux, X stays within 10 % of a rail while 124 to
       199 uA flows from VDDH, so the logic check can pass.
     - major
     - Every truth bench counts a row with more than 1 uA of settled supply current as a
       mismatch (``truth_lsconv1`` already does).
     - Faults check entries en_mux_swapped with ``fails = "spec:lsgate1_truth"`` and
       en_mux_swapped_mux with ``fails = "spec:lsmux2_truth"`` (14 mismatches at every corner
       in ``signoff sim`` on a patched copy).
   * - 9
     - The shared NODE_B of the mux takes the slow-corner delay past 1500 ps once 2 to 3 fF
       of wiring is added.
     - major
     - The mux is sized on the schematic with 3 fF on NODE_B, its recipe mirrors the two
       cores about one NODE_B drain column, and T5 uses the 0.40 um HV PMOS gate. If it still
       misses, the way the cores meet at the output is changed.
     - ``signoff sim signoff/amvel.toml speed_lsmux2 --schematic --corner slow --at
       nodeb_wire=3e-15`` gave 1273.0 ps with the other data input low and 1478.9 ps at its
       slower level, and the extracted layout 1558.4 ps (1537.3 ps with the final T12), so
       the row is missed and stands in signoff/pending. An output NOR of two NODE_B nodes met
       it at 1203.2 ps but glitched X to 0.68 of VDDH on a legal select switch, and was not
       kept (doc/cells/amvel_lsmux2_1.rst).
   * - 10
     - With ``make`` as the faults' build, each fault would characterise most of the library
       again.
     - major
     - Every fault's build is ``make extract``, which regenerates layout and extraction and
       keeps the committed Liberty.
     - Every ``[[fault]]`` has ``build = "make extract"``; the faults check of ``signoff
       run`` took 57 s for its three entries.
   * - 11
     - Rows of amvel_lsbidir_1, the tie and fill leak rows and the clamps' powerdown current
       had no bench or cell, so SIGNOFF PASS could not be reached.
     - major
     - The ties bench and the powerdown current figure are part of the plan. Every row
       without its cell or bench stands in signoff/pending, and no release is cut before
       amvel_lsbidir_1 is built.
     - ``signoff run`` with the pending list (``SIGNOFF OPEN`` in ``make check``).

Also seen without a run: with VDDH off and VDD on, T2 could feed VDDH through the drain
diodes of T3 and T6. It belongs to the power sequencing study of build step 8.

Second review
-------------

The cases of the second review came from reading the plan and the specification. The
shortest run that shows each case was made where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Outcome
     - Where it stands
   * - 1
     - SN and ENB trigger output edges of amvel_lsmux2_1 and amvel_lsgate_1 but appear in no
       Liberty function, so a late control edge is missing from timing analysis.
     - cellchar writes a legal group's switch, with the slower side state, under every pin of
       the group, so SN and ENB have their own arcs.
     - Closed: tests/tools/test_control_arcs.py runs OpenSTA with a late SN, S, ENB, EN or
       EN_MUX, and the arrival at X follows the late pin.
   * - 2
     - The slow Liberty (ss, 1.08 V, 3.00 V, 125 C) might not be the slowest corner of an
       up-shifter, because skew_sf has no Liberty.
     - Liberty now ships at all five corners. For amvel_lsconv_1 the slow library gives the
       longest delay in every table entry but one, where skew_sf's cell_rise is 2.8 % longer
       (2507 ps input slew, 1 fF; doc/cells/amvel_lsconv_1.rst).
     - Closed: lib/amvel_sg13g2_skew_sf.lib and lib/amvel_sg13g2_skew_fs.lib ship and pass
       the liberty and arcs checks of ``signoff run``.
   * - 3
     - amvel_lsbidir_1 is an up-shifter in one direction but has no flip or threshold rows,
       so it could stick at 1.0 V with VDDH = 3.6 V and pass every row.
     - The specification's owner added flip and threshold rows with their mismatch forms for
       the upward direction to the locked limits.
     - Closed as a question. The rows stand under ``amvel:spec:lsbidir1_*`` in
       signoff/pending until the cell is built (build step 9).

Review of the changes after the first cell
------------------------------------------

After amvel_lsconv_1 was built the plan changed: Liberty at all five corners, an arc from
every control pin, the threshold read on a 2 us ramp, and the upward rows of
amvel_lsbidir_1. The findings of its review are numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - A mux model built on ``(A0 & !S) | (A1 & S)`` drops X when S rises, 2 ns before a
       late SN lets the cell switch. The form ``(A0 & SN) | (A1 & S)`` fails in the other
       arrival order and shows a false pulse.
     - major
     - The Verilog model drives X to x while the controls are in no legal state, so the
       output event comes from the later control through its own specify path.
     - tests/tools/test_control_arcs.py runs Icarus Verilog with specify delays on both
       arrival orders of S and SN, with each data pair, and of EN and ENB. X changes only
       after the later select, and with A0 = A1 it never changes. The two faulty model forms
       of the case are in tests/cases and fail the same checks.
   * - 13
     - With Liberty at five corners the budget is 226 core-minutes, 131 minutes on 2 cores,
       past CI's limit. About 40 of 185 characterisation sessions repeat a legal group's
       switch.
     - blocker
     - cellchar simulates each legal group's switch once and writes it under every pin of the
       group. A transient ends once the output has settled within 1 % of its rail and every
       supply current has fallen below 0.1 uA.
     - cellchar unit tests plan.group_switch_is_simulated_once and the settle cases; the step
       times with characterisation in Flow and CI time; ``plan:ci:two_core_budget`` in
       signoff/pending.
   * - 14
     - For amvel_lsgate_1 with A = 0 the legal switch of EN, ENB and EN_MUX makes X rise, yet
       EN appears only inverted in the function, so an EN arc written from the text gets the
       wrong sense.
     - major
     - cellchar takes each arc's sense from the simulated switch: the direction the output
       really moved against the direction of the pin.
     - cellchar unit tests sense.group_members_get_opposite_senses_from_one_switch (EN and
       EN_MUX positive_unate, ENB negative_unate from one switch) and
       sense.simulated_direction_wins_over_the_function.
   * - 15
     - In orientation FN, pdngen's via stack at a TopMetal1 strap puts a Metal2 pad over the
       cell's X bar and shorts X to VDD; in N the VSS bar shorts VDD to VSS. The detailed
       router reports nothing.
     - blocker
     - The floorplan keeps every interface cell, over its whole width, 0.3 um clear of each
       strap column.
     - tests/block/test_keepout.py (cell edge at 0.29 um refused, 0.30 um accepted), the
       check of pdngen's shapes in block/pdn_check.tcl with its one-cell cases in
       tests/block/test_pdn_check.py (a VDD pad over X in FN and over VSS in N stops it and
       names the pin), four interface cells placed FN in the block, and routed DRC and LVS in
       ``signoff run signoff/amvel.toml`` on the work tree of commit a9d5c52: no violation,
       2126 devices matching (Test block amvel_bridge, Results).
   * - 16
     - Pin A's Metal1 pads are 0.26 um wide, under a Via1 landing, so the router reaches A
       off-track or with a Metal2 patch. 12 to 13 of the 27 to 28 Metal2 tracks over the cell
       are unusable somewhere, and the LEF has no antenna data.
     - minor
     - Every signal pin offers a Via1 landing on a platform Metal2 track, Metal2 use per cell
       is reported and kept low, and pins carry ANTENNAGATEAREA or ANTENNADIFFAREA.
     - Partly met. Every signal pin has a Metal1 landing on which a Via1 fits over a whole
       0.42 um track pitch (unit tests in tests/cellgen/test_route.cpp, and
       tests/tools/test_lef_landing.py on the committed LEF). cellgen writes ANTENNAGATEAREA
       and ANTENNADIFFAREA (tests/cellgen/test_antenna.cpp, where amvel_lsconv_1's A gate
       area equals the sum of W times L in its schematic, 2.9418 um2) and the Via1 cuts. It
       reports the blocked Metal2 tracks, but the Metal2 is not kept low, which stands in
       signoff/pending as ``plan:lef:metal2_use``. Routed DRC and LVS of the block pass
       (Test block amvel_bridge, Results).

Findings while building the mux
-------------------------------

These came from the benches of amvel_lsmux2_1 and from a probe of the gated core that they
prompted. Rows 17 and 18 are fixed in the shared core and in amvel_lsgate_1 and held by the
truth benches. Row 19 is open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 17
     - A core disabled or gated with A high leaves NA floating. The falling ENB couples it
       0.26 V to 0.29 V below VSS while T6 holds NODE_A at VDDH, so T4 holds 251 mV to
       301 mV more than VDDH in the mux, and up to 269 mV in amvel_lsgate_1.
     - major
     - T12, an HV PMOS gated by ENB, holds NA at VDDH while the core is gated or disabled.
       A first T12, an NMOS to VSS gated by A, pumped NA with A toggling in the gated row and
       took the gated VDDH current of amvel_lsgate_1 from 0.193 nA to 443 nA.
     - ``truth_lsmux2`` leaves core 1 with A1 high, and ``truth_lsgate1`` now enters the gated
       and high-impedance rows with A high. Both meet their HV excess rows after extraction
       (doc/cells/amvel_lsmux2_1.rst, doc/cells/amvel_lsgate_1.rst).
   * - 18
     - The PMOS-stack keeper of amvel_lsgate_1 leaves its inner node floating whenever both
       devices are off. Leaving the gated row with A high, a legal switch, couples it above
       VDDH and XMK2 holds 309 mV to 411 mV more than VDDH. A low NODE_B in the high-impedance
       row is pushed down to -0.59 V by the edges of A.
     - major
     - A transmission-gate keeper: XMK2 and XMK3 drive NK, the inverse of X, in every state,
       and XMK1 and XMK4 tie it to NODE_B only while EN is high and ENB low.
     - ``truth_lsgate1`` with both entries at every corner: ``lsgate1_soa_hv`` met after
       extraction.
   * - 19
     - speed_lsmux2 held the deselected data input low. With it high, the deselected core's
       T7 hangs its NB node on the shared NODE_B, and the delay at slow is 1558.4 ps against
       the 1381.8 ps the bench read, past the 1500 ps row. The Liberty, which takes the
       slowest side state, showed 1557 ps for A1.
     - major
     - The bench holds each data path with the other data input low and high and reads the
       slowest of the four cells. The row is missed and stands in signoff/pending; an output
       NOR met it but glitched on select switches (row 9).
     - ``signoff sim signoff/amvel.toml speed_lsmux2 --corner slow`` (doc/cells/amvel_lsmux2_1.rst);
       the four-cell pick is tested on stand-ins in tests/benches/test_decks_lsmux2.py.

Review of the plan for the next steps
-------------------------------------

After the three central cells and the block had landed, the plan's changes for the CI
budget, HV NMOS in both rows, the mux's own core sizes and the yield study were read against
the specification and the measured state of the project. The findings below keep the numbers
that the plan's review gave them, which are not this project's rows 17 to 19 above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 19
     - A yield of 99.87 % shown by a failure count needs 2,303 clean samples a cell and
       corner for a 95 % bound, about 35,000 bench runs for three cells. A margin of
       3 sigma on each of four figures gives only about 99.46 % at once.
     - major
     - The yield covers the flip voltage and both thresholds. It is shown by a margin of at
       least 3.331 standard deviations on each, raised by the one-sided tolerance factor for
       the sample count at 95 % confidence (3.592 for 300 samples), after a Shapiro-Wilk test
       at the 1 % level. The failure count and its Clopper-Pearson bound are reported beside
       it, and the delay's spread is reported without a judgement. The study states its
       sample count and cost.
     - tests/study/test_yield.py: a value just past each bound fails, margins just under and
       just over the factor, unequal margins and least figures in both orders, the factor
       against a published table value and the closed form, the bound against the binomial
       sum, and missing, garbled and failed records; the yield tables in the Yield study
       document, from ``make study`` in a clean clone of commit ace61a3, where the yield is
       shown for all three cells at all five corners.
   * - 20
     - The mux's speed row is nominal. A repair to 1490 ps at slow leaves a mismatch tail past
       1500 ps, and a stronger T5 raises the skew_sf rising threshold: on amvel_lsgate_1, T5
       from 0.3 to 0.4 um took it to 0.7998 with mismatch, and the mux had 0.023 of margin.
     - major
     - The gated core takes ``t5_w``; the mux's cores take 0.36 um and amvel_lsgate_1 keeps
       0.3 um. The trials were judged at slow and skew_sf together: 0.4 um met the speed row
       (1299.4 ps) and missed the threshold row (0.8022); 0.36 um meets both. The delay's
       spread belongs to the yield study of build step 6.
     - Spec rows lsmux2_speed (1380.7 ps at slow) and lsmux2_rise_threshold_mc (0.7953 of
       VDD at skew_sf) in ``signoff run signoff/amvel.toml``; the trials in the cell notes of
       amvel_lsmux2_1, section Speed.
   * - 21
     - Moving HV NMOS beside the island does not bring amvel_lsgate_1 to 95.2 um2. A finger
       there widens the NW.b1 gap from 1.80 to at least 2.37 um, and the island holds eight
       PMOS. The estimate is about 32 sites, 116 um2.
     - major
     - cellgen places HV NMOS regions upper-left and upper-right of the island, with NW.d1 to
       the island and to the core-supply NWell, and checks the clearances between HV NMOS of
       the two rows (Act.b, Gat.d, Gat.b); a finger beside the island takes the gap to 2.38 um.
       Each cell's floor was worked out before it was placed: amvel_lsgate_1 34 sites
       (123.4 um2), amvel_lsmux2_1 about 46 sites, amvel_lsconv_1 23 sites with an island of
       one PMOS row and one inverter. amvel_lsgate_1 went from 39 to 36 sites and
       amvel_lsconv_1 from 24 to 23; amvel_lsmux2_1 stays at 59, because the router did not
       finish its denser placements.
     - The goals check of ``signoff run``, with amvel_lsgate_1 and amvel_lsmux2_1 on the
       pending list, each with its floor; the floors in the cell notes; the placement tests
       in tests/cellgen/test_place.cpp (each clearance at the rule and one grid step under,
       a recipe whose rows collide, a side without an island).
   * - 22
     - The CI caps did not add up. 10 minutes of serial work and 200 core-minutes on 8 cores
       is 35 minutes, not 30. The central cells' 15 minutes and 60 core-minutes leave
       7.5 minutes of serial work, yet 11 minutes passed before characterisation started.
     - major
     - Every cap is worked out as wall time equal to the serial work plus the parallel work
       over the cores. ``make check`` runs the unit tests and the block beside
       characterisation, and signoff alone after them. Characterisation runs two transients
       a grid point, the flip bisection stops at a stated 2 mV, and each fault rebuilds only
       the cell it patches.
     - The step table of Flow and CI time: ``scripts/time_ci.sh`` in clean clones of 7f2bd07
       took 24.4 minutes and 141 core-minutes on 8 cores and 58.8 minutes under ``taskset -c
       0,1``, which fits 12.9 minutes of serial work. A clean-clone ``.ci/run`` of the same
       commit on six cores passed in 27.5 minutes, and one of 0031f83 on 8 cores in 17.9
       minutes and 107.7 core-minutes. The caps are missed, and
       ``plan:ci:central_budget`` and ``plan:ci:two_core_budget`` in signoff/pending say by
       how much.
   * - 23
     - Once the gated core takes parameters for the mux, both planted patches, which held
       literal T3 and T5 size lines, no longer apply. Every fault then fails to run, and
       signoff fails.
     - major
     - Both patches were written again against the parameterised core. The ratio patch swaps
       the size expressions of T3 and T5 in the device lines, so that it acts on every
       instance; the EN/EN_MUX patch acts on the core's T1 and T9, in every instance too.
     - The faults check of ``signoff run signoff/amvel.toml`` (4 of 4 in the clean-clone CI
       run at 4a4ace3), and ``signoff sim`` on patched worktrees of 4a4ace3: lsgate1_speed
       1875.0 ps at slow under the reversed ratio, one lsgate1_truth row and 14 lsmux2_truth
       rows at typ under the swap.

Findings after the central cells
--------------------------------

Each row is numbered by the issue that reported it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 31
     - A at the Liberty's 2.5074 ns max_transition floated N2 below VSS, so XMP1 held 132 mV
       over VDDH at slow.
     - major
     - XMN1 is driven from a second inverter, AB.
     - ``truth_lsconv1`` walks A at max_transition, 8.3 mV at slow.
