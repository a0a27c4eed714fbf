=====================================
picotau translinear cells, data sheet
=====================================

1 Conventions
=============

Every translinear device is an array of repeated npn13G2 units with
Nx = 1, written by the sizing tool as the subcircuit tl_npn_arrayN for N
units. The cell netlists are templates (templates/cells/) that the tool
fills, and the layout scripts read the unit counts from the parameter
file that it writes (4 units a device in tl_lossy and tl_lossless, and the
count of the core, 32 units folded four times, in tl_splitter, see the
tool data sheet, Section 4). The all-pass core uses the same tl_lossy
template at 26 units as tl_lossy_right and the tl_lossless template at 80
units as tl_lossless_left (all-pass data sheet). The units
are written with the npn13G2 self-heating off (selft=0). The hv MOS
devices are sg13_hv_nmos and sg13_hv_pmos. Currents that a port sinks
flow into the cell.

The headroom tables were made by the decks benches/CELL_headroom.sp of
tl_splitter, tl_lossy and tl_lossless on the schematic at ss, -20 C and 1.62 V
(MOS ss, res, cap and hbt wcs), run with

    tclsh benches/run.tcl benches/CELL_headroom.sp --include build/delay_line/cells/CELL.spice \
        --process ss --hbt wcs --res wcs --cap wcs --temp -20 --vdd 1.62

The hand column uses V_BE = 0.659 V at 30 nA, the probe value of the plan
at ss and -20 C, and V_SG = 0.678 V for the 20/2 um PMOS mirror diode at
63 nA, measured at the same corner.

2 tl_splitter
=============

2.1 Operation
-------------

Q1 and Q2 form a diode stack that I_splitter holds at two V_BE (node
isplit). Q3 takes its base from that node and its emitter from the input
node iin, where the diode Q4 sums the input and the current of Q3. The loop
Q1, Q2, Q3, Q4 gives I_Q3 x I_Q4 = I_splitter^2, and Q5 copies Q4 to the
positive output, so

    I_in,p - I_in,n = I_in,     I_in,p x I_in,n = I_splitter^2

The cell is the loop of Q1 to Q4 of Fig. 3 of "An Ultra-Low-Power,
Low-Voltage Electronic Audio Delay Line for Use in Hearing Aids" (Section
II-B), with the output copy Q5 in place of its bias transistor.

The ports are listed below.

=========  ==========================================================
Port       Function
=========  ==========================================================
iin        input current into the cell, either sign, at one V_BE
inp        sinks I_in,p (cascoded)
inn        sinks I_in,n, the collector of Q3
isplit     I_splitter sourced into the cell, node at two V_BE
vdd        supply, no device in this cell
vss        ground and substrate
=========  ==========================================================

The devices are listed below.

======  =====================  ===================================
Device  Size                   Connection (C B E or D G S)
======  =====================  ===================================
Q1      32 units               base1 base1 vss
Q2      32 units               isplit isplit base1
Q3      32 units               inn isplit iin
Q4      32 units               iin iin vss
Q5      32 units               collector5 iin vss
M5      hv NMOS 10/1 um        inp isplit collector5
======  =====================  ===================================

The splitter takes the unit count of the core, 32 units a device on the
110 us plan, because the ratio of Q5 to Q4 sets the flat gain of the core
(mismatch data sheet, Section 7.2). The layout sets its 32 rows side by
side in four blocks of eight, as the tool's area model folds them. The
headroom figures of Section 2.3 were measured at 4 units a device.

2.2 Collector protection
------------------------

Q5 has its emitter on vss and drives a load that does not bound its
collector, so M5 cascodes it with the gate on the two-V_BE node isplit. The
collector of Q5 then stays below that node at any current, including while
I_splitter is absent. Q3 has no cascode. Its emitter sits one V_BE up, and a
cascode under the next stage's mirror diode would need V_SG + V_DS + V_CE +
V_BE, which does not fit 1.62 V at ss and -20 C. With a mirror diode load
V_CE of Q3 is vdd - V_SG(I_Q3) - V_BE(I_Q4), and because I_Q3 x I_Q4 is
fixed the two terms move against each other, so it stays near 1.2 V at 2.0
V and 85 C over the input sweep. With I_splitter at zero it rises to
1.89 V at ff_hot and 2.0 V (design review finding 16).

2.3 Headroom at ss and -20 C
----------------------------

The stacks between the rails are listed below, at an input of -10, 0 and
+10 times I_splitter (63 nA).

=================================  =========  ===================================
Stack, element                     Hand (V)   Simulated (V), -630 / 0 / +630 nA
=================================  =========  ===================================
I_splitter source, vdd - 2 V_BE    0.302      0.331 / 0.330 / 0.330
negative output, V_CE of Q3        0.283      0.257 / 0.298 / 0.325
positive output, V_DS of M5                   0.429 / 0.401 / 0.365
positive output, V_CE of Q5                   0.594 / 0.542 / 0.485
=================================  =========  ===================================

3 tl_lossy
==========

3.1 Operation
-------------

I_0 is sourced into the loop top (port i0), the collector of Q2. The
follower Q1 closes the loop onto the base of Q2 and supplies the input
current that the next stage draws out of port in, so the loop top sits at
V_BE(I_0) + V_BE(I_in). The follower Q3 charges the external capacitor at
port cap, where Q5, a copy of Q2, sinks I_0, and Q4 turns the capacitor
voltage into the output current. The loop Q2, Q1, Q3, Q4 gives

    I_in x I_0 = I_out x (I_0 + C dV(cap)/dt),     tau = C n_F V_T / I_0

which is equation (9) of the reference (Section II-B) with n_F = 1.018.

The ports are listed below.

=========  ==========================================================
Port       Function
=========  ==========================================================
in         input current drawn out of the cell, emitter node at one V_BE
out        sinks the output current (cascoded)
i0         I_0 sourced into the cell, loop top at two V_BE
cap        integrating capacitor to vss, outside the cell
vdd        supply, through the rail diode Q6
vss        ground and substrate
=========  ==========================================================

The plan named two capacitor ports (cap_a and cap_b). The capacitor returns
to vss, the emitter node of Q4 and Q5, so the cell has one capacitor port
and the other plate is joined to vss where the capacitor array is placed.

The devices are listed below.

======  =====================  ===================================
Device  Size                   Connection (C B E or D G S)
======  =====================  ===================================
Q1      4 units                rail i0 in
Q2      4 units                i0 in vss
Q3      4 units                rail i0 cap
Q4      4 units                collector4 cap vss
Q5      4 units                cap in vss
Q6      1 unit                 vdd vdd rail
M4      hv NMOS 10/1 um        out i0 collector4
======  =====================  ===================================

3.2 Collector protection
------------------------

Q4 drives the output load, so M4 cascodes it with the gate on the loop top,
a two-V_BE node. The collectors of Q2 and Q5 are the loop top and the
capacitor node, both bounded by the loop. The followers Q1 and Q3 have
their emitters one V_BE up and their bases at two V_BE. A cascode with its
gate at 1.3 V or less would hold their collectors near 0.7 V, below their
emitters plus a saturation voltage at ss and -20 C. Their collectors
therefore go to a rail one V_BE below vdd, set by the diode Q6. Because Q3
carries I_0 in steady state, the rail current never falls below I_0 while
the bias is present, and at 2.0 V and 85 C V_CE stays below 1.3 V with the
input at zero. With I_0 absent the rail rises towards vdd and V_CE of Q3
reaches 1.62 V at ff_hot and 2.0 V (design review finding 16).

3.3 Headroom at ss and -20 C
----------------------------

The stacks between the rails are listed below, at an input of 0, 1 and 10
times I_0 (27 nA).

=================================  =========  ===================================
Stack, element                     Hand (V)   Simulated (V), 0 / 27 / 270 nA
=================================  =========  ===================================
I_0 source, vdd - loop top         0.302      0.485 / 0.368 / 0.317
follower rail, V_CE of Q1          0.302      0.337 / 0.322 / 0.285
follower rail, V_CE of Q3          0.302      0.454 / 0.322 / 0.233
output, V_DS of M4                            0.594 / 0.441 / 0.370
output, V_CE of Q4                            0.553 / 0.531 / 0.519
=================================  =========  ===================================

The hand value of each stack is 1.62 V less two V_BE at 30 nA. For the
followers these are the rail diode and the emitter node.

4 tl_lossless
=============

4.1 Operation
-------------

tl_lossless is tl_lossy with the positive feedback of Fig. 4 of the
reference restored. Q7, a copy of Q4, draws the output current out of the
input node, so the follower Q1 carries I_in + I_out and the loop Q2, Q1,
Q3, Q4 gives

    (I_in + I_out) x I_0 = I_out x (I_0 + C dV(cap)/dt),     I_out = (1/tau) x integral of I_in dt

which is equations (5) and (8) of the reference (Section II-B), with
tau = C n_F V_T / I_0. The reference closes the feedback with the pair Q5
and Q6. Here the input current is drawn out of the cell, so one npn13G2
whose collector sits on the input node does the same.

The ports are those of tl_lossy and are listed below.

=========  ==========================================================
Port       Function
=========  ==========================================================
in         input current drawn out of the cell, emitter node at one V_BE
out        sinks the output current (cascoded)
i0         I_0 sourced into the cell, loop top at two V_BE
cap        integrating capacitor to vss, outside the cell
vdd        supply, through the rail diode Q6
vss        ground and substrate
=========  ==========================================================

The devices are listed below. Q1 to Q6 and M4 are those of tl_lossy.

======  =====================  ===================================
Device  Size                   Connection (C B E or D G S)
======  =====================  ===================================
Q1      4 units                rail i0 in
Q2      4 units                i0 in vss
Q3      4 units                rail i0 cap
Q4      4 units                collector4 cap vss
Q5      4 units                cap in vss
Q6      1 unit                 vdd vdd rail
Q7      4 units                in cap vss
M4      hv NMOS 10/1 um        out i0 collector4
======  =====================  ===================================

4.2 Loss term
-------------

The follower Q3 also supplies the base currents of Q4 and Q7, 2 I_out/beta,
so the capacitor current is short of its ideal value by a term that grows
with the output. Linearised at an output of I_out the integrator becomes

    I_in = tau dI_out/dt + epsilon x I_out,     epsilon = 4 I_out / (beta I_0)

The current gain of one npn13G2 unit at 27 nA, from the probe deck
benches/npn_beta.sp run with benches/run.tcl, and the loss that follows
from it at I_out = I_0 are compared below with the leak_pct figure of the
testbench on the extracted cell (signoff run named in Section 5).

==============================  ======  ==============  ==============
Corner (hbt, temperature)       beta    4/beta (%)      leak_pct (%)
==============================  ======  ==============  ==============
tt (typ, 27 C)                  519     0.771           0.762
ss_cold (wcs, -20 C)            434     0.923           0.925
ff_hot (bcs, 85 C)              676     0.592           0.612
==============================  ======  ==============  ==============

The collector currents of Q1 and Q3 enter the loop alike, so their own
base currents cancel, and the base currents of Q2 and Q5 add a constant to
the follower current, which is an offset and no loss. The small-signal
loss at rest is held by the row lossless_leak at 2 %. A loss epsilon moves
the all-pass gain at low frequency to 1 - 2 epsilon / (1 + epsilon), so
2 % costs 0.35 dB of the 1 dB flatness row. The loss grows with the
output, to about 8 % at 10 I_0 at tt, which is a distortion term of the
left integrator. dr_core measures the THD of the whole core, in which
the clip of the lossy loop dominates (all-pass data sheet, Section 8.4),
so this term is not measured apart.

4.3 Collector protection and headroom
-------------------------------------

The stacks are those of tl_lossy (Section 3.2). The collector of Q7 is the
input node, one V_BE above vss, so Q7 needs no cascode. The headroom at
ss, -20 C and 1.62 V is listed below, at an input of 0, 1 and 10 times
I_0 (27 nA), with the output fed back into the input as in the testbench.

=================================  =========  ===================================
Stack, element                     Hand (V)   Simulated (V), 0 / 27 / 270 nA
=================================  =========  ===================================
I_0 source, vdd - loop top         0.302      0.485 / 0.368 / 0.317
follower rail, V_CE of Q1          0.302      0.337 / 0.322 / 0.285
follower rail, V_CE of Q3          0.302      0.454 / 0.322 / 0.234
output, V_DS of M4                            0.594 / 0.441 / 0.370
output, V_CE of Q4                            0.553 / 0.531 / 0.519
feedback copy, V_CE of Q7                     0.626 / 0.626 / 0.626
=================================  =========  ===================================

5 Testbench figures after extraction
====================================

Each cell is measured by its own testbench on the netlist that signoff
extracts from its layout (wiring capacitance included), at every locked
corner. The benches are benches/tl_splitter.sp, benches/tl_lossy.sp and
benches/tl_lossless.sp.

The splitter bench drives I_splitter = 63 nA and sweeps the input from -10
to +10 times I_splitter into 20/2 um PMOS mirror diodes. The lossy bench
drives I_0 = 27 nA, takes a cap_cmim of 112 x 112 um (18.83 pF, the right
integrator's capacitor of the 110 us line), and loads the output with a
20/2 um PMOS mirror diode. Its time constant is read from the phase at the
ideal pole frequency and compared with C n_F V_T / I_0, where C is
measured on a copy of the capacitor at the corner. Its V_CE figure covers
the operating point, a DC sweep of the input from zero to 10 I_0, and a
transient in which the input steps from I_0 to 10 I_0 and then falls to
zero for 400 us. The lossless bench is built the same way with a cap_cmim
of 194 x 194 um (56.49 pF, the left integrator's capacitor), and an ideal
current-controlled source feeds the output current back into the input
node. The loop sets the operating point and makes the integrator a
first-order lowpass with 1/H = 1 + epsilon + j omega tau, so one .ac
point at the ideal pole gives tau from the imaginary part and the loss
epsilon (leak_pct) from the real part. Its step and fall last 400 us and
800 us, scaled with the longer time constant. Every bench ends with the
bias currents and the input at zero and reports the largest V_CE there as
vce_unbiased_v.

The figures below are from `signoff run signoff/delay_line.toml` of the CI
run named in doc/ci_times.rst. The 2.0 V columns are the rows with
vdd = 2.0 V at tt and ff_hot.

==========================  =======  =======  =======  ===========  =============  ========  ==========  ======
Figure (row limit)          tt       ss_cold  ff_hot   ff_hot_lowv  ss_cold_highv  tt 2.0 V  ff_hot 2.0  Status
==========================  =======  =======  =======  ===========  =============  ========  ==========  ======
product error, % (+/-10)    -3.66    -4.72    -2.03    -2.52        -4.50                                met
difference gain, % (+/-2)   -0.43    -0.50    -0.36    -0.36        -0.50                                met
splitter V_CE, V (1.5)      0.721    0.696    1.168    0.808        0.696          0.921     1.188       met
splitter V_CE unbiased, V   1.333    1.105    1.875    1.547        1.396                                missed
lossy tau error, % (+/-5)   2.18     1.39     3.06     2.90         1.65                                 met
lossy DC gain (0.97-1.03)   1.002    1.002    1.001    1.001        1.002                                met
lossy V_CE, V (1.5)         1.126    1.303    1.280    0.920        1.303          1.126     1.300       met
lossy V_CE unbiased, V      1.145    0.898    1.598    1.257        1.148                                missed
lossless tau, % (+/-5)      1.65     1.02     2.38     2.42         1.06                                 met
lossless leak, % (+/-2)     0.762    0.925    0.612    0.637        0.901                                met
lossless V_CE, V (1.5)      1.126    1.303    1.293    0.931        1.303          1.126     1.313       met
lossless V_CE unbiased, V   1.153    0.940    1.602    1.261        1.178                                missed
==========================  =======  =======  =======  ===========  =============  ========  ==========  ======

The time constants run 1.0 to 3.1 % long. Most of it is the base current
of the followers Q1 and Q3, which is taken from the loop top, so Q2 and its
copy Q5 carry I_0 (1 - 2/beta). The rest is the cell's own capacitance on
the cap node (about 45 fF of wiring in the extraction). The two
integrators run long by nearly the same share (2.18 and 1.65 % at tt), so
their ratio and with it Q move by about 0.5 %, and the delay trim absorbs
the common offset.

The three unbiased rows miss at the hot corners and stay in signoff/pending.
They hold only if ptat_bias raises the bias before vdd passes about 1.5 V
(design review finding 16). That is not enough for tl_lossless in the
core. On the 10 us ramp at ff_hot and ss_cold_highv, its followers fail
the limit while C_l charges (row vce_startup, listed).

6 Layout
========

The layouts are Magic Tcl scripts built on the procedures of
layout/lib/devices.tcl. layout/tl_splitter.tcl draws the splitter, and
layout/tl_lossy.tcl and layout/tl_lossless.tcl each call the shared
integrator procedure of layout/lib/integrator.tcl with their own device
list. The npn13G2 units are the kit's cell from sg13g2_pr.gds, read after
`gds readonly true`, and the NMOS cascodes come from Magic's device
generator. The translinear devices of a cell share one common-centroid
array of 4 units a device, with rows generated from the unit count (ABCDE,
BCDEA, AEDCB, EDCBA for five devices and 4 units), one ring of dummy units
on vss and a closed p+ guard ring tied to vss. Every unit ring is tied,
and the MOS body rings join the guard ring. Nets run on Metal2 straps to
Metal3 buses between the unit rows. The internal nets probed by the
benches (base1 and collector5, rail and collector4) are labelled in the top
cell.

The layout figures of the same run are listed below.

===========  ==============  ===========  ========  ========  ========
Cell         Size (um)       Area (um2)   drc       lvs       pex
===========  ==============  ===========  ========  ========  ========
tl_splitter  57.81 x 45.74   2644.2       pass      pass      171.6 fF
tl_lossy     62.33 x 46.09   2872.8       pass      pass      176.6 fF
tl_lossless  69.03 x 46.09   3181.6       pass      pass      204.7 fF
===========  ==============  ===========  ========  ========  ========

7 Guard-ring check
==================

`make check-guard` runs layout/check_guard.tcl on every written GDS. The
script reads the GDS itself, takes every instance of the kit cell npn13G2
as a translinear unit and groups units whose boxes, grown by 1 um, overlap
into arrays. Guard-ring material is Activ and pSD outside NWell, from
every cell but npn13G2, whose own bare p+ ring is not a guard ring. An
array passes when a flood from outside the layout, stepping to the eight
neighbours on a grid built from the shape edges, cannot reach its box, and
when a piece of ring material that closes it alone is contacted to a metal
net carrying the label vss. A file that cannot be read, an unknown record,
a non-Manhattan shape on a layer that the check reads or a cell without
any npn13G2 unit fails. The tests in tests/guard.test draw their cases
with tests/cases/guard_cases.tcl (Magic) and tests/cases/guard_gds.tcl (a
small GDS writer for rotated, reflected and malformed files).

The results of the three cells are listed below. The second array of each
integrator is the rail diode Q6, inside the same ring.

===========  ======  =====  =========================================
Cell         Arrays  Units  Result
===========  ======  =====  =========================================
tl_splitter  1       42     inside a closed guard ring on vss
tl_lossy     2       43     inside a closed guard ring on vss
tl_lossless  2       49     inside a closed guard ring on vss
===========  ======  =====  =========================================

8 Layout faults
===============

Each fault below is a patch in tests/faults/ that signoff applies to a copy
of the project on every run, followed by `make layouts`. The three patches
of the shared integrator procedure plant the bug in both integrators, and
the entries name the tl_lossless item. The results are from the same run.

==================  ======================================================  ===================  ========
Fault               Planted as                                              Must fail            Result
==================  ======================================================  ===================  ========
metal_short         Metal3 from the drain of XM4 (out) to its source        lvs:tl_lossless      caught
                    (collector4)
emitter_strap_open  the Metal3 strap from the emitter of the single unit    lvs:tl_lossless      caught
                    Q6 to the rail column left out
spacing_cut         Metal2 base pad of Q6 (vdd) grown to 0.10 um from its   drc:tl_lossless      caught
                    emitter Metal2 (rail), rule M2.b at 0.21 um
guard_ring_removed  tl_lossless replaces the guard-ring procedure by one    make check-guard     caught
                    that draws nothing
==================  ======================================================  ===================  ========
