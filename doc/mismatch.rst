====================================
picotau all-pass core under mismatch
====================================

1 Mismatch runs
===============

Mismatch is simulated with the kit's mismatch sections at tt, 40 samples
with the fixed seeds 1 to 40, on the ideal-bias allpass_core with the
ac_core bench (all-pass data sheet, Section 5). The kit gives every
npn13G2 instance a 10 % area sigma whatever its Nx, every cap_cmim
instance 1 %, and every hv MOS a threshold sigma of 7 mV um (nmos) or
4.5 mV um (pmos) over the square root of its area. `signoff sim
signoff/delay_line.toml ac_core --schematic --corner tt --samples 40` makes
the runs, and the rows below hold them in CI.

=========================  ===================  =================  ==============================
Row                        Figure               Limit              Statistic
=========================  ===================  =================  ==============================
core_flatness_mismatch     ac_core.mag_dev_db   at most 1.0 dB     every sample
core_lf_gain_mismatch      ac_core.lf_gain      0.89 to 1.12       every sample
core_dead_halves_mismatch  ac_core.dead_halves  0                  every sample
core_delay_spread          delay_500hz_us       at most 0.0267     sigma over mean, stretch
=========================  ===================  =================  ==============================

ac_core counts a half as latched dead when its right or left capacitor
node lies under 0.1 V at the operating point (dead_halves). At tt the normal
nodes sit at about 0.44 V (right) and 0.54 V (left), and the two dead
states found so far sit at 5 mV (right capacitor) and 45 mV (left capacitor). The bench also
prints the signed magnitude at the plan's f0 (gain_f0_db) and at 4 kHz
(gain_4k_db), which the unit-count study of Section 5 fits.

The latch_core bench holds the start-up and overload cases at every
corner. It switches supply and bias on at zero with every node at 0 V
(transient with uic), and at 4 ms drives three 1 kHz cycles at ten times
the plan's clip level (1.03 uA peak on the 110 us plan), which drives a
capacitor node to a few millivolts. At 3.9 ms and at 12 ms it compares the four
capacitor nodes with the operating point and counts dead halves. Its rows
are core_startup_dead, core_overload_dead, core_startup_offset and
core_overload_offset (at most 10 mV).

2 The failure of the first core
===============================

The first core had the left integrator tl_lossless at 4 units a device.
The first 40-sample run was repeated with the mismatch sections chosen
case by case, on the plan of commit 4e79756 (I_0 = 25.28 nA,
I_bias/I_0 = 2/3), with ngspice runs made outside signoff from the decks
that signoff writes (seed N for sample N). The first case reproduces the
signoff run of that plan (sample 3 reads 59.31 us and 13.60 dB in both).
The cases are listed below. A half counts as dead when a capacitor node
lies under 0.1 V at the operating point, and every dead half of these runs
had v(cap_r) near 5.4 mV and v(cap_l) at 0.63 to 0.64 V, one half a sample,
on either side.

=========================================  ========  ============  ================  ================  ========
Mismatch applied                           Within    Samples with  delay_500hz_us    lf_gain           lf_gain
                                           1 dB      a dead half   (us)                                sigma
=========================================  ========  ============  ================  ================  ========
all (kit's mismatch sections)              17 of 40  7             49.93 to 131.11   0.694 to 1.157    0.129
npn13G2 only                               24 of 40  4             51.20 to 132.90   0.700 to 1.234    0.118
hv MOS, resistors and capacitors only      40 of 40  0             107.52 to 114.85  0.959 to 1.024    0.018
all, tl_lossless units without mismatch    40 of 40  0             106.54 to 114.89  0.921 to 1.062    0.035
all, splitter units without mismatch       23 of 40  5             1.65 to 128.08    0.745 to 1.144    0.109
=========================================  ========  ============  ================  ================  ========

The mismatch of an instance was switched off with the kit's instance
parameter mm_ok=0 of npn13G2, on a copy of the unit array used only in
tl_lossless (its rail device Q6 kept its mismatch) or only in tl_splitter.
An instance without mismatch draws no random number, so a seed does not
give the same sample in two cases, and the cases compare as statistics
only. The runs took 170 to 210 s a case at four runs at a time. The figures
agree with the first run of the plan of commit adbb123 (17 of 40 within
1 dB, 8 dead, lf_gain sigma 0.10 for npn13G2 alone): the mismatch of the
left loops alone accounts for the dead halves and for most of the lf_gain
spread, and the 78-unit right loops with every other device mismatched
keep every sample within 1 dB.

Sample 36 of the last case read a delay of 1.65 us at 500 Hz (mag_dev_db
2.57 dB, lf_gain 0.745) with every capacitor node at 0.48 to 0.51 V, a
failure that the dead-half figure does not count. It was not analysed
further. No such sample appeared on the mended core (Section 4.3).

3 Mechanism of the dead half
============================

3.1 Loss of the lossless integrator
-----------------------------------

tl_lossless cancels the loss of its translinear loop with Q7, which draws
a copy of I_out out of the input node, against Q5, which sinks a copy of
I_0 from the capacitor. With the areas A of the devices,

    tau dY/dt = lambda (X - I_bias) + epsilon Y
    lambda = A3 A4 / (A1 A2),   epsilon = (A3 A7 / A1 - A5) / A2

so Q2 and Q4 drop out of the loss, and epsilon = e3 + e7 - e1 - e5 for
small area errors e. With 10 % a unit and N units a device, the loss has a
sigma of 0.2/sqrt(N) by hand. A half whose loss is positive integrates
away from its rest point. Two halves in the all-pass give a flat gain of
1 + epsilon_p + epsilon_n at low frequency, and the loss reaches in to
200 Hz because its pole sits at epsilon/(2 pi tau_l), 290 Hz at 10 %.
The lf_gain sigma of the unit-count study gives 0.18/sqrt(N) to
0.22/sqrt(N) from 8 to 32 units (Section 5), about the hand value.

3.2 DC solutions of one half
----------------------------

The DC solutions of a half were found by holding its left capacitor node
with a voltage source and sweeping it (ngspice .dc from 0.40 V to 0.70 V,
on the deck of sample 3 and on the nominal deck). The current that the
circuit drives into the node is zero at each solution, and a solution is
stable where that current falls through zero. The solutions are listed
below.

=======================  ==================  ==================  ==================
Deck                     Normal state (V)    Unstable (V)        Dead state (V)
=======================  ==================  ==================  ==================
nominal, tt              0.535               none                none
sample 3, p half         0.548               0.563               0.645
=======================  ==================  ==================  ==================

Above the normal state the right integrator turns off (v(cap_r) falls from
0.44 V to 5 mV once Y passes I_in,x), and with X = 0 the left capacitor
current is I_0 (epsilon - lambda I_bias/Y). In the nominal half this
current stays negative, at least 2.4 nA (0.094 I_0) under zero near
0.60 V, and above 0.62 V Q4 saturates and pulls it further down. A loss of
about +0.094 therefore gives the dead solution, and the nominal circuit has
one solution only. In sample 3 the current is 5.9 nA higher over the whole
region (a loss of +0.23), so it crosses zero twice, and the normal state
keeps a basin of 15 mV (a factor 1.8 in Y). lf_gain at 4 units shows a
loss sigma of about 0.07 (the samples with a dead half left out), which
puts 9 % of the halves past 0.094, about 7 of 80, as in the run of Section
2.

3.3 Overload and start-up
-------------------------

latch_core on the nominal first core (the netlists of commit cab7469 and
the bias of the same plan, run outside CI at tt) read no dead half after
start-up from zero and none after the overload burst, with every
capacitor node within 3 uV of its operating point. The dead state is not
reached in the nominal circuit, because it does not exist there (Section
3.2). On the mended core the same bench is a row at every corner (Section
4.3).

4 Mend
======

4.1 Attempts
------------

The attempts are listed below. Each was run with ac_core at tt and 40
samples on the 110 us plan with 78 right units. The delay sigma is sigma
over mean of delay_500hz_us, and the dynamic range is the dr_core figure
(all-pass data sheet, Section 8) at ss_cold_highv, the lowest corner.

===  ==============================  ========  ======  ==============  =====  ==========  =============
No.  Left loops                      Within    Dead    lf_gain         Delay  Worst       DR at
                                     1 dB      halves  (sigma)         sigma  mag_dev_db  ss_cold_highv
===  ==============================  ========  ======  ==============  =====  ==========  =============
0    tl_lossless, 4 units            17 of 40  7       0.694 to 1.157  n.a.   13.60 dB    56.14 dB
1    tl_lossless, 16 units           32 of 40  0       0.855 to 1.220  3.7 %  1.72 dB     not run
                                                       (0.078)
2a   tl_lossless_ab, PMOS 3/3 um     36 of 40  2       0.021 to 1.069  n.a.   26.27 dB    not run
2b   tl_lossless_ab, PMOS 1/30 um    39 of 40  0       0.914 to 1.070  6.2 %  1.085 dB    55.13 dB
                                                       (0.036)
3    tl_lossless, 32 units           39 of 40  0       0.895 to 1.109  3.1 %  1.006 dB    56.50 dB
                                                       (0.060)
===  ==============================  ========  ======  ==============  =====  ==========  =============

Row 0 is the signoff run of commit 4e79756 (dr_core figure of the same
commit). Row 1 used the emitted netlists of commit 4e79756 with the left
array redrawn to 16 units by hand in a copy outside the repository. Rows
2a and 2b ran on branch attempt-sink-mirror (2a on a hand copy, 2b on the
tool's netlists of that branch, I_0 = 25.52 nA), whose dr_core runs read
57.07 dB at tt, 55.89 dB at ss_cold, 57.84 dB at ff_hot and 58.87 dB at
ff_hot_lowv. Row 3 is the tool's plan of commit e6b95eb with M_right at
40/10 um, and its dr_core runs read 57.82 dB at tt, 57.37 dB at ss_cold,
59.09 dB at ff_hot and 59.97 dB at ff_hot_lowv. Every attempt met the
ac_core rows at every corner on the nominal circuit (2b and 3 were run at
all five corners, 1 at tt only).

More units remove the dead state and narrow the flat gain, at 0.2/sqrt(N).
At 16 units lf_gain still spans 0.855 to 1.220. The second attempt,
tl_lossless_ab (kept on branch attempt-sink-mirror), replaces Q5 and Q7 by
a capacitor sink that follows 1/I_out: a follower Q_j from a two-V_BE
reference at I_bias onto the capacitor, whose collector current a PMOS
mirror copies into an npn13G2 mirror of gain 1 + I_0/I_bias. Every term at
the capacitor then follows 1/Y, so mismatch moves only the rest value of X
and the loss is zero by construction. Its first form had a second operating
point with Q2 off and the left capacitor at 45 mV (samples 36 and 40),
because the fast mirror could sink more than the follower Q3 can source.
Long PMOS devices (1/30 um) bound the sink, and the forced sweep of Section
3.2 then found one solution for sample 40. That form met every row at
every corner and the lf_gain spread fell to 0.036, but the sink mirror adds
its shot noise at a gain of 2.5 to the left capacitor, which raised the
A-weighted input noise by 13 % (88.8 to 100.6 pA at tt) and took the
dynamic range to 55.13 dB at ss_cold_highv and 55.89 dB at ss_cold, under
the 56 dB row that the core met before. The mirror's lag also adds 1.68 pF
to the left node at tt. This form was therefore not taken.

The third attempt, 32 units a device in the left loops, was taken. The
tool sizes the left loops of the core from the loss sigma (Section 6) and
emits them as tl_lossless_left, while the leaf cell tl_lossless keeps its 4
units and its layout.

4.2 Systematic magnitude
------------------------

With 32 left units the nominal core at tt read lf_gain 0.978 and
gain_4k_db -0.147 dB. The low-frequency shelf comes from the loss of the
left loops, whose base currents grow at the lower current density (the
nominal loss is about -1.1 % a half), and a flat mirror ratio cannot move
it without adding the same error at f0. The dip near f0 follows the
band-pass gain, which M_right sets without output offset, because both
halves change together. M_right was widened by 1 % (40.4/10 um), which
moved the figures below.

The figures of the two M_right widths are listed below (ac_core, tt and
the worst corner, and 40 samples at tt).

=================================  ===============  ===============
Figure                             M_right 40/10    M_right 40.4/10
=================================  ===============  ===============
gain_4k_db, tt                     -0.147 dB        +0.007 dB
gain_f0_db, tt                     -0.086 dB        +0.080 dB
lf_gain, tt                        0.978            0.977
mag_dev_db, tt                     0.203 dB         0.197 dB
mag_dev_db, worst corner           0.306 dB         0.286 dB
                                   (ss_cold)        (ss_cold)
delay_500hz_us, tt                 110.48 us        111.53 us
mag_dev_db, 40 samples             0.096 to         0.076 to
                                   1.006 dB         1.102 dB
mean of gain_4k_db, 40 samples     not printed      +0.131 dB
=================================  ===============  ===============

The worst sample of 40 moved from 1.006 dB (sample 7, -1.006 dB at 4 kHz)
to 1.102 dB (sample 17, +1.103 dB at 4 kHz), because the random spread at
4 kHz (sigma 0.48 dB) is larger than the systematic part that was removed.
The change was kept, since it lowers the predicted worst of 40 by the
systematic part (Section 6) and leaves the gain trim its full range.

4.3 Mended core
---------------

The mended core (commit of this data sheet) meets every ac_core row at
every corner on the schematic, and at 40 samples at tt it reads the
figures below. The flatness row is missed by one sample, which is listed
in signoff/pending.

=======================  ====================  ==================  ===============
Figure                   Range of 40 samples   Sigma               Row
=======================  ====================  ==================  ===============
mag_dev_db               0.076 to 1.102 dB     0.271 dB            missed (1 of 40)
lf_gain                  0.893 to 1.110        0.060               met
dead_halves              0                     0                   met
delay_500hz_us           104.8 to 121.0 us     3.47 us (3.1 %)     stretch, missed
gain_f0_db               -0.826 to 1.113 dB    0.463 dB            none
gain_4k_db               -0.846 to 1.103 dB    0.482 dB            none
=======================  ====================  ==================  ===============

latch_core at every corner on the same netlists (signoff sim, schematic)
read no dead half after start-up and after the overload burst, with every
capacitor node within 8 uV of its operating point (0.9 to 7.2 uV at the
five corners), while the burst took a capacitor node to 0.8 to 4.2 mV.

5 Unit-count study
==================

The study ran `tclsh tool/study.tcl run --left L --right R --samples 40`,
which emits the 110 us plan with the given unit counts (tool options
--units-left and --units-right) and runs ac_core at tt, 40 samples, and
`tclsh tool/study.tcl table` made the table and the fits. `make study`
runs the left series. The runs are on the core of commit e6b95eb
(32-unit left loops by default, M_right at 40.4/10 um), except the row of
16 left units, which is attempt 1 of Section 4.1 (commit 4e79756, M_right
at 40/10 um). The figures of every run are listed below, mean, sigma and
worst of 40 samples.

====  =====  ========================  ========================  ====================  ========================  ==========
Left  Right  mag_dev_db (dB)           lf_gain                   delay_500hz_us (us)   gain_4k_db (dB)           Samples
N     N      mean   sigma  worst       mean   sigma  worst       mean   sigma  worst   mean    sigma  worst      dead half
====  =====  ========================  ========================  ====================  ========================  ==========
4     20     1.173  0.671  3.233       0.994  0.147  1.319       113.6  7.47   96.6    0.186   0.861  2.430      0
4     40     1.330  1.508  9.468       0.995  0.146  0.684       111.9  11.49  57.0    -0.119  1.701  -9.543     1
4     78     3.327  4.582  17.32       0.959  0.127  0.690       104.5  25.41  50.4    -2.495  5.022  -17.45     8
8     78     0.760  0.467  1.984       0.977  0.096  1.257       113.4  5.81   98.4    0.031   0.555  1.477      0
12    78     0.707  0.394  1.752       1.025  0.090  1.224       111.9  4.09   102.3   0.276   0.526  1.444      0
16    78     n.a.   n.a.   1.723       n.a.   0.078  1.220       n.a.   4.10   120.6   n.a.    n.a.   n.a.       0
24    78     0.585  0.337  1.629       0.989  0.071  0.829       111.7  3.36   102.5   0.076   0.430  0.918      0
32    20     0.643  0.324  1.308       0.973  0.058  0.862       112.5  3.72   122.8   -0.015  0.587  -1.276     0
32    40     0.555  0.333  1.356       0.994  0.054  0.864       112.4  3.24   120.4   0.141   0.514  1.358      0
32    78     0.543  0.271  1.102       1.000  0.060  1.110       111.3  3.47   121.0   0.131   0.482  1.103      0
====  =====  ========================  ========================  ====================  ========================  ==========

The left series shows the loss of Section 3.1. With the lf_gain sigma of
the rest of the core (0.035, Section 2) taken out in power, the loss sigma
of one half times sqrt(N) reads 0.18 (8 units), 0.20 (12), 0.20 (16),
0.22 (24) and 0.20 (32), against 0.20 by hand. Only 32 units keep lf_gain
inside 0.89 to 1.12 in all 40 samples, and only 24 and 32 units bring the
delay sigma near the 2.67 % of the stretch row. At 4 units the count of
dead samples follows the draw (0, 1 and 8 at 20, 40 and 78 right units),
because a right-loop count changes the random numbers that the left loops
receive.

The right series at 32 left units gives the fits below, against the hand
count of the all-pass data sheet (Section 4.1), where e is the relative
error of the magnitude at f0, e = 10^(gain_f0_db/20) - 1.

==============================  ================  ==========================
Fit                             Measured          Hand
==============================  ================  ==========================
sigma(e)^2 = a/N + b, a         0.0550            0.07 (0.10 by the coarser
                                                  count)
sigma(e)^2 = a/N + b, b         2.40e-3           3.1e-4
sigma(gain_4k_db)^2, a4         3.046 dB^2        none
sigma(gain_4k_db)^2, b4         0.1915 dB^2       none
==============================  ================  ==========================

The right-loop term a lies near the hand value, but b is eight times the
hand count of the MOS mirrors, because the loss of the left loops (sigma
0.035 a half at 32 units) and the delay difference of the two halves act
near f0 as well. At 78 units b makes 77 % of sigma(e)^2, so more right
units buy little, and the random gain near f0 is left to the gain trim.

6 Flatness model of the tool
============================

The tool predicts the untrimmed worst of 40 samples from the fit of
gain_4k_db (tool data sheet, Section 10). For the 110 us plan at 78 right
units it printed 1.29 dB (0.086 dB mean and 2.5 x 0.480 dB), against
1.10 dB read by the 40-sample run of the same plan. At 20 and 40 right
units the model gives 1.55 dB and 1.38 dB, against 1.31 dB and 1.36 dB.
With the gain trim this figure is printed as flatness_untrimmed_db, and
the plan is judged on the trimmed figure of Section 7.4.

7 Flat part and the gain trim
=============================

7.1 What the trim cannot move
-----------------------------

The gain trim scales the band-pass term of both halves (all-pass data
sheet, Section 9), so it removes a gain error near f0 but not a flat
error, which shows at 200 Hz at every code. On the 32-unit core of
Section 4.3 the 40 samples were trimmed offline first, by scaling
1 - H of each sample's response until its 4 kHz magnitude met its
200 Hz magnitude (H(20 Hz) taken as the flat gain). The estimate read
1.07 dB worst trimmed against 1.10 dB untrimmed, because the 200 Hz
magnitude itself had a sigma of 0.52 dB. The first run with the trim
built (M_copy 2.6 % wide, 78 right and 32 left units) read 1.54 dB worst
with lf_gain 0.914 to 1.190, two samples past each row.

7.2 Groups of the flat error
----------------------------

The 40 samples were run again with the mismatch of one group of devices
at a time, every other kit instance of the core at mm_ok=0, on the plan
of Section 4.3 (a helper's signoff sim runs in build/flat_study). A run
with no mismatch at all read the nominal response in all 40 samples. The
seeds are not paired between cases, and a sigma of 40 samples carries
about 11 %. The cases are listed below, with M the 4 kHz magnitude
against the 200 Hz magnitude.

=========================================  ==========  ================  =======  =======  =======
Mismatched group                           lf_gain     lf_gain           200 Hz   4 kHz    M
                                           sigma       range             sigma    sigma    sigma
                                                                         (dB)     (dB)     (dB)
=========================================  ==========  ================  =======  =======  =======
splitter npn13G2 units (4)                 0.0283      0.927 to 1.047    0.251    0.252    0.019
left loops (32) and their rail devices     0.0488      0.882 to 1.111    0.433    0.219    0.215
right loops (78), Q_double and Q_copy      0.0003      0.977 to 0.978    0.002    0.201    0.202
M_input and M_feed (20/2 um)               0.0180      0.938 to 1.012    0.160    0.153    0.008
M_diode, M_right and M_copy                0.0105      0.953 to 0.996    0.093    0.136    0.173
M_sum and M_out                            0.0034      0.970 to 0.983    0.030    0.030    0.000
Y mirror and the NMOS cascodes             0.0004      0.977 to 0.979    0.003    0.005    0.002
cap_cmim                                   0.0000      0.978             0.000    0.000    0.000
all (build/study/l32_r78)                  0.0602      0.893 to 1.110    0.523    0.482    0.293
=========================================  ==========  ================  =======  =======  =======

The root-sum-square of the group sigmas of lf_gain is 0.0603. The left
loops give 65 % of the variance of the flat gain, the splitter 22 % and
the PMOS input mirror 9 %, and the last two are purely flat (M sigma
0.019 and 0.008 dB). The right loops give no flat error and a 4 kHz error
that the trim removes. The splitter's flat error follows the ratio of Q5
to Q4, which sets I_in,p - I_in,n against I_in: at 4 units a device the
ratio has a sigma of 7 %, and half of it reaches the output.

7.3 Mend
--------

The counts were moved from the right loops to the flat part: the left
loops to 80 units, the splitter to 32 units, and M_input and M_feed to
40/4 um, which keeps their V_SG and quarters their threshold variance.
The right loops fall to 28 units, which the trim range allows (all-pass
data sheet, Section 9.2). An attempt that gave Q2 and Q4 of the left
loops fewer units than Q1, Q3, Q5 and Q7 (80 and 24) read lf_gain sigma
0.095, a nominal lf_gain of 0.966 and a delay sigma of 4.0 %, because the
loss epsilon = (A3 A7/A1 - A5)/A2 is scaled by the loss devices over
Q2, so the left devices stay equal.

7.4 Trimmed core at 40 samples
------------------------------

The 110 us plan of the tool (80 left, 26 right and 32 splitter units,
6 trim bits) read the figures below at 40 samples, tt, in the signoff run
of the 2-core CI of commit a4843f6, with the device capacitance of
Section 7.5. The plan before that refit (commit 8fb0a08, own run
build/trim6) read 0.026 to 0.517 dB trimmed and 0.053 to 1.185 dB
untrimmed on the same seeds.

=========================  ====================  ===========  ==================
Figure                     Range of 40 samples   Sigma        Row
=========================  ====================  ===========  ==================
mag_dev_db (trimmed)       0.023 to 0.537 dB     0.156 dB     met
mag_dev_untrimmed_db       0.057 to 1.156 dB     0.275 dB     stretch, 3 past
lf_gain                    0.946 to 1.044        0.028        met
gain_200hz_db              -0.481 to 0.376 dB    0.243 dB     none
gtrim_code                 13 to 49              9.6 codes    none
gtrim_gain_pct             -5.91 to 5.29 %       2.99 %       none
gtrim_residual_steps       -0.55 to 0.53         0.30         met
dead_halves                0                     0            met
delay_500hz_us             102.3 to 117.6 us     3.57 us      stretch, missed
                                                 (3.25 %)
iout_offset_na             -7.11 to 4.54 nA      2.50 nA      none
=========================  ====================  ===========  ==================

The worst trimmed sample is sample 39 (code 31, -0.48 dB at 200 Hz), and
the worst untrimmed samples are 18 (1.156 dB), 10 (1.140 dB) and 6
(1.001 dB). The 200 Hz magnitude has a mean of -0.130 dB. The same plan
with 28 right units and 5 bits (build/trim4), where the seeds fall on
other devices, read 0.025 to 0.737 dB trimmed, 0.041 to 1.116 dB
untrimmed and lf_gain 0.924 to 1.081, with a 200 Hz sigma of 0.273 dB.
The tool predicts the trimmed worst of 40 samples as

    n x 0.11 dB + 2.5 sqrt(n) sigma_t + half a step,
    sigma_t^2 = 5.0/N_left + 0.252/N_splitter + 0.016 dB^2

for n sections, which gives 0.895 dB for this plan against 0.537 and
0.737 dB read. The constants are listed in tool/picotau/constants.tcl
with their runs (trim_flat_*). The left-loop term is the mean of two
estimates, 6.00 from the left group alone at 32 units and 4.05 from the
run at 28 right units.

The gain the search applied has a sigma of 2.99 %, which sets the range
of the trim (gtrim_sigma_b in the tool, all-pass data sheet, Section 9.2).
Its largest excursions, -5.9 % and +5.3 %, leave about 4 % of the
range unused. The untrimmed delay spread (3.25 %) is over the 2.67 % of
the stretch row and over the 2.55 % of the 32-unit core, because the trim
matches the magnitude, and the left-loop loss and the right loops move
the delay and the magnitude by different shapes. The delay trim comes
with ptat_bias.

7.5 Unit-count study with the trim
----------------------------------

make study ran the five plans below at 40 samples, tt, with the gain
trim finding its code in each sample, on commit 8fb0a08 (build/study,
one plan after another on six cores). Each plan is the tool's 110 us plan
with the left and right unit counts given, and every other count as in
the product. The columns are the trimmed and untrimmed worst of 40
samples, the sigma of lf_gain, the mean and sigma of the 200 Hz magnitude,
the sigma of the gain that the search applied and the sigma of the delay
at 500 Hz.

=====  =====  =======  =========  =======  ============  =======  =======  =======
Left   Right  Trimmed  Untrimmed  lf_gain  200 Hz mean   200 Hz   Gain     Delay
units  units  worst    worst      sigma    (dB)          sigma    sigma    sigma
              (dB)     (dB)                              (dB)              (us)
=====  =====  =======  =========  =======  ============  =======  =======  =======
48     26     1.282    1.244      0.0561   -0.026        0.486    3.05 %   3.08
80     14     0.792    1.323      0.0334   -0.190        0.297    3.37 %   3.38
80     26     0.517    1.185      0.0277   -0.130        0.244    3.06 %   3.61
80     52     0.798    1.197      0.0289   -0.193        0.255    1.90 %   2.61
128    26     1.001    1.154      0.0336   -0.237        0.301    2.49 %   3.20
=====  =====  =======  =========  =======  ============  =======  =======  =======

Fits of sigma^2 = a/N + b over the three right counts at 80 left units
gave the figures below. The gain the search applies is the range that the
trim needs, and the tool keeps its own constants, which are larger at 26
units (3.15 % against 2.73 % from the fit and 3.06 % read).

=========================  =========================  =========================
Quantity                   Fit                        Tool (constants.tcl)
=========================  =========================  =========================
gain applied, fraction     0.01382/N_R + 2.15e-4      0.0122/N_R + 5.25e-4
4 kHz magnitude (dB)       0.482/N + 0.0499           flat_sigma_a, flat_sigma_b
                                                      (Section 6)
=========================  =========================  =========================

Over the left counts at 26 right units the 200 Hz sigma fits
12.35/N_L - 0.0407 dB^2, with a negative intercept, and is not taken
into the tool. The tool's left term, 5.0/N_L with 0.252/N_splitter and
0.016 dB^2, gives 0.294 dB at 80 left units against 0.244 to 0.297 dB
read at the three right counts, but 0.358 dB at 48 units against 0.486
dB read and 0.251 dB at 128 units against 0.301 dB read. The nominal
flat loss also grows with the left count: the 200 Hz magnitude of the
nominal core (sample 0) read -0.090 dB at 48, -0.168 dB at 80 and -0.257
dB at 128 left units, with lf_gain 0.990, 0.981 and 0.971, which fits a
lower beta at the lower current density of each unit. The copy ratio of
1.019 (all-pass data sheet, Section 9.5) and trim_flat_systematic of
0.11 dB are centred on 80 left units, so the tool predicted 0.79 dB for
the 128-unit plan against 1.001 dB read. The pending row
picotau:flat-loss-left-count holds this until the flat loss and the left
term are modelled against the left count.

The same runs fitted equation (2) with free tau_l and tau_r and a
constant delay to the nominal response of each plan. The fitted device
capacitance and delay are listed below.

=====  =====  ================  =================  ============
Left   Right  Left node, a      Right node, total  Node delay
units  units  unit (fF)         (pF)               (us)
=====  =====  ================  =================  ============
48     26     5.68              1.504              3.06
80     14     5.36              1.250              3.48
80     26     5.52              1.579              3.24
80     52     5.74              2.421              3.43
128    26     5.18              1.744              3.02
=====  =====  ================  =================  ============

The tool takes 5.50 fF a left unit and 6.21 fF a right unit with a fixed
0.80 pF on the right node (the slope and intercept over 14, 26 and 52
right units), and 3.17 pF behind the node delay, 3.27 us at the
product's I_0. The node delay was 1.90 us on the plan of commit a156293,
with the 20/2 um input mirror and 4 splitter units; the 40/4 um mirror,
with four times the gate area, and the 32 splitter units are the likely
cause of the rise, which these fits do not separate. With the old
constants make check-tool failed on the product plan (+5.48 % against
equation (2) at 3990.5 Hz); with the new ones it read -0.06 % against the
tool and +2.49 % against equation (2) (tool data sheet, Section 9).

8 Flat trim and three draws
===========================

8.1 Draws
---------

The flat trim (all-pass data sheet, Section 10) removes the flat error
that the gain trim leaves, so the trimmed magnitude is set by the shape
that neither trim moves and by half a step of each. The final 110 us plan
(78 left, 26 right and 32 splitter units, 6 gain bits and 5 flat bits)
was run in three draws of 40 samples at tt, one on signoff's fixed seed,
which CI runs, and two on seeds chosen here, outside CI. The draws were
own signoff sim runs of the working tree on 2026-12-24 (`signoff sim
signoff/delay_line.toml ac_core --schematic --corner tt --samples 40
--seed N`). Their figures are listed below.

===========================  ====================  ====================  ====================
Figure                       Fixed seed            Seed 2412             Seed 1224
===========================  ====================  ====================  ====================
mag_dev_db (both trims)      0.010 to 0.070 dB     0.007 to 0.076 dB     0.013 to 0.073 dB
lf_gain                      0.9963 to 1.0030      0.9963 to 1.0030      0.9963 to 1.0037
gtrim_residual_steps         -0.52 to +0.59        -0.42 to +0.49        -0.42 to +0.50
ftrim_residual_steps         -0.48 to +0.41        -0.49 to +0.41        -0.48 to +0.49
gtrim_code                   13 to 49 (8.8)        10 to 52 (10.9)       8 to 55 (10.4)
ftrim_code                   6 to 26 (4.8)         6 to 23 (3.8)         2 to 25 (5.5)
200 Hz at the mid codes      0.310 dB sigma        0.245 dB sigma        0.358 dB sigma
lf_gain at the mid codes     0.924 to 1.083        0.951 to 1.072        0.936 to 1.114
mag_dev_untrimmed_db         0.905 dB worst        1.157 dB worst        1.130 dB worst
responses a sample           3.30 + 0.35           3.18 + 0.35           3.15 + 0.33
dead halves                  none                  none                  none
===========================  ====================  ====================  ====================

The codes are given with their sigma in brackets, and the responses as
those of the gain search (with its touch-up, and with the confirmation of
the flat code where the gain code moves) plus those of the flat search
alone. The draws were run again on that final search, which computes the
flat code from the mid-code response where the gain code moves (design
review, finding 69). The search before it chose the same codes in every
sample of the first two draws and in 38 of the third, took 1.18, 0.95
and 1.13 flat responses a sample, and on seed 1224 read 0.087 dB worst,
in sample 12240033 at flat code 20 where the final search takes 21. Every sample of every draw met every row of the core. The
untrimmed figure is a stretch row, missed by 2 samples in each own-seed
draw. Before the flat trim the fixed seed read 0.023 to 0.537 dB and
lf_gain 0.946 to 1.044 (Section 7.4), and the draw of the review (design
review, finding 7.1) read one sample at 1.154 dB and lf_gain 0.882. The
seed of that draw was not recorded, so it was not run again.

8.2 Refits
----------

The three draws refitted four constants of the tool, each from all three
draws together. The chosen gain code spread by 2.53 %, 3.16 % and 3.04 %
of gain (in the steps of the plan before the refit), 2.93 % in power,
which gives gtrim_sigma_b = 3.87e-4 at 26 right units, against 5.25e-4
from one draw at 28 right units. The gain range falls from 9.96 % to
9.28 %, under the 10 % cap that keeps C_r x 3 in one half caught. The
200 Hz magnitude at the mid codes read 0.310, 0.245 and 0.358 dB, 0.308 dB
in power, and trim_flat_left = 5.53 at 78 left units reproduces it with
the splitter and MOS parts. The shape error after both trims, the
magnitude at f0 over the magnitude at 200 Hz, read a mean of 0.043 dB
and a sigma of 0.032 dB on the plan before the refits, and 0.045, 0.049
and 0.045 dB with sigmas of 0.033, 0.026 and 0.038 dB on the final plan.

8.3 Prediction
--------------

The tool predicts the worst of 40 samples after both trims as the shape's
mean, 2.5 sigmas of it and half a step of each trim at the low end of its
range, 0.043 + 0.080 + (0.0558 + 0.0745)/2 = 0.188 dB. The median of the
three draws' worst samples is 0.073 dB, so the prediction lies over it
and over every draw. The half steps are counted at their largest, which
the samples do not reach together, and that is most of the margin.
