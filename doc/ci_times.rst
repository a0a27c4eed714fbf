==================
picotau CI times
==================

1 Measured step times
=====================

The times below were measured on .ci/run of commit c744061, run in a clean
clone with an empty HOME on 2026-12-22. The same commit was run twice in
fresh clones, once on all 8 cores of the machine and once held to 2 cores
with taskset. Core time is the sum of user and system time of the step and
its children, from the 8-core run.

=============================================  =============  =============  ===========
Step                                           Wall, 8 cores  Wall, 2 cores  Core time
=============================================  =============  =============  ===========
build (netlists, Magic layouts)                2.6 s          2.2 s          2.6 s
signoff run (drc, lvs, pex, spec, 4 faults)    19.4 s         36.3 s         68.6 s
unit tests (73 cases)                          6.3 s          4.6 s          7.4 s
whole .ci/run                                  28.9 s         43.8 s         79.2 s
=============================================  =============  =============  ===========

Of the sign-off run on 2 cores, the four layout faults took 19 s and the
testbenches of three cells at five corners 16 s, the groups running side
by side.

2 Against the plan
==================

The plan allows 55 minutes on 2 cores for the finished line. This release
has three leaf cells, five corners and four layout faults, and no
delay_line bench, mismatch run or tool fault, so the measured times cover
few of the costly steps of the plan. Each layout fault rebuilds all three
layouts with Magic (about 2 s) before its check. The lock check reported
not applicable in the clones, because they have no ../shared/lock beside
them.
