# Review cases 1 and 3

These runs check two cases that the second review of the plan raised against the level shifters. Both run on a throwaway trial sizing of LSCONV_X1, the conventional latch of the architecture (section Level shifters). The trial is not the cell. The sizing study sets the real sizes later.

## Circuit

The subcircuits are in `lsconv_trial.lib`. Its `cells` section holds `lsconv_plan`, whose keepers are gated from the first stages as in the plan, and `lsconv_fix`, whose keepers are gated from the opposite latch node as the review suggests. The sections `tt` and `ss` load the kit's HV and LV MOS corners together.

| device | model | W/L (um) | gate | drain | source |
|---|---|---|---|---|---|
| MNI | sg13_lv_nmos | 0.5/0.13 | A | a_n | VSS |
| MPI | sg13_lv_pmos | 1.0/0.13 | A | a_n | VDDL |
| MN1 | sg13_hv_nmos | 2.6/0.45 | A | lat_n | VSS |
| MN2 | sg13_hv_nmos | 2.6/0.45 | a_n | lat | VSS |
| MP1 | sg13_hv_pmos | 0.3/0.40 | lat_n | lat | VDDH |
| MP2 | sg13_hv_pmos | 0.3/0.40 | lat | lat_n | VDDH |
| MK1 | sg13_hv_nmos | 0.15/10 | lat_nb (plan), lat (fix) | lat_n | VSS |
| MK2 | sg13_hv_nmos | 0.15/10 | lat_b (plan), lat_n (fix) | lat | VSS |
| MN3, MP3 | sg13_hv_nmos, sg13_hv_pmos | 0.5/0.45, 1.0/0.40 | lat | lat_b | VSS, VDDH |
| MN4, MP4 | sg13_hv_nmos, sg13_hv_pmos | 0.5/0.45, 1.0/0.40 | lat_n | lat_nb | VSS, VDDH |
| MN5, MP5 | sg13_hv_nmos, sg13_hv_pmos | 1.0/0.45, 2.0/0.40 | lat_b | X | VSS, VDDH |

Every device has ng=1 and m=1. NMOS bulks go to VSS, HV PMOS bulks to VDDH and the LV PMOS bulk to VDDL. X carries 10 fF. The latch pair was chosen so that the latch still switches at VDDL 0.97 V at ss, -40 C and VDDH 3.6 V with little margin, which is the lowest-VDDL row just met. The keeper width of 0.15 um lies below the 0.30 um lower end of the width range that the kit's HV corner file states for its models.

## Running

Each case runs in its own folder under build/, with the kit's `.spiceinit` beside the deck. PDK must be set to ihp-sg13g2, because `.spiceinit` loads the OSDI models through it. Every run is one single-threaded ngspice process with no random numbers. The commands start in the repository root.

Run case3 (about 15 s):

```sh
mkdir -p build/study/review/case3
cp study/review/case3_corner.sp study/review/lsconv_trial.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/study/review/case3/
cd build/study/review/case3 && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b case3_corner.sp > case3_corner.log 2>&1
```

Run case1 (about 20 s):

```sh
mkdir -p build/study/review/case1
cp study/review/case1_keeper.sp study/review/lsconv_trial.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/study/review/case1/
cd build/study/review/case1 && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b case1_keeper.sp > case1_keeper.log 2>&1
```

The results are the lines of the log that begin with `vddl_min`, `switch`, `delay`, `current`, `pulse`, `final` and `power-up`. A log with any other error line is not a result. The case 1 deck builds its circuits with circbyline, since each process corner needs its own netlist, and circbyline lowers the case of file names. The subcircuit file therefore keeps a lower-case name.

## Case 3, the slowest corner

The review holds that no Liberty corner covers the slowest shifter, because at ss, VDDL 1.08 V and VDDH 3.6 V the shifter is slower at -40 C than at 125 C. The stated reason is that the gate overdrive of the pull-down at 1.08 V shrinks more in the cold than its mobility gains.

The deck drives A from 0 V to VDDL and back with 100 ps edges, 20 ns apart, from the settled state A = 0. Delays run from 50% of VDDL on A to 50% of VDDH on X. The lowest switching VDDL is found by bisection in 8 steps between 0.5 V and 1.3 V, where switching means that X rises within 20 ns of the rising edge of A and falls within 20 ns of its falling edge.

All figures below come from run case3.

| corner | temperature | VDDL | VDDH | tPLH (ps) | tPHL (ps) |
|---|---|---|---|---|---|
| ss | -40 C | 1.08 V | 3.6 V | 940.8 | 741.7 |
| ss | 25 C | 1.08 V | 3.6 V | 1152.7 | 921.6 |
| ss | 125 C | 1.08 V | 3.6 V | 1377.5 | 1059.1 |
| ss | 125 C | 1.08 V | 3.0 V | 1273.8 | 850.5 |

At VDDL 1.08 V the shifter is fastest in the cold. At 125 C it is 1.46 times slower in tPLH and 1.43 times slower in tPHL than at -40 C. The corner slow_1p08V_3p60V_125C therefore holds the slowest shifter at this VDDL, and it is 8% (tPLH) and 25% (tPHL) slower than the same point at VDDH 3.0 V.

The order turns over near the lowest switching VDDL.

| VDDL | tPLH at -40 C (ps) | tPHL at -40 C (ps) | tPLH at 125 C (ps) | tPHL at 125 C (ps) |
|---|---|---|---|---|
| 0.97 V | 4529.5 | 4561.2 | 3504.2 | 3378.8 |
| 1.00 V | 1840.8 | 1769.9 | 2328.9 | 2131.8 |
| 1.04 V | 1180.3 | 1028.6 | 1687.7 | 1416.9 |
| 1.08 V | 940.8 | 741.7 | 1377.5 | 1059.1 |

| temperature | lowest switching VDDL at VDDH 3.6 V |
|---|---|
| -40 C | 0.9625 V |
| 125 C | 0.93125 V |

At VDDL 0.97 V and -40 C, X stands at 3.6 V at 20.9 ns while A is high and at 0.0 V at 40.9 ns after A has fallen, so the trial meets the row with 7.5 mV to spare.

The deck also biases MN1 and MP2 alone at the latch trip point, MN1 with its gate at 1.08 V and MP2 with its gate at 0 V, each with VDDH/2 across it.

| temperature | VDDH | MN1 (uA) | MP2 (uA) | MN1 / MP2 |
|---|---|---|---|---|
| -40 C | 3.6 V | 90.7 | 72.6 | 1.25 |
| 125 C | 3.6 V | 61.9 | 53.2 | 1.16 |
| 125 C | 3.0 V | 60.1 | 39.1 | 1.54 |

At 1.08 V on its gate the HV NMOS at ss already conducts more in the cold, so the overdrive argument does not apply there. The case does not hold at VDDL 1.08 V. It holds only below about 1.0 V, where at 0.97 V the cold shifter is 1.29 times (tPLH) and 1.35 times (tPHL) slower than the hot one. That region is the minimum-VDDL row, which already runs at -40 C.

## Case 1, keeper gating

The review holds that, with VDDL on and A settled at 0, a short pulse on A can discharge lat_n and end before lat has switched. MK1, gated from lat_nb, would then hold lat_n low, both latch nodes would stay low, and VDDH would carry a static current.

The deck starts each run from the settled state A = 0 (lat at 0 V, lat_n at VDDH, checked at 0.9 ns) and applies one pulse on A at 1 ns. The pulse width counts at 50% of VDDL with 10 ps edges. Each run lasts 50 ns. The final values are taken at 50 ns, and the VDDH current is the mean over the last 10 ns. A run ends invalid when both latch nodes are below VDDH/2 or both above. Both arrangements are simulated side by side with separate VDDH sources. The corners are tt at 25 C with VDDH 3.3 V and VDDL 1.2 V, and ss at 125 C with VDDH 3.6 V and VDDL 1.08 V (slow_1p08V_3p60V_125C). Only the conventional latch is simulated.

All figures below come from run case1.

Extremes during the run at tt, 25 C (volts).

| width (ps) | plan lat_n min | plan lat max | plan X max | fix lat_n min | fix lat max | fix X max |
|---|---|---|---|---|---|---|
| 20 | 2.76 | 0.04 | 0.00 | 3.02 | 0.06 | 0.00 |
| 30 | 2.51 | 0.04 | 0.00 | 2.86 | 0.06 | 0.00 |
| 50 | 2.12 | 0.04 | 0.01 | 2.60 | 0.06 | 0.00 |
| 70 | 1.81 | 0.05 | 0.01 | 2.41 | 0.06 | 0.00 |
| 100 | 1.40 | 0.12 | 0.01 | 2.18 | 0.06 | 0.00 |
| 150 | 0.91 | 0.33 | 0.00 | 1.87 | 0.06 | 0.00 |
| 200 | 0.60 | 0.65 | 0.00 | 1.61 | 0.06 | 0.00 |
| 300 | 0.01 | 1.42 | 0.00 | 1.23 | 0.12 | 0.00 |
| 400 | -0.31 | 2.16 | 0.02 | 0.85 | 0.37 | 0.00 |
| 500 | -0.37 | 2.66 | 1.51 | 0.10 | 0.87 | 0.00 |
| 700 | -0.38 | 3.32 | 3.34 | -0.20 | 1.83 | 0.03 |
| 1000 | -0.38 | 3.41 | 3.34 | -0.37 | 2.83 | 3.33 |
| 1500 | -0.38 | 3.41 | 3.34 | -0.48 | 3.28 | 3.33 |
| 2000 | -0.38 | 3.41 | 3.34 | -0.48 | 3.30 | 3.33 |
| 3000 | -0.38 | 3.41 | 3.34 | -0.48 | 3.31 | 3.33 |
| 5000 | -0.38 | 3.41 | 3.34 | -0.48 | 3.31 | 3.33 |

Extremes during the run at ss, 125 C (volts).

| width (ps) | plan lat_n min | plan lat max | plan X max | fix lat_n min | fix lat max | fix X max |
|---|---|---|---|---|---|---|
| 20 | 3.31 | 0.04 | 0.00 | 3.44 | 0.07 | 0.00 |
| 30 | 3.17 | 0.04 | 0.00 | 3.36 | 0.07 | 0.00 |
| 50 | 2.94 | 0.04 | 0.00 | 3.22 | 0.07 | 0.00 |
| 70 | 2.77 | 0.04 | 0.00 | 3.11 | 0.07 | 0.00 |
| 100 | 2.57 | 0.04 | 0.00 | 2.98 | 0.07 | 0.00 |
| 150 | 2.32 | 0.05 | 0.00 | 2.82 | 0.07 | 0.00 |
| 200 | 2.14 | 0.07 | 0.00 | 2.69 | 0.07 | 0.00 |
| 300 | 1.88 | 0.14 | 0.00 | 2.48 | 0.07 | 0.00 |
| 400 | 1.68 | 0.31 | 0.00 | 2.33 | 0.07 | 0.00 |
| 500 | 1.51 | 0.53 | 0.00 | 2.21 | 0.07 | 0.00 |
| 700 | 1.21 | 1.04 | 0.00 | 2.03 | 0.11 | 0.00 |
| 1000 | 0.39 | 2.13 | 0.02 | 1.81 | 0.30 | 0.00 |
| 1500 | -0.33 | 3.62 | 3.62 | 1.39 | 0.92 | 0.00 |
| 2000 | -0.33 | 3.70 | 3.62 | 0.21 | 2.17 | 2.53 |
| 3000 | -0.33 | 3.69 | 3.62 | -0.33 | 3.56 | 3.61 |
| 5000 | -0.33 | 3.69 | 3.62 | -0.34 | 3.61 | 3.61 |

Final state at 50 ns, over the 16 widths of each row.

| corner | keepers | lat | lat_n | lat_b | lat_nb | X | I(VDDH) | state |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | plan | within 21 uV of 0 V | 3.300 V | 3.300 V | below 0.11 mV | within 1.3 uV of 0 V | 0.5 to 2.1 pA | 16 valid |
| tt, 25 C | fix | within 13 uV of 0 V | 3.300 V | 3.300 V | below 28 uV | within 0.8 uV of 0 V | 0.9 to 2.0 pA | 16 valid |
| ss, 125 C | plan | within 10 uV of 0 V | 3.600 V | 3.600 V | below 67 uV | within 0.3 uV of 0 V | 117 pA | 16 valid |
| ss, 125 C | fix | within 5 uV of 0 V | 3.600 V | 3.600 V | below 10 uV | within 0.3 uV of 0 V | 117 pA | 16 valid |

The runs reached the state the case describes. At tt a 300 ps pulse took lat_n of the plan arrangement to 0.01 V while lat never passed 1.42 V, and at ss a 700 ps pulse took lat_n to 1.21 V while lat stayed below 1.04 V. Every run still ended in the state A = 0, with no current beyond leakage. After the pulse MN2 holds lat low, and MP2, fully on, pulls lat_n up against MK1. With VDDH/2 across each device at tt, 25 C, MP2 carries 69.6 uA and MK1 7.5 uA (`current` line). The case does not hold for the conventional latch, in either arrangement.

In LSLC_X1 the pull-up of lat_n after such a pulse runs through MP2 and the long-L MPW2 alone, because MPF2 is off while lat_b is high. The contest there is between MK1 and MPW2, so the risk may be real in that cell. These runs do not cover it.

The suggested fix moves the keeper gates, 0.15 by 10 um each, onto the latch nodes, which the 0.3 um latch PMOS drive. Delays with 100 ps edges on A follow.

| corner | keepers | tPLH (ps) | tPHL (ps) |
|---|---|---|---|
| tt, 25 C | plan | 665.7 | 415.3 |
| tt, 25 C | fix | 949.3 | 547.3 |
| ss, 125 C, 1.08 V, 3.6 V | plan | 1377.5 | 1059.1 |
| ss, 125 C, 1.08 V, 3.6 V | fix | 2284.3 | 1799.5 |

The fix costs 43% (tPLH) and 32% (tPHL) at tt and 66% and 70% at ss in this trial. The ss plan figures are the same point as run case3 at 125 C and 3.6 V, built there by another route (a fixed netlist and option temp instead of circbyline and .temp), and they agree.

## Power-up

VDDH ramps from 0 V to 3.3 V in 10 us with VDDL and A at 0 V, at tt and 25 C. The final values are taken at 20 us and the VDDH current is the mean from 15 to 20 us. The figures come from run case1.

| keepers | MK1, MK2 W/L (um) | lat | lat_n | X | I(VDDH) | state |
|---|---|---|---|---|---|---|
| plan | 0.15/10, 0.15/10 | 3.3 V | 0.0 V | 3.3 V | 3.4 pA | valid |
| fix | 0.15/10, 0.15/10 | 0.0 V | 3.3 V | 0.0 V | 1.3 pA | valid |
| plan | 0.15/10, 0.3/10 | 3.3 V | 0.0 V | 3.3 V | 3.4 pA | valid |
| fix | 0.15/10, 0.3/10 | 3.3 V | 0.0 V | 3.3 V | 3.4 pA | valid |

Both arrangements power up valid with equal keepers at this corner, so this trial needs no unequal keepers there. The state that the fix arrangement picks follows the keeper ratio and flips when MK2 is widened, so it rests on small asymmetries. The plan arrangement ends with lat high in both pairs.
