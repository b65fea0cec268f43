Sizing of the level shifters
============================

This study sizes the latch PMOS of LSCONV_X1 and LSLC_X1 under the
fair-comparison rules of section 3 of 'A new voltage level shifter for
low-power applications', holds the chosen sizes to the locked rows of both
shifters, and sets them beside the paper's own feedback arrangement and the
kit's sg13g2_LevelUp. It also chooses how LSLC_X1 turns its wide pull-ups off,
so that the cell makes one clean output edge for every input edge and every
wake-up ramp (tulsync architecture, section Slow edges and wake-up). All runs
simulate the schematic-level netlists in study/sizing with the kit's PSP
models, without layout parasitics. Each figure names the run that made it, and
the section Runs gives the commands.

Chosen sizes
------------

Both shifters share every device but the pull-up network of the latch. The
common part differs from the trial sizes in one connection. MK2 takes its gate
from lat_n instead of lat_b, because with the trial gating LSLC_X1 fails the
power-up row (section Common part). Every other common device keeps its trial
size. HV NMOS bulks are on VSS, HV PMOS bulks on VDDH and the LV PMOS bulk on
VDDL. W/L are in um, and W/ng stays within the template's 0.80 um NMOS and
1.60 um PMOS fingers.

LSCONV_X1 (ports A X VDDH VDDL VSS) is unchanged by the redesign of LSLC_X1.

======  ============  ======  ======  ======  ==========  ==
device  model         gate    drain   source  W/L         ng
======  ============  ======  ======  ======  ==========  ==
MNI     sg13_lv_nmos  A       a_n     VSS     0.50/0.13   1
MPI     sg13_lv_pmos  A       a_n     VDDL    1.00/0.13   1
MN1     sg13_hv_nmos  A       lat_n   VSS     3.20/0.45   4
MN2     sg13_hv_nmos  a_n     lat     VSS     3.20/0.45   4
MK1     sg13_hv_nmos  lat_nb  lat_n   VSS     0.30/10     1
MK2     sg13_hv_nmos  lat_n   lat     VSS     0.30/10     1
MP1     sg13_hv_pmos  lat_n   lat     VDDH    0.30/0.50   1
MP2     sg13_hv_pmos  lat     lat_n   VDDH    0.30/0.50   1
MN3     sg13_hv_nmos  lat     lat_b   VSS     0.50/0.45   1
MP3     sg13_hv_pmos  lat     lat_b   VDDH    1.00/0.45   1
MN4     sg13_hv_nmos  lat_n   lat_nb  VSS     0.50/0.45   1
MP4     sg13_hv_pmos  lat_n   lat_nb  VDDH    1.00/0.45   1
MN5     sg13_hv_nmos  lat_b   X       VSS     0.80/0.45   1
MP5     sg13_hv_pmos  lat_b   X       VDDH    1.60/0.45   1
======  ============  ======  ======  ======  ==========  ==

LSLC_X1 (ports A X X_N VDDH VDDL VSS) has the same common part. Its pull-up
network is MPF1, MPW1, MP1 and MPF2, MPW2, MP2 as in section 2 of the paper,
and a feedback stage per latch node, MN7 with MP7 and MN8 with MP8. The
feedback stage belongs to the pull-up network. It inverts the first stage of
the node's own buffer, so fb follows lat and fb_n follows lat_n, and each wide
pull-up turns off only once its own node has risen (section Slow edges and
wake-up).

======  ============  ======  ======  ======  ==========  ==
device  model         gate    drain   source  W/L         ng
======  ============  ======  ======  ======  ==========  ==
MNI     sg13_lv_nmos  A       a_n     VSS     0.50/0.13   1
MPI     sg13_lv_pmos  A       a_n     VDDL    1.00/0.13   1
MN1     sg13_hv_nmos  A       lat_n   VSS     3.20/0.45   4
MN2     sg13_hv_nmos  a_n     lat     VSS     3.20/0.45   4
MK1     sg13_hv_nmos  lat_nb  lat_n   VSS     0.30/10     1
MK2     sg13_hv_nmos  lat_n   lat     VSS     0.30/10     1
MPF1    sg13_hv_pmos  fb      pu      VDDH    6.40/0.40   4
MPW1    sg13_hv_pmos  VSS     pu      VDDH    0.30/2.00   1
MP1     sg13_hv_pmos  lat_n   lat     pu      1.60/0.40   1
MPF2    sg13_hv_pmos  fb_n    pu_n    VDDH    6.40/0.40   4
MPW2    sg13_hv_pmos  VSS     pu_n    VDDH    0.30/2.00   1
MP2     sg13_hv_pmos  lat     lat_n   pu_n    1.60/0.40   1
MN7     sg13_hv_nmos  lat_b   fb      VSS     0.30/0.45   1
MP7     sg13_hv_pmos  lat_b   fb      VDDH    0.60/0.45   1
MN8     sg13_hv_nmos  lat_nb  fb_n    VSS     0.30/0.45   1
MP8     sg13_hv_pmos  lat_nb  fb_n    VDDH    0.60/0.45   1
MN3     sg13_hv_nmos  lat     lat_b   VSS     0.50/0.45   1
MP3     sg13_hv_pmos  lat     lat_b   VDDH    1.00/0.45   1
MN4     sg13_hv_nmos  lat_n   lat_nb  VSS     0.50/0.45   1
MP4     sg13_hv_pmos  lat_n   lat_nb  VDDH    1.00/0.45   1
MN5     sg13_hv_nmos  lat_b   X       VSS     0.80/0.45   1
MP5     sg13_hv_pmos  lat_b   X       VDDH    1.60/0.45   1
MN6     sg13_hv_nmos  lat_nb  X_N     VSS     0.80/0.45   1
MP6     sg13_hv_pmos  lat_nb  X_N     VDDH    1.60/0.45   1
======  ============  ======  ======  ======  ==========  ==

Against the first LSLC_X1, MPF1 and MPF2 take their gates from fb and fb_n
instead of lat_nb and lat_b, MN7, MP7, MN8 and MP8 are new, and MP1 and MP2
are 1.60/0.40 um in one finger instead of 2.40/0.40 um in two. MPF1, MPF2,
MPW1, MPW2 and the common part keep their sizes. The schematic
xschem/LSLC_X1.sch holds these devices, and its netlist build/spice/LSLC_X1.spice
lists the same sizes.

The third netlist, lslc_paper.spice, is the paper's arrangement in these
terms. It is LSLC_X1 of the first design without MN5, MP5, MN6 and MP6, with
the first stages sized as the output stages (MN3 and MN4 0.80/0.45, MP3 and
MP4 1.60/0.45), so that lat_nb is the pin X and lat_b the pin X_N, and MPF1,
MPF2 and the keepers are gated from the pins. It has no feedback stage and
keeps MP1 and MP2 at 2.40/0.40 um, the fastest size of its own sweep (run
choose).

Netlists and benches
--------------------

The three netlists in study/sizing keep the device names and nets of the
architecture. The latch PMOS sizes and the keepers are subcircuit parameters.
The parameter keepers selects how MK1 and MK2 are gated.

=======  ========  ========  ==================================================
keepers  MK1 gate  MK2 gate  use
=======  ========  ========  ==================================================
0        lat_nb    lat_b     the trial design, and the default
1        lat_nb    lat_n     the chosen design
2        lat       lat_n     the second review's suggestion for case 2.1
=======  ========  ========  ==================================================

In lslc_x1.spice the parameter feedback selects how MPF1 and MPF2 are gated,
series selects the order of the pull-up, and wbn and wbp are the widths of the
feedback stage's NMOS and PMOS.

===================  ==================================================================
setting              pull-up network
===================  ==================================================================
feedback=0           MPF1 from lat_nb and MPF2 from lat_b, the first LSLC_X1
feedback=1           MPF1 from fb and MPF2 from fb_n, the feedback stage (chosen)
feedback=1 series=1  MP1 and MP2 next to VDDH, the MPF and MPW pair next to the latch
                     node, with the feedback stage (the reordered series pull-up)
feedback=2           MPF1 from lat and MPF2 from lat_n directly
===================  ==================================================================

With its defaults a netlist is the trial design. study/sizing/run.tcl holds
the code that the stages share. It writes each run's circuit, with the
models, supplies, cell, loads and probes, next to a copy of one bench deck and
the kit's .spiceinit in a folder of its own under build/study/sizing, and runs
the single-threaded ngspice processes.

============  ===================================================================================
bench         what it does
============  ===================================================================================
delay.sp      delays and transitions as A rises at 1 ns and falls at 21 ns, from A = 0, VDDL on
vddl_min.sp   bisection of VDDL from 0.5 V to 1.32 V in 11 steps (1.6 mV) within one run
standby.sp    operating point with VDDL and A at 0 V from the held state, then a 1 s transient
powerup.sp    state and current at 1 ms after VDDH ramps from 0 V with VDDL and A at 0 V
pulses.sp     one pulse on A from a settled state, for 16 widths from 20 ps to 5 ns
stuck.sp      operating point with VDDL on and A at 0 V, started from lat and lat_n both low
============  ===================================================================================

Stage robust runs the specification benches slow_edge_lslc_x1 and
wake_lslc_x1 with a candidate netlist in place of the cell, and judges each
run with the bench's own judgement from the sign-off configuration, as
signoff does (Specification benches, sections Slow edges, Wake-up and Time
step). The slow-edge bench ramps A over 100 ns and 1 us both ways, climbs a
staircase of 1/27 of VDDL held 1 us a step in place of the 10 us and 100 us
ramps, and starts the latch from nine node sets with A held. The wake-up bench
ramps VDDL over 10 ns and 10 us and climbs the same staircase from each held
state, with A tied to VDDL or to VSS. The time step is at most 0.5 ns while A
or VDDL moves.

Each bench prints its figures as name = value lines, and run.tcl rejects a
run whose log holds an error line, lacks a figure or holds a value that is no
number.

=========================  ==========================================================================
condition                  value
=========================  ==========================================================================
load                       20 fF on X and on X_N (LSCONV_X1 and sg13g2_LevelUp have only X)
input edge                 A ramps between 0 V and VDDL in 100 ps, rail to rail
tPLH, tPHL                 50% of VDDL on A to 50% of VDDH on the output
tR, tF                     10% to 90% of VDDH on the output
time step                  at most 5 ps in delay.sp
corners                    the locked corners of the specification
models                     cornerMOSlv.lib and cornerMOShv.lib, section mos_PROCESS, or
                           mos_PROCESS_mismatch for a mismatch sample
mismatch                   seed N loaded by setseed N and mc_source before any analysis
valid state                X, X_N where the cell has it, lat_b and lat_nb within 10% of VDDH of
                           their levels in one state
=========================  ==========================================================================

Comparison
----------

The four circuits were driven in the same bench at every locked corner (run
compare). Delays and transitions are in ps. The paper's arrangement carries
the latch sizes of the first LSLC_X1, which are also the fastest of its own
sweep (run choose).

Corner typ_1p20V_3p30V_25C:

==================  ======  ======  =====  =====
circuit and output  tPLH    tPHL    tR     tF
==================  ======  ======  =====  =====
LSCONV_X1 X         1024    371     239    176
LSLC_X1 X           696     462     239    184
LSLC_X1 X_N         790     740     262    247
paper, X            714     703     555    411
paper, X_N          520     671     379    268
sg13g2_LevelUp X    586     674     225    244
==================  ======  ======  =====  =====

Corner slow_1p08V_3p00V_125C:

==================  ======  ======  =====  =====
circuit and output  tPLH    tPHL    tR     tF
==================  ======  ======  =====  =====
LSCONV_X1 X         2075    655     378    268
LSLC_X1 X           1265    824     377    278
LSLC_X1 X_N         1321    1396    411    384
paper, X            1390    1208    930    603
paper, X_N          971     1236    639    400
sg13g2_LevelUp X    1393    1315    415    374
==================  ======  ======  =====  =====

Corner slow_1p08V_3p60V_125C:

==================  ======  ======  =====  =====
circuit and output  tPLH    tPHL    tR     tF
==================  ======  ======  =====  =====
LSCONV_X1 X         2227    719     338    249
LSLC_X1 X           1260    865     335    255
LSLC_X1 X_N         1275    1482    368    359
paper, X            1524    1195    910    517
paper, X_N          1060    1258    645    366
sg13g2_LevelUp X    1706    1700    399    353
==================  ======  ======  =====  =====

For X_N, tPLH is the rise of X_N after A falls and tPHL its fall after A
rises. The largest delay of LSLC_X1 is tPLH to X_N at the typical corner
(790 ps) and tPHL to X_N at both slow corners (1396 ps and 1482 ps).

Delay against LSCONV_X1
-----------------------

The gain of LSLC_X1 over LSCONV_X1 on A to X is (LSCONV_X1 - LSLC_X1) /
LSCONV_X1 (run compare). The largest delay is the longest of a cell's arcs,
X_N included.

=======================  ==========  ==========  ==================
corner                   tPLH gain   tPHL gain   largest delay gain
=======================  ==========  ==========  ==================
typ_1p20V_3p30V_25C      32.0%       -24.4%      22.9%
slow_1p08V_3p00V_125C    39.1%       -25.7%      32.7%
slow_1p08V_3p60V_125C    43.4%       -20.3%      33.4%
=======================  ==========  ==========  ==================

LSLC_X1 raises X sooner than LSCONV_X1 by 32% to 43% and lowers it later by
20% to 26%. The stretch rows lslc_tplh_gain and lslc_tphl_gain, which ask for
30% and gate nothing, are therefore met for tPLH at every locked corner and
for tPHL at none. The paper reports delays at least 30% shorter than the
conventional circuit's for a 3 um process at VDDL 3 V and VDDH 10 V, with
6 ns input edges and 20 pF of load (section 3 and its conclusion). Those
conditions are far from these, and its figures are context only.

Two changes moved tPHL, and runs choose and compare separate them at the
typical corner. In the first LSLC_X1, lat_b drove the 6.40 um gate of MPF2
beside the output stage, and its tPHL to X was 633 ps. The feedback stage
takes that load off lat_b, which now drives the output stage and the 0.90 um
of gate of MN7 and MP7 only. With the first cell's MP1 and MP2 of 2.40 um the
feedback stage brings tPHL to 506 ps (run choose, MPF 6.40, MP 2.40). When A
falls, MN2 pulls lat down against MPW1 through MP1 and must also empty the
node pu through MP1. A smaller MP1 passes less of that charge and loads lat
less, and MP1 and MP2 of 1.60 um bring tPHL to 462 ps (run choose, MPF 6.40,
MP 1.60). In all, tPHL to X is 27% shorter than the first cell's at each
locked corner (633, 1131 and 1183 ps before, 462, 824 and 865 ps now).

History of the first LSLC_X1. In the compare run of the first cell, tPHL of
LSLC_X1 was 64% to 73% longer than LSCONV_X1's at the three locked corners,
tPLH was 23% to 38% shorter, and the largest delay was 917, 1649 and 1730 ps.
Two causes were measured for the longer tPHL, the gate of MPF2 on lat_b and
the charge of pu that MN2 empties through MP1. Driving MPF2 from an ideal copy
of lat_b cut tPHL from 633 to 481 ps at the typical corner (tulsync
architecture, section Slow edges and wake-up).

Slow edges and wake-up
----------------------

The first LSLC_X1 gated MPF1, which feeds lat, from lat_nb, the first stage of
the opposite node, and MPF2 from lat_b. A slow input edge then turned the wide
pull-up of the rising node off as soon as the other node fell past its first
stage's threshold, whether the rising node had risen or not, so the latch
raced its own feedback. With A ramping over 1 us, X crossed 50% of VDDH 11
times at tt, 25 C, 15 times at ss, 125 C, VDDH 3.6 V, and 5 times at ss,
-40 C. At ss, 125 C, VDDH 3.6 V, with A or VDDL rising over 10 us or longer,
the cell settled in a third DC state (lat 1.66 V, lat_n 2.83 V, X 0.26 V with
A high) drawing 187 uA from VDDH. LSCONV_X1 switched cleanly in every one of
these cases (Design review of the architecture, R9). These are the cases that
the redesigned cell must pass.

Four ways to turn a wide pull-up off only once its own node has risen were
considered, and set beside the first cell and the paper's exact arrangement.

========================  ===============================  ====================================
candidate                 netlist                          pull-up of lat
========================  ===============================  ====================================
first LSLC_X1             lslc_x1, feedback=0, MP 2.40     MPF1 gated from lat_nb
feedback stage            lslc_x1, feedback=1, MP 1.60     MPF1 gated from fb, the inverse of
                                                           lat_b
reordered series pull-up  lslc_x1, feedback=1, series=1,   MP1 next to VDDH, MPF1 and MPW1 next
                          MP 2.40                          to lat, MPF1 gated from fb
gated from its own node   lslc_x1, feedback=2, MP 1.60     MPF1 gated from lat
hysteresis                not built                        first stages with hysteresis
paper's arrangement       lslc_paper, MP 2.40              MPF1 gated from the pin X
========================  ===============================  ====================================

The slow-edge and wake-up benches ran each candidate that was built
nominally at the three locked corners, at -40 C and 125 C (runs robust and
robust_direct_reordered). The table gives the range over these six conditions of
the largest count of extra 50% crossings of X or X_N in one edge, and how
many of the six conditions met every row of the bench. The limits are 0 extra
crossings, and 10% of VDDH for the final state and for the wake-up glitch.

=====================  ================  ==============  ================  ==============
candidate              slow edge, extra  slow edge, met  wake-up, extra    wake-up, met
                       crossings                         crossings
=====================  ================  ==============  ================  ==============
first LSLC_X1          0 to 12           0 of 6          2 to 86           0 of 6
feedback stage         0                 6 of 6          0                 6 of 6
reordered series       0                 6 of 6          0                 6 of 6
gated from own node    0                 6 of 6          0                 6 of 6
paper's arrangement    0 to 12           1 of 6          6 to 98           0 of 6
=====================  ================  ==============  ================  ==============

The feedback stage made one clean edge in every run. Its worst final state
was 9.1e-6 % of VDDH from the state that A calls for after the slow edges and
9.3e-6 % after the wake-up ramps, and its worst wake-up glitch 2.5e-4 % of
VDDH. The nine node sets found no third state at any of the six conditions. The
reordered series pull-up and the candidate gated directly from its own node
also made one clean edge in every run, so these rows do not separate the three
candidates that turn a pull-up off from its own node.

These runs include the failing cases of R9. The 1 us ramps of A, the
staircase of A, and the 10 us ramp and the staircase of VDDL ran at tt and at
both ss corners, at -40 C and 125 C, and the feedback stage passed each of
them.

Per condition, the extra crossings of the first cell and the paper's
arrangement were these (run robust).

=======================  ======  ==========  ==========  ==========  ==========
corner                   temp    first,      first,      paper,      paper,
                                 slow edge   wake-up     slow edge   wake-up
=======================  ======  ==========  ==========  ==========  ==========
typ_1p20V_3p30V_25C      -40 C   4           16          4           16
typ_1p20V_3p30V_25C      125 C   12          86          12          86
slow_1p08V_3p00V_125C    -40 C   0, 100%     2           0           6
slow_1p08V_3p00V_125C    125 C   6           40          4           30
slow_1p08V_3p60V_125C    -40 C   4           22          2           14
slow_1p08V_3p60V_125C    125 C   10          86          10          98
=======================  ======  ==========  ==========  ==========  ==========

The first cell's slow-edge run at slow_1p08V_3p00V_125C and -40 C stopped in
the staircase at 19.1 us on a time step too small, before X of the rising copy
had switched, and was judged 100% from the state that A calls for. robust.tcl
has since counted a run with an ngspice error line as failed, as signoff
does, and judges only the runs that finished. In the
first cell the crossings come on X and X_N, after edges of A both ways and
after the 10 us wake-up ramps and staircases. In the paper's arrangement they
come mostly on X_N, which crossed up to 13 times on a 1 us ramp of A and up to
99 times on a 10 us ramp of VDDL. The paper's own circuit therefore has the
fault too. Its wide pull-ups are gated from the output of the opposite node,
as in the first cell. Neither the first cell nor the paper's arrangement
settled in a third state from the nine node sets in these nominal runs.

The rows settle the choice between the two candidates built on the feedback
stage. The feedback stage met every locked row with ten mismatch samples (run
rows_lslc, section Rows). The reordered series pull-up met standby and the
lowest VDDL (0.803 V nominal and up to 0.817 V over the samples at ss, -40 C)
but missed power-up (run rows_reordered). 36 of its 99 power-ups at -40 C
ended 100% away from either valid state, with 30 to 61 uA from VDDH, at every
locked corner. At 125 C all of them ended valid. The table gives the invalid
power-ups at -40 C.

=======================  ======  ==========  ==========  ===========
corner                   temp    1 us ramp   10 us ramp  100 us ramp
=======================  ======  ==========  ==========  ===========
typ_1p20V_3p30V_25C      -40 C   0 of 11     1 of 11     9 of 11
slow_1p08V_3p00V_125C    -40 C   3 of 11     4 of 11     9 of 11
slow_1p08V_3p60V_125C    -40 C   1 of 11     0 of 11     9 of 11
=======================  ======  ==========  ==========  ===========

Run choose with feedback=2 swept the candidate gated directly from its own
node over the same grid as the feedback stage and screened its ten fastest
sizes on the rows nominally (run choose_direct). Its fastest size, MPF 2.40,
MP 1.00, has a largest delay of 1222 ps at the typical corner and met the
screened rows, with a lowest VDDL of 0.899 V at ss and -40 C. Its rows with
mismatch were not run. The gate of MPF1 now loads lat itself, and the
shortest largest delay for each width of MPF1 grows from 1222 ps at 2.40 um
to 1908 ps at 9.60 um.

Hysteresis in the first stages was not built, because the feedback stage and
the candidate gated directly from its own node met every row that was run,
slow-edge and wake-up rows included, before it would have been taken further.
Hysteresis would also have had to go into LSCONV_X1, since the fair-comparison
rules hold the output buffers equal in both shifters.

The choice follows the rule of the architecture, every row first and then the
largest delay. The first cell and the paper's arrangement fail the slow-edge
and wake-up rows, and the reordered series pull-up fails power-up. Of the
feedback stage and the candidate gated directly from its own node, which both
met the rows that were run, the feedback stage has the shorter largest delay
at the typical corner, 790 ps against 1222 ps, so it is the chosen pull-up
network. Its largest delay is 127 ps shorter than the first cell's 917 ps, and
77 ps longer than the paper's arrangement, which fails the slow-edge and
wake-up rows. The feedback stage's sizes of 0.30/0.45 um and 0.60/0.45 um are
those of the trial in the design review, where inverters of 0.80 um and
1.60 um also passed but were 30 to 60 ps slower (Design review of the
architecture, R9). This study did not sweep them.

Sweep and choice
----------------

Run choose swept the latch PMOS at the typical corner with the chosen common
part, and for LSLC_X1 with the feedback stage. For LSCONV_X1 it took
MP1 = MP2 over W of 0.3 to 1.6 um and L of 0.40 to 1.00 um (40 points). For
LSLC_X1 and the paper's arrangement it took MPF1 = MPF2 over W of 1.6 to
9.6 um and MP1 = MP2 over W of 1.0 to 4.8 um (35 points each), both at the
minimum L of 0.40 um, with MPW1 = MPW2 at 0.30/2.00 um. The figure minimised
is the largest delay from A to any output. The ten fastest sizes of each
shifter then ran every locked row nominally, with power-up at a 10 us ramp
and the lowest switching VDDL held to 0.94 V, 30 mV under its limit as a
margin for mismatch.

=========================  ==================  ============  ===========  ================================
cell                       sizes (um)          largest (ps)  tPHL X (ps)  rows (nominal)
=========================  ==================  ============  ===========  ================================
LSCONV_X1                  MP 0.30/0.40        984           n/a          lowest VDDL 0.948 V at ss, -40 C
LSCONV_X1                  MP 0.40/0.40        1010          n/a          lowest VDDL 0.982 V at ss, -40 C
LSCONV_X1 (chosen)         MP 0.30/0.50        1024          371          all met
LSLC_X1                    MPF 9.60, MP 1.60   786           470          all met
LSLC_X1                    MPF 6.40, MP 2.40   788           506          all met
LSLC_X1                    MPF 8.00, MP 1.60   789           468          all met
LSLC_X1 (chosen)           MPF 6.40, MP 1.60   790           462          all met
LSLC_X1                    MPF 4.80, MP 2.40   793           502          all met
paper's arrangement        MPF 6.40, MP 2.40   714           703          rows not run
=========================  ==================  ============  ===========  ================================

LSCONV_X1 is held back by the lowest switching VDDL, which needs a weak latch
PMOS against MN1, and the fastest size that met all rows is the chosen one.
Each of the ten fastest sizes of LSLC_X1 met the rows, with the lowest VDDL
between 0.803 V and 0.804 V at ss and -40 C. Their largest delays lie within
31 ps of each other, and those of the four fastest within 4.4 ps (0.6%).

For LSLC_X1 the run names MPF 9.60, MP 1.60 as the fastest size that met all
rows at the typical corner. The four fastest lie within 4.4 ps (0.6%) there,
so run compare timed each of them at every locked corner, and the cell takes
the size with the least largest delay over the three, which sets the block's
timing at the slow corners.

=================  ===================  =====================  =====================  =========================================
sizes (um)         typ_1p20V_3p30V_25C  slow_1p08V_3p00V_125C  slow_1p08V_3p60V_125C  run
=================  ===================  =====================  =====================  =========================================
MPF 6.40, MP 1.60  790 ps               1396 ps                1482 ps                ``tclsh study/sizing/compare.tcl``
MPF 9.60, MP 1.60  786 ps               1417 ps                1502 ps                ``tclsh study/sizing/compare.tcl wf=9.6``
MPF 8.00, MP 1.60  789 ps               1411 ps                1497 ps                ``tclsh study/sizing/compare.tcl wf=8.0``
MPF 6.40, MP 2.40  788 ps               1496 ps                1596 ps                ``tclsh study/sizing/compare.tcl wm=2.4``
=================  ===================  =====================  =====================  =========================================

MPF 6.40, MP 1.60 is 15 to 20 ps faster than the others at both slow corners,
has the least PMOS width of the four (8.0 um a side, against 8.8 um to
11.2 um) and the shortest tPHL to X (462 ps at the typical corner, against
468 ps to 506 ps).

MPW1 and MPW2 are not swept. The paper lets their length be chosen for
layout. In the first LSLC_X1 it was bounded from above, because MK1, gated on
while lat_n is low, could hold lat_n low against MPW2 with VDDL on, leaving
both latch nodes low with A at 0 V. Run stuck starts LSLC_X1 from that state
at every process corner (tt, ss, ff, sf, fs), at -40 C and 125 C and at VDDH
3.0 V and 3.6 V (20 points) for each MPW length. The column of the first cell
is that of run stuck on the first LSLC_X1.

==========  ==========================  ================================
MPW L (um)  stuck, feedback stage       stuck, first cell (history)
==========  ==========================  ================================
1.0         0 of 20                     0 of 20
1.5         0 of 20                     0 of 20
2.0         0 of 20                     0 of 20
3.0         0 of 20                     0 of 20
4.0         0 of 20                     8 of 20
6.0         0 of 20                     20 of 20
==========  ==========================  ================================

With the feedback stage the state does not hold at any length. With both
latch nodes low, both first stages are high, fb_n is low and MPF2 feeds pu_n
in full, so lat_n rises through MP2 whatever MK1 does. MPW stays at 2.0 um,
the length of the first cell and half the length at which that cell first
held the state.

Common part
-----------

The trial common part fails the power-up row in LSLC_X1. Run keepers ramps
VDDH over 10 us with VDDL and A at 0 V on the chosen latch sizes, LSLC_X1 with
its feedback stage, at the three locked corners and at sf and fs with the
typical supplies, each at -40 C and 125 C, nominal and with seeds 1 to 8
(90 runs a row), and gives the typical largest delay of each gating.

==========  =====================================  =============  ==================
cell        keepers                                invalid of 90  typical worst (ps)
==========  =====================================  =============  ==================
LSCONV_X1   trial                                  0              946
LSCONV_X1   trial gating, MK2 0.60/10              1              1374
LSCONV_X1   trial gating, MK2 0.30/5               1              838
LSCONV_X1   both from the opposite latch node      78             1374
LSCONV_X1   MK2 from lat_n (chosen)                0              1024
LSCONV_X1   MK2 from lat_n, MK2 0.30/3             0              733
LSLC_X1     trial                                  23             693
LSLC_X1     trial gating, MK2 0.60/10              27             804
LSLC_X1     trial gating, MK2 0.30/5               20             692
LSLC_X1     both from the opposite latch node      51             845
LSLC_X1     MK2 from lat_n (chosen)                0              790
LSLC_X1     MK2 from lat_n, MK2 0.30/3             0              724
==========  =====================================  =============  ==================

With the trial gating, every invalid run of LSLC_X1 ends with X and X_N both
high. In 15 of the 23, one latch node stands at VDDH and the other between
1.83 V and 2.46 V, and VDDH draws 2.3 to 20 uA. In the other 8, all at sf and
125 C, both latch nodes stand near VDDH (3.18 V to 3.28 V) with about 1 nA.
In either state both first stages read their latch node as high, so both
keepers are off, and nothing pulls the lower node down. Unequal keepers under
the trial gating leave the same states. Gating both keepers from the opposite
latch node, as the second review suggested for case 2.1, fails in both cells.
In LSLC_X1 both latch nodes then end between 1.77 V and 2.59 V with 17 to
43 uA from VDDH.

With MK2 gated from lat_n, a lat_n left high turns MK2 on and pulls lat down,
and no run of either cell ended invalid. The smallest change that meets every
row is therefore the one connection, made in both cells. In LSCONV_X1 it takes
the gate of MK2 off lat_b, which shortens tPHL from 507 ps to 371 ps and
lengthens tPLH from 946 ps to 1024 ps at the typical corner.

A shorter MK2 of 0.30/3 would cut the typical worst delay by 28% in LSCONV_X1
and by 8% in LSLC_X1, and with the feedback stage no power-up of run keepers
ended invalid with it. In the first LSLC_X1 the same MK2 ended four power-ups
at fs and -40 C with lat_n near 1.67 V and about 50 uA. The other rows were
not run with the shorter MK2, so MK2 keeps 0.30/10.

Rows
----

The chosen sizes ran every locked row (runs rows_lsconv and rows_lslc).
Power-up and the lowest VDDL ran nominal and with mismatch seeds 1 to 10 at
each point, 11 runs a point. Standby ran nominal only. LSCONV_X1 did not
change, and its figures are those of run rows_lsconv on the same netlist and
sizes.

Standby, each state set with VDDL on and then held with VDDL and A at 0 V,
worst of the two states, of the operating point and of the end of 1 s:

=======================  =============  =============  =============  =============
corner                   LSCONV_X1 (%)  LSCONV_X1 nA   LSLC_X1 (%)    LSLC_X1 nA
=======================  =============  =============  =============  =============
typ_1p20V_3p30V_25C      1.1e-7         0.0011         2.4e-7         0.0017
slow_1p08V_3p00V_125C    3.0e-6         0.091          3.0e-6         0.14
slow_1p08V_3p60V_125C    2.5e-6         0.11           2.5e-6         0.17
=======================  =============  =============  =============  =============

The limits are 10% of VDDH and 10 nA.

Power-up at each locked corner, with VDDH ramps of 1 us, 10 us and 100 us, 33
runs a point. The table gives the worst distance from the nearer valid state
(%) and how many runs ended in the state X = 1 (high) and X = 0 (low).

=======================  ======  =========  =========  =========  =========
corner                   temp    LSCONV_X1  LSCONV_X1  LSLC_X1    LSLC_X1
                                 worst      high, low  worst      high, low
=======================  ======  =========  =========  =========  =========
typ_1p20V_3p30V_25C      -40 C   2.9e-6     33, 0      7.2e-6     17, 16
typ_1p20V_3p30V_25C      125 C   1.6e-5     32, 1      2.1e-5     33, 0
slow_1p08V_3p00V_125C    -40 C   1.4e-5     24, 9      2.0e-5     24, 9
slow_1p08V_3p00V_125C    125 C   2.0e-5     33, 0      5.5e-6     33, 0
slow_1p08V_3p60V_125C    -40 C   3.4e-6     29, 4      8.3e-6     17, 16
slow_1p08V_3p60V_125C    125 C   5.6e-4     33, 0      1.9e-5     33, 0
=======================  ======  =========  =========  =========  =========

Every run ended valid, and the largest VDDH current at the end was 0.56 nA.
Which state a cell settles in follows its mismatch and the ramp, as the
architecture allows.

Lowest switching VDDL at VDDH 3.6 V, nominal and over the ten samples:

=======  ======  =====================  =====================  =====================  =====================
process  temp    LSCONV_X1 nominal      LSCONV_X1 samples      LSLC_X1 nominal        LSLC_X1 samples
=======  ======  =====================  =====================  =====================  =====================
tt       -40 C   0.880 V                0.878 to 0.892 V       0.732 V                0.727 to 0.747 V
tt       125 C   0.824 V                0.820 to 0.838 V       0.636 V                0.628 to 0.654 V
ss       -40 C   0.934 V                0.929 to 0.945 V       0.804 V                0.800 to 0.819 V
ss       125 C   0.878 V                0.875 to 0.892 V       0.710 V                0.707 to 0.726 V
=======  ======  =====================  =====================  =====================  =====================

The limit is 0.97 V. The ten samples of LSCONV_X1 at ss and -40 C reach
0.945 V, 25 mV under it. The two ss corners of the locked limits share these
runs, since the row sets VDDH to 3.6 V at both.

Mismatch on slow edges and wake-up
----------------------------------

The architecture asks this study to run the slow-edge and wake-up benches with
30 mismatch samples at both slow corners, at -40 C and 125 C, and to list any
failing sample (Design review of the architecture, R15). Run robust_mc,
``tclsh study/sizing/robust.tcl chosen:lslc_x1 corners=slow samples=30``,
took each bench on the chosen LSLC_X1 nominal and with seeds 1 to 30, 31 runs
a point and 248 in all. No run failed, no log held an ngspice error line, and
no sample passed a limit. The table gives the worst of the 31 runs of each
point.

=====================  ======  ================  ================  ==============  ==================
corner                 temp    slow edge, extra  slow edge, state  wake-up, extra  wake-up, glitch
                               crossings         error             crossings       and state error
=====================  ======  ================  ================  ==============  ==================
slow_1p08V_3p00V_125C  -40 C   0                 9.7e-9 %          0               1.7e-4 %, 2.9e-6 %
slow_1p08V_3p00V_125C  125 C   0                 3.9e-6 %          0               2.7e-4 %, 6.1e-6 %
slow_1p08V_3p60V_125C  -40 C   0                 8.0e-9 %          0               1.4e-4 %, 2.4e-6 %
slow_1p08V_3p60V_125C  125 C   0                 3.2e-6 %          0               2.1e-4 %, 5.1e-6 %
=====================  ======  ================  ================  ==============  ==================

These runs simulate the schematic netlist of the study, and the first cell,
the paper's arrangement and the other candidates took no mismatch run.

R3
--

A to X_N with X unloaded and with 0.2 pF on X, 20 fF on X_N (run compare):

=======================  ===================  ====  ============  ==========  ==========
corner                   circuit              edge  X unloaded    X 0.2 pF    difference
=======================  ===================  ====  ============  ==========  ==========
typ_1p20V_3p30V_25C      LSLC_X1              tPLH  790 ps        790 ps      0.0%
typ_1p20V_3p30V_25C      LSLC_X1              tPHL  740 ps        740 ps      0.0%
typ_1p20V_3p30V_25C      paper's arrangement  tPLH  520 ps        520 ps      -0.1%
typ_1p20V_3p30V_25C      paper's arrangement  tPHL  671 ps        670 ps      -0.1%
slow_1p08V_3p00V_125C    LSLC_X1              tPLH  1321 ps       1322 ps     0.0%
slow_1p08V_3p00V_125C    LSLC_X1              tPHL  1396 ps       1396 ps     0.0%
slow_1p08V_3p00V_125C    paper's arrangement  tPLH  971 ps        971 ps      0.0%
slow_1p08V_3p00V_125C    paper's arrangement  tPHL  1236 ps       1236 ps     0.1%
slow_1p08V_3p60V_125C    LSLC_X1              tPLH  1275 ps       1275 ps     0.0%
slow_1p08V_3p60V_125C    LSLC_X1              tPHL  1482 ps       1482 ps     0.0%
slow_1p08V_3p60V_125C    paper's arrangement  tPLH  1058 ps       1061 ps     0.4%
slow_1p08V_3p60V_125C    paper's arrangement  tPHL  1258 ps       1258 ps     0.0%
=======================  ===================  ====  ============  ==========  ==========

Both arrangements meet the 5% bound at these sizes. In LSLC_X1 the load on X
moves X_N by less than 0.05%, against up to 0.7% in the first cell, and lat_b
no longer gates the pull-up of lat_n. In the paper's arrangement X carries,
besides its pin load, the gates of MPF1 (6.40/0.40) and MK1 (0.30/10) inside
the cell. The first review found a 2:1 spread with other sizes, which this
study did not repeat.

Review cases 2.1 and 2.3
------------------------

Case 2.1 (run pulses). From each settled state of LSLC_X1 with VDDL on, one
pulse on A of 20, 30, 50, 70, 100, 150, 200, 300, 400, 500, 700, 1000, 1500,
2000, 3000 and 5000 ps, at typ_1p20V_3p30V_25C and slow_1p08V_3p60V_125C. All
64 runs ended within 4e-5 % of VDDH of the held state, with at most 0.17 nA
from VDDH. The extremes of the latch nodes during each run show how far the
pulse took them (volts). From X = 0 the pulse is high and pulls lat_n down.
From X = 1 it is low and pulls lat down.

=====  =============  =============  =============  =============
width  typical, X=0   typical, X=1   slow, X=0      slow, X=1
(ps)   lat_n least /  lat least /    lat_n least /  lat least /
       lat most       lat_n most     lat most       lat_n most
=====  =============  =============  =============  =============
20     3.08 / 0.05    3.23 / 0.09    3.47 / 0.07    3.54 / 0.08
30     2.96 / 0.05    3.22 / 0.10    3.41 / 0.07    3.54 / 0.09
50     2.75 / 0.05    2.96 / 0.08    3.31 / 0.07    3.54 / 0.10
70     2.58 / 0.05    2.67 / 0.04    3.21 / 0.07    3.42 / 0.10
100    2.37 / 0.05    2.31 / 0.01    3.10 / 0.07    3.23 / 0.07
150    2.06 / 0.05    1.73 / 0.06    2.93 / 0.07    2.95 / 0.03
200    1.79 / 0.05    1.06 / 0.23    2.78 / 0.07    2.70 / 0.01
300    1.33 / 0.25    0.05 / 1.67    2.52 / 0.07    2.25 / 0.06
400    0.81 / 1.90    -0.09 / 2.27   2.30 / 0.07    1.80 / 0.21
500    0.16 / 3.21    -0.39 / 2.74   2.11 / 0.09    1.28 / 0.87
700    -0.13 / 3.41   -0.61 / 3.24   1.83 / 0.64    0.52 / 2.70
1000   -0.34 / 3.48   -0.67 / 3.46   1.09 / 3.36    -0.35 / 3.15
1500   -0.35 / 3.46   -0.67 / 3.45   0.04 / 3.74    -0.57 / 3.72
2000   -0.35 / 3.46   -0.66 / 3.43   -0.24 / 3.71   -0.58 / 3.76
3000   -0.34 / 3.46   -0.66 / 3.41   -0.26 / 3.71   -0.58 / 3.73
5000   -0.34 / 3.46   -0.66 / 3.40   -0.25 / 3.71   -0.57 / 3.71
=====  =============  =============  =============  =============

The runs reach the state that the case describes. At the typical corner a
300 ps pulse from X = 0 took lat_n to 1.33 V while lat stayed below 0.26 V,
and every run still ended in the held state. A high pulse leaves lat_n low
with lat low, so lat_nb is high, fb_n low and MPF2 feeds pu_n in full, and
MK1 cannot hold lat_n down, as run stuck finds at every MPW length and process
corner. After a low pulse MK2, gated from the low lat_n, is off and does not
oppose lat. In some runs a latch node dips below VSS, by up to 0.70 V.

Case 2.3 (run compare). A to X at ss, VDDL 1.08 V, VDDH 3.6 V:

==========  ====  =========  =========  ==========
cell        edge  -40 C      125 C      125 / -40
==========  ====  =========  =========  ==========
LSCONV_X1   tPLH  1620 ps    2227 ps    1.375
LSCONV_X1   tPHL  586 ps     719 ps     1.228
LSLC_X1     tPLH  950 ps     1260 ps    1.327
LSLC_X1     tPHL  656 ps     865 ps     1.319
==========  ====  =========  =========  ==========

The cold shifter is not slower at VDDL 1.08 V. At this VDDL the corner
slow_1p08V_3p60V_125C is the slower of the two temperatures for both sized
shifters.

Runs
----

Each run starts in the repository root with PDK_ROOT set, writes its folders
and a table.txt under build/study/sizing/STAGE, and prints the table. A run
keeps four single-threaded ngspice processes going at once, or the count that
the environment variable STUDY_JOBS sets. The times below are those of this
machine with the given count of ngspice processes, while other runs shared
its eight cores, and are a guide only.

=======================  ====================================================  ====  =============
run                      command                                               jobs  time
=======================  ====================================================  ====  =============
choose                   ``tclsh study/sizing/choose.tcl feedback=1 wbn=0.3    4     about 9 min
                         wbp=0.6``
rows_lsconv              ``tclsh study/sizing/rows.tcl lsconv_x1 samples=10``  4     1 min 58 s
rows_lslc                ``tclsh study/sizing/rows.tcl lslc_x1 samples=10``    5     not recorded
rows_reordered           ``tclsh study/sizing/rows.tcl lslc_x1 feedback=1      5     not recorded
                         series=1 wm=2.4 samples=10``
robust                   ``tclsh study/sizing/robust.tcl                       3     about 25 min
                         first:lslc_x1:feedback=0,wm=2.4 chosen:lslc_x1
                         paper:lslc_paper``
robust_mc                ``tclsh study/sizing/robust.tcl chosen:lslc_x1        4     2 h 10 min
                         corners=slow samples=30``
robust_direct_reordered  ``tclsh study/sizing/robust.tcl                       2     about 21 min
                         direct:lslc_x1:feedback=2
                         reordered:lslc_x1:feedback=1,series=1,wm=2.4``
choose_direct            ``tclsh study/sizing/choose.tcl feedback=2``          2     9 min 53 s
compare                  ``tclsh study/sizing/compare.tcl``                    2     56 s
compare_sizes            ``tclsh study/sizing/compare.tcl wf=9.6``, then       2     not recorded
                         ``wf=8.0`` and ``wm=2.4``
pulses                   ``tclsh study/sizing/pulses.tcl``                     2     1 min 17 s
stuck                    ``tclsh study/sizing/stuck.tcl``                      2     26 s
keepers                  ``tclsh study/sizing/keepers.tcl``                    4     5 min 18 s
=======================  ====================================================  ====  =============

Run rows_lslc is the same as ``tclsh study/sizing/rows.tcl lslc_x1 feedback=1
wm=1.6 samples=10``, since the chosen sizes in run.tcl carry both. Run
rows_reordered was made while run.tcl still held MP 2.40 um for LSLC_X1, as
``tclsh study/sizing/rows.tcl lslc_x1 feedback=1 series=1 samples=10``, and
the command above gives the same circuit with today's run.tcl. Run rows_lsconv
was made before LSLC_X1 changed, on the same LSCONV_X1 netlist and sizes, and
gave a byte-identical table before and after run.tcl took judge's procedures.

The chosen sizes and common part that rows, compare, pulses, keepers and
robust use are set in run.tcl (chosen, chosen_common). LSLC_X1 carries
feedback=1 and MP 1.60 um there, and the paper's arrangement MP 2.40 um.

Measurements
------------

The delays, transitions, levels and currents are ngspice meas results. The
figures that run.tcl and the stage files compute from them are these. The
distance from a valid state, the bisection trace and the reading of printed
values are the procedures of benches/judge.tcl, which the specification
benches use too, so one tested implementation serves both. tests/sizing.test
and tests/judge.test hold them to hand-written cases. Stage robust takes its
figures from the bench's own judgement in the sign-off configuration.

======================  ==================================================================================
procedure               figure
======================  ==================================================================================
worst_delay             the largest of tPLH and tPHL to X and, where printed, to X_N, which fails when a
                        delay is missing or not positive
held_error              judge's state_error of one prefix of a run, once every judged node is printed
standby_figures         the larger state error of the operating point and the end of 1 s, and the larger
                        VDDH current of the two, in nA
powerup_figures         the state error from the nearer valid state, that state, and the VDDH current
row_figures             the rows' figures of a run, the lowest switching VDDL by judge's vddl_min
pulse_figures           the state error from the held state and the VDDH current of each pulse width
rows_met                whether a size's runs meet each row, a failed run meeting none
row_summary             per point, the nominal figure, the least and greatest sample, the states reached
                        and the largest current
robust_summary          per candidate, bench, corner and temperature, the worst of each figure and the
                        count of runs past a limit
fingers                 the fingers of a PMOS of a given W, at most 1.6 um each
======================  ==================================================================================

Not run
-------

- Any run on extracted netlists. Every figure is of the schematic-level
  netlists.
- The slow-edge and wake-up benches with mismatch for any candidate but the
  chosen LSLC_X1, and for any corner but the two slow ones.
- The rows with mismatch of the candidate gated directly from its own node,
  its delays at the slow corners, and any delay of the reordered series
  pull-up.
- Hysteresis in the first stages, which was not built.
- A sweep of the feedback stage's widths, and the slow corners for any size of
  the sweep but the four fastest.
- Mismatch beyond ten samples a point for power-up and the lowest VDDL
  (signoff's rows run 30), and any mismatch for standby, delays and case 2.1.
- The sf and fs corners for the rows, except the power-up runs of run
  keepers, the stuck-state runs and the standby and power-up rows of the
  skewed-process study (Specification benches, section Skewed process
  corners), which met every row on the redesigned cell.
- The fast corner, input capacitance, switching energy and area beside
  sg13g2_LevelUp, and any input edge or load other than the study's.
- The rows of the paper's arrangement and of sg13g2_LevelUp, and case 2.1 for
  LSCONV_X1 and the paper's arrangement.
- Power-up ramps other than 1 us, 10 us and 100 us, and the rows other than
  power-up for the shorter MK2.
- A hand calculation or a second simulation of any figure of the redesigned
  LSLC_X1.
