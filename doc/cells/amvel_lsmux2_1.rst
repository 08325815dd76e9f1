amvel_lsmux2_1
==============

amvel_lsmux2_1 is the level-shifting 2:1 mux of the reference paper on the gated level
translator (section IV.B, Fig. 3, Table II). Two gated cores share NODE_B and drive one
output inverter. A0 and A1 are in the VDD domain; S, SN and X are in the VDDH domain.

.. list-table::
   :header-rows: 1

   * - S
     - SN
     - X
   * - 0
     - 1
     - A0 (core 0 enabled, core 1 high impedance)
   * - 1
     - 0
     - A1 (core 1 enabled, core 0 high impedance)
   * - equal
     - equal
     - not allowed

The Liberty function is ``(A0 & !S) | (A1 & S)`` with ``legal = "S ^ SN"``. The Verilog
model drives X to x while S equals SN, unless A0 and A1 are equal, so in simulation the
output event follows the later select and equal data never pulses.

S and SN are VDDH signals that must switch together. Make them as the test block amvel_bridge
does: by two amvel_lsconv_1 placed beside the cell, one from a core net and one from its kit
inverter, with equal loads on S and SN. Selects that are both high or both low for 1 ns fail
the lsmux2_soa_hv row at slow, and so do selects made that way whose loads differ enough to
leave one 1 ns behind the other.

Circuit
-------

Both cores are the gated core of cells/common/amvel_gated_core.spice, described in
doc/cells/amvel_lsgate_1.rst. Core 0 takes EN = S and ENB = SN, core 1 takes EN = SN and
ENB = S, and both EN_MUX inputs are tied to VSS inside the cell, so T9 of each core is
always off. The disabled core parks its NODE_A at VDDH through T6, which turns its T5 off,
and its footers T8 and T10 are off, so it leaves NODE_B to the enabled core. The output
inverter has the x1 strength of amvel_lsgate_1: XMN3 2.0/0.45 um and XMP3 1.0/0.4 um. The
cell has no keeper, because the enabled core always drives NODE_B.

The device sizes are those of the shared core, with T5 at the shortest HV PMOS gate of
0.40 um. The core gained T12 while the mux was built. truth_lsmux2 leaves core 1 in its
high-impedance state with A1 high at 400 ns. The falling S coupled NA, the floating node
between T4 and T10, 0.26 V to 0.29 V below VSS while T6 held NODE_A at VDDH, and T4 then held
251 mV to 301 mV more than VDDH at every corner (``signoff sim signoff/amvel.toml
truth_lsmux2 --schematic``). T12, an HV PMOS gated by ENB, now holds NA at VDDH while its
core is disabled (doc/cells/amvel_lsgate_1.rst gives why it is not an NMOS to VSS).

Speed
-----

Following design-review row 9, the speed row was checked on the schematic with 3 fF added on
NODE_B before the layout was drawn (the deck's ``nodeb_wire`` parameter, 0 in every signoff
run).

.. list-table::
   :header-rows: 1

   * - speed_lsmux2 at slow (ps)
     - other data input low
     - slowest of both levels
   * - schematic, no added wiring
     - 1178.5
     -
   * - schematic, 3 fF on NODE_B
     - 1273.0
     - 1478.9
   * - extracted, first T12 (NMOS)
     - 1381.8
     - 1558.4
   * - extracted
     -
     - 1537.3
   * - extracted, with the pin landings of commit d14d847
     -
     - 1540.6

The first speed bench held the other data input low and read 1381.8 ps after extraction.
The characterised Liberty, which takes the slowest side state, gave 1557 ps for A1 at the
same point, so the bench now holds four cells, each data path with the other data input low
and with it high, and reads the slowest. With the deselected input high, the deselected
core's T7 is on and hangs NB, with the drains of T8 and T11, on NODE_B. The weak T5 must
charge that too, and the falling edge of X at slow takes 1537.3 ps, past the 1500 ps row
(1540.6 ps with the pin landings).
The row was missed and stood in signoff/pending until the mux's cores took a T5 of their own
(below). The schematic rows come from ``signoff sim
signoff/amvel.toml speed_lsmux2 --schematic --corner slow`` with and without ``--at
nodeb_wire=3e-15``, the extracted ones from the same command without ``--schematic``. The
first two schematic rows were run before T12 was added, which loads NA but not NODE_B.

Two other ways for the cores to meet were tried, as the plan asks for a miss:

* The footer T8 above T7. NB then stays on NODE_B through T8 in the enabled core, and the
  schematic's falling edge took 1966 ps at slow with 3 fF.
* Two NODE_B nodes, each core gated while deselected (EN_MUX tied to its EN), joined by an
  HV NOR with the series PMOS at 2.0/0.4 um. Each NODE_B then carries one core, and the
  extracted cell (68 sites) met the row at 1203.2 ps at slow. Its flip, threshold and truth
  rows were met at the five corners, and with mismatch at skew_sf the flip voltage was
  0.840 V and the thresholds 0.777 and 0.511 of VDD. But when the selects switch with both data inputs low, the leaving
  core pulls its NODE_B down before the arriving core's T5 lifts the other, and X rises
  towards VDDH. ``signoff sim signoff/amvel.toml glitch_lsmux2`` on the extracted NOR cell
  read peaks of 0.43 and 0.68 of VDDH at slow for the two simultaneous switches, and a full
  VDDH pulse for as long as both selects are high. The same bench on the extracted
  shared-NODE_B cell keeps X within 1.1 % of its rail in all twelve cases at every corner
  (``--corner typ,slow,fast,skew_sf,skew_fs``), because both cores then agree on NODE_B or
  leave it floating where it was.

A glitch that crosses VDDH/2 on a legal select switch would be invisible to static timing,
while the delay miss is in the Liberty that timing reads, so the shared NODE_B was kept. The
specification's owner answered that the row stands as written: it reads the slower data delay
over every legal side state, which is the delay static timing takes from the Liberty.

The mux's own T5. The gated core takes one parameter, ``t5_w``, the width of T5. amvel_lsgate_1
keeps the default of 0.3 um, and both cores of the mux take 0.36 um. A wider T5 charges NODE_B
faster, but the rising input must then pull NODE_B down against it, which raises the rising
switching threshold; design review row 20 asks for the two to be judged together, at slow and
skew_sf. The trials, each on the extracted cell of its own layout:

.. list-table::
   :header-rows: 1

   * - T5 (and T3) in the mux
     - speed at slow (ps)
     - rising threshold at skew_sf, mean + 3 sigma (of VDD)
   * - 0.3 um (before)
     - 1540.6
     - 0.777
   * - 0.4 um
     - 1299.4
     - 0.8022, past the 0.80 row
   * - 0.4 um, T3 0.4 um long
     - 1310.2 (53-site trial placement)
     - 0.7878 (53-site trial placement)
   * - 0.36 um (kept)
     - 1380.7
     - 0.7953

The 0.4 um rows and the 0.36 um row come from ``signoff sim signoff/amvel.toml speed_lsmux2
--corner slow`` and ``threshold_lsmux2 --corner skew_sf`` on uncommitted trial work trees:
the 0.4 um row on a2419be with T5 alone changed, the T3 row on the 53-site trial placement,
and the 0.36 um row on the placement that 2da1c68 then committed. The kept row is read again
in the clean-clone CI run at c310a38 (1380.66 ps and 0.7953, section Figures before and
after the change). On the schematic, with 6 fF on NODE_B (the
wiring of the extracted cell, 9.6 to 10.3 fF in ``signoff extract``, less the schematic's own
excess), 0.4 um with a 0.4 um long T3 gave 1309 ps and 0.784, which the trial placement
confirmed. That T3 was not kept, because the 59-site placement of the mux did not route with
it and the 53-site one broke Gat.b and did not route the planted EN/EN_MUX swap (see Layout).
0.36 um leaves 0.005 of the threshold row, the thinnest margin of the cell; T8 at 2.0 um, T11
at 0.3 um and a smaller output inverter did not move the delay by more than 11 ps on the
schematic.

Select overlap
--------------

S and SN come from separate cells, so their edges never fall exactly together.
benches/contention_lsmux2.sp switches them 2 ns apart in all eight orders, with A0 = 1 and
A1 = 0 and then the reverse. The soa_hv row does not allow that spacing (see the top of this
page), and the bench reads only current and settling.
It measures the VDDH current between the two select edges, and just before the later edge
starts, where it has settled. It also measures when X last comes within 10 % of the rail it
ends at, searched from the first select edge and given from the 50 % point of the later one.
A negative time means that X had settled before the later edge. When X ends outside that band,
or never leaves it, the bench prints no settling time and names the case in a line of its own.
No specification row reads this bench, and ``signoff run`` does not run it. The table gives the
larger figure of each pair of mirror cases (for currents, the one farther from zero), from
``signoff sim signoff/amvel.toml contention_lsmux2 --corner typ,slow,fast,skew_sf,skew_fs
--samples 0`` at commit af8b4ed, on the extracted netlist of ``make tools extract``.

.. list-table::
   :header-rows: 1

   * - Overlap
     - Figure
     - typ
     - slow
     - fast
     - skew_sf
     - skew_fs
   * - both high, the leaving core's data wins (X falls)
     - mean / peak / settled IDDH (uA)
     - 78 / 141 / 79
     - 43 / 95 / 46
     - 120 / 203 / 120
     - 106 / 190 / 111
     - 49 / 102 / 50
   * -
     - X settled after the later edge (ps)
     - 750
     - 1192
     - 558
     - 550
     - 1093
   * - both high, the arriving core's data wins (X rises)
     - mean / peak / settled IDDH (uA)
     - 110 / 279 / 80
     - 73 / 147 / 46
     - 155 / 449 / 120
     - 151 / 329 / 112
     - 78 / 176 / 50
   * -
     - X settled after the later edge (ps)
     - -1427
     - -890
     - -1659
     - -1272
     - -1169
   * - both low, X rises
     - mean / peak / settled IDDH (uA)
     - 23 / 217 / 0.6
     - 21 / 145 / 0.2
     - 26 / 299 / -2.4
     - 24 / 282 / 0.4
     - 21 / 153 / 0.3
   * -
     - X settled after the later edge (ps)
     - 513
     - 937
     - 315
     - 525
     - 745
   * - both low, X falls
     - mean / peak / settled IDDH (uA)
     - 12 / 147 / 0.1
     - 11 / 105 / 0.0
     - 13 / 190 / 0.1
     - 13 / 184 / 0.1
     - 11 / 110 / 0.0
   * -
     - X settled after the later edge (ps)
     - 952
     - 1606
     - 661
     - 792
     - 1397

While both selects are high, both cores' footers are on. The core whose data is high pulls
NODE_B down through T7 against the other core's T5, so 46 uA to 120 uA flows from VDDH for as
long as the overlap lasts, up to 0.4 mW, and up to 155 uA on average over the first 2 ns. X
goes to the level of the core that pulls down. If that is the arriving core, X settles during
the overlap, 890 ps to 1663 ps before the later select arrives. If it is the leaving core, X
waits for the later select. While both selects are low, both cores are disabled and NODE_B
floats. Only the charging of the parked NODE_A nodes, and of NA through T12, draws current,
and X keeps its level until the later select arrives. X then settles up to 1606 ps after the
later edge at slow, later than the data delay of 1537 ps. The Liberty arcs from S and SN are
characterised with both selects switched together. With equal data inputs X stays within
1.1 % of its rail in either overlap (the glitch bench above).

Earlier versions of the bench printed 0 ps both for an X that had settled before the later
edge and for one that never came within the band, and the row of the arriving core read 0 ps.
The stand-in cases of tests/benches/test_decks_lsmux2.py hold the measurement to hand figures:
an X that settles after the later edge, one already at its rail there (a negative time), one
stuck at 0.7 of VDDH and one that never moves (no figure), and levels just inside and just
outside the band.

Layout
------

cellgen draws both input inverters at the left edge, and all 21 HV NMOS fingers in the lower
row in one region. Core 0's devices run from the left to the shared NODE_B drain column
between the two T7 devices, and core 1's mirror them to the right. T9 of both cores and XMN3
follow at the right end. The eleven HV PMOS sit in the VDDH island of the upper row, core 0's
on the left and core 1's mirrored about XMP3. The recipe starts the island at x = 8.3 um,
to the right of where the rules allow, so that it lies over the NODE_B column, and allows the
router 16 passes, where cellgen's default is 8; the cell routes in 8. ``contact-inner`` keeps
a contact on PA, which T1 and T3 alone share: without it the router did not finish the cell.
The planted reversal of the T3 to T5 ratio moves the wiring so that it needs 21 passes, and
its patch raises the recipe to 24 in the faults' copy only.

.. list-table::
   :header-rows: 1

   * - 
     - Before (a2419be)
     - After (2da1c68)
   * - Sites, size
     - 59, 28.32 um by 7.56 um
     - 59, 28.32 um by 7.56 um
   * - Area (goal 190.4 um2)
     - 214.1 um2
     - 214.1 um2
   * - Platform Metal2 tracks blocked
     - 54 to 56 of 68
     - 54 to 56 of 68

Both columns are cellgen's summary lines in ``make cells`` at the two commits.

Floor, from the layout rules as cellgen draws them: the upper row needs the core-supply NWell
(2.82 um, four LV PMOS fingers), NW.b1, an island of eleven PMOS in one piece but for XMP3
(about 12.1 um), NW.b1 and the stub, 19.3 um; the lower row with every HV NMOS in shared
diffusion needs about 24.8 um (21 fingers, four breaks for ten nets of odd degree). Moving
fingers beside the island balances the two at about 46 sites (174 um2), under the goal of 52
sites.

Placements toward it were drawn and routed with the same cellgen:

* 46 sites: the lower row in shared diffusion with ``jog``, core 1's T4 and T2 right of the
  island. The router did not finish it in 16 or 32 passes in any of eight gate-direction and
  route-order trials; the narrow gates between wider diffusion lose their contact room.
* 53 sites: both T2 beside the island, the island in one piece through both cores. It routed
  (14 passes) and passed LVS, but broke Gat.b at a corner where the router's pad meets XMP3's
  gate end on one line, and the planted EN/EN_MUX swap did not route in 16, 24, 32 or 48
  passes, nor in 28 other route orders; a fault whose build fails cannot be judged.

So the cell keeps its 59-site placement, and the goal stands in signoff/pending with the
floor as its reason.

Figures before and after the change
-----------------------------------

Each row's worst corner, after: from report.json of ``signoff run signoff/amvel.toml`` in the
clean-clone CI run of commit c310a38 (SIGNOFF OPEN, on pending rows only); before: from the
tables below, of the run at d14d847, where they hold the row. Since c310a38 the flip benches
integrate with Gear: with the trapezoidal rule, one of the 30 mismatch samples of
amvel_lsgate_1 stopped on a time step too small at the core's PA node, and the row was not
measured. Gear moved the nominal flip voltages by under 2 mV (``signoff sim ... flip_* --corner
skew_sf``).

The speed row is met since the cores' T5 is 0.36 um (section Speed). The rising threshold with mismatch is its price: 0.795 of VDD against the row's 0.80.
Since 4046a8a the threshold bench integrates with Gear, after the yield study found ramps
that stopped on a time step too small. The clean-clone CI run at 71be79f reads the rising
threshold with mismatch at 0.7951 (0.7953 before), and every other figure of the table
below to the digits shown.

.. list-table::
   :header-rows: 1

   * - Row
     - Before (d14d847), worst corner
     - After (c310a38), worst corner
     - Limit
   * - speed, slower data delay (ps)
     - 1540.6 (slow)
     - 1380.7 (slow)
     - 1500
   * - flip at VDDH = 3.6 V (V)
     - 0.827 (skew_sf)
     - 0.846 (skew_sf)
     - 0.95
   * - flip, mean + 3 sigma (V)
     - 
     - 0.860 (skew_sf)
     - 0.95
   * - rising threshold (of VDD)
     - 0.766 (skew_sf)
     - 0.783 (skew_sf)
     - 0.8
   * - rising threshold, mean + 3 sigma
     - 
     - 0.795 (skew_sf)
     - 0.8
   * - falling threshold (of VDD)
     - 0.471 (skew_fs)
     - 0.472 (skew_fs)
     - 0.2
   * - falling threshold, mean - 3 sigma
     - 
     - 0.509 (skew_sf)
     - 0.2
   * - LV held excess (mV)
     - 
     - 0.7 (slow)
     - 50
   * - HV held excess (mV)
     - 36.6 (slow)
     - 38.1 (slow)
     - 50
   * - truth mismatches (rows)
     - 
     - 0 (typ)
     - 0

Extracted figures
-----------------

From ``signoff run signoff/amvel.toml`` on the work tree of commit d14d847, which gave every
signal pin a Metal1 landing, on the netlist that ``signoff extract`` writes. Every row of
amvel_lsmux2_1 but speed is met.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - skew_sf
     - skew_fs
     - Limit
   * - speed (ps)
     - 938.2
     - 1540.6
     - 659.3
     - 798.2
     - 1348.0
     - 1500
   * - flip at VDDH = 3.6 V (V)
     - 0.768
     - 0.771
     - 0.720
     - 0.827
     - 0.669
     - 0.95
   * - rising threshold (of VDD)
     - 0.632
     - 0.687
     - 0.547
     - 0.766
     - 0.589
     - 0.8
   * - falling threshold (of VDD)
     - 0.500
     - 0.496
     - 0.504
     - 0.526
     - 0.471
     - 0.2
   * - truth mismatches
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - lv_excess_mv held (mV)
     - 0.0
     - 0.7
     - 0.0
     - 0.0
     - 0.3
     - 50
   * - hv_excess_mv held (mV)
     - 20.2
     - 36.6
     - 3.0
     - 6.4
     - 34.1
     - 50

With 30 mismatch samples at skew_sf the flip voltage is 0.840 V, the rising threshold 0.777
of VDD (mean plus 3 sigma) and the falling threshold 0.507 of VDD (mean minus 3 sigma).
``signoff sim signoff/amvel.toml threshold_lsmux2 --corner skew_sf`` reads a falling threshold
of 0.5065 at commits cffb6f1, d14d847, 32234d4 and bd6dc18. The 0.541 once given here for the
run of d14d847 was the mean plus 3 sigma, the greatest value of the row in signoff's table,
and not the side the row's lower limit judges. The largest held HV excess
is across T2 of core 0, between A0 and NODE_A, at slow, and its margin of 13 mV is the
smallest of the met rows. signoff's faults check plants tests/faults/en_mux_swapped.patch in
a copy and sees spec row lsmux2_truth fail: the disabled core's T9 then sees EN and beats
the enabled core's T5 (14 mismatches at every corner in ``signoff sim`` on a patched copy of
the first-T12 design, with X held high and 101 uA from VDDH at typ). With the cores' own T5
of 0.36 um and the patch written against the parameterised core, ``signoff sim
signoff/amvel.toml truth_lsmux2 --corner typ`` on a patched worktree of commit 4a4ace3 read
14 mismatched rows again.

The benches time both data paths. speed_lsmux2 holds four cells, flip_lsmux2 and
threshold_lsmux2 one cell on each path (A0 with S = 0, A1 with S = 1), and each passes the
shared measurement files an X that is the last of its outputs to reach the level A asks for.
flip_lsmux2 and threshold_lsmux2 hold the other data input low only. Copies of both decks
with it high, run with ``signoff sim --corner skew_sf,typ --samples 0`` on the same
extracted netlist, read the same flip voltages (0.827 V and 0.768 V) and thresholds within
0.001 of VDD.
truth_lsmux2 selects A0, then A1, then A0 again. Each selected input rises and falls, and the
other input toggles at 100 MHz once with X high and once with X low. Every settled window
draws under 1 uA.

Liberty
-------

cellchar writes timing groups from A0, A1, S and SN. S and SN are one legal group, switched
together once, and the same tables stand under both. Each data arc takes the slower level of
the other data input at every grid point. At 96.6 ps and 10 fF, from the committed typ
library (lib/amvel_sg13g2_typ.lib), which the Verilog specify block follows:

.. list-table::
   :header-rows: 1

   * - Arc
     - Sense
     - cell_rise (ps)
     - cell_fall (ps)
   * - A0 to X
     - positive_unate
     - 462.8
     - 827.2
   * - A1 to X
     - positive_unate
     - 463.3
     - 839.8
   * - S, SN to X
     - non_unate
     - 394.8
     - 779.2

The senses come from the simulated switch: with A0 = 1 and A1 = 0 the rise of S makes X
fall, and with the data the other way round it makes X rise. Pin capacitance in the same
library is 26.0 fF on A0, 29.2 fF on A1, 18.2 fF on S and 18.2 fF on SN. The cell carries the
level-shifter attributes, with A0 and A1 as data pins.

tests/tools/test_control_arcs.py runs OpenSTA on a netlist in which SN (then S, A0 and A1)
arrives 2 ns after the other inputs, and the path to X starts at the late pin. It also runs
Icarus Verilog with the specify delays on both arrival orders of S and SN, from either
select, with each pair of unequal data: X goes to x after the first select and settles after
the second, by that pin's delay. With A0 = A1 = 1 and with A0 = A1 = 0 X has no event at
all. The two model forms of design-review row 12 are in tests/cases and fail the same
checks.

signoff's arcs check simulates the arcs from A0, A1, S and SN and the four pin capacitances
of this cell again, and all agree with the tables.

Second opinions
---------------

``python3 -m pytest -q -rP tests/benches/test_mux_second_opinions.py`` compares the figures
that no specification row reads with second simulations of the extracted netlist at typ:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench or table
     - Second simulation
   * - settled VDDH current with both selects high, A0 = 1, A1 = 0 (uA)
     - 79.5 (contention_lsmux2)
     - 79.5 (.op with the floating NODE_A held at VDDH)
   * - the same, A0 = 0, A1 = 1 (uA)
     - 79.4
     - 79.5
   * - S, SN to X, cell_rise / cell_fall (ps)
     - 388.3 / 878.1 (typ Liberty)
     - 386.4 / 878.0 (transient, slower data order)
   * - A0 to X, cell_rise / cell_fall (ps)
     - 447.2 / 923.5
     - 447.2 / 923.4 (transient, slower level of A1)
   * - A1 to X, cell_rise / cell_fall (ps)
     - 447.4 / 937.4
     - 447.5 / 937.4
   * - X settled after the later edge, S rises, then SN falls, A0 = 1, A1 = 0 (ps)
     - 749.9 (contention_lsmux2, case 1)
     - 748.4 (1 ps transient of that overlap alone, read from v(x))
   * - the same, SN rises, then S falls (ps)
     - -1426.9 (case 2)
     - -1425.4

With both selects high, the NODE_A of the core whose data input is high is driven by nothing
but T2 and the leakage of the devices on it. Within the 2 ns of the bench it stays near VDDH,
so that core's T5 stays off. A plain operating point lets it leak down to 0.889 V, and then
that core's T5 conducts too and the current reads 123.6 uA. The plain comparison is kept in
the test as an expected failure, and the comparison with NODE_A held at VDDH (0.6 pA into
the holding source) is the one that passes. The settling times are compared within 20 ps.
The bench steps at most 20 ps and the second run 1 ps, while a halved or doubled time, one
taken from the first select edge, or the last crossing of the band of the rail that X leaves
would each read at least 240 ps off. The rows come from the test command above at commit
a9d5c52 (the settling rows first at c1184a5, with the same figures), which runs the bench through ``signoff sim signoff/amvel.toml
contention_lsmux2 --corner typ --samples 0``.

