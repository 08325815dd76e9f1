# Amvel

Amvel is a library of 1.2 V to 3.3 V interface cells for IHP SG13G2. The cells are double-height row cells that sit in the 3.78 um rows of sg13g2_stdcell beside the kit's own cells, with VSS on both outer rails, VDD on the middle rail and VDDH on a vertical Metal2 bar. Each layout is generated from its SPICE schematic and placement recipe by cellgen, the project's C++17 layout generator.

| Cell | Function | State |
|---|---|---|
| amvel_lsconv_1 | X = A, conventional cross-coupled up-shifter | layout, LEF, Liberty at five corners, Verilog, benches, planted fault |
| amvel_lsgate_1 | X = A while EN = 0, ENB = 1, EN_MUX = 0; X = 1 while EN = 1, ENB = 0, EN_MUX = 1 | layout, LEF, Liberty at five corners, Verilog, benches, planted faults; area goal missed |
| amvel_lsmux2_1 | X = A0 while S = 0, SN = 1; X = A1 while S = 1, SN = 0 | layout, LEF, Liberty at five corners, Verilog, benches, planted fault; area goal missed |
| amvel_lsgate_4, amvel_lsgatez_1, amvel_lsdown_1, amvel_isolo_1, amvel_isohi_1, amvel_tapdh, amvel_filldh_1/_2/_4, amvel_lsbidir_1 | see the Design review and signoff/pending | not built yet |

VDD must be up before VDDH. With VDDH up and VDD at 0 V, amvel_lsconv_1 and amvel_lsmux2_1 (with S high) were seen to leave their latch partway, with X off the rails, and to draw a steady current from VDDH until VDD arrives; amvel_lsgate_1 held in its gated row keeps X high. The sequencing study is build step 8 (signoff/pending).

## Use

On a fresh machine with the tools below:

    make          # builds the tools, every cell's GDS, LEF, extraction, Liberty and Verilog
    make check    # unit tests, the block and characterisation side by side, the open items, then signoff run signoff/amvel.toml

`make block` places and routes the test block amvel_bridge with OpenROAD-flow-scripts, from the committed LEF and Liberty and the GDS just generated, then runs the supply-domain check on its netlist (Test block amvel_bridge). `make check` builds it beside the unit tests and characterisation, once the cells are extracted.

`make study` runs the Monte Carlo yield study and the comparisons with the kit's sg13g2_LevelUp and the reference paper (7.8 to 21.7 core-hours in the runs so far, outside CI), writes its tables and plots to build/study and copies the tables into doc/study (Yield study and comparisons).

`make extract` regenerates the layouts and runs `signoff extract`, which writes build/extracted/CELL.spice. `make lib` characterises every cell on that netlist at every corner of the specification and writes build/lib/amvel_sg13g2_CORNER.lib. `make views` copies the freshly generated LEF and Liberty over the committed files in lef/ and lib/, then writes the Verilog views from the committed typ Liberty into verilog/.

## Views

| View | Files | Made by |
|---|---|---|
| abstract | lef/CELL.lef, lef/amvel_sites.lef | cellgen, with a Metal1 landing for a Via1 on every signal pin at any Metal2 track phase, antenna areas and every Via1 cut |
| timing and power | lib/amvel_sg13g2_{typ,slow,fast,skew_sf,skew_fs}.lib | cellchar, on the extracted netlist |
| behavioural model | verilog/CELL.v | scripts/verilog_views.py: the model in cells/CELL/CELL.v with a specify block from the typ Liberty at 96.6 ps and 10 fF; VDD, VDDH and VSS ports under `ifdef USE_POWER_PINS` |

Every corner has its own library, because no single corner bounds an up-shifter's delay. The Liberty units are the kit's: ns, pF, V, pW and pJ, 50 % delay thresholds and 20 % to 80 % slews. The Characterisation document describes how cellchar measures.

## Sign-off

The project needs `signoff`, the sign-off tool, on PATH. `signoff run signoff/amvel.toml` judges DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty, arcs, the specification rows, committed views, goals and planted faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason; those rows are printed by `make check`, and no release is cut while any remain.

The specification is signoff/amvel.limits.toml. It is a locked copy and is never edited here.

## Requirements

| Tool | Used for |
|---|---|
| signoff | sign-off, extraction and bench runs |
| g++ (C++17), CMake, make, GoogleTest, toml++ | cellgen, cellchar and their unit tests |
| Python 3 with the klayout module | GDS writing |
| python3 with pytest, pytest-xdist, liberty-parser, docutils, NumPy, SciPy and Matplotlib | Verilog views, bench post-processing, the yield study and its tables, tests |
| OpenSTA (sta), Yosys, Icarus Verilog | tests that read the Liberty and compile the Verilog, and tools/domains, which reads the routed netlist through Yosys |
| ngspice 45, KLayout, Magic, Netgen | called by signoff and by the bench tests |
| OpenROAD-flow-scripts at $FLOW_HOME, with OpenROAD and its ihp-sg13g2 platform; Tcl (tclsh) | the test block and the keep-out tests |
| IHP SG13G2 under $PDK_ROOT/ihp-sg13g2 | models, rules, kit cells |

.ci/run installs the packages it needs and calls `make check`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/NAME/ | schematic (NAME.spice), placement recipe (NAME.place), characterisation description (NAME.char.toml) and functional model (NAME.v) |
| cells/common/ | subcircuits that several cells include, such as the gated core |
| tech/sg13g2.rules | every layout value cellgen uses, with its rule and section in the SG13G2 layout rules |
| tools/cellgen/ | the layout generator |
| tools/cellchar/ | the characteriser; cells/amvel_sg13g2.char.toml and cells/CELL/CELL.char.toml describe what it measures |
| lib/, verilog/ | committed Liberty and Verilog views |
| scripts/emit_gds.py | shape list to GDS with klayout.db |
| lef/ | committed abstracts, generated by cellgen (`make views`) |
| benches/ | ngspice benches of the specification rows |
| scripts/verilog_views.py | Liberty to Verilog specify blocks |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, flow timing, cell notes, the test block |
| block/ | the test block amvel_bridge: RTL, constraints, the flow's design configuration, floorplan, PDN and VDDH scripts |
| tools/domains/ | supply-domain check of a routed netlist, which it reads through Yosys |
| tools/soacheck/ | static check that no thin-oxide terminal sits on a net that reaches VDDH |
| study/ | the yield study and the comparisons (`make study`) |
| tests/ | unit tests; inputs written here are in tests/cases/, planted faults in tests/faults/ |
