amvel_lsgate_1
==============

amvel_lsgate_1 is the gated, contention-reduced translator of the reference paper on the
gated level translator (section III, Fig. 2, Table I), sized for SG13G2. X follows A while
the cell is enabled and is held at 1 while it is gated. A is in the VDD domain; EN, ENB,
EN_MUX and X are in the VDDH domain.

.. list-table::
   :header-rows: 1

   * - EN
     - ENB
     - EN_MUX
     - X
   * - 0
     - 1
     - 0
     - A (enabled)
   * - 1
     - 0
     - 1
     - 1 (gated)
   * - 1
     - 0
     - 0
     - not allowed: NODE_B floats

The Liberty function is ``(A & !EN) | EN_MUX`` with ``legal = "(EN ^ ENB) & !(EN ^ EN_MUX)"``.
The Verilog model drives X to x in any other control state, so in simulation the output
event follows the control that arrives last.

EN, ENB and EN_MUX are VDDH signals that must switch together. Make them as the test block
amvel_bridge does: by amvel_lsconv_1 placed beside the cell, from one core net and its kit
inverter, with equal loads on their outputs. EN and EN_MUX may share one amvel_lsconv_1.
Controls that switch 1 ns apart fail the lsgate1_soa_hv row at slow. With EN rising first,
for example, PA (the source of T3) is coupled above VDDH while NODE_A is still low.

Circuit
-------

The gated core (cells/common/amvel_gated_core.spice) is shared with the later mux, x4,
three-state and clamp cells. Its device names follow Fig. 2 of the paper. The input
inverter makes INV_OUT from A on the core supply. T4 over the footer T10 pulls NODE_A down
while A is low, T7 over the footer T8 pulls NODE_B down while A is high, and the
cross-coupled pull-ups are the weak T3 under the header T1 and the stronger T5. T2 lifts
NODE_A towards VDD less a threshold when A rises. While gated, T6 parks NODE_A at VDDH so
that T5 is off, and T9 pulls NODE_B low. The output inverter drives X from NODE_B.

Three groups of devices are this library's own and not in the paper:

* T11 (gate INV_OUT) holds NB, between T7 and T8, at VSS while A is low. Without it the
  falling ENB couples NB about 0.2 V below VSS on entering the high-impedance row, and T7
  then holds 330 mV more than VDDH across it until A next rises.
* T12, an HV PMOS gated by ENB, holds NA, between T4 and T10, at VDDH while the cell is
  gated or disabled, level with the NODE_A that T6 parks there. Without it the falling ENB
  couples NA 0.26 V to 0.29 V below VSS when the core is gated or disabled with A high, and
  T4 then holds 223 mV to 269 mV more than VDDH across it. A first T12, an NMOS from NA to
  VSS gated by A, also kept T4 within VDDH. But with A toggling in the gated row, T4 then
  charged NA from the parked NODE_A each time A fell and T12 emptied it each time A rose,
  and the gated VDDH current rose from at most 0.193 nA to 297 nA to 443 nA after extraction
  (``signoff run signoff/amvel.toml`` on the work tree of commit f944ed2). On the schematic
  at typ it read 192 nA with that T12 and 0.004 nA without it (``signoff sim
  signoff/amvel.toml gated_lsgate1 --schematic``).
* A keeper holds NODE_B in the high-impedance row, where it floats. Without it the rising
  NODE_A (through T5) and each edge of A (through T7) push a high NODE_B 80 mV to 180 mV
  above VDDH and a low one down to -0.59 V, and T3, T9 and the output inverter hold the
  difference. XMK2 and XMK3 make NK, the inverse of X, and the transmission gate XMK1 (gate
  ENB) and XMK4 (gate EN) ties NK to NODE_B while EN is high and ENB low. The gate is off
  whenever the cell is enabled, so the keeper never fights T5 or T7. While gated it agrees
  with T9.

The first keeper was a PMOS stack, XMK1 (gate ENB) over XMK2 (gate X), which held only a
high NODE_B. The node between its devices floated whenever both were off, and leaving the
gated row with A high coupled it to 3.50 V to 4.15 V, so XMK2 held 309 mV to 411 mV more than
VDDH in that legal switch. With the stack turned round the same node was coupled above VDDH
by the rise of X and held 408 mV across XMK1 while the cell was enabled. NK of the
transmission-gate keeper is driven in every state.

T11 and the first keeper were found with ``signoff sim signoff/amvel.toml truth_lsgate1
--schematic --corner typ,fast --samples 0`` and the post script's line that names the device
and terminal pair of the held excess. T12 and the transmission-gate keeper followed once truth_lsgate1
also entered the gated and high-impedance rows with A high, which it did not before. The
figures above come from that deck (``signoff sim signoff/amvel.toml truth_lsgate1
--schematic --corner typ,slow,fast,skew_sf,skew_fs --samples 0``), each device pair split
by row with a script that calls the functions of benches/soa_excess.py and was not kept.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W/L (um)
     - Fingers
   * - XMI0, XMI1 (input inverter)
     - sg13_lv_nmos, sg13_lv_pmos
     - 1.0/0.13, 1.6/0.13
     - 2, 2
   * - T2
     - sg13_hv_nmos
     - 0.3/0.45
     - 1
   * - T4 over T10
     - sg13_hv_nmos
     - 5.0/0.45 over 2.2/0.45
     - 2, 1
   * - T7 over T8
     - sg13_hv_nmos
     - 8.1/0.45 over 2.7/0.45
     - 3, 1
   * - T9, T11
     - sg13_hv_nmos
     - 0.3/0.45, 1.0/0.45
     - 1
   * - T12
     - sg13_hv_pmos
     - 0.3/0.4
     - 1
   * - T1
     - sg13_hv_pmos
     - 0.5/0.4
     - 1
   * - T3, T5
     - sg13_hv_pmos
     - 0.3/0.8, 0.3/0.4
     - 1
   * - T6
     - sg13_hv_pmos
     - 0.3/0.4
     - 1
   * - XMN3, XMP3 (output inverter)
     - sg13_hv_nmos, sg13_hv_pmos
     - 2.0/0.45, 1.0/0.4
     - 1
   * - XMK2, XMK3 (keeper inverter)
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.3/0.6 each
     - 1
   * - XMK1, XMK4 (keeper transmission gate)
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.3/0.6 each
     - 1

T3 has half the W/L of T5, as the paper asks. The starting point was the schematic study of
the plan. T5 was then narrowed from 0.4 um to 0.3 um: at skew_sf this lowered the rising
threshold by 0.031 of VDD and the flip voltage by 33 mV on the schematic, for 117 ps more
at slow (``signoff sim signoff/amvel.toml speed_lsgate1 flip_lsgate1 threshold_lsgate1
--schematic --corner slow,skew_sf --samples 0``). With the wider T5 the rising threshold
with mismatch at skew_sf was 0.7998 after extraction (``signoff sim signoff/amvel.toml
threshold_lsgate1 --corner skew_sf``), too close to its limit of 0.8. In the same schematic
runs as for T5, T2 at 0.3, 1.0 and 2.0 um moved the threshold by less than 0.003 of VDD. T8
is one finger of 2.7 um, which shortened the cell by three sites against two fingers of
1.6 um (cellgen's summary line in ``make cells``).

Layout
------

cellgen draws the inverter at the left edge, twelve HV NMOS fingers in the lower row with
their gate contacts above the diffusion, T2 in the upper row left of the VDDH island, and the
eight HV PMOS in the island. The island's PMOS share one diffusion along the path NA, T12,
VDDH, T1, PA, T3, NODE_A, T6, VDDH, T5, NODE_B, XMK1, NK, XMK2, VDDH, XMP3, X; the recipe's
``jog`` lets fingers of unequal width share it, and PA, which T1 and T3 alone touch, takes no
contact. The shared core is drawn flat, with its devices and inner nets named ``Xcore/...``.

.. list-table::
   :header-rows: 1

   * - 
     - Before (a2419be)
     - After (2da1c68)
   * - Sites, size
     - 39, 18.72 um by 7.56 um
     - 36, 17.28 um by 7.56 um
   * - Area (goal 95.2 um2)
     - 141.5 um2
     - 130.6 um2
   * - Width set by
     - the HV NMOS row's NW.d1 to the right-edge stub
     - the HV NMOS row's NW.d1 to the right-edge stub
   * - VDDH island
     - 11.87 um, six pieces of diffusion
     - 9.21 um, one piece
   * - Platform Metal2 tracks blocked
     - 35 to 37 of 45
     - 34 to 36 of 42

Both columns are cellgen's summary lines in ``make cells`` at the two commits; the area is also the
amvel_lsgate_1.area_um2 figure of ``signoff run``.

Floor, from the layout rules as cellgen draws them:

* Upper row: the core-supply NWell (1.78 um, set by the inverter's two LV PMOS fingers and
  NW.c), NW.b1 (1.80 um), the island (9.21 um: 7.04 um of gate pitches, 0.30 um of diffusion
  ends, the jogs, the VDDH tie with Act.b, and NW.c1 of 0.62 um on both sides), NW.b1 again
  and the right-edge stub (0.72 um): 15.31 um, 32 sites.
* Lower row, every HV NMOS: the core-supply NWell, NW.d1 (0.62 um), thirteen fingers (11.2 um
  of gate pitches), 0.30 um of ends, two breaks of 0.51 um (six nets of odd degree need three
  pieces of diffusion), NW.d1 and the stub: 16.26 um, 34 sites.
* A finger beside the island widens its NW.b1 gap to NW.d1, the finger and NW.d1 (2.38 um
  for one finger, design review row 21). With T2 there, the upper row is 15.92 um and the
  lower 14.9 um: 34 sites again.

So the floor is 34 sites (123.4 um2), and the goal of 26 sites (95.2 um2) is out of reach
with this content. Reaching it would take about 3 um out of each row: the keeper (XMK1 to
XMK4, 1.96 um of the island and 1.96 um of the lower row, about 4 sites), and more, such as
T12 with T11 (0.78 and 0.84 um). Both guard the high-impedance row against coupling below VSS
(see Circuit). The goal stands in signoff/pending with this floor.

The cell is 2 sites above the floor because its lower row keeps fingers of unequal width in
separate diffusion. With ``jog`` on the lower row too (34 and 35 sites), and with other finger
orders, cellgen's router did not finish the cell in 16 or 32 passes: a narrow gate between
wider diffusion has its contact room only by the VSS rail, and the Metal1 there is full. The
placements and the router's messages were read from trial recipes; none is kept.

Figures before and after the change
-----------------------------------

Each row's worst corner, after: from report.json of ``signoff run signoff/amvel.toml`` in the
clean-clone CI run of commit c310a38 (SIGNOFF OPEN, on pending rows only); before: from the
tables below, of the run at d14d847, where they hold the row. Since c310a38 the flip benches
integrate with Gear: with the trapezoidal rule, one of the 30 mismatch samples of
amvel_lsgate_1 stopped on a time step too small at the core's PA node, and the row was not
measured. Gear moved the nominal flip voltages by under 2 mV (``signoff sim ... flip_* --corner
skew_sf``). Since 4046a8a the threshold bench integrates with Gear too, after the yield study
found ramps that stopped on a time step too small. The clean-clone CI run at 71be79f reads the
rising threshold with mismatch at 0.775 (0.776 before), and every other figure of the table
below to the digits shown.

The HV held excess rose from 38.5 to 45.8 mV at slow and leaves 4.2 mV of the 50 mV row, the thinnest margin of the cell. The speed improved by 91 ps at slow, from the shorter wiring of the 36-site layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Before (d14d847), worst corner
     - After (c310a38), worst corner
     - Limit
   * - speed, slower data delay (ps)
     - 1149.7 (slow)
     - 1058.5 (slow)
     - 1500
   * - flip at VDDH = 3.6 V (V)
     - 0.827 (skew_sf)
     - 0.825 (skew_sf)
     - 0.95
   * - flip, mean + 3 sigma (V)
     - 
     - 0.838 (skew_sf)
     - 0.95
   * - rising threshold (of VDD)
     - 0.765 (skew_sf)
     - 0.764 (skew_sf)
     - 0.8
   * - rising threshold, mean + 3 sigma
     - 
     - 0.776 (skew_sf)
     - 0.8
   * - falling threshold (of VDD)
     - 0.472 (skew_fs)
     - 0.472 (skew_fs)
     - 0.2
   * - falling threshold, mean - 3 sigma
     - 
     - 0.515 (skew_sf)
     - 0.2
   * - LV held excess (mV)
     - 
     - 1.5 (slow)
     - 50
   * - HV held excess (mV)
     - 38.5 (slow)
     - 45.8 (slow)
     - 50
   * - truth mismatches (rows)
     - 
     - 0 (typ)
     - 0
   * - VDDH current while gated (nA)
     - 0.325 (skew_fs)
     - 0.334 (skew_fs)
     - 1000

Extracted figures
-----------------

From ``signoff run signoff/amvel.toml`` on the work tree of commit d14d847, which gave every
signal pin a Metal1 landing, on the netlist that ``signoff extract`` writes. The figures of
amvel_lsconv_1 come from the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - typ
     - slow
     - fast
     - skew_sf
     - skew_fs
   * - speed (ps)
     - amvel_lsgate_1
     - 672.1
     - 1149.7
     - 449.4
     - 636.7
     - 953.7
   * -
     - amvel_lsconv_1
     - 687.8
     - 1198.3
     - 438.6
     - 601.7
     - 1025.7
   * - flip at VDDH = 3.6 V (V)
     - amvel_lsgate_1
     - 0.767
     - 0.770
     - 0.719
     - 0.827
     - 0.667
   * -
     - amvel_lsconv_1
     - 0.741
     - 0.745
     - 0.693
     - 0.802
     - 0.640
   * - rising threshold (of VDD)
     - amvel_lsgate_1
     - 0.631
     - 0.686
     - 0.547
     - 0.765
     - 0.588
   * -
     - amvel_lsconv_1
     - 0.610
     - 0.666
     - 0.522
     - 0.740
     - 0.564
   * - falling threshold (of VDD)
     - amvel_lsgate_1
     - 0.500
     - 0.497
     - 0.505
     - 0.526
     - 0.472
   * -
     - amvel_lsconv_1
     - 0.495
     - 0.489
     - 0.501
     - 0.521
     - 0.466
   * - hv_excess_mv held (mV)
     - amvel_lsgate_1
     - 8.7
     - 38.5
     - 3.0
     - 4.0
     - 28.9
   * - gated iddh_na (nA)
     - amvel_lsgate_1
     - 0.046
     - 0.020
     - 0.056
     - 0.044
     - 0.325

The truth row has no mismatch at any corner, and lv_excess_mv is under 1.2 mV. With 30
mismatch samples at skew_sf the flip voltage is 0.837 V, the rising threshold 0.774 of VDD
(mean plus 3 sigma) and the falling threshold 0.510 of VDD (mean minus 3 sigma), against
0.815 V, 0.754 and 0.499 for amvel_lsconv_1. ``signoff sim signoff/amvel.toml
threshold_lsgate1 --corner skew_sf`` reads a falling threshold of 0.5103 at commits cffb6f1,
d14d847, 32234d4 and bd6dc18. The 0.541 once given here for the run of d14d847 was the mean
plus 3 sigma, the greatest value of the row in signoff's table.

The three figures the library is judged on:

.. list-table::
   :header-rows: 1

   * - Figure
     - amvel_lsgate_1
     - amvel_lsconv_1
     - Library aim
   * - flip at skew_sf with mismatch (V)
     - 0.837
     - 0.815
     - 0.90
   * - delay at skew_sf (ps)
     - 636.7
     - 601.7
     - 800 at the worst corner
   * - area (um2)
     - 141.5
     - 87.1
     - 75

At slow, its worst corner, the gated cell is 4 % faster than the conventional one, and at skew_sf
it is 6 % slower. It flips 25 mV higher at skew_sf, 22 mV with mismatch. Its
worst-corner delay of 1150 ps misses the library's aim of 800 ps, and the 600 ps stretch row
is missed at every corner but fast. The paper's gains came from a rising edge set by the
contention at NODE_A. Here the slow corner's falling edge, set by the weak T5 charging NODE_B
against the T7 drain, is the worst for both cells, and T5 cannot be made stronger without
losing the threshold row at skew_sf.

Liberty
-------

cellchar writes one timing group from each of A, EN, ENB and EN_MUX. The three controls are
one legal group, switched together once, and the same tables stand under each of them. At
96.6 ps and 10 fF, from the committed typ library (lib/amvel_sg13g2_typ.lib), which the
Verilog specify block follows:

.. list-table::
   :header-rows: 1

   * - Arc
     - Sense
     - cell_rise (ps)
     - cell_fall (ps)
   * - A to X
     - positive_unate
     - 359.1
     - 620.2
   * - EN, EN_MUX to X
     - positive_unate
     - 525.6
     - 553.5
   * - ENB to X
     - negative_unate
     - 525.6
     - 553.5

Pin capacitance in the same library is 23.3 fF on A, 15.0 fF on ENB, 6.8 fF on EN and
1.33 fF on EN_MUX. cellchar takes each control's figure from the charge into
the pin during the group switch with A low, the only control switch that moves X. The cell
carries the level-shifter attributes and, for the enable, ``is_isolation_cell`` with
``isolation_cell_enable_pin`` on the three controls, which is what OpenSTA reads of an enable
level shifter, and ``level_shifter_enable_pin``.

signoff's arcs check does not simulate the control arcs or the control pin capacitances of
this cell, and notes that no allowed input sequence shows them (EN, ENB and EN_MUX only ever
switch together). ``python3 -m pytest -q -rP tests/benches/test_control_arc_liberty.py`` sets
the group switch against a plain transient of the extracted netlist at typ, 96.6 ps and 10 fF,
within 5 %. At commit a9d5c52 the transient gave 608.4 ps falling and 565.9 ps rising, the
same as the typ Liberty of that commit, for each of the three pins.

``python3 -m pytest -q -rP tests/benches/test_control_cap_liberty.py`` gives each control pin
capacitance two second opinions, at commit a9d5c52 on the extracted netlist of ``make tools
extract``. The first is a transient of the extracted netlist at typ, in which the three
controls switch together on 161 ps ramps with 10 fF on X, into and out of the gated state,
first with A low and then with A high. The charge that each source delivers over 20 ns from
its edge, over VDDH, is set against the Liberty figure of that edge, taking the greater of the
two states of A, within 2 %. It repeats cellchar's switch, so only the end of the integral and
the time step differ. The second is a hand figure: the gate area on the pin in the schematic
times the oxide capacitance of the kit's HV devices at mos_tt (4.650 fF/um2 for sg13_hv_nmos,
4.972 fF/um2 for sg13_hv_pmos), plus every extracted capacitance from the pin to another net.
It is held within 25 %, because it counts the whole oxide over the whole swing and leaves out
the gate overlaps, which partly cancel. All three pins drive only HV gates: EN the header T1
and XMK4, ENB the footers T8 and T10, T6, T12 and XMK1, and EN_MUX T9 alone. A factor of 2, a
swing of VDD in place of VDDH and any two pins swapped fall outside both limits. The rise and
fall figures of each pin differ by under 0.2 %, so a swapped edge cannot be told apart.

.. list-table::
   :header-rows: 1

   * - Pin
     - Liberty rise / fall (fF)
     - Transient, A low, rise / fall (fF)
     - Transient, A high, rise / fall (fF)
     - Gate oxide (fF)
     - Wiring (fF)
     - Hand figure (fF)
   * - EN
     - 5.190 / 5.189
     - 5.190 / 5.191
     - 4.645 / 4.644
     - 1.83
     - 3.15
     - 4.98
   * - ENB
     - 15.43 / 15.43
     - 15.43 / 15.42
     - 15.51 / 15.49
     - 12.34
     - 3.95
     - 16.29
   * - EN_MUX
     - 1.594 / 1.593
     - 1.595 / 1.593
     - 1.380 / 1.378
     - 0.63
     - 1.00
     - 1.62

The hand figure lies 4.1 % under the Liberty on EN and 5.6 % and 1.8 % over it on ENB and
EN_MUX. With A high, X stays high through the switch, and EN and EN_MUX take 10.5 % and
13.5 % less charge. ENB takes 0.5 % more than in the switch that cellchar times, within the
2 % of the comparison.

The same tests on the layout of the change that put T2 beside the VDDH island (36 sites, its
own Liberty) read, in fF, rise and fall alike within 0.01: EN 6.808 in the Liberty, 6.809
with A low and 7.128 with A high; ENB 15.05 and 15.03 with A low and high; EN_MUX 1.327 and
1.139. EN's wiring grew to 5.65 fF, and with A high EN now draws 4.7 % more than the switch
that cellchar times. That is past the 2 % of the comparison: the Liberty's EN capacitance is
not the worst case of the two states of A. The two EN cases of the transient comparison are
a listed miss (strict xfail), until cellchar times the group switch in both states of A.

tests/tools/test_control_arcs.py runs OpenSTA on a netlist in which ENB (then EN, then
EN_MUX) arrives 2 ns after the other controls, and the arrival at X follows the late pin.
It also runs Icarus Verilog with specify delays on both arrival orders of EN and ENB: X
stays high or unknown until the later control, and falls by the late pin's specify delay
after it.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Patch
     - Caught by
     - Seen with ``signoff`` on a patched copy after ``make extract``
   * - tests/faults/pullup_ratio_reversed.patch
     - arcs; spec row lsgate1_speed
     - A to X fall 1778 ps against 1186 ps in the table at slow (329 ps, 10 fF); speed row
       1738 ps at slow
   * - tests/faults/en_mux_swapped.patch
     - spec row lsgate1_truth
     - one mismatch at every corner: T9 now sees EN, which is high in the high-impedance
       row

The figures come from the faults check of ``signoff run signoff/amvel.toml`` on the work
tree of commit f944ed2, with the transmission-gate keeper and the first T12
(build/signoff/amvel/faults/NAME/run.log). The clean-clone CI run of the final design
repeats the check.

Since the gated core takes ``t5_w``, both patches act on the core's device lines, so on every
instance of it: the ratio patch gives T3 the size expressions of T5 (w={t5_w} l=0.4u) and T5
those of T3 (w=0.3u l=0.8u), and the swap patch acts on T1 and T9. Each catch was seen again
on the 36-site layout, on git worktrees of commit 4a4ace3 with the patch applied, after ``make
extract``: ``signoff sim signoff/amvel.toml speed_lsgate1 --corner slow`` read 1875.0 ps
(the row's 1500 missed; the real cell reads 1058.5 ps), and ``signoff sim
signoff/amvel.toml truth_lsgate1 --corner typ`` read one mismatched row. The faults check
of the clean-clone CI runs at 4a4ace3 and after passed 4 of 4.
