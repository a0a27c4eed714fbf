=================================
picotau all-pass core, data sheet
=================================

1 Operation
===========

allpass_core is one second-order all-pass section of the delay line, built
from the splitter tl_splitter, two signal-processing halves ap_half (Fig. 5
of "An Ultra-Low-Power, Low-Voltage Electronic Audio Delay Line for Use in
Hearing Aids") and an output combiner. The splitter gives I_in,p and I_in,n
with I_in,p - I_in,n = I_in and I_in,p x I_in,n = I_splitter^2.

In a half the splitter output sinks I_in,x at port in from the PMOS diode
M_input. M_feed copies it into the NMOS diode M_diode, and M_right and
M_copy draw it out of the input node of the right integrator and out of
outin. The right integrator (tl_lossy_right, tl_lossy at 26 units a
device) takes D_r = I_in,x - Y. Its output sinks X at out2x, and Q_double
on the same capacitor node sinks a second X there, so out2x sinks 2 X.
Q_copy draws X out of the input node of the left integrator (tl_lossless_left),
where the bias pin sources I_bias. The output Y of the left integrator is
drawn from the PMOS diode M_loop, and M_feedback sources it into the input
node of the right integrator.

    tau_r dX/dt = I_in,x - Y - X
    tau_l dY/dt = X - I_bias

Each integrator has tau = C n_F V_T / I_0 (translinear cells data sheet,
Section 3) and is linear in its currents, so the equations hold for large
signals while all branch currents stay positive. For changes around the
rest state each half is the band-pass of the reference.

    H_BP = s tau_l / (1 + s tau_l + s^2 tau_l tau_r)

The out2x port of the p half and the outin port of the n half sink directly
from iout. The out2x port of the n half and the outin port of the p half
sink from node sum, the PMOS diode M_sum, and M_out sources that sum into
iout. The current delivered out of iout into the load is

    I_out = (2 X_n + I_in,p) - (2 X_p + I_in,n) = I_in - 2 (X_p - X_n) = (1 - 2 H_BP) I_in

The section is a non-inverting all-pass (+1 at DC, -1 at f0), and a line
of cascaded sections stays non-inverting for any number of sections. The
reference forms H = 2 H_BP - 1, the same all-pass inverted (-1 at DC).
Positive I_in flows into iin. Positive I_out flows out of iout into the
load, which holds iout at vdd/2 through a 0 V source.

At rest I_in,p = I_in,n = I_splitter, and in both halves X = I_bias and
Y = I_splitter - I_bias. With I_splitter = 2.72 I_bias (tool data sheet,
Section 3) each half's 2 X - I_in,x is -0.72 I_bias at rest and changes
sign at moderate input. The combiner therefore forms the unipolar sums
2 X_n + I_in,p and 2 X_p + I_in,n and subtracts them once at iout, and no
per-half difference is mirrored.

2 Ports
=======

Currents that a port sinks flow into the cell. The ports of ap_half are
listed below.

=======  =========  =========================================================
Port     Direction  Function
=======  =========  =========================================================
in       out        sources I_in,x to the splitter output, diode M_input
out2x    in         sinks 2 X, cascoded by M4 and M_double
outin    in         sinks k I_in,x (Section 10), drain of M_copy
ior      in         I_or sourced in, loop top of the right integrator
iol      in         I_ol sourced in, loop top of the left integrator
ibias    in         I_bias sourced in, left integrator input at one V_BE
cap_r    none       right integrating capacitor to vss, outside the cell
cap_l    none       left integrating capacitor to vss, outside the cell
vdd      supply     supply
vss      ground     ground and substrate
gtrim0   in         gain-trim bit 0 (least), high at vdd closes the bit
gtrim1   in         gain-trim bit 1
gtrim2   in         gain-trim bit 2
gtrim3   in         gain-trim bit 3
gtrim4   in         gain-trim bit 4
gtrim5   in         gain-trim bit 5 (most), high alone at the mid code 32
ftrim0   in         flat-trim bit 0 (least), high at vdd closes the bit
ftrim1   in         flat-trim bit 1
ftrim2   in         flat-trim bit 2
ftrim3   in         flat-trim bit 3
ftrim4   in         flat-trim bit 4 (most), high alone at the mid code 16
=======  =========  =========================================================

The ports of allpass_core are listed below.

================  =========  ===================================================
Port              Direction  Function
================  =========  ===================================================
iin               in         input current I_in, either sign, at one V_BE
iout              out        output current I_out into a load held at vdd/2
isplit            in         I_splitter sourced in, node at two V_BE
ior_p             in         I_or of the p half
ior_n             in         I_or of the n half
iol_p             in         I_ol of the p half
iol_n             in         I_ol of the n half
ibias_p           in         I_bias of the p half
ibias_n           in         I_bias of the n half
vdd               supply     supply
vss               ground     ground and substrate
gtrim0 to gtrim5  in         gain-trim bits 0 to 5, shared by both halves
                             (Section 9)
ftrim0 to ftrim4  in         flat-trim bits 0 to 4, shared by both halves
                             (Section 10)
================  =========  ===================================================

3 Devices
=========

The devices of ap_half are listed below. In the netlist each name carries
an X prefix and loses its underscore (XQdouble for Q_double), the cells
and switches of the two trims carry their bit (XMtrim3_1, XMswitch3,
XMflat3_1, XMfswitch3), and the integrators are the instances Xright and
Xleft.

================  ==========================  ==============================
Device            Size                        Connection (C B E, D G S or
                                              in out i0 cap)
================  ==========================  ==============================
M_input           hv PMOS 40/4 um             in in vdd
M_feed            hv PMOS 36.7669/4 um        feed in vdd
M_flat            5 bits of hv PMOS           flatK in vdd, Section 10
                  2.97/4.69 um cells
M_fswitch         5 x hv NMOS 1/1 um          flatK ftrimK feed
M_diode           hv NMOS 40/10 um            feed feed vss
M_right           hv NMOS 35.8078/10 um       right feed vss
M_trim            6 bits of hv NMOS           trimK feed vss, Section 9
                  2.00/20.42 um cells
M_switch          6 x hv NMOS 1/1 um          right gtrimK trimK
M_copy            hv NMOS 40/10 um            outin feed vss
right integrator  tl_lossy_right, 26 units    right out2x ior cap_r
Q_double          26 units                    collector2x cap_r vss
M_double          hv NMOS 10/1 um             out2x ior collector2x
Q_copy            26 units                    ibias cap_r vss
left integrator   tl_lossless_left, 78 units  ibias loop iol cap_l
M_loop            hv PMOS 20/10 um            loop loop vdd
M_feedback        hv PMOS 20/10 um            right loop vdd
================  ==========================  ==============================

Q_double drives the output like Q4 and is cascoded in the same way, with
the gate of M_double on the two-V_BE loop top. The collector of Q_copy is
the one-V_BE input node of the left integrator and needs no cascode.
The left integrator is the tl_lossless template at 78 units a device,
emitted as tl_lossless_left, because its loss sets the flat gain and the
dead state of a half (mismatch data sheet, Sections 3 and 7).

M_copy is equal to M_diode. At the mid gain code M_right with its trim
bits is 0.98675 times M_diode, which keeps M_copy over M_right at 1.0134,
the ratio that sets the band shape on which the gain code is centred. At
the mid flat code M_feed with its trim cells is 1.04592 times M_input and
lifts both copies of the half by 0.39 dB against the flat loss of the core
(Section 10). Before the flat trim, M_copy at 1.019 times M_diode lifted
the half and M_right at 1.0055 times M_diode kept the band shape (Section
9.5). Its level part moved into the mid code of the flat trim, which
scales M_right and M_copy together and cannot set their ratio, and its
shape part stays in M_right. The sizes are the tool's for the 110 us plan.

The devices that allpass_core places itself are listed below.

========  ======================  ================================================
Device    Size                    Connection
========  ======================  ================================================
splitter  tl_splitter, 32 units   iin inp inn isplit
half_p    ap_half                 inp iout sum ior_p iol_p ibias_p cap_r_p cap_l_p
half_n    ap_half                 inn sum iout ior_n iol_n ibias_n cap_r_n cap_l_n
M_sum     hv PMOS 20/10 um        sum sum vdd
M_out     hv PMOS 20/10 um        iout sum vdd
C_r       cap_units_r x cap_cmim  cap_r_p and cap_r_n to vss
C_l       cap_units_l x cap_cmim  cap_l_p and cap_l_n to vss
========  ======================  ================================================

The trim pins of both halves are joined to the gtrim and ftrim pins of
allpass_core. The capacitors are cap_cmim instances, one a unit, written
by the tool for each half (4 and 12 units of 52.69 um a side on the
110 us plan, 16.69 pF and 50.07 pF). The common-centroid cap_array
replaces them with the layout step.

4 Unit counts and current
=========================

4.1 Unit counts
---------------

The magnitude at f0 is H_0 = 2 gamma lambda g_in - g_out, with the lossy
gain lambda = A3 A4 / (A1 A5), the 2 X path gain
gamma = (A4 + A_double) / (2 A4) and the mirror gains
g_in = A_right / A_diode and g_out = A_copy / A_diode (A is the size of a
device). Q2 of the lossy loop cancels. The left loop (tl_lossless_left)
and Q_copy set the loop gain, which moves f0, Q and the trimmed
delay but not H_0. The relative error of H_0 is

    e = 2 (e3 + e_2X - e1 - e5 + e_right) - e_diode - e_copy

where e_2X = (e4 + e_double)/2 belongs to the 2 X path of 2 N units. With
N units a device and sigma = 10 % per npn13G2 instance, one half has an
npn13G2 variance of 4 (3 + 1/2) sigma^2 / N = 14 sigma^2 / N and a MOS
variance of 6 sigma_m^2. The mirror mismatch is sigma_m = sigma_Vt / (n V_T)
with sigma_Vt = 7 mV um / sqrt(40 x 10 um2) = 0.35 mV, about 1.0 %. The
two halves average, which halves the variance.

    var(e) = 0.07 / N + 3 sigma_m^2 <= (3.6 %)^2 = 1.296e-3

The target is twice the 1.8 % on lambda_r of architecture Section 7.2,
because H(f0) = 2 lambda_r - 1. The bound holds from N = 72. The 78 units
that the tool set by 0.1 sqrt(5/2) / sqrt(N) <= 1.8 % before the gain trim
give 0.07/78 + 3 x 1.04e-4 = 1.21e-3, or sigma(e) = 3.48 %. The
input copies are MOS mirrors because the threshold sigma of the kit gives
0.34 % current mismatch on 3,700 um2, the area that 78 npn13G2 units need
for 1.13 %. The output mirror M_sum and M_out is left out of the sum. Its
current mismatch of about 1 % enters H_0 at half weight and is not averaged
over the halves, which brings sigma(e) to about 3.5 %.

With the gain trim of Section 9 this count no longer sets the flatness.
sigma(e) sets the range of the trim instead. The right loops take the
count of least area with the trim cells among those from 26 units up
whose range stays within 10 %, which is 26 units on the 110 us plan. The
flat part of the gain, which the gain trim cannot move, is taken by the
flat trim of Section 10. The left-loop and splitter counts are those at
which dr_core met the dynamic-range rows, with the left loops cut from 80
to 78 units for the area row (tool data sheet, Section 4).

4.2 Supply current
------------------

The branches of one section at rest are listed below, in units of I_0 with
b = I_bias/I_0, s = I_splitter/I_0 = 2.72 b and r = I_or/I_0, and in nA
on the 110 us plan (I_0 = 25.55 nA, b = 2/3, s = 1.814, r = 1.059).

=================================================  ====================  ======
Branch                                             Current (I_0)         nA
=================================================  ====================  ======
splitter and both input diodes M_input             3 s                   139.0
input copies M_feed into M_diode                   2 s                   92.7
Y in the lossless follower, M_loop, M_feedback     6 (s - b)             175.9
loop tops and followers Q3 of the integrators      4 (r + 1)             210.5
I_bias sources and lossy followers Q1              4 b                   68.1
combiner, M_sum and M_out                          2 (2 b + s)           160.8
core total                                         13 s + 2 b + 4 r + 4  847.1
=================================================  ====================  ======

At the mid flat code M_feed is 1.04592 times M_input (Section 10), so the
input copies draw 2.09 s, which the table and the tool's current model
leave at 2 s (design review finding 67). The tool adds the PTAT core with
its start-up (2.22 I_0) and the bias distribution (5 I_0), which brings
the 110 us plan to 1.032 uA at tt at these ratios. The tool prints
1.028 uA, because it takes the rounded mirror ratios (tool data sheet,
Section 3). A
copy of the ac_core deck of commit 1c0d00e with the supply current printed
after its operating point, run once at tt outside CI on the plan of that
commit (I_0 = 21.64 nA, s = 7/3, 875.3 nA counted), drew 877.1 nA from
vdd including the ideal bias sources (+0.2 %). The op bench of the line
will hold this comparison.

5 Transistor core against equation (2)
======================================

5.1 Device capacitance and node delay
-------------------------------------

The right capacitor node carries Q3, Q4 and Q5 of the lossy loop and
Q_double and Q_copy, and the left node Q3, Q4, Q5 and Q7 of the lossless
loop. In the first run of the core on the tool's plan, tau_r came out
14.6 % above its design value and the delay at 4 kHz 10 % above equation
(2). The tool now takes the device capacitance from fits of equation (2)
with free tau_l and tau_r and a constant delay to ac_core at tt on the
five plans of the unit-count study (mismatch data sheet, Section 7.5):
5.50 fF a left unit, 6.21 fF a right unit and 0.80 pF on the right node
that no right unit carries. On the 110 us plan (78 left, 26 right units)
that is 1.72 pF on C_l and 1.61 pF on C_r. The tool keeps the drawn
C_l/C_r at 3 and sets

    I_or/I_0 = 3 (C_r + C_dev,r) / (C_l + C_dev,l)

so that tau_r = tau_l/3; the ratio is 1.059 on the 110 us plan.

The one-V_BE nodes of the loops add a delay beyond equation (2) that is
nearly constant over the band. The same fits gave 3.02 to 3.48 us, the
delay C n_F V_T / I_0 of 3.17 pF at the product's I_0. The tool sizes
C_l for the section delay less this delay and adds it at every point of
its predicted curve, so the 110 us plan has 3.27 us of node delay at
I_0 = 25.55 nA. On the plan of commit a156293 (20/2 um input mirror,
4 splitter units) the node delay was 1.90 us, 1.56 pF, and the device
capacitance 7.58 fF a unit on both nodes; with those constants make
check-tool failed on the present plan, +5.48 % against equation (2) at
3990.5 Hz.

On that plan the magnitude of the core was 0.981 at 20 Hz and dipped to
0.973 near 3 kHz, from the base currents of the loops (the loss term of
the lossless integrator, cell data Section 4.2) and the mirror gains. The
tool takes a flat gain of 0.977 a section into its predicted curve, the
middle of that range, and leaves the dip of 0.4 % either side
unmodelled.

The loops run at V_BE of 0.45 to 0.60 V, below the range of 0.65 to
0.96 V to which the npn13G2 model is fitted (design review, first round,
Section 3). The device capacitance, the node delay and all figures of
Section 6 rest on the model in that region and hold for the model, not
yet for silicon. The unit arrays switch the npn13G2 self-heating off
(selft=0), because a unit dissipates at most about 20 nW and the thermal
node made the operating point fail at ff_hot and at 2.0 V.

5.2 Comparison
--------------

make check-tool runs ac_core at tt and holds the delay and magnitude at
each grid point from 200 Hz to 3990.5 Hz within 5 % of the tool's curve
and of equation (2) at Q = 1/sqrt(3) and 110 us. The delays of its run on
commit b81ad1a, on the plan with I_splitter = 2.72 I_bias (Section 8.2),
are compared below at grid points near the named frequencies.

==========  ============  ==========  ===============  ===============
Frequency   Equation (2)  Tool (us)   ac_core tt (us)  ac_core against
            (us)                                       tool (%)
==========  ============  ==========  ===============  ===============
200.0 Hz    110.00        110.01      110.57           +0.51
502.4 Hz    109.99        110.00      110.56           +0.51
1002.4 Hz   109.83        109.86      110.41           +0.51
2000.0 Hz   107.65        107.81      108.35           +0.50
3990.5 Hz   88.29         89.43       89.83            +0.46
==========  ============  ==========  ===============  ===============

Over all 53 points the worst delay error is +0.51 % against the tool
(893.4 Hz) and +1.75 % against equation (2) (3990.5 Hz). The worst
magnitude error is -1.52 % against unity (2667.0 Hz) and +1.20 % against
the tool (200 Hz). The core's magnitude at 200 Hz, 0.989, now lies over
the core gain of 0.977 that the tool took from the run of commit
a156293 (I_splitter = 7/3 I_0), because the smaller Y of the new plan
draws less base current from the lossless follower (cell data, Section
4.2). The constant is left as fitted, and the check holds the difference.
On the plan of commit a156293 the same comparison read +0.20 % and
+1.41 % for the delay and -2.69 % against unity for the magnitude. The
behavioural all-pass of the first form of the check has neither the node
delay nor the core gain, and C_l is sized for the section delay less the
node delay, so in the run of commit b81ad1a its delay lies -1.70 % off
equation (2) (200 Hz) and -2.03 % off the tool (3990.5 Hz), and its
magnitude +2.35 % off the tool.

On the present plan, with the constants of Section 5.1, make check-tool
in the 2-core CI of commit a4843f6 read the transistor core within
-0.06 % of the tool's delay (3556.6 Hz) and +2.49 % of equation (2)
(3990.5 Hz), and its magnitude within +0.60 % of the tool (3990.5 Hz)
and -2.08 % of unity (2244.0 Hz). The behavioural all-pass, whose
capacitors now carry the device capacitance as well and whose right
capacitor is scaled by I_ol/I_or to its common g_m (own make check-tool
on the commit that added the scaling), read -2.97 % against equation (2)
(200 Hz) and -3.73 % against the tool (3990.5 Hz), the share of the
3.27 us node delay that it leaves out, and its magnitude +2.35 % over
the tool's core gain of 0.977. Without the scaling its C_r was 5.9 %
high, and the CI of commit a4843f6 read -2.94 % against both curves.

The bench's own delay measurement was compared once with the second
computation of tool/check_tool.tcl on the response that the same run
wrote, on commit a156293. At 200 Hz both gave 110.22 us, and the largest
magnitude deviation of 0.237 dB (mag_dev_db) was the -2.69 % of the
check.

6 ac_core figures at every corner
=================================

6.1 Bench
---------

The tool fills the deck ac_core.sp from its template. The bias currents
are ideal behavioural sources at the values of the plan, scaled by
absolute temperature over 300.15 K and by the unit capacitance of the
corner (from cap_carea and cap_cpara of the kit's capacitor corners) over
the typical value of the tool. This stands in for the trimmed PTAT
reference. The deck uses the KLU solver, which takes the operating point
of the core from 139 s to 6 s. An .ac run from 20 Hz to 20 kHz at 40 points a
decade drives iin, and the group delay is taken by central differences of
the unwrapped phase of I_out. The figures and their row limits are listed
below. The limits apply at the five corners of architecture Section 7.1,
the V_CE limit also at 2.0 V at tt and ff_hot, and the 500 Hz limit at tt
alone, because the trim comes with ptat_bias.

==================  ==============================================  =================
Figure              Definition                                      Row limit
==================  ==============================================  =================
delay_200hz_us      group delay at 200 Hz, linear in log frequency
delay_500hz_us      group delay at 500 Hz, the same                 85 to 140 us
delay_4k_us         group delay at 4 kHz, the same
delay_ratio_4k_200  delay at 4 kHz over delay at 200 Hz             0.70 or more
mag_dev_db          largest abs(20 log10 abs(H)), 200 Hz to 4 kHz   1.0 dB or less
lf_gain             real part of H at 20 Hz, signed                 0.89 to 1.12
vce_max_v           largest V_CE of 35 npn13G2 devices              1.5 V or less
==================  ==============================================  =================

The .ac run is small-signal, so vce_max_v is taken at the operating
point, which is the whole DC state of the run. The measurement is tested
on a behavioural all-pass stand-in in place of the core, with cases just
past each row, the worst magnitude at either band edge, the largest V_CE
in two places, a negative delay, and a missing node or cell, which void
the run (tests/benches.test). Where the response is zero or a listed node
is missing, the deck itself still prints figures, and only the error
lines of the run void it, as both benches/run.tcl and signoff do.

6.2 Results
-----------

The figures below are from the signoff run of the 2-core CI of commit
a4843f6 (the 110 us plan with the gain trim, 80 left, 26 right and 32
splitter units, 6 trim bits), on the schematic of allpass_core, which has
no layout yet, at the chosen gain code of each corner (Section 9). Every
row holds at every corner. The same figures with both trims, on the plan
of 78 left units, are in Section 10.4.

=============  ==============  ==============  ===========  ==================  ===========  ===========  ===========
Corner         delay_200hz_us  delay_500hz_us  delay_4k_us  delay_ratio_4k_200  mag_dev_db   lf_gain      vce_max_v
=============  ==============  ==============  ===========  ==================  ===========  ===========  ===========
tt             110.0           110.0           90.36        0.8213              0.183        0.981        0.955
ss_cold        110.4           110.3           89.70        0.8127              0.276        0.971        1.156
ff_hot         109.9           109.9           91.51        0.8329              0.307        0.969        1.210
ff_hot_lowv    109.8           109.8           90.18        0.8210              0.272        0.972        0.834
ss_cold_highv  110.8           110.8           91.15        0.8229              0.299        0.971        1.147
tt 2.0 V       109.5           109.5           90.47        0.8259              0.176        0.983        0.959
ff_hot 2.0 V   109.8           109.8           91.51        0.8335              0.306        0.970        1.230
=============  ==============  ==============  ===========  ==================  ===========  ===========  ===========

The flatness of the nominal core is its flat loss at 200 Hz, -0.15 to
-0.27 dB after the copy ratio of Section 9.5. With the device capacitance
and node delay refitted (Section 5.1) the delay at 500 Hz at tt is
110.00 us against 110.4 us on the plan of commit 8fb0a08, and the 4 kHz
ratio 0.821 against 0.843: the old constants put 0.99 pF on the right
node against 1.58 pF fitted, so tau_r ran long and Q high, and C_l was
sized for 1.6 us of node delay against 3.2 us. On the plan of commit 4d54bb6, before the trim,
the flatness read 0.126 to 0.233 dB with M_copy equal to M_diode.

7 Capacitor-ratio faults
========================

Three patches of the capacitor lines that the tool writes are applied by
signoff to a copy of the project, followed by make emit. cap_ratio_both
writes C_r of both halves at a third of its value and must fail
core_delay_ratio. cap_ratio_one_half does the same in the n half only,
with core_flatness as the row under test. cap_ratio_triple_half writes
C_r of the n half at three times its value and holds two entries, one on
core_flatness and one on core_gtrim_residual, because the gain search
works against it. Each was worked out by hand before it was run, on ideal
integrators with the device capacitance of the right node, which the
patch leaves in place (1.61 pF on the 110 us plan, Section 5.1).

With C_r / 3 in both halves (tau_r x 0.39) Q falls to 0.36 and f0 rises
to 8.0 kHz. Both
halves remain exact all-passes, so the magnitude does not move, while the
delay at 4 kHz collapses. With C_r changed in one half the output is the
mean of two unequal all-passes, H = (H_1 + H_2)/2, whose magnitude is
abs(cos(dphi/2)) for a phase difference dphi, lowest near 4 kHz. The
gain search then raises g to bring the 4 kHz magnitude back to the 200 Hz
magnitude. With C_r x 3 (tau_r x 2.82 with the device capacitance) it
needs +16.5 % and stops on the top code, +9.65 % on the plan of the CI
below and +8.99 % on the present plan. With C_r / 3 (tau_r x 0.39) it
needs +1.55 %, five codes. The hand figures, on ideal integrators
at g = 1 - 2 x band-pass per half as in the tool's gain_slope, and the
faults check of the 2-core CI of commit a4843f6 at the five corners are
listed below.

==================  ===================  ======================  ======================  ===================
Fault               Row under test       Hand, mid code          Hand, after the search  CI of a4843f6
==================  ===================  ======================  ======================  ===================
cap_ratio_both      core_delay_ratio     0.53                    0.53                    0.524 to 0.537,
                                                                                         caught
cap_ratio_one_half  core_flatness        0.23 dB                 0.10 dB at code 37      0.18 to 0.28 dB at
                                                                                         codes 34 to 37, not
                                                                                         caught (listed)
cap_ratio_triple_   core_flatness        2.85 dB                 1.06 dB at code 63      1.44 to 1.60 dB at
flatness                                                                                 code 63, caught
cap_ratio_triple_   core_gtrim_residual  -56.6 steps             -21.2 steps at code 63  -21.8 to -25.3
residual                                                                                 steps, caught
==================  ===================  ======================  ======================  ===================

At the mid code the faulted cores of the CI read 3.24 to 3.35 dB
(C_r x 3) and 0.34 to 0.47 dB (C_r / 3) untrimmed. The runs lie over the
hand figures by about the flat loss of the nominal core at 200 Hz (0.17
to 0.27 dB, Section 6.2), which the ideal integrators leave out, and by
up to 0.3 dB more for C_r x 3 after the search; the residuals in steps
agree within 20 %. cap_ratio_one_half is a listed miss in
signoff/pending. An average of two all-passes cannot reach the 1 dB row
inside the band, and the trim takes the little it leaves. Its delay
ratio, 0.64 on ideal integrators, 0.68 with the device capacitance by
hand and 0.653 to 0.667 in the CI, is under 0.70, so a delay-ratio entry
would catch it. The design is not changed to catch the fault on the
flatness row. C_r x 3 in one half is caught by both entries while the
range of the trim stays within 10 % (Section 9.2). By hand a range of
+16.5 % would trim it flat and hide it from both.

8 Noise, THD and dynamic range
==============================

8.1 Bench
---------

The tool fills the deck dr_core.sp with the same ideal bias as ac_core
(Section 6.1). Each bias source also stops at vdd as a PMOS mirror output
in weak inversion would, I (1 - exp(-V_SD/V_T)), which changes no rest
current and keeps a loop top whose sink turns off during clipping under
the supply. The bench measures the dynamic range of the core as the rms
input at 1 kHz whose THD reaches 7 % over the A-weighted rms input noise.

The noise run is a .noise analysis from 20 Hz to 20 kHz at 20 points a
decade, with the output current copied into a spare node by a
current-controlled voltage source on the load's 0 V source. The
input-referred density is weighted by the A curve of IEC 61672-1 (0 dB at
1 kHz) and integrated by trapezoids in frequency. ngspice runs .noise only
with its default solver, so this deck does not use KLU.

The THD search runs a transient for each input level, with 1 ms of
settling and a record of one cycle in 64 points at 15.625 us, which is
linearized and transformed with a rectangular window. The settling was
3 ms up to commit 8fb0a08. At ss_cold_highv on the plan of commit
a4843f6, own ngspice runs of the signoff deck at the three levels nearest
the 7 % point read 6.8584, 6.9907 and 7.2989 % after 1 ms against
6.8577, 6.9956 and 7.2997 % after 3 ms (/tmp/settle), and at tt an
earlier run read 6.6629 % after 1 ms and 2 ms against 6.674 % after 3 ms
at 83.5 nA rms. THD is the sum of
harmonics 2 to 20 over the fundamental, computed in the control loop. The
levels start at thd_start_a of the plan, 12 dB under the predicted 7 %
point of the corner with least current, and rise in 3 dB steps, at most
8, to the first input whose THD reaches 7 %. Five bisections in dB then
narrow that bracket to 0.094 dB, under the 0.125 dB of the former grid of
1 dB steps with three bisections, and the figure is its upper end. The
coarser grid saves CI time. Where THD passes 7 % and falls back under it
within one 3 dB step, the grid can now step over that crossing (design
review finding 65). The figures of Section 10.5 were run on a grid of
2 dB steps with four bisections, used between the two, and the 3 dB grid
was run in CI only. The run fails when the first
level is already over 7 % or when no level reaches 7 %, because
it then has no figure. The THD at the figure is printed, and the row
core_dr_thd holds it within 1 % of 7 %. A failed run is an error to
signoff that no pending row can hold, while a missed row can be listed
with its figure. All levels use Gear steps with
reltol 1e-4, chgtol 1e-18 and abstol 1e-15, because trapezoidal steps
collapse once the lossy loops clip (design review finding 27). At these
tolerances the transient's operating point failed at ss_cold_highv with
the flat trim at its top code, so the levels also put 1 Tohm from every
node to ground (rshunt), under 2 pA against 20 nA of I_0 (design review
finding 64). The figures are listed below.

==============  ====================================================  ===========
Figure          Definition                                            Row limit
==============  ====================================================  ===========
noise_a_pa      A-weighted rms input noise, 20 Hz to 20 kHz
iin_7pct_na     rms input at the upper end of the final bracket
thd_pct         THD at iin_7pct_na                                    6 to 8 %
dr_db           20 log10 of iin_7pct_na over noise_a_pa               56 dB or more
iin_below_na    rms input at the lower end of the final bracket
thd_below_pct   THD at iin_below_na
vce_max_v       largest V_CE of the 35 devices over every run         1.5 V or less
ftrim_applied   flat code read back from the gates (Section 10.5)
==============  ====================================================  ===========

spec/figures.py runs after each run as the bench's post script. It reads
the record of the final level and the noise spectrum that the deck
writes, recomputes THD with numpy's FFT, the A-weighted noise by Simpson's
rule over ln f and the dynamic range, prints them as spec_thd_pct,
spec_noise_a_pa and spec_dr_db, and fails the run when its THD is more
than 0.2 % from the deck's.

The measurements are tested on behavioural stand-ins in place of the core
(tests/benches.test). A stand-in whose THD passes 7 % at 7.71 dB over the
start, falls back under it from 12.9 to 14.1 dB and rises again gives the
lower crossing. A first level over 7 %, a linear core that never reaches
7 % and a missing cell fail the run, and a THD that leaps from 0 to
12.9 % is printed as a final THD over 8 %.
10 Mohm of white noise reads 4.549 pA against 4.546 pA by hand (4 k T / R
over the A-weighted bandwidth of 12,467.86 Hz, and 0.12 % more from the
trapezoids). The spec script is tested on a synthetic 5 % third harmonic,
on a record that ngspice's fourier reads within 0.0002 %, on white noise
against the closed-form bandwidth, and on short, uneven, garbled and
missing inputs, which fail (tests/figures.test).

8.2 Calibration of the tool's model
-----------------------------------

The first plan, of commit adbb123, set I_splitter = 2 I_bias + I_0. At tt
dr_core read 56.38 dB on it, against 60.6 dB from the tool's old model,
which was scaled from the reference's 62 dB. The runs below were made with
dr_core of commit b81ad1a through benches/run.tcl at tt on the plan of
commit adbb123 (I_0 = 21.64 nA), with the I_bias and I_splitter sources
of the deck set apart by hand.

========  ===========  ============  ===========  ===========  ==========  =======  ==================
I_bias    I_splitter   Y at rest     iin_7pct     final THD    noise       DR       peak over the rest
/I_0      /I_0         /I_0          (nA rms)     (%)          (pA)        (dB)     value of the limit
========  ===========  ============  ===========  ===========  ==========  =======  ==================
1/3       5/3          4/3           30.47        7.29         78.87       51.74    X 5.97
2/3       7/3          5/3           63.48        7.20         96.30       56.38    X 6.22
1         3            2             93.63        9.94         112.27      58.42    X 6.12
2         5            3             none         (2.5 at      156.95
                                                  166.5 nA)
2/3       1.2          0.533         33.22        7.14         63.70       54.35    Y 4.07
2/3       1.6          0.933         53.41        9.12                              Y 3.74 or less
========  ===========  ============  ===========  ===========  ==========  =======  ==================

The 7 % point follows I_bias, the rest value of X, while Y rests higher,
and follows I_splitter - I_bias once that is lower. At I_bias/I_0 = 2 the
24 levels from the plan's start did not reach 7 %. The last run was
stopped after its second bisection. The tool takes the peak input at 7 %
as the lower of 6.10 I_bias and 3.90 (I_splitter - I_bias). The noise
power of the five finished runs follows (I_splitter/I_0)^1.26 within
2.5 % and does not depend on I_bias, so the tool takes
36.9 x 2 q I_0 (I_splitter/I_0)^1.26 over the A-weighted bandwidth, with
36.9 from the run at the plan's own ratios. Because more splitter current buys no clip
level while X limits and costs noise and supply current, the tool sets
I_splitter = 2.72 I_bias, where the Y limit lies 10 % over the X limit.
With the old rule the tool raised I_bias/I_0 to 4/3 to reach its 58 dB
goal, which took the core's magnitude 5.6 % under unity at 3990.5 Hz in
make check-tool, because Y rose to 2.33 I_0 and the lossless follower's
base-current loss with it. The new rule keeps I_bias/I_0 at 2/3, lowers Y
to 1.15 I_0 and gives the 110 us plan I_0 = 25.28 nA and a predicted
58.26 dB.

8.3 Results at every corner
---------------------------

The figures below are from the dr_core runs of the 2-core CI of commit
a4843f6, on the schematic, with 80 left, 26 right and 32 splitter units,
before the flat trim and on the grid of 1 dB steps. The runs of the plan
of 78 left units with both trims are in Section 10.5.
The dynamic range meets 56 dB and the final THD lies within 1 % of 7 % at
every corner, and the V_CE limit is passed at tt, ff_hot and
ss_cold_highv (Section 8.4). Each search took 19 to 22 transients. The
last three columns are the spec script's figures.

=============  ========  ===========  =====  ===========  =====  ======  =========  =====  ======  ======
Corner         noise_a   iin_below    THD    iin_7pct     THD    dr_db   vce_max_v  spec   spec    spec
               (pA)      (nA)         (%)    (nA)         (%)    (dB)    (V)        THD    noise   dr (dB)
=============  ========  ===========  =====  ===========  =====  ======  =========  =====  ======  ======
tt             90.17     84.30        6.62   85.52        7.12   59.54   1.559      7.12   90.09   59.55
ss_cold        87.02     81.91        6.94   83.10        7.14   59.60   1.354      7.14   86.95   59.61
ff_hot         93.96     90.59        6.66   91.90        7.01   59.81   1.755      7.01   93.88   59.82
ff_hot_lowv    103.48    109.23       6.75   110.81       7.15   60.59   1.405      7.15   103.39  60.60
ss_cold_highv  78.92     73.00        6.99   74.06        7.30   59.45   1.700      7.30   78.86   59.46
=============  ========  ===========  =====  ===========  =====  ======  =========  =====  ======  ======

On commit 128f762, with 32-unit left loops, 4 splitter units and M_right
at 40.4/10 um, the same runs read 58.00 dB (tt) to 56.55 dB
(ss_cold_highv), with the final THD at 8.93 % at ss_cold_highv. The 80
left and 32 splitter units raise the 7 % point by 0.8 to 3.1 dB and the
noise by 1.6 to 2.1 %.

The spec script reads the same THD from the same record, and its noise
lies 0.09 % under the deck's, the error of the deck's trapezoids.

At tt the tool predicts 58.31 dB and 89.31 pA of noise. The bench read
59.54 dB and 90.17 pA, so the noise agrees within 1 % and the range lies
1.23 dB over the prediction, inside the 2 dB that the model is held to;
the tool's clip model is the calibration of Section 8.2, made with
4-unit left loops.

8.4 Clipping
------------

The THD of the core rises slowly up to the clip point and then leaps. With
the 4-unit left loops it went from 4.3 to 6.5 % to 8.4 to 10.4 % inside
the last bracket of 1/8 dB at every corner, so no level near 7 % existed
to be found. With 32 units the leap lay past 7 % at four corners, and at
ss_cold_highv it went from 6.87 % to 8.93 %. With 80 left and 32 splitter
units the last bracket reads 6.62 to 7.30 % at every corner (Section 8.3). When the lossy input
current I_in,x - Y of a half turns negative,
the excess current flows into the bases of the 156 units of Q2 and Q5.
Q5 then discharges C_r towards 0 V, Q2 pulls the loop top down, and X
returns only as Q3 recharges C_r at about I_0, which takes about 0.4 ms
for 0.45 V on 21 pF at 25 nA. Under the splitter fault of Section 8.5,
where Y clips first, THD passes 7 % without a leap (6.88 % to 7.02 % at
tt).

The same event discharges C_l. The follower Q3 of the left loop, whose
collector is the rail one V_BE under vdd, then sees 1.75 V at ff_hot,
1.70 V at ss_cold_highv and 1.56 V at tt (2-core CI of commit a4843f6). Both misses are listed in
signoff/pending (design review findings 29 and 30). The mend of the dead
half (finding 6.1) took more left units and no clamp, so a clamp that
keeps the lossy input from being overdriven is still open for both.

8.5 Splitter emitter-area fault
-------------------------------

The splitter sets I_in,p I_in,n = (A3 A4/(A1 A2)) I_splitter^2 and
I_in,p = (A5/A4) I_4 for device sizes A. The effect of each device at
twice its units was worked out by hand on the 110 us plan of commit
b81ad1a before any was run.

=======  =============================================  ==============================
Device   Effect                                         Dynamic range by hand
=======  =============================================  ==============================
Q1, Q2   product halves, both halves rest at            Y limit 0.59 of the X limit,
         I_splitter/sqrt(2), Y at 0.62 I_0              noise -1.9 dB: -2.7 dB
Q3       product doubles, both halves rest at           clip unchanged, noise +1.9 dB:
         sqrt(2) I_splitter                             -1.9 dB
Q4       product doubles and Q5 mirrors at 1/2, gain    flatness row (2.5 dB) before
         0.75                                           the dynamic range
Q5       p half sees twice its input, gain 1.5          flatness row (3.5 dB) before
                                                        the dynamic range
=======  =============================================  ==============================

None moves the delay, because both halves keep their time constants.
Q1 at twice its units was chosen, as the largest move of the dynamic
range that does not first fail flatness, and is planted as the fault
splitter_area. Its row is core_dynamic_range_cold, the range at
ss_cold_highv, where the nominal core has 0.14 dB of margin, because
signoff runs a fault's corners one after another and each dr_core run
takes several minutes. Runs of the faulted core through benches/run.tcl
are compared below with the nominal runs of Section 8.3. Q3 was run as
well. The runs at tt and ff_hot used the two-cycle record of commit
b81ad1a, the others the one-cycle record of this release.

=======  =============  ===========  ==========  =========  =======  ============
Fault    Corner         iin_7pct     final THD   noise      DR       nominal DR
                        (nA rms)     (%)         (pA)       (dB)     (dB)
=======  =============  ===========  ==========  =========  =======  ============
Q1 x 2   tt             49.68        7.02        71.94      56.78    57.33
Q1 x 2   ff_hot         59.04        7.04        74.73      57.95    58.62
Q1 x 2   ss_cold        46.23        7.04        69.51      56.46    57.01
Q1 x 2   ss_cold_highv  37.25        7.05        62.70      55.48    56.14
Q3 x 2   tt             77.61        7.39        110.60     56.92    57.33
Q3 x 2   ss_cold_highv  54.94        7.68        96.65      55.09    56.14
=======  =============  ===========  ==========  =========  =======  ============

Q1 at twice its units moves the 7 % point 2.4 dB down and the noise
1.8 dB down at tt, so the range falls 0.55 dB, less than the 2.7 dB by
hand, because the Y limit at I_splitter - I_bias = 0.62 I_0 lies above
the fitted 3.90. At ss_cold_highv the range falls 0.66 dB, to 55.48 dB,
past the 56 dB row, so the fault is caught there. Q3 raises the noise
1.9 dB as worked out, but also raises the 7 % point 1.5 dB at tt, which
the X limit of the model does not hold, and reaches 55.09 dB at
ss_cold_highv. With Q1 or Q3 at twice its units THD passes 7 % without
the leap of the nominal core.

The runs above are of the core of commit 4d54bb6 with 4-unit left loops.
On the core of 80 left and 32 splitter units, before the flat trim (Q1
at 64 units under the fault), the faults check of the 2-core CI of
commit a4843f6 read 53.56 dB at ss_cold_highv against 59.45 dB nominal,
and that of commit 8fb0a08 53.46 dB, so the fault moves the range by
5.9 dB there and is caught with 2.4 dB to spare. Why the move is larger than on the 4-unit
core was not worked out by hand again, and the faulted core's noise and
7 % point were not read apart. A faults check on the final plan of 78
left units is not reported here.

9 Gain trim
===========

9.1 Operation
-------------

The magnitude of the all-pass near f0 is 2 g - 1 for a band-pass gain g,
so the mismatch of the right loops, the 2 X copies and the input mirror
moves the 4 kHz magnitude against the 200 Hz magnitude by about 0.16 dB
a percent of g, while a flat gain error moves both alike (Section 4.1,
architecture Section 1.4). The gain trim scales g of both halves with one
code. M_right is split into a fixed part and six binary bits, each behind
a 1/1 um hv NMOS switch on its drain whose gate is a gtrim pin, high at
vdd to close the bit. An open bit leaves its cells with the drain at
ground, and a closed one holds them near the one-V_BE input node of the
right integrator, so no npn13G2 collector moves with the code and the
output at rest stays where it is. The mid code 32 (gtrim5 alone high)
gives the untrimmed design. The tool writes the bits, the cells and the
fixed part. The devices of the 110 us plan are listed below.

=========  =================================  ================================
Bit        Cells (2.00/20.42 um hv NMOS)      Share of g at the mid code
=========  =================================  ================================
fixed      M_right 35.8078/10 um              0.90722
gtrim0     8 in series                        0.00290 (one step)
gtrim1     4 in series                        0.00580
gtrim2     2 in series                        0.01160
gtrim3     1                                  0.02320
gtrim4     2 in parallel                      0.04639
gtrim5     4 in parallel                      0.09278
=========  =================================  ================================

Every bit is built of one cell geometry, because the current of an hv
NMOS over its W/L share against the 40/10 um diode moves by 10 % and more
with the width and the length. The shares measured at 58 nA and tt
(own ngspice runs, one device a geometry beside a 40/10 um diode) are
listed below.

===============  =======
Geometry (um)    Share
===============  =======
1/41.67          0.820
2/132.57         1.005
2/83.33          0.997
2/33.14          0.967
2/23.7           0.948
2.04/19.31       0.936
2/16.57          0.919
2/8.285          0.829
4/16.57          1.003
8/16.57          1.052
6.12/25.35       1.079
===============  =======

The first form of the trim gave each bit its own geometry with the same
W/L share, and the step from code 15 to code 16 of its 5-bit word read
0.167 dB against 0.06 dB for the others, so the search fell back to its
binary search in 22 of 40 samples. Cells in series divide the current
exactly in weak inversion, and cells of one geometry keep the binary
weights to their mismatch. The cell length folds in the share of the
cell (0.935, measured at 2.04/19.31 um). The cell width starts at the
least, 2.0 um, and grows on the 0.01 um grid only where the threshold
sigma of the top bit would move the 4 kHz magnitude by more than 0.025 dB
(7 mV um over the square root of its area and over n V_T = 36 mV). On
the 110 us plan it stays at 2.00 um with 0.0228 dB, and the trim takes
1,484.5 um2 a half with its switches.

9.2 Range and step
------------------

The tool sets the range to three sigma of the band-pass gain that a line
needs plus its systematic part, 3 sqrt(0.0122/N + 3.87e-4) + 0.5 %, which
is 9.28 % at 26 right units. The constant 3.87e-4 was refitted from three
draws of 40 samples, against 5.25e-4 from one draw at 28 right units
before (mismatch data sheet, Section 8.2). The right-loop search starts
at 26 units, the count of the dr_core runs that showed the dynamic range,
and keeps the range within 10 %, because a wider range trims C_r x 3 in
one half towards flat (Section 7). The word has the fewest bits whose
step leaves at most 0.1 dB a code at the steepest point of the range, the
low end, where the 4 kHz magnitude moves by 19.25 dB a unit of g against
16.17 dB at g = 1. The 110 us plan has 6 bits, a step of 0.28995 %
(0.0469 dB at the mid code, 0.0558 dB at code 0), 9.278 % down and
8.988 % up.

9.3 Code search
---------------

ac_core emulates the production trim before anything else is measured.
It runs the .ac at the mid codes of both trims, takes the 4 kHz magnitude
against the 200 Hz magnitude (M), and computes the code from M and the planned slope
a code. One more .ac at that code confirms it. Past half a step the
neighbour towards flat is measured too, and past one step a binary search
over the whole word takes over. A code at an end of the word that leaves
M on the same side as at the mid code cannot reach flat and ends the
search. The flat-trim search and the gain touch-up of Section 10.3
follow. The response at both chosen codes is always the last, so every
figure of Section 6.1 is taken at it, and the operating point (V_CE, dead
halves, output at rest) is taken at it after the searches. The figures of
the gain search are listed below.

====================  ======================================================  ==================
Figure                Definition                                              Row
====================  ======================================================  ==================
gtrim_code            chosen code, 0 to 63
gtrim_runs            .ac runs of the search and the touch-up
gtrim_residual_db     M of the last response, at both chosen codes
gtrim_residual_steps  the same over the planned step                          -1 to 1, every
                                                                              corner and sample
gtrim_gain_pct        band-pass gain the code applies against the mid code
gain_200hz_db         magnitude at 200 Hz at both chosen codes
mag_dev_untrimmed_db  mag_dev_db at the mid codes of both trims               1.0 dB, stretch
iout_offset_na        output current at rest into the load
====================  ======================================================  ==================

mag_dev_db is the trimmed figure, and core_flatness and
core_flatness_mismatch hold it. A part whose residual passes one step
cannot be trimmed and is a reject. A response that is missing, zero or
not a number ends the search, and the run prints the error line
trim_search_failed, which voids it. The search is tested on the behavioural
stand-in with a band-pass gain set from its gtrim pins (tests gtrim-* in
tests/benches.test): the mid code in one run, the best code at either end
of the word, the untrimmed figure at the mid code, two steps past either
end, which stays on the end code two steps out, a step half the planned
one, which falls back to the binary search, and a response that breaks,
which voids the run.

9.4 Code table
--------------

The magnitude M at every code of the 110 us plan at tt (own ngspice run
of the signoff deck of the nominal core on the plan as it stood at
commit 8fb0a08, before the refit of Section 5.1, build/ladder) is listed below
against the tool's straight line through the mid code.

======  ==========  ==========  ============
Code    M (dB)      Tool (dB)   Next step
                                (dB)
======  ==========  ==========  ============
0       -1.755      -1.610      0.0595
1       -1.695      -1.560      0.0592
8       -1.288      -1.208      0.0575
16      -0.841      -0.805      0.0556
24      -0.411      -0.403      0.0539
30      -0.099      -0.101      0.0531
31      -0.046      -0.050      0.0472
32      +0.001      +0.000      0.0522
33      +0.053      +0.050      0.0492
34      +0.103      +0.101      0.0517
40      +0.398      +0.403      0.0506
48      +0.781      +0.805      0.0489
56      +1.150      +1.208      0.0477
62      +1.421      +1.510      0.0468
63      +1.467      +1.560
======  ==========  ==========  ============

Every step lies between 0.041 and 0.059 dB (mean 0.0511 dB against the
planned 0.0503 dB), so the word is monotonic, and the step is largest at
the low end, as the tool's 0.061 dB at code 0 for that plan foretells.
The mid code reads +0.001 dB, so the fixed ratio centres the nominal core
on it. The straight line of the tool
misses by up to 0.145 dB at code 0, which the confirmation run of the
search takes up.

9.5 Flat loss and output at rest
--------------------------------

The gain trim cannot move a flat gain error. With M_copy equal to M_diode
and the gain trim alone, the nominal core read -0.18 to -0.29 dB at
200 Hz over the five corners, and the mean of 40 samples lay about 1.3 %
over the nominal in seven runs of 40. Before the flat trim, M_copy was
widened to 1.019 times M_diode and M_right at the mid code to 1.0055
times, which lifted the whole half and kept the gain code centred. The
figures before and after, on the 110 us plan of commit a4843f6 with both ratios
set to 1.0 in a copy of the constants and as committed (ac_core at tt and
its 40 samples, own signoff sim runs in two clones, /tmp/off_before and
/tmp/off_after), are listed below.

====================================  =================  =================
Figure                                M_copy, M_right    M_copy 1.019 x,
                                      1.0 x              M_right 1.0055 x
====================================  =================  =================
iout_offset_na, nominal               -0.101 nA          -0.104 nA
iout_offset_na, 40 samples            -7.01 to 4.43 nA   -7.11 to 4.54 nA
                                      (sigma 2.46)       (sigma 2.50)
lf_gain, nominal                      0.963              0.981
gain_200hz_db, nominal                -0.324 dB          -0.169 dB
gtrim_code, nominal                   27                 32
mag_dev_db, nominal                   0.356 dB           0.183 dB
mag_dev_db, worst of 40               0.680 dB           0.537 dB
mag_dev_untrimmed_db, worst of 40     1.087 dB           1.156 dB
lf_gain, 40 samples                   0.929 to 1.026     0.946 to 1.044
====================================  =================  =================

The output at rest moved by 0.004 nA and its spread by 2 %, within what
a 40-sample sigma carries, because the input copies of the two halves
cancel at iout. The untrimmed worst rose because the mid code was then
centred on the nominal core, and the nominal core without the ratios
needed code 27 to reach flat.

The flat trim of Section 10 now takes the flat loss, and M_copy is back
at M_diode. The level part of the 1.019 lift moved into the mid code of
the flat trim, at which M_feed with its cells is 1.04592 times M_input,
the 0.39 dB mean loss at 200 Hz at the mid codes with M_copy equal to
M_diode (tool data sheet, Section 7). M_right at the mid code is 0.98675
times M_diode, the former 1.0055 over 1.019, so M_copy over M_right stays
at 1.0134. That ratio sets the band shape on which the gain code is
centred, and the flat trim, which scales both copies together, cannot set
it. The flat code scales the copies of both halves alike, so the input
copies still cancel at iout at rest. The output at rest of the runs of
Section 10.4 was not read out for this data sheet.

9.6 Results
-----------

The search at the corners and at 2.0 V is listed below (same run as
Section 6.2). These runs hold the gain trim alone, on the plan of 80 left
units. Section 10.4 gives the runs with both trims.

=============  ==========  ======  ==============  ==============  ============  ===============  ===============
Corner         gtrim_code  runs    residual        gtrim_gain_pct  gain_200hz    mag_dev_db (dB)  mag_dev_untrim-
                                   (steps)                         (dB)                           med_db (dB)
=============  ==========  ======  ==============  ==============  ============  ===============  ===============
tt             32          1       +0.384          +0.000          -0.170        0.183            0.183
ss_cold        33          2       +0.413          +0.311          -0.258        0.276            0.303
ff_hot         30          2       -0.117          -0.622          -0.270        0.307            0.275
ff_hot_lowv    31          2       +0.287          -0.311          -0.249        0.272            0.253
ss_cold_highv  32          1       -0.421          +0.000          -0.254        0.299            0.299
tt 2.0 V       32          1       -0.078          +0.000          -0.150        0.176            0.176
ff_hot 2.0 V   30          2       -0.155          -0.622          -0.268        0.306            0.273
=============  ==========  ======  ==============  ==============  ============  ===============  ===============

At 40 samples, tt, the same run read the trimmed flatness 0.023 to
0.537 dB (sample 39) against 0.057 to 1.156 dB at the mid code, lf_gain
0.946 to 1.044, the codes 13 to 49 (sigma 9.6 codes, 2.99 % of gain),
every residual within 0.55 steps, and no dead half. The search took 2 to
9 responses. The spread of the codes and the trimmed figures are in the
mismatch data sheet, Section 7.4.

10 Flat trim
============

10.1 Operation
--------------

The gain trim moves the band-pass gain g and leaves the level of the
whole response where it is (Section 9.5). The flat trim scales that level
with a second code, shared by both halves (architecture Section 1.5,
design review Section 7). M_feed is split into a fixed part and five
binary bits of hv PMOS cells beside it, with their gates on the input
diode node in. Each bit reaches feed through a 1/1 um hv NMOS switch on
its drain, whose gate is an ftrim pin, high at vdd to close the bit. An
open bit leaves its cells at vdd with no current. The current into
M_diode, and with it both copies of the half, into the right integrator
through M_right and into outin through M_copy, is I_in,x times

    k = ftrim_centre (1 + ftrim_step (code - 16))

which is linear in the code. With both trims the response of a section is
H = k (c - 2 g H_BP), where c is the gain of the direct copy through
M_copy. The mid code 16 (ftrim4 alone high) gives the untrimmed design,
at which k = 1.04592 lifts both copies by 0.39 dB against the mean flat
loss of the core (Section 9.5). The tool writes the bits, the cells and
the fixed part. The devices of the 110 us plan are listed below.

=========  =================================  ================================
Bit        Cells (2.97/4.69 um hv PMOS)       Share of k at the mid code
=========  =================================  ================================
fixed      M_feed 36.7669/4 um                0.87881
ftrim0     8 in series                        0.00757 (one step)
ftrim1     4 in series                        0.01515
ftrim2     2 in series                        0.03030
ftrim3     1                                  0.06059
ftrim4     2 in parallel                      0.12119
=========  =================================  ================================

Every bit is built of one cell geometry, 17 cells a half, for the reasons
given for the gain trim in Section 9.1. The cell length folds in the
current share of the cell against M_input, taken as 1.0 (tool data sheet,
Section 7). The cell width starts at the least, 2.0 um, and grows on the
0.01 um grid where the threshold sigma of the top bit would move the
200 Hz magnitude by more than 0.025 dB (4.5 mV um over the square root of
its area and over n V_T = 36 mV). That sets 2.97 um, at which the sigma
is 0.02493 dB. The trim takes 511.5 um2 a half with its switches.

10.2 Range and step
-------------------

The tool sets the range either side of the mid code to three sigma of the
line's 200 Hz magnitude at the mid codes plus the corner spread that the
mid code leaves, 3 x 0.30785 dB + 0.07 dB = 0.99355 dB on the 110 us
plan (tool data sheet, Section 7). The sigma comes from trim_flat_left,
refitted from three draws of 40 samples (mismatch data sheet, Section
8.2). The word has the fewest bits whose step leaves at most 0.1 dB a
code at code 0, where the step in dB is largest. The figures of the
110 us plan are listed below.

=============================  ================================================
Figure                         110 us plan
=============================  ================================================
bits, mid code, top code       5, 16, 31
k at the mid code              1.04592, +0.39 dB
sigma of the 200 Hz magnitude  0.30785 dB
range either side              0.99355 dB
range down, up                 12.12 %, 11.36 % of k at the mid code
k against the mid code         -1.122 dB at code 0, +0.935 dB at code 31
step                           0.757413 % of k at the mid code
step in dB                     0.06554 dB at the mid code, 0.07454 dB at code 0
cell                           2.97/4.69 um hv PMOS
top-bit mismatch sigma         0.02493 dB
area a half                    511.51 um2
=============================  ================================================

The range up from the mid code is one step short of the range down, as in
the gain trim, so code 31 reaches +0.935 dB against the planned 0.994 dB
(design review finding 62).

10.3 Code search
----------------

ac_core runs the gain search of Section 9.3 first, from the mid codes of
both trims. It takes the magnitude at 200 Hz, m200 in dB, and computes
the flat code

    code = 16 + round((10^(-m200/20) - 1) / ftrim_step)

limited to 0 to 31. Where the gain code moves from the mid code, m200 is
taken from the mid-code response, because the gain code moves 200 Hz by
about 0.1 dB per unit of gain, a few thousandths of a dB over the range,
and the gain confirmation runs at the computed flat code, so one response
confirms both (design review finding 69). Where the gain code stays, m200
is taken from that response and one more response confirms the flat
code, and no response is run when the flat code is the mid code. Either
way the flat code is judged on the response at the chosen gain code. Past half a step, where
abs(m200) at that code passes half of 0.0655 dB, the neighbour towards
0 dB competes with it. A neighbour not yet measured is measured, and one
measured before, the mid code, is taken from its earlier response. The
nearer of the two is kept, and where it is not the last response it is
measured again. Under mismatch a carry can step by more than its plan,
and the first form of the search, which tried only a neighbour not yet
measured, left one sample of the draw of seed 2412 at -0.85 steps with
the nearer mid code unused (design review finding 61).

The flat code then moves the gain criterion M by up to about half a gain
step, through the rest currents of the copies that it scales. A first
form of the search without a touch-up read gain residuals up to 0.96
steps in 40 samples with a fixed seed (design review finding 60). The
gain touch-up therefore follows. Where the response at both chosen codes
reads the gain residual past half a step, the neighbouring gain code is
measured at the flat code and the nearer of the two is kept, with its
response last. The gain
residual is taken from the last response. A search that reaches 12 gain
responses or 4 flat responses, or a response that is missing, zero or
not a number, ends both searches with the error line trim_search_failed,
which voids the run. The figures that the flat search adds are listed
below.

=======================  ====================================================  ==================
Figure                   Definition                                            Row
=======================  ====================================================  ==================
ftrim_code               chosen flat code, 0 to 31
ftrim_runs               .ac runs of the flat search after the gain search
ftrim_residual_db        magnitude at 200 Hz of the last response, at both
                         chosen codes
ftrim_residual_steps     the same over the planned 0.0655 dB step              -1 to 1, every
                                                                               corner and sample
ftrim_gain_pct           k that the code applies against the mid code
gain_200hz_untrimmed_db  magnitude at 200 Hz at the mid codes of both trims
lf_gain_untrimmed        real part of H at 20 Hz at the mid codes of both
                         trims
=======================  ====================================================  ==================

The residual rows are core_ftrim_residual at every corner and
core_ftrim_residual_mismatch at 40 samples. A part whose flat residual
passes one step cannot be trimmed and is a reject. The search is tested
on the behavioural stand-in, whose response its ftrim pins scale by k
(tests ftrim-* and the tests trim-both and trim-touch-up in
tests/benches.test). The cases are no flat error, which keeps the mid
code without a response of its own, a flat error of the whole range
either way, two steps past either end, residuals of either sign against
their hand values, the untrimmed figures at the mid codes, a step half
the planned one, which takes the neighbour, a worse neighbour, which is
dropped, a nearer neighbour measured before, which is taken again, a
response that breaks, a gain and a flat error together, and a gain
residual that the flat code moves past half a step, which the touch-up
brings back within it. The search has no fallback for a step far from
its plan. At half the planned step with the best code 6 under the mid
code it ends one step out, which the listed miss ftrim-slope-far-off in
tests/benches.test records (design review finding 63).

10.4 Results
------------

The figures below are from own signoff sim runs of the working tree on
2026-12-24, on the schematic of allpass_core at the final 110 us plan
with 78 left, 26 right and 32 splitter units, with both trims at the
codes of their final searches (commit d1c5728). The search before it,
which computed the flat code only from the response at the chosen gain
code, took one flat response more where the gain code moved and chose
flat code 16 at ff_hot_lowv (0.0596 dB, -0.484 steps). The line figures at the corners and at 2.0 V are
listed below.

=============  ==============  ==================  ==========  =======  =========
Corner         delay_500hz_us  delay_ratio_4k_200  mag_dev_db  lf_gain  vce_max_v
=============  ==============  ==================  ==========  =======  =========
tt             110.32          0.8190              0.0271      0.9988   0.955
ss_cold        110.52          0.8108              0.0311      1.0029   1.156
ff_hot         110.25          0.8301              0.0334      1.0013   1.210
ff_hot_lowv    110.13          0.8185              0.0337      1.0036   0.834
ss_cold_highv  111.27          0.8177              0.0372      1.0031   1.147
tt 2.0 V       109.87          0.8235              0.0220      1.0010   0.960
ff_hot 2.0 V   110.17          0.8307              0.0324      1.0015   1.230
=============  ==============  ==================  ==========  =======  =========

Every row of Section 6.1 holds. The searches of the same runs are listed
below. The residuals are in steps of each trim, and the last three
columns are taken at the mid codes of both trims.

=============  =====  ====  ========  =====  ====  ========  ==============  ===========  ============
Corner         gtrim  gain  gain      ftrim  flat  flat      gain_200hz_un-  lf_gain_un-  mag_dev_un-
               code   runs  residual  code   runs  residual  trimmed_db      trimmed      trimmed_db
=============  =====  ====  ========  =====  ====  ========  ==============  ===========  ============
tt             32     1     +0.220    15     1     -0.151    +0.050          1.0057       0.057
ss_cold        33     2     +0.122    17     0     +0.393    -0.035          0.9959       0.089
ff_hot         30     2     -0.386    17     0     +0.170    -0.057          0.9934       0.057
ff_hot_lowv    31     2     +0.060    17     0     +0.479    -0.033          0.9961       0.038
ss_cold_highv  33     2     +0.222    17     0     +0.415    -0.033          0.9961       0.086
tt 2.0 V       32     1     -0.272    15     1     +0.142    +0.069          1.0080       0.069
ff_hot 2.0 V   30     2     -0.427    17     0     +0.206    -0.054          0.9937       0.055
=============  =====  ====  ========  =====  ====  ========  ==============  ===========  ============

Every residual lies within half a step of its trim. The untrimmed 200 Hz
magnitude lies within -0.057 to +0.069 dB, so the mid code of the flat
trim centres the nominal core, and the searches chose gain codes 30 to 33
and flat codes 15 to 17. mag_dev_db reads 0.022 to 0.037 dB against 0.176
to 0.307 dB with the gain trim alone on the plan of 80 left units
(Section 9.6).

Three draws of 40 samples at tt were run on the same plan, one on
signoff's fixed seed, which CI runs, and two on seeds 2412 and 1224,
outside CI (own signoff sim runs of the working tree on 2026-12-24). The
mismatch data sheet, Section 8, holds them in full. Their main figures
are listed below.

================================  ================  ================  ================
Figure                            Fixed seed        Seed 2412         Seed 1224
================================  ================  ================  ================
mag_dev_db (dB)                   0.0101 to 0.0701  0.0073 to 0.0759  0.0130 to 0.0735
lf_gain                           0.9963 to 1.0030  0.9963 to 1.0030  0.9963 to 1.0037
gtrim_code (sigma)                13 to 49 (8.77)   10 to 52 (10.86)  8 to 55 (10.36)
ftrim_code (sigma)                6 to 26 (4.80)    6 to 23 (3.83)    2 to 25 (5.47)
gtrim_residual_steps              -0.521 to 0.588   -0.415 to 0.493   -0.422 to 0.504
ftrim_residual_steps              -0.481 to 0.407   -0.491 to 0.408   -0.485 to 0.492
gtrim_runs, mean (largest)        3.30 (9)          3.18 (9)          3.15 (9)
ftrim_runs, mean                  0.35              0.35              0.33
gain_200hz_untrimmed_db, mean     0.059 dB          0.038 dB          0.144 dB
gain_200hz_untrimmed_db, sigma    0.310 dB          0.245 dB          0.358 dB
lf_gain_untrimmed                 0.924 to 1.083    0.951 to 1.072    0.936 to 1.114
mag_dev_untrimmed_db, worst       0.905 dB          1.157 dB          1.130 dB
samples past 1 dB untrimmed       0                 2                 2
shape error, mean                 0.0451 dB         0.0486 dB         0.0451 dB
shape error, sigma                0.0325 dB         0.0264 dB         0.0382 dB
dead halves                       none              none              none
================================  ================  ================  ================

The shape error is gain_f0_db less gain_200hz_db after both trims, the
magnitude at f0 over the magnitude at 200 Hz, which the tool takes as the
part that neither trim moves (tool data sheet, Section 10). Every row
held in every sample of every draw. The untrimmed figure is a stretch
row, and it passed 1 dB in two samples of each draw on a chosen seed and
in none of the fixed seed's draw. Every residual lies within 0.59 steps
of its trim, inside the rows of one step. Over the three draws the gain codes 8 to 55 leave eight codes unused at
either end of the word, and the flat codes 2 to 26 leave two at the
bottom and five at the top.

The tool's trim_flat_left, gtrim_sigma_b, trim_shape_systematic and
trim_shape_sigma were refitted from the same three seeds run on the plan
before the refits (mismatch data sheet, Section 8.2). On the final plan
the shape error reads means of 0.0437 to 0.0486 dB against the tool's
0.043 dB, and sigmas of 0.0264 to 0.0374 dB against its 0.032 dB. The
tool's worst of 40 samples after both trims, 0.188 dB (tool data sheet,
Section 10), lies over the worst sample of every draw. Before this change
the fixed seed read mag_dev_db 0.023 to 0.537 dB and lf_gain 0.946 to
1.044 (2-core CI of commit 74770b2).

10.5 Top flat code and dynamic range
------------------------------------

dr_core and latch_core hold both trims at the mid codes, because ac_core
chose gain codes 30 to 33 and flat codes 15 to 17 at the corners, within
two codes of the mid codes. The dr_core runs at the mid codes (own signoff
sim runs of the working tree on 2026-12-24, schematic, the final plan at
78 left units, on the grid of 2 dB steps with rshunt of Section 8.1) are
listed below.

=============  ========  ===========
Corner         dr_db     thd_pct
=============  ========  ===========
tt             59.53 dB  7.34 %
ss_cold        59.34 dB  7.06 %
ff_hot         59.80 dB  7.23 %
ff_hot_lowv    60.58 dB  7.39 %
ss_cold_highv  58.56 dB  7.11 %
=============  ========  ===========

The dynamic range meets 56 dB and the final THD lies within 1 % of 7 % at
every corner. At ss_cold_highv the noise read 77.88 pA and the 7 % point
66.0 nA. Before this change the same corner read 59.45 dB, on 80 left
units without the flat trim and on the grid of 1 dB steps (CI of commit
74770b2), so the range there fell 0.89 dB. Between the two runs the left
count, the copies, the grid and rshunt all changed, and the runs do not
separate their shares. At the five corners dr_core read V_CE of 1.32 to
1.73 V, past the 1.5 V of core_dr_vce at three of them. That listed miss
stays for a later issue (Section 8.4, design review finding 30).

The top flat code raises both copies by 11.36 % over the mid code, or
0.935 dB. One dr_core run at ss_cold_highv, the corner of least current
and lowest range, therefore holds the flat trim at its top code 31. Its
rows are core_dynamic_range_top (56 dB or more) and core_dr_thd_top (6 to
8 %), which set the code through the deck parameter ftrim_code. dr_core
prints ftrim_applied, the code read back from the gates, so a run at
another code shows. The run of the final plan, from the same runs, is
listed below against the mid code at the same corner.

=============  ===============  ===============
Figure         ss_cold_highv,   ss_cold_highv,
               mid code 16      top code 31
=============  ===============  ===============
noise_a_pa     77.88 pA         75.24 pA
iin_7pct_na    66.0 nA rms      56.34 nA rms
thd_pct        7.11 %           7.06 %
dr_db          58.56 dB         57.49 dB
=============  ===============  ===============

Both rows hold, and ftrim_applied read 31. At code 31 the 7 % point lies
1.37 dB under that of the mid code, more than the 0.935 dB by which the
code raises the copies, and the noise lies 0.30 dB under it, so the range
falls 1.07 dB. The part of the fall past 0.935 dB was not worked out. The
V_CE of the top-code run was not read out for this data sheet. On the
plan before the refits, on the grid of 1 dB steps and without rshunt, the
same run read 57.36 dB and a THD of 7.24 % (design review finding 7.3).
The tool plans no fewer left units than the 78 of these runs (tool data
sheet, Section 4). The test dr-flat-code in tests/benches.test sets the
top code in a copy of the deck and checks ftrim_applied and the 7 % point
of the stand-in against the hand figure.

11 Trim ladders
===============

11.1 Bench and method
---------------------

ladder_core measures the step of every bit of both trims on the
ideal-bias core at tt. The tool fills the deck from its template with the
bias of ac_core (Section 6.1). The deck runs 14 responses from 20 Hz to
20 kHz at 10 points a decade, a grid that holds 20 Hz, 200 Hz and
5,024 Hz, the grid point next to f0 (5,012 Hz on the 110 us plan). A grid
off those points voids the run. The first response is at the mid codes
of both trims. The others switch each bit against the mid code, the top
bit from code 0, and cross the major carry into the top bit, gain codes
31 to 32 and flat codes 15 to 16, with the other trim at its mid code.
The carries into the next bit (gain 15 to 16 and 47 to 48, flat 7 to 8
and 23 to 24) were run as well while the bench was built, and were left
out of it to keep CI within its 60 minutes.

The response is linear in both codes, H = k (c - 2 g H_BP), so a step is
read as the complex change of the response over its planned change. A
gain step is read at 5,024 Hz against H(f0) - H(20 Hz), which is g times
the change of H with g, because H_BP is near zero at 20 Hz. A flat step
is read at 200 Hz against H(200 Hz). The projection of the change on that
vector over the planned step times the weight of the bit or carry gives
the step in planned steps, 1 where the ladder is exact. The deck prints
the step of every bit and carry (gtrim_bit3_steps, ftrim_carry16_steps),
the largest signed error of each trim and a monotonic flag, 1 when every
step of the trim is positive.

11.2 Results
------------

The steps at tt (own signoff sim run of the working tree on 2026-12-24,
schematic, the final plan at 78 left units, with the carries into the
next bit that the bench then ran) are listed below.

=======  ==========  =========  ==========  =========
Step     Gain codes  Gain trim  Flat codes  Flat trim
                     (steps)                (steps)
=======  ==========  =========  ==========  =========
bit 0    32 to 33    1.0787     16 to 17    0.96321
bit 1    32 to 34    0.99647    16 to 18    0.96957
bit 2    32 to 36    0.98844    16 to 20    0.96269
bit 3    32 to 40    0.97388    16 to 24    0.95597
bit 4    32 to 48    0.97399    0 to 16     0.96258
bit 5    0 to 32     0.9718
carry    31 to 32    0.79314    15 to 16    0.90522
carry    15 to 16    0.81035    7 to 8      0.91745
carry    47 to 48    0.77749    23 to 24    0.89576
=======  ==========  =========  ==========  =========

Both ladders are monotonic (gtrim_ladder_monotonic and
ftrim_ladder_monotonic read 1). With every carry of that run the largest
errors were -0.22251 steps of the gain trim, at the carry from 47 to 48,
and -0.10424 steps of the flat trim, at the carry from 23 to 24. With the
major carries alone they are -0.20686 and -0.09478 steps, the carries
from 31 to 32 and from 15 to 16. The bits read 0.97 to 1.08 steps of the
gain trim and 0.96 to 0.97 steps of the flat trim. The carries read less,
0.78 to 0.81 and 0.90 to 0.92 steps. The cause of the lower carries was
not worked out.

11.3 Rows and faults
--------------------

The rows of the bench are listed below. They apply at tt alone, because
the ladder is a ratio of matched cells.

===========================  ========================  ================
Row                          Figure                    Limit
===========================  ========================  ================
core_gtrim_ladder_error      gtrim_ladder_error_steps  -0.5 to 0.5 step
core_gtrim_ladder_monotonic  gtrim_ladder_monotonic    1
core_ftrim_ladder_error      ftrim_ladder_error_steps  -0.5 to 0.5 step
core_ftrim_ladder_monotonic  ftrim_ladder_monotonic    1
===========================  ========================  ================

The faults gtrim_bit_open and ftrim_bit_open tie the gate of the switch
of bit 3 to vss in the netlist lines that the tool writes, so that bit
does not close. Bit 3 is open at the mid codes, so no run at the mid
codes sees the fault. By hand the ladder then reads bit 3 at 0 steps, so
the monotonic row under test fails, and reads the major carry at an
error of +8 steps. The bench is tested on the behavioural stand-in,
whose bits can be given their own weights (tests ladder-* in
tests/benches.test). An exact stand-in reads every step at 1, steps of
0.6 and 0.4 of the plan read inside and past the error rows, a reversed
gain bit 3 and a dead flat bit 3 read non-monotonic, the largest error is
taken whether it comes first or last, and a missing cell voids the run.
The two fault entries and the tests were read for this data sheet and
not run.

Four mutants of the review changed gain-trim cells that are off at the
mid codes (design review finding 66). They were run on ladder_core with
the plan before the refit of the gain trim, whose cells were 2.04/19.41 um
and whose nominal bit 0 read 1.067 steps. Their readings are listed
below.

======================================================  ============================
Mutant                                                  ladder_core at tt
======================================================  ============================
XMtrim0_7, one of the 8 cells of bit 0, at half width   bit 0 at 0.935 steps
XMtrim0_8, one of the 8 cells of bit 0, at 0.8 width    bit 0 at 1.037 steps
XMtrim0_5, drain and source swapped                     bit 0 at 1.066 steps
XMtrim1_1, drain and source swapped                     bit 1 at 0.992 steps against
                                                        0.993 nominal
======================================================  ============================

By hand the two narrow cells move bit 0 by -0.11 and -0.03 of a step,
and the swaps move nothing, because the symmetric PSP model cannot tell
drain from source. Every mutant lies within the half step of the error
row, so the ladder rows do not catch them. The faults gtrim_bit_open and
ftrim_bit_open above cover a bit that never closes instead.
