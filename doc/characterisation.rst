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
divided by 0.6.

Each grid point runs two transients. The first runs under ngspice's truncation-error control
with ``trtol=1`` and ``chgtol=1e-17`` and a 50 ps ceiling. It stops when the output is
within 1 % of its new rail and the input ramp has ended, and then goes on until every supply
current has fallen below 0.1 uA, because latch nodes still charge after the output has
settled. The energy, the pin charge and the output's 20 % to 80 % slew come from it. The
default chgtol of 10 fC is larger than the charge on the thin-oxide nodes, so it would leave
them out of the error control. In a trial on nine grid points of one amvel_lsmux2_1 session at
typ, the VDD energy was then up to 19 % off against a run with a 1 ps ceiling. The trial's
script was not kept. The second transient
has a ceiling of 5 % of that slew, held between 1 ps and 200 ps, and stops once the output has
settled. The delay and the slew come from it, because the error of a crossing read between two
time points grows with the step and with the bend of the edge. cellchar checks that the deck
took the ceiling that it expects, and fails a point whose second run did not settle. The ramp's end is part of the condition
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

The two transients replaced a single one whose ceiling was 5 % of the input ramp, held
between 1 ps and 5 ps, over the whole run. Both forms were run on the library at typ with
``-j 8`` on an otherwise idle machine of 8 cores, the old one built from commit 32234d4 and
the new one from 06ac625. The old form took 1395 processor-seconds
and the new one 680. Against the old form, every delay of the new typ Liberty lay within
0.08 %, every slew within 0.4 %, every pin capacitance within 0.07 % and every VDDH energy
within 0.71 %. Every VDD energy lay within 2.95 % or 0.03 fJ, which is 0.4 % of the largest
entry of its table. tests/benches/test_edge_ceiling.py holds the fastest grid point of
amvel_lsconv_1 (18.6 ps, 1 fF, fast) to within 1 % of a run whose second ceiling is 1 ps over
the whole transient, in delay and slew and on both edges.
