==================
picotau CI times
==================

1 Measured step times
=====================

The runs below are of .ci/run in clean clones with an empty HOME on
2026-12-24, each held to two cores with taskset. Commit 4bca203 searches
the PTAT trim code in the ptat bench and sweeps every code in the new
ptat_ladder bench at tt alone (design review finding 70), and carried a
gmin-stepping factor of 30 in ac_core; commit 4f4dd2e adds the analysis
checks of the ptat benches (finding 74); commit 6edf664 takes the
gmin-stepping factor out again (finding 71) and differs from 4f4dd2e
otherwise only in documents and the text of a pending row. The run of
4bca203 ran on cores 0 and 1 beside own ngspice and signoff sim runs on
cores 2 to 7 and, for its last 9 minutes, the run of 4f4dd2e on cores 2
and 3. The run of 4f4dd2e ran beside the run of 6edf664 on cores 0 and 1
from its 14th minute and an own 40-sample ptat run on cores 4 and 5. The
steps are listed below.

=============================================  ==========  ==========  ==========
Step                                           4bca203     4f4dd2e     6edf664
=============================================  ==========  ==========  ==========
build (tool emit, netlists, Magic layouts)     3.8 s       2.3 s       2.6 s
signoff run (drc, lvs, pex, spec, 14 faults)   2,823.8 s   3,002.9 s   3,235.4 s
of it: spec group                              2,277 s     2,267 s     2,596 s
of it: faults group                            546 s       736 s       639 s
unit tests (two processes)                     77.3 s      127.4 s     130.6 s
unit cases passed                              516         519         519
whole .ci/run                                  2,930 s     3,159 s     3,393 s
=============================================  ==========  ==========  ==========

Every run ended SIGNOFF OPEN with every failure on the pending list and
13 of 14 faults caught (cap_ratio_one_half listed), and every unit case
passed with 2 listed misses not run. The run of 6edf664 took 56.6 minutes,
under the 60 of the specification, beside the run of 4f4dd2e for its
first 38 minutes and an own ptat draw for its first 18. Its decks took
longer than those of 4bca203 alike, dr_core, which never carried the
gmin-stepping factor, by 19 % (2,010 s against 1,692 s) and ac_core by
13 % (2,059 s against 1,830 s), so the factor's share is not told apart
from the load of the machine (design review finding 71).

The decks of the run of commit 4bca203 took
the times below (file times of each deck and its log, one ngspice thread
each, two at a time): ac_core 1,830 s over 47 runs, dr_core 1,692 s over
six, latch_core 479 s, ptat_ladder 141 s, ptat 136 s over seven runs,
ladder_core 96 s, ptat_startup 86 s and the leaf cells 47 s. Against the
run of commit d1c5728 the ptat bench fell from 1,178 s to 136 s, and
with ptat_ladder the PTAT benches from 1,178 to 277 s.

The commits 4f704ea to bcce735 named in this data sheet and in the design
review were made in the session of issue 21, whose hand-in did not land;
its final tree was recovered as uncommitted changes and committed again as
10295ff, 8ce4c00 and d328db4.

1.1 Earlier runs
----------------

The run of commit 053f2dd, with the flat trim, the ladder bench and its
two faults, the top-code dynamic-range run and the 3 dB THD grid, ran in
a clean clone with an empty HOME on 2026-12-24, held to cores 2 and 3
with taskset. For its first 14 minutes the run of commit d1c5728
ran beside it on cores 0 and 1, and the machine was quiet after that. The
steps are listed below.

=============================================  ============
Step                                           053f2dd,
                                               2 cores
=============================================  ============
build (tool emit, netlists, Magic layouts)     3.1 s
signoff run (drc, lvs, pex, spec, 14 faults)   3,500.1 s
of it: spec group                              2,869 s
of it: faults group                            630 s
unit tests (509 cases, two processes)          104.3 s
whole .ci/run                                  3,629 s
=============================================  ============

The run ended SIGNOFF OPEN with every failure on the pending list, and
509 of 509 unit cases passed. At 60.5 minutes it is 29 s over the 60
minutes of the specification, a miss: the levers left are in design
review finding 69. The
three runs before it, of the same change without the 3 dB grid, took
longer than the 60 minutes of the specification, and are listed below.
Commit 4f704ea computed the flat code from the response at the chosen
gain code and measured three carries a trim; commit d1d2f6b differs from
it only in its documents and the shared procs of the two trims; commit
d1c5728 computes the flat code from the mid-code response where the gain
code moves, measures the major carry alone and runs the ptat unit cases
in a process of their own (design review finding 69). The runs of
4f704ea and d1d2f6b ran side by side on cores 0 to 1 and 2 to 3, and
the run of d1c5728 beside the last own mismatch draws (cores 2 to 7) for
its first 15 minutes and beside the run of 053f2dd for its last 17.

=============================================  ==========  ==========  ==========
Step                                           4f704ea     d1d2f6b     d1c5728
=============================================  ==========  ==========  ==========
build                                          4.1 s       3.7 s       3.1 s
signoff run                                    3,615.7 s   3,601.1 s   3,508.5 s
of it: spec group                              2,942 s     2,934 s     2,918 s
of it: faults group                            672 s       666 s       590 s
unit tests                                     177.6 s     162.0 s     119.1 s
whole .ci/run                                  3,824 s     3,790 s     3,656 s
=============================================  ==========  ==========  ==========

The decks of the spec group took the times below in the run of commit
d1c5728 (file times of each deck and its log, one ngspice thread each,
two at a time): ac_core 1,863 s over 47 runs (2,115 s in the run of
commit 4f704ea, with 198 responses against 160), dr_core 1,963 s over six
runs (the top-code run included), ptat 1,178 s over seven runs, latch_core
530 s, ptat_startup 126 s and ladder_core 104 s (140 s with three carries
a trim). The ptat bench sweeps the codes at its corner twice at two codes
now, in place of all 16, and still took about as long as in the run of
commit 74770b2 (1,095 s): its production sweep of all 16 codes took most
of it (design review finding 70). Every run ended SIGNOFF
OPEN with every failure on the pending list and 13 of 14 faults caught
(cap_ratio_one_half listed), and 509 of 509 unit cases passed with 2
listed misses not run.

The run of commit 74770b2, before the flat trim, took 3,496.7 s on
cores 0 and 1, with a spec group of 2,915 s, a faults group of 332 s and
unit tests of 228.4 s, and its decks took dr_core 3,027 s, ptat 1,095 s,
ac_core 1,028 s, latch_core 447 s and ptat_startup 108 s.

1.2 Runs of 2026-12-23
----------------------

The times below were measured on .ci/run in clean clones with an empty
HOME on 2026-12-23. The runs of commit a4843f6 ran side by side, held to
cores 0 to 1 and 2 to 7 with taskset; for the first 12 minutes the cores
2 to 7 also ran the 6-core run, two own signoff sim runs of ac_core and
six own ngspice runs, so the 2-core run shared the machine's memory with
them. The 2-core run of commit 8fb0a08 ran held to cores 0 and 1 beside
the study runs of the mismatch data sheet, Section 7.5, on cores 2 to 7.
Core time is the sum of user and system time of the step and its
children.

=============================================  ==========  ==========  ============  ==========
Step                                           a4843f6,    a4843f6,    8fb0a08,      Core time,
                                               6 cores     2 cores     2 cores       a4843f6
=============================================  ==========  ==========  ============  ==========
build (tool emit, netlists, Magic layouts)     2.4 s       2.4 s       4.4 s         2.4 s
signoff run (drc, lvs, pex, spec, 11 faults)   637.4 s     1709.3 s    5786 s        3202.6 s
make check-tool, check-guard, pending          about 8 s   about 8 s   not timed
unit tests (395 cases)                         94.5 s      44.0 s      not timed     47.3 s
whole .ci/run                                  754 s       1764 s      5922 s
=============================================  ==========  ==========  ============  ==========

Of the sign-off run the spec group took 475 s on 6 cores and 1,387 s on
2 (4,617 s on commit 8fb0a08), and the faults group 162 s and 322 s
(1,167 s). The run of commit 8fb0a08 ended SIGNOFF FAIL, because make
check-tool failed on its plan (design review finding 46), which also made
the two tool faults fail without the fault. The runs of commit a4843f6
ended SIGNOFF OPEN, with every failure on the pending list, and 395 of
395 unit tests passed.

The decks of the spec group of the 2-core run of commit a4843f6 took
the times below (from the file times of each deck and its log, one
ngspice thread each, two at a time).

======================  =========================  ======================  ==========================
Deck                    a4843f6, 2 cores           8fb0a08, 2 cores        Change
======================  =========================  ======================  ==========================
dr_core, a corner       273 to 394 s (19 to 22     16.5 to 19.6 min (18    1 ms of settling a level
                        levels)                    to 22 levels)           (finding 48)
ac_core, a corner       6 to 12 s                  not read apart          output current alone saved
ac_core, a sample       11 to 45 s (median 14 s,   49 to 200 s             in the gain search
                        632 s for 40)                                      (finding 47)
latch_core, a corner    63 to 78 s                 about 2 min
leaf-cell benches       35 s in all                not read apart
======================  =========================  ======================  ==========================

2 Cost of the gain trim
=======================

The code search of ac_core runs .ac responses until the code is found
(all-pass data sheet, Section 9.3). In the 2-core run of commit a4843f6
it took 1 response at tt, ss_cold_highv and tt at 2.0 V and 2 at
ss_cold, ff_hot, ff_hot_lowv and ff_hot at 2.0 V. Over the 40 samples it
took 2 responses in 29 samples, 3 in 8, 4 in 1, 8 in 1 and 9 in 1, 2.5
on average. With the output current alone saved a response costs about
as much as the .ac itself, a few seconds, against the operating point of
the core, which the deck solves once at the chosen code; the 40 samples
took 632 s of core time in all, against about 960 s before the trim on
commit e283ff8 (24 s a sample). The faults cap_ratio_triple_flatness and
cap_ratio_triple_residual run the search to the top code at five corners
each.

3 Against the plan
==================

The specification allows 60 minutes for .ci/run, and the plan 55 minutes
on 2 cores for the finished line. The 2-core run of commit a4843f6 took
29.4 minutes beside other runs, for the sizing tool, three leaf cells,
the all-pass core with ideal bias and the gain trim and its ac, dr and
latch benches on the schematic, five corners, one 40-sample mismatch run
with the code search in each sample, four layout faults, two tool
faults, four capacitor entries and the splitter fault. The delay_line
benches, the line's mismatch runs, and the I_0 and start-up faults are
not built yet, and the dr bench of the line and the 2.0 V point of
vce_dr_2v would add about as much as dr_core again, about 13 minutes on
2 cores at the present settling. The start of the THD grid stays 12 dB
under the predicted 7 % point of the coldest corner (design review
finding 13), although the 7 % points lie 14 to 18 dB over it; a start
nearer the prediction would save about six levels a corner and is not
taken. The lock check reported not applicable in the clones, because
they have no ../shared/lock beside them.

4 Earlier runs
==============

The step times of the earlier release, kept for comparison, are listed
below. The 8-core run is of commit 128f762 and ran alone; the 6-core and
the first 2-core run are of commit e283ff8 and ran side by side; the last
2-core run is of commit 4a2070b and ran alone.

=============================================  ========  ========  ============  ========
Step                                           Wall,     Wall,     Wall,         Wall,
                                               8 cores   6 cores   2 cores       2 cores
                                                                   side by side  alone
=============================================  ========  ========  ============  ========
build (tool emit, netlists, Magic layouts)     3.4 s     2.8 s     3.1 s         2.9 s
signoff run (drc, lvs, pex, spec, 9 faults)    1187.5 s  1534.1 s  3071.8 s      2646.3 s
unit tests (336 cases)                         33.8 s    41.9 s    46.4 s        46.2 s
whole .ci/run                                  1242 s    1600 s    3142 s        2719 s
=============================================  ========  ========  ============  ========

In the side-by-side 2-core run of commit e283ff8 dr_core took 3,072 s
over the five corners (386 s at ss_cold to 994 s at ss_cold_highv), the
40 mismatch samples of ac_core 24 s each, and latch_core 719 s over the
five corners.
