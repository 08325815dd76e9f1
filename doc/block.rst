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

block/floorplan.tcl runs after the floorplan is made. It places the interface cells in R0 on
the double-height rows of row pairs 4 and 6, from left to right with two sites between them,
and marks them FIRM before global placement, so that no interface cell can sit across a VDD
rail. It also marks every net that an interface cell drives dont_touch, so that timing repair
never puts a 1.2 V kit buffer on a 3.3 V net. A double-height instance that the plan does not
name stops the flow.

Keep-out from the strap columns
-------------------------------

The platform's TopMetal1 straps run over the whole core, 2.2 um wide. pdngen puts one strap of
each supply in every 75.6 um pitch, half a pitch apart, with the centre of the first 13.6 um
from the core's left edge. Where a strap crosses a Metal1 rail, pdngen drops a Via1 to TopVia1
stack whose Metal2 pad is 1.84 um by 0.29 um. The kit's cells have no Metal2, but the
interface cells do. Their VDDH bar and the Metal2 links that cross the middle rail would be
shorted to VDD or VSS by such a pad, and OpenROAD's detailed router does not report it,
because it does not check overlaps of two fixed shapes.

Every interface cell must therefore keep 0.30 um, over its whole width, from every strap
column. block/keepout.tcl computes the columns and the next clear place on the site grid, in
database units, and its unit tests (tests/block/test_keepout.py) refuse a cell edge 0.29 um
from a column and accept one at 0.30 um. After pdngen, block/pdn_check.tcl reads the strap,
ring and via shapes that pdngen drew and stops the flow if any of them comes within the
keep-out of an interface cell, or if a Metal1 rail is not where the double-height cells have
theirs.

The same keep-out holds in any design that uses the library on a grid like the platform's.
Designers should place interface cells before global placement, FIRM, at least 0.30 um clear
of every strap column that drops stacks onto the Metal1 rails.

Power
-----

The platform's Metal1 followpins cannot be used once double-height rows exist, because pdngen
then puts VDD on every second VSS rail. block/pdn.tcl therefore draws the Metal1 rails as a
plain stripe pair, VSS first, 0.44 um wide, 3.78 um apart on a 7.56 um pitch, which is where
the rails of both the kit's rows and the double-height cells lie. The ring, the TopMetal1 and
TopMetal2 straps and their connections are those of the platform.

pdngen serves only one power and one ground net in a voltage domain, so VDDH is drawn by
block/vddh.tcl with odb after detailed placement:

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

``make -C block`` runs it after the flow. On the block built at commit d14d847 (and in the
clean-clone CI run of f37e667) it reports 8 crossings, one for each
interface cell, and tests/routed/test_bridge_domains.py compares that count with the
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

Results
-------

The block was built with ``make block`` at commit d14d847. The same logic with kit cells in
place of the interface cells was built with ``make -C block kit`` at commit 1f24789, whose
block files are those of d14d847 (block/amvel_bridge_kit.v, the same floorplan, grid and
flow, nothing placed by the floorplan script and no VDDH). In the kit form each amvel_lsconv_1 is a
sg13g2_buf_1, amvel_lsgate_1 is a sg13g2_or2_1 and amvel_lsmux2_1 is a sg13g2_mux2_1. ENB,
EN_MUX and SN have no counterpart
there, so three shifters have none either. The figures come from the flow's final report
(6_report.json and 5_2_route.json). The slack columns of block/sta.tcl are on OpenRCX
parasitics, at skew_sf with the library's skew_sf Liberty and the kit's slow Liberty (1.08 V,
125 C), because the kit has no skewed Liberty.

.. list-table::
   :header-rows: 1

   * - Figure
     - amvel_bridge
     - kit cells only
   * - core area (um2)
     - 12533.9
     - 12533.9
   * - cell area (um2)
     - 1362.6
     - 522.5
   * - utilisation
     - 10.9 %
     - 4.2 %
   * - detailed-route wire length (um)
     - 1396
     - 1005
   * - worst setup slack at typ, flow report (ns)
     - 5.824
     - 7.296
   * - worst setup slack at typ, block/sta.tcl (ns)
     - 5.888
     - 7.347
   * - worst setup slack at skew_sf, block/sta.tcl (ns)
     - 5.860
     - 7.022
   * - worst hold slack at typ, block/sta.tcl (ns)
     - 0.208
     - 0.151
   * - detailed-route violations, by iteration
     - 8, 0
     - 3, 0
   * - pin access in detailed routing (s)
     - 82
     - 3
   * - signoff routed DRC and LVS (``signoff run`` at d14d847)
     - no violation, 2130 devices match
     - not run

In the block the worst setup path runs from the select register through an inverter,
u_lift_sn (0.722 ns at typ) and u_mux (0.863 ns) to q_mux. At skew_sf the kit cells on it are
slower and the interface cells faster, and the path arrives at 2.040 ns against 2.012 ns at
typ. The flow's setup slack at typ and block/sta.tcl's differ by 0.06 ns in the block and
0.05 ns in the kit form, because the flow's report uses its own parasitic estimate.

The interface cells add 840 um2 of cell area and 391 um of wire, and cost 1.5 ns of slack at
typ on the 10 ns clock. They also cost the router time: pin access on the interface cells
takes well over a minute in both global and detailed routing (87 s and 82 s), against a few
seconds in the kit form. The pin landings did not shorten it. It was 62 s in detailed routing
before them (commit edc87f5) and 55 s at commit 1f24789, whose amvel_lsmux2_1 was routed
differently.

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

The cells' own Metal2 is not cut yet. cellgen reports (``make cells`` at commit d14d847),
over every placement phase, how many
platform Metal2 tracks over a cell come within spacing of its Metal2 somewhere:

.. list-table::
   :header-rows: 1

   * - Cell
     - Metal2 shapes
     - Tracks blocked
     - Tracks over the cell
   * - amvel_lsconv_1
     - 27
     - 14 to 16
     - 28
   * - amvel_lsgate_1
     - 94
     - 35 to 37
     - 45
   * - amvel_lsmux2_1
     - 121
     - 54 to 56
     - 68

A higher Metal2 cost in cellgen's router (6 or 8 for a horizontal step and 4 or 6 for a
vertical one, against 4 and 2) was tried with the landings in place. It saved at most six
tracks in amvel_lsgate_1, and amvel_lsmux2_1 could no longer be routed, so it was not kept.
The open item stands in signoff/pending as ``plan:lef:metal2_use``.
