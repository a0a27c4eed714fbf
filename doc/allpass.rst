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
outin. The right integrator (tl_lossy_right, tl_lossy at 78 units a
device) takes D_r = I_in,x - Y. Its output sinks X at out2x, and Q_double
on the same capacitor node sinks a second X there, so out2x sinks 2 X.
Q_copy draws X out of the input node of the left integrator (tl_lossless),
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
outin    in         sinks I_in,x, drain of M_copy
ior      in         I_or sourced in, loop top of the right integrator
iol      in         I_ol sourced in, loop top of the left integrator
ibias    in         I_bias sourced in, left integrator input at one V_BE
cap_r    none       right integrating capacitor to vss, outside the cell
cap_l    none       left integrating capacitor to vss, outside the cell
vdd      supply     supply
vss      ground     ground and substrate
=======  =========  =========================================================

The ports of allpass_core are listed below.

=======  =========  =========================================================
Port     Direction  Function
=======  =========  =========================================================
iin      in         input current I_in, either sign, at one V_BE
iout     out        output current I_out into a load held at vdd/2
isplit   in         I_splitter sourced in, node at two V_BE
ior_p    in         I_or of the p half
ior_n    in         I_or of the n half
iol_p    in         I_ol of the p half
iol_n    in         I_ol of the n half
ibias_p  in         I_bias of the p half
ibias_n  in         I_bias of the n half
vdd      supply     supply
vss      ground     ground and substrate
=======  =========  =========================================================

3 Devices
=========

The devices of ap_half are listed below. In the netlist each name carries
an X prefix and loses its underscore (XQdouble for Q_double), and the
integrators are the instances Xright and Xleft.

================  ========================  ==============================
Device            Size                      Connection (C B E, D G S or
                                            in out i0 cap)
================  ========================  ==============================
M_input           hv PMOS 20/2 um           in in vdd
M_feed            hv PMOS 20/2 um           feed in vdd
M_diode           hv NMOS 40/10 um          feed feed vss
M_right           hv NMOS 40/10 um          right feed vss
M_copy            hv NMOS 40/10 um          outin feed vss
right integrator  tl_lossy_right, 78 units  right out2x ior cap_r
Q_double          78 units                  collector2x cap_r vss
M_double          hv NMOS 10/1 um           out2x ior collector2x
Q_copy            78 units                  ibias cap_r vss
left integrator   tl_lossless, 4 units      ibias loop iol cap_l
M_loop            hv PMOS 20/10 um          loop loop vdd
M_feedback        hv PMOS 20/10 um          right loop vdd
================  ========================  ==============================

Q_double drives the output like Q4 and is cascoded in the same way, with
the gate of M_double on the two-V_BE loop top. The collector of Q_copy is
the one-V_BE input node of the left integrator and needs no cascode.

The devices that allpass_core places itself are listed below.

========  ======================  ================================================
Device    Size                    Connection
========  ======================  ================================================
splitter  tl_splitter, 4 units    iin inp inn isplit
half_p    ap_half                 inp iout sum ior_p iol_p ibias_p cap_r_p cap_l_p
half_n    ap_half                 inn sum iout ior_n iol_n ibias_n cap_r_n cap_l_n
M_sum     hv PMOS 20/10 um        sum sum vdd
M_out     hv PMOS 20/10 um        iout sum vdd
C_r       cap_units_r x cap_cmim  cap_r_p and cap_r_n to vss
C_l       cap_units_l x cap_cmim  cap_l_p and cap_l_n to vss
========  ======================  ================================================

The capacitors are cap_cmim instances, one a unit, written by the tool for
each half (4 and 12 units of 53.65 um a side on the 110 us plan, 17.30 pF
and 51.91 pF). The common-centroid cap_array replaces them with the
layout step.

4 Unit counts and current
=========================

4.1 Unit counts
---------------

The magnitude at f0 is H_0 = 2 gamma lambda g_in - g_out, with the lossy
gain lambda = A3 A4 / (A1 A5), the 2 X path gain
gamma = (A4 + A_double) / (2 A4) and the mirror gains
g_in = A_right / A_diode and g_out = A_copy / A_diode (A is the size of a
device). Q2 of the lossy loop cancels. The left loop (tl_lossless at 4
units) and Q_copy set the loop gain, which moves f0, Q and the trimmed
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
that the tool sets by 0.1 sqrt(5/2) / sqrt(N) <= 1.8 % (tool data sheet,
Section 4) give 0.07/78 + 3 x 1.04e-4 = 1.21e-3, or sigma(e) = 3.48 %. The
input copies are MOS mirrors because the threshold sigma of the kit gives
0.34 % current mismatch on 3,700 um2, the area that 78 npn13G2 units need
for 1.13 %. The output mirror M_sum and M_out is left out of the sum. Its
current mismatch of about 1 % enters H_0 at half weight and is not averaged
over the halves, which brings sigma(e) to about 3.5 %.

4.2 Supply current
------------------

The branches of one section at rest are listed below, in units of I_0 with
b = I_bias/I_0, s = I_splitter/I_0 = 2.72 b and r = I_or/I_0, and in nA
on the 110 us plan (I_0 = 25.28 nA, b = 2/3, s = 1.814, r = 1.168).

=================================================  ====================  ======
Branch                                             Current (I_0)         nA
=================================================  ====================  ======
splitter and both input diodes M_input             3 s                   137.6
input copies M_feed into M_diode                   2 s                   91.7
Y in the lossless follower, M_loop, M_feedback     6 (s - b)             174.0
loop tops and followers Q3 of the integrators      4 (r + 1)             219.2
I_bias sources and lossy followers Q1              4 b                   67.4
combiner, M_sum and M_out                          2 (2 b + s)           159.1
core total                                         13 s + 2 b + 4 r + 4  849.0
=================================================  ====================  ======

The tool adds the PTAT core with its start-up (2.22 I_0) and the bias
distribution (5 I_0), which brings the 110 us plan to 1.032 uA at tt. A
copy of the ac_core deck of commit 1c0d00e with the supply current printed
after its operating point, run once at tt outside CI on the plan of that
commit (I_0 = 21.64 nA, s = 7/3, 875.3 nA counted), drew 877.1 nA from
vdd including the ideal bias sources (+0.2 %). The op bench of the line
will hold this comparison.

5 Transistor core against equation (2)
======================================

5.1 Device capacitance and node delay
-------------------------------------

The right capacitor node carries 390 npn13G2 units, which are Q3, Q4 and
Q5 of the lossy loop and Q_double and Q_copy, 78 units each. In the first
run of the core on the tool's plan, tau_r came out 14.6 % above its design
value and the delay at 4 kHz 10 % above equation (2). A fit of the ac_core
response at tt with equation (2) plus a constant delay, made on the
working tree of commit a156293 before its two constants were entered,
gave 2.96 pF on that node, or 7.58 fF a unit. The tool adds the same
capacitance a unit on both capacitor nodes (2.96 pF to C_r, 0.12 pF to
C_l), keeps the drawn C_l/C_r at 3 and sets

    I_or/I_0 = 3 (C_r + C_dev,r) / (C_l + C_dev,l)

so that tau_r = tau_l/3. The ratio is 1.197 on the 110 us plan.

The one-V_BE nodes of the 78-unit loops add a delay beyond equation (2)
that is nearly constant over the band. The same fit gave 1.90 us, the
delay C n_F V_T / I_0 of 1.56 pF at I_0 = 21.64 nA. The tool sizes C_l for
the section delay less this delay and adds it at every point of its
predicted curve, so the 110 us plan predicts 110.00 us at DC.

The magnitude of the core is 0.981 at 20 Hz and dips to 0.973 near 3 kHz,
from the base currents of the loops (the loss term of the lossless
integrator, cell data Section 4.2) and the mirror gains. The tool takes a
flat gain of 0.977 a section into its predicted curve, the middle of that
range, and leaves the dip of 0.4 % either side unmodelled.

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

The figures below are from `signoff run signoff/delay_line.toml` on
commit a156293, on the schematic of allpass_core, which has no layout yet.
Every row holds at every corner.

=============  ==============  ==============  ===========  ==================  ===========  ===========  ===========
Corner         delay_200hz_us  delay_500hz_us  delay_4k_us  delay_ratio_4k_200  mag_dev_db   lf_gain      vce_max_v
=============  ==============  ==============  ===========  ==================  ===========  ===========  ===========
tt             110.2           110.2           89.40        0.8111              0.237        0.981        1.068
ss_cold        109.8           109.8           89.36        0.8140              0.347        0.970        1.250
ff_hot         110.6           110.6           89.81        0.8120              0.299        0.991        1.202
ff_hot_lowv    110.6           110.6           88.15        0.7967              0.297        0.988        0.850
ss_cold_highv  109.7           109.8           91.54        0.8344              0.345        0.975        1.241
tt 2.0 V       110.0           110.0           89.39        0.8125              0.231        0.984        1.068
ff_hot 2.0 V   110.6           110.6           89.80        0.8121              0.298        0.991        1.222
=============  ==============  ==============  ===========  ==================  ===========  ===========  ===========

7 Capacitor-ratio faults
========================

Two patches of the capacitor lines that the tool writes are applied by
signoff to a copy of the project, followed by make emit. cap_ratio_both
writes C_r of both halves at a third of its value and must fail
core_delay_ratio. cap_ratio_one_half does the same in the n half only,
with core_flatness as the row under test. Both were worked out by hand
before they were run, on ideal integrators and with the 2.96 pF of device
capacitance on the right node, which the patch leaves in place and which
limits the fall of tau_r to a factor of 2.26.

With C_r / 3 in both halves Q falls to 0.38 and f0 rises to 7.5 kHz. Both
halves remain exact all-passes, so the magnitude does not move, while the
delay at 4 kHz collapses. With C_r / 3 in one half the output is the mean
of two unequal all-passes, H = (H_1 + H_2)/2, whose magnitude is
abs(cos(dphi/2)) for a phase difference dphi. The hand figures and the
results of the faults check of signoff run on commit a156293 are listed
below.

==================  ================  ====================  =================  ===============
Fault               Row under test    Hand, ideal           Hand, with device  signoff run
                                                            capacitance
==================  ================  ====================  =================  ===============
cap_ratio_both      core_delay_ratio  0.48                  0.54               0.524 to 0.558,
                                                                               caught
cap_ratio_one_half  core_flatness     0.30 dB at 3990.5 Hz  0.21 dB            not caught
==================  ================  ====================  =================  ===============

cap_ratio_one_half is a listed miss in signoff/pending. An average of two
all-passes cannot reach the 1 dB row inside the band, and the dip grows
to about 1.9 dB only near 12 kHz. Its delay ratio, 0.64 on ideal
integrators and 0.67 with the device capacitance by hand, is under 0.70,
so a delay-ratio entry would catch it. The design is not changed to catch
the fault on the flatness row.
