amvel_lsconv_1
==============

amvel_lsconv_1 is the conventional cross-coupled up-shifter of the reference paper on the
gated level translator (section II, Fig. 1), sized again for SG13G2. X follows A, with A in
the VDD domain and X in the VDDH domain.

Circuit
-------

A core-supply inverter makes AN from A. The HV pull-downs XMN1 (gate A) and XMN2 (gate AN)
set the latch nodes N1 and N2 against the weak cross-coupled HV pull-ups XMP1 and XMP2. The
HV output inverter XMN3 and XMP3 drives X from N1, so X is high when A is high.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
   * - XMI0, XMI1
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
hardest case is skew_sf at VDD = 0.95 V and VDDH = 3.6 V, and the rising switching threshold
at skew_sf with mismatch. Longer pull-ups help both but slow the falling output, because X
falls only as N1 is pulled up through XMP1.

The switching thresholds are read on a 2 us ramp of A, and the specification counts that
reading. While A rises, N2 floats after AN has fallen and is coupled below VSS, which
strengthens XMP1. The rising threshold on the ramp therefore lies above the one a DC sweep
finds, and it moves with the ramp time (see Second opinions).

Sizing runs
-----------

The sizes were chosen with ``signoff sim signoff/amvel.toml BENCH --schematic --corner C``
(flip with ``--at vddh=3.6``; the threshold and flip benches run their 30 mismatch samples).
Final schematic figures:

.. list-table::
   :header-rows: 1

   * - Row
     - slow
     - skew_sf
     - Limit
   * - lsconv1_speed (ps)
     - 1057.7
     - 590.2
     - 1500
   * - lsconv1_flip (V)
     - 0.758
     - 0.849
     - 0.95
   * - lsconv1_flip_mc (V)
     - 0.774
     - 0.865
     - 0.95
   * - lsconv1_rise_threshold (of VDD)
     - 0.677
     - 0.782
     - 0.8
   * - lsconv1_rise_threshold_mc (of VDD)
     - 0.691
     - 0.796
     - 0.8
   * - lsconv1_fall_threshold (of VDD)
     - 0.489
     - 0.518
     - 0.2 (at least)
   * - lsconv1_truth (rows), soa_lv, soa_hv (mV)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 50, 50

Pull-ups of 0.7 um gave a rising threshold of 0.785 (with mismatch) at skew_sf and 1172 ps
at slow in the same schematic runs, and 1380 ps at slow in ``signoff run`` on that layout,
so 0.6 um was kept. Pull-downs of 5 um missed the rising threshold with mismatch (0.808 at
skew_sf, threshold bench on the schematic).

Layout
------

cellgen places the inverter at the left edge, the seven HV NMOS fingers (2 um each, one
shared diffusion row) in the lower row and the HV PMOS in a VDDH island of the upper row,
with the VDDH bar on the Metal2 track nearest the island's middle.

.. list-table::
   :header-rows: 1

   * - 
     - Before (a2419be)
     - After (2da1c68)
   * - Sites, size
     - 24, 11.52 um by 7.56 um
     - 23, 11.04 um by 7.56 um
   * - Area (goal 95.2 um2)
     - 87.09 um2
     - 83.46 um2
   * - Width set by
     - the VDDH island's NW.b1 gaps
     - the VDDH island's NW.b1 gaps
   * - Platform Metal2 tracks blocked
     - 14 to 16 of 28
     - 14 to 16 of 27

Both columns are cellgen's summary lines in ``make cells`` at the two commits; the area is also the
amvel_lsconv_1.area_um2 figure of ``signoff run``. The one site comes from the island's VDDH
tie, which is now one contact wide (0.30 um by 0.42 um, Act.d) instead of a 0.48 um bar.

Floor. The upper row needs the core-supply NWell (1.26 um, set by the inverter's 1.12 um LV
PMOS and NW.c), NW.b1 (1.80 um), the island (5.31 um: the three PMOS with one break at the
VDDH node, which three devices share, the tie and NW.c1 on both sides), NW.b1 again and the
right-edge stub (0.72 um): 10.90 um, 23 sites. The lower row needs 9.9 um. So 23 sites is the
floor for an island of one PMOS row, and the cell sits on it. The 18 sites (65.3 um2) of the
hand floorplan in the plan's section Supplies, rows and site stack the island's PMOS in two
rows, which cellgen does not draw; that target is missed for this reason. The goal of signoff,
95.2 um2, is met.

Figures before and after the change
-----------------------------------

Each row's worst corner, after: from report.json of ``signoff run signoff/amvel.toml`` in the
clean-clone CI run of commit c310a38 (SIGNOFF OPEN, on pending rows only); before: from the
tables below, of the run at d14d847, where they hold the row. Since c310a38 the flip benches
integrate with Gear: with the trapezoidal rule, one of the 30 mismatch samples of
amvel_lsgate_1 stopped on a time step too small at the core's PA node, and the row was not
measured. Gear moved the nominal flip voltages by under 2 mV (``signoff sim ... flip_* --corner
skew_sf``).

.. list-table::
   :header-rows: 1

   * - Row
     - Before (d14d847), worst corner
     - After (c310a38), worst corner
     - Limit
   * - speed, slower data delay (ps)
     - 1198.3 (slow)
     - 1198.5 (slow)
     - 1500
   * - flip at VDDH = 3.6 V (V)
     - 0.802 (skew_sf)
     - 0.802 (skew_sf)
     - 0.95
   * - flip, mean + 3 sigma (V)
     - 
     - 0.815 (skew_sf)
     - 0.95
   * - rising threshold (of VDD)
     - 0.740 (skew_sf)
     - 0.740 (skew_sf)
     - 0.8
   * - rising threshold, mean + 3 sigma
     - 
     - 0.754 (skew_sf)
     - 0.8
   * - falling threshold (of VDD)
     - 0.466 (skew_fs)
     - 0.466 (skew_fs)
     - 0.2
   * - falling threshold, mean - 3 sigma
     - 
     - 0.498 (skew_sf)
     - 0.2
   * - LV held excess (mV)
     - 
     - 0.1 (skew_fs)
     - 50
   * - HV held excess (mV)
     - 
     - 0.0 (typ)
     - 50
   * - truth mismatches (rows)
     - 
     - 0 (typ)
     - 0

Extracted figures
-----------------

From ``signoff run signoff/amvel.toml`` on the work tree of commit d14d847, which gave every
signal pin a Metal1 landing, on the netlist that ``signoff extract`` writes (13.5 fF of
wiring):

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - skew_sf
     - skew_fs
   * - lsconv1_speed (ps)
     - 687.8
     - 1198.3
     - 438.6
     - 601.7
     - 1025.7
   * - lsconv1_flip at VDDH = 3.6 V (V)
     - 0.741
     - 0.745
     - 0.693
     - 0.802
     - 0.640
   * - lsconv1_rise_threshold (of VDD)
     - 0.610
     - 0.666
     - 0.522
     - 0.740
     - 0.564
   * - lsconv1_fall_threshold (of VDD)
     - 0.495
     - 0.489
     - 0.501
     - 0.521
     - 0.466
   * - lsconv1_soa_lv held excess (mV)
     - 0.036
     - 0.098
     - 0.000
     - 0.000
     - 0.114

At skew_sf with 30 mismatch samples the flip voltage is 0.815 V, the rising threshold 0.754
of VDD (mean plus 3 sigma) and the falling threshold 0.499 of VDD (mean minus 3 sigma), each
on the side its row is judged on. The falling figure did not move with the pin landings.
``signoff sim signoff/amvel.toml threshold_lsconv1 --corner skew_sf`` reads 0.4985, from a
mean of 0.5205 and a sigma of 0.0073, at commits cffb6f1, d14d847, 32234d4 and bd6dc18, and
the clean-clone CI run of cffb6f1 read 0.499. The 0.542 once given here for the run of
d14d847 was the mean plus 3 sigma, the greatest value of the row in signoff's table. The
truth and soa_hv rows are 0 at every corner; the raw HV peak over VDDH is 411 mV at fast and
is not held for 1 ns. The 600 ps stretch row is missed at typ, slow and skew_fs.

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
     - 267.7, 681.0
     - 341.1, 595.3
     - 480.5, 1187.4
   * - rise_transition, fall_transition (ps)
     - 131.7, 141.4
     - 113.0, 107.5
     - 220.1, 227.5
   * - cell_rise, cell_fall at 64.8 fF (ps)
     - 656.2, 874.0
     - 623.1, 751.3
     - 1084.1, 1488.4
   * - A capacitance (fF)
     - 17.0
     - 16.7
     - 16.1
   * - leakage, A low and A high (pW)
     - 40.5, 57.4
     - 14.4, 4.6
     - 366.6, 690.5
   * - internal energy from VDDH, X rising and falling (fJ)
     - 188.4, 299.8
     - 272.1, 369.4
     - 165.1, 246.1
   * - internal energy from VDD, X rising and falling (fJ)
     - 0.2, 23.5
     - 0.3, 18.5
     - 0.3, 18.1

The slow library gives the longest delay of the five in every table entry but one. At
2507 ps input slew and 1 fF, cell_rise is 1799 ps at skew_sf against 1749 ps at slow, because
the rising edge at skew_sf needs A to climb further before XMN1 beats XMP1. A design that
closes setup timing on the slow library alone therefore misses up to 2.8 % on that corner of
the table, and should also time skew_sf.
The rising edge is the faster at every corner, because X rises as soon as XMN1 pulls N1 down,
while the falling edge waits for the weak XMP1 to lift N1.

Pin A carries 17 fF, about 7.5 times the 2.26 fF of the kit's sg13g2_buf_1 in the kit's typ
Liberty, because it drives the 6 um gate of XMN1 directly. A 1.2 V driver of the kit sees
this load.

Nearly all of the energy comes from VDDH, where the latch charges N1 and N2 through its weak
pull-ups while the pull-downs still conduct. The VDD share is the input inverter charging AN
when A falls. AN carries the twin of XMN1's gate, so this energy is close to the A
capacitance times VDD squared, 24.5 fJ at typ against 23.5 fJ in the table
(tests/tools/test_liberty_energy.py makes this comparison at every corner). Internal energy
excludes the load's own charge, and each table is read once every supply current has fallen
below 0.1 uA, because N2 is still charging through XMP2 after X has settled.

The speed bench and the Liberty agree at typ: ``python3 -m pytest -q -rP
tests/benches/test_speed_liberty.py`` runs ``signoff sim signoff/amvel.toml speed_lsconv1
--corner typ`` and interpolates the typ tables at 100 ps and 10 fF. The bench gives 269.5 ps
rising and 682.0 ps falling, and the tables 269.5 ps and 682.1 ps.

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
does. At VDDH = 3.6 V it finds 0.80127 V. A plain transient of the same two rise and fall
pairs (flip_lsconv1_edges.sp), judged on X 20 ns after each 50% point of A, shifts both
edges at 0.82127 V and misses at 0.78127 V. From 0.5 V to 1.3 V in 50 mV steps it misses
every point up to 0.80 V and shifts every point from 0.85 V, so no pass lies below a miss.

The flip bench sets N2 low with a nodeset, which is the latch state with A low. Without
it, ``signoff sim signoff/amvel.toml flip_lsconv1 --corner typ,slow,fast,skew_sf,skew_fs
--at vddh=3.6`` reached 4 of its 155 operating points (mismatch samples 3, 27 and 28 at
skew_sf and 13 at fast) only through ngspice's transient fallback, and many others through
gmin stepping. With it, the same command needs neither, and every figure it prints, for the
nominal runs and for each sample, is unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd_min_v (V), before and after the nodeset
   * - typ
     - 0.74062
   * - slow
     - 0.74473
   * - fast
     - 0.69258
   * - skew_sf
     - 0.80127
   * - skew_fs
     - 0.63926

The DC sweep (threshold_lsconv1_dc.sp) takes A up from 0 V with X low and down from VDD
with X high, because the latch keeps its state from one sweep point to the next.

.. list-table::
   :header-rows: 1

   * - Reading at skew_sf (of VDD)
     - Rising
     - Falling
   * - threshold bench, 2 us ramp
     - 0.7404
     - 0.5210
   * - DC sweep of A
     - 0.5998
     - 0.5257

On the rising edge the two readings differ by 0.141 of VDD (152 mV). In the DC sweep, once
AN has fallen and XMN2 is off, leakage through XMP2 lifts N2 to 1.35 V just before X
switches, which weakens XMP1. On the ramp there is no time for this. N2 is instead coupled
below VSS as AN falls and N1 sags, down to -0.208 V at A = 0.773 V (2.431 us into
threshold_lsconv1_ramp.sp, which repeats the bench's readings), so XMN1 needs a higher A to
pull N1 down. On the falling edge both latch nodes stay driven, and the ramp reads only 5 mV
below the DC sweep. The 2 us ramp reading is the figure the specification counts. The test
holds the rising gap between 0.09 and 0.18 of VDD and the falling one within 0.01 of VDD.
