# tulsync

tulsync is a 3.3 V standard-cell library for IHP SG13G2. It serves an always-on
control island that receives enables, a slow clock and resets from a 1.2 V core
which is powered down in standby. The island runs from VDDH (3.3 V), the core
side from VDDL (1.2 V, off in standby), and both share VSS. Only the level
shifters see VDDL.

Each cell has an Xschem schematic, a Magic layout on the row template of
[doc/template.rst](doc/template.rst), and views made from those by the
Makefile. [doc/characterisation.rst](doc/characterisation.rst) describes the
Liberty tables and how they are measured, [doc/sizing.rst](doc/sizing.rst) the
sizing of the level shifters, and [doc/benches.rst](doc/benches.rst) the
benches that judge the specification's rows. The `signoff` command judges the
library.

## Cells

| cell | function | stage | state |
|---|---|---|---|
| INVHV_X1 | inverter, Y = !A | A | drawn, characterised at three corners |
| BUFHV_X2 | buffer, X = A | A | drawn, characterised at three corners |
| TAPHV | NWell and substrate tie, one site | A | drawn, rails bench |
| FILLHV_1 | filler, one site | A | drawn, rails bench |
| LSLC_X1 | level shifter with low-conductance pull-up, X = A, X_N = !A | A | sized on the schematic, rows met there |
| LSCONV_X1 | conventional level shifter, X = A | A | sized on the schematic, rows met there |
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

    make          # every view, into build/
    make test     # own tests, the tap-pitch study, then signoff run, then signoff/pending

`make views` copies the LEF and Liberty just built into `lef/` and `lib/`,
then writes the Verilog model and the datasheets from them into `verilog/` and
`doc/datasheets/`. A committed view is generated and says so in its first
lines, and signoff's rebuilt check holds it equal to the one that `make`
builds, Liberty figures within 1%.

## Views

| view | source | made by | output |
|---|---|---|---|
| schematic netlist | xschem/CELL.sch | xschem -n -s -q -x with the kit's xschemrc | build/spice/CELL.spice |
| GDS | mag/CELL.mag | scripts/gds.tcl in Magic | build/gds/CELL.gds |
| LEF | mag/*.mag | scripts/lef.tcl in Magic | build/lef/tulsync.lef, build/lef/tulsync_site.lef, committed in lef/ |
| extracted netlist | GDS and schematic | signoff extract | build/extracted/CELL.spice |
| measurements | extracted netlist | scripts/characterize.tcl driving ngspice | build/char/CELL/CORNER.tcl |
| Liberty | measurements, LEF | scripts/liberty.tcl | build/lib/tulsync_CORNER.lib, committed in lib/ |
| Verilog | typical Liberty | scripts/verilog.tcl | build/verilog/tulsync.v, committed in verilog/ |
| datasheets | Liberty, LEF | scripts/datasheet.tcl | build/datasheets/CELL.md, committed in doc/datasheets/ |

DRC, LVS and extraction are not views of the project. `signoff run` performs
them.

## Sign-off

`signoff run signoff/tulsync.toml` is the library's sign-off. It runs the kit's
DRC and Magic and Netgen LVS on every cell, abuts every pair of cells in every
flip, extracts the netlists that it simulates, compares the LEF with the
layout, and judges Liberty, Verilog and the specification's rows against fresh
ngspice runs. Its last line gives the verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
and `SIGNOFF FAIL` fails `make test`. The specification's limits are the locked
file signoff/tulsync.limits.toml, which the project copies unchanged.

## Tools

| tool | use |
|---|---|
| signoff | sign-off of the library, required |
| IHP SG13G2 open PDK in `$PDK_ROOT/ihp-sg13g2` | models, Magic and KLayout technology, Xschem symbols |
| Magic 8.3 | layout, GDS, LEF, extraction in signoff |
| Xschem | schematics and netlists |
| KLayout with its Python module | the kit's DRC deck, the tap-pitch study |
| Netgen, ngspice | LVS and simulation in signoff |
| Tcl 8.6 with tcltest, GNU make | scripts, tests, build |

`.ci/run` installs the Debian packages, checks that the other tools are
present, and runs `make` and `make test`.
