Test block amvel_bridge
=======================

amvel_bridge is a small routed block that uses every row cell of the library beside the
kit's own cells. Six kit flip-flops (sg13g2_dfrbpq_1) in the 1.2 V core drive the interface
cells, and every output port is at VDDH. The block is built by OpenROAD-flow-scripts on a copy
of the kit's platform, and signoff's routed check runs DRC and LVS on its final GDS.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Input
     - Output
   * - u_lift_en, u_lift_enb, u_lift_en_mux
     - amvel_lsconv_1
     - parked, its inverse, parked
     - EN, ENB, EN_MUX of u_gate; EN also leaves as q_park
   * - u_lift_s, u_lift_sn
     - amvel_lsconv_1
     - select, its inverse
     - S and SN of u_mux; S also leaves as q_sel
   * - u_conv
     - amvel_lsconv_1
     - data[0]
     - q_conv
   * - u_gate
     - amvel_lsgate_1
     - data[1]
     - q_gate, held high while parked
   * - u_mux
     - amvel_lsmux2_1
     - data[2], data[3]
     - q_mux

The registers load from the ports d, park and sel on the rising edge of clk, with an
asynchronous reset rst_n. The data registers also fold in their own rotated value, so that
synthesis keeps some core logic between them. The clock is 10 ns, with 2 ns of input and
output delay and 10 fF on every output.

Floorplan and placement
-----------------------

The die is 191.04 um by 124.74 um and the core 150.72 um by 83.16 um, which is eleven
double-height row pairs. The core's lower left corner (20.16 um, 18.90 um) is on both the site
grid and the Metal2 track grid. ``ADDITIONAL_SITES = AmvelCoreDbl`` gives the flow a
double-height row on every pair of CoreSite rows.

block/floorplan.tcl runs after the floorplan is made. It places the interface cells on the
double-height rows of row pairs 4 and 6, from left to right with two sites between them, and
marks them FIRM before global placement, so that no interface cell can sit across a VDD rail.
The first cell of a row is meant to start 17.0 um into the core. That is off the 0.48 um site
grid, so it goes up to the next site, 17.28 um into the core (37.44 um in the die). The script
also marks every net that an interface cell drives dont_touch, so that timing repair never
puts a 1.2 V kit buffer on a 3.3 V net. A double-height instance that the plan does not name
stops the flow.

Half of the interface cells are placed in FN (mirrored about the y axis), so that every cell
type of the library is placed, powered and routed in both orientations:

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Orientation
     - Lower left corner (um)
   * - u_lift_en
     - amvel_lsconv_1
     - N
     - 37.44, 49.14
   * - u_lift_enb
     - amvel_lsconv_1
     - FN
     - 49.92, 49.14
   * - u_lift_en_mux
     - amvel_lsconv_1
     - N
     - 72.96, 49.14
   * - u_gate
     - amvel_lsgate_1
     - FN
     - 85.44, 49.14
   * - u_lift_s
     - amvel_lsconv_1
     - N
     - 37.44, 64.26
   * - u_lift_sn
     - amvel_lsconv_1
     - FN
     - 49.92, 64.26
   * - u_conv
     - amvel_lsconv_1
     - N
     - 72.96, 64.26
   * - u_mux
     - amvel_lsmux2_1
     - FN
     - 110.88, 64.26

Keep-out from the strap columns
-------------------------------

The platform's TopMetal1 straps run over the whole core, 2.2 um wide. pdngen puts one strap of
each supply in every 75.6 um pitch, half a pitch apart, with the centre of the first 13.6 um
from the core's left edge. Where a strap crosses a Metal1 rail, pdngen drops a Via1 to TopVia1
stack whose Metal2 pad is 1.84 um by 0.29 um. The kit's cells have no Metal2, but the
interface cells do. Their VDDH bar and the Metal2 links that cross the middle rail would be
shorted to VDD or VSS by such a pad, and OpenROAD's detailed router does not report it,
because it does not check overlaps of two fixed shapes.

Which pin such a pad would short depends on the orientation. In amvel_lsconv_1 the A bar
(1.64 um to 1.84 um from the cell's left edge), the VSS bar (3.30 um to 3.50 um) and the X
bar (8.92 um to 9.12 um) cross the middle VDD rail (lef/amvel_lsconv_1.lef). In N a pad over
the VSS bar shorts VDD to VSS. In FN the X bar is mirrored to 2.40 um to 2.60 um from the
left edge, so a pad there shorts X to VDD.

Every interface cell must therefore keep 0.30 um, over its whole width and in either
orientation, from every strap column. block/keepout.tcl holds the strap grid (offset, pitch
and width) that block/pdn.tcl draws, and computes the columns, the next clear place on the
site grid and the place of a pin shape in N or FN, in database units. Its unit tests
(tests/block/test_keepout.py) refuse a cell edge 0.29 um from a column and accept one at
0.30 um, and round a start on the site grid, one database unit past it and the floorplan's
17.0 um start to hand-computed sites. After pdngen, block/pdn_check.tcl reads the strap, ring
and via shapes that pdngen drew and stops the flow if any of them comes within the keep-out
of an interface cell, or if a Metal1 rail is not where the double-height cells have theirs.
It places each cell's pin shapes by its orientation and names the pins that an offending
shape covers. tests/block/test_pdn_check.py runs it in OpenROAD on a block of one
amvel_lsconv_1 with pdngen's rails and a VDD Metal2 pad of 1.84 um by 0.29 um on the middle
rail. The pad over X of the FN cell stops the check, which names X. The same pad with the cell
in N names VSS. A pad that ends 0.30 um from the cell passes in both orientations and one that
ends 0.299 um from it fails. On the blocks built with ``make block`` at commits ac035dc and
a9d5c52, the check finds the 8 interface cells (4 in N and 4 in FN) clear of all 584 VDD and VSS shapes
other than the Metal1 rails and TopMetal2.

The same keep-out holds in any design that uses the library on a grid like the platform's.
Designers should place interface cells before global placement, FIRM, in N or FN, at least
0.30 um clear of every strap column that drops stacks onto the Metal1 rails.

The controls of amvel_lsgate_1 (EN, ENB, EN_MUX) and the selects of amvel_lsmux2_1 (S, SN) are
VDDH signals that must switch together. Make them as amvel_bridge does, by amvel_lsconv_1
placed beside the cell from one core net and its kit inverter, with equal loads. EN and
EN_MUX may share one. Controls that switch 1 ns apart fail the cells' soa_hv rows at slow.

Power
-----

The platform's Metal1 followpins cannot be used once double-height rows exist, because pdngen
then puts VDD on every second VSS rail. block/pdn.tcl therefore draws the Metal1 rails as a
plain stripe pair, VSS first, 0.44 um wide, 3.78 um apart on a 7.56 um pitch, which is where
the rails of both the kit's rows and the double-height cells lie. The ring, the TopMetal1 and
TopMetal2 straps and their connections are those of the platform.

pdngen serves only one power and one ground net in a voltage domain, so VDDH is drawn by
block/vddh.tcl with odb after detailed placement. It finds each cell's VDDH bar where the
cell's orientation puts it, and draws:

- one Metal3 strap, 0.30 um wide on a Metal3 track in the lower row, across each row pair that
  holds interface cells, from the spine to the last VDDH bar;
- a Via2 on every VDDH bar that the strap crosses;
- a Metal4 spine, 0.30 um wide on a Metal4 track left of the first interface cell and clear of
  the strap columns, with a Via3 on each strap, up to the block pin VDDH on the top edge.

A design that uses the library joins each VDDH bar the same way, from any layer above
Metal2, anywhere along the bar away from the rail bands.

Domain check
------------

tools/domains reads the routed netlist with its supply pins (block/netlist.tcl writes it with
``write_verilog -include_pwr_gnd``) through Yosys (``read_verilog``, ``write_json``), and the
Liberty of the kit and of the library. Each pin takes the domain of the supply net on its
related_power_pin, or on its input_signal_level where the Liberty gives one. The kit's Liberty
has no supply pins, so kit cells take the net on their VDD pin. A net takes the domain of its
driver, or of its port as block/amvel_bridge.ports gives it. The check fails when a load is in
another domain than its driver, and when a cell that is not a level shifter or isolation cell
has inputs and outputs in different domains. A constant (``1'b0`` or ``1'b1``) on a pin or port
fails as well, because it comes from no supply. A constant must be driven by a kit tie cell,
which takes the domain of its VDD pin. The check also fails when a supply pin is on a net whose
voltage, given with ``--supply`` (VDD at 1.2 V, VDDH at 3.3 V, VSS at 0 V), differs by more
than 1 mV from the pin's own, which the library's voltage_map gives. The kit Liberty has no
voltage_map, so kit cells need its nom_voltage on VDD, and on VSS the voltage given with
``--ground-volts`` (0 V in block/Makefile). A Liberty with neither pg_pin groups nor a
voltage_map is refused without that option. A ``--supply`` that names no net of the block fails.

An antenna diode such as sg13g2_antennanp has no output and only loads its net, in the domain
of its own VDD pin. On a VDDH net, a kit diode powered from VDD fails the domain check,
because its diode from the pin to VDD would forward-bias at 3.3 V. Powered from VDDH, it
fails the supply check, because the kit cell needs 1.2 V. A VDDH net with an antenna
violation must therefore be repaired with a layer jump, not a kit diode.

``make -C block`` runs it after the flow. On the block built with ``make block`` at commit
ac035dc (as at d14d847 and in the clean-clone CI run of f37e667) it reports 8 crossings, one
for each interface cell, and tests/routed/test_bridge_domains.py compares that count with the
instances of library cells counted straight from the netlist text.

Function
--------

tests/routed/test_bridge_sim.py simulates the routed netlist with Icarus Verilog, the kit's
cell models and the library's Verilog views. It takes the netlist that the domain check reads
(AMVEL_NETLIST, by default the one block/netlist.tcl writes) with its supply connections
removed, because the kit's cell models have no supply pins. tests/routed/amvel_bridge_tb.v drives 200 clock
cycles of random inputs from a fixed seed and compares every output, 4 ns after each rising
edge, with a model of the block's function. The same test swaps the output nets of u_conv and
u_lift_en in a copy of the netlist and requires the bench to report mismatches.

Timing
------

``make -C block timing``, which ``make block`` runs after the domain check, times the routed
block at each of the library's corners with block/sta.tcl in OpenROAD. It reads the final
database and SDC of the flow and the SPEF of the flow's own OpenRCX extraction, and writes
build/block/results/ihp-sg13g2/amvel_bridge/base/timing_CORNER.rpt, with the worst setup and
hold path and the lines ``setup_slack_ns`` and ``hold_slack_ns``. The platform has one RC
corner, so the parasitics are the same at every corner. The script stops, and the target
fails, when a Liberty file is missing or cannot be parsed, an instance with a signal pin has
no Liberty cell, a driver's net is not annotated in full, check_setup reports any problem
(a port without delay, a register without clock, an unconstrained endpoint, a loop), setup or
hold has no path, or a slack is negative.

The kit's Liberty for its standard cells comes at three corners, each at two supplies:
sg13g2_stdcell_typ_1p20V_25C, typ_1p50V_25C, slow_1p08V_125C, slow_1p35V_125C,
fast_1p32V_m40C and fast_1p65V_m40C. The platform's lib folder also holds Liberty of the kit's
I/O cells at the same three corners and a dummy I/O library, and of ten SRAM macros at
typ, slow (1.08 V, 125 C) and fast (1.32 V, -55 C). None of it is at a skewed corner. At
typ, slow and fast the kit's file has the corner's supply and temperature. At skew_sf (sf,
1.08 V, -40 C) and skew_fs (fs, 1.08 V, 125 C) the library's own skewed Liberty is read with
the kit's slow_1p08V_125C file, which has the supply of both and the temperature of skew_fs
only. The kit cells are therefore timed at ss instead of a skewed process at both, which
makes their part of the setup figure pessimistic and their part of the hold figure
optimistic. Hold of the kit cells is bounded at the fast corner instead.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit Liberty
     - Library Liberty
   * - typ
     - sg13g2_stdcell_typ_1p20V_25C
     - amvel_sg13g2_typ
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
     - amvel_sg13g2_slow
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C
     - amvel_sg13g2_fast
   * - skew_sf
     - sg13g2_stdcell_slow_1p08V_125C (stand-in)
     - amvel_sg13g2_skew_sf
   * - skew_fs
     - sg13g2_stdcell_slow_1p08V_125C (stand-in)
     - amvel_sg13g2_skew_fs

tests/block/test_timing.py runs the same checks on one amvel_lsconv_1 between two ports,
with 2 ns of input and output delay on a 10 ns clock and a 0.0966 ns input slew. With 10 fF
on the output the worst setup slack is 10 - 2 - 2 - 0.69693 = 5.303 ns (the typ cell_fall
at that slew and load) and the hold slack 2 + 0.412072 + 2 = 4.412 ns (cell_rise). A SPEF
with 13.4 fF of wire on the output brings the load to 23.4 fF and the slacks to 5.241 ns and
4.507 ns, as the table gives. The test also covers output delays that leave less than 0.1 ps
of setup or hold slack, which pass, and ones 0.1 ps beyond them, which fail, two outputs with
unequal loads in both orders, and each of the failures above. On the block of commit ac035dc
the script's typ figures, 5.815 ns of setup and 0.219 ns of hold slack, equal the flow's final
report (5.8147 ns and 0.2189 ns).

Before commit 7a1afbb, block/sta.tcl ran extract_parasitics without reading its result back,
and OpenSTA timed the block with no wire load at all. The slack of block/sta.tcl in earlier
versions of this document (5.888 ns at typ at commit d14d847) has no parasitics. The same
figures of the all-N block of commit bd6dc18, timed by the present script, equal the flow's
final report (5.826 ns of setup and 0.224 ns of hold slack at typ).

Results
-------

The block was built with ``make block`` at commit ac035dc, and its timing figures are those of
the ``make -C block timing`` that it runs. The same command at commit a9d5c52, after some small
Metal1 pieces inside amvel_lsgate_1 and amvel_lsmux2_1 moved, gave the same figures in the
amvel_bridge column. The same logic with kit cells in place of the
interface cells was built with ``make -C block kit`` at ac035dc (block/amvel_bridge_kit.v,
the same floorplan, grid and flow, nothing placed by the floorplan script and no VDDH). In the
kit form each amvel_lsconv_1 is a sg13g2_buf_1, amvel_lsgate_1 is a sg13g2_or2_1 and
amvel_lsmux2_1 is a sg13g2_mux2_1. ENB, EN_MUX and SN have no counterpart there, so three
shifters have none either. The column "all in N" is the block of ``make block`` at commit
bd6dc18, before four of its interface cells were turned to FN, timed by block/sta.tcl of
7a1afbb with the inputs and Liberty of the timing target. The other figures come from the
flow's final report (6_report.json, 5_1_grt.json and 5_2_route.json).

.. list-table::
   :header-rows: 1

   * - Figure
     - amvel_bridge
     - all in N
     - kit cells only
   * - core area (um2)
     - 12533.9
     - 12533.9
     - 12533.9
   * - cell area (um2)
     - 1362.6
     - 1362.6
     - 522.5
   * - utilisation
     - 10.9 %
     - 10.9 %
     - 4.2 %
   * - detailed-route wire length (um)
     - 1388
     - 1405
     - 1005
   * - detailed-route violations, by iteration
     - 6, 0
     - 15, 2, 0
     - 3, 0
   * - nets with antenna violations, global and detailed routing
     - 0, 0
     - 0, 0
     - 0, 0
   * - worst setup slack at typ, flow report (ns)
     - 5.815
     - 5.826
     - 7.296
   * - worst setup and hold slack at typ (ns)
     - 5.815, 0.219
     - 5.826, 0.224
     - 7.296, 0.158
   * - at slow (ns)
     - 4.395, 0.408
     - 4.415, 0.417
     - 6.946, 0.310
   * - at fast (ns)
     - 6.506, 0.114
     - 6.513, 0.118
     - 7.500, 0.073
   * - at skew_sf (ns)
     - 5.764, 0.411
     - 5.795, 0.420
     - 6.946, 0.310
   * - at skew_fs (ns)
     - 4.769, 0.415
     - 4.786, 0.424
     - 6.946, 0.310
   * - pin access in global and detailed routing (s)
     - 68, 60
     - 54, 52
     - 3, 4
   * - signoff routed DRC and LVS
     - no violation, 2126 devices match
     - not run
     - not run

The kit form holds no library cell, so its skewed corners read only the kit's slow Liberty
and equal its slow figures. In the block the worst setup path at typ runs from the select
register through an inverter, u_lift_sn (0.751 ns) and u_mux (0.889 ns) to q_mux, which it
reaches at 2.085 ns. At slow the same path takes 1.306 ns in u_lift_sn and 1.503 ns in u_mux.
At skew_sf, with the kit cells on their slow Liberty, the worst path runs instead from the
parked register through an inverter, u_lift_enb (0.679 ns) and u_gate (0.572 ns) to q_gate,
at 2.136 ns.

The interface cells add 840 um2 of cell area and 383 um of wire, and cost 1.5 ns of slack at
typ on the 10 ns clock. Turning four of them to FN shortened the wire by 17 um and cost
0.011 ns of setup slack at typ. Pin access on the interface cells takes about a minute in
both global and detailed routing, against a few seconds in the kit form. The times are
elapsed times on a shared machine and vary by some seconds from run to run. Pin access was
62 s in detailed routing before the pin landings (commit edc87f5).

The routed check of signoff (``signoff run signoff/amvel.toml --only routed`` on the block of
ac035dc, and the full ``signoff run signoff/amvel.toml`` on the work tree of a9d5c52) passes: each of the three cells is used as now drawn, KLayout's DRC finds no
violation and LVS matches 2126 devices.

Pins and Metal2
---------------

cellgen gives every signal pin a Metal1 landing: a bar 0.71 um by 0.29 um on which a Via1
with its Metal1 and Metal2 enclosure fits at every x over one 0.42 um track pitch, with the
Metal2 above it kept free of other nets in the cell. Whatever the placement, a platform
Metal2 track crosses the bar, so the block's router can land on the track.
tests/tools/test_lef_landing.py checks the bar and the antenna area of every signal pin in
the committed LEF. The LEF also carries ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on
outputs, from the drawn gate and diffusion, and every Via1 cut of the cell, as a pin shape or
an obstruction. In the first routing of the block, before the cuts were in the LEF, signoff's
DRC found a Via1 of the router closer than V1.b allows to a Via1 inside amvel_lsmux2_1.

The cells' own Metal2 is not cut yet. cellgen reports (``make cells`` at commit 2da1c68,
which placed HV NMOS beside the VDDH island, and for amvel_lsconv_1 at commit 40f5055,
which added its second inverter; the figures of commit d14d847 in brackets),
over every placement phase, how many
platform Metal2 tracks over a cell come within spacing of its Metal2 somewhere:

.. list-table::
   :header-rows: 1

   * - Cell
     - Metal2 shapes
     - Tracks blocked
     - Tracks over the cell
   * - amvel_lsconv_1
     - 32 (27)
     - 17 to 18 (14 to 16)
     - 28 (28)
   * - amvel_lsgate_1
     - 77 (94)
     - 34 to 36 (35 to 37)
     - 42 (45)
   * - amvel_lsmux2_1
     - 118 (121)
     - 54 to 56 (54 to 56)
     - 68 (68)

A higher Metal2 cost in cellgen's router (6 or 8 for a horizontal step and 4 or 6 for a
vertical one, against 4 and 2) was tried with the landings in place. It saved at most six
tracks in amvel_lsgate_1, and amvel_lsmux2_1 could no longer be routed, so it was not kept.
The open item stands in signoff/pending as ``plan:lef:metal2_use``.
