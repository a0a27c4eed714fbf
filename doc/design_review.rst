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
       zero and fail at the hot corners (listed in signoff/pending). The
       delay_line benches and the start-up fault are not built yet.
   * - 2
     - critical
     - Each npn13G2 instance has its own 10 % area sigma, so single-device
       loops give a 20 % gain sigma and a 5.1 % sigma on I_0.
     - Every translinear device is an array of repeated Nx = 1 units with
       no m=. The sizing tool sets the counts from the mismatch budget (78
       a right-loop device, 4 for the left loops, the PTAT pair and the
       splitter) and writes them into the netlists and the layout
       parameters. The units of a cell's loop devices share one
       common-centroid array. tl_lossy keeps 4 units as a leaf cell until
       the tool takes the device capacitance of 78 units into C_r (finding
       20).
     - Test template-array in tests/tool.test checks the repeated units,
       and test model-units the counts against the hand calculation of the
       tool data sheet, Section 4. LVS of the three leaf cells holds the
       unit count. The mismatch rows are not built yet.
   * - 3
     - major
     - THD computed only after the run could not steer the search, and THD
       that dips with amplitude lets a bisection land on an upper crossing.
     - THD in the ngspice control loop, rising 1 dB grid to the first
       input above 7 %, then bisection inside that bracket.
     - Not built yet (dr bench, spec script).
   * - 4
     - major
     - The 220 us line at halved I_0 loses about 6 dB of dynamic range.
     - The tool predicts dynamic range from I_bias and the section count,
       raises I_bias/I_0 in sixths of I_0 until the prediction reaches
       58 dB, and refuses a plan under 56 dB. At 220 us and 1.5 uA it
       raises I_bias/I_0 to 7/6 and predicts 58.2 dB.
     - Tests model-range, model-bias-raised and bad-dynamic-range in
       tests/tool.test. The model is scaled from the reference's simulated
       62 dB and not yet calibrated against a dr bench (row
       picotau:dr-clip-model). The 220 us plan is refused on area first
       (finding 19).
   * - 5
     - major
     - A capacitor fault of C_r x 3 moves no row, and a splitter device at
       twice its area moves neither delay nor, reliably, the 7 % point.
     - The capacitor patch divides C_r by 3. The splitter fault is aimed by
       hand analysis and listed as a miss if not caught.
     - Not built yet (faults need the tool and the ac and dr benches).
   * - 6
     - major
     - A PTAT stuck at zero passed a start-up bench that compared iq with
       the run's own final value.
     - settle_ms from vdd at 90 % and iq_error_pct against the op bench,
       both binding.
     - Not built yet (ptat_bias, startup bench).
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
     - A current-controlled voltage source copies the output current.
     - Not built yet (dr bench).
   * - 10
     - minor
     - A per-half one-quadrant output mirror distorts as 2 X - I_in,x
       changes sign.
     - The combiner forms two unipolar sums and subtracts once.
     - Not built yet (allpass_core, op bench).
   * - 11
     - minor
     - Trim code 8 of a 0.75 + code/30 ladder gave 1.017 times nominal.
     - Code 8 nominal, step 3.45 %, range 0.724 to 1.241.
     - Tests trim-ends, trim-step and trim-bad-* in tests/tool.test. The
       trim emulation of the benches needs ptat_bias (not built yet).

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
     - In part: the tool sets I_splitter = 2 I_bias + I_0 and charges it
       to the budget (test model-bias-raised). The lower of the X and Y
       limits is not modelled yet (row picotau:dr-clip-model).
   * - 13
     - major
     - At ss_cold_highv I_0 is 0.76 of nominal, so the 7 % point lies about
       2.4 dB below a nominal prediction. A search that starts at the
       prediction and only steps up reports too much range.
     - The THD grid starts at least 12 dB below the lowest corner's
       predicted clip level, and the bench fails when the first point is
       already above 7 % or the final THD is not close to 7 %.
     - Not built yet (dr bench; row picotau:bench:dr).
   * - 14
     - major
     - With 6 units a loop device, sigma of H(f0) is about 11 %, so more
       than a quarter of the parts miss +/-1 dB while every binding row
       passes.
     - Flatness in every mismatch sample becomes a binding project row,
       kept in signoff/pending until met.
     - Not built yet (mismatch runs; row picotau:flatness-mismatch-binding).
   * - 15
     - major
     - At low frequency I_out = 2 X - I_in tends to -I_in, so the one-section
       line inverts and the two-section line does not. No row sees the sign.
     - Current directions at iin and iout are defined, one polarity holds
       for every section count, and a signed low-frequency gain row is
       added to the ac bench.
     - Not built yet (combiner, ac bench; row picotau:polarity).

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
       vdd passes about 1.5 V, which its start-up bench will show.
     - Rows splitter_vce_unbiased, lossy_vce_unbiased and
       lossless_vce_unbiased, listed in signoff/pending; the startup bench
       is not built yet.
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
     - tl_lossy stays at 4 units as a leaf cell. The tool must subtract
       the device capacitance from C_r before the right loops take 78
       units.
     - Row picotau:units-right-loop in signoff/pending; the lossy rows at
       4 units in signoff run.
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
