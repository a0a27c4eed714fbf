==================
picotau CI times
==================

1 Measured step times
=====================

The times below were measured on .ci/run of commit ebd2191, run in a clean
clone with an empty HOME on 2026-12-22. The same commit was run in fresh
clones on all 8 cores of the machine (twice) and once held to 2 cores with
taskset. Core time is the sum of user and system time of the step and its
children, from the second 8-core run. make check-tool was timed alone in
the same clones.

=============================================  =============  =============  ===========
Step                                           Wall, 8 cores  Wall, 2 cores  Core time
=============================================  =============  =============  ===========
build (tool emit, netlists, Magic layouts)     2.3 s          2.3 s          2.2 s
signoff run (drc, lvs, pex, spec, 6 faults)    21.7 s         39.0 s         73.7 s
make check-tool                                0.1 s          0.1 s          0.1 s
unit tests (173 cases)                         6.3 s          7.9 s          8.8 s
whole .ci/run                                  31.0 s         49.9 s         85.6 s
=============================================  =============  =============  ===========

The second 8-core run took 37.7 s in all, with 26.9 s of sign-off, most
of the difference in the faults check (20 s against 15 s). Of the sign-off
run on 2 cores, the six faults took 21 s and the testbenches of three cells
at five corners 17 s, the groups running side by side.

2 Against the plan
==================

The plan allows 55 minutes on 2 cores for the finished line. This release
has the sizing tool, three leaf cells, five corners, four layout faults and
two tool faults, and no delay_line bench, mismatch run or capacitor,
splitter, I_0 or start-up fault, so the measured times cover few of the
costly steps of the plan. Each layout fault rebuilds all three layouts
with Magic (about 2 s) before its check, and each tool fault runs make
check-tool (0.1 s). The lock check reported not applicable in the clones,
because they have no ../shared/lock beside them.
