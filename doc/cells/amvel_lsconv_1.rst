amvel_lsconv_1
==============

amvel_lsconv_1 is the conventional cross-coupled up-shifter of the reference paper on the
gated level translator (section II, Fig. 1), sized again for SG13G2. X follows A, with A in
the VDD domain and X in the VDDH domain.

Circuit
-------

Two core-supply inverters make AN from A and AB from AN. The HV pull-downs XMN1 (gate AB)
and XMN2 (gate AN) set the latch nodes N1 and N2 against the weak cross-coupled HV pull-ups
XMP1 and XMP2. The HV output inverter XMN3 and XMP3 drives X from N1, so X is high when A is
high.

AN and AB switch with the inverters' own edges whatever the edge of A, so one pull-down turns
on as the other turns off. With A itself on XMN1's gate, a slow rise of A would turn XMN2 off
while XMN1 could not yet beat XMP1, and N2 would float below VSS under XMP1's gate for
longer than the 1 ns of the soa_hv row. The paper's Fig. 1 draws the pull-downs on A and its
inverse; the second inverter is this cell's own.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
   * - XMI0, XMI1 (A to AN); XMI2, XMI3 (AN to AB)
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74, 1.12
     - 0.13
     - 1
   * - XMN1, XMN2
     - sg13_hv_nmos
     - 6.0
     - 0.45
     - 3
   * - XMP1, XMP2
     - sg13_hv_pmos
     - 0.3
     - 0.6
     - 1
   * - XMN3
     - sg13_hv_nmos
     - 2.0
     - 0.45
     - 1
   * - XMP3
     - sg13_hv_pmos
     - 1.0
     - 0.4
     - 1

The pull-downs must win against pull-ups driven from VDDH with only VDD on their gates. The
hardest case is the flip voltage at skew_sf with VDDH = 3.6 V. Longer pull-ups help it but
slow the falling output, because X falls only as N1 is pulled up through XMP1.

Both switching thresholds are those of the inverters, because the pull-downs see full-swing
gates: 0.54 of VDD rising and 0.52 falling at skew_sf, on the specification's 2 us ramp, and
within 0.02 of VDD of a DC sweep (see Second opinions).

Edges of A
----------

A is to be driven within the Liberty's max_transition, 2.5074 ns from 20 % to 80 %. The truth
bench walks A with 100 ps edges and with edges at that max_transition. An edge slower than
that slows AN and AB too, and while they pass mid-rail both pull-downs are weak and a latch
node floats. Swept at commit 40f5055 on the extracted netlist, with the slow edge of the deck
that ``signoff sim`` composed for truth_lsconv1 changed (one ngspice run a corner and edge,
read by benches/soa_excess.py), the largest HV voltage above VDDH held for 1 ns is:

.. list-table::
   :header-rows: 1

   * - A edge, 20 % to 80 %
     - typ
     - slow
     - fast
     - skew_sf
     - skew_fs
   * - 0.5 ns
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - 1.0 ns
     - 0.8
     - 2.4
     - 0.5
     - 0.7
     - 0.9
   * - 2.5074 ns (the max_transition)
     - 0.9
     - 8.3
     - 0.4
     - 1.2
     - 3.1
   * - 10 ns
     - 3.4
     - 19.4
     - 1.4
     - 5.4
     - 7.7
   * - 20 ns
     - 4.7
     - 57.4
     - 1.9
     - 15.2
     - 13.0

The figures are in mV against the row's 50 mV. The 20 ns edge at slow, eight times the
max_transition, misses the row, and so does a 2 us ramp up and down, as in the threshold bench
(92 mV at slow and 129 mV at skew_sf in the same kind of run, with N1 coupled below VSS as AB
falls). A slower source must be
buffered by a core cell before A.

Sizing runs
-----------

The HV devices keep the sizes chosen when A drove XMN1's gate and the rising threshold with
mismatch set the pull-down to pull-up ratio (pull-downs of 5 um missed that row then). With
both pull-downs on inverter outputs the thresholds are the inverters', and the flip voltage
at skew_sf sets the margin. The second inverter is the size of the first. Both inverters at
twice the width gave 613.9 ps against 633.4 ps at typ and 1051.2 ps against 1089.4 ps at slow
on the schematic, but the cell then needs 26 sites, so they were not taken. Schematic figures, from ``signoff sim signoff/amvel.toml BENCH --schematic``
(flip with ``--at vddh=3.6``; the threshold and flip benches run their 30 mismatch samples):

.. list-table::
   :header-rows: 1

   * - Row
     - slow
     - skew_sf
     - Limit
   * - lsconv1_speed (ps)
     - 1089.4
     - 615.9
     - 1500
   * - lsconv1_flip (V)
     - 0.758
     - 0.848
     - 0.95
   * - lsconv1_flip_mc (V)
     - 
     - not measured
     - 0.95
   * - lsconv1_rise_threshold (of VDD)
     - 0.512
     - 0.544
     - 0.8
   * - lsconv1_rise_threshold_mc (of VDD)
     - 
     - 0.561
     - 0.8
   * - lsconv1_fall_threshold (of VDD)
     - 0.488
     - 0.518
     - 0.2 (at least)
   * - lsconv1_truth (rows), soa_lv, soa_hv (mV)
     - 0, 0.9, 7.4
     - 0, 0.8, 1.8
     - 0, 50, 50

On the schematic, two of the 30 flip samples at skew_sf (13 and 14) stopped on a time step
too small at AN, which carries no wiring there, and signoff gives the row no figure. On the
extracted netlist all 30 run (see Figures before and after the change).

Layout
------

cellgen places the two inverters at the left edge, the second one outermost, each pair of LV
devices in one shared diffusion, the seven HV NMOS fingers (2 um each, one shared diffusion
row) in the lower row and the HV PMOS in a VDDH island of the upper row, with the VDDH bar on
the Metal2 track nearest the island's middle. With the input inverter outermost cellgen's
router did not finish AN.

.. list-table::
   :header-rows: 1

   * - 
     - One inverter (1722499)
     - Two inverters (40f5055)
   * - Sites, size
     - 23, 11.04 um by 7.56 um
     - 24, 11.52 um by 7.56 um
   * - Area (goal 95.2 um2)
     - 83.46 um2
     - 87.09 um2
   * - Width set by
     - the VDDH island's NW.b1 gaps
     - the VDDH island's NW.b1 gaps
   * - Platform Metal2 tracks blocked
     - 14 to 16 of 27
     - 17 to 18 of 28

Both columns are cellgen's summary lines in ``make cells`` at the two commits; the area is also the
amvel_lsconv_1.area_um2 figure of ``signoff run``. The site that the second inverter adds is the
width of its LV PMOS beside the first one in the core-supply NWell.

Floor. The upper row needs the core-supply NWell (1.78 um, set by the two 1.12 um LV PMOS side
by side and NW.c), NW.b1 (1.80 um), the island (5.31 um: the three PMOS with one break at the
VDDH node, which three devices share, the one-contact VDDH tie and NW.c1 on both sides), NW.b1
again and the right-edge stub (0.72 um): 11.41 um, 24 sites. The lower row, whose last HV
diffusion ends at 9.11 um, is narrower. So 24 sites is the floor for an island of one PMOS row
with both inverters beside it, and the cell sits on it. The 18 sites (65.3 um2) of the hand
floorplan in the plan's section Supplies, rows and site stack the island's PMOS in two rows,
which cellgen does not draw, and hold one inverter; that target is missed for these reasons.
The goal of signoff, 95.2 um2, is met.

Figures before and after the change
-----------------------------------

Each row's worst corner, on the netlist that ``signoff extract`` writes. One inverter: from
report.json of ``signoff run signoff/amvel.toml`` in the clean-clone CI run of commit c310a38,
and the two held-excess rows from ``signoff sim signoff/amvel.toml truth_lsconv1`` at commit
933c63a, whose truth bench first walks A with edges at the max_transition. Two inverters:
``signoff sim signoff/amvel.toml BENCH`` for each bench at commit 40f5055 (flip with
``--at vddh=3.6``).

.. list-table::
   :header-rows: 1

   * - Row
     - One inverter, worst corner
     - Two inverters, worst corner
     - Limit
   * - speed, slower data delay (ps)
     - 1198.5 (slow)
     - 1222.8 (slow)
     - 1500
   * - flip at VDDH = 3.6 V (V)
     - 0.802 (skew_sf)
     - 0.802 (skew_sf)
     - 0.95
   * - flip, mean + 3 sigma (V)
     - 0.815 (skew_sf)
     - 0.815 (skew_sf)
     - 0.95
   * - rising threshold (of VDD)
     - 0.740 (skew_sf)
     - 0.542 (skew_sf)
     - 0.8
   * - rising threshold, mean + 3 sigma
     - 0.754 (skew_sf)
     - 0.560 (skew_sf)
     - 0.8
   * - falling threshold (of VDD)
     - 0.466 (skew_fs)
     - 0.467 (skew_fs)
     - 0.2
   * - falling threshold, mean - 3 sigma
     - 0.498 (skew_sf)
     - 0.504 (skew_sf)
     - 0.2
   * - LV held excess (mV)
     - 1.0 (slow)
     - 0.9 (slow)
     - 50
   * - HV held excess (mV)
     - 132.0 (slow)
     - 8.3 (slow)
     - 50
   * - truth mismatches (rows)
     - 0 (typ)
     - 0 (typ)
     - 0

The rising threshold is now the inverters' and no longer XMN1's against XMP1, which moves it
down by 0.2 of VDD. The rising delay grows by the second inverter, 412.1 ps against 269.0 ps
at typ in the committed Liberty of 40f5055 and of 1722499, and the slower edge, the falling one, by 24 ps at slow.

Extracted figures
-----------------

From the ``signoff sim`` runs of the two-inverter column above:

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - skew_sf
     - skew_fs
   * - lsconv1_speed (ps)
     - 698.5
     - 1222.8
     - 438.6
     - 617.5
     - 1042.0
   * - lsconv1_flip at VDDH = 3.6 V (V)
     - 0.741
     - 0.745
     - 0.693
     - 0.802
     - 0.639
   * - lsconv1_rise_threshold (of VDD)
     - 0.508
     - 0.510
     - 0.508
     - 0.542
     - 0.481
   * - lsconv1_fall_threshold (of VDD)
     - 0.508
     - 0.489
     - 0.502
     - 0.521
     - 0.467
   * - lsconv1_soa_lv held excess (mV)
     - 0.649
     - 0.855
     - 0.428
     - 0.744
     - 0.297
   * - lsconv1_soa_hv held excess (mV)
     - 0.857
     - 8.292
     - 0.430
     - 1.221
     - 3.115

At skew_sf with 30 mismatch samples the flip voltage is 0.815 V, the rising threshold 0.560
of VDD (mean plus 3 sigma) and the falling threshold 0.504 of VDD (mean minus 3 sigma), each
on the side its row is judged on. The truth row is 0 at every corner; the raw HV peak over
VDDH is 503 mV at fast and is not held for 1 ns. The 600 ps stretch row is met at fast only.

Liberty
-------

lib/amvel_sg13g2_CORNER.lib holds the cell at each corner of the specification, written by
cellchar on the extracted netlist (``make lib``, then ``make views``). The figures below are
read from the committed typ, skew_sf and slow libraries. Delays and slews are in ps, at the
index point of 96.6 ps input slew (20 % to 80 %) and 10 fF, the point from which the Verilog
specify block takes its delays.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - skew_sf
     - slow
   * - cell_rise, cell_fall (ps)
     - 412.1, 696.9
     - 525.3, 615.9
     - 716.1, 1221.1
   * - rise_transition, fall_transition (ps)
     - 134.1, 142.3
     - 117.9, 108.1
     - 226.1, 229.1
   * - cell_rise, cell_fall at 64.8 fF (ps)
     - 798.5, 890.0
     - 806.5, 771.8
     - 1317.5, 1522.4
   * - A capacitance (fF)
     - 4.47
     - 4.50
     - 4.36
   * - leakage, A low and A high (pW)
     - 119.0, 94.8
     - 22.8, 18.4
     - 841.6, 822.5
   * - internal energy from VDDH, X rising and falling (fJ)
     - 197.0, 299.5
     - 292.9, 369.0
     - 171.2, 247.3
   * - internal energy from VDD, X rising and falling (fJ)
     - 23.7, 29.0
     - 19.0, 23.0
     - 18.4, 22.6

The slow library gives the longest delay of the five in every table entry but one. At
2507 ps input slew and 1 fF, cell_rise is 1222 ps at skew_sf against 1193 ps at slow, because
at skew_sf the slow HV NMOS XMN1 fights the fast XMP1 with 3.6 V on VDDH. A design that closes
setup timing on the slow library alone therefore misses up to 2.4 % on that corner of the
table, and should also time skew_sf.
The rising edge is the faster at every corner, because X rises as soon as XMN1 pulls N1 down,
while the falling edge waits for the weak XMP1 to lift N1.

Pin A carries 4.5 fF, about twice the 2.26 fF of the kit's sg13g2_buf_1 in the kit's typ
Liberty: the input inverter and its wiring.

Nearly all of the energy comes from VDDH, where the latch charges N1 and N2 through its weak
pull-ups while the pull-downs still conduct. The VDD share is an inverter charging the node
that rises: AB, with XMN1's gate, as X rises, and AN, with XMN2's gate and the second
inverter's input, as X falls. So each edge draws at least the oxide of one 6 um by 0.45 um HV
gate times VDD squared, 18.1 fJ at typ, and the falling edge about C(A) times VDD squared
more, 6.4 fJ at typ against the 5.3 fJ of the table (tests/benches/test_liberty_energy.py makes
both comparisons at every corner). Internal energy excludes the load's own charge, and each
table is read once every supply current has fallen below 0.1 uA, because N2 is still charging
through XMP2 after X has settled.

The speed bench and the Liberty agree at typ: ``python3 -m pytest -q -rP
tests/benches/test_speed_liberty.py`` runs ``signoff sim signoff/amvel.toml speed_lsconv1
--corner typ`` and interpolates the typ tables at 100 ps and 10 fF. The bench gives 413.6 ps
rising and 698.5 ps falling, and the tables 413.6 ps and 698.4 ps.

Planted fault
-------------

tests/faults/lsconv1_pulldown_on_a.patch puts A back on XMN1's gate, so the second inverter
drives nothing. The faults check of ``signoff run`` plants it in a copy of the project,
rebuilds the cell with ``make extract`` and expects the spec row lsconv1_soa_hv to fail. On
a patched clone of commit 3080228, ``signoff sim signoff/amvel.toml truth_lsconv1`` read
98.7 mV at slow, against 50 mV.

Second opinions
---------------

The flip and threshold figures at skew_sf are set against plain ngspice runs of the
extracted netlist with the same kit model lines. ``python3 -m pytest -q -rP
tests/benches/test_second_opinions.py`` runs them, together with ``signoff sim
signoff/amvel.toml flip_lsconv1 --corner skew_sf --at vddh=3.6 --samples 0`` and ``signoff
sim signoff/amvel.toml threshold_lsconv1 --corner skew_sf --samples 0``, and prints the
readings that the comparisons below quote. The decks are in tests/cases. The operating point
figures name their own command.

The flip bench bisects VDD and assumes that X follows A at every VDD above one where it
does. At VDDH = 3.6 V it finds 0.80156 V. A plain transient of the same two rise and fall
pairs (flip_lsconv1_edges.sp), judged on X 20 ns after each 50% point of A, shifts both
edges at 0.82156 V and misses at 0.78156 V. From 0.5 V to 1.3 V in 50 mV steps it misses
every point up to 0.80 V and shifts every point from 0.85 V, so no pass lies below a miss.

The flip bench sets N2 low with a nodeset, which is the latch state with A low. With it, one
of the 35 runs of ``signoff sim signoff/amvel.toml flip_lsconv1 --at vddh=3.6`` (the five
corners and the 30 mismatch samples at skew_sf), the nominal run at fast, reached its
operating point through gmin stepping, and none needed ngspice's transient fallback.

The DC sweep (threshold_lsconv1_dc.sp) takes A up from 0 V with X low and down from VDD
with X high, because the latch keeps its state from one sweep point to the next.

.. list-table::
   :header-rows: 1

   * - Reading at skew_sf (of VDD)
     - Rising
     - Falling
   * - threshold bench, 2 us ramp
     - 0.5424
     - 0.5206
   * - DC sweep of A
     - 0.5363
     - 0.5327

Both readings are the inverters' switching points, so they agree within 0.012 of VDD. On the
ramp N2 still dips to -75 mV at A = 0.58 V (2.077 us into threshold_lsconv1_ramp.sp, which
repeats the bench's readings), while AN falls as slowly as the ramp lets it and neither
pull-down is fully on. The 2 us ramp reading is the figure the specification counts. The test
holds both gaps within 0.02 of VDD and N2's dip between -50 mV and -100 mV. The falling gap
is past its bound of 0.01 of VDD and stands as a listed miss (an xfail with its reading).
