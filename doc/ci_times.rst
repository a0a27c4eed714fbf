==================
picotau CI times
==================

1 Measured step times
=====================

The times below were measured on .ci/run of commit a2fe247, run in a clean
clone with an empty HOME on 2026-12-22. The same clone was run twice, once
on all 8 cores of the machine and once held to 2 cores with taskset. Core
time is the sum of user and system time of the step and its children.

==================================  =============  =============  ===========
Step                                Wall, 8 cores  Wall, 2 cores  Core time
==================================  =============  =============  ===========
build (netlists, Magic layouts)     1.5 s          1.5 s          1.5 s
signoff run (drc, lvs, pex, spec)   5.8 s          11.7 s         24.2 s
unit tests (tcltest, 30 cases)      1.9 s          2.0 s          2.3 s
whole .ci/run                       9.2 s          15.2 s         28.0 s
==================================  =============  =============  ===========

2 Against the plan
==================

The plan allows 55 minutes on 2 cores for the finished line. This release
has two leaf cells, five corners and no fault, mismatch run or delay_line
bench, so the measured times cover none of the costly steps of the plan.
The lock check reported not applicable in the clone, because the clone has
no ../shared/lock beside it.
