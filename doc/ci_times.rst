==================
picotau CI times
==================

1 Measured step times
=====================

The times below were measured on .ci/run of commit a04bec8, run in clean
clones with an empty HOME on 2026-12-23, one held to 6 cores and one to
2 cores with taskset, side by side on the same 8-core machine. Core time
is the sum of user and system time of the step and its children, from the
6-core run. make check-tool was not timed apart. The two runs shared the
machine's memory, so each is somewhat slower than it would be alone.

=============================================  =============  =============  ===========
Step                                           Wall, 6 cores  Wall, 2 cores  Core time
=============================================  =============  =============  ===========
build (tool emit, netlists, Magic layouts)     3.4 s          2.4 s          3.4 s
signoff run (drc, lvs, pex, spec, 9 faults)    900.9 s        1582.0 s       2653.0 s
unit tests (243 cases)                         38.4 s         36.2 s         63.4 s
whole .ci/run                                  960 s          1635 s
=============================================  =============  =============  ===========

Of the sign-off run the spec group took 471 s on 6 cores and 1,017 s on 2,
and the faults group 429 s and 564 s. The dr_core bench dominates both. A
run takes 4 to 7 minutes a corner on one core: the noise run, about 15
THD transients of the grid from 12 dB under the predicted 7 % point, and
three bisections, of which the levels past the clip point take up to a
minute each with Gear steps and tight tolerances. The spec group runs it at the
five corners, and the splitter fault once more at ss_cold_highv, because
signoff runs a fault's corners one after another. ac_core takes about
15 s a corner and runs at seven points, and again at every corner under
each of the two capacitor faults. The unit tests grew from about 10 s to
38 s with the dr_core cases on behavioural stand-ins and the 22 cases of
the spec script, each of which starts Python with scipy.

2 Against the plan
==================

The plan allows 55 minutes on 2 cores for the finished line. This release
has the sizing tool, three leaf cells, the all-pass core with ideal bias
and its ac and dr benches on the schematic, five corners, four layout
faults, two tool faults, two capacitor faults and the splitter fault, and
no delay_line bench, mismatch run or I_0 or start-up fault, and the 2-core
run took 27.3 minutes. The dr_core runs take most of the spec group's
1,017 s and the splitter fault most of the faults group's 564 s on 2
cores. The dr bench of the line
and the 2.0 V point of vce_dr_2v will add about as much again, so the
levers of the plan (short records, cheaper levels below the clip point)
will be needed before the line is built. The lock check reported not
applicable in the clones, because they have no ../shared/lock beside them.
