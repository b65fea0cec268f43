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

Each step's transient states a maximum step of 0.25 ns. Without one ngspice
kept its steps at 0.1 ns or less over the whole 81 ns, where the circuit moves
for a few nanoseconds after each edge. A maximum step of 0.5 ns stopped on a time step
too small in one mismatch sample at -40 C, where lat_n of LSLC_X1 hung near its
switching point at 0.740 V, while 0.4 ns, 0.25 ns and 0.1 ns ran through with
the same steps switching. On that sample 0.25 ns took 3.9 s against 5.3 s.
``make halfstep`` runs the bench again at 0.125 ns.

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
from VDDL to 0 V. The bench spends its fine time steps only in a window of
40 mV on either side of each copy's trip.

1. A DC sweep moves A of one copy from the rail that it leaves to the other
   rail in steps of 1/600 of VDDL, with the other copy's input at its starting
   rail, and a second sweep does the same for the other copy. The trip is the
   level of A at which X of that copy crosses half of VDDH. Each sweep follows
   the branch that the copy holds, since ngspice starts each point from the
   solution of the point before it.
2. Every inner node of each copy is given the sweep's solution at its last
   point at least 40 mV before the trip, as a node set, with .ic on lat and
   lat_n. The transient starts there with A 40 mV before the trip, so that the
   copy starts on the branch that it holds even where the input stage has
   hysteresis.
3. Run slope moves A through the window at the slope of a 1 us ramp from rail
   to rail, which takes 67 ns at a VDDL of 1.2 V. Run held holds A at 17
   levels 5 mV apart across the window for 0.2 us each. Each level is reached
   in 0.5 ns. For LSLC_X1 the held levels can step over the band of A in
   which the cell oscillates, so that slower ramps of A fail at
   typ_1p20V_3p30V_25C and at slow_1p08V_3p60V_125C, both at 125 C, where
   the held levels read no extra crossing.
4. After the window A goes to its rail in 50 ns, and the transient ends 100 ns
   later.

Each sweep moves one copy, for the reason given under Wake-up.

Nine more transients start both copies from node sets of lat and lat_n, each
at 0, VDDH/2 or VDDH, given with .ic. Copy r holds A high and copy f holds it
low, and each transient runs 2 us.

=================  ===============================================================
figure             meaning
=================  ===============================================================
extra_crossings    the largest distance, over every run, copy and counted node,
                   of the count of 50% crossings from the one crossing that the
                   edge calls for, so that a missing edge counts too
state_error_pct    the largest node error of X, X_N, lat_b and lat_nb at the end
                   of each window run and each node-set transient, against the
                   state that A calls for
=================  ===============================================================

The counted nodes are X, X_N where the cell has it, and the first stages lat_b
and lat_nb. The deck counts the crossings itself. For every counted node it
marks each time point at which the node stands above half of VDDH, and counts
the changes of that mark over the whole transient.

The judge fails a run in any of these cases, so that no figure stands for a
run that did not judge the cell.

* The log holds an ngspice error line, such as a time step too small or an
  operating point that did not converge.
* A window reaches past either end of its sweep, 0 V or VDDL, or the sweep
  found no trip.
* A copy starts on the wrong branch, with any counted node on the other side
  of half of VDDH from the state that it holds.

Wake-up
-------

Four copies of the cell run in each transient.

=====  ============  =====================  ===================  ==========
copy   state held    A once VDDL is back    state A calls for    supply
=====  ============  =====================  ===================  ==========
hh     high          tied to VDDL           high                 vddl_h
lh     low           tied to VDDL           high                 vddl_h
hl     high          at VSS                 low                  vddl_l
ll     low           at VSS                 low                  vddl_l
=====  ============  =====================  ===================  ==========

Each supply has a trip, the level of VDDL at which the copy that changes state
on it (lh or hl) crosses half of VDDH. A DC sweep of each supply from 0 V, with
the other supply at 0 V, finds it. Node sets of the held states start each
sweep, since with VDDL at 0 V both states of a copy are stable.

Run fast starts from the sweeps' first point and ramps both supplies from 0 V
to VDDL in 10 ns. Runs slope and held start each supply 40 mV before its trip,
from the sweep's solution there, and move it through the window at the slope
of a 10 us ramp (0.67 us at 1.2 V) or at 17 held levels 5 mV apart for 0.2 us
each. The supply then goes to VDDL in 50 ns, and the transient ends 100 ns
later. Crossings count as in the slow-edge bench, a missing edge included, and
the same runs fail.

=================  ===============================================================
figure             meaning
=================  ===============================================================
extra_crossings    the largest distance of a count of 50% crossings from the one
                   (lh, hl) or none (hh, ll) that A calls for
glitch_pct         the largest distance of X or X_N from its held level in
                   copies hh and ll during each run, in percent of VDDH
state_error_pct    the largest node error of X, X_N, lat_b and lat_nb at the end
                   of each run, against the state that A calls for
=================  ===============================================================

Each supply is swept alone because the fallbacks of ngspice at the fold of one
copy's branch solve the whole circuit again from the start, and may put
another copy on its other branch. The glitch is taken from the transients
alone for the same reason. A first version swept both supplies together and
took the glitch from the sweeps too, and LSCONV_X1 read 100% at
fs_1p32V_3p00V_125C and -40 C. The fold of copy lh had put copy ll on its other
branch for three points of the sweep, while every transient of ll stayed
within 5.8 uV of 0 V.

A cell without a stable state beyond the end of its held branch stops a DC
sweep there. LSLC_X1 has none in the band of A where its feedback loop
oscillates (design review, R22), so at fast_1p32V_3p60V_m40C and -40 C the
sweep of copy f of the slow-edge bench stops with its operating point
unsolved, and the run fails.

Time step
---------

The time step is at most 0.5 ns wherever A or VDDL is in its window, because
at coarser steps the first LSLC_X1 crossed once where finer steps showed eleven
crossings (design review, R14). Outside the windows no time is simulated at a
fine step. A step cannot be changed within one ngspice transient, so each deck
states its steps on its tran lines.

=======================  =========================  ===================================
transient                tran step and max step     length, and time points of LSCONV_X1
                                                    at typ_1p20V_3p30V_25C and -40 C
=======================  =========================  ===================================
slow edges, slope        0.5 ns                     217 ns, 460 points
slow edges, held         0.5 ns                     3.55 us, 7,217 points
node sets                10 ns, at most 50 ns       2 us each
wake-up, fast            0.5 ns                     111 ns, 242 points
wake-up, slope           0.5 ns                     818 ns, 1,681 points
wake-up, held            0.5 ns                     3.55 us, 7,218 points
lowest VDDL, each step   0.1 ns, at most 0.25 ns    81 ns
=======================  =========================  ===================================

ngspice lands on every corner of a piecewise-linear source, so a held level
that is reached in 0.5 ns is never crossed in one time step.

Half-step check
---------------

A transient figure counts only if it holds at half its step.
``tclsh benches/halfstep.tcl BENCH CELL CORNER TEMPERATURE`` runs the bench's
deck on build/extracted/CELL.spice, the netlist that signoff simulates, at
one locked corner and temperature, once as it stands and once with the step
and the max step of every tran line halved, and judges both logs with the
bench's judgement. It fails unless the crossing counts are equal and every
other figure stands on the same side of its row's limits in both runs. A tran
line without a max step, a deck without a tran line, an ngspice error line, a
figure that no row bounds and a figure missing from either run fail the check.
Halving the tran lines leaves the 0.5 ns edges of the held levels as they are,
and the DC sweeps too.

``make halfstep``, which ``make test`` runs, checks the slow-edge, wake-up,
standby, power-up and lowest-VDDL benches of both shifters at
slow_1p08V_3p60V_125C and 125 C.

In the run of this change the check gave the results below. The two misses of
LSLC_X1 are rows of signoff/pending (library:halfstep:slow_edge_lslc_x1 and
library:halfstep:wake_lslc_x1), which benches/halfstep.tcl reads. A listed
failure is printed and does not fail ``make test``, and a listed check that
passes fails it until its row is removed.

=====================  ======  ===============================================
bench                  result  figures at the stated step and at half
=====================  ======  ===============================================
slow_edge_lslc_x1      FAIL    extra_crossings 0 and 2
slow_edge_lsconv_x1    passes  extra_crossings 0 and 0
wake_lslc_x1           FAIL    extra_crossings 0 and 2
wake_lsconv_x1         passes  extra_crossings 0 and 0, glitch 6.2e-5 and
                               7.3e-5 %
standby_lslc_x1        passes  hold_error_pct 2.4e-6 % at both, 0.163 nA
standby_lsconv_x1      passes  hold_error_pct 2.4e-6 % at both, 0.106 nA
powerup_lslc_x1        passes  state_error_pct 2.4e-6 % at both
powerup_lsconv_x1      passes  state_error_pct 2.4e-6 % at both
vddl_min_lslc_x1       passes  vddl_min_v 0.6978 V at both
vddl_min_lsconv_x1     passes  vddl_min_v 0.8740 V at both
=====================  ======  ===============================================

LSLC_X1 sits at the edge of its loops at this corner, where its rows read no
extra crossing at the stated step. A first version of the wake-up deck, with
both supplies in one sweep, gave 2 extra crossings there in signoff's run.

At sf_1p32V_3p60V_125C and 125 C, where LSLC_X1 oscillates,
``tclsh benches/halfstep.tcl slow_edge_lslc_x1 LSLC_X1 sf_1p32V_3p60V_125C
125`` fails the check: 320 extra crossings at 0.5 ns and 304 at 0.25 ns. X of
copy r crossed 163 times in the held levels at 0.5 ns and 279 times at
0.25 ns, and on the 1 us slope once at 0.5 ns and three times at 0.25 ns. The
row fails at both steps. LSCONV_X1 holds there with no extra crossing at either
step.

Results at six corners
----------------------

``signoff run signoff/tulsync.toml`` of this change ran every row of both
shifters on the extracted netlists at the six locked corners, at -40 C and
125 C where the row's at key asks for them, with 30 mismatch samples at the
typical corner where it asks for samples. The table gives the worst of each
row.

=========================  ================================  ==============  =========
row                        LSLC_X1                           LSCONV_X1       limit
=========================  ================================  ==============  =========
standby hold error         1.2e-5 %                          1.2e-5 %        10 %
standby VDDH current       0.589 nA                          0.428 nA        10 nA
power-up state error       8.2e-6 %                          8.1e-6 %        10 %
lowest VDDL                0.746 V                           0.892 V         0.97 V
slow-edge crossings        fails at 4 of 12 conditions       0               0
slow-edge state error      1.6e-5 % at the 10 that ran       1.6e-5 %        10 %
wake-up crossings          fails at 3 of 12 conditions       0               0
wake-up glitch             6.7e-4 %                          1.9e-4 %        10 %
wake-up state error        3.3e-4 %                          5.1e-3 %        10 %
=========================  ================================  ==============  =========

LSCONV_X1 meets every row. LSLC_X1 fails where the design review's probes
found its loops (R22, R24), all at 125 C but one.

==========================  ==============================  =========================
condition                   slow edges                      wake-up
==========================  ==============================  =========================
fast_1p32V_3p60V_m40C, -40  the sweep of copy f stops at    0
                            the end of its held branch
fast_1p32V_3p60V_m40C, 125  736 extra crossings             110 extra crossings
sf_1p32V_3p60V_125C, 125    320 extra crossings             28 extra crossings
fs_1p32V_3p00V_125C, 125    ngspice stops on a time step    0
                            too small in the held levels
typ_1p20V_3p30V_25C, 125    0 in the held levels, fails     2 extra crossings
                            on slower ramps
slow_1p08V_3p60V_125C, 125  0 in the held levels, fails     0 in the held levels, a
                            on slower ramps                 double edge of X on a
                                                            slower ramp
==========================  ==============================  =========================

Every extra crossing of the wake-up bench is of copy lh, held low with A tied
to VDDL, in the 10 us slope and in the held levels. The fast 10 ns ramp made
exactly one edge in every copy at every condition. Most of the slow-edge
crossings are in the held levels too. At sf_1p32V_3p60V_125C and 125 C copy r
of LSLC_X1 made one crossing of X on the 1 us slope and 163 in the held
levels, a band that the old staircases of 50 mV stepped over.

The fault cross_gated_feedback cannot be caught by signoff while
lslc_x1_slow_edge fails without it, and signoff/pending lists it. On a copy of
the project with its patch applied, ``signoff sim signoff/tulsync.toml
slow_edge_lslc_x1 --corner typ_1p20V_3p30V_25C`` gave 92 and 236 extra
crossings at -40 C and 125 C, and at slow_1p08V_3p60V_125C 52 and 108, where
the clean cell gives none.

Cost
----

Each figure below is the user and system CPU time of one ngspice run of a
bench, measured with /usr/bin/time on this machine with four runs at once and
nothing else running. The standby, power-up, lowest-VDDL and paper-comparison
runs are the decks of signoff's own run folders (sample 1 where the row takes
samples). The slow-edge and wake-up runs are the same decks written by
benches/halfstep.tcl's header, at typ_1p20V_3p30V_25C and -40 C, and for
LSLC_X1 also at sf_1p32V_3p60V_125C and 125 C, where it oscillates. A row runs
once at each corner, at each temperature of its at key, and once for each
sample.

=====================  ===========  ==================  ==================  ===========
bench                  runs in one  one run, LSLC_X1    one run, LSCONV_X1  both cells
                       signoff run                                          
=====================  ===========  ==================  ==================  ===========
standby                6            1.8 s               1.1 s               17 s
powerup                60           2.6 s               1.4 s               242 s
vddl_min               60           7.9 to 9.5 s        4.4 to 4.6 s        793 s
slow_edge              12           19.0 s, 39.4 s      10.0 s              430 s
                                    oscillating
wake                   12           36.9 s, 36.0 s      25.1 s              744 s
                                    oscillating
paper_compare          6            13.1 s, both cells                      78 s
=====================  ===========  ==================  ==================  ===========

The column for both cells counts LSLC_X1's slow-edge runs at 19.0 s at eight
conditions and at 39.4 s at the four where it fails. The rows of the two
shifters thus cost about 2,300 CPU seconds in one signoff run. The fault
cross_gated_feedback runs lslc_x1_slow_edge again on an oscillating cell,
about 470 s more, and keeper_mk1_removed the standby row, about 11 s.

The lowest-VDDL bench with the old deck, which gave ngspice no maximum step,
took 15.1 and 17.2 s for LSLC_X1 and 8.4 and 8.3 s for LSCONV_X1 on the same
four decks run side by side, at -40 C and 125 C. The maximum step of 0.25 ns
thus saves 45% of that row, and every one of the twelve steps of those four
runs tried the same VDDL and switched alike. ``make halfstep`` took 309 CPU
seconds for its ten checks.

The plan's budget for the whole library, 13 cells at four Liberty corners and
six row corners, against what was measured for the six cells of this change.

======================================  ==============  =====================================
step                                    plan's budget   measured, six cells
======================================  ==============  =====================================
views, characterisation, block flows    3,300 s         2,125 s (``make -j8``)
signoff run of the cells, faults        2,700 s         3,409 s
included
of it, the specification's rows         none set        about 2,300 s (table above)
own tests                               300 s           12 s (``tclsh tests/all.tcl``)
domain check, tap pitch, device study,  none set        1,105 s, 309 s of it in ``make
second simulation, half-step check                      halfstep``
======================================  ==============  =====================================

Each figure is the user and system CPU time of one run on this machine's eight
cores, from /usr/bin/time or the shell's time. The make run built every view
with characterisation at three corners and the block, and the signoff run was
``signoff run signoff/tulsync.toml`` whole. Together the four steps took about
6,650 CPU seconds, against the 7,200 of 60 minutes on two cores, which leaves
no room for the time that cores stand idle between parallel jobs.

The signoff run already exceeds the budget of the whole library with two of
its three shifters. LSLC_X4's nine rows would add about 1,400 s at the cost of
LSLC_X1's, and the faults slow_input_stage and ungated_feedback each run a row
of LSLC_X1 at twelve conditions, so the budget table must be rebuilt before
those parts are added, and signoff/pending lists the step
(library:ci:signoff_budget). Most of the cost is in the held levels, 7,200
time points at 0.5 ns for 17 levels of 0.2 us, which the locked rows fix, and
in the 60 mismatch runs of the lowest-VDDL rows.

Skewed process corners
----------------------

``tclsh study/process/run.tcl study/process/process.toml
build/study/process/results.txt`` runs the standby and power-up benches with
signoff sim at sf and fs, VDDH 3.6 V, VDDL 1.08 V, at -40 C and 125 C, which
the locked skewed corners, at a VDDL of 1.32 V, do not reach. The power-up rows take 30 mismatch samples at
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

tests/judge.test holds the slow-edge and wake-up judgements to the printed
lines of signoff's runs of the four benches at typ_1p20V_3p30V_25C and -40 C,
edited one value at a time. No crossing, two and three crossings where one is
called for must read 1, 1 and 2, unequal counts of the two copies and of two
runs must give the same worst in either order, a final level 0.331 V from
3.3 V must read 10.03% and one 0.329 V off 9.9697%, and a glitch of 0.3333 V
must read 10.1% and one of 0.3267 V 9.9%. A copy that starts on the wrong
branch, an ngspice line of an aborted run, a window 1 mV past either end of
its sweep, a missing trip and a missing, fractional or garbled value fail,
while windows 1 mV inside both ends pass.

tests/halfstep.test checks the halving of tran lines, the reading of benches
and limits, and the comparison of figures. Its last cases are the printed
lines of two runs of ``tclsh benches/halfstep.tcl`` at sf_1p32V_3p60V_125C
and 125 C, where LSLC_X1 oscillates in the held levels. X of its copy r
crosses 163 times at 0.5 ns and 279 times at 0.25 ns, so that it fails the
half-step check while its row fails at both steps. LSCONV_X1 passes it.
