=======================================
picotau PTAT bias (ptat_bias), data sheet
=======================================

1 Operation
===========

ptat_bias sets the normalizing current of the line from a delta-V_BE
loop, so that

    I_0 = k n_F V_T ln N / R,   tau = C n_F V_T / I_0 = C R / (k ln N)

and the time constants follow the product of the rppd resistor and the
cap_cmim capacitors instead of V_T. The pair is Q_unit and Q_big, one and
eight times the same npn13G2 unit array (N = 8). A 1:1 PMOS mirror
(M_ref, M_stack) forces equal collector currents, so the V_BE difference,
n_F V_T ln 8, stands across R in the emitter of Q_big. With the pair at
I_0 on as many PMOS units as the I_ol output, k = 1.

The bias outputs are PMOS units on the same gate line as the loop's
mirror, one set for each section of the line. They source I_or, I_ol and
I_bias into each half and I_splitter into the splitter, in whole units of
I_0/15 for the 110 us plan (Section 3). There is no separate distribution
branch, so the reference draws only the current of its pair.

The loop has a second solution at zero current, and at ss a nearly dead
one as well. A start-up latch (Section 5) pulls the mirror gate down while
the supply comes up and is off, with no static current, once the loop
runs. A 4-bit trim on R (trim[3:0], Section 4) brings the delay back over
the capacitor and resistor corners.

The cell is built as a schematic filled by the sizing tool
(templates/cells/ptat_bias.spice, emitted as
build/delay_line/cells/ptat_bias.spice). Its layout is not built yet, so
its rows hold the schematic.

2 Ports
=======

Currents that a port sources flow out of the cell. The ports are listed
below; a line of two sections carries a second set of outputs with the
suffix _2.

=========  =========  ===================================================
Port       Direction  Function
=========  =========  ===================================================
isplit     out        I_splitter, 27 units, into the splitter's two-V_BE
                      stack
ior_p      out        I_or of the p half, 16 units
iol_p      out        I_ol of the p half, 15 units (I_0)
ibias_p    out        I_bias of the p half, 10 units
ior_n      out        I_or of the n half, 16 units
iol_n      out        I_ol of the n half, 15 units
ibias_n    out        I_bias of the n half, 10 units
vdd        supply     supply, 1.5 to 2.0 V
vss        ground     ground and substrate
trim0      in         trim bit 0 (least), high at vdd adds one LSB to R
trim1      in         trim bit 1, two LSB
trim2      in         trim bit 2, four LSB
trim3      in         trim bit 3 (most), eight LSB, high alone at code 8
=========  =========  ===================================================

3 Devices
=========

The devices are listed below with the sizes of the 110 us plan. In the
netlist each name carries an X prefix and loses its underscore.

=============  =============================  =================================
Device         Size                           Connection (C B E or D G S)
=============  =============================  =================================
Q_unit         4 npn13G2 units                stack vbe vss
Q_big          32 npn13G2 units               collector vbe emitter
M_follow       hv NMOS 40/0.5 um              vdd stack vbe
M_cascode      hv NMOS 10/1 um                pgate stack collector
M_ref          15 units of hv PMOS 2/10 um    pgate pgate vdd
M_stack        15 units of hv PMOS 2/10 um    stack pgate vdd
R              288 rppd segments,             emitter to vss, Section 4
               0.5/17.7 um, b = 0
M_switch       4 x hv NMOS 4/0.45 um          across the segments of each bit
M_invert       4 inverters, hv PMOS and NMOS  trimK to the switch gate
               1/0.45 um
M_kick         hv NMOS 1/4 um                 pgate kick vss
M_off          hv NMOS 4/1 um                 kick stack vss
M_on           hv PMOS 1/4 um                 kick sense vdd
M_sense        hv PMOS 0.5/10 um and          inverter from kick to sense
               hv NMOS 2/1 um
C_kick         cap_cmim 12/12 um              vdd to kick
C_sense        cap_cmim 12/12 um              sense to vss
outputs        109 units of hv PMOS 2/10 um   outputs pgate vdd
=============  =============================  =================================

M_follow drives the bases of the pair from the collector of Q_unit. A
first form with Q_unit as a diode lost the base currents of Q_big from
Q_unit's branch: at a few pA a unit the npn13G2 beta falls near 1, and the
loop gain of that form, 8/(1 + 9/beta), came to 1 at ss. That form
settled at 43 pA in a DC solution at ss and 27 C and at 0.03 nA in the
10 us ramp at ss_cold without its start-up device, with stack at 0.91 V,
where the latch's sense device M_off was already on (design review
finding 51). The follower takes no current from that branch, so the pair
keeps its ratio of eight at any beta.

Every npn13G2 has its emitter within one V_BE of vss. Q_big is cascoded
by M_cascode with its gate on stack, one V_BE and one V_GS up, so its
collector stays under stack at any current. The collector of Q_unit is
stack itself, bounded by the follower loop: when it rises, M_follow lifts
vbe and Q_unit pulls it back. The headroom at ss, -20 C and 1.62 V
(operating point of the schematic, loads at the core's pins of that
corner) is listed below.

=============================  ===========  ========================
Stack                          Voltage      Margin at 1.62 V
=============================  ===========  ========================
M_ref, V_SG                    0.686 V      diode
M_stack V_SD over stack        0.459 V      saturated at 0.1 V
Q_unit V_CE (stack)            1.161 V      under 1.5 V
Q_big V_CE, V_BC               0.419 V,     forward V_BC of 0.154 V
                               0.154 V
output PMOS V_SD over the      0.440 V      saturated at 0.1 V
highest pin (isplit, 1.18 V)
=============================  ===========  ========================

4 Trim
======

R is built of identical straight rppd segments, 0.5 um wide and 17.7 um
long, eight segments an LSB of 73.88 kohm. The fixed part is 21 LSB, and
the bits add 1, 2, 4 and 8 LSB, so

    R(code) = R_nom (21 + code)/29,   code 0 to 15, 0.724 to 1.241 R_nom

with code 8 the nominal resistor of 2.1425 Mohm (29 LSB) and a step of
1/29 = 3.45 % of it. The tool picks the fewest segments an LSB whose
length stays within 20 um, from the kit's rppd model (260 ohm/sq,
w + 0.006 um, 35 ohm um a contact head), so every code is a ratio of
matched segments. Each bit's segments are shorted by an hv NMOS switch
while the bit is low. The switches sit within 60 mV of vss, so their
gates see the whole supply through an inverter of the bit, and a switch
of 4/0.45 um is about 1 % of an LSB at 1.5 V.

Production trim is emulated in the ptat bench at 27 C and 1.8 V with the
corner's process and passives. The target is the tool's I_0 scaled by the
corner's unit capacitance over the typical one, and the residual of a code
in steps is

    trim_residual_steps = (I_0(code)/I_target - 1)(21 + code)

because one code moves I_0 by 1/(21 + code). The bench measures code 8,
then the code the ladder predicts from it, round(29 I_0(8)/I_target - 21)
within 0 to 15, then one code at a time towards the target until the sign
of I_0 - I_target turns or the range ends, and takes the measured code of
least residual. I_0 falls with the code, so the last two codes bracket the
target and the nearest of them is the nearest of all 16. At the five
corners and both 2.0 V points it took 2 or 3 codes and chose the same code
as a sweep of all 16, within 0.0001 steps of its residual (own signoff sim
runs of both benches). The code is then held at the corner's own
temperature and supply. Every dc analysis of the bench checks that it
opened a plot of its own with all of its points, and a run whose analysis
stopped short is void (design review finding 74).

The ladder is measured by the ptat_ladder bench, at tt only, as its rows
are: I_0 at all 16 codes at 27 C and 1.8 V in one dc sweep, and the ratio
I_0(8)/I_0(code) against (21 + code)/29 at every code.

5 Start-up
==========

M_kick pulls the mirror gate pgate down while kick is high, which turns on
M_ref, M_stack and every output and lifts stack. M_off, with its gate on
stack, then pulls kick low against the weak M_on. The inverter M_sense
drives sense high, which turns M_on off, so the latch holds kick at 0 V
with no device conducting. While the supply ramps, C_kick keeps kick near
vdd and C_sense keeps sense near vss, so the latch always starts with kick
high, whatever the ramp time, before any device conducts.

At DC both states of the latch solve, so an operating point can also rest
in the loop's zero-current state with kick low. From the default guess of
ngspice the operating point rested there in 4 and 3 of 40 samples at tt,
and a nodeset of the running mirror gate sent ss_cold there. The benches
therefore reach every operating point of the reference by continuation
in temperature: each sweep starts 60 to 110 C above, at 85 C or more,
and comes down to its temperature in ten whole-degree steps, for every
code that a bench measures. From there every run below found the running state. The ramps of
ptat_startup show the start-up itself. A supply that dips while the loop has stopped, with the latch
still flipped, is not covered by the latch and is not simulated.

Without M_kick (fault startup_removed_ptat) the loop stays near zero
current after both ramps at three of the five corners, and leakage starts
it at the other two.

6 Supply current
================

The reference draws the current of its pair, 2 I_0, and nothing else once
it runs: iq_bias_na at tt reads 51.83 nA at I_0 = 25.83 nA, 2.006 I_0
(Section 7.1). The rest over 2 I_0, 0.16 nA at tt, was not broken down
by device. M_follow draws the base currents of the pair from vdd, and the
latch and the trim inverters leak. The
sizing tool holds 2.22 I_0 for the PTAT with its start-up and 5 I_0 for a
distribution with reference branches (architecture Section 3), 7.22 I_0 in
all. The bench shows 5.21 I_0, 133 nA at tt, of margin in the current
model, compared at one point: the ptat bench at tt against the tool's
constants times its I_0 of 25.55 nA. The constants are kept: with the measured values the tool would
raise I_0 to spend the budget, and the larger capacitors would pass the
area row (319,146 um^2 at 1.5 uA). Holding I_0 by the area row instead of the budget is a change
of the tool that waits for the line's op bench, and it is listed in
signoff/pending (picotau:bias-current-model).

7 Figures
=========

7.1 Corners
-----------

The figures below are from ``signoff sim signoff/delay_line.toml ptat
--schematic`` and the same for ptat_startup, at the locked corners and
at 2.0 V, on the benches and cell of commit c22b8d2. The trim emulation
lands within half a step of its target at every corner.

=========================  ========  ========  ========  ===========  =============  ========  ========
Figure                     tt        ss_cold   ff_hot    ff_hot_lowv  ss_cold_highv  tt 2.0 V  ff_hot
                                                                                               2.0 V
=========================  ========  ========  ========  ===========  =============  ========  ========
I_0 at code 8, nA          25.83     19.75     33.82     27.70        24.11          25.85     33.82
target at 27 C, nA         25.55     28.11     23.00     28.11        23.00          25.55     23.00
trim code                  8         3         15        3            15             8         15
residual, steps            0.317     0.224     0.199     0.304        0.084          0.317     0.199
I_0 trimmed, nA            25.83     23.88     27.22     33.53        19.43          25.85     27.22
worst ratio error, %       0.084     0.151     0.049     0.063        0.101          0.072     0.049
iq_bias, nA                51.83     47.95     54.84     67.50        39.01          51.86     54.84
iq_bias over I_0           2.006     2.008     2.015     2.013        2.008          2.006     2.015
exponent, -20 to 85 C      0.979     0.990     0.964     0.971        0.987          0.977     0.964
I_0 from 1.5 to 2.0 V, %   0.208     0.278     0.002     0.042        0.250          0.208     0.002
worst ladder error, %      -0.060    -0.060    -0.060    -0.052       -0.070         -0.060    -0.060
V_CE largest, V            1.082     1.176     0.997     1.012        1.178          1.078     0.997
vdd at half, 10 us, V      1.102     1.178     1.002     0.960        1.217          1.122     1.004
vdd at half, 10 ms, V      0.968     1.165     0.728     0.715        1.174          0.968     0.728
settle, 10 us ramp, ms     0.036     0.056     0.036     0.042        0.055          0.034     0.035
settle, 10 ms ramp, ms     0         0         0         0            0              0         0
final against op, %        0.0004    -0.0000   0.0001    0.0001       0.0002         0.0004    0.0002
V_CE largest, ramps, V     1.171     1.341     0.921     0.913        1.359          1.186     0.922
=========================  ========  ========  ========  ===========  =============  ========  ========

The replica loads of commit c22b8d2 carried the npn13G2 default of
self-heating. The next commits hold it off in the loads, as in every
cell, because it stopped two stand-in runs of the tests from converging.
At ss_cold that moves the residual from 0.224 to 0.204 steps (own signoff
sim run), and the figures of this section were not run again.

The settling of the 10 ms ramp reads 0 because every output is within
1 % of its operating point when vdd passes 90 %. The exponent lies under
1 because the rppd temperature coefficient, 170 ppm/K, raises R by 1.8 %
over the range, and the corner's I_0 follows absolute temperature with
it. The largest V_CE is the collector of Q_unit (stack), whose follower
V_GS grows at ss and -20 C, and in the ramps its overshoot while M_kick
holds the mirror gate down.

The replica loads sit at the pin voltages below (trimmed code, V),
against the operating point of ac_core with ideal bias at the same
corner, which was run once on the plan before the mirror rounding (own
ngspice runs of the emitted ac_core deck, operating point only).

=============  ==============  ==============  ==============  ==============
Corner         isplit          ior            iol             ibias
               replica, core   replica, core   replica, core   replica, core
=============  ==============  ==============  ==============  ==============
tt             0.985, 0.984    0.968, 0.955    0.905, 0.908    0.442, 0.452
ss_cold        1.181, 1.180    1.167, 1.156    1.114, 1.116    0.548, 0.556
ff_hot         0.735, 0.736    0.715, 0.701    0.639, 0.645    0.307, 0.320
ff_hot_lowv    0.749, 0.749    0.729, 0.714    0.653, 0.657    0.313, 0.326
ss_cold_highv  1.171, 1.171    1.157, 1.147    1.105, 1.107    0.543, 0.552
=============  ==============  ==============  ==============  ==============

The largest difference is 15 mV, at ior of ff_hot_lowv. The outputs are
long PMOS units in saturation, so the ratio errors do not see it. The
first form of the bench loaded the outputs at the pins of the ideal-bias
core solved in the same deck, which took more than 10 minutes a corner
(design review finding 55).

7.2 Mismatch
------------

Two draws of 40 mismatch samples at tt were run outside CI on the
benches of commit c22b8d2, ``signoff sim signoff/delay_line.toml ptat
--schematic --samples 40`` with the fixed seed of signoff and with
``--seed 2612``, and the same for ptat_startup. Every sample ran, and the
ranges of the two draws are listed below.

==========================  ======================  ======================
Figure                      default seed            seed 2612
==========================  ======================  ======================
I_0 at code 8, nA           24.27 to 28.13          24.88 to 27.40
                            (sigma 0.78, 3.0 %)     (sigma 0.71, 2.8 %)
trim code                   7 to 11                 7 to 10
residual, steps             -0.441 to 0.378         -0.497 to 0.441
I_0 trimmed, nA             25.15 to 25.89          25.13 to 25.96
worst ratio error, %        -2.60 to 1.89           -1.74 to 2.03
                            (sigma 1.35)            (sigma 1.22)
iq_bias over I_0            1.980 to 2.025          1.985 to 2.032
exponent, -20 to 85 C       0.948 to 1.012          0.945 to 0.998
I_0 from 1.5 to 2.0 V, %    0.182 to 0.210          0.189 to 0.210
worst ladder error, %       -0.139 to 0.114         -0.128 to 0.098
ladder monotonic            every sample            every sample
vdd at half, V              1.096 to 1.112          1.094 to 1.107
settle, ms                  0.032 to 0.052          0.031 to 0.052
final against op, %         0.0003 to 0.0005        0.0003 to 0.0005
V_CE largest, ramps, V      1.168 to 1.178          1.165 to 1.176
==========================  ======================  ======================

The untrimmed I_0 spreads by 2.8 to 3.0 %, the share of the PTAT pair
that the tool sizes its 4 units a side for (sigma_ptat, 3.0 %), and every
sample trims to within half a step. The worst ratio error passes the 2 %
of ptat_ratio_error in both draws (-2.60 % on ibias_p and +2.03 % on
ibias_p): the 2/10 um units have a threshold sigma of 1.0 mV, about 2.8 %
of current a unit, so an output of 10 units against 15 reference units
has a sigma of about 1.1 %. The row holds the corners, where the ratio is
systematic, and the random part belongs to the line's mismatch rows,
where its effect on the flatness and the range is measured. The miss is
listed in signoff/pending (picotau:ptat-ratio-mismatch).

7.3 Mismatch with the code search
---------------------------------

Two draws of 40 samples at tt were run outside CI on the ptat bench with
the code search of Section 4: the fixed seed of signoff on commit 4bca203,
before the analysis checks of design review finding 74, and ``--seed
2612`` on commit 4f4dd2e, with them, each as ``signoff sim
signoff/delay_line.toml ptat --schematic --corner tt --samples 40``. The
figures of the other samples are listed below, with those of sample 25 of
the fixed draw that came before its failed sweep, and the samples that
stand apart are named after the table.

==========================  ======================  ======================
Figure                      fixed seed              seed 2612
==========================  ======================  ======================
samples with a failed       17, 25                  17, 24, 28, 31, 33
analysis
I_0 at code 8, nA           24.24 to 28.10          24.86 to 27.38
codes measured a sample     2 in 30, 3 in 9         2 in 27, 3 in 8
trim code                   7 to 11                 7 to 10
residual, steps             -0.464 to +0.355,       -0.495 to +0.479,
                            -0.672 in sample 18     +0.549 in sample 39
I_0 trimmed, nA             24.98 to 25.87          25.12 to 26.02
worst ratio error, %        -2.60 to 1.89           -1.74 to 2.03
iq_bias over I_0            1.980 to 2.025          1.985 to 2.032,
                                                    2.052 and 2.061 in
                                                    samples 39 and 4
exponent, -20 to 85 C       0.927 to 1.012          0.959 to 0.998, 0.939
                                                    and 0.945 in samples
                                                    35 and 37
I_0 from 1.5 to 2.0 V, %    0.183 to 0.209,         0.190 to 0.210,
                            1.56 to 1.58 in         1.57 in sample 13
                            samples 28, 33, 35,
                            -9.63 in sample 25
==========================  ======================  ======================

In the fixed draw sample 17 has no operating point at 87 C and voids the
run, and in sample 25 the supply sweep stopped at 2.0 V and its figure
was read from the shorter plot. In the draw of seed 2612 an analysis
failed in samples 17, 24, 28, 31 and 33, the checks of finding 74
printed analysis_stopped_short in each, and signoff sim reported the 5
of 40 runs as failed. Every other
figure that stands apart comes from a point that gmin stepping could not
solve and source stepping did: code 8 of sample 18, the supply sweeps of
samples 28, 33 and 35 of the fixed draw, and samples 4, 13, 35, 37 and 39
of seed 2612. There I_0 reads 1.2 to 1.4 % off the point that
continuation in temperature reaches. The ladder of sample 18 read -1.47 %
on the bench before the search. These misses are listed in
signoff/pending (picotau:ptat-mismatch-convergence, design review
findings 72 to 74).

8 Row limits
============

The project rows of the reference and the reason for each limit are listed
below.

======================  =================  ==================================================
Row                     Limit              Reason
======================  =================  ==================================================
ptat_trim_residual      within 0.5 step    a nearest code on a monotonic ladder leaves at most
                                           half a step; more means the target lies outside
                                           the code range or the ladder is broken
ptat_ratio_error        within 2 %         2 % of I_bias moves the clip level by 0.17 dB of
                                           the 2 dB dynamic-range goal, 2 % of I_or moves Q by
                                           1 % and the 4 kHz delay ratio by about 0.5 %, and 2 %
                                           between the I_ol of two halves moves the magnitude
                                           at 4 kHz by 0.003 dB
ptat_bias_current       at most 244 nA     the tool's 7.22 I_0 for the bias times its corner
                                           factor of 1.322 at I_0 = 25.55 nA, the share that
                                           the plan's current row holds for the bias
ptat_temperature        0.85 to 1.15       an exponent 0.15 off moves I_0, and the trimmed
                                           delay, by 2.7 % from 27 C to 85 C, under the 3.45 %
                                           trim step and far inside 85 to 140 us
ptat_supply             within 3 %         the delay rows from 1.5 to 2.0 V hold 85 to 140 us
                                           around a trim made at 1.8 V; 3 % keeps the supply's
                                           share under one trim step
ptat_vce, _2v           at most 1.5 V      the collector-emitter limit of the specification
ptat_ladder_error       within 1 %         1 % of I_0 is under a third of a trim step
ptat_ladder_monotonic   1                  a step that does not move I_0 down leaves parts
                                           that the search cannot trim
ptat_startup_vdd        at most 1.5 V      the leaf cells pass 1.5 V of V_CE with their bias
                                           at zero once vdd is above about 1.6 V at ff_hot;
                                           it does not keep the core's left loop under
                                           1.5 V on the 10 us ramp (row vce_startup)
ptat_startup_settle     at most 1 ms       a fifth of the line's 5 ms start-up row, which the
                                           integrators need after the bias
ptat_startup_current    within 1 %         a fifth of the line's 5 % start-up current row; a
                                           stuck loop reads -100 %
ptat_startup_vce, _2v   at most 1.5 V      the collector-emitter limit of the specification
======================  =================  ==================================================
