Specification benches
=====================

The specification's rows for the two level shifters are judged by the
ngspice decks in benches/. signoff runs each deck at every corner that its row
names, with the models, temperature, parameters and mismatch sample it
supplies, and then runs benches/judge.tcl on what the deck printed. The judge
prints the figures that the rows bound.

===================  ============================================  =========================================
bench                figures                                       rows
===================  ============================================  =========================================
standby_lslc_x1      hold_error_pct, vddh_current_na               lslc_x1_standby_hold, _current
standby_lsconv_x1    hold_error_pct, vddh_current_na               lsconv_x1_standby_hold, _current
powerup_lslc_x1      state_error_pct                               lslc_x1_powerup
powerup_lsconv_x1    state_error_pct                               lsconv_x1_powerup
vddl_min_lslc_x1     vddl_min_v                                    lslc_x1_vddl_min
vddl_min_lsconv_x1   vddl_min_v                                    lsconv_x1_vddl_min
slow_edge_lslc_x1    extra_crossings, state_error_pct              lslc_x1_slow_edge, _slow_edge_state
slow_edge_lsconv_x1  extra_crossings, state_error_pct              lsconv_x1_slow_edge, _slow_edge_state
wake_lslc_x1         extra_crossings, glitch_pct, state_error_pct  lslc_x1_wake, _wake_glitch, _wake_state
wake_lsconv_x1       extra_crossings, glitch_pct, state_error_pct  lsconv_x1_wake, _wake_glitch, _wake_state
paper_compare        tplh_gain_pct, tphl_gain_pct                  lslc_tplh_gain, lslc_tphl_gain
===================  ============================================  =========================================

Judged nodes
------------

A shifter is in a valid state when X, X_N and the inner pair lat_b and lat_nb
all stand at the levels of one of the two states below. The inner pair is
judged in both cells, so that LSCONV_X1, which has no X_N, still shows a latch
that is in neither state, as the second review's case 2.2 asks. The error of a
node is its distance from its level, in percent of VDDH.

========  ===========  ==========
node      X high       X low
========  ===========  ==========
X         VDDH         0
X_N       0            VDDH
lat_b     0            VDDH
lat_nb    VDDH         0
========  ===========  ==========

Standby
-------

Four copies of the cell run in one deck. Copies t1 and t0 are set to X high
and X low with VDDL on for 100 ns. VDDL and A then fall to 0 V in 10 ns and the
transient goes on to 1 s. Copies o1 and o0 have VDDL and A at 0 V from the
start, and their DC operating point is found from node sets that hold every
inner node at the levels of their state. Newton gets 1000 iterations before
ngspice falls back to gmin stepping, because gmin stepping forgets the node
sets. With the default limit, o0 of LSLC_X1 at slow_1p08V_3p00V_125C settled
in the other state, although t0 held its state for 1 s.

hold_error_pct is the largest node error of the four copies, t1 and t0 at 1 s
and o1 and o0 at the operating point. vddh_current_na is the largest VDDH
current of the four.

scripts/standby.tcl runs the same deck at each locked corner for Liberty and
takes the VDDH power of o1 and o0 as the standby leakage of the states X high
and X low (Characterisation, section Level shifters).

The transient copies get node sets of their own states too. All copies share
one operating point, and on the extracted LSCONV_X1 at slow_1p08V_3p00V_125C
Newton did not converge while t1 and t0 had none, so ngspice went to gmin
stepping, lost the node sets of o1 and o0, and settled them with both latch
nodes high and 18 uA from VDDH. With node sets on every copy the operating
point converges to the held states.

The 1 s transient uses Gear integration. With steps of 10 ms the trapezoidal
rule left a standing VDDH current of a few nA in the transient copies that the
operating point of the same state does not draw, as a trial on a first sizing
of LSCONV_X1 at ss, 125 C showed (3.9 nA against 0.09 nA).

Power-up
--------

Copy f ramps VDDH from 0 V in 10 ns and copy s in 10 us, both with VDDL and A
at 0 V, and the transient runs to 100 us with Gear integration and steps of
at most 100 ns. With the trapezoidal rule, and with steps of 1 us, ngspice
stalled on a_n, which floats while VDDL is at 0 V, in one mismatch sample at
typ_1p20V_3p30V_25C and in one at sf, -40 C. The state that the latch settles in
is not specified, so each copy is judged against the nearer of the two valid
states, and state_error_pct is the worse of the two copies.

Lowest switching VDDL
---------------------

One ngspice run searches VDDL by bisection, so that one mismatch sample serves
every step. Step 0 tries the top of the range, 1.32 V, and step 1 the bottom,
0.5 V. Each later step tries the middle of the interval that the steps before
it leave, twelve steps in all, which ends within 0.8 mV. A step switches when X
is above 90% of VDDH 39 ns after A rises to VDDL and below 10% 39 ns after it
falls, and for LSLC_X1 when X_N does the opposite. The judge checks that step 0
switched and that every step stood at the middle of its interval, and gives
the lowest VDDL that switched. A shifter that already switches at the bottom of
the range reads 0.5 V.

Paper comparison
----------------

One input drives both cells, with edges of 100 ps from rail to rail, and every
output carries 20 fF. tPLH and tPHL run from 50% of VDDL on A to 50% of VDDH on
X. The gain of each is the share of the conventional shifter's delay that
LSLC_X1 saves. The rows are stretch rows and gate nothing.

Slow edges
----------

Two copies of the cell run in each transient, with 20 fF on every output and
VDDL on throughout. A of copy r rises from 0 V to VDDL and A of copy f falls
from VDDL to 0 V. The edges are ramps of 100 ns and of 1 us, and a staircase
stands in for the ramps of 10 us and 100 us. The staircase climbs from 0 V to
VDDL in 27 steps of 1/27 of VDDL, which is 40 mV at the slow corners and
44 mV at the typical one, and at most 50 mV up to a VDDL of 1.35 V. Each step
rises in 0.5 ns and is held 1 us, so the staircase covers the whole band in
which either shifter switches at every corner. Each transient runs on for
10 us after its last step or the end of its ramp.

Nine more transients start both copies from node sets of lat and lat_n, each
at 0, VDDH/2 or VDDH, given with .ic. Copy r holds A high and copy f holds it
low, and the transient runs 10 us. ngspice finds the operating point with the
set nodes held and then lets them go. The deck uses .ic without uic, because
on an extracted netlist a net has several pieces, which .ic reaches only
without uic.

=================  ===============================================================
figure             meaning
=================  ===============================================================
extra_crossings    the largest count of 50% crossings of X or X_N in one edge,
                   less the one crossing that the edge calls for
state_error_pct    the largest node error of X, X_N, lat_b and lat_nb at the end
                   of each edge transient and each node-set transient, against
                   the state that A calls for
=================  ===============================================================

The deck counts the crossings itself. For every output it marks each time
point at which the output stands above half of VDDH, and counts the changes
of that mark from one time point to the next over the whole transient. A
measure of the last crossing gives its time and not how many came before it,
so it cannot serve. LSCONV_X1 has no X_N and is judged on X alone.

Wake-up
-------

Four copies of the cell share one VDDL. Each is set with VDDL on for 100 ns,
as the standby bench sets it. VDDL and A then fall to 0 V in 10 ns, and after
1 us at 0 V VDDL comes back. It returns in a ramp of 10 ns, in a ramp of
10 us, or in the staircase of the slow-edge bench in place of a ramp of 1 ms.
The transient runs on for 10 us after VDDL has reached its level.

=====  ============  =====================  ===================
copy   state held    A once VDDL is back    state A calls for
=====  ============  =====================  ===================
hh     high          tied to VDDL           high
hl     high          at VSS                 low
lh     low           tied to VDDL           high
ll     low           at VSS                 low
=====  ============  =====================  ===================

=================  ===============================================================
figure             meaning
=================  ===============================================================
extra_crossings    the largest count of 50% crossings of one output from the start
                   of the ramp, less one where the held state differs from the
                   state that A calls for
glitch_pct         the largest distance of X or X_N from its held level while it
                   must stay there, in copies hh and ll, in percent of VDDH
state_error_pct    the largest node error of X, X_N, lat_b and lat_nb at the end
                   of each transient, against the state that A calls for
=================  ===============================================================

The deck prints the highest and the lowest level of every output from the
start of the ramp, and the judge takes the glitch from those of the outputs
that must not move.

Time step
---------

The time step is at most 0.5 ns while A or VDDL moves, because at coarser
steps the first LSLC_X1 crossed once where finer steps showed eleven crossings
(design review, R14). A step cannot be changed within one ngspice transient,
so each deck states its steps on its tran lines and keeps the steps fine only
where it must.

=======================  =========================  =======================================
transient                tran step and max step     what bounds the step while A or VDDL
                                                    moves
=======================  =========================  =======================================
ramps of 10 ns to 10 us  0.5 ns                     the max step
staircase, slow edges    2 ns                       the corners of each 0.5 ns step
staircase, wake-up       10 ns                      the corners of each 0.5 ns step and of
                                                    the 0.5 ns pieces of the 10 ns fall
node sets                10 ns                      nothing moves
=======================  =========================  =======================================

ngspice lands on every corner of a piecewise-linear source, so a step that
rises in 0.5 ns is never crossed in one time step. Between the steps the
circuit is judged at the coarser step. In the staircase of the slow-edge
bench ngspice stopped on a time step too small with 10 ns and 5 ns between
the steps, for the first LSLC_X1 at slow_1p08V_3p00V_125C and -40 C. At 2 ns
it ran through on the schematic netlist, but the sizing study's netlist of the
same cell still stopped there at 19.1 us (Sizing of the level shifters, run
robust), which signoff and the study count as a failed run. The redesigned
cell runs through at every locked corner.

Half-step check
---------------

A transient figure counts only if it holds at half its step.
``tclsh benches/halfstep.tcl BENCH CELL CORNER TEMPERATURE`` runs the bench's
deck on build/extracted/CELL.spice, the netlist that signoff simulates, at
one locked corner and temperature, once as
it stands and once with the step and the max step of every tran line halved,
and judges both logs with the bench's judgement. It fails unless the crossing
counts are equal and every other figure stands on the same side of its row's
limits in both runs. A tran line without a max step, a deck without a tran
line, an ngspice error line, a figure that no row bounds and a figure missing
from either run fail the check. Halving the tran lines leaves the 0.5 ns
steps of the staircases as they are, whose corners bound the step there.

At slow_1p08V_3p60V_125C and 125 C the check gave the results below on the
extracted netlists, each from ``tclsh benches/halfstep.tcl BENCH CELL
slow_1p08V_3p60V_125C 125``. ``make halfstep``, which ``make test`` runs,
repeats all eight, and took 6 min 17 s with four benches at once.

=====================  ======  ==========================================
bench                  result  figures at the stated step and at half
=====================  ======  ==========================================
slow_edge_lslc_x1      passes  extra_crossings 0 and 0
slow_edge_lsconv_x1    passes  extra_crossings 0 and 0
wake_lslc_x1           passes  extra_crossings 0 and 0
wake_lsconv_x1         passes  extra_crossings 0 and 0
standby_lslc_x1        passes  hold_error_pct 2.4e-6 % at both
standby_lsconv_x1      passes  hold_error_pct 2.4e-6 % at both
powerup_lslc_x1        passes  state_error_pct 2.4e-6 % at both
powerup_lsconv_x1      passes  state_error_pct 2.4e-6 % at both
=====================  ======  ==========================================

The rows of LSLC_X1 are those of the cell with the feedback stage. On the
schematic netlists, before the layouts, the first LSLC_X1 failed the check on
slow_edge_lslc_x1, with 10 extra crossings at the stated step and 34 at half,
because its rising staircase crossed once at 2 ns between the steps and 35
times at 1 ns. Its row failed at both steps.

Slow edges and wake-up after extraction
---------------------------------------

``signoff run signoff/tulsync.toml`` ran each of the four benches on the
extracted netlists at the three locked corners, each at -40 C and at 125 C,
as the at key of their rows asks. The table gives the worst of the six runs
of each row. LSLC_X1 is the cell with the feedback stage.

===========================  ==========================  ==========================  =========
row                          LSLC_X1                     LSCONV_X1                   limit
===========================  ==========================  ==========================  =========
slow-edge crossings          0                           0                           0
slow-edge state error        6.3e-6 %                    6.3e-6 %                    10 %
wake-up crossings            0                           0                           0
wake-up glitch               3.3e-4 %                    9.0e-5 %                    10 %
wake-up state error          7.8e-6 %                    7.9e-6 %                    10 %
===========================  ==========================  ==========================  =========

The first LSLC_X1 failed both crossing rows at every locked corner and
temperature in ``signoff sim signoff/tulsync.toml slow_edge_lslc_x1
slow_edge_lsconv_x1 wake_lslc_x1 wake_lsconv_x1 --schematic -j 2``, with 2 to
10 extra crossings on the slow edges and 2 to 94 on the wake-up ramps. Its X
crossed 50% 11 times on the 1 us rise of A at typ_1p20V_3p30V_25C and at
slow_1p08V_3p60V_125C, both at 125 C, and 93 times on the 10 us wake-up ramp
from the low state with A tied to VDDL at slow_1p08V_3p60V_125C, 125 C. None
of these runs settled in the third state that the design review reports at
ss, VDDH 3.6 V, 125 C. Every run ended in the state that A calls for, the
nine node sets included, and so did a transient of 10 us started from lat at
1.66 V and lat_n at 2.83 V with A high at that corner. The fault
cross_gated_feedback, which restores the first cell's gating, fails the
lslc_x1_slow_edge row with 10 crossings at slow_1p08V_3p60V_125C, 125 C.

That signoff sim run on the first cell took 717 s on two cores (``taskset -c
0,1``), while other jobs ran on the machine's other cores. The sum of the
runs of each bench is below.

=====================  ====================
bench                  six runs, one core
=====================  ====================
slow_edge_lslc_x1      343 s
slow_edge_lsconv_x1    167 s
wake_lslc_x1           558 s
wake_lsconv_x1         352 s
=====================  ====================

The oscillations of the first LSLC_X1 kept ngspice at small steps. The time
of the benches on the redesigned cell is the spec check's in the step times
that CI prints.

Skewed process corners
----------------------

``tclsh study/process/run.tcl study/process/process.toml
build/study/process/results.txt`` runs the standby and power-up benches with
signoff sim at sf and fs, VDDH 3.6 V, VDDL 1.08 V, at -40 C and 125 C, which
the locked corners do not reach. The power-up rows take 30 mismatch samples at
each. In that run, on the LSLC_X1 with the feedback stage, every row was met,
and it took 2 min 46 s on eight cores shared with other jobs.

===========================  ====================  ====================
row                          LSLC_X1, worst        LSCONV_X1, worst
===========================  ====================  ====================
standby hold error           1.2e-5 % (fs, 125 C)  1.2e-5 % (fs, 125 C)
standby VDDH current         0.74 nA (fs, 125 C)   0.55 nA (fs, 125 C)
power-up state error         2.2e-5 % (fs)         2.6e-5 % (fs)
===========================  ====================  ====================

Tests
-----

tests/judge.test runs the judge on printed values in tests/cases/judge. The
expected figures of its first cases follow from the printed levels alone. In
standby.txt the node t1_x stands 0.1 V below 3.3 V, which is 3.0303% of VDDH,
and every other node is within 0.2 uV of its level, so the judge must give
3.0303%. In powerup.txt copy s settles low with lat_nb 0.1 V above 0 V, again
3.0303%.

The judge was also held once to a hand calculation on a real run. In the
skewed-corner run, sample 27 of powerup_lsconv_x1 at fs, 125 C printed
s_lat_nb = 3.5999990812 V, the node farthest from its level of the six that
the two copies judge, 0.919 uV below 3.6 V. 0.919 uV over 3.6 V is
2.552e-5 %, and the judge printed state_error_pct = 2.55222e-05. In the
standby run at slow_1p08V_3p00V_125C the farthest node was o1_lat_b at
90.228 nV, which over 3.0 V is 3.0076e-6 %, the 3.00758e-06 % that the
lslc_x1_standby_hold row reported.

tests/judge.test also holds the slow-edge and wake-up judgements to cases
written for them. One extra crossing must read 1, a glitch of 0.3333 V at
3.3 V must read 10.1% and one of 0.3267 V 9.9%, each worst figure must come
out the same in either order of the runs, and a missing, fractional or
garbled value and a missing log must fail. tests/halfstep.test checks the
halving of tran lines, the reading of benches and limits, and the comparison
of figures. Its last cases are the printed lines of two runs of
``tclsh benches/halfstep.tcl`` at slow_1p08V_3p60V_125C and 125 C. X of the
first LSLC_X1 crosses 11 times on the 1 us rise at 0.5 ns and at 0.25 ns,
while its rising staircase crosses once at 2 ns between the steps and 35
times at 1 ns, so that it fails the half-step check. LSCONV_X1 passes it.
