==================
picotau CI times
==================

1 Measured step times
=====================

The times below were measured on .ci/run in clean clones with an empty
HOME on 2026-12-23. The 8-core run is of commit 128f762 and ran alone on
the 8-core machine. The 6-core and the first 2-core run are of commit
e283ff8, which differs from 128f762 in documents, signoff/pending and the
shared number parser of the two Tcl checks, and ran side by side, held to
cores 2 to 7 and 0 to 1 with taskset, so they shared the machine's memory.
The last 2-core run is of commit 4a2070b (signoff/pending changed) and ran
alone, held to cores 0 and 1. Core time is the sum of user and system time
of the step and its children, from the 8-core run. make check-tool was not
timed apart.

=============================================  ========  ========  ============  ========  ==========
Step                                           Wall,     Wall,     Wall,         Wall,     Core time
                                               8 cores   6 cores   2 cores       2 cores
                                                                   side by side  alone
=============================================  ========  ========  ============  ========  ==========
build (tool emit, netlists, Magic layouts)     3.4 s     2.8 s     3.1 s         2.9 s     3.4 s
signoff run (drc, lvs, pex, spec, 9 faults)    1187.5 s  1534.1 s  3071.8 s      2646.3 s  4917.0 s
unit tests (336 cases)                         33.8 s    41.9 s    46.4 s        46.2 s    69.0 s
whole .ci/run                                  1242 s    1600 s    3142 s        2719 s
=============================================  ========  ========  ============  ========  ==========

Of the sign-off run the spec group took 872 s on 8 cores, 1,139 s on 6,
2,573 s on 2 side by side and 2,227 s on 2 alone, and the faults group
315 s, 395 s, 497 s and 418 s. In the side-by-side 2-core run the spec
group spends its time as follows (run times of the decks, one thread each,
two at a time): dr_core 3,072 s over the five corners (386 s at ss_cold
to 994 s at ss_cold_highv), the 40 mismatch samples of ac_core 24 s each,
about 960 s, and
latch_core 67 s (ff_hot) to 296 s (ss_cold_highv), 719 s over the five
corners. dr_core took 4 to 7 minutes a corner with the 4-unit left loops
of commit a04bec8. With the 32-unit left loops, which add 336 npn13G2
units to the core, its THD searches ran 16 to 22 transients a corner in
the 8-core run.

2 Against the plan
==================

The specification allows 60 minutes for .ci/run, and the plan 55 minutes
on 2 cores for the finished line. The 2-core run of this release took
45.3 minutes alone (52.4 minutes beside a 6-core run), for the sizing
tool, three leaf cells,
the all-pass core with ideal bias and its ac, dr and latch benches on the
schematic, five corners, one 40-sample mismatch run, four layout faults,
two tool faults, two capacitor faults and the splitter fault. The
delay_line benches, the line's mismatch runs, and the I_0 and start-up
faults are not built yet, and the dr bench of the line and the 2.0 V
point of vce_dr_2v would add about as much as dr_core again. The levers
of the plan (short THD records, cheaper levels below the clip point, a
start of the THD grid nearer the predicted 7 % point than 12 dB) are
therefore needed before the line is built, and none of them is taken in
this release. The lock check reported not applicable in the clones,
because they have no ../shared/lock beside them.
