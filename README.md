# tulsync

tulsync is a 3.3 V standard-cell library for IHP SG13G2. It serves an always-on
control island that receives enables, a slow clock and resets from a 1.2 V core
which is powered down in standby. The island runs from VDDH (3.3 V), the core
side from VDDL (1.2 V, off in standby), and both share VSS. Only the level
shifters see VDDL.

Each cell has an Xschem schematic and, once drawn, a Magic layout on the
[Row template](doc/template.rst). The Makefile makes the other views from
those. [Characterisation](doc/characterisation.rst) describes the Liberty
tables and how they are measured, [Sizing of the level
shifters](doc/sizing.rst) the sizing of the level shifters, [Layouts of the
level shifters](doc/layout.rst) their drawn cells, [Specification
benches](doc/benches.rst) the benches that judge the specification's rows, and
[Comparison with the kit's cells](doc/kit_compare.rst) the shifters beside
sg13g2_LevelUp and the logic cells beside the kit's, and [The stage A
block](doc/block.rst) the routed block and the OpenROAD-flow-scripts platform
flow/tulsync. [Device parameters and the minimum input
voltage](doc/devices.rst) fits the square law to the latch devices and sets
the minimum input voltage of the course slides beside the simulated one. Each
cell has a datasheet in [doc/datasheets](doc/datasheets).
The `signoff` command judges the library.

## Cells

| cell | function | stage | state |
|---|---|---|---|
| INVHV_X1 | inverter, Y = !A | A | drawn, characterised at three corners, routed in the block |
| BUFHV_X2 | buffer, X = A | A | drawn, characterised at three corners, routed in the block |
| TAPHV | NWell and substrate tie, one site | A | drawn, rails bench, placed by the block's tapcell.tcl |
| FILLHV_1 | filler, one site | A | drawn, rails bench, the block's filler |
| LSLC_X1 | level shifter with low-conductance pull-up, X = A, X_N = !A | A | drawn, with a feedback stage on each latch node, characterised at three corners, routed in the block |
| LSCONV_X1 | conventional level shifter, X = A | A | drawn, characterised at three corners, routed in the block |
| TIEHV | tie cell, HI and LO | B | to come |
| INVHV_X4 | inverter | B | to come |
| LSLC_X4 | level shifter with larger output buffers | B | to come |
| DFFRHV_X1 | D flip-flop with asynchronous active-low reset | B | to come |
| SYNC2HV_X1 | level shifter and two flip-flops | C | to come |
| RSTSYNCHV_X1 | reset synchroniser | C | to come |
| LSLCEN_X1 | enable-clamped level shifter | phase 2 | to come |

Every part not built yet, and every figure not met yet, is a row of
[signoff/pending](signoff/pending).

## Use

    make          # every view and the routed block, into build/
    make test     # own tests, domain check, tap pitch, device study, second simulation, half-step check, signoff run, signoff/pending

`make views` copies the LEF and Liberty just built into `lef/` and `lib/`,
then writes the Verilog model and the datasheets from them into `verilog/` and
`doc/datasheets/`. A committed view is generated and says so in its first
lines, and signoff's rebuilt check holds it equal to the one that `make`
builds, Liberty figures within 1%.

The datasheets also print the results of the specification's rows from the
last signoff run, kept in doc/datasheets/spec_figures.tcl, and `make test`
fails when its own run gives other results. After a change that moves them,
`signoff run signoff/tulsync.toml`, `make spec-figures` and `make views`
renew the file and the datasheets.

## Views

| view | source | made by | output |
|---|---|---|---|
| schematic netlist | xschem/CELL.sch | xschem -n -s -q -x with the kit's xschemrc | build/spice/CELL.spice |
| GDS | mag/CELL.mag | scripts/gds.tcl in Magic | build/gds/CELL.gds |
| LEF | mag/CELL.mag of every drawn cell | scripts/lef.tcl in Magic | build/lef/tulsync.lef, build/lef/tulsync_site.lef, committed in lef/ |
| extracted netlist | mag/CELL.mag and the schematic netlist | signoff extract | build/extracted/CELL.spice |
| measurements | extracted netlist, char/CELL.tcl | scripts/characterize.tcl driving ngspice | build/char/CELL/CORNER.tcl |
| standby leakage | extracted netlist, the shifter's standby bench | scripts/standby.tcl driving ngspice | build/char/CELL/standby_CORNER.tcl |
| Liberty | measurements, char/CELL.tcl, LEF | scripts/liberty.tcl | build/lib/tulsync_CORNER.lib, committed in lib/ |
| Verilog | typical Liberty | scripts/verilog.tcl | build/verilog/tulsync.v, committed in verilog/, supply pins under USE_POWER_PINS |
| comparison with the kit | extracted shifters, the kit's netlists and Liberty | study/kit_compare/compare.tcl driving ngspice | build/study/kit_compare/figures.tcl |
| datasheets | Liberty, LEF, the comparison, doc/datasheets/spec_figures.tcl | scripts/datasheet.tcl | build/datasheets/CELL.md, committed in doc/datasheets/ |
| routed block | block/, the platform flow/tulsync, committed LEF and Liberty, GDS | OpenROAD-flow-scripts | build/block/results/tulsync/island_a/base/6_final.{odb,gds,v} |

DRC, LVS and extraction are not views of the project. `signoff run` performs
them.

## Sign-off

`signoff run signoff/tulsync.toml` is the library's sign-off. It runs the kit's
DRC and Magic and Netgen LVS on each cell that signoff/tulsync.toml lists,
under `[library] cells` or in a `[[cell]]` entry, abuts every pair of these
cells in every flip, extracts the netlists that it simulates, compares the LEF
with the layout, and judges Liberty, Verilog and the specification's rows
against fresh ngspice runs.

The run's last line gives the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, and
`SIGNOFF FAIL` fails `make test`. The specification's limits are the locked
file signoff/tulsync.limits.toml, which the project copies unchanged.

## Adding a cell

A new cell is entered in each place below.

| place | entry |
|---|---|
| xschem/CELL.sch, xschem/CELL.sym | the schematic and its symbol, with the port names of the plan |
| mag/CELL.mag | the layout on the row template |
| Makefile, `CELLS` | every cell, whose GDS, LEF abstract, extracted netlist, Liberty cell and datasheet follow from this list |
| Makefile, `TIMED` | each cell of `CELLS` with timing arcs, which scripts/characterize.tcl measures at every corner |
| Makefile, `SHIFTERS` | every level shifter, whose standby leakage goes into Liberty and whose benches the half-step check runs again |
| char/CELL.tcl | the settings that scripts/characterize.tcl and scripts/liberty.tcl read for each cell of `CELLS`, supplies and footprint always, inputs, outputs, functions, arcs and states for a cell with arcs, the output that carries the energy for a cell with two outputs, a settling time for a slow cell, and the voltage ranges and standby bench of a level shifter |
| signoff/tulsync.toml, `[library] cells` | each drawn cell, which signoff then judges with the library's defaults |
| signoff/tulsync.toml, `[[cell]]` | a cell that departs from those defaults, such as one without logic (the rails bench and a reason), one with a VDDL pin (a bias for VDDL) or one without a layout (`layout = ""`) |
| signoff/pending | a row for each check that the cell does not pass yet, with the cell's `library:cell` row removed |
| doc/datasheets/CELL.md | written by `make views` from the committed Liberty and LEF, and committed with them |
| this file | the cell's row in the table of cells |

A cell without logic, such as TAPHV and FILLHV_1, also gets an instance in
benches/rails.sp and a `[[spec]]` row in signoff/tulsync.toml that bounds its
rail current. A level shifter also gets the `[[bench]]` entries and decks in
benches/ for its rows in the locked limits. tests/datasheet.test expects one
datasheet for each cell of `[library] cells`.

study/tap_pitch/rows.py lays its rows from TAPHV, INVHV_X1 and FILLHV_1 alone.
A new cell enters it only when the cell replaces one of these three, or when a
cell without ties of its own puts Activ outside the template's device rows, so
that the row of inverters no longer holds the point farthest from a tie.

## Tools

| tool | use |
|---|---|
| signoff | sign-off of the library, required |
| IHP SG13G2 open PDK in `$PDK_ROOT/ihp-sg13g2` | models, Magic and KLayout technology, Xschem symbols |
| Magic 8.3 | layout, GDS, LEF, extraction in signoff |
| Xschem | schematics and netlists |
| KLayout with its Python module | the kit's DRC deck, the tap-pitch study |
| Netgen, ngspice | LVS and simulation in signoff |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | the routed block |
| OpenSTA, Icarus Verilog | the second simulation's report_power, the Verilog model's tests |
| Tcl 8.6 with tcltest, GNU make | scripts, tests, build |

`.ci/run` installs the Debian packages, checks that the other tools are
present, and runs `make` and `make test`.
