Comparison with the kit's cells
===============================

This study sets the level shifters LSLC_X1 and LSCONV_X1 beside the kit's
sg13g2_LevelUp, and the logic cells INVHV_X1 and BUFHV_X2 beside the kit's
sg13g2_inv_1 and sg13g2_buf_2. The shifters are simulated in one bench. The
logic cells are read from Liberty and not simulated. The script
study/kit_compare/compare.tcl does both, prints the tables below and writes
figures.tcl in its output folder, from which the datasheets take their
comparison figures.

Run
---

``make`` runs the study before it writes the datasheets, as

.. code-block:: sh

   tclsh study/kit_compare/compare.tcl build/study/kit_compare

with at most two ngspice runs at once (STUDY_JOBS, 2 when unset). The run
writes build/study/kit_compare/figures.tcl, which the datasheets read, and the
printed tables to build/study/kit_compare/tables.txt. Each ngspice run has a
folder of its own under build/study/kit_compare/runs, with the kit's
.spiceinit, one thread and no mismatch sample, so no seed is used.

The figures on this page come from the run of 2026-12-21, started at
03:16 UTC with STUDY_JOBS=3, which took 94.5 s of wall time. The run that
``make views`` made at 03:30 UTC with two runs at once printed the same
tables and took 151.2 s on eight cores shared with other work. signoff's
rebuilt check holds the datasheets that ``make`` writes from each new run
equal to the committed ones, so CI repeats the figures of the shifters'
tables on every run.

Netlists
--------

==============  ==========================================================  ===========
cell            netlist                                                     parasitics
==============  ==========================================================  ===========
LSLC_X1         build/extracted/LSLC_X1.spice, extracted from the layout    wiring C
LSCONV_X1       build/extracted/LSCONV_X1.spice, extracted from the layout  wiring C
sg13g2_LevelUp  the kit's I/O library netlist, sg13g2_io.spi                none
==============  ==========================================================  ===========

The netlist of sg13g2_LevelUp is a schematic netlist with no parasitics,
while the project's shifters carry 16 to 33 fF of extracted wiring capacitance
(Layouts of the level shifters). Its delays, transitions and energies are
therefore optimistic against the project's, and no layout of it was
extracted here.

Shifter bench
-------------

=========================  ========================================================================
condition                  value
=========================  ========================================================================
corners                    the three locked corners of the specification, read with locked_corner
models                     cornerMOSlv.lib and cornerMOShv.lib, section mos_tt or mos_ss
supplies                   VDDH is the corner's vdd and VDDL its vddl; sg13g2_LevelUp's vdd is
                           VDDL and iovdd is VDDH
input                      A ramps between 0 V and VDDL in 0.1/0.6 ns, 0.1 ns from 20% to 80%,
                           rising at 1 ns and falling at 21 ns
load                       10 fF on every output, X and X_N of LSLC_X1 alike
tPLH, tPHL                 50% of VDDL on A to 50% of VDDH on X
rise, fall                 20% to 80% of VDDH on X
energy                     energy from VDDH and from VDDL over one cycle, 0.5 ns to 40.5 ns, with
                           the loads' C V2 and the leakage left in
time step                  at most 5 ps, and 2.5 ps in the run at half the step
standby                    DC operating point with VDDL and A at 0 V, one copy a held state, every
                           inner node set by .nodeset, 1000 Newton iterations before gmin stepping
lowest VDDL                bisection of VDDL from 0.5 V to 1.32 V in 12 steps, switched when X is
                           past 90% of VDDH 39 ns after A rises and under 10% 39 ns after it falls,
                           at the corner's VDDH and temperature, time step at most 100 ps
=========================  ========================================================================

The energy window starts and ends with A low and every output settled, so
the cycle holds one rising and one falling edge of A. Energy drawn through A
itself is in neither figure. The lowest-VDDL search is the method of the
lowest-VDDL bench of LSCONV_X1 (Specification benches), run at the corner's
VDDH rather than at 3.6 V.

A run fails the study, and no figures file is written, when ngspice exits
with an error or prints an error line, when a waveform or a printed figure is
missing or is no number, when a threshold is not crossed before the next edge
of A, when an output is more than 2% of VDDH from its rail at the start of
the cycle, at either edge of A or at the end of the window, when VDDH gives
no more than the loads' C V2 in a cycle, when a project cell leaves its held
state at the operating point, and when a shifter already switches at the
bottom of the search range.

Half the time step
------------------

Every transient of the delay and energy bench and of the lowest-VDDL search
ran at its stated step and again at half of it. A figure is flagged when it
moves by more than 1%, or a time by more than 1 ps. In the run of 2026-12-21
no figure was flagged. The largest move in the printed tables is 0.2 ps, on
tPLH of sg13g2_LevelUp at slow_1p08V_3p60V_125C, and 0.1 fJ on an energy. The
lowest VDDL did not move at any corner. The tables give the figures at the
stated step.

Shifters
--------

Figures of the run of 2026-12-21. Area is in um2, times in ps, energies in fJ
a cycle of A, standby currents in nA and the lowest VDDL in V. I(X = 1) and
I(X = 0) are the VDDH currents of the two held states.

Corner typ_1p20V_3p30V_25C:

==============  =====  ======  =====  =====  =====  ======  ======  ========  ========  =====
cell            area   tPLH    tPHL   rise   fall   E VDDH  E VDDL  I(X = 1)  I(X = 0)  VDDL
==============  =====  ======  =====  =====  =====  ======  ======  ========  ========  =====
LSLC_X1         162.1  777.5   486.0  96.8   82.9   1722.6  17.1    0.0012    0.0012    0.696
LSCONV_X1       101.6  1113.0  367.0  91.4   71.9   1243.2  17.1    0.000722  0.000805  0.853
sg13g2_LevelUp  95.2   573.3   646.4  110.7  126.5  775.9   19.4    11600     0.00113   0.902
==============  =====  ======  =====  =====  =====  ======  ======  ========  ========  =====

Corner slow_1p08V_3p00V_125C:

==============  =====  ======  ======  =====  =====  ======  ======  ========  ========  =====
cell            area   tPLH    tPHL    rise   fall   E VDDH  E VDDL  I(X = 1)  I(X = 0)  VDDL
==============  =====  ======  ======  =====  =====  ======  ======  ========  ========  =====
LSLC_X1         162.1  1431.2  885.7   152.0  128.9  1406.6  13.5    0.14      0.14      0.682
LSCONV_X1       101.6  2291.5  660.2   144.9  112.0  1075.5  13.5    0.0688    0.0908    0.843
sg13g2_LevelUp  95.2   1355.1  1269.1  204.3  194.9  716.4   15.0    32200     0.09      0.896
==============  =====  ======  ======  =====  =====  ======  ======  ========  ========  =====

Corner slow_1p08V_3p60V_125C:

==============  =====  ======  ======  =====  =====  ======  ======  ========  ========  =====
cell            area   tPLH    tPHL    rise   fall   E VDDH  E VDDL  I(X = 1)  I(X = 0)  VDDL
==============  =====  ======  ======  =====  =====  ======  ======  ========  ========  =====
LSLC_X1         162.1  1433.4  945.0   134.1  120.3  2164.2  14.1    0.163     0.163     0.694
LSCONV_X1       101.6  2461.5  745.3   131.1  108.2  1825.2  14.1    0.0835    0.106     0.874
sg13g2_LevelUp  95.2   1673.5  1660.7  197.9  182.1  1353.1  15.4    76400     0.103     0.918
==============  =====  ======  ======  =====  =====  ======  ======  ========  ========  =====

The energy of LSLC_X1 includes the charging of its second load on X_N, which
LSCONV_X1 and sg13g2_LevelUp do not have. At 10 fF that share is
10 fF x VDDH2 a cycle, 108.9 fJ at the typical corner.

Standby of sg13g2_LevelUp
-------------------------

sg13g2_LevelUp has no keeper. With VDDL and A at 0 V both of its pull-down
NMOS are off, and the low side of its PMOS latch floats to the level at which
the leakage of the off PMOS and NMOS balance. In the run of 2026-12-21 that
node stood at 0.728 V at the typical corner, 0.974 V at
slow_1p08V_3p00V_125C and 1.198 V at slow_1p08V_3p60V_125C, started from
0 V by the node sets. In the state with X high this node is the gate of the
output inverter, whose NMOS then conducts. X stands at 3.281 V, 2.908 V and
3.402 V, 0.6%, 3.1% and 5.5% below VDDH, and VDDH draws 11.6, 32.2 and
76.4 uA. In
the state with X low the floating node drives only a PMOS of the latch, and
the current is leakage. The tables report these operating points as they
stand. The project's shifters hold every set node within 10% of VDDH in both
states at all three corners.

Hand check of the energy
------------------------

No other check simulates the shifters' cycle energy again, so the study
checks it against C V2 by hand on every run. At the typical corner each
shifter runs once more with 20 fF on X in place of 10 fF. The extra 10 fF
must draw 10 fF x (3.3 V)2 = 108.9 fJ from VDDH a cycle, all of it on the
half of the cycle in which A rises and X rises. A doubled integral would give
218 fJ, and a window or an edge taken the wrong way round would put the
energy on the other half. The study fails when the cycle's extra energy of a
project cell lies more than 10% from the hand figure.

Run of 2026-12-21, energies from VDDH in fJ, the window split at 20.5 ns:

==============  ==========  ==========  =====  =======  =====
cell            half, rise  half, fall  cycle  by hand  ratio
==============  ==========  ==========  =====  =======  =====
LSLC_X1         109.9       0.2         110.0  108.9    1.010
LSCONV_X1       109.0       0.3         109.3  108.9    1.004
sg13g2_LevelUp  92.0        -18.7       73.3   108.9    0.673
==============  ==========  ==========  =====  =======  =====

sg13g2_LevelUp is shown without a bound, because its extra energy falls
short of C V2 by 17 fJ on the rising half and 19 fJ on the falling half. The
likely cause is the crossing current of its output inverter, whose gate is
pulled up by a latch PMOS of 0.3 um and which conducts across each edge for
longer than the project's output stages. A larger load slows X and leaves
less voltage across the conducting device. The study did not measure that
current apart. The C V2 of the loads is a small part of each cycle's energy,
217.8 of 1722.6 fJ for LSLC_X1, 108.9 of 1243.2 fJ for LSCONV_X1 and 108.9 of
775.9 fJ for sg13g2_LevelUp at the typical corner. The rest is drawn by the
latch and the inner stages.

Logic cells
-----------

The figures are read from the typical Liberty of each library with
scripts/libparse.tcl, at input transition 0.1 ns and load 0.01 pF.

==============  =============================  =====================================
cell            Liberty                        devices and supply
==============  =============================  =====================================
INVHV_X1        tulsync_typ_1p20V_3p30V_25C    sg13_hv_nmos and sg13_hv_pmos, 3.3 V
BUFHV_X2        tulsync_typ_1p20V_3p30V_25C    sg13_hv_nmos and sg13_hv_pmos, 3.3 V
sg13g2_inv_1    sg13g2_stdcell_typ_1p20V_25C   sg13_lv_nmos and sg13_lv_pmos, 1.2 V
sg13g2_buf_2    sg13g2_stdcell_typ_1p20V_25C   sg13_lv_nmos and sg13_lv_pmos, 1.2 V
==============  =============================  =====================================

The point lies on the project's grid, so its entries are read as they stand.
The kit's tables have no 0.1 ns or 0.01 pF, so their values are bilinear in
the four neighbours, between 0.0966 and 0.174 ns and between 0.001 and
0.0234 pF for sg13g2_inv_1 and 0.001 and 0.0468 pF for sg13g2_buf_2. Both
libraries measure delays at 50% and transitions from 20% to 80%.

Run of 2026-12-21. Area is in um2, input capacitance in fF, times in ps,
internal energy in fJ as rise_power plus fall_power, and leakage in pW as
cell_leakage_power, the mean of the states.

==============  ======  =====  =====  =====  =====  ====  ====  ======  =======
cell            supply  area   Cin    rise   fall   tR    tF    energy  leakage
==============  ======  =====  =====  =====  =====  ====  ====  ======  =======
INVHV_X1        3.3 V   7.26   4.68   101.2  81.6   87.9  69.0  31.75   0.452
sg13g2_inv_1    1.2 V   5.44   2.87   75.9   72.0   62.5  51.4  3.16    63.0
BUFHV_X2        3.3 V   16.93  4.96   133.7  148.3  51.2  45.2  180.25  1.35
sg13g2_buf_2    1.2 V   9.07   2.62   108.6  110.7  35.7  31.3  18.97   182
==============  ======  =====  =====  =====  =====  ====  ====  ======  =======

Where the comparison is not like for like
-----------------------------------------

- Supply and devices. The project's cells run at 3.3 V on thick-oxide
  devices of 0.45 um gate length, the kit's logic cells at 1.2 V on devices
  of 0.13 um. Energy scales with the square of the supply, a factor of 7.6
  between 3.3 V and 1.2 V, before any difference in capacitance. The kit's
  leakage is that of thin-oxide devices at 1.2 V.
- Netlists. The project's shifters are extracted and sg13g2_LevelUp is a
  schematic. The project's Liberty comes from extracted netlists
  (Characterisation). This study did not look into what the kit's Liberty
  was characterised from.
- Area. The kit's LEF has no macro sg13g2_LevelUp, and its layout has no
  boundary shape. Its area is the bounding box of all its shapes in the
  kit's GDS, 4.75 by 20.04 um, read by KLayout. It is a sub-cell of the I/O
  pad cells and not drawn for the project's rows, while the project's areas
  are LEF SIZE on the row template.
- Outputs. LSLC_X1 drives X and X_N and carries a load on each, the other
  shifters drive X only. Only A to X is timed.
- Interpolation. The kit's logic figures are interpolated in their tables,
  the project's are table entries.
- Scope. Only the three locked corners were run, without mismatch, with one
  input edge and one load. The standby figures are operating points and not
  transients.
