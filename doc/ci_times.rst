==================
picotau CI times
==================

1 Measured step times
=====================

The times below were measured on .ci/run of commit bfb3415, run in a clean
clone with an empty HOME on 2026-12-22, once on all 8 cores of the machine
and once held to 2 cores with taskset. Core time is the sum of user and
system time of the step and its children, from the 8-core run. make
check-tool was timed alone in the 8-core clone, and in the 2-core clone of
commit a156293, whose check is the same.

=============================================  =============  =============  ===========
Step                                           Wall, 8 cores  Wall, 2 cores  Core time
=============================================  =============  =============  ===========
build (tool emit, netlists, Magic layouts)     2.7 s          2.7 s          2.7 s
signoff run (drc, lvs, pex, spec, 8 faults)    95.8 s         221.1 s        359.6 s
make check-tool (both forms)                   13.9 s         15.9 s
unit tests (204 cases)                         9.8 s          8.6 s          10.6 s
whole .ci/run                                  123.7 s        248.9 s
=============================================  =============  =============  ===========

Of the sign-off run the spec group took 22 s on 8 cores and 69 s on 2, and
the faults group 73 s and 151 s, the groups running side by side. The
ac_core bench takes about 15 s a corner with the KLU solver and is run at
seven points (five corners and 2.0 V at tt and ff_hot). Each of the two
capacitor faults runs it again at every corner, and the swap fault runs
make check-tool with its transistor form. Commit a156293 took 149.2 s on
8 cores and 212.3 s on 2.

2 Against the plan
==================

The plan allows 55 minutes on 2 cores for the finished line. This release
has the sizing tool, three leaf cells, the all-pass core with ideal bias
and its ac bench on the schematic, five corners, four layout faults, two
tool faults and two capacitor faults, and no delay_line bench, mismatch
run or splitter, I_0 or start-up fault, so the measured 4.2 minutes cover
few of the costly steps of the plan. The core's operating point took
139 s a run with ngspice's default solver, which would have put seven
corners and two faults over 30 minutes alone (design review finding 24).
The lock check reported not applicable in the clones, because they have
no ../shared/lock beside them.
