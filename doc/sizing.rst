Sizing of the level shifters
============================

This study sizes the latch PMOS of LSCONV_X1 and LSLC_X1 under the
fair-comparison rules of section 3 of 'A new voltage level shifter for
low-power applications', holds the chosen sizes to the locked rows of both
shifters, and sets them beside the paper's own feedback arrangement and the
kit's sg13g2_LevelUp. All runs simulate the schematic-level netlists in
study/sizing with the kit's PSP models, without layout parasitics. Each figure
names the run that made it, and the section Runs gives the commands.

Chosen sizes
------------

The common part differs from the trial sizes in one connection. MK2 takes its
gate from lat_n instead of lat_b, because with the trial gating LSLC_X1 fails
the power-up row (section Common part). Every other common device keeps its
trial size. HV NMOS bulks are on VSS, HV PMOS bulks on VDDH and the LV PMOS
bulk on VDDL. W/L are in um, and W/ng stays within the template's 0.80 um NMOS
and 1.60 um PMOS fingers.

LSCONV_X1 (ports A X VDDH VDDL VSS):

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

LSLC_X1 (ports A X X_N VDDH VDDL VSS):

======  ============  ======  ======  ======  ==========  ==
device  model         gate    drain   source  W/L         ng
======  ============  ======  ======  ======  ==========  ==
MNI     sg13_lv_nmos  A       a_n     VSS     0.50/0.13   1
MPI     sg13_lv_pmos  A       a_n     VDDL    1.00/0.13   1
MN1     sg13_hv_nmos  A       lat_n   VSS     3.20/0.45   4
MN2     sg13_hv_nmos  a_n     lat     VSS     3.20/0.45   4
MK1     sg13_hv_nmos  lat_nb  lat_n   VSS     0.30/10     1
MK2     sg13_hv_nmos  lat_n   lat     VSS     0.30/10     1
MPF1    sg13_hv_pmos  lat_nb  pu      VDDH    6.40/0.40   4
MPW1    sg13_hv_pmos  VSS     pu      VDDH    0.30/2.00   1
MP1     sg13_hv_pmos  lat_n   lat     pu      2.40/0.40   2
MPF2    sg13_hv_pmos  lat_b   pu_n    VDDH    6.40/0.40   4
MPW2    sg13_hv_pmos  VSS     pu_n    VDDH    0.30/2.00   1
MP2     sg13_hv_pmos  lat     lat_n   pu_n    2.40/0.40   2
MN3     sg13_hv_nmos  lat     lat_b   VSS     0.50/0.45   1
MP3     sg13_hv_pmos  lat     lat_b   VDDH    1.00/0.45   1
MN4     sg13_hv_nmos  lat_n   lat_nb  VSS     0.50/0.45   1
MP4     sg13_hv_pmos  lat_n   lat_nb  VDDH    1.00/0.45   1
MN5     sg13_hv_nmos  lat_b   X       VSS     0.80/0.45   1
MP5     sg13_hv_pmos  lat_b   X       VDDH    1.60/0.45   1
MN6     sg13_hv_nmos  lat_nb  X_N     VSS     0.80/0.45   1
MP6     sg13_hv_pmos  lat_nb  X_N     VDDH    1.60/0.45   1
======  ============  ======  ======  ======  ==========  ==

The third netlist, lslc_paper.spice, is the paper's arrangement in these
terms. It is LSLC_X1 without MN5, MP5, MN6 and MP6, with the first stages
sized as the output stages (MN3 and MN4 0.80/0.45, MP3 and MP4 1.60/0.45), so
that lat_nb is the pin X and lat_b the pin X_N, and MPF1, MPF2 and the keepers
are gated from the pins. It takes the latch and keeper sizes of LSLC_X1.

Netlists and benches
--------------------

The three netlists in study/sizing keep the device names and nets of the
plan. The latch PMOS sizes and the keepers are subcircuit parameters, and the
parameter keepers selects how MK1 and MK2 are gated.

=======  ========  ========  ==================================================
keepers  MK1 gate  MK2 gate  use
=======  ========  ========  ==================================================
0        lat_nb    lat_b     the trial design, and the default
1        lat_nb    lat_n     the chosen design
2        lat       lat_n     the second review's suggestion for case 2.1
=======  ========  ========  ==================================================

With its defaults a netlist is the trial design. study/sizing/sizing.tcl writes each run's circuit, with the models,
supplies, cell, loads and probes, next to a copy of one bench deck and the
kit's .spiceinit in a folder of its own under build/study/sizing, and runs up
to four single-threaded ngspice processes at once.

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

Each bench prints its figures as name = value lines, and sizing.tcl rejects a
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
corners                    the locked corners, read from signoff/tulsync.limits.toml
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
the latch sizes of LSLC_X1, which are also the fastest of its own sweep (run
choose).

Corner typ_1p20V_3p30V_25C:

==================  ======  ======  =====  =====
circuit and output  tPLH    tPHL    tR     tF
==================  ======  ======  =====  =====
LSCONV_X1 X         1024    371     239    176
LSLC_X1 X           793     633     264    217
LSLC_X1 X_N         917     883     307    278
paper, X            714     703     555    411
paper, X_N          520     671     379    268
sg13g2_LevelUp X    586     674     225    244
==================  ======  ======  =====  =====

Corner slow_1p08V_3p00V_125C:

==================  ======  ======  =====  =====
circuit and output  tPLH    tPHL    tR     tF
==================  ======  ======  =====  =====
LSCONV_X1 X         2075    655     378    268
LSLC_X1 X           1405    1131    412    329
LSLC_X1 X_N         1506    1649    475    423
paper, X            1390    1208    930    603
paper, X_N          971     1236    639    400
sg13g2_LevelUp X    1393    1315    415    374
==================  ======  ======  =====  =====

Corner slow_1p08V_3p60V_125C:

==================  ======  ======  =====  =====
circuit and output  tPLH    tPHL    tR     tF
==================  ======  ======  =====  =====
LSCONV_X1 X         2227    719     338    249
LSLC_X1 X           1391    1183    366    311
LSLC_X1 X_N         1421    1730    411    397
paper, X            1524    1195    910    517
paper, X_N          1060    1258    645    366
sg13g2_LevelUp X    1706    1700    399    353
==================  ======  ======  =====  =====

For X_N, tPLH is the rise of X_N after A falls and tPHL its fall after A
rises. The gain of LSLC_X1 over LSCONV_X1 on A to X, (LSCONV_X1 - LSLC_X1) /
LSCONV_X1, is below (run compare).

=======================  ==========  ==========  ==================
corner                   tPLH gain   tPHL gain   largest delay gain
=======================  ==========  ==========  ==================
typ_1p20V_3p30V_25C      22.6%       -70.4%      10.5%
slow_1p08V_3p00V_125C    32.3%       -72.5%      20.5%
slow_1p08V_3p60V_125C    37.6%       -64.4%      22.3%
=======================  ==========  ==========  ==================

The largest delay is the longest of a cell's arcs, X_N included. LSLC_X1
raises X sooner than LSCONV_X1 at every corner, by 23% at the typical corner,
and lowers it later by 64% to 73%. The stretch rows paper_compare.tplh_gain_pct
and paper_compare.tphl_gain_pct (at least 30%) are therefore met for tPLH at
the slow corners only and for tPHL nowhere. The paper reports delays at least
30% shorter than the conventional circuit's for a 3 um process at VDDL 3 V and
VDDH 10 V, with 6 ns input edges and 20 pF of load (section 3 and its
conclusion). Those conditions are far from these, and its figures are context
only.

Sweep and choice
----------------

Run choose swept the latch PMOS at the typical corner with the chosen common
part. For LSCONV_X1 it took MP1 = MP2 over W of 0.3 to 1.6 um and L of 0.40 to
1.00 um (40 points). For LSLC_X1 and the paper's arrangement it took MPF1 =
MPF2 over W of 1.6 to 9.6 um and MP1 = MP2 over W of 1.0 to 4.8 um (35 points
each), both at the minimum L of 0.40 um, with MPW1 = MPW2 at 0.30/2.00 um.
The figure minimised is the largest delay from A to any output. The ten
fastest sizes of each shifter then ran every locked row nominally, with
power-up at a 10 us ramp and the lowest switching VDDL held to 0.94 V, 30 mV
under its limit as a margin for mismatch. The fastest size that met all rows
is the chosen one.

=========================  ==================  ============  ===========================
cell                       sizes (um)          largest (ps)  rows (nominal)
=========================  ==================  ============  ===========================
LSCONV_X1                  MP 0.30/0.40        984           lowest VDDL 0.948 V at ss, -40 C
LSCONV_X1                  MP 0.40/0.40        1010          lowest VDDL 0.982 V at ss, -40 C
LSCONV_X1 (chosen)         MP 0.30/0.50        1024          all met
LSLC_X1 (chosen)           MPF 6.40, MP 2.40   917           all met
LSLC_X1                    MPF 8.00, MP 2.40   919           all met
LSLC_X1                    MPF 6.40, MP 3.20   931           all met
paper's arrangement        MPF 6.40, MP 2.40   714           rows not run
=========================  ==================  ============  ===========================

LSCONV_X1 is held back by the lowest switching VDDL, which needs a weak latch
PMOS against MN1. Each of the ten fastest sizes of LSLC_X1 met the rows, with
the lowest VDDL near 0.81 V at ss and -40 C. In the sweep
LSCONV_X1 with a 1.6 um MP1 at 0.40 um did not raise X before the run ended.

MPW1 and MPW2 are not swept. The paper lets their length be chosen for layout,
but here it is bounded from above. MK1, gated on while lat_n is low, must not
be able to hold lat_n low against MPW2 with VDDL on, or both latch nodes stay
low with A at 0 V and VDDH draws current through MPW2. Run stuck starts
LSLC_X1 from that state at every process corner (tt, ss, ff, sf, fs), at -40 C
and 125 C and at VDDH 3.0 V and 3.6 V (20 points).

==========  ======================
MPW L (um)  points that stay stuck
==========  ======================
1.0         0 of 20
1.5         0 of 20
2.0         0 of 20
3.0         0 of 20
4.0         8 of 20
6.0         20 of 20
==========  ======================

MPW is drawn at 2.0 um, half the length at which the state first holds.

Common part
-----------

The trial common part fails the power-up row in LSLC_X1. Run keepers ramps
VDDH over 10 us with VDDL and A at 0 V on the chosen latch sizes, at the three
locked corners and at sf and fs with the typical supplies, each at -40 C and
125 C, nominal and with seeds 1 to 8 (90 runs a row), and gives the typical
largest delay of each gating.

==========  =====================================  =============  ==================
cell        keepers                                invalid of 90  typical worst (ps)
==========  =====================================  =============  ==================
LSCONV_X1   trial                                  0              946
LSCONV_X1   trial gating, MK2 0.60/10              1              1374
LSCONV_X1   trial gating, MK2 0.30/5               1              838
LSCONV_X1   both from the opposite latch node      78             1374
LSCONV_X1   MK2 from lat_n (chosen)                0              1024
LSCONV_X1   MK2 from lat_n, MK2 0.30/3             0              733
LSLC_X1     trial                                  40             799
LSLC_X1     trial gating, MK2 0.60/10              45             904
LSLC_X1     trial gating, MK2 0.30/5               29             799
LSLC_X1     both from the opposite latch node      74             941
LSLC_X1     MK2 from lat_n (chosen)                0              917
LSLC_X1     MK2 from lat_n, MK2 0.30/3             4              829
==========  =====================================  =============  ==================

With the trial gating, every invalid run of LSLC_X1 ends with X and X_N both
high. One latch node stands at VDDH and the other between 1.9 V and VDDH, and
VDDH draws up to 18 uA. In that state both first stages read their latch node
as high, so both keepers are off, and the higher node holds the latch PMOS of
the lower one off. Nothing then drives the lower node, and its first stage
conducts. Unequal keepers under the trial
gating leave the same state. Gating both keepers from the opposite latch node,
as the second review suggested for case 2.1, fails in both cells: the lower
latch node ends between 1.8 V and 2.8 V with 8 to 42 uA from VDDH.

With MK2 gated from lat_n, a lat_n left high turns MK2 on and pulls lat down,
and no run of either cell ended invalid. A shorter MK2 of 0.30/3 would cut the
typical worst delay by 28% in LSCONV_X1 and by 10% in LSLC_X1, but LSLC_X1 then
ended four power-ups at fs and -40 C with lat_n near 1.67 V and about 50 uA, so
MK2 keeps 0.30/10. The smallest change that meets every row is therefore the
one connection, made in both cells. In LSCONV_X1 it takes the gate of MK2 off
lat_b, which shortens tPHL from 507 ps to 371 ps and lengthens tPLH from 946 ps
to 1024 ps at the typical corner.

Rows
----

The chosen sizes ran every locked row (runs rows_lsconv and rows_lslc). Power-up
and the lowest VDDL ran nominal and with mismatch seeds 1 to 10 at each point,
11 runs a point. Standby ran nominal only.

Standby, each state set with VDDL on and then held with VDDL and A at 0 V,
worst of the two states, of the operating point and of the end of 1 s:

=======================  =============  =============  =============  =============
corner                   LSCONV_X1 (%)  LSCONV_X1 nA   LSLC_X1 (%)    LSLC_X1 nA
=======================  =============  =============  =============  =============
typ_1p20V_3p30V_25C      1.1e-7         0.0011         2.3e-7         0.0018
slow_1p08V_3p00V_125C    3.0e-6         0.091          3.0e-6         0.14
slow_1p08V_3p60V_125C    2.5e-6         0.11           2.5e-6         0.16
=======================  =============  =============  =============  =============

The limits are 10% of VDDH and 10 nA.

Power-up at each locked corner, with VDDH ramps of 1 us, 10 us and 100 us, 33
runs a point. The table gives the worst distance from the nearer valid state
(%) and how many runs ended in the state X = 1 (high) and X = 0 (low).

=======================  ======  =========  =========  =========  =========
corner                   temp    LSCONV_X1  LSCONV_X1  LSLC_X1    LSLC_X1
                                 worst      high, low  worst      high, low
=======================  ======  =========  =========  =========  =========
typ_1p20V_3p30V_25C      -40 C   2.9e-6     33, 0      5.8e-5     19, 14
typ_1p20V_3p30V_25C      125 C   1.6e-5     32, 1      4.1e-5     33, 0
slow_1p08V_3p00V_125C    -40 C   1.4e-5     24, 9      3.6e-5     28, 5
slow_1p08V_3p00V_125C    125 C   2.0e-5     33, 0      2.0e-5     33, 0
slow_1p08V_3p60V_125C    -40 C   3.4e-6     29, 4      1.7e-5     21, 12
slow_1p08V_3p60V_125C    125 C   5.6e-4     33, 0      4.0e-5     33, 0
=======================  ======  =========  =========  =========  =========

Every run ended valid, and the largest VDDH current at the end was 0.55 nA.
Which state a cell settles in follows its mismatch and the ramp, as the plan
allows.

Lowest switching VDDL at VDDH 3.6 V, nominal and over the ten samples:

=======  ======  =====================  =====================  =====================  =====================
process  temp    LSCONV_X1 nominal      LSCONV_X1 samples      LSLC_X1 nominal        LSLC_X1 samples
=======  ======  =====================  =====================  =====================  =====================
tt       -40 C   0.880 V                0.878 to 0.892 V       0.750 V                0.747 to 0.764 V
tt       125 C   0.824 V                0.820 to 0.838 V       0.697 V                0.694 to 0.713 V
ss       -40 C   0.934 V                0.929 to 0.945 V       0.809 V                0.806 to 0.825 V
ss       125 C   0.878 V                0.875 to 0.892 V       0.748 V                0.745 to 0.764 V
=======  ======  =====================  =====================  =====================  =====================

The limit is 0.97 V. The ten samples of LSCONV_X1 at ss and -40 C reach
0.945 V, 25 mV under it. The two ss corners of the locked limits share these
runs, since the row sets VDDH to 3.6 V at both.

R3
--

A to X_N with X unloaded and with 0.2 pF on X, 20 fF on X_N (run compare):

=======================  ===================  ====  ============  ==========  ==========
corner                   circuit              edge  X unloaded    X 0.2 pF    difference
=======================  ===================  ====  ============  ==========  ==========
typ_1p20V_3p30V_25C      LSLC_X1              tPLH  911 ps        918 ps      0.7%
typ_1p20V_3p30V_25C      LSLC_X1              tPHL  883 ps        883 ps      0.0%
typ_1p20V_3p30V_25C      paper's arrangement  tPLH  520 ps        520 ps      -0.1%
typ_1p20V_3p30V_25C      paper's arrangement  tPHL  671 ps        670 ps      -0.1%
slow_1p08V_3p00V_125C    LSLC_X1              tPLH  1499 ps       1507 ps     0.6%
slow_1p08V_3p00V_125C    LSLC_X1              tPHL  1649 ps       1649 ps     0.0%
slow_1p08V_3p00V_125C    paper's arrangement  tPLH  971 ps        971 ps      0.0%
slow_1p08V_3p00V_125C    paper's arrangement  tPHL  1236 ps       1236 ps     0.1%
slow_1p08V_3p60V_125C    LSLC_X1              tPLH  1419 ps       1422 ps     0.2%
slow_1p08V_3p60V_125C    LSLC_X1              tPHL  1730 ps       1730 ps     0.0%
slow_1p08V_3p60V_125C    paper's arrangement  tPLH  1058 ps       1061 ps     0.4%
slow_1p08V_3p60V_125C    paper's arrangement  tPHL  1258 ps       1258 ps     0.0%
=======================  ===================  ====  ============  ==========  ==========

Both arrangements meet the 5% bound at these sizes. In the paper's
arrangement X carries, besides its pin load, the gates of MPF1 (6.40/0.40) and
MK1 (0.30/10) inside the cell. The first review found a 2:1 spread with other
sizes, which this study did not repeat.

Review cases 2.1 and 2.3
------------------------

Case 2.1 (run pulses). From each settled state of LSLC_X1 with VDDL on, one
pulse on A of 20, 30, 50, 70, 100, 150, 200, 300, 400, 500, 700, 1000, 1500,
2000, 3000 and 5000 ps, at typ_1p20V_3p30V_25C and slow_1p08V_3p60V_125C. All
64 runs ended within 4e-6 % of VDDH of the held state, with at most 0.18 nA
from VDDH. The extremes of the latch nodes during each run show how far the
pulse took them (volts). From X = 0 the pulse is high and pulls lat_n down.
From X = 1 it is low and pulls lat down.

=====  =============  =============  =============  =============
width  typical, X=0   typical, X=1   slow, X=0      slow, X=1
(ps)   lat_n least /  lat least /    lat_n least /  lat least /
       lat most       lat_n most     lat most       lat_n most
=====  =============  =============  =============  =============
20     3.10 / 0.05    3.21 / 0.08    3.48 / 0.06    3.53 / 0.07
30     2.98 / 0.05    3.21 / 0.09    3.42 / 0.06    3.53 / 0.09
50     2.78 / 0.05    3.02 / 0.06    3.33 / 0.06    3.53 / 0.09
70     2.62 / 0.05    2.79 / 0.01    3.24 / 0.06    3.46 / 0.08
100    2.42 / 0.05    2.48 / 0.01    3.13 / 0.06    3.30 / 0.05
150    2.15 / 0.05    2.02 / 0.04    2.97 / 0.06    3.06 / 0.00
200    1.91 / 0.05    1.54 / 0.15    2.83 / 0.06    2.85 / 0.01
300    1.52 / 0.26    0.14 / 1.63    2.60 / 0.06    2.46 / 0.05
400    1.09 / 1.90    -0.58 / 2.16   2.40 / 0.06    2.11 / 0.16
500    0.38 / 3.23    -0.60 / 2.78   2.23 / 0.09    1.77 / 0.49
700    -0.10 / 3.36   -0.54 / 2.83   2.01 / 0.63    0.98 / 2.71
1000   -0.32 / 3.41   -0.51 / 2.83   1.37 / 3.37    -0.13 / 3.21
1500   -0.42 / 3.40   -0.55 / 2.94   0.15 / 3.67    -0.44 / 3.27
2000   -0.42 / 3.40   -0.58 / 3.02   -0.21 / 3.69   -0.46 / 3.33
3000   -0.41 / 3.40   -0.62 / 3.15   -0.31 / 3.67   -0.50 / 3.43
5000   -0.41 / 3.40   -0.64 / 3.29   -0.31 / 3.67   -0.54 / 3.56
=====  =============  =============  =============  =============

The runs reach the state that the case describes. At the typical corner a
300 ps pulse from X = 0 took lat_n to 1.52 V while lat stayed below 0.26 V,
and every run still ended in the held state. After a high pulse MK1 holds
lat_n against MPW2 and MP2 alone, and run stuck finds that this state does not
hold with MPW at 2.0 um at any process corner. After a low pulse MK2, gated
from the low lat_n, is off and does not oppose lat. In some runs a latch
node dips below VSS, by up to 0.70 V.

Case 2.3 (run compare). A to X at ss, VDDL 1.08 V, VDDH 3.6 V:

==========  ====  =========  =========  ==========
cell        edge  -40 C      125 C      125 / -40
==========  ====  =========  =========  ==========
LSCONV_X1   tPLH  1620 ps    2227 ps    1.375
LSCONV_X1   tPHL  586 ps     719 ps     1.228
LSLC_X1     tPLH  1051 ps    1391 ps    1.324
LSLC_X1     tPHL  881 ps     1183 ps    1.343
==========  ====  =========  =========  ==========

The cold shifter is not slower at VDDL 1.08 V. At this VDDL the corner
slow_1p08V_3p60V_125C is the slower of the two temperatures for both sized
shifters.

Runs
----

Each run starts in the repository root with PDK_ROOT set, writes its folders
and a table.txt under build/study/sizing/STAGE, and prints the table. The
times are those of this machine with four ngspice processes at once.

===========  ===========================================================  ==========
run          command                                                      time
===========  ===========================================================  ==========
stuck        ``tclsh study/sizing/sizing.tcl stuck``                      12 s
choose       ``tclsh study/sizing/sizing.tcl choose``                     7 min 14 s
rows_lsconv  ``tclsh study/sizing/sizing.tcl rows lsconv_x1 samples=10``  1 min 58 s
rows_lslc    ``tclsh study/sizing/sizing.tcl rows lslc_x1 samples=10``    2 min 38 s
compare      ``tclsh study/sizing/sizing.tcl compare``                    23 s
pulses       ``tclsh study/sizing/sizing.tcl pulses``                     31 s
keepers      ``tclsh study/sizing/sizing.tcl keepers``                    3 min 18 s
===========  ===========================================================  ==========

The chosen sizes and common part that rows, compare, pulses and keepers use
are set in sizing.tcl (chosen, chosen_common), as run choose picked them.

Measurements
------------

The delays, transitions, levels and currents are ngspice meas results. The
figures that sizing.tcl computes from them are these. The distance from a
valid state, the bisection trace and the reading of printed values are the
procedures of benches/judge.tcl, which the specification benches use too, so
one tested implementation serves both. tests/sizing.test and tests/judge.test
hold them to hand-written cases.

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
fingers                 the fingers of a PMOS of a given W, at most 1.6 um each
======================  ==================================================================================

The tables of runs stuck, choose, rows and keepers above were made before
sizing.tcl took judge's procedures. Runs compare, pulses and rows_lsconv gave
byte-identical tables before and after. In run choose two screened sizes of
LSCONV_X1 were listed as failed by the earlier bisection check, whose tolerance
of 1 uV was below the rounding of the printed steps. judge's check reads them
as 1.0125 V and 1.0173 V, both above the 0.94 V screen, so the choice stands.

Not run
-------

- Any run on extracted netlists. Every figure is of the schematic-level
  netlists.
- Mismatch beyond ten samples a point for power-up and the lowest VDDL
  (signoff's rows run 30), and any mismatch for standby, delays and case 2.1.
- The sf and fs corners for the rows, except the power-up runs of run
  keepers and the stuck-state runs.
- The fast corner, input capacitance, switching energy and area beside
  sg13g2_LevelUp, and any input edge or load other than the study's.
- The rows of the paper's arrangement and of sg13g2_LevelUp, and case 2.1 for
  LSCONV_X1 and the paper's arrangement.
- Power-up ramps other than 1 us, 10 us and 100 us, and the rows other than
  power-up for the shorter MK2.
- A hand calculation or a second simulation of any figure.
