===================================
picotau sizing tool, data sheet
===================================

1 Operation
===========

picotau sizes a class-AB log-domain second-order all-pass delay line from a
target low-frequency group delay and a supply-current budget, predicts its
group delay and magnitude from 200 Hz to 4 kHz, and fills the netlist,
testbench and layout-parameter templates. It is a Tcl 8.6 package
(tool/picotau/) with a front end.

    tclsh tool/picotau.tcl size --delay 110u --budget 1.5u [--vdd 1.8] [--temp 27]
    tclsh tool/picotau.tcl emit --delay 110u --budget 1.5u --out build/delay_line

size prints every derived value as a ``name = value`` line in SI units and
then the predicted curve as a table with the columns frequency_hz, delay_s,
magnitude and magnitude_db, 40 points a decade from 200 Hz to 3990.5 Hz.
emit fills every file under templates/ into the output folder. The Makefile
builds the cell netlists and the layout parameters with emit, so no cell
netlist and no unit count is edited by hand.

A plan that the tool refuses ends with one line on stderr that names the
limit, a non-zero status and no output. The refusals are listed below.

=============================================  ==========================================
Input                                          Refusal
=============================================  ==========================================
delay or budget absent, zero, negative,        not a number, or must be above zero
garbled (110us, 1,5u, nan, 0x10)
budget giving I_0 under 5 nA a section         under the 5e-09 A floor
dynamic range under 56 dB at every I_bias/I_0  predicted dynamic range under 56 dB
MIM area over 174,800 um2                      over the limit of MIM.gR
predicted area over 300,000 um2                predicted area over the limit
supply whose low corner (0.9 vdd) is under     leaves less than nothing for one V_SG and
1.485 V, or supply above 2.0 V                 one V_BE, or above the top of the V_CE rows
temperature outside -20 to 85 C                outside -20 to 85 C
more than 8 sections needed                    needs more than 8 sections
=============================================  ==========================================

emit also stops, and writes no file, when a template holds a malformed
placeholder, names a value that the tool does not give it, or leaves one of
its values unused, and when a file under templates/ has no value set in
the tool.

2 Sizing equations
==================

The all-pass is H = 1 - 2 H_BP of a band-pass built from a lossy right
integrator, which takes the input, and a lossless left integrator, which
closes the loop ("An Ultra-Low-Power, Low-Voltage Electronic Audio Delay
Line for Use in Hearing Aids", Section III-A, equations (1), (2), (11) and
(12)). With Q = 1/sqrt(3) for maximally flat delay and a section delay D,
the tool sets

    omega_0 = 2/(Q D),   tau_l = 1/(Q omega_0) = D/2,   tau_r = Q/omega_0 = D/6

and C_l/C_r = 3 I_ol/I_or with I_ol = I_or = I_0. The line is split into
the fewest equal sections whose delay at 4 kHz over the delay at 200 Hz
stays at least 0.75. One section serves up to 120.7 us (ratio 0.7503), and
120.8 us needs two (ratio 0.7498 for one).

3 Current model
===============

All currents are ratios of I_0. I_bias/I_0 starts at 2/3 (20 nA over 30 nA
in the reference), and I_splitter = 2.72 I_bias places the Y limit of the
clip level 10 % over the X limit (Section 6). I_ol = I_0, and I_or = r I_0
carries the device capacitance of the right node (Section 5). The supply
current of the line is

    I_q = n I_0 (5 s + 6 (s - b) + 4 (r + 1) + 4 b + 2 (2 b + s) + 2.22 + 5),   s = 2.72 b

for n sections, b = I_bias/I_0 and s = I_splitter/I_0. The terms are the
branches of allpass_core counted from its netlist (all-pass data sheet,
Section 4.2), the PTAT core with its start-up, and the bias distribution.
At b = 2/3 and r = 1.168 the coefficient is 40.81. The first estimate of
the plan, 34.89 or 942 nA at 27 nA, left out the input copies and two of
the three Y branches of each half (design review finding 22). The op
bench that will measure the current is not built yet. I_0 is set so that the
worst-corner current with a 10 % margin fills the budget. The corner
factor is 1.10 (cap_cmim wcs, followed by the trim) x 1.017 (half a trim
step) x 358.15 K / 300.15 K / (1 + 170 ppm/K x 58 K) = 1.322 at a design
temperature of 27 C.

4 Unit counts
=============

Every translinear device is a common-centroid array of repeated npn13G2
units (Nx = 1), because the kit gives each instance a 10 % area sigma. The
unit count of a group is the smallest even count of at least 4 that meets
its share of the mismatch budget, as set out below.

=================  ==========================================  ========  =====
Group              Sigma for one unit a device                  Target    Units
=================  ==========================================  ========  =====
right loops        10 % x sqrt(5 devices / 2 halves) = 15.8 %   1.8 %     78
left loops, delay  10 % x sqrt(4 devices / 2 halves) = 14.1 %   7.5 %     4
left loops, loss   10 % x sqrt(4 devices) = 20 %                3.54 %    32
PTAT pair          10 % x sqrt(1 + 1/8) / ln 8 = 5.1 %          3.0 %     4
splitter           no mismatch row rests on it alone            none      4
=================  ==========================================  ========  =====

The right-loop target is the flatness budget of the plan (Section 7.2).
The left loops take the larger of two counts. Their loss
epsilon = e3 + e7 - e1 - e5 (mismatch data sheet, Section 3.1) sets the
flat gain and the dead state of a half, and 3.54 % is the loss sigma at
which 40 samples held lf_gain and latched no half (32 units, 0.18 to 0.22
a unit measured from 8 to 32 units against the hand 0.20). The core's left loops are emitted as
tl_lossless_left from the tl_lossless template, and the leaf cell
tl_lossless keeps 4 units a device and its layout. --units-left and
--units-right replace the two counts of the core for a study (even, 2 to
400).
The left loops and the PTAT pair share the 8 % untrimmed delay sigma that
keeps 40 samples inside the trim range (7.07 % and 2.55 % at 4 units, 7.5 %
together). The right loops of allpass_core and the two X copies of each
half take 78 units (tl_lossy_right, filled from the tl_lossy template).
The leaf cell tl_lossy keeps 4 units a device with its own rows, because
its testbench measures the time constant against the external capacitor
alone, and 78 units add device capacitance at the integrating node (+9.7 %
at tt in a schematic run). The all-pass data sheet, Section 4.1, works the
count of the core out with the MOS input copies included.

5 Capacitors, resistor and area
===============================

C_r of one half is split into the fewest cap_cmim units of at most 60 um
a side, and the unit side is solved from the kit's 1.5 fF/um2 and
40 aF/um on a 0.01 um grid. C_l is three times as many units of the same
size, so C_l/C_r is exactly 3 and the predicted curve is computed from the
drawn values. The array is the smallest grid with no more than twice as
many columns as rows, with a 5 um dummy MIM ring at 2 um.

The npn13G2 units on a capacitor node add 7.58 fF each (390 units, 2.96 pF
on the right node of the 110 us plan, and 0.12 pF on the left node), and
the one-V_BE nodes of the 78-unit loops add a delay of 1.56 pF n_F V_T /
I_0 at every frequency. Both constants come from a fit of the transistor
core at tt (all-pass data sheet, Section 5.1). C_l is sized for the section
delay less that node delay, less the device capacitance of its node, and
I_or/I_0 = 3 (C_r + C_dev,r) / (C_l + C_dev,l) restores tau_r = tau_l/3.
Because I_or enters the current model, I_0 and the ratio are solved
together in at most 20 passes, and a plan whose ratio does not settle is
refused. The predicted curve is equation (2) with the drawn time constants
plus the node delay.

The PTAT resistor is R = n_F V_T ln 8 / (n I_0), one reference for all
sections with a 1/n mirror to each. It is drawn in rppd at 0.5 um width
and 260 ohm/sq, in 20 um segments, for the top trim code (1.2415 R).

The area is 1.2 times the sum of the capacitor array's footprint, the npn13G2
arrays, 15,000 um2 of hv MOS a section, 5,000 um2 for the bias MOS and the
resistor. An npn13G2 array of d devices and u units is folded to the least
area over the divisors of u, with one dummy ring, at the pitch of the
layout scripts (6.7 um x 7.11 um). Its side devices and guard ring add
15.43 um of width for an integrator and 10.91 um for a cell with one side
device, and the bus rows 3.43 um of height, taken from the layouts of
tl_lossy and tl_splitter at commit 9f51ed9. The three leaf cells are
compared with the areas that signoff measures on the layouts of the same
run (test model-area-layout, 5 %). The model reproduces those three
within 0.8 %, which shows no more than the fit, because the constants came
from the same layouts. The arrays of 78 units and the capacitor array are
extrapolations until those layouts exist.

6 Dynamic range
===============

The dynamic range is the rms input at 1 kHz whose THD reaches 7 % over
the A-weighted rms input noise, as the bench dr_core measures it. The
model was calibrated against dr_core at tt (all-pass data sheet, Section
8.2).

    peak input at 7 %  A = I_0 min(6.10 b, 3.90 (s - b))
    input noise        N^2 = 36.9 x 2 q I_0 s^1.26 x n x 12,467.86 Hz
    dynamic range      DR = 20 log10(A / sqrt(2) / N)

The clip level is the lower of the X limit, which follows the rest value
I_bias of X, and the Y limit, which follows the rest value I_splitter -
I_bias of Y. The noise follows the splitter current and adds over the n
sections. 12,467.86 Hz is the integral of the squared A weighting (IEC
61672-1, 0 dB at 1 kHz) from 20 Hz to 20 kHz. I_splitter is set to
b (1 + 1.10 x 6.10/3.90) = 2.72 b, so the Y limit lies 10 % over the X
limit, because more splitter current buys no clip level and costs noise
and current. The tool raises I_bias/I_0 in sixths of I_0, up to 2, until
the prediction reaches 58 dB, keeps the best value when it cannot, and
refuses a plan under 56 dB.

The plan also gives thd_start_a, the first level of the THD grid of
dr_core, 12 dB under the predicted rms input at 7 % scaled to the corner
with least current (cap_cmim bcs, which the trim follows, and -20 C, a
factor of 0.767).

The Y constant was measured at I_splitter - I_bias of 0.53 and 0.93 I_0
and is applied at 1.15 I_0 in the product, where its trend points lower
(4.07, then 3.74 or less). The X constant was measured with I_splitter =
2 I_bias + I_0 and sets the 7 % point of the product 1.0 dB high at tt,
where dr_core read 57.33 dB against 58.26 dB predicted.

7 Trim
======

The PTAT resistor carries a 4-bit binary trim. Code 8 is the nominal
resistor and each code moves it by 3.45 % of nominal, so the codes span
0.724 (code 0) to 1.2415 (code 15) times nominal. The delay follows the
resistor.

8 Plans of the products
=======================

The figures below come from the tool at the commit of this data sheet, at
1.8 V and 27 C, with the 32-unit left loops of the mended core.
``tclsh tool/picotau.tcl size --delay 110u --budget 1.5u`` prints the
110 us plan. The tool refuses 150 us and 220 us at 1.5 uA on dynamic range
(52.23 dB and 52.31 dB against 56 dB at I_bias/I_0 = 4/3), so their columns
come from the package's plan with the dynamic-range floor, the MIM limit
and the area limit lifted.

======================  ===============  ===============  ===============
Value                   110 us, 1.5 uA   150 us, 1.5 uA   220 us, 1.5 uA
======================  ===============  ===============  ===============
sections                1                2                2
I_0 a section           25.32 nA         7.56 nA          7.69 nA
I_or/I_0                1.152            1.791            1.517
I_bias/I_0              2/3              4/3              4/3
I_splitter              45.93 nA         27.43 nA         27.88 nA
C_l, C_r a half         51.14, 17.05 pF  9.02, 3.01 pF    14.31, 4.77 pF
capacitor units         32 of 53.25 um   16 of 44.72 um   16 of 56.33 um
left, right units       32, 78           32, 78           32, 78
I_q at tt, worst        1.032, 1.364 uA  1.032, 1.364 uA  1.032, 1.364 uA
MIM area                97,508 um2       35,876 um2       55,576 um2
npn13G2 arrays          108,483 um2      213,070 um2      213,070 um2
predicted area          296,941 um2      362,510 um2      388,170 um2
predicted DR            58.27 dB         52.24 dB         52.31 dB
worst of 40, flatness   1.29 dB          1.87 dB          1.87 dB
node delay a section    1.62 us          5.43 us          5.34 us
4 kHz over DC           0.8118           0.9544           0.8343
======================  ===============  ===============  ===============

The 110 us plan lies 1 % under the area row, and its predicted worst of
40 samples lies past the 1 dB flatness row (Section 10), which the plan
prints and signoff/pending lists until the gain trim is built. The two
plans of two sections are refused on dynamic range first, because their
sections add their noise at a third of the I_0 each, and would be refused
on area next, because every section carries its own 78-unit right loops
and X copies and 32-unit left loops. Their I_0 of 7.6 nA makes the device
capacitance of the right node over half of C_r, and their node delay is
extrapolated far from the 110 us run that set the constant. The pending
row of the 220 us line holds this.

9 Cross-check with ngspice
==========================

make check-tool sizes and emits the product plan into its own folder and
runs ngspice on the emitted behavioural all-pass, where each integrator is
a transconductance I_0/(n_F V_T) into its capacitor and the output is
in - 2 X. tool/check_tool.tcl takes the group delay from the unwrapped
phase by central differences on the 40-point-a-decade grid of the .ac and
holds the delay and the magnitude at every grid point from 200 Hz to
3990.5 Hz within 5 % of the tool's printed curve and of equation (2) with
Q = 1/sqrt(3), computed in the check from the requested delay. Its second
form runs the deck ac_core on the transistor netlist of allpass_core with
ideal bias at tt and holds it to the same two curves. In the run of
commit e6b95eb, with the 32-unit left loops and M_right at 40.4/10 um, the
behavioural all-pass, which has no node delay while C_l is sized for the
section delay less it, was within -3.31 % of the tool's curve and of
equation (2). The transistor core was within +1.45 % of the tool's delay
and +1.44 % of equation (2), and its magnitude within -2.24 % of one. The
tool's curve takes in the core's magnitude as a flat 0.977 a section
(constant core_gain, fitted on the plan of commit a156293), and the core
of the present plan lies up to +2.43 % over it at 3990.5 Hz.

The two tool faults of the specification run in signoff's faults check.
The patch that swaps C_l and C_r where the tool writes the capacitors of
the core fails the transistor form on equation (2) at 52 of 53 points
(-65 % at 200 Hz). A swap inside the sizing is corrected by the raised
I_or and never settles (design review finding 26). The patch that sets Q = sqrt(3) triples C_r
against C_l, and the tool then refuses the product plan on area, so the
check fails before any curve is compared. That a self-consistent Q =
sqrt(3) design fails against equation (2) alone is shown by the check's
own test wrong-quality on written curves.

10 Flatness under mismatch
==========================

The tool predicts the worst magnitude deviation of 40 mismatch samples of
a line and prints it as flatness_worst_db. One section contributes its
mean magnitude at 4 kHz (flat_systematic_db) and a sigma from the fit
sigma^2 = a/N + b over the right-loop units N (flat_sigma_a, flat_sigma_b).
The sections of a line share f0, so their mean parts add and their random
parts add in power, and the worst of 40 is taken 2.5 sigma from the mean.

    worst = |sum of means| + 2.5 sqrt(sum of sigma^2)

The constants were fitted to the unit-count study at 32 left units
(mismatch data sheet, Section 5). 4 kHz is the band edge nearest f0, where
the random gain near f0 appears at 94 % of its f0 value by hand. In each
run of the study the magnitude at 4 kHz of the worst sample lay within
0.04 dB of its mag_dev_db.

=====================  ===============  ==========================================
Constant               Value            Source
=====================  ===============  ==========================================
flat_systematic_db     0.0856 dB        mean of gain_4k_db, runs l32_r20, l32_r40, l32_r78
flat_sigma_a           3.046 dB^2       fit of sigma(gain_4k_db)^2, same runs
flat_sigma_b           0.1915 dB^2      same fit
flat_sigmas            2.5              worst of 40 samples
=====================  ===============  ==========================================

For the 110 us plan the model gives 0.086 + 2.5 x 0.480 = 1.29 dB, and the
40-sample run of the same plan read 1.10 dB (sample 17). At 20 and 40
right units it gives 1.55 dB and 1.38 dB against 1.31 dB and 1.36 dB
measured. A plan whose prediction passes 1 dB is still emitted, with the
figure printed, because the refusal belongs to the gain trim, and
signoff/pending lists the figure of the product plan. The tests
flatness-* in tests/tool.test hold one and two sections to hand values,
unequal sections in both orders, and a missing constant, which fails.
