Design review
=============

The tables hold the failing cases that the reviews of the plan and the probes
of the first cells found, each with its severity, the fix, and the test or run
that covers it. A case whose test or run does not exist yet is marked open,
and its part is a row of signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With VDDL and A at 0 V, the low latch node of a shifter floats between
       an off PMOS and an off NMOS, rises within a millisecond at ss and sf,
       125 C, and both outputs end low with tens of microamperes from VDDH.
     - high
     - Weak keepers MK1 and MK2 on the latch nodes, identical in both
       shifters. The standby bench judges the DC operating point and a 1 s
       transient, and a row bounds the standby current.
     - The benches standby_lslc_x1 and standby_lsconv_x1, met on the
       schematics at the three locked corners (worst 3.0e-6 % and 0.16 nA in
       ``signoff run signoff/tulsync.toml --only spec``), the sf and fs study
       (Specification benches, section Skewed process corners), and the fault
       keeper_mk1_removed, which the lslc_x1_standby_hold row catches on the
       extracted LSLC_X1. Both rows of both shifters are met on the extracted
       layouts (worst 3.0e-6 % and 0.16 nA, Layouts of the level shifters).
   * - R2
     - Ramping VDDH with VDDL at 0 V leaves lat_n near mid-rail, so X_N is
       undefined and the output stage conducts. The review states both outputs
       near 0 V, but in the plan's topology X follows lat, which was at 3.3 V.
     - high
     - The latch must power up into a valid complementary state at every
       corner. Unequal keepers are one means, and the sizing study settles it.
     - The benches powerup_lslc_x1 and powerup_lsconv_x1, which ramp VDDH in
       10 ns and in 10 us and judge the inner pair too, met on the schematics
       with 30 mismatch samples at the typical corner, -40 C and 125 C (worst
       1.0e-5 %), and the sf and fs study. The sizing study moved MK2's gate
       to lat_n for this row (Sizing of the level shifters, section Common
       part). The power-up rows of both shifters are met on the extracted
       layouts too (worst 8.2e-6 %).
   * - R3
     - With the wide pull-ups gated from the pins, the delay to X_N depends on
       the load on X, which no Liberty table can express.
     - medium
     - The pull-ups and keepers are gated from the first stages of two-stage
       output buffers, whose load is fixed inside the cell.
     - The sizing study's compare run: A to X_N moves by at most 0.7% between
       X unloaded and X at 0.2 pF (Sizing of the level shifters, section R3).
       Open: the arcs check on both outputs, once LSLC_X1 is characterised.
   * - R4
     - No corner paired the lowest VDDL with the highest VDDH, so the slow
       Liberty was 13% fast for the shifters.
     - medium
     - The corner slow_1p08V_3p60V_125C for every cell, the block timed at
       both slow corners, and the minimum-VDDL row at VDDH 3.6 V, -40 C and
       125 C.
     - The liberty check of INVHV_X1, BUFHV_X2, TAPHV and FILLHV_1 at
       slow_1p08V_3p60V_125C, and the arcs check there for INVHV_X1 and
       BUFHV_X2, the cells with arcs. TAPHV and FILLHV_1 have none, and the
       rails bench stands in for them. The benches vddl_min_lslc_x1 and
       vddl_min_lsconv_x1 are met on the schematics with 30 mismatch samples
       at the typical corner with VDDH at 3.6 V, -40 C and 125 C (worst
       0.745 V and 0.895 V), and on the extracted layouts (0.746 V and
       0.892 V). The sizing study finds 0.934 V for LSCONV_X1 at ss, -40 C,
       where signoff's mismatch rows do not run. Open: the shifters' Liberty.
   * - R5
     - A tap every 40 sites leaves no room for flip-flops and synchronisers,
       and two shifters in one gap leave a piece of VDDH NWell untied.
     - high
     - Each shifter ties both pieces of its cut VDDH band. The tap pitch is 80
       sites, derived in the row template from LU.a and LU.b, and cells wider
       than 79 sites carry their own ties.
     - ``make tap-pitch`` in CI (no LU.a violation with 79 sites between taps,
       exactly one with 84), and signoff's drc and abutment checks of every
       drawn cell, LSCONV_X1 with a VDDH tie in each band piece included.
       Open: the routed block with two abutted shifters in one row.
   * - R6
     - The flow buffers a 1.2 V input port with BUFHV_X2, whose threshold is
       near 1.5 V, so the shifter never sees a 1 and the buffer conducts.
     - high
     - No input port is buffered, VDDL-level nets are dont_touch, and the
       project's domain check fails when such a net has any other load or
       driver.
     - block/config.mk and block/dont_touch.tcl of the stage A block,
       scripts/domain.tcl with its tests (tests/domain.test), ``make domain``
       in ``make test``, which finds no foreign pin on island_a, and the fault
       buffer_on_vddl_net, which takes the settings out and fails ``make
       domain`` with 12 foreign pins (The stage A block, section 1.2 V nets).
       signoff's row block_vddl_domain cannot run its command and is a 'tool:'
       row of signoff/pending.
   * - R7
     - Characterising the flip-flops with 7 by 7 constraint tables takes longer
       than CI allows.
     - high
     - Constraint tables of 3 by 3, bisection to 1% from the neighbour's
       result, and all table points of a cell and corner in one ngspice run.
     - The step times that CI prints. INVHV_X1 and BUFHV_X2, the two stage A
       cells with arcs, took 2 min 6 s at three corners on two cores
       (Characterisation, section Run time). Open: the flip-flops, timed on
       two cores before stage B is sized.
   * - R8
     - The leakage-swap fault touches the Liberty writer and would rebuild
       every table at every corner inside signoff's run.
     - high
     - Measurements go to build/char, and the Liberty writer reads only them.
     - The fault leakage_states_swapped, whose build rewrites the three
       Liberty files from build/char. Its faults check took 4 to 7 s in
       ``signoff run signoff/tulsync.toml``, caught by the arcs item
       INVHV_X1/typ_1p20V_3p30V_25C/leakage/A.

Findings of the probes of the first cells
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - The first LSLC_X1 gated each wide pull-up from the first stage of the
       opposite latch node, so a slow input edge turned the pull-up of the
       rising node off before that node had risen. Its outputs crossed 50% of
       VDDH several times on ramps of 300 ns to 10 us, and at ss, 125 C,
       VDDH 3.6 V it settled in a third DC state drawing 187 uA.
     - high
     - Each wide pull-up is gated from a feedback stage on its own node
       (fb = !lat_b gates MPF1, fb_n = !lat_nb gates MPF2), chosen by the
       sizing study against every row (Sizing of the level shifters,
       section Slow edges and wake-up). New locked rows slow_edge,
       slow_edge_state, wake, wake_glitch and wake_state for both shifters.
     - The benches slow_edge_lslc_x1, slow_edge_lsconv_x1, wake_lslc_x1 and
       wake_lsconv_x1, met on the schematics at the three locked corners at
       -40 C and 125 C, and the fault cross_gated_feedback, which the
       lslc_x1_slow_edge row catches. ``tclsh study/sizing/robust.tcl
       first:lslc_x1:feedback=0,wm=2.4 chosen:lslc_x1 paper:lslc_paper`` gave
       the first cell up to 12 extra crossings on slow edges and 86 on
       wake-up ramps, and the new cell none. The rows are met on the extracted
       LSLC_X1 as well.
   * - R10
     - The characteriser subtracted a standing current sampled once at the
       end of each window, while the VDDH current rings from step to step
       after an edge. fall_power of BUFHV_X2 at 0.1 ns and 0.2 pF was 17% low.
     - medium
     - The leakage of each end state is taken from its DC operating point
       and subtracted over the time before and after the input's crossing.
     - characterize-14, a ringing current record of known energy, and
       ``make crosscheck`` in ``make test``, a second simulation with Gear at
       half the step that holds energy and capacitance within 2% and leakage
       within 5% for INVHV_X1 and BUFHV_X2 (Characterisation, section Second
       simulation). It now gives 0.120237 pJ against 0.12022 pJ at the
       review's point, and failed the first characteriser's Liberty there by
       17%.
   * - R11
     - OpenROAD's router refuses a shifter's VDDL pin of USE POWER, and
       pdngen leaves such pins unconnected unless a strap lies exactly over
       them.
     - high
     - Shifters locked in a column at the block's input edge, their VDDL pins
       on one Metal2 track under a pdngen strap. A signal view of the pin is
       the fallback.
     - Both shifters draw their VDDL pin on the Metal2 track x = 4.08 over
       the full height, USE POWER in the LEF (Row template, section The VDDL
       island). The block island_a locks its six shifters in one column,
       pdn.tcl draws the VDDL straps over the pins, post_pdn.tcl fails the
       flow on any supply pin off its net and runs check_power_grid on VDDH,
       VSS and VDDL, and signoff's routed check passes the block's LVS with
       VDDL as one net (The stage A block, section The VDDL column).
   * - R12
     - OpenROAD's tapcell cannot place TAPHV every 80 sites in every row, and
       left two of six rows without a tap in a trial.
     - medium
     - The platform's tapcell.tcl places the tap columns itself in every row.
     - tapcell.tcl of flow/tulsync, which put four TAPHV in each of the six
       rows of island_a, signoff's routed check with the kit's DRC, and the
       fault tap_substrate_contact_removed, which the routed check's LVS
       catches (The stage A block, sections Taps and Faults).

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - Real ramps of 10 us to 1 ms at a 1 ns step would take about 108
       minutes on two cores for the slow-edge and wake-up rows of both
       shifters.
     - high
     - Ramps of 10 us and slower become staircases of at most 50 mV held
       1 us each.
     - The step times that CI prints, and the time of the four benches on two
       cores (Specification benches, section Run time).
   * - R14
     - At a coarse step the slow-edge rows pass the faulty shifter, and no
       fault proved that they can fail.
     - high
     - The benches keep the time step at 0.5 ns or less while A or VDDL
       moves, and start the latch from nine node sets with A held. The fault
       cross_gated_feedback puts the first cell's gating back.
     - ``make halfstep`` in ``make test``, which runs the benches again at
       half their step and fails unless the verdicts agree or signoff/pending
       lists the miss. The fault cross_gated_feedback was caught by signoff's
       faults check until the rows ran at six corners. Since LSLC_X1 fails
       lslc_x1_slow_edge without it, signoff cannot count it, and on a patched
       copy ``signoff sim`` gave 92 to 236 extra crossings where the clean
       cell gives none (Specification benches, section Results at six
       corners). Open until the row passes (tulsync:faults:cross_gated_feedback).
   * - R15
     - The slow-edge failure depends on mismatch, and signoff runs samples at
       the typical corner only.
     - medium
     - The sizing study runs the slow-edge and wake-up benches with 30
       mismatch samples at both slow corners at -40 C and 125 C.
     - ``tclsh study/sizing/robust.tcl chosen:lslc_x1 corners=slow
       samples=30``, 248 runs of the chosen LSLC_X1 on its schematic with no
       sample past a limit (Sizing of the level shifters, section Mismatch on
       slow edges and wake-up).
   * - R16
     - A two-output cell's energy is counted twice when each output's arcs
       carry the whole supply energy of the edge.
     - medium
     - One input edge's energy goes on the arcs of one output only, and the
       cell's energy over one input cycle is held against OpenSTA's
       report_power.
     - ``make crosscheck`` in ``make test``, whose cycle row holds
       report_power of LSLC_X1 within 5% of the second simulation (1.95015
       against 1.95011 pJ at 0.2 ns and 0.02 pF), and the fault
       energy_on_both_outputs in signoff's faults check, which puts the
       energy on X_N's arcs too and fails that row by 77.67%
       (Characterisation, section Second simulation).

Findings of the shifters' characterisation and the block
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - The input A of a shifter feeds the thin-oxide input inverter on VDDL,
       whose gate leakage comes from the source that drives A. Liberty took
       the supplies alone and gave 53.31 pW with A high at the typical
       corner, where signoff's arcs check, summing all sources, found
       67.91 pW. The factor of 1.35 that the check allows passed it.
     - medium
     - The characteriser reads the input source's current at each operating
       point and adds its power to the leakage of A's supply, VDDL.
     - characterize-35 and liberty-17, and ``make crosscheck``, whose
       second simulation counts the input source of its held copies and
       holds the VDDL leakage with A high within 5% (63.9652 pW against
       63.9651 pW for LSCONV_X1). A first second simulation without the
       input source failed that row by 29.58%.
   * - R18
     - global_connect skips instances marked dont_touch (ODB-0383), so the
       shifters' VDDH, VDDL and VSS pins stayed on no net, and
       check_power_grid still reported every shape of VDDH, VSS and VDDL
       connected.
     - high
     - pdn.tcl lifts the mark around global_connect, and post_pdn.tcl fails
       the flow when any supply pin of any instance is not on its net.
     - post_pdn.tcl on every run of the block flow, and signoff's routed
       check, whose LVS matched 162 devices with the supply pins on their
       nets (The stage A block, section The VDDL column).
   * - R19
     - OpenROAD 26Q2's detailed placement check (DPL-0010, blocked layers)
       refuses the Metal2 VDDL strap over the shifters, since they have pins
       on Metal2, though strap and pins are one net. Detailed placement
       stopped.
     - high
     - post_pdn.tcl removes the strap's own wire and keeps the via stacks to
       the Metal4 strap, which land on the abutting Metal2 pins of the
       column.
     - The block flow, check_power_grid on VDDL, and signoff's routed check
       with the kit's DRC and LVS.
   * - R20
     - Datasheet headings held a UTF-8 superscript in a Tcl script, which CI,
       with no locale, read as ISO 8859-1, so its datasheets differed from
       the committed ones and signoff's rebuilt check failed.
     - low
     - The script writes the character as ``\u00b2``.
     - build-30, which fails on any non-ASCII byte in the project's scripts
       and decks.
   * - R21
     - signoff accepts the figures of a bench command only when it reads
       $SIGNOFF_NETLIST, the netlist of a cell, so the block's domain check
       cannot run as the row block_vddl_domain.
     - medium
     - The row stays configured and stands in signoff/pending as a 'tool:'
       row, and ``make domain`` runs the same check in ``make test``.
     - ``make domain`` and the fault buffer_on_vddl_net, whose command it is.

Cases of the second review
--------------------------

The second review read the plan and the specification without simulating.
Cases 1 and 3 were first run on a trial sizing of the conventional latch
(Review cases 1 and 3, runs case1 and case3) and then on the sized cells in
the sizing study (Sizing of the level shifters).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 2.1
     - A short pulse on A discharges lat_n and ends before lat switches, and a
       keeper gated from its own node then holds both latch nodes low while A
       is valid. In the conventional latch trial no such state stuck: all 64
       runs of run case1 ended valid, because MP2 (69.6 uA) overpowers MK1
       (7.5 uA). In LSLC_X1 the pull-up of lat_n after the pulse is the
       long-L MPW2 alone, so the case may hold there.
     - high for LSLC_X1
     - None needed for the sized LSLC_X1. The suggested gating of both keepers
       from the opposite latch node left power-up invalid in 74 of 90 runs of
       LSLC_X1 and 78 of 90 of LSCONV_X1, so it was not taken.
     - The sizing study's pulses run: 16 pulse widths from 20 ps to 5 ns from
       both states, at tt, 25 C and at slow_1p08V_3p60V_125C, all 64 ending
       valid with at most 0.18 nA from VDDH (Sizing of the level shifters,
       section Review cases 2.1 and 2.3).
   * - 2.2
     - The hold and power-up rows judge X and X_N as a pair, but LSCONV_X1
       has only X and SYNC2HV_X1 only Q, so a latch left in neither state
       reads as valid.
     - high
     - For a cell without both outputs, the standby and power-up benches judge
       the inner pair lat_b and lat_nb of the extracted netlist, labelled in
       the layout's top cell.
     - The standby and power-up benches of both shifters judge lat_b and
       lat_nb beside X and X_N (Specification benches, section Judged nodes),
       and judge-10 holds the judge to a power-up that looks valid at X alone.
       Open: SYNC2HV_X1.
   * - 2.3
     - No Liberty corner would hold the shifter if it were slowest at ss,
       VDDL 1.08 V, VDDH 3.6 V and -40 C. In the trial it is not: at 1.08 V
       the hot shifter is 1.46 times (tPLH) and 1.43 times (tPHL) slower than
       the cold one. Cold is slower only below about 1.0 V, at 0.97 V by 1.29
       and 1.35 times, inside the minimum-VDDL row, which runs at -40 C.
     - none
     - None. On the sized shifters the hot delay is 1.23 to 1.38 times the
       cold one at VDDL 1.08 V, so slow_1p08V_3p60V_125C holds the slowest
       shifter.
     - run case3 for the trial and the sizing study's compare run for the
       sized cells (Sizing of the level shifters, section Review cases 2.1 and
       2.3).
   * - 2.4
     - tapcell.tcl places TAPHV columns before the cells, so a cell wider than
       the gap between two taps, which the synchronisers are expected to be,
       has no legal site.
     - high, from stage C
     - Cells wider than 79 sites carry their own ties and go into rows that
       the platform leaves free of tap columns, with their neighbours tied
       within LU.a and LU.b. The row template states the rule.
     - open: the platform's tapcell.tcl and the stage C block
       (library:block:tap_free_rows).

Findings of the probes of the drawn shifters and the third review
-----------------------------------------------------------------

The third review ran the extracted LSLC_X1 and LSCONV_X1 away from the locked
corners, with real slow ramps, DC starts, wake-up ramps and mismatch, and then
read the changed plan. The cases below are its findings, each with the part of
this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The same-node feedback of LSLC_X1 forms a relaxation loop while A
       dwells where MN2 pulls lat partly low. On 1 us ramps X crossed 50% of
       VDDH 3 to 15 times at sf and fs, 125 C, and at ff, and up to hundreds
       of times on slower ramps. The locked corners held only tt and ss, and
       the 50 mV staircases stepped over a band about 40 mV wide.
     - high
     - The fast and two skewed corners are locked for the rows. The benches
       ramp A at the real slope of a 1 us ramp through a window of 40 mV on
       either side of its DC trip and hold it at levels 5 mV apart across
       that window. The circuit fix, a Schmitt-trigger input stage, comes
       with the next issue.
     - The rows lslc_x1_slow_edge and lsconv_x1_slow_edge at six corners
       with the new benches (Specification benches, sections Slow edges and
       Results at six corners), and halfstep-18 and halfstep-19, which hold
       163 and 279 crossings of an oscillating copy at 0.5 ns and 0.25 ns.
       Open: LSLC_X1 fails lslc_x1_slow_edge at four of the twelve
       conditions and the half-step check at slow_1p08V_3p60V_125C, which
       signoff/pending lists with their figures, until the Schmitt-trigger
       input and its fault slow_input_stage exist. The fault
       cross_gated_feedback cannot be counted while the row fails without it
       (tulsync:faults:cross_gated_feedback).
   * - R23
     - CI cannot hold the whole library at the cost of 36885a5, whose CI took
       10,735 CPU seconds for six cells at three corners.
     - high
     - Fine steps only where a circuit decides, windows around each trip,
       studies outside CI, and a CPU budget per step.
     - The bench windows of this change and their CPU time per run
       (Specification benches, section Cost). Open: the characteriser's
       windows, the studies outside CI and the printed CPU time per step,
       which come with the issue on characterisation cost.
   * - R24
     - An input stage on VDDL rises at VDDL's own slope during wake-up, so no
       input stage can steepen a slow VDDL ramp for the latch.
     - high
     - An NMOS in series with each feedback stage's pull-down of LSLC_X1,
       gated by the input's command for that node.
     - The rows lslc_x1_wake and lsconv_x1_wake at six corners with a DC
       trip per supply, the 10 us slope and held levels (Specification
       benches, section Wake-up). LSLC_X1 fails lslc_x1_wake at three of the
       twelve conditions with up to 110 extra crossings, as the case
       predicts, and LSCONV_X1 meets it. Open: the series NMOS and its fault
       ungated_feedback.
   * - R25
     - Real 30 us and 1 ms slopes through a window at every corner cost
       several CI budgets.
     - high
     - CI runs the real slopes of 1 us (A) and 10 ns and 10 us (VDDL) and
       held levels 5 mV apart for 0.2 us each. The 30 us and 1 ms slopes
       run in the mismatch study.
     - The measured CPU time of one run of each bench and the budget table
       built from it (Specification benches, section Cost), and the row
       library:ci:signoff_budget of signoff/pending. Open: the mismatch
       study, outside CI (library:study:mismatch).
   * - R26
     - With hysteresis in the input stage an operating point 60 mV before
       the trip can land on the switched branch, the copy then makes no
       crossing, and the judge passed zero crossings.
     - medium
     - Each copy's DC sweep starts from the rail that its input leaves, the
       transient starts from that sweep's solution with node sets on every
       inner node, a copy whose start is on the wrong branch fails, and any
       count other than the one that the input calls for fails.
     - judge-24 to judge-34 and judge-41 to judge-48: zero, one, two and
       three crossings, unequal counts of two copies and two runs in both
       orders, a copy that starts on the wrong branch, an aborted run, and
       windows just inside and just outside their sweep.
   * - R27
     - signoff's block kind fails a switching port with no buffer or
       inverter, and OpenSTA calls a level shifter neither, so the island's
       1.2 V inputs fail that item.
     - medium
     - The island buffers outputs only, a 'tool:' row names exactly the
       1.2 V inputs, and the domain check fails on any other port without a
       BUFHV_X2 or INVHV cell.
     - Open: the island block (library:block:island).
   * - R28
     - signoff's routed check fails a row cell that no block uses, and a
       synthesised island may leave some row cells out.
     - low
     - The bank block instantiates every row cell by name and stays the
       routed check's block. The island is signed off by a configuration of
       its own.
     - signoff's routed check, whose uses items pass for the six drawn cells
       in the bank block island_a. Open: the stage B cells and the island.
   * - R29
     - A later probe: held levels 5 mV apart step over LSLC_X1's oscillation
       band, so slower ramps fail at typ_1p20V_3p30V_25C and
       slow_1p08V_3p60V_125C, 125 C, which the documents called clean.
     - medium
     - The documents withdraw that claim.
     - Open in signoff/pending.
