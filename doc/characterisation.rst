Characterisation
================

cellchar writes the Liberty of every cell at every corner of the specification. It reads
the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), the corners of
signoff/amvel.limits.toml, the library settings in cells/amvel_sg13g2.char.toml and one
description per cell in cells/CELL/CELL.char.toml. ``make lib`` runs it for every cell and
corner at once with as many ngspice workers as there are cores.

Description of a cell
---------------------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - cell
     - subcircuit name in the extracted netlist, and the LEF macro whose size gives the area
   * - legal
     - Liberty expression of the allowed input states (every state when absent)
   * - groups
     - lists of pins that switch together, such as EN, ENB and EN_MUX
   * - input_voltage_range, output_voltage_range
     - supply whose voltage, ranged over the corners, a level shifter takes and gives
   * - attributes
     - cell attributes written as they stand (is_level_shifter, level_shifter_type)
   * - pin
     - name, direction, power and ground supply, function of an output, and pin attributes
       such as input_signal_level

Arcs
----

Every lone input and every group is a unit that switches. For each legal input state, the
unit's pins are flipped together, and where the new state is legal and an output changes,
that switch is simulated once. The other inputs hold their levels and are the side state.
A group's switch is written under every pin of the group. At each grid point the table
takes the side state with the longest delay, and that side state's slew and energy.

The timing sense of a pin is taken from the simulated switches: positive_unate where the
output moved the way the pin did in every switch, negative_unate where it moved the other
way in every switch, and non_unate otherwise. The function text is never read for it.

Measurement
-----------

Every arc's grid points at one corner run as one ngspice session in its own run folder,
whose .spiceinit sets ``num_threads=1`` and loads the kit's OSDI models. The model sections
are those that signoff's decks load for the same corner. The input is a straight ramp that
covers 20 % to 80 % of its swing in the slew of the index, so the whole ramp lasts the slew
divided by 0.6. The maximum time step is 5 % of the ramp, held between 1 ps and 5 ps.

A transient stops when the output is within 1 % of its new rail and the input ramp has
ended, and then goes on until every supply current has fallen below 0.1 uA, because latch
nodes still charge after the output has settled. The ramp's end is part of the condition
because an output can settle before the input reaches 50 %. On the slowest ramp, the S and
SN switch of the first amvel_lsmux2_1 design turned the arriving core on while the leaving
one was still on, and X settled before S crossed its midpoint, so the delay's trigger was
never reached. Such a delay is negative and is kept. A run that reaches neither within 100 ns after the ramp fails, naming
the cell, arc, corner and grid point, and so does a missing or unreadable measurement or a
failed ngspice run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay
     - 50 % of the input swing to 50 % of the output swing
   * - slew
     - 20 % to 80 % of the output swing
   * - internal energy
     - charge from each supply times its voltage, less the leakage of the starting state
       over the run, less the load's C times V squared on the supply that charges it; one
       internal_power group per supply (related_pg_pin)
   * - pin capacitance
     - charge drawn from the input's source over its swing, at 96.6 ps and 10 fF, the
       greatest over the switches of that pin
   * - leakage
     - sum over the supplies at the operating point of each legal input state

Index
-----

The tables use the kit's 7 x 7 index (slews 18.6 ps to 2507 ps, loads 1 fF to 300 fF) with
10 fF added, where the specification reads its delay and the Verilog specify delays are
taken. amvel_lsconv_1 was characterised at all five corners with ``build/cmake/cellchar
--library COPY ...`` on a copy of the library settings that adds the midpoint of every
interval to both indexes. Bilinear interpolation of the 7 x 8 points came within 3.9 % or
2 ps of the simulated midpoints everywhere (the largest gap: rise_transition at skew_sf,
951.9 ps and 1 fF), so no further points were added. The comparison script of that run was
not kept.

The time step was chosen the same way on amvel_lsconv_1 at slow and fast (``--corner slow
--corner fast``), against a copy of the settings with steps of 1 % of the ramp between
0.1 ps and 1 ps. With 5 % between 1 ps and 5 ps every delay lay within 0.3 ps and every slew
within 1.2 % of that run. With 10 % between 1 ps and 20 ps the rising slew at fast was off
by up to 13 %, which the arcs check of ``signoff run`` also reported. The comparison script
was not kept either.
