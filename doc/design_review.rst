=============================
picotau design review record
=============================

1 First review of the plan
==========================

The plan was reviewed before design work started, and every finding was
taken into it. The table below gives, for each finding, the failing case,
its severity, the fix or the reason for none, and the test or run that
covers it in this repository. Findings whose covering run needs a part that
is not built yet say so, and the part has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 1
     - critical
     - An npn13G2 whose collector load is a PMOS diode settles at 1.82 V
       V_CE at ff_hot when its current falls to near zero, because the
       diode's V_SG collapses.
     - Devices with the emitter on vss and a collector that drives a load
       (tl_splitter Q5, tl_lossy Q4) have an hv NMOS cascode whose gate is
       the cell's own two-V_BE node, at most 1.30 V at ss and -20 C. The
       followers of tl_lossy (Q1, Q3) sit one V_BE up with their bases at
       two V_BE, so a gate at 1.3 V would saturate them at ss and -20 C.
       Their collectors go to a rail one V_BE below vdd (Section 3 of the
       cell data). tl_splitter Q3 drives the next stage's mirror input
       directly, because a cascode does not fit under a mirror diode at
       1.62 V (Section 2 of the cell data). The collectors of diodes and of
       the loop's own two-V_BE node are bounded by the loop.
     - Rows splitter_vce, splitter_vce_2v, lossy_vce, lossy_vce_2v,
       lossless_vce and lossless_vce_2v on the extracted cells at every
       corner, with the integrator inputs falling to zero at 1.98 V
       (ff_hot) and 2.0 V. The rows splitter_vce_unbiased,
       lossy_vce_unbiased and lossless_vce_unbiased hold the same limit with the bias currents at
       zero and fail at the hot corners (listed in signoff/pending). In
       ptat_bias, Q_big is cascoded by M_cascode and the collector of
       Q_unit is bounded by its follower loop: rows ptat_vce, ptat_vce_2v,
       ptat_startup_vce and ptat_startup_vce_2v (bias data sheet,
       Section 3). The delay_line benches are not built yet.
   * - 2
     - critical
     - Each npn13G2 instance has its own 10 % area sigma, so single-device
       loops give a 20 % gain sigma and a 5.1 % sigma on I_0.
     - Every translinear device is an array of repeated Nx = 1 units with
       no m=. The sizing tool sets the counts from the mismatch budget (78
       a right-loop device, 4 for the left loops, the PTAT pair and the
       splitter) and writes them into the netlists and the layout
       parameters. The units of a cell's loop devices share one
       common-centroid array. In allpass_core the right loops, the second
       X copy and the X copy of the left loop have 78 units a device and
       the left loops 4. The input copies are hv NMOS mirrors of 400 um^2,
       whose threshold sigma gives about 1 % of current mismatch on less
       area than 78 npn13G2 units. The hand calculation of the counts is
       in the all-pass data sheet, Section 4. tl_lossy stays at 4 units
       as a leaf cell (finding 20).
     - Test template-array and template-lossy-right in tests/tool.test
       check the repeated units, and test model-units the counts against
       the hand calculation of the tool data sheet, Section 4. LVS of the
       three leaf cells holds the unit count. The 40-sample mismatch rows
       are not built yet (rows delay_500hz_mismatch and flatness_mismatch
       in signoff/pending).
   * - 3
     - major
     - THD computed only after the run could not steer the search, and THD
       that dips with amplitude lets a bisection land on an upper crossing.
     - THD in the ngspice control loop, rising 1 dB grid to the first
       input above 7 %, then three bisections inside that bracket. The
       spec script recomputes THD from the final record and fails the run
       more than 0.2 % off.
     - dr_core at every corner (rows core_dynamic_range and core_dr_vce);
       tests dr-lower-crossing, dr-first-above, dr-no-crossing and dr-jump
       in tests/benches.test on a stand-in whose THD passes 7 %, falls
       back under it and rises again; tests/figures.test against
       ngspice's fourier and a synthetic 5 % third harmonic.
   * - 4
     - major
     - The 220 us line at halved I_0 loses about 6 dB of dynamic range.
     - The tool predicts dynamic range from the lower of the X and Y
       clip limits and a noise fit, both calibrated against dr_core
       (all-pass data sheet, Section 8.2), raises I_bias/I_0 in sixths of
       I_0 until the prediction reaches 58 dB, and refuses a plan under
       56 dB. The calibrated model refuses the 220 us line at 1.5 uA
       (52.29 dB at I_bias/I_0 = 4/3), which confirms the finding.
     - Tests model-range, model-noise, model-clip, model-bias-raised,
       sections-220-range and bad-range-just-past in tests/tool.test. The
       110 us plan predicts 58.26 dB, and dr_core at tt read 57.33 dB
       (finding 28). The dr bench of the 220 us line is not built (row
       picotau:line-220us).
   * - 5
     - major
     - A capacitor fault of C_r x 3 moves no row, and a splitter device at
       twice its area moves neither delay nor, reliably, the 7 % point.
     - The capacitor patches divide C_r by 3, in both halves and in one
       half. By hand, both halves give a delay ratio of 0.48 on ideal
       integrators and 0.54 with the 2.96 pF of device capacitance on the
       right node (which the patch does not divide) and the 1.90 us node
       delay. One half gives abs(H) = abs(cos(dphi/2)) of two unequal
       all-passes, 0.30 dB at 3990.5 Hz on ideal integrators and 0.21 dB
       with the device capacitance, under the 1 dB row. The one-half
       entry is therefore a listed miss, although its delay ratio (0.64
       and 0.67 by hand) is under 0.70. The splitter fault is
       aimed by hand analysis with the dr bench (all-pass data sheet,
       Section 8.5) and listed as a miss, because core_dynamic_range fails
       its own rule at every corner without the fault.
     - Faults cap_ratio_both (on core_delay_ratio) and cap_ratio_one_half
       (on core_flatness, listed in signoff/pending) in signoff's faults
       check, on the schematic of allpass_core; all-pass data sheet,
       Section 7. Fault splitter_area on core_dynamic_range, listed
       in signoff/pending.
   * - 6
     - major
     - A PTAT stuck at zero passed a start-up bench that compared iq with
       the run's own final value.
     - settle_ms from vdd at 90 % and iq_error_pct against the op bench,
       both binding.
     - On the cell: ptat_startup prints the settle time from vdd at 90 %
       and the final current against its own operating point, and the
       entry startup_removed_ptat (Mkick removed) fails
       ptat_startup_current (bias data sheet, Section 5). The line's
       startup bench is not built yet.
   * - 7
     - major
     - With unit arrays and the real capacitance the area reaches 0.27 to
       0.35 mm^2, and MIM.gR flags more than 174,800 um^2 of MIM.
     - The tool's area model counts the capacitor array with its dummy
       ring, the folded unit arrays with dummies, side devices and guard
       rings, the MOS and the PTAT resistor, and refuses a plan over
       300,000 um^2 or over 174,800 um^2 of MIM. The 110 us plan at 1.5 uA
       comes to 294,689 um^2 with 116,989 um^2 of MIM.
     - Tests bad-area, bad-area-just-past, bad-mim-area, model-mim and
       model-area-layout (the leaf cells against the areas signoff
       measures) in tests/tool.test. The drc check of cap_array and the
       area row of delay_line are not built yet.
   * - 8
     - major
     - CI came to 60 to 80 minutes on 2 cores.
     - Short-form benches and measured step times.
     - Step times of each CI run in doc/ci_times.rst.
   * - 9
     - minor
     - .noise with the load node held by an ideal source gave 0/0.
     - A current-controlled voltage source copies the output current. The
       bench runs .noise with ngspice's default solver, because ngspice
       refuses .noise under KLU.
     - Test dr-noise-white in tests/benches.test: 10 Mohm of white noise
       reads its hand value of 4.549 pA within 0.01 pA; tests/figures.test
       holds the spec script to the closed-form A-weighted bandwidth.
   * - 10
     - minor
     - A per-half one-quadrant output mirror distorts as 2 X - I_in,x
       changes sign.
     - The combiner forms two unipolar sums and subtracts once. The p
       half's 2 X and the n half's input copy are drawn out of iout, the
       other two out of one PMOS mirror that sources into iout, so the
       combiner draws 2 (2 I_bias + I_splitter) at rest.
     - allpass_core netlist and the ac_core rows at every corner (all-pass
       data sheet, Sections 1 and 6). The current against the op bench
       and the THD at large input need the op and dr benches (not built
       yet).
   * - 11
     - minor
     - Trim code 8 of a 0.75 + code/30 ladder gave 1.017 times nominal.
     - Code 8 nominal, step 3.45 %, range 0.724 to 1.241.
     - Tests trim-ends, trim-step and trim-bad-* in tests/tool.test. The
       drawn ladder is whole LSB, (21 + code)/29, and rows
       ptat_ladder_error and ptat_ladder_monotonic hold it at tt, and
       ptat_trim_residual holds the trim emulation at every corner.

2 Second review of the plan
===========================

A second set of cases was found by reading the plan and the specification.
None of the four parts involved is built yet, so no simulation could show
them. Each case was worked through by hand, held for the plan, and its rule
is written into the description of its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 12
     - major
     - At rest Y = I_splitter - I_bias. With I_0 = 27 nA, I_splitter =
       63 nA and I_bias raised to 54 nA, Y rests at 9 nA and clips near
       20 nA peak, so raising I_bias loses about 15 dB instead of gaining
       9.5 dB.
     - The dynamic-range model takes the clip level as the lower of the X
       and Y limits, and I_splitter rises with I_bias, charged to the
       budget.
     - The clip level is the lower of the X limit (6.10 I_bias peak) and
       the Y limit (3.90 (I_splitter - I_bias) peak), both from dr_core
       runs at tt with I_bias and I_splitter set apart (all-pass data
       sheet, Section 8.2). The tool sets I_splitter = 2.72 I_bias, where
       the Y limit lies 10 % over the X limit, because more splitter
       current buys no clip level and costs noise and supply current.
       Tests model-clip (either limit the lower), model-splitter and
       model-range in tests/tool.test.
   * - 13
     - major
     - At ss_cold_highv I_0 is 0.76 of nominal, so the 7 % point lies about
       2.4 dB below a nominal prediction. A search that starts at the
       prediction and only steps up reports too much range.
     - The THD grid starts at least 12 dB below the lowest corner's
       predicted clip level. The bench fails when the first point is
       already above 7 %, and a final THD more than 1 % from 7 % fails
       the row core_dr_thd.
     - dr_core starts its grid at thd_start_a of the plan, 12 dB under
       the predicted 7 % point times 253.15/300.15/1.10 (test
       model-thd-start). Test dr-first-above in tests/benches.test voids
       a run whose first point is over 7 %, and test dr-jump prints a
       final THD over 8 %. At ss_cold_highv the first point read 0.09 %
       THD (signoff run of commit 79a3fdf).
   * - 14
     - major
     - With 6 units a loop device, sigma of H(f0) is about 11 %, so more
       than a quarter of the parts miss +/-1 dB while every binding row
       passes.
     - flatness_mismatch is a binding row of the locked specification. The
       right loops and their 2 X copies have 78 units a device (all-pass
       data sheet, Section 4).
     - Not built yet (mismatch runs; row delay_line:spec:flatness_mismatch
       in signoff/pending).
   * - 15
     - major
     - At low frequency I_out = 2 X - I_in tends to -I_in, so the one-section
       line inverts and the two-section line does not. No row sees the sign.
     - allpass_core delivers I_out = I_in - 2 (X_p - X_n) = (1 - 2 H_BP)
       I_in out of iout, +1 at DC, with positive I_in into iin. A line of
       such sections is non-inverting for every section count. The
       ac_core bench prints lf_gain, the signed real part of H at 20 Hz.
     - Row core_lf_gain (0.89 to 1.12) at every corner on the schematic
       of allpass_core. The line's own ac bench is not built yet.

3 Findings from the cell design
===============================

The cases below were found while the first cells were designed and
simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 16
     - major
     - With the bias currents at zero and the supply up, the followers of
       tl_lossy and tl_lossless reach V_CE = 1.60 to 1.62 V and
       tl_splitter Q3 reaches 1.89 V at ff_hot and 2.0 V, because their
       collector loads are referred to vdd.
     - None in the cells yet: a vss-referenced limit saturates the
       followers at ss and -20 C. ptat_bias must bring the bias up before
       vdd passes about 1.5 V, which its start-up bench will show. The
       early bias is no fix for tl_lossless in the core, which fails on
       the 10 us ramp at ff_hot and ss_cold_highv.
     - Rows splitter_vce_unbiased, lossy_vce_unbiased and
       lossless_vce_unbiased, listed in signoff/pending; the startup bench
       is not built yet. Row vce_startup, listed.
   * - 17
     - minor
     - In tl_lossless the follower Q3 supplies the base currents of Q4
       and Q7, so the integrator loses epsilon = 4 I_out / (beta I_0) of
       its output: 0.6 to 0.9 % at rest over the corners and about 8 % at
       an output of 10 I_0 at tt. At rest this moves the all-pass gain at
       low frequency by 2 epsilon, and with the signal it is a distortion
       term of the left integrator.
     - None in the cell: the term is that of the reference's integrator
       with npn13G2 current gain. The row lossless_leak holds the loss at
       rest within 2 % (0.35 dB of the flatness row), and the testbench
       figure is compared with 4/beta from a current-gain probe (cell
       data, Section 4.2).
     - Row lossless_leak at every corner; the dr bench will show the large
       signal effect (not built yet).
   * - 18
     - minor
     - ngspice only warns when a control script names a vector that it
       cannot find. In the first lossless testbench the V_CE maxima of the
       operating point and the DC sweep were read through a plot name in
       an if condition, which ngspice does not expand, so vce_max_v left
       them out while the design deck runner reported a value. Signoff
       refused the run.
     - The testbench reads each figure of an earlier plot into a plain
       vector before comparing it, and benches/run.tcl fails a run whose
       log has that warning.
     - Test run-missing-vector in tests/run.test; the lossless rows in
       signoff run.

4 Findings from the sizing tool
===============================

The cases below were found while the sizing tool was written and run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 19
     - major
     - With the right loops at 78 units a device, each section carries
       about 83,000 um^2 of unit arrays. The 220 us line has two sections
       and comes to 378,817 um^2 at 1.5 uA against the 300,000 um^2 row,
       and no budget brings it under, because the arrays alone exceed the
       row after wiring. The plan of the second product holds only the
       current and the MIM area at those of one section.
     - None yet. The tool refuses the plan. Fewer right-loop units a
       section would miss the flatness budget, which two sections in
       cascade tighten further. The 220 us configuration and its locked
       limits are not written yet.
     - Test sections-220-area in tests/tool.test; row picotau:line-220us.
   * - 20
     - major
     - tl_lossy with 78 units a device, as the flatness budget asks, has a
       time-constant error of +9.7 % at tt in a schematic run of its
       testbench (+1.5 % at 4 units), because three loop arrays add
       device capacitance at the integrating node. The lossy_tau row
       holds 5 %.
     - tl_lossy stays at 4 units as a leaf cell with its own rows. The
       core uses tl_lossy_right, the same template filled with 78 units,
       and the tool takes the device capacitance of the right node into
       I_or (finding 23).
     - The lossy rows at 4 units in signoff run; make check-tool on the
       transistor core.
   * - 21
     - minor
     - The Q = sqrt(3) fault triples C_r against C_l, so the tool refuses
       the product plan on area and make check-tool fails before it
       compares a curve. The fault is caught, but not by the comparison
       with equation (2) that it was planned for.
     - None in the check. The comparison of a self-consistent Q = sqrt(3)
       curve with equation (2) is tested on written curves.
     - Fault q_sqrt3 in signoff's faults check; test wrong-quality in
       tests/check_tool.test.

5 Findings from the all-pass core
=================================

The cases below were found while allpass_core and its ac_core bench were
designed and simulated with ideal bias.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 22
     - major
     - The branches of the core draw 13 I_splitter + 2 I_bias + 4 I_or +
       4 I_ol at rest, 39.7 I_0 at the default ratios, against the 27.7
       I_0 of the plan's estimate. The input copies cost one more
       I_splitter a half, and Y = I_splitter - I_bias flows three times a
       half (lossless follower, mirror diode and mirror copy). Sized on
       the old estimate the line would draw 1.24 times the budget at its
       worst corner.
     - The tool's current model counts these branches (constants of the
       tool, all-pass data sheet Section 4). I_0 of the 110 us plan falls
       from 29.6 to 21.6 nA and the predicted dynamic range from 61.9 to
       60.6 dB. A feedback path that takes Y out of the input mirror
       would save about 6.7 I_0 but needs Y copies of 78 units on the left
       capacitor node, and was not taken.
     - Tests model-current and model-current-default in tests/tool.test.
       The op bench that measures the current is not built yet (row
       picotau:bench:op).
   * - 23
     - major
     - 390 npn13G2 units on the right capacitor node add 2.96 pF to C_r,
       so tau_r ran 14.6 % high and the 4 kHz delay 10 % over equation
       (2) in the first core run. The one-V_BE nodes of the 78-unit loop
       add a further 1.90 us of delay at every frequency.
     - The tool raises I_or over I_0 until the right node with its device
       capacitance gives tau_l/3 (I_or/I_0 = 1.197), and sizes C_l for
       the section delay less the node delay. Both constants come from a
       fit of the ac_core response at tt.
     - make check-tool on the transistor core: delay within 0.20 % of the
       tool's curve and within 1.41 % of equation (2). Tests
       size-right-ratio, model-excess and model-capacitor in
       tests/tool.test.
   * - 24
     - minor
     - The operating point of the core (about 1,000 npn13G2 instances)
       took 139 s with ngspice's default solver, and at ff_hot and at
       2.0 V it failed every gmin and source stepping and fell back to a
       transient start that ran for more than 15 minutes. The npn13G2
       thermal node gave NaN in the temperature limiting function.
     - The ac_core bench uses KLU (6 s for the operating point), and the
       unit arrays switch the npn13G2 self-heating off (selft=0). A unit
       dissipates at most about 20 nW, under 1 mK of heating.
     - ac_core at all five corners and at 2.0 V in signoff run; the CI
       times record, Section 1.
   * - 25
     - minor
     - C_r divided by 3 in one half only averages two unequal all-passes,
       whose magnitude is abs(cos(dphi/2)), 0.21 dB at 3990.5 Hz by hand
       with the device capacitance. It cannot reach the 1 dB flatness
       row, although the delay ratio falls to 0.67.
     - None. The design is not changed to catch a fault. The entry stays
       on the flatness row as a listed miss.
     - Fault cap_ratio_one_half in signoff's faults check; row
       delay_line:faults:cap_ratio_one_half in signoff/pending.
   * - 26
     - minor
     - With the device capacitance taken into I_or, a tool that swaps
       C_l and C_r in its sizing raises I_or about ninefold to restore
       tau_l/3, and its iteration does not settle, so the fault is caught
       by a refusal and never reaches the comparison with equation (2).
     - The swap fault is planted where the tool writes the capacitors of
       the core, which the sizing cannot correct.
     - Fault swap_cl_cr in signoff's faults check: make check-tool on the
       transistor core fails with the delay 65 % off equation (2).

6 Review of the mismatch budget and the two-section line
========================================================

The mismatch budget, the capacitor faults and the phase 2 line of the
architecture (Sections 7.2, 9 and 12) were reviewed again after the core
had been simulated. The findings keep the numbers of that review. None of
the parts that cover them is built yet, and each has its row in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 4.1
     - critical
     - With 78 units a right-loop device and the measured systematic
       magnitude of -0.24 to -0.35 dB, the worst of 40 samples of the
       110 us line comes to -0.99 to -1.22 dB, and 109 to 171 units would
       run over the area row.
     - A gain trim of the section gain (architecture Section 1.4), unit
       counts from a measured fit of sigma(e)^2 = a/N + b, and a tool
       that refuses a plan whose predicted worst sample passes 1 dB.
     - Row core_flatness_mismatch at 40 samples on the ideal-bias core
       with the gain trim finding its code in each sample (CI), the
       unit-count studies and the tool's flatness models (mismatch data
       sheet, Sections 5, 6 and 7.5), with tests flatness-*,
       trimmed-worst-*, units-* and plan-flatness-row in tests/tool.test.
       The line's own row waits for delay_line
       (delay_line:spec:flatness_mismatch).
   * - 4.2
     - major
     - The tau_l difference of two halves with 4-unit left loops lowers
       the magnitude near 3.2 kHz by about 0.27 dB at 2.5 sigma.
     - A budget line of 0.1 dB of its own, which sizes the left loops.
     - The unit-count study ran the left loops at 4, 8, 12, 16, 24 and 32
       units (mismatch data sheet, Section 5). The left loops now take 32
       units from their loss (finding 6.1), which also narrows the
       half-to-half term; row core_delay_spread prints the delay sigma.
   * - 4.3
     - major
     - C_r / 3 in both halves cannot fail flatness and C_r / 3 in one half
       gives 0.30 dB. Only C_r x 3 in one half reaches the flatness row.
     - Three capacitor entries: both halves on the delay ratio, C_r x 3 in
       one half on flatness, C_r / 3 in one half as a listed miss. The
       tool writes each half's capacitors separately.
     - Faults cap_ratio_both and cap_ratio_one_half (listed miss) on the
       core. The C_r x 3 entries come with the gain trim (row
       picotau:fault:cap_ratio_flatness).
   * - 4.4
     - major
     - The 220 us line adds two sections' systematic and random parts to
       -1.55 to -1.93 dB at 78 units, and 66 to 95 units cost 303,000 to
       362,000 um^2.
     - The gain trim, one code for every section.
     - Not built yet: row picotau:line-220us.
   * - 4.5
     - minor
     - The plan quoted the unit-array area and the single-instance PTAT
       sigma wrongly.
     - Figures corrected in the architecture.
     - Test model-area-layout in tests/tool.test holds the area model to
       the leaf layouts.

The same review ran 16 random one-change mutants of the emitted core
through ac_core at tt and caught 7. The mutants are not kept in the
repository, so the covering rows below are the ones that hold their kind
of change, and none of the 16 was run again here.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30

   * - Mutants
     - Change and result in the review
     - Covering row or reason for none
   * - 7
     - Caught by ac_core at tt.
     - The ac_core rows at every corner.
   * - 3
     - Drain and source of a symmetric MOS swapped, equivalent.
     - None needed, the netlist is the same device.
   * - 4
     - One C_l unit of nine removed in one half, 104.2 us at tt, every
       row met.
     - None by design, the delay row and the delay trim allow it.
   * - 2
     - Output mirror 25 % off, 0.86 dB and lf_gain 1.104, about 20 nA of
       output offset.
     - The output offset figure and row of the op bench, not built yet
       (row picotau:bench:op). Row core_lf_gain_mismatch may also catch
       them at 40 samples, which was not run.

7 Review of the gain trim
=========================

The gain trim of the architecture (Section 1.4) was reviewed by hand and
with a behavioural model. The trim is built on the ideal-bias core
(all-pass data sheet, Section 9). The delay trim comes with ptat_bias, so
the rows of the line that hold the two trims together are still open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 5.1
     - critical
     - C_r x 3 in one half gives -2.79 dB (110 us) and -3.04 dB (220 us)
       at 4 kHz, and a gain range above about +10 % or +6 % brings the
       faulted line under 1 dB.
     - The range is at most 3 sigma of the line's gain error plus its
       systematic part, a part that ends more than one step from flat is
       a reject (gtrim_residual_steps and its row), and a second fault
       entry holds that row. The tool keeps the range within 10 %
       (gtrim_range_max) when it sets the right-loop count. On the core
       the fault reads 3.24 to 3.35 dB at the mid code, and the search
       ends on the top code (+9.65 %) with 1.44 to 1.60 dB and -21.8 to
       -25.3 steps at the five corners, against 2.85 dB, and 1.06 dB and
       -21.2 steps, by hand on ideal sections with tau_r times 2.82
       (all-pass data sheet, Section 7). The runs lie over the hand
       figures by up to a factor of 1.5 in dB after the search, about the
       flat loss of the core at 200 Hz and 0.3 dB more, which the ideal
       sections leave out.
     - Fault entries cap_ratio_triple_flatness (core_flatness) and
       cap_ratio_triple_residual (core_gtrim_residual), both caught at
       every corner in the faults check of the 2-core CI of commit
       a4843f6. The entry of the line (picotau:fault:cap_ratio_flatness)
       needs delay_line.
   * - 5.2
     - major
     - A delay trim searched first takes a gain error into I_0, and a
       sample 7.8 % low in gain ends at 117.6 us.
     - The gain code is searched before the delay code. ac_core finds the
       gain code first and prints the delays at that code.
     - The delay trim is not built yet: row
       delay_line:spec:delay_500hz_mismatch.
   * - 5.3
     - major
     - Two blind binary searches add 21 to 26 minutes on 2 cores.
     - Both codes are computed from their slopes and confirmed by one run.
       The gain code is computed from the planned 0.099 dB a code and
       confirmed. Past half a step the neighbour is measured, and past
       one step a binary search takes over.
     - ac_core prints gtrim_runs. At the five corners and at 2.0 V it
       took 1 or 2 responses, and at 40 samples 2 in 29 samples, 3 in 8,
       4 in 1, 8 in 1 and 9 in 1 (tt, 2-core CI of commit a4843f6). Tests gtrim-* in
       tests/benches.test; the step times are in doc/ci_times.rst.
   * - 5.4
     - minor
     - The trim cannot move a flat gain error, which leaves -0.33 to
       -0.53 dB at 200 Hz on the 220 us line.
     - The systematic flat loss is removed in the fixed mirror ratios:
       M_copy at 1.019 and M_right at 1.0055 times M_diode (all-pass data
       sheet, Section 9.5). The nominal output at rest moved from
       -0.101 to -0.104 nA at tt, and its 40-sample sigma from 2.46 to
       2.50 nA (own signoff sim runs of commit a4843f6 without and with
       the ratios). The random flat part is
       budgeted on its own and sets the left-loop and splitter counts
       (mismatch data sheet, Section 7).
     - Rows core_lf_gain and core_flatness at every corner and
       core_lf_gain_mismatch and core_flatness_mismatch at 40 samples.
       The 220 us line is refused by the tool on dynamic range.

8 Measured after the reviews
============================

The first 40-sample run of the ideal-bias core found a failure that
neither review had found.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 6.1
     - critical
     - At 40 samples, tt, 23 samples miss 1 dB and 8 have one half
       latched dead. The 4-unit left loops, whose loss is cancelled by the
       4-unit copy Q7, are the cause: with them free of mismatch every
       sample passes.
     - The left loops took 32 units a device (tl_lossless_left), sized by
       the tool from the measured loss sigma 0.2/sqrt(N). At 40 samples no
       half latched and lf_gain spanned 0.893 to 1.110. With the gain
       trim the flat part sets them at 80 units (finding 38). The mechanism, the
       attempts and the rejected 1/I_out sink are in the mismatch data
       sheet, Sections 3 and 4.
     - Rows core_dead_halves_mismatch, core_lf_gain_mismatch and
       core_flatness_mismatch at 40 samples, core_dead_halves at every
       corner, and latch_core (start-up from zero, overload) at every
       corner.

9 Findings from the dynamic-range bench
=======================================

The cases below were found while dr_core was built and run on the
ideal-bias core.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 27
     - major
     - ngspice refuses .noise under KLU. Past the clip point the
       transient stops with "timestep too small" (83 nA peak at tt, trouble
       in the Q2 array of the lossy loop), because the excess input current
       drives the Q2 and Q5 arrays into deep saturation. Gear steps alone,
       trtol = 1, itl4 = 100, rshunt = 1e12 and gmin = 1e-11 did not carry
       every case.
     - dr_core keeps ngspice's default solver, whose operating point takes
       about 3 s with the bias sources' supply compliance, and runs the THD
       transients with Gear steps, reltol 1e-4, chgtol 1e-18 and abstol
       1e-15. With these, 16 probe runs from 64 to 190 nA peak at tt,
       ss_cold, ss_cold_highv and ff_hot all finished.
     - dr_core at every corner in signoff run.
   * - 28
     - major
     - On the plan of commit adbb123 (I_0 = 21.64 nA, I_bias/I_0 = 2/3,
       I_splitter/I_0 = 7/3) dr_core read 56.38 dB at tt, where the model
       scaled from the reference predicted 60.6 dB. The A-weighted input
       noise is 96 pA, about 37 times the shot noise of I_0 times
       (I_splitter/I_0)^1.26, so it follows the splitter current, and
       ss_cold_highv would lie near 55 dB.
     - The tool's model is calibrated against dr_core, and I_splitter is
       cut to 2.72 I_bias, where the Y limit lies 10 % over the X limit.
       The 110 us plan moves to I_0 = 25.28 nA and I_splitter/I_0 = 1.81,
       with 58.26 dB predicted.
     - core_dynamic_range at every corner; the tool tests of finding 4.
       On the new plan dr_core prints 56.1 dB (ss_cold_highv) to 59.6 dB
       (all-pass data sheet, Section 8.3).
   * - 29
     - major
     - When the lossy input current I_in,x - Y of a half turns negative, the
       excess flows into the bases of Q2 and Q5. Q5 discharges C_r
       towards 0 V and Q2 pulls the loop top down, and X comes back only
       as Q3 recharges C_r at about I_0 (about 0.4 ms for 0.45 V on
       21 pF at 25 nA). THD then leaps from 4 to 6.5 % to 8.4 to 10.4 %
       inside the last 1/8 dB bracket at every corner, so the final THD
       misses 7 % by more than 1 %. Where Y clips first, as under the
       splitter fault, THD passes 7 % smoothly. A first form of the bench
       voided such a run, which signoff counts as an error that no
       pending row can hold.
     - None in the circuit in this release. The final THD is printed and
       held within 1 % of 7 % by its own row, core_dr_thd. The mend of
       the dead half (finding 6.1) took 32-unit left loops, with which the
       leap lies past 7 % at four corners and ss_cold_highv reads 8.93 %.
       A clamp that keeps the lossy loop from being overdriven is still
       open.
     - Row core_dr_thd, listed in signoff/pending with its figures.
   * - 30
     - major
     - In the same clipping C_l is discharged towards 0 V, and the
       follower Q3 of the left loop, whose collector is the rail one V_BE
       under vdd, reaches 1.60 V (tt), 1.72 V (ff_hot) and 1.57 V
       (ss_cold_highv) collector to emitter with 4-unit left loops, and
       1.68 V (ff_hot) and 1.55 V (ss_cold_highv) with 32 units.
     - None in this release. A cascode on Q3 does not fit at ss_cold
       (finding 1). The clamp of finding 29 would bound C_l as well.
     - Row core_dr_vce, listed in signoff/pending.
   * - 31
     - minor
     - The behavioural stand-in raised its output to the third and fifth
       power with ngspice's ^, which takes the magnitude of a negative
       base, so its distortion came out as even harmonics and its THD
       curve was not the hand one.
     - Powers are written as products in the stand-in.
     - Test dr-lower-crossing in tests/benches.test.

10 Findings from the mismatch runs
==================================

The cases below were found while the left loops of the core were mended
and the 40-sample runs were built (mismatch data sheet, Sections 3 to 6).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 32
     - critical
     - The dead half is a second DC solution of the left loop. With X = 0
       the left capacitor current is I_0 (epsilon - lambda I_bias/Y), so a
       half with a loss epsilon past about +0.094 has a dead state, and
       sample 3 of the first core has three solutions with a normal basin
       of 15 mV.
     - 32 units a left device (finding 6.1).
     - Forced sweeps of the left capacitor node, and rows
       core_dead_halves_mismatch and core_dead_halves.
   * - 33
     - major
     - The lossless integrator with a capacitor sink in 1/I_out
       (tl_lossless_ab) has no loss by construction, but its first form
       had a second operating point with Q2 off and the left capacitor
       at 45 mV in samples 36 and 40, and its sink mirror raised the
       A-weighted input noise by 13 %, which took the dynamic range under
       56 dB at ss_cold and ss_cold_highv.
     - Long PMOS devices bound the sink and remove the second operating
       point. The form was not taken because of its noise; it is kept on
       branch attempt-sink-mirror.
     - The 40-sample runs and dr_core runs of that branch (mismatch data
       sheet, Section 4.1).
   * - 34
     - major
     - At 40 samples the mended core reads 1.10 dB worst (sample 17), and
       the random magnitude at 4 kHz has a sigma of 0.48 dB, of which a
       right-loop count of 78 removes little (fit b4 = 0.19 dB^2 against
       a4/N = 0.04 dB^2). The fitted b of the gain error near f0 is
       2.4e-3, eight times the hand value 3.1e-4.
     - The gain trim removes the random gain near f0 (finding 38). The
       untrimmed figure stays as a stretch row.
     - Rows core_flatness_mismatch (trimmed) and
       core_flatness_untrimmed_mismatch (stretch).
   * - 35
     - minor
     - With 32 units a left device the lower current density raises the
       base currents of the left loop, and the nominal lf_gain falls from
       0.989 to 0.978. A flat mirror ratio cannot remove a shelf of the
       left loss without adding the same error at f0.
     - The dip near f0 was removed by M_right at 40.4/10 um instead
       (gain_4k_db -0.147 to +0.007 dB at tt), and the shelf was left.
       With the gain trim both copies move together (finding 5.4).
     - Rows core_lf_gain and core_flatness at every corner.
   * - 36
     - minor
     - The leaf cell tl_lossless keeps 4 units and its layout, so its own
       rows no longer describe the left loop of the core at 32 units.
     - The core's left loop is the cell tl_lossless_left from the same
       template, as tl_lossy_right is for tl_lossy. Its layout is not
       built yet.
     - Row picotau:cell:tl_lossless_left in signoff/pending.

11 Findings from the gain trim
==============================

The cases below were found while the gain trim was built and run on the
ideal-bias core (all-pass data sheet, Section 9, mismatch data sheet,
Section 7).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 37
     - critical
     - The trim cannot move the flat gain, and on the 32-unit core the
       200 Hz magnitude had a sigma of 0.52 dB. The first trimmed run
       (78 right, 32 left units, M_copy 2.6 % wide) read 1.54 dB worst and
       lf_gain up to 1.190. The left loops gave 65 % of the flat variance,
       the 4-unit splitter 22 % and the 20/2 um PMOS input mirror 9 %.
     - 80 left units, 32 splitter units and a 40/4 um input mirror, paid
       for by 26 right units, which the trim allows. The tool sizes the
       left loops and the splitter from the trimmed flatness.
     - Selective mismatch runs (mismatch data sheet, Section 7.2) and
       core_flatness_mismatch at 40 samples: 0.537 dB worst (CI of
       commit a4843f6).
   * - 38
     - major
     - Bits of their own geometry at one W/L share: the current share of an
       hv NMOS moves by 10 % and more with W and L, and code 15 to 16 of
       the first 5-bit word stepped 0.167 dB against 0.06 dB, so 22 of 40
       samples fell back to the binary search.
     - Every bit is built of one cell geometry, in series or in parallel,
       and the cell length folds in its measured share.
     - The code table at every code (all-pass data sheet, Section 9.4):
       steps of 0.041 to 0.060 dB, monotonic.
   * - 39
     - major
     - Q2 and Q4 of the left loops at fewer units than Q1, Q3, Q5 and Q7
       (24 against 80): the loss (A3 A7/A1 - A5)/A2 is scaled by the loss
       devices over Q2, and lf_gain spread with a sigma of 0.095.
     - The left devices stay equal.
     - 40-sample run of that form (mismatch data sheet, Section 7.3).
   * - 40
     - major
     - The step of the trim at the mid code understates the step at the
       low end of the range, where the 4 kHz magnitude moves by 19.5 dB a
       unit of g against 16.17 dB: the 5-bit word of 0.099 dB read
       0.115 dB a step at code 0.
     - The tool sizes the step at the steepest point of the range, which
       takes the 110 us plan to 6 bits, and sizes the cell for the top
       bit's mismatch in dB.
     - Code table: largest step 0.060 dB. Test gain-trim-step in
       tests/tool.test.
   * - 41
     - major
     - latch_core stopped at 4.35 ms in the overload burst (timestep too
       small at the right loop top) at one to four corners, depending on
       the tolerances. The ideal bias sources clamped at vdd with
       max(V_SD, 0), a kink at the supply.
     - The sources follow I (1 - exp(-V_SD/V_T)) through vdd without the
       kink, abstol is 10 fA, and the largest step is 5 us. With the first
       two alone the run still stopped at four corners of the 6-bit plan;
       with the 5 us step all five corners ran through (own ngspice runs
       of the signoff decks).
     - latch_core at every corner (own signoff sim runs and CI).
   * - 42
     - minor
     - A zero response made db() fail, which voided the run only through
       ngspice's error lines, and the search read a residual of 0.
     - The search takes the magnitude with a floor of 1e-30, judges the
       band edges itself and prints gtrim_search_failed, an error line,
       for a missing, zero or not-a-number response.
     - Tests gtrim-broken and core-zero-response in tests/benches.test.
   * - 43
     - minor
     - The splitter array at 32 units was drawn as one column of 32 rows,
       14,153 um^2 against 11,799 um^2 in the area model, which folds the
       rows.
     - The tool writes the fold of its area model to the layout
       parameters, and tl_splitter.tcl sets the rows side by side in that
       many blocks, which keeps every centroid at the centre (11,743 um^2).
     - drc, lvs and pex of tl_splitter; test model-area-layout.
   * - 44
     - minor
     - The mean flat gain of 40 samples sat about 1.3 % over the nominal
       in seven runs of 40, so no copy ratio centres both.
     - M_copy at 1.019 times M_diode puts the nominal corners at -0.15 to
       -0.27 dB and the 40-sample mean at -0.13 dB.
     - Rows core_flatness and core_flatness_mismatch.
   * - 45
     - minor
     - The tool settled I_or/I_0 only on an exact repeat, and the unit side
       of the capacitors, rounded to its grid, swapped between two values
       at some budgets (220 us at 3.3 to 4.0 uA, and 440 us).
     - A ratio met before ends the passes.
     - Test sections-220-settle in tests/tool.test.
   * - 46
     - major
     - With 80 left units, the 40/4 um input mirror and 32 splitter
       units, the device capacitance and node delay fitted on the plan of
       commit a156293 no longer held: make check-tool failed on the
       product plan (transistor core +5.48 % against equation (2) at
       3990.5 Hz, the behavioural all-pass -5.98 %), and with it the two
       tool faults, which need the check to pass without the fault.
     - The constants were refitted on the five plans of the unit-count
       study: 5.50 fF a left unit, 6.21 fF a right unit and 0.80 pF fixed
       on the right node, and 3.17 pF behind the node delay (mismatch data
       sheet, Section 7.5). The behavioural all-pass of the check takes
       the drawn capacitor plus the device capacitance of its node, as
       the tool sizes it, and its right capacitor scaled by I_ol/I_or,
       because its integrators share one g_m at I_0.
     - make check-tool and the faults check of signoff in CI; tests
       size-shape, model-excess, template-check-capacitors and the edge
       tests bad-* in tests/tool.test.
   * - 47
     - minor
     - The gain search of ac_core looked up vectors in a plot with every
       node saved, and each lookup took as long as the ac analysis: a
       sample with 8 responses took 140 s.
     - The loops save the output current alone, and the operating point
       at the chosen code saves every node for the V_CE list. The same
       sample took 67 s with identical printed figures.
     - Tests gtrim-* and core-* in tests/benches.test; the CI times in
       doc/ci_times.rst.
   * - 48
     - minor
     - Each THD run of dr_core settled for 3 ms, which made dr_core 16.5
       to 19.6 minutes a corner on 2 cores.
     - Each run settles for 1 ms. At tt and 83.5 nA rms THD read 6.6629 %
       after 1 ms and 2 ms against 6.674 % after 3 ms in a standalone
       run, and 67 s against 127 s.
     - Row core_dr_thd at every corner (CI).
   * - 49
     - minor
     - The nominal flat loss grows with the left unit count (200 Hz
       magnitude -0.090, -0.168 and -0.257 dB at 48, 80 and 128 left
       units), while the copy ratio and trim_flat_systematic are centred
       on 80 units. The tool predicted 0.79 dB trimmed worst for 128 left
       units against 1.001 dB read, and its left-loop term under-predicts
       the 200 Hz sigma at 48 and 128 units.
     - None yet: the product plan sits at 80 left units, where both hold.
       Other counts wait for a model of the flat loss against the left
       count.
     - Pending row picotau:flat-loss-left-count; the study table of the
       mismatch data sheet, Section 7.5.
   * - 50
     - major
     - The 2-core CI of commit 8fb0a08 took 98.7 minutes against the 60
       minutes of the specification.
     - Findings 47 and 48. The 2-core CI of commit a4843f6 took 29.4
       minutes, with the tool faults running again.
     - doc/ci_times.rst.

12 Findings from the PTAT reference
===================================

The cases below were found while ptat_bias and its benches were built
(bias data sheet).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 51
     - major
     - With Q_unit as a diode, the base currents of the 32 units of Q_big
       came out of Q_unit's branch. At a few pA a unit the npn13G2 beta
       falls near 1, and the loop gain 8/(1 + 9/beta) reached 1 at ss: the
       loop settled at 43 pA in a DC solution at ss and 27 C, and at
       0.03 nA after the 10 us ramp at ss_cold without the start-up
       device, with stack at 0.91 V, where the latch's sense device M_off
       is already on. The dc sweep of the codes fell into that state at
       ss_cold (ladder -99.9 % at codes 0 and 7).
     - M_follow, an hv NMOS source follower from the collector of Q_unit,
       drives the bases of the pair, so no base current is taken from
       Q_unit's branch.
     - Rows ptat_ladder_monotonic and ptat_trim_residual; the corner and
       mismatch runs of the bias data sheet, Section 7.
   * - 52
     - major
     - The start-up latch draws no current once it has flipped, so at DC
       both of its states solve. From the default guess, the operating
       point of ptat_startup rested in the zero-current state in 4 and 3
       of 40 samples at tt (default seed and seed 2612), and a nodeset of
       the running mirror gate sent ss_cold and ss_cold_highv there. A
       single step from 85 C to 27 C fell there as well.
     - Every analysis of the reference in the ptat benches starts at 85 C
       and continues to its temperature in ten steps. A supply that dips
       while the loop has stopped and the latch is flipped is not covered
       by the latch and is not simulated.
     - The 80 mismatch samples of each bench and the corner runs (bias
       data sheet, Section 7).
   * - 53
     - minor
     - The first start-up sensed the running loop with a PMOS copy of the
       mirror. During the 10 us ramp at ss_cold the copy lifted sense at
       0.04 nA, before the loop ran, and the loop stayed there.
     - A latch of M_on and an inverter, set by C_kick and C_sense while
       the supply comes up, released by M_off on stack.
     - Row ptat_startup_current at every corner.
   * - 54
     - major
     - With M_follow at 1/10 um the collector of Q_unit sat at 1.23 V at
       ss_cold_highv and peaked at 1.48 to 1.51 V in the 10 us ramp. A
       weaker M_kick (1/20 um) cut the peak but let the outputs reach half
       their current only at 1.61 V.
     - M_follow at 40/0.5 um and M_kick at 1/4 um: 1.36 V peak and 1.22 V
       at half current (ptat_startup at ss_cold_highv).
     - Rows ptat_startup_vce and ptat_startup_vdd.
   * - 55
     - minor
     - The ptat bench loaded the outputs at the bias pins of the
       ideal-bias core, solved in the same deck. Every sweep point then
       solved the core as well, and one corner took more than 10 minutes.
     - The outputs are loaded by replicas of the core's input stacks at
       its unit counts, within 13 mV of ac_core's pin voltages at tt
       (bias data sheet, Section 7.1).
     - The pin voltages that the ptat bench prints at every corner.
   * - 56
     - minor
     - The tool holds 2.22 I_0 for the PTAT with its start-up and 5 I_0
       for a distribution, and the reference draws 2.00 I_0 with no
       distribution branch.
     - None yet: with the measured constants the tool would spend the
       difference on I_0, and the larger capacitors pass the area row.
     - Pending row picotau:bias-current-model.
   * - 57
     - minor
     - The tool chooses I_bias/I_0 against its 58 dB goal before the
       mirror counts are rounded, so between 1.356 and 1.362 uA a raised
       sixth ends at 57.96 to 57.99 dB, and a rounded ratio can leave its
       sixth (22/19 for 7/6).
     - None: the plan holds the 56 dB floor after rounding, and the goal
       only sets where I_bias stops rising.
     - Tests model-bias-raised and bad-range-just-past in
       tests/tool.test.
   * - 58
     - minor
     - ptat_startup printed error_10us_pct and error_10ms_pct, and
       benches/run.tcl takes any line that starts with "error" for an
       ngspice error, so every start-up run of the tests and the
       crossings was voided while signoff read the figures.
     - The figures are final_10us_pct and final_10ms_pct.
     - The start-up tests in tests/ptat.test; the crossings of
       doc/crossings.rst, Section 3.
   * - 59
     - minor
     - A start-up transient that ngspice cut short (timestep too small)
       was still measured, and read a final error of 1.04e10 % on a
       stand-in; a reference at zero voided the ptat bench only through a
       division by zero.
     - The start-up bench voids a run whose transient ends before its stop
       time, and the ptat bench one whose trimmed I_0 is under 1 % of its
       target.
     - Tests ptat_startup-aborted-ramp and ptat-dead-reference in
       tests/ptat.test.


13 Review of the flat trim
==========================

The flat trim of the architecture (Section 1.5) was reviewed by hand from
the reference's equations and the recorded runs (design review, Section
7), and then built on the ideal-bias core (all-pass data sheet, Sections
10 and 11). The figures below come from own signoff sim runs of the
78-unit plan on 2026-12-24 unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 7.1
     - critical
     - In a 40-sample draw at review (commit fa44418, own seed) one
       sample read lf_gain 0.882 and 1.154 dB worst deviation after the
       gain trim, the band flat but low, which no gain code moves.
     - ftrim, five hv PMOS bits beside M_feed that scale both copies of
       each half, one code for all, criterion 0 dB at 200 Hz, searched
       after the gain code. In three draws of 40 samples at tt (signoff's
       fixed seed and seeds 2412 and 1224) every sample met every row:
       worst deviation 0.070, 0.076 and 0.073 dB and lf_gain 0.9963 to
       1.0037.
     - Rows core_ftrim_residual at every corner,
       core_ftrim_residual_mismatch, core_flatness_mismatch and
       core_lf_gain_mismatch at 40 samples, and the two own-seed draws of
       the mismatch data sheet, Section 8. The review draw's seed was not
       recorded, so that sample was not run again. The pending row
       picotau:mismatch-review-draw was removed once the three draws held
       every sample.
   * - 7.2
     - medium
     - The flat trim's cells do not fit the area row at the present
       counts.
     - The cells are sized for the threshold mismatch of their top bit
       with the kit's hv PMOS figure (4.5 mV um), 2.97/4.69 um, 17 cells
       and 5 switches a half, 511.5 um2 a half, a fifth of the review's
       estimate at the gain trim's cell size. The plan at 80 left units
       comes to 300,174 um2, so the tool cuts the left loops to 78 units
       (299,134 um2).
     - The tool's printed area; tests plan-left-cut, plan-left-floor and
       flat-trim-one in tests/tool.test. The core layout does not exist
       yet.
   * - 7.3
     - high
     - At the top flat code the input-referred clip falls by up to
       20 log k, and a least-area search would fall to 32 left and 4
       splitter units.
     - The counts stay at the shown 80 left, 26 right and 32 splitter
       units (units_left_shown, units_right_shown, units_splitter_shown),
       less the cut to 78, and never under units_left_floor, the fewest
       left units run at the top code. dr_core at ss_cold_highv with the
       flat code at 31 read 57.36 dB and 7.24 % on the plan before the
       refits below, and 57.49 dB and 7.06 % on the final plan (58.56 dB
       at the mid codes, against 59.45 dB before the change). The 7 %
       point fell 1.37 dB from the mid code to the top, more than the
       0.94 dB of 20 log k. The gain-trim
       sigma was refitted at 78 left units from the three draws
       (gtrim_sigma_b 3.87e-4), which leaves a range of 9.28 %, under the
       10 % cap.
     - Rows core_dynamic_range_top and core_dr_thd_top (ss_cold_highv,
       ftrim_code 31).
   * - 7.4
     - medium
     - A third code confirmed by its own response adds 7.9 minutes on 2
       cores.
     - The flat code is computed from the response at the chosen gain
       code and confirmed by one response; a neighbour is measured only
       past half a step. In the three draws the gain search, with the
       confirmation of both codes, took 3.30, 3.18 and 3.15 responses a
       sample and the flat search alone 0.35, 0.35 and 0.33 (finding 69).
     - ftrim_runs and gtrim_runs of ac_core; tests ftrim-* in
       tests/benches.test; step times in the CI times data sheet.
   * - 60
     - major
     - The flat code scales the rest currents of the loops, which moves
       the gain criterion: the first 40-sample run with the flat search
       read the gain residual at up to 0.96 steps (fixed seed), against
       half a step before.
     - A touch-up after the flat search: where the last response reads
       the gain residual past half a step, the neighbouring gain code is
       measured at the flat code and the nearer kept. The same draw then
       read -0.56 to +0.54 steps.
     - Test trim-touch-up; row core_gtrim_residual_mismatch.
   * - 61
     - major
     - Under mismatch a carry of the flat trim can step by more than its
       plan. In the draw of seed 2412 (sample 24120039) the computed code
       15 read -0.85 steps, and the mid code, measured before and nearer,
       was not taken again, because only an unmeasured neighbour was
       tried.
     - A measured neighbour competes with the confirmed code, and the
       nearer is taken and measured last. The draw run again on the final
       plan read the flat residual within half a step in every sample.
     - Test ftrim-seen-neighbour; row core_ftrim_residual_mismatch.
   * - 62
     - minor
     - A binary word reaches one step less upwards than downwards: the
       top flat code lifts 0.935 dB against a range of 0.994 dB, and the
       gain trim does the same.
     - None: the range is at most 3 sigma plus the systematic part, and a
       part at the top of the range ends within one step, which the
       residual row accepts.
     - Listed miss flat-trim-reach in tests/tool.test (knownMiss, make
       misses).
   * - 63
     - minor
     - The flat search has no fallback for a step far from its plan: at
       half the planned step with the best code 6 under mid it ends one
       step out, at code 12 against 10.
     - None: the ladder rows hold every flat step within half a step of
       its plan at tt, so a step this far off is a broken part, which the
       residual row rejects.
     - Listed miss ftrim-slope-far-off in tests/benches.test.
   * - 64
     - minor
     - The transient's operating point of dr_core failed at ss_cold_highv
       with the flat code at 31 after the refits (gmin and source stepping
       failed at reltol 1e-4 and abstol 1e-15, and at abstol 1e-14), while
       the plan before the refits solved.
     - rshunt of 1 Tohm on every node for the THD runs, under 2 pA
       against 20 nA of I_0. Without reltol 1e-4, or with gmin at 1e-15,
       the point also solved.
     - The corner and top-code runs of dr_core.
   * - 65
     - minor
     - The THD grid of dr_core rose in 1 dB steps, about 20 transients a
       corner, which with the top-code run would pass the 60 minutes of
       CI on 2 cores.
     - The grid rises in 3 dB steps with five bisections, a final bracket
       of 0.094 dB against 0.125 dB. A grid of 2 dB steps with four
       bisections, run first, still left CI at 63.7 minutes (finding 69). A
       THD curve that crosses 7 % and dips back within one 3 dB step is now
       missed where the 1 dB grid could catch it.
     - Tests dr-lower-crossing and dr-jump in tests/benches.test; the CI
       times data sheet.
   * - 66
     - minor
     - Four core mutants of the review changed gain-trim cells that are
       off at the mid code. Two swap drain and source of a series cell,
       which the symmetric PSP model cannot tell apart; two narrow one of
       the eight series cells of bit 0, by hand -0.11 and -0.03 of a step.
     - None: the ladder rows hold a bit within half a step, and these
       parts lie within it. The ladder read bit 0 at 1.067 steps
       nominal, 0.935 and 1.037 with the narrow cells, and 1.066 and
       bit 1 at 0.992 with the swaps (plan before the gain refit).
     - Faults gtrim_bit_open and ftrim_bit_open (a bit that never closes)
       on the monotonic rows.
   * - 67
     - minor
     - At the mid flat code M_feed is 1.046 times M_input, so the input
       copies draw 2.09 I_splitter, and the tool's current model holds 2.
     - None yet: the current model carries 5.2 I_0 of bias allowance
       (pending row picotau:bias-current-model), and both move together
       when the tool holds I_0 by the area row.
     - Pending row picotau:bias-current-model.
   * - 68
     - major
     - The flat trim must not hide C_r x 3 in one half (design review,
       Section 7, and finding 5.1). By hand, with 2.82 tau_r in one half,
       the line reads 2.95 dB low at 3990.5 Hz at the mid code and 1.28 dB
       low at the top gain code (+8.99 %), 27 steps out, while 200 Hz
       moves 0.008 dB, so the flat code stays near mid.
     - None needed: the gain range after the refit (9.28 %) is narrower
       than before. The patched core read core_flatness 1.20 to 1.34 dB,
       the gain residual -25.6 to -29.2 steps and the flat residual -0.18
       to +0.34 steps at the five corners (own signoff sim of the patched
       copy); C_r / 3 in one half read 0.07 to 0.11 dB, so
       cap_ratio_one_half stays listed.
     - Fault entries cap_ratio_triple_flatness and
       cap_ratio_triple_residual; the faults check of the CI.
   * - 69
     - major
     - .ci/run on a clean clone of commit 4f704ea, held to 2 cores, took
       63.7 minutes (spec 2,942 s, faults 672 s, unit tests 178 s),
       against the 60 minutes of the specification. The flat search added
       about one response a run to ac_core (2,115 s of deck time against
       1,028 s before), and the ladder faults and the top-code run added
       their own.
     - The flat code is computed from the mid-code response where the gain
       code moves, so one response confirms both codes (198 responses in
       the 47 runs of ac_core before, 160 after). The ladder measures the
       major carry of each trim alone (14 responses against 20). The ptat
       stand-in cases run in a process of their own beside the other test
       files. The levers left are a search on the measured slope in place
       of the binary fallback of the gain search and a THD grid that starts
       nearer the prediction, which finding 13 holds at 12 dB.
     - The CI times data sheet.

14 Findings from the CI time
============================

The cases below were found while the 2-core CI time was brought under
the 60 minutes of the specification (finding 69). The figures come from
own timed ngspice runs and own signoff sim runs on 2026-12-24, each named
with its bench.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
   * - 70
     - major
     - The ptat bench took about 170 s a run, 1,178 s over its seven
       runs in the CI run of commit d1c5728. Its production sweep started
       each of the 16 codes from a fresh operating point at 87 C, with 2
       to 26 s of gmin stepping a code: 194 of the 204 s of a tt run
       (timed ngspice run). Sweeping the code inside the temperature, or
       the code up and down inside it, took 49 and 135 s but read code 0
       in the zero-current state with itl2 at 300.
     - The ptat bench measures code 8, the code that the ladder predicts
       from it and then one code at a time towards the target until the
       sign of the error turns, and takes the nearest measured code; the
       ptat_ladder bench sweeps all 16 codes at tt alone, where its rows
       are. At the five corners and both 2.0 V points the search took 2
       or 3 codes and chose the codes of the full sweep, with residuals
       within 0.0001 steps of it. The seven runs took 145 s on one core
       and ptat_ladder 182 s (signoff sim runs of both benches). The
       search has no code to fall back on where the ladder is not
       monotonic; ptat_ladder_monotonic holds that at tt.
     - Tests ptat-production_runs-estimate, ptat-trim_code-walk-up,
       ptat-trim_code-walk-down and ptat_ladder-* in tests/ptat.test; rows
       ptat_trim_residual, ptat_ladder_error and ptat_ladder_monotonic;
       the CI times data sheet.
   * - 71
     - minor
     - Each response of ac_core solves its operating point afresh, and
       dynamic gmin stepping took 11 of its 12 s; the .ac itself took
       0.25 s (timed ngspice run of sample 3 of the fixed draw).
     - None kept. Letting dynamic gmin stepping divide gmin by up to 30 a
       step (gminfactor=30) in place of 10 ran that sample in 29 s against
       41 s beside other runs, and a factor of 1000 failed its operating
       point. In the CI run of commit 4bca203, which carried the option,
       ac_core took 1,830 s of deck time against 1,863 s in the run of
       commit d1c5728 without it; the 40 samples of an own run with it
       kept every code, but at ff_hot_lowv, where the flat residual sat at
       +0.479 steps, the search took the neighbouring code at -0.485
       steps (flatness 0.060 dB). For a saving of that size, within the
       spread of the machine, against a change of code at a corner, the
       option was taken out again (CI times data sheet, Section 1).
       The earlier comparison of 1,515 s against 1,807 s was of runs that
       shared one core two at a time against two cores, and does not hold.
     - The CI times data sheet.
   * - 72
     - major
     - In sample 17 of the fixed 40-sample draw at tt the reference's
       operating point at 87 C fails (dynamic and true gmin stepping,
       source stepping and the transient operating point all fail), with
       the sweep of all 16 codes of the earlier bench as with the code
       search, so the sample voids the ptat bench after about 15 minutes.
       The draws of the bias data sheet (Section 7.2) ran on commit
       c22b8d2, before self-heating was held off in the replica loads,
       and were not repeated since.
     - None yet: the ptat bench runs no mismatch samples in CI. A start
       at another temperature or a second path where the first fails are
       the candidates, not tried.
     - Pending row picotau:ptat-mismatch-convergence; own signoff sim run
       with 40 samples at tt (bias data sheet, Section 7.3).
   * - 73
     - major
     - The operating points of the reference are not unique to the
       figures' precision. In sample 18 of the fixed draw at tt the search
       read code 8 at 26.149 nA, after gmin stepping failed and source
       stepping solved, and code 9 at 24.980 nA, and chose code 9 at
       -0.672 steps, outside ptat_trim_residual; the sweep of all 16 codes
       of the earlier bench read code 8 at 25.840 nA (+0.326 steps), with
       a ladder error of -1.47 %, outside ptat_ladder_error. The mirror
       gate of the two code-8 solutions differed by 0.5 mV (1.22395 and
       1.22446 V), with the latch's kick node at 0 V in both. With node
       voltages converged to 1e-5 in place of 1e-3 the same sample read a
       ladder error of -0.066 % and code 8 at +0.353 steps, but the sweep
       of all codes at tt read code 9 1.26 % off after source stepping,
       outside ptat_ladder_error (own ngspice and signoff sim runs). In
       the same fixed draw samples 28, 33 and 35 read supply_change_pct
       1.56 to 1.58 % against 0.18 to 0.21 % in the others: each of these
       points, like code 8 of sample 18, was solved by source stepping
       after gmin stepping failed, and reads I_0 1.2 to 1.4 % off the
       point that continuation in temperature reaches (bias data sheet,
       Section 7.3).
     - None yet: at the corners both benches read the same codes at the
       default tolerance, and the ptat benches run no mismatch samples in
       CI. The tighter tolerance is not taken, because it failed the
       ladder row at tt. Candidates are a path to every code that never
       falls back on source stepping and a check of each solution against
       its neighbours, not tried; holding source stepping off would void
       these samples in place of reading them off.
     - Pending row picotau:ptat-mismatch-convergence; own runs of samples
       17 and 18.
   * - 74
     - major
     - A dc analysis of the ptat benches that stops at a point it cannot
       solve leaves its figures to be read from a shorter plot: sample 25
       of the fixed draw at tt printed supply_change_pct -9.63 % from a
       supply sweep whose operating point failed at 2.0 V (own signoff sim
       run). By reading the deck, an analysis that cannot start leaves an
       empty plot, from which no vector is read, so a figure keeps its
       initial value, 0.
     - Every dc analysis of ptat and ptat_ladder checks that it opened a
       plot of its own with all of its points, and otherwise prints a
       vector that does not exist, which voids the run. The stand-in's
       Bfail has no operating point over a set supply or at a set
       temperature.
     - Tests ptat-analysis-stopped-short, ptat-analysis-not-run and
       ptat_ladder-analysis-not-run in tests/ptat.test.
