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
predicted area over 300,000 um2 at 78 left     predicted area at the fewest left units
units, the fewest run at the top flat code     shown at the top flat code over the limit
flat-trim range of half the input copy or      leaves less than half the input copy, or
more, or over 8 bits at 0.1 dB a step          needs more than 8 bits
gain-trim range over 8 bits at 0.1 dB a step   needs more than 8 bits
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
bench that will measure the current is not built yet. The last two terms
are the allowance of architecture Section 3 for the bias. At the mid flat
code M_feed is 1.04592 times M_input (Section 7), so the input copies
draw 2.09 I_splitter against the 2 of the model (design review finding
67). The ptat bench
reads 2.00 I_0 for the built reference, which has no distribution branch
(bias data sheet, Section 6), and the allowance is kept until the tool
holds I_0 by the area row (signoff/pending, picotau:bias-current-model).
The I_0 is set with the coefficient before the mirror counts are rounded,
and the printed current takes the rounded ratios. I_0 is set so that the
worst-corner current with a 10 % margin fills the budget. The corner
factor is 1.10 (cap_cmim wcs, followed by the trim) x 1.017 (half a trim
step) x 358.15 K / 300.15 K / (1 + 170 ppm/K x 58 K) = 1.322 at a design
temperature of 27 C.

4 Unit counts
=============

Every translinear device is a common-centroid array of repeated npn13G2
units (Nx = 1), because the kit gives each instance a 10 % area sigma.
The rules are listed below.

=================  ==============================================================  ==========
Group              Rule                                                            110 us
=================  ==============================================================  ==========
right loops        least area with the gain-trim cells among the counts from 26    26
                   whose trim range 3 sqrt(a/N + b)/sqrt(n) + 0.5 % stays within
                   10 %
left loops         80, less the smallest cut in steps of two units that meets the  78
                   area row, never under 78
splitter           32                                                              32
PTAT pair          10 % x sqrt(1 + 1/8) / ln 8 = 5.1 % a unit against 3.0 %        4
=================  ==============================================================  ==========

The range of the gain trim grows as the right loops shrink, and a range
past about 10 % trims the one-half capacitor fault under 1 dB (design
review, finding 5.1), so every count tried keeps the range within 10 %.
The search starts at units_right_shown, 26, the right units of the
dr_core runs that showed the dynamic range, and tries counts up to 40
over the first that fits with the area of the trim cells, which step in
whole bits. The 110 us plan takes 26 units at 6 bits, with a range of
9.28 %. By the range alone 20 units would fit (9.97 %) at less area, but
the search does not go under the shown count (test units-right-start in
tests/tool.test).

The flat trim (Section 7) takes the flat part of the gain, which the gain
trim cannot move, so the left-loop and splitter counts no longer follow
from the flatness. They stay at the counts at which dr_core met the
dynamic-range rows and core_dr_thd at every corner, 80 left and 32
splitter units (units_left_shown and units_splitter_shown, 59.45 dB at
ss_cold_highv and a final THD of 7.01 to 7.30 % in the CI of commit
74770b2), less the smallest cut of left units that pays for the area of
the flat trim. At 80 left units the 110 us plan comes to 300,174 um2,
over the 300,000 um2 row, so the plan cuts to 78 left units and
299,134 um2. It does not go under units_left_floor, 78, the fewest left
units at which dr_core at ss_cold_highv was run with the flat trim at its
top code. On the final plan that run read 57.49 dB and a THD of 7.06 %,
and the mid codes read 58.56 to 60.58 dB over the five corners (own
signoff sim runs of the working tree on 2026-12-24, all-pass data sheet,
Section 10.5). A plan still over the area row at 78 left units is refused
with the count named. The core's left loops are emitted as
tl_lossless_left from the tl_lossless template, and the leaf cell
tl_lossless keeps 4 units a device and its layout, as tl_lossy does
beside tl_lossy_right. --units-left and --units-right replace the two
counts of the core for a study (even, 2 to 400). A given --units-left is
planned once at that count, without the floor, and refused over the area
row. The tests units-shown, units-right-start, plan-left-cut,
plan-left-floor and plan-left-given in tests/tool.test check the shown
counts, the start of the right search, the cut, the floor and a given
count (read for this data sheet, not run).

5 Capacitors, resistor and area
===============================

C_r of one half is split into the fewest cap_cmim units of at most 60 um
a side, and the unit side is solved from the kit's 1.5 fF/um2 and
40 aF/um on a 0.01 um grid. C_l is three times as many units of the same
size, so C_l/C_r is exactly 3 and the predicted curve is computed from the
drawn values. The array is the smallest grid with no more than twice as
many columns as rows, with a 5 um dummy MIM ring at 2 um.

The npn13G2 units on a capacitor node add 5.50 fF each on the left node
and 6.21 fF each on the right node, with 0.80 pF on the right node that
no right unit carries (1.72 pF and 1.61 pF on the 110 us plan), and the
one-V_BE nodes of the loops add a delay of 3.17 pF n_F V_T / I_0 at every
frequency. The constants come from fits of the transistor core at tt on
the five plans of the unit-count study (all-pass data sheet, Section 5.1,
and mismatch data sheet, Section 7.5). C_l is sized for the section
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

The PTAT resistor carries a 4-bit binary trim in whole LSB of identical
rppd segments. The fixed part is 21 LSB and code 8 adds 8, so the
resistor is (21 + code)/29 of nominal, 0.724 (code 0) to 1.241 (code 15),
3.45 % of nominal a code. The delay follows the resistor. The tool takes
the fewest segments an LSB whose length stays within 20 um, from the
kit's rppd model: 8 segments of 0.5/17.7 um an LSB of 73.88 kohm, 288 in
all, for the 110 us plan (bias data sheet, Section 4).

The bias mirrors are whole units of one hv PMOS of 2/10 um. The tool takes
the least I_ol count from 4 to 40 whose I_or, I_bias and I_splitter counts
all lie within 1 % of their ratios, and every later figure, the predicted
curve and current among them, takes the rounded ratios. The 110 us plan
has 15, 16, 10 and 27 units for I_ol, I_or, I_bias and I_splitter (I_or
16/15 against 1.0591 before rounding, 0.75 % worst), and the PTAT pair
runs at I_0 on 15 units a side. The bias area is every unit with its
spacing plus 900 um^2 for the cascode, follower, start-up latch and trim
switches, 5,904 um^2, and the resistor 6,250 um^2.

The band-pass gain g of every section carries the gain trim, binary
cells beside M_right (all-pass data sheet, Section 9). The magnitude at
4 kHz against 200 Hz moves by the slope below per unit of g, summed over
the sections, from H = 1 - 2 g H_BP of the ideal section.

    slope = n (d|H|dB/dg at 4 kHz - d|H|dB/dg at 200 Hz) = 16.17 dB (110 us)

The range is gtrim_sigmas (3) times the sigma of the gain a line needs,
sqrt(a/N_right + b)/sqrt(n), plus the systematic part. The word is the
fewest bits whose step, range over the mid code, leaves at most 0.1 dB a
code at the low end of the range, where the slope is steepest. The values
are listed below.

=====================  ==========  ==============================================================
Constant               Value       Source
=====================  ==========  ==============================================================
gtrim_sigma_a          0.0122      0.202 dB of M at 78 right units, right loops alone mismatched
gtrim_sigma_b          3.87e-4     code spread of three 40-sample draws of ac_core at tt at 26
                                   right and 78 left units, 2.93 % of gain in power, less a/26
                                   (5.25e-4 before, from one draw at 28 right units)
gtrim_systematic       0.005       chosen codes one code either side of tt over the corners
gtrim_range_max        0.10        range at which C_r x 3 in one half is still 9 steps out
gtrim_step_db_max      0.1 dB      architecture Section 1.4
gtrim_cell_w           2.0 um      least width of a gain-trim cell
gtrim_cell_share       0.935       current of a 2.04/19.31 um hv NMOS over its W/L share
                                   against a 40/10 um one at 58 nA, tt
gtrim_dnl_db           0.025 dB    largest threshold sigma of the top bit, a quarter of the
                                   largest step
right_share            0.98675     M_right at the mid code over M_diode, 1.0055/1.019, which
                                   keeps the band shape that centred the gain code when
                                   M_copy was 1.019 times M_diode
=====================  ==========  ==============================================================

For the 110 us plan the range is 9.278 % (down 9.278 %, up 8.988 %), the
step 0.28995 % or 0.0469 dB (0.0558 dB at code 0), and the word 6 bits
with the mid code 32. Every bit is built of one cell, a 2.00/20.42 um hv
NMOS, eight, four and two in series for bits 0 to 2 and two and four in
parallel for bits 4 and 5, because the current share of an hv NMOS moves
by 10 % and more with its width and length (Section 9 of the all-pass
data sheet lists the measured shares). The cell length folds in the share
of the cell. The cell width starts at the least, 2.0 um, and grows a
0.01 um grid step at a time, with the length on its grid, while the
threshold sigma of the top bit, 7 mV um over the square root of its area
and over n V_T = 36 mV, passes 0.025 dB. On the 110 us plan it stays at
2.00 um with 0.0228 dB. The fixed part of M_right is 35.8078/10 um, and
M_copy is equal to M_diode, 40/10 um. The gain trim adds 1,484.46 um^2 a
half (cells with spacing and switches) to the MOS area of the area model.
The test trim-width-least in tests/tool.test checks that the search keeps
the least width where the rounded length just meets the limit.

The flat trim scales both input copies of every half, M_feed with binary
hv PMOS cells beside it, with one code shared by every section (all-pass
data sheet, Section 10). Its mid code lifts the mean flat loss of the
line. Its range either side of the mid code is ftrim_sigmas (3) times the
sigma of the line's 200 Hz magnitude at the mid codes plus the corner
spread that the mid code leaves. For n sections the tool sets

    centre   = 10^(n x 0.39 dB / 20)
    sigma_t  = sqrt(5.53/N_left + 0.252/N_splitter + 0.016) dB
    range_dB = 3 sqrt(n) sigma_t + n x 0.07 dB
    range    = 10^(range_dB / 20) - 1
    step     = range / mid
    k        = centre (1 + step (code - mid))

and the word is the fewest bits, up to 8, whose step stays within
(10^(0.1/20) - 1)(1 - range), so that the step at code 0 is at most
0.1 dB. A range of half the copy or more, or one that needs more than 8
bits, is refused. k runs from centre (1 - range) at code 0 to
centre (1 + (mid - 1) step) at the top code. The cells follow the rule
of the gain trim, eight, four and two in series for bits 0 to 2, one for
bit 3 and two in parallel for bit 4 at 5 bits. The cell W/L is
8 x step x centre x 40/4 over the cell share. The cell width starts at
2.0 um and grows as in the gain trim while the threshold sigma of the top
bit, 20 log10(e) x mid x step x 4.5 mV um over the square root of its
area and over 36 mV, passes 0.025 dB. The fixed part of M_feed is
centre x 40 um x (1 - mid x step) at 4 um. The area is every cell with
1 um of space beside it and 2 um of heads, and 12 um^2 a switch. The
constants are listed below.

=====================  ==========  ==============================================================
Constant               Value       Source
=====================  ==========  ==============================================================
trim_flat_systematic   0.39 dB     mean 200 Hz loss of a section at the mid codes with M_copy
                                   equal to M_diode: -0.23 dB mean over the five corners and
                                   2.0 V of ac_core at 78 left units with M_copy at 1.019
                                   M_diode, and the 0.16 dB of that lift
trim_flat_corner       0.07 dB     half the spread of that loss over the corners
ftrim_sigmas           3           architecture Section 1.5
trim_flat_left         5.53 dB^2   200 Hz sigma^2 at the mid codes times the left units: 0.310,
                                   0.245 and 0.358 dB in three 40-sample draws at 78 left units,
                                   0.308 dB in power, less the splitter and MOS parts (5.0
                                   before, from two draws at 32 and 80 units)
trim_flat_splitter     0.252 dB^2  the same for the splitter units, 0.251 dB at 4 units
trim_flat_fixed        0.016 dB^2  NMOS and output mirrors, PMOS input mirror at 40/4 um
ftrim_step_db_max      0.1 dB      architecture Section 1.5
ftrim_bits_max         8           largest word
ftrim_depth            3           cells in series of bit 0 as a power of two
ftrim_cell_w           2.0 um      least cell width
ftrim_cell_share       1.0         current of an hv PMOS cell over its W/L share against M_input
                                   at 46 nA, tt, 0.961 to 1.030 over three geometries and a
                                   pair in series
ftrim_dnl_db           0.025 dB    largest threshold sigma of the top bit, a quarter of the
                                   largest step
pmos_avt               4.5 mV um   kit mismatch models
feed_w, feed_l         40, 4 um    M_input, and the base of M_feed
=====================  ==========  ==============================================================

The figures that the tool prints for the flat trim of the 110 us plan are
listed below.

=================  ==============  =======================================
Printed value      110 us          Meaning
=================  ==============  =======================================
ftrim_bits         5               bits of the word
ftrim_mid          16              mid code, bit 4 alone on
ftrim_top          31              top code
ftrim_centre       1.04592         k at the mid code, +0.39 dB
ftrim_sigma_db     0.30785 dB      sigma of the line's 200 Hz magnitude
ftrim_range_db     0.99355 dB      range either side
ftrim_range_down   12.12 %         range below the mid code, of k at mid
ftrim_range_up     11.36 %         range above the mid code
ftrim_step         0.757413 %      step, of k at the mid code
ftrim_step_db      0.06554 dB      step at the mid code
ftrim_step_db_low  0.07454 dB      step at code 0
ftrim_cell_w_um    2.97 um         cell width
ftrim_cell_l_um    4.69 um         cell length
ftrim_series       8 4 2 1 1       cells in series, bits 0 to 4
ftrim_parallel     1 1 1 1 2       cells in parallel, bits 0 to 4
ftrim_dnl_db       0.02493 dB      threshold sigma of the top bit
feed_fixed_w_um    36.7669 um      fixed part of M_feed, at 4 um
ftrim_area_um2     511.51 um^2     area a half, with the switches
=================  ==============  =======================================

With sigma_t = sqrt(5.53/78 + 0.252/32 + 0.016) = 0.30785 dB the range
is 3 x 0.30785 dB + 0.07 dB = 0.99355 dB. The tests flat-trim-* in
tests/tool.test check the flat trim of one and two sections against hand
values, the edges of the word, the cell width and the refusals (read for
this data sheet, not run). The three draws of 40 samples at tt on the
final plan chose flat codes 6 to 26, 6 to 23 and 2 to 25 (all-pass data
sheet, Section 10.4, and mismatch data sheet, Section 8).

8 Plans of the products
=======================

The figures below come from the tool in the working tree on 2026-12-24,
at 1.8 V and 27 C, with the gain trim and the flat trim, after the refits
of the three mismatch draws (design review, Section 13). ``tclsh
tool/picotau.tcl size --delay 110u --budget 1.5u`` prints the 110 us
plan, which is listed below.

========================  ================================
Value                     110 us, 1.5 uA
========================  ================================
sections                  1
I_0 a section             25.55 nA
I_bias/I_0                2/3
I_splitter                45.99 nA
bias mirror units, I_ol,  15, 16, 10, 27
I_or, I_bias, I_split
C_l, C_r a half           50.07, 16.69 pF
capacitor units           32 of 52.69 um
left, right, splitter     78, 26, 32
units
gain trim                 6 bits, 9.28 %, 0.0469 dB
gain trim area            1,484 um2
flat trim                 5 bits, 0.994 dB, 0.0655 dB
flat trim area            512 um2
I_q at tt, worst          1.028, 1.359 uA
MIM area                  95,542 um2
npn13G2 arrays            107,499 um2
predicted area            299,134 um2
predicted DR              58.35 dB
worst of 40, trimmed      0.188 dB
worst of 40, untrimmed    1.47 dB
node delay a section      3.27 us
4 kHz over DC             0.8188
========================  ================================

The trim areas are a half, and the trims give the bits, the range either
side of the mid code and the step at the mid code. The flat trim prints
the figures of Section 7. At 80 left units the plan came to 300,174 um2,
so it takes 78 left units and lies 0.3 % under the area row (Section 4).

The two products of two sections were not sized again for this data
sheet after the refits. For 220 us at 1.5 uA the test sections-220-range
in tests/tool.test holds the refusal on dynamic range, 52.40 dB predicted
against 56 dB at I_bias/I_0 = 7/6 and I_0 = 8.654 nA a section, with 28
right units, because its two sections add their noise at less I_0 each.
With the range row lifted the plan would be refused on area next, at
425,102 um2 with 78 left units (pending row picotau:line-220us). Before
the refits the tool refused 150 us at 1.5 uA on dynamic range as well,
and that plan was not sized again. The columns of the two plans that
this table held before the refits are left out, because they no longer
match the tool.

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
ideal bias at tt and holds it to the same two curves. Each capacitor of
the behavioural all-pass is the drawn one plus the device capacitance of
its node, as the tool counts it when it sizes the drawn one, and the
right one is scaled by I_ol/I_or, because every behavioural integrator
runs at gm_s = I_0/(n_F V_T) while the core's right one runs at I_or
(test template-check-capacitors). With 80 left, 26 right and 32 splitter
units the behavioural all-pass, which has no node delay, was within
-2.97 % of equation (2) (200 Hz) and -3.73 % of the tool's curve
(3990.5 Hz), the share of the 3.27 us node delay (own make check-tool on
the commit that added the scaling; the CI of commit a4843f6, before it,
read -2.94 % against both). In the 2-core CI of commit a4843f6 the
transistor
core was within -0.06 % of the tool's delay (3556.6 Hz) and +2.49 % of
equation (2) (3990.5 Hz), and its magnitude within -2.08 % of one
(2244.0 Hz) and +0.60 % of the tool's curve (3990.5 Hz). The tool's
curve takes in the core's magnitude as a flat 0.977 a section (constant
core_gain, fitted on the plan of commit a156293).

The device capacitance and node delay (constants cap_device_left,
cap_device_right, cap_fixed_right and cap_node_delay) were refitted on
the five plans of the unit-count study (mismatch data sheet, Section
7.5). With the constants of commit a156293 (7.58 fF a unit on both nodes
and 1.56 pF behind the node delay) the check failed on the product plan
of commit 8fb0a08: the transistor core read +5.48 % against equation (2)
and +4.16 % against the tool at 3990.5 Hz, and the behavioural all-pass,
then built on the drawn capacitors alone, -5.98 %.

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
a line without the trims and with both. Without them
(flatness_untrimmed_db) one section contributes its mean magnitude at
4 kHz (flat_systematic_db) and a sigma from the fit sigma^2 = a/N + b over
the right-loop units N (flat_sigma_a, flat_sigma_b). The sections of a
line share f0, so their mean parts add and their random parts add in
power, and the worst of 40 is taken 2.5 sigma from the mean.

    worst = abs(sum of means) + 2.5 sqrt(sum of sigma^2)

These constants were fitted to the unit-count study at 32 left units
(mismatch data sheet, Section 5). For the 110 us plan at 78 right units
the model gave 1.29 dB against 1.10 dB read.

With both trims (flatness_trimmed_db) the gain trim removes the random
gain near f0 and the flat trim the level at 200 Hz. What is left is the
shape error that neither trim moves and half a step of each, taken at
code 0, where the steps are largest. The sections share f0 and both
codes, so their mean shape errors add as they are, and the plan is
refused when the prediction passes 1 dB.

    worst = n x 0.043 dB + 2.5 sqrt(n) x 0.032 dB + (gain step + flat step at code 0)/2

The constants are listed below.

=======================  ========  ===============================================
Constant                 Value     Source
=======================  ========  ===============================================
trim_shape_systematic    0.043 dB  mean of the magnitude at f0 over the magnitude
                                   at 200 Hz of a section after both trims: 0.0429,
                                   0.0444 and 0.0420 dB in three 40-sample draws
trim_shape_sigma         0.032 dB  sigma of that shape error: 0.0355, 0.0278 and
                                   0.0342 dB in the same draws, 0.0324 dB in all
flat_sigmas              2.5       worst of 40 samples as sigmas from the mean
flat_limit_db            1.0 dB    flatness row, refusal
=======================  ========  ===============================================

The two shape constants come from the same three draws as
trim_flat_left and gtrim_sigma_b (Section 7), run on the plan before the
refits (mismatch data sheet, Section 8.2). For the 110 us plan the model gives
0.043 + 2.5 x 0.032 + (0.0558 + 0.0745)/2 = 0.188 dB (flatness_trimmed_db
0.188181). The three draws of the final plan read worst samples of 0.0701,
0.0759 and 0.0735 dB after both trims (own signoff sim runs of the
working tree on 2026-12-24, all-pass data sheet, Section 10.4, and
mismatch data sheet, Section 8), under the model. Their shape error read
means of 0.0451, 0.0486 and 0.0451 dB and sigmas of 0.0325, 0.0264 and
0.0382 dB. With the gain trim alone the fixed seed's draw read 0.537 dB
(2-core CI of commit 74770b2). The mid code of the flat trim is centred
on 78 left units. The nominal flat loss grows with the left count
(mismatch data sheet, Section 7.5), so plans off 78 left units wait for a
model of the flat loss against the left count (pending row
picotau:flat-loss-left-count). The tests flatness-*, gain-slope-*,
band-slope-hand, gain-trim-*, trim-range-*, trimmed-worst-* and
plan-flatness-row in tests/tool.test check the models against hand
values, a missing or garbled constant, and the refusal just inside and
just outside 1 dB. They were read for this data sheet and not run.
