The stage A block
=================

The block island_a proves that the library's cells place, route and pass the
kit's DRC and LVS together. It is the stage A island of the plan, a bank of
level shifters with 3.3 V logic behind them, and it runs in
OpenROAD-flow-scripts on the project's own platform, flow/tulsync, which any
ORFS design can use.

Design
------

block/island_a.v instantiates every cell by name. Six 1.2 V inputs from the
core, core_in[5:0], each run straight to a level shifter, LSLC_X1 on the even
bits and LSCONV_X1 on the odd ones. Behind each shifter's X an INVHV_X1 and a
BUFHV_X2 drive out[5:0], and a BUFHV_X2 on each X_N of LSLC_X1 drives
out_n[2:0]. The flow adds TAPHV and FILLHV_1.

=============================  ==========================================
item                           value
=============================  ==========================================
die                            90.24 by 40.32 um
core                           80.64 by 30.24 um, six rows of 168 sites,
                               origin (4.80, 5.04) um
level shifters                 3 LSLC_X1, 3 LSCONV_X1, one a row
logic                          6 INVHV_X1, 9 BUFHV_X2
taps and fillers               24 TAPHV, 576 FILLHV_1
instances                      621
supply pins                    VDDH, VSS and VDDL on Metal4 and Metal5
signal pins                    core_in on the left edge, out and out_n on
                               the right
=============================  ==========================================

block/constraint.sdc times the paths against a virtual clock of 10 ns, since
the stage A island has no clock. The figures above come from the run of
``taskset -c 4,5 make block`` in a copy of the project on 2026-12-21, which
took 69 s of wall time on two cores, 20 s of it in the flow's own steps. The
same run on eight cores took 39 s.

``make`` builds the block after the views, and signoff's routed check takes
build/block/results/tulsync/island_a/base/6_final.odb and 6_final.gds. In
``signoff run signoff/tulsync.toml --only routed`` it used every row cell as
now drawn, matched 162 devices in LVS and found no violation in the kit's
KLayout DRC.

The platform flow/tulsync
-------------------------

=================  ===========================================================
file               content
=================  ===========================================================
config.mk          LEF, GDS and Liberty of the project, cells kept from the
                   mapper, site, layers, KLayout technology and layer map
make_tracks.tcl    routing tracks of the row template
shifters.tcl       the shifter column, locked after the floorplan
tapcell.tcl        TAPHV columns in every row
pdn.tcl            VDDH, VSS and VDDL grids
post_pdn.tcl       removal of the Metal2 VDDL wire, and the supply checks
setRC.tcl          wire parasitics from the kit's technology LEF
=================  ===========================================================

The platform reads the kit's technology LEF from
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef, not the flow's copy in its
ihp-sg13g2 platform. The two differ in the TopMetal1 pitch (3.28 um in the
kit, 2.28 um in the flow's copy), in a spacing table of TopMetal1 that only
the kit's has, and in the names and enclosures of the top via rules. The
routed check runs the kit's own rules, so the kit's LEF is the one that the
router must follow. The cells come from the committed lef/tulsync_site.lef,
lef/tulsync.lef and lib/, and the GDS from build/gds, which ``make`` writes.

Tracks follow the template. Metal1 runs at y = 0.42 k and Metal2 at
x = 0.24 + 0.48 k, so that every pin of the cells lies on a track, and a
design's core origin must be a whole number of sites (0.48 um) in x and of
rows and Metal1 tracks (5.04 um and 0.42 um) in y.

Using the platform in a design
------------------------------

A design points ORFS at the platform from its own config.mk.

.. code-block:: make

   export PLATFORM = tulsync
   export PLATFORM_DIR = /path/to/tulsync/flow/tulsync

The platform then takes the project's views from two folders above itself,
so the project's ``make`` must have written build/gds first. A design that
sets TYP_LIB_FILES, SLOW_LIB_FILES or LIB_FILES before it keeps its own
Liberty, since the platform sets them with ?=. Level shifters are instantiated
by name in the RTL, and LEVEL_SHIFTER_CELLS names the cells that shifters.tcl
places in the column. A design with a 1.2 V input also needs the settings of
the section 1.2 V nets and a dont_touch script of its own, as block/config.mk
and block/dont_touch.tcl give them.

The VDDL column
---------------

The detailed router refuses a power net (DRT-0305), so nothing routes a
shifter's VDDL pin (design review, R11). shifters.tcl therefore locks the
shifters in one column after the floorplan, one a row from the bottom, at
site SHIFTER_COLUMN_SITE (1) of each row and flipped with the row. Every
shifter draws its VDDL pin on the Metal2 track x = 4.08 um over its full
height, so the pins of the column abut into one vertical line. pdn.tcl finds
that line and draws VDDL as the secondary power net of the core's domain, a
Metal2 strap exactly over the pins and a Metal4 strap over it, with via
stacks between them along the whole column. The Metal4 strap is the block's
VDDL pin. A design can have at most as many shifters as the core has rows in
this arrangement.

post_pdn.tcl removes the Metal2 strap's own wire and keeps the via stacks.
OpenROAD 26Q2's placement check (DPL-0010, blocked layers) refuses any power
stripe over a cell that has pins on the same layer, whatever their nets, and
it stopped detailed placement on the shifters. The abutting Metal2 pins
already form the line that the strap drew, and the vias land on them. Then
post_pdn.tcl fails the flow when any supply pin of any instance is on no net
or on a net of another name, and runs check_power_grid on VDDH, VSS and VDDL.
check_power_grid alone passed a first run in which the shifters' supply pins
were on no net at all.

global_connect skips instances marked dont_touch (ODB-0383), which the
shifters are, so pdn.tcl lifts the mark for the connection alone.

Taps
----

OpenROAD's tapcell makes a checkerboard and left two of six rows without a
tap in a trial (design review, R12). tapcell.tcl places TAPHV itself at site
0 of every row, every TAP_PITCH_SITES (80) sites after it, and at the row's
last site, and it stops the flow when a tap would overlap a cell placed
before it, the shifters included. In island_a each row has taps at sites 0,
80 and 160 and at its end, 24 in all.

1.2 V nets
----------

Each net of core_in must run from its port to a shifter's A alone. The only
buffer of the library is supplied from VDDH and would hold a 1.2 V input at a
false level with a through current. The default flow puts BUFHV_X2 on such
nets at input buffering, in the resizer's repair_design and in
timing-driven placement (design review, R6), so block/config.mk sets
DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0, SKIP_INCREMENTAL_REPAIR = 1 and
SKIP_CTS_REPAIR_TIMING = 1, and block/dont_touch.tcl marks the core_in nets
and the shifters dont_touch before the floorplan. config.mk of the platform
keeps LSLC_X1, LSCONV_X1, TAPHV and FILLHV_1 out of the mapper
(DONT_USE_CELLS), and Liberty marks the shifters dont_use too.

scripts/domain.tcl reads the final netlist, 6_final.v, with the Liberty for
the pins' directions and for which cells are level shifters. It counts every
pin on a 1.2 V net other than its port and a shifter's A, and every shifter's
A on a net that joins no 1.2 V port, and prints each with a last line
``foreign_pins = N``. A 1.2 V port is one bit such as core_in[3] or a whole
bus by its base name. A missing or garbled netlist, an unread statement, a
cell or pin that the Liberty lacks, or a port that the netlist lacks stops
the check with exit status 2 and no count. A buffer between a port and its
shifter counts twice, its input on the 1.2 V net and the shifter's A behind
it.

``make domain``, which ``make test`` runs, fails on any foreign pin. The bench
block_domain and the project's row block_vddl_domain run the same command in
signoff's spec check, but signoff accepts a command's figures only when the
command reads the netlist of a cell ($SIGNOFF_NETLIST), which the check of a
block has no use for, so the row stands in signoff/pending with a reason
that starts with 'tool:' and ``make domain`` stands in for it. The fault
buffer_on_vddl_net removes the settings above from a copy of
block/config.mk. The default flow then put a BUFHV_X2 on each of the six
core_in ports, and ``make domain`` counted 12 foreign pins and failed.

Traps
-----

=========================================  =================================================
trap                                       what the platform does
=========================================  =================================================
SC_LEF takes one file                      the site LEF in SC_LEF, the cell LEF in
                                           ADDITIONAL_LEFS
the flow's IR drop step needs its layer    IR_DROP_LAYER = Metal1 and the supplies'
                                           voltages
the GDS merge looks for a layer map only   GDS_LAYER_MAP names the flow's ihp-sg13g2 map
in the flow's own platform folders         by its absolute path
a design's own Liberty                     LIB_FILES and the corner lists set with ?=
synthesis maps constants to tie cells      TIEHI and TIELO name TIEHV, which comes with
                                           stage B, so a constant fails at linking
global_connect skips dont_touch cells      pdn.tcl lifts the mark around it
DPL-0010 on a Metal2 strap over the        post_pdn.tcl keeps only the strap's vias
shifters
=========================================  =================================================

Faults
------

=================================  ==========================================  ===============================
fault                              patch                                       caught by
=================================  ==========================================  ===============================
buffer_on_vddl_net                 the 1.2 V settings out of block/config.mk   ``make domain``
tap_substrate_contact_removed      TAPHV without its substrate-tie contact,    signoff's routed check, LVS
                                   diffusion and Metal1 whole
=================================  ==========================================  ===============================

A TAPHV without the contact of its substrate tie passes every check of the
cell alone. LVS takes ptap1 as a wire, the rails bench cannot see the tie,
and the kit's latch-up rules measure from contacts that exist. In the block
the routed check's LVS found a layout net untied_substrate with the bodies of
75 sg13_hv_nmos and 6 sg13_lv_nmos devices that the schematic puts on VSS,
in a run of ``make block`` and ``signoff run signoff/tulsync.toml --only
routed`` on a copy of the project with the patch applied.
