Device parameters and the minimum input voltage
===============================================

This study fits the square law of the course slides 'Analysis of level shift
circuits' to the high-voltage devices of the LSCONV_X1 latch, evaluates the
slides' minimum input voltage (section 3, operating conditions) over several
widths of the latch PMOS, and sets it beside the lowest VDDL at which the
latch still switches in simulation. The differences are printed and gate
nothing (tulsync architecture, section Studies). All runs use the kit's PSP
models of sg13_hv_nmos and sg13_hv_pmos on schematic-level netlists, without
layout parasitics. Every figure below comes from the run of the section Runs.

Devices and corners
-------------------

The sweeps take the sizes of the LSCONV_X1 schematic. The run reads them from
the schematic, fails unless each pair is matched, and fails unless the
netlist of the sizing study draws MN1 and MN2 at the same size, since that
netlist carries the transient runs.

======  ============  ============  ==========  ==
device  role          model         W/L in um   ng
======  ============  ============  ==========  ==
MN1     pull-down     sg13_hv_nmos  3.20/0.45   4
MN2     pull-down     sg13_hv_nmos  3.20/0.45   4
MP1     latch PMOS    sg13_hv_pmos  0.30/0.50   1
MP2     latch PMOS    sg13_hv_pmos  0.30/0.50   1
======  ============  ============  ==========  ==

W is the total width of all fingers, as the kit's device takes it. The study
runs at three corners. The typical one is the locked corner
typ_1p20V_3p30V_25C. The two slow ones take the locked corner
slow_1p08V_3p60V_125C, once as it stands and once with its temperature set to
-40 C, and are named slow_1p08V_3p60V_125C and slow_1p08V_3p60V_m40C. The
models are the sections mos_tt and mos_ss of the kit's cornerMOShv.lib.

Square-law fit
--------------

Each device is swept from 0 V to VDDH of its corner in steps of 10 mV with
\|Vds| held at VDDH, source and bulk together. The fit follows the slides' own
current law, Id = K (W/L) (Vgs - Vth)^2, with no factor 1/2, and the same form
with \|Vgs| and \|Vth| for the PMOS. It is a least-squares straight line through
sqrt(Id) against \|Vgs|, from which K is the square of the slope divided by W/L
and \|Vth| is where the line meets zero.

The window lies 0.2 V to 0.7 V above a first guess of \|Vth|. The guess is the
point where the tangent of sqrt(Id) at its steepest point meets zero. The
window starts 0.2 V above it because closer in the subthreshold tail bends
sqrt(Id), and the PMOS residual then reaches 14%. It ends 0.7 V above it
because beyond that mobility degradation and velocity saturation bend the
NMOS curve, and a window to 1.0 V gives a 17% residual. The NMOS of the
latch works at a gate voltage of VDDL, which puts it about 0.25 V to 0.7 V
above threshold over the widths studied, so the window covers the part of
the curve that the formula uses. The window 0.3 V to 0.8 V fits the PMOS more
closely but leaves out the lower end of that range.

The residual is the largest distance of the fitted law from the swept
current over the window, in percent of the swept current. The run fails when
the current never rises, when the sweep ends short of the window, when the
window holds fewer than ten points or a current that is not positive, or
when the fitted threshold is not below the window.

=====================  ============  =========  ==========  ========  =============  ========  ===============
corner                 device        W/L in um  K in uA/V2  \|Vth|/V  window/V       residual  at \|Vgs| in V
=====================  ============  =========  ==========  ========  =============  ========  ===============
typ_1p20V_3p30V_25C    sg13_hv_nmos  3.20/0.45  61.80       0.5141    0.73 to 1.23   4.38%     0.73
typ_1p20V_3p30V_25C    sg13_hv_pmos  0.30/0.50  17.88       0.5546    0.77 to 1.27   4.86%     0.77
slow_1p08V_3p60V_m40C  sg13_hv_nmos  3.20/0.45  71.59       0.5813    0.83 to 1.33   12.72%    0.83
slow_1p08V_3p60V_m40C  sg13_hv_pmos  0.30/0.50  22.56       0.7006    0.91 to 1.41   3.70%     0.91
slow_1p08V_3p60V_125C  sg13_hv_nmos  3.20/0.45  39.13       0.5115    0.72 to 1.22   1.72%     0.72
slow_1p08V_3p60V_125C  sg13_hv_pmos  0.30/0.50  10.77       0.4820    0.70 to 1.20   5.88%     0.71
=====================  ============  =========  ==========  ========  =============  ========  ===============

Each window holds 50 points. The worst residual sits at the lower edge of the
window or one step above it in every case. The NMOS at -40 C bends most
there.

The run also fits the typical sweeps over neighbouring windows, which gives
the reasons above their figures.

==================  ============  ============
window above guess  sg13_hv_nmos  sg13_hv_pmos
==================  ============  ============
0.1 V to 0.6 V      3.74%         14.36%
0.2 V to 0.7 V      4.38%         4.86%
0.3 V to 0.8 V      4.63%         1.69%
0.2 V to 1.0 V      16.77%        6.46%
==================  ============  ============

Minimum input voltage
---------------------

The slides take the moment when the falling latch node has come down to
VDDH - \|Vthp|, where the opposite PMOS begins to conduct. The PMOS that
fights the pull-down then has the full VDDH on its gate and \|Vthp| across it,
in its linear region, and the NMOS is in saturation with VDDL on its gate.
The pull-down wins when

  (Vin)min = sqrt(Kp (W/L)p / (Kn (W/L)n) \|Vthp| (2 VDDH - 3 \|Vthp|)) + Vthn

The study evaluates it with the fitted K and \|Vth| of each corner, (W/L)n of
MN1 and the latch PMOS at seven widths and its length of 0.50 um. Kp comes
from the 0.30 um device at every width.

The swept figure is the lowest VDDL at which LSCONV_X1 switches, found as in
the bench vddl_min_lsconv_x1. A rises at 1 ns and falls at 41 ns with 100 ps
edges and follows VDDL, X carries 10 fF, and a step switches when X is above
90% of VDDH at 40 ns and below 10% of VDDH at 80 ns, each 39 ns after its
edge of A. One ngspice run bisects VDDL over 13 steps, from 1.8 V and 0.3 V
down to a resolution of 0.73 mV. The range reaches above the bench's 1.32 V
so that the widest PMOS still switches at its top. The netlist is that of the
sizing study, written by its own netlist writer with wp set to each width,
lp at 0.50 um and the keepers gated as in the schematic. At 0.30 um it is the
schematic of LSCONV_X1.

Every search runs at the bench's step of 100 ps and again at 50 ps. A figure
that moves by more than the resolution is flagged as moved. None moved, and
each pair agrees to the last printed digit.

To show where the two figures part, the run also solves the slides'
condition with the kit's models in place of the square law. One DC run at
each corner takes the current of each latch PMOS with VDDH on its gate and
\|Vthp| across it (I2 from the kit), sweeps the NMOS at VDDH - \|Vthp| on its
drain, and finds the gate voltage at which the two currents are equal
(balance). I2 from the law is the slides' Kp (W/L)p \|Vthp| (2 VDDH - 3
\|Vthp|) with the fitted values.

=====================  =========  ========  ========  =======  =======  ======  ======  =============  =============
corner                 Wp in um   I2 kit    I2 law    formula  balance  sweep   sweep   formula-sweep  balance-sweep
                                  in uA     in uA     in V     in V     100 ps  50 ps   in mV          in mV
=====================  =========  ========  ========  =======  =======  ======  ======  =============  =============
typ_1p20V_3p30V_25C    0.30       30.8      29.4      0.773    0.797    0.8522  0.8522  -80            -56
typ_1p20V_3p30V_25C    0.50       47.4      48.9      0.848    0.859    0.9160  0.9160  -68            -57
typ_1p20V_3p30V_25C    0.70       64.0      68.5      0.909    0.911    0.9694  0.9694  -61            -59
typ_1p20V_3p30V_25C    0.90       80.6      88.1      0.962    0.956    1.0163  1.0163  -55            -60
typ_1p20V_3p30V_25C    1.10       97.2      107.7     1.009    0.998    1.0595  1.0595  -51            -61
typ_1p20V_3p30V_25C    1.35       118.4     132.1     1.062    1.048    1.1093  1.1093  -47            -62
typ_1p20V_3p30V_25C    1.60       139.2     156.6     1.111    1.093    1.1555  1.1555  -44            -63
slow_1p08V_3p60V_m40C  0.30       37.3      48.3      0.889    0.882    0.9328  0.9328  -43            -50
slow_1p08V_3p60V_m40C  0.50       56.1      80.6      0.979    0.938    0.9899  0.9899  -11            -52
slow_1p08V_3p60V_m40C  0.70       75.2      112.8     1.052    0.986    1.0397  1.0397  +12            -54
slow_1p08V_3p60V_m40C  0.90       94.3      145.0     1.115    1.030    1.0852  1.0852  +30            -55
slow_1p08V_3p60V_m40C  1.10       113.4     177.2     1.171    1.071    1.1276  1.1276  +44            -56
slow_1p08V_3p60V_m40C  1.35       137.7     217.5     1.235    1.121    1.1774  1.1774  +58            -57
slow_1p08V_3p60V_m40C  1.60       161.6     257.8     1.293    1.166    1.2243  1.2243  +69            -58
slow_1p08V_3p60V_125C  0.30       18.0      17.9      0.765    0.781    0.8728  0.8728  -107           -92
slow_1p08V_3p60V_125C  0.50       28.6      29.9      0.839    0.848    0.9445  0.9445  -105           -96
slow_1p08V_3p60V_125C  0.70       39.2      41.8      0.899    0.904    1.0017  1.0017  -102           -98
slow_1p08V_3p60V_125C  0.90       49.7      53.8      0.951    0.951    1.0515  1.0515  -100           -100
slow_1p08V_3p60V_125C  1.10       60.2      65.7      0.997    0.994    1.0961  1.0961  -99            -102
slow_1p08V_3p60V_125C  1.35       73.6      80.7      1.050    1.043    1.1467  1.1467  -97            -103
slow_1p08V_3p60V_125C  1.60       86.8      95.6      1.098    1.088    1.1928  1.1928  -95            -105
=====================  =========  ========  ========  =======  =======  ======  ======  =============  =============

Both figures rise with the PMOS width, as the slides find. The formula
follows the square root of Wp, and over the widths studied it rises by 338 mV
at the typical corner against 303 mV in the sweep.

Where the formula and the sweep part
------------------------------------

The difference splits into two parts that the balance column separates.

The balance lies 50 mV to 63 mV below the sweep at the typical corner and at
-40 C, and 92 mV to 105 mV below it at 125 C, nearly the same at every width.
This is the difference between the two conditions. The slides ask only that
the falling node reaches VDDH - \|Vthp|, where the opposite PMOS starts to
conduct. The sweep asks that the latch completes its flip and the output
stage passes 90% of VDDH within 39 ns. At VDDH - \|Vthp| the opposite PMOS
carries almost no current, so more gate drive on the NMOS is needed to finish
in time, and most at 125 C, where the PMOS is weakest.

The formula lies apart from the balance because the square law misses the
PMOS current in the slides' bias. The fit takes Kp in saturation 0.2 V to
0.7 V above threshold, but the formula uses it with VDDH on the gate, about
3 V above threshold, in the linear region. At -40 C the law overstates I2 by
30% at 0.30 um and by 60% at 1.60 um, and the formula rises up to 127 mV
above the balance. At the typical corner and at 125 C the law is within 5% at
the narrowest PMOS, but the kit's current per unit width falls as the PMOS
widens, from 103 uA/um at 0.30 um to 87 uA/um at 1.60 um at the typical
corner, while the law scales Kp of the 0.30 um device with W. The formula
then moves from 24 mV below the balance at 0.30 um to 18 mV above it at
1.60 um.

At the typical corner and at 125 C the two parts have opposite signs at the
wide end, and the formula stands 44 mV to 107 mV below the sweep. At -40 C
the square-law part wins above 0.60 um, and the formula stands up to 69 mV
above the sweep. Over all three corners the formula stays within 110 mV of
the sweep, which suits a first sizing of the latch PMOS but not a check of
the specification's lowest VDDL.

LSLC_X1 with its long-L path
----------------------------

In LSLC_X1 the wide pull-up MPF1 is off while its node is high, and the node
is held through the long-L PMOS MPW1 (0.30/2.00 um, gate on VSS) in series
with MP1. The formula with MPW1 as the latch PMOS, and the sweep of LSLC_X1
at the sizes chosen by the sizing study, judged on X alone, give the
following.

=====================  =========  =======  ======  ======  =============
corner                 W/L in um  formula  sweep   sweep   formula-sweep
                                  in V     100 ps  50 ps   in mV
=====================  =========  =======  ======  ======  =============
typ_1p20V_3p30V_25C    0.30/2.00  0.643    0.6955  0.6955  -52
slow_1p08V_3p60V_m40C  0.30/2.00  0.735    0.8017  0.8017  -66
slow_1p08V_3p60V_125C  0.30/2.00  0.638    0.6926  0.6926  -54
=====================  =========  =======  ======  ======  =============

The formula predicts that LSLC_X1 switches 127 mV to 154 mV lower than
LSCONV_X1 with its 0.30 um PMOS at the same corner, since its fighting PMOS
has a W/L of 0.15 against 0.60. The sweeps put the gap at 131 mV to 180 mV,
and the formula stands within 66 mV of the LSLC_X1 sweep. The formula
leaves out MP1 in series and takes Kp of the 0.50 um PMOS for a 2.00 um
length, so this row is a rough prediction only.

Hand check
----------

At the typical corner and Wp = 0.30 um the fitted values are Kn = 61.80
uA/V2, Vthn = 0.5141 V, Kp = 17.88 uA/V2 and \|Vthp| = 0.5546 V, with
(W/L)n = 3.20/0.45 = 7.111, (W/L)p = 0.30/0.50 = 0.600 and VDDH = 3.3 V.

- Kp (W/L)p / (Kn (W/L)n) = 10.73 / 439.5 = 0.02441.
- \|Vthp| (2 VDDH - 3 \|Vthp|) = 0.5546 x (6.600 - 1.664) = 0.5546 x 4.936 =
  2.738 V2.
- The product is 0.06683 V2, and its square root is 0.2585 V.
- (Vin)min = 0.2585 + 0.5141 = 0.7726 V, which the table prints as 0.773 V.

A factor of two would show. With the 1/2 of the textbook law in the NMOS fit
only, Kn doubles and the result is 0.697 V. With a stray factor 2 under the
root, as from the 2 Kp of the slides' linear current left uncancelled, it is
0.880 V. A swapped sign of Vthp gives 2 VDDH + 3 \|Vthp| in the bracket and
0.849 V, or no root at all where \|Vthp| enters negative throughout. The same
hand value stands as a test case with round numbers, 1.1 V from a ratio of
0.16, \|Vthp| of 0.5 V and VDDH of 3.0 V.

Runs
----

The study runs from the repository root with PDK_ROOT set, and ``make
devices``, which ``make test`` runs, gives the same command, so that CI prints
both tables on every run:

  tclsh study/devices/run.tcl build/study/devices

It writes one folder per ngspice run under build/study/devices/runs, each
with its deck, the kit's .spiceinit and the log, and writes the tables to
build/study/devices/tables.txt. It keeps two single-threaded ngspice runs
going at once, or the count that STUDY_JOBS sets. It exits 1 when a run
fails, a figure is missing or a fit cannot be made, and 0 otherwise, whatever
the differences.

Every figure above comes from the run made on 2026-12-21 with the command
above and STUDY_JOBS unset. It made 54 ngspice runs, three Id-Vgs sweeps, 48
searches of the lowest VDDL and three balance runs, in 1 min 52 s of wall
time while other work shared the machine's eight cores. An earlier run of the
same 54 ngspice runs, pinned to two cores with taskset -c 2,3, took 2 min 16 s
and printed the same figures. Its table had no current columns yet.

Not run here are mismatch samples, the extracted netlists, the sf and fs
corners, the slow corner at 3.0 V and the formula's variation with VDDH and
with \|Vthp|, which the slides also examine. The sign-off row of the lowest
VDDL runs on the layout netlist at other corners and is not compared here.
