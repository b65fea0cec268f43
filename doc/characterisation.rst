Characterisation
================

The Liberty files of tulsync come from ngspice runs on the netlists that
``signoff extract`` writes, build/extracted/CELL.spice, which are the netlists
that signoff's arcs check simulates again. Three steps make them, each a Tcl
script that make runs.

========================  =====================================  ==========================================
step                      reads                                  writes
========================  =====================================  ==========================================
scripts/characterize.tcl  the extracted netlist, char/           build/char/CELL/CORNER.tcl
scripts/standby.tcl       the extracted netlist, the standby     build/char/CELL/standby_CORNER.tcl, level
                          bench                                  shifters only
scripts/liberty.tcl       build/char, char/, the LEF             build/lib/tulsync_CORNER.lib
scripts/verilog.tcl       the committed typical Liberty          build/verilog/tulsync.v
========================  =====================================  ==========================================

The Liberty writer simulates nothing, so a change to it rebuilds every
Liberty file in about a second. ``make views`` copies the Liberty files into
lib/ and then writes the Verilog model and the datasheets from them.

Corners
-------

The corners are those of the specification's locked limits, which the scripts
read from signoff/tulsync.limits.toml.

=======================  =======  ======  ======  ======
corner                   process  VDDH    VDDL    temp
=======================  =======  ======  ======  ======
typ_1p20V_3p30V_25C      tt       3.3 V   1.2 V   25 C
slow_1p08V_3p00V_125C    ss       3.0 V   1.08 V  125 C
slow_1p08V_3p60V_125C    ss       3.6 V   1.08 V  125 C
=======================  =======  ======  ======  ======

Each deck loads the kit's cornerMOSlv.lib and cornerMOShv.lib sections of the
corner's process and sets the corner's temperature.

Tables
------

Delay, transition and internal energy tables are 7 by 7.

==========================  ===========================================
index                       values
==========================  ===========================================
input transition (ns)       0.02, 0.05, 0.1, 0.2, 0.5, 1, 2
output load (pF)            0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2
==========================  ===========================================

The input is a straight ramp from rail to rail that lasts the table's
transition divided by 0.6, so that it spends the table's transition between
20% and 80% of its swing. Delays run from 50% of the input's own supply to 50%
of the output's, and transitions from 20% to 80% of the output swing, as in the
kit's libraries. Units are ns, pF, pJ, uA and pW.

All 49 points of a cell and corner run in one ngspice process, one transient
each, changed by alterparam and reset. Each transient drives one rising and
one falling input edge and gives the circuit 2 ns, five ramp times and 100 ps
for each fF of load to settle after each. The level shifters get 8 ns in
place of 2 ns, since their tPLH at slow_1p08V_3p60V_125C passes 2 ns even
unloaded. The time step is at most 5 ps, and at most a twentieth of the
ramp. Every output carries the table's load, which is also how signoff's arcs
check loads a cell with two outputs.

The grid serves the level shifters too. Their input A is driven from the
1.2 V core, whose cells the kit's typical library tables from 0.0186 ns to
2.51 ns of input transition, and the grid's 0.02 ns to 2 ns covers the edges
that such cells give at their tabled loads. The loads of 1 fF to 200 fF are
those of the 3.3 V logic that a shifter drives.

Measured figures
----------------

=====================  ================================================================================
figure                 definition
=====================  ================================================================================
delay, transition      first crossings of the thresholds after the edge starts, linearly interpolated
internal energy        energy from each supply over the edge's window, less the leakage of the input
                       state before the input's 50% crossing and of the state after it, less C V2 of every
                       load on that supply whose output rises
input capacitance      charge from the input source over the edge's window, over the input swing, at input
                       transition 0.05 ns and load 0.001 pF, for the rising and the falling edge
leakage                DC operating point of each input state at gmin 1e-15, each supply's voltage times
                       its current, and the input source's power added to the input's own supply
cell leakage           mean of the states
=====================  ================================================================================

The leakage that the energy leaves out comes from the DC operating points of
the two states, not from the transient. After each edge the VDDH current of
the trapezoidal rule alternates in sign from one time step to the next, by
10 to 680 nA for tens of nanoseconds, while its integral stays true. The first
characteriser subtracted the current sampled at the end of the window, which
left fall_power of BUFHV_X2 at input transition 0.1 ns and load 0.2 pF 17% low
(design review, R10). The test characterize-14 feeds a ringing current record
of known energy through the same code.

The split of internal energy between a rising and a falling output is a
convention. The whole load energy C V2 is taken from the rising edge, so both
tables hold what is left, which at the fastest inputs is slightly negative for
a falling inverter output. signoff's arcs check judges the sum of the two.

A table point fails the build when ngspice reports an error, when a waveform
file is missing or garbled, when a threshold is never crossed, and when the
output is more than 2% of its swing from its rail as the next edge starts.
Nothing is reported as zero in its place.

Level shifters
--------------

LSCONV_X1 and LSLC_X1 are measured by the same scripts, with the settings of
char/LSCONV_X1.tcl and char/LSLC_X1.tcl.

==============================  ===========================================================
item                            treatment
==============================  ===========================================================
input A                         driven from 0 V to VDDL, delays from 50% of VDDL
outputs X and X_N               measured against VDDH, each loaded with the table's load
energy                          from VDDH and from VDDL apart, each in an internal_power
                                group with its related_pg_pin
edge energy of LSLC_X1          on the arcs of X alone, X_N's arcs carry none
leakage                         for each state of A, split by related_pg_pin, the gate
                                leakage fed by A on VDDL
standby leakage                 each held state with VDDL and A at 0 V, from VDDH
==============================  ===========================================================

One edge of A switches both outputs of LSLC_X1, and its whole energy from
each supply stands on X's arcs, with the C V2 of every output that rises
taken out. rise_power of X is the energy of an edge of A that raises X and
lowers X_N, less X's C V2, and fall_power that of the other edge, less
X_N's C V2. A tool that sums internal power over the arcs, as OpenSTA does,
then counts the edge once and adds both loads' switching power itself. With
the energy on both outputs' arcs it counted it twice (design review, R16).

The input A of a shifter feeds the gates of the thin-oxide input inverter on
VDDL. Its gate leakage, 14.6 pW with A high in the typical Liberty, is drawn
from the source that drives A and not from a supply, so the characteriser
reads the input source's current at each operating point and adds its power
to the leakage of A's own supply, VDDL. signoff's arcs check sums all sources
in the same way.

scripts/standby.tcl runs the standby bench of each shifter (Specification
benches) on the extracted netlist at the corner's temperature and reads the
VDDH current of the two copies held at their DC operating points with VDDL
and A at 0 V, one with X high and one with X low. A copy more than 10% of
VDDH from its held state fails the script. Liberty carries the two figures as
the user attributes standby_leakage_x_high and standby_leakage_x_low in pW,
declared with define in the library header.

Each shifter's Liberty cell carries the attributes below.

=========================  ===================================================
attribute                  value
=========================  ===================================================
is_level_shifter           true
level_shifter_type         LH
input_voltage_range        1.08 V to 1.32 V, VDDL over the plan's corners
output_voltage_range       3.0 V to 3.6 V, VDDH over the plan's corners
pg_pin                     VDDH and VDDL primary_power, VSS primary_ground
dont_use                   true, so that a mapper never takes X = A for a
                           buffer
pin A                      related_power_pin VDDL, input_signal_level VDDL,
                           level_shifter_data_pin true
pins X and X_N             related_power_pin VDDH
=========================  ===================================================

OpenSTA and Yosys read the Liberty files without a warning (signoff's
liberty check).

Cells without logic
-------------------

TAPHV and FILLHV_1 have no arcs. Their Liberty cells carry area, their power
pins, zero leakage, dont_touch and dont_use. In signoff the bench
benches/rails.sp stands in for the logic and arcs checks. It holds VDDH on
each cell and bounds the current into VSS to 1 pA by rows of the project's own
(taphv_rail_current and fillhv_1_rail_current). Magic extracts no well diode,
so the bench sees a short between the rails but not the diode's leakage.

Verilog
-------

verilog/tulsync.v holds a functional model of each cell. Each specify delay
is the cell_rise and cell_fall entry of the typical Liberty at input
transition 0.1 ns and load 0.01 pF. The test verilog-4 reads both files and
holds every specify pair to those entries.

The supply pins are ports only when USE_POWER_PINS is defined, the guard of
OpenROAD-flow-scripts' netlists with power. The kit's own models differ, since
its standard cells carry no supply ports and its I/O cells carry them
unguarded. Without the guard a level shifter's model is its function alone.
With it, X and X_N follow A while VDDL is 1, keep their state while VDDL is 0,
and are x when VDDH is not 1 or VSS is not 0, so that the state is lost until
VDDL returns with VDDH present. verilog-5 runs this sequence on the committed
model in Icarus Verilog, and verilog-6 the model without the guard.

Second simulation
-----------------

signoff's arcs check simulates one delay and transition point of each arc
again within 5%, but it holds capacitance, leakage and the sum of both
energies only within a factor of 1.35, and it judges each output's arcs on
their own. ``make crosscheck``, which ``make test`` runs, therefore compares
these figures of the typical Liberty with a second simulation,
study/crosscheck/crosscheck.tcl, one run a cell. Its deck is written apart
from the characteriser's. It integrates with Gear at half the characteriser's
time step, measures with ngspice's own meas statements over a fixed 40 ns
window, and takes leakage as the mean current of each supply and of the input
source into a held copy over the last 0.5 us of a 2 us transient, not from an
operating point. It also writes a netlist that holds the cell alone, loads
every output with the point's load in OpenSTA, toggles A twice a period with
set_power_activity, and holds report_power's total for the instance, times
the period, to the whole energy that the supplies gave over one cycle of A in
the second simulation. The bounds are 2% for energy and capacitance, 5% for
leakage and for the cycle, and a figure past its bound fails ``make test``.

The table below is what ``make crosscheck`` printed for the Liberty of this
characteriser. Points are input transition in ns and load in pF.

=========  ======================================  ============  ============  =========
cell       figure                                  Liberty       second        deviation
=========  ======================================  ============  ============  =========
INVHV_X1   leakage, A = 0, VDDH (pW)               0.315033      0.315026      +0.00%
INVHV_X1   leakage, A = 1, VDDH (pW)               0.589895      0.589892      +0.00%
INVHV_X1   rise_capacitance of A (pF)              0.00467503    0.0046687     +0.14%
INVHV_X1   fall_capacitance of A (pF)              0.00467683    0.00467612    +0.02%
INVHV_X1   rise_power, VDDH, 0.2, 0.02 (pJ)        0.0460183     0.0460083     +0.02%
INVHV_X1   fall_power, VDDH, 0.2, 0.02 (pJ)        -0.00518949   -0.00518096   +0.16%
INVHV_X1   cycle, 0.2, 0.02, report_power (pJ)     0.258629      0.258627      +0.00%
BUFHV_X2   leakage, A = 0, VDDH (pW)               1.49358       1.49354       +0.00%
BUFHV_X2   leakage, A = 1, VDDH (pW)               1.20784       1.2078        +0.00%
BUFHV_X2   rise_capacitance of A (pF)              0.00495911    0.00495303    +0.12%
BUFHV_X2   fall_capacitance of A (pF)              0.0049604     0.00496094    -0.01%
BUFHV_X2   rise_power, VDDH, 0.2, 0.02 (pJ)        0.071582      0.0715845     -0.00%
BUFHV_X2   fall_power, VDDH, 0.2, 0.02 (pJ)        0.126628      0.126625      +0.00%
BUFHV_X2   rise_power, VDDH, 0.1, 0.2 (pJ)         0.0679081     0.0679272     -0.03%
BUFHV_X2   fall_power, VDDH, 0.1, 0.2 (pJ)         0.120237      0.12022       +0.01%
BUFHV_X2   cycle, 0.2, 0.02, report_power (pJ)     0.41601       0.41601       +0.00%
LSCONV_X1  leakage, A = 0, VDDH (pW)               2.65639       2.65763       -0.05%
LSCONV_X1  leakage, A = 0, VDDL (pW)               27.713        27.7131       -0.00%
LSCONV_X1  leakage, A = 1, VDDH (pW)               2.38203       2.38137       +0.03%
LSCONV_X1  leakage, A = 1, VDDL (pW)               63.9652       63.9651       +0.00%
LSCONV_X1  rise_capacitance of A (pF)              0.0126655     0.01265       +0.12%
LSCONV_X1  fall_capacitance of A (pF)              0.0126506     0.0126554     -0.04%
LSCONV_X1  rise_power, VDDH, 0.2, 0.02 (pJ)        0.561574      0.561577      -0.00%
LSCONV_X1  fall_power, VDDH, 0.2, 0.02 (pJ)        0.572372      0.572415      -0.01%
LSCONV_X1  rise_power, VDDL, 0.2, 0.02 (pJ)        -0.000161787  -0.000161434  +0.22%
LSCONV_X1  fall_power, VDDL, 0.2, 0.02 (pJ)        0.0173782     0.0173779     +0.00%
LSCONV_X1  cycle, 0.2, 0.02, report_power (pJ)     1.36897       1.36901       -0.00%
LSLC_X1    leakage, A = 0, VDDH (pW)               3.94984       3.94942       +0.01%
LSLC_X1    leakage, A = 0, VDDL (pW)               27.7132       27.7131       +0.00%
LSLC_X1    leakage, A = 1, VDDH (pW)               3.94951       3.94947       +0.00%
LSLC_X1    leakage, A = 1, VDDL (pW)               63.9652       63.9652       -0.00%
LSLC_X1    rise_capacitance of A (pF)              0.0126646     0.0126494     +0.12%
LSLC_X1    fall_capacitance of A (pF)              0.0126511     0.012654      -0.02%
LSLC_X1    rise_power, VDDH, 0.2, 0.02 (pJ)        0.763314      0.763313      +0.00%
LSLC_X1    fall_power, VDDH, 0.2, 0.02 (pJ)        0.734048      0.734012      +0.00%
LSLC_X1    rise_power, VDDL, 0.2, 0.02 (pJ)        -0.000163653  -0.000163276  +0.23%
LSLC_X1    fall_power, VDDL, 0.2, 0.02 (pJ)        0.0173438     0.0173438     -0.00%
LSLC_X1    cycle, 0.2, 0.02, report_power (pJ)     1.95015       1.95011       +0.00%
=========  ======================================  ============  ============  =========

The rows of LSLC_X1 at 0.2 ns and 0.02 pF are the interior point that the
plan asks for. A first version of the second simulation that left out the
input source's current gave 49.3648 pW against Liberty's 63.9652 pW on VDDL
with A high, and failed. The fault energy_on_both_outputs (signoff's faults
check) patches the Liberty writer to put the edge energy on X_N's arcs as
well. ``make crosscheck`` then gives 3.46469 pJ from report_power against
1.95011 pJ simulated for one cycle of LSLC_X1, 77.67% over, and fails,
while signoff's arcs check, which takes each output alone, passes it.

The same command on the Liberty of the first characteriser failed at the
review's point, with fall_power of BUFHV_X2 at 0.1 ns and 0.2 pF 17.04% below
the second simulation and rise_power 2.95% below. The rising and falling
energies of each cell differ by 40% or more, and the leakage of the two states
by 19% or more, so an exchanged edge or state fails the bounds as surely as a
factor of two.

Three hand calculations bound the same figures from outside ngspice. The gate
of A in both logic cells is an sg13_hv_nmos of 0.80/0.45 um and an
sg13_hv_pmos of 1.60/0.45 um. With the oxide thicknesses of the kit's PSP
models (7.43 nm and 6.95 nm, so 4.65 and 4.97 fF/um2) the gate area gives
1.67 + 3.58 = 5.25 fF, against 4.68 fF for INVHV_X1 and 4.96 fF for BUFHV_X2
in Liberty. The gate area ignores overlap, wiring and the lower capacitance of
a gate in depletion, but it would show a factor of two. At 0.1 ns and 0.2 pF
a rising output of BUFHV_X2 draws C V2 = 0.2 pF x (3.3 V)2 = 2.178 pJ for its
load, and the second simulation's whole VDDH energy for that edge is
2.246 pJ, of which Liberty's rise_power holds the 0.068 pJ that is left. For
report_power, the test crosscheck-29 runs OpenSTA on INVHV_X1 at 0.2 ns and
0.02 pF and holds its cycle within 0.1% of rise_power plus fall_power plus
0.02 pF x (3.3 V)2 = 0.0460183 - 0.0051895 + 0.2178 = 0.25863 pJ, so an
activity read as one transition a period in place of two would halve it.
The shifters' cycle energy is checked against C V2 by hand in the study
Comparison with the kit's cells.

Run time
--------

``taskset -c 6,7 make -j2 char``, in a copy of the project with empty build/char
and build/spice, took 13 min 0 s of wall time. It includes the schematic
netlists, ``signoff extract`` of the six cells and the six standby runs of
scripts/standby.tcl, which take about a second each. Each line below is what
characterize.tcl printed in that run. Other work ran on the machine's other
cores at the same time, the study Comparison with the kit's cells among it.

===========  =======================  ========
cell         corner                   seconds
===========  =======================  ========
INVHV_X1     typ_1p20V_3p30V_25C      24.2
INVHV_X1     slow_1p08V_3p00V_125C    22.6
INVHV_X1     slow_1p08V_3p60V_125C    22.1
BUFHV_X2     typ_1p20V_3p30V_25C      39.4
BUFHV_X2     slow_1p08V_3p00V_125C    39.7
BUFHV_X2     slow_1p08V_3p60V_125C    40.6
LSCONV_X1    typ_1p20V_3p30V_25C      162.9
LSCONV_X1    slow_1p08V_3p00V_125C    162.0
LSCONV_X1    slow_1p08V_3p60V_125C    127.4
LSLC_X1      typ_1p20V_3p30V_25C      212.5
LSLC_X1      slow_1p08V_3p00V_125C    235.9
LSLC_X1      slow_1p08V_3p60V_125C    296.9
===========  =======================  ========

The shifters take 1197.6 of the 1386.2 s that the twelve runs add up to, since
their extracted netlists are larger and each edge is given 8 ns to settle.

CI prints the same lines on every run. ``taskset -c 0,1 bash .ci/run`` on a
clean clone, with the stage A block and the device study, took the times
below. For commit 9395098 the Makefile starts the slowest characterisation
first and runs the tap pitch, the device study, the second simulation and
the half-step check under one make, so that no core waits while another
finishes.

=======================  ============  ============  ============
step                     cd15fcf       9395098       plan, budget
=======================  ============  ============  ============
views                    822 s         801 s         1200 s
test                     2887 s        2666 s
spec check of signoff    1387 s        1418 s
faults check of signoff  466 s         401 s
whole of CI              61 min 53 s   57 min 50 s   60 min
=======================  ============  ============  ============

The plan's budget of 180 s for the own tests cannot be read from CI's log,
since the steps inside the test step print no time of their own. The checks
of the signoff run of 9395098 printed 2004 s in all, more than the 1800 s of
the plan, most of it in the specification's rows, and
signoff/pending lists that. The flip-flops, with their constraint tables, are
timed on two cores before stage B sizes them (review finding R7).
