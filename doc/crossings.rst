=====================================
picotau crossings of the leaf cells
=====================================

1 Crossings run
===============

The cell testbenches were run once outside CI at the crossings that the
specification's ranges allow beyond the locked corners: slow and cold at
the 1.5 V end of the supply range, fast and hot at low supply, MOS skew,
passives and npn13G2 against the MOS, and the 1.5 V and 2.0 V supplies at
both temperature ends. The runs took the netlists that signoff extracts
from the layouts, and were made by `make crossings` on the cells and layouts
of commit ee6637a (the target and this file came in the next commit) for
tl_splitter and tl_lossy, and of commit c744061 for tl_lossless. The
target lists each crossing with its MOS, hbt, res and cap models,
temperature and supply.

The crossings are listed below.

===================  ===  ===  ===  ===  ======  ======
Crossing             MOS  hbt  res  cap  T (C)   V
===================  ===  ===  ===  ===  ======  ======
slow_cold_1v5        ss   wcs  wcs  wcs  -20     1.5
slow_hot             ss   wcs  wcs  wcs  85      1.62
fast_cold_2v0        ff   bcs  bcs  bcs  -20     2.0
fast_hot_1v5         ff   bcs  bcs  bcs  85      1.5
fast_hot_2v0         ff   bcs  bcs  bcs  85      2.0
mos_sf               sf   typ  typ  typ  27      1.8
mos_fs               fs   typ  typ  typ  27      1.8
slow_mos_fast_rest   ss   bcs  bcs  bcs  85      1.5
fast_mos_slow_rest   ff   wcs  wcs  wcs  -20     1.5
typical_cold_1v5     tt   typ  typ  typ  -20     1.5
typical_hot_2v0      tt   typ  typ  typ  85      2.0
===================  ===  ===  ===  ===  ======  ======

2 Results
=========

Every biased figure holds the limit of its row in the sign-off
configuration at every crossing. The results are listed below, with the
row limits in the header (V_CE in volts, errors in percent).

===================  =========  ========  =========  =========  ========  =========  =========
Crossing             product    gain      splitter   splitter   tau       lossy      lossy
                     (+/-10)    (+/-2)    V_CE       unbiased   (+/-5)    V_CE       unbiased
===================  =========  ========  =========  =========  ========  =========  =========
slow_cold_1v5        -5.41      -0.50     0.696      1.003      1.43      1.303      0.809
slow_hot             -8.24      -0.95     0.696      1.482      3.01      0.936      1.230
fast_cold_2v0        -1.39      -0.20     0.816      1.466      1.49      1.280      1.161
fast_hot_1v5         -2.58      -0.36     0.688      1.434      3.17      0.903      1.145
fast_hot_2v0         -1.95      -0.36     1.188      1.893      3.04      1.300      1.617
mos_sf               -3.66      -0.44     0.745      1.353      2.18      1.126      1.146
mos_fs               -3.66      -0.42     0.696      1.313      2.17      1.126      1.145
slow_mos_fast_rest   -2.69      -0.48     0.593      1.368      3.14      0.903      1.146
fast_mos_slow_rest   -4.69      -0.46     0.696      1.071      1.41      1.303      0.794
typical_cold_1v5     -2.95      -0.32     0.689      1.038      1.47      1.290      0.807
typical_hot_2v0      -4.31      -0.59     1.133      1.863      2.97      1.272      1.604
===================  =========  ========  =========  =========  ========  =========  =========

The DC gain of tl_lossy lies between 1.0005 and 1.0035 at every crossing.
The splitter's product error is largest at slow_hot (-8.2 %), where the
wcs npn13G2 has the lowest current gain and Q3 draws the most base current
from the two-V_BE node. The unbiased V_CE exceeds 1.5 V at both 2.0 V hot
crossings, as at the ff_hot corner (design review finding 16). No crossing
was added as a corner, because no biased figure missed its row.

The figures of tl_lossless are listed below.

===================  ========  ========  =========  =========
Crossing             tau       leak      lossless   lossless
                     (+/-5)    (+/-2)    V_CE       unbiased
===================  ========  ========  =========  =========
slow_cold_1v5        1.06      0.94      1.303      0.848
slow_hot             3.15      1.83      0.936      1.228
fast_cold_2v0        0.64      0.28      1.280      1.185
fast_hot_1v5         2.49      0.61      0.903      1.149
fast_hot_2v0         2.37      0.61      1.313      1.621
mos_sf               1.66      0.76      1.126      1.152
mos_fs               1.64      0.76      1.126      1.155
slow_mos_fast_rest   2.55      0.65      0.903      1.144
fast_mos_slow_rest   1.02      0.94      1.303      0.831
typical_cold_1v5     0.83      0.53      1.290      0.845
typical_hot_2v0      2.63      1.07      1.278      1.605
===================  ========  ========  =========  =========

The loss of tl_lossless is largest at slow_hot (1.83 %, against 2 %),
where the wcs npn13G2 at 85 C has the lowest current gain, and it follows
4/beta as in the cell data (Section 4.2). It holds its row at every
crossing but with little margin there, so slow_hot is the crossing to
rerun when the unit size or the bias changes. The unbiased V_CE of
tl_lossless exceeds 1.5 V at both 2.0 V hot crossings, as for tl_lossy.

3 Not run
=========

The delay_line benches, ptat_bias and the mismatch runs are not built, so
the crossings of the line and its bias are still open (signoff/pending row
picotau:crossings).

3 Crossings of ptat_bias
========================

The ptat and ptat_startup benches were run once outside CI at the same
crossings, on the schematic of ptat_bias of commit c22b8d2 (the netlist
emitted by the tool), with benches/run.tcl, one ngspice thread a run. The
start-up bench ran with its figures renamed as in the next commit
(final_10us_pct, final_10ms_pct), because run.tcl takes a line that starts
with "error" for an ngspice error. Every figure holds the limit of its row
at every crossing. The results are listed below (trim residual in steps,
errors and changes in percent, V_CE and vdd in volts, settling in ms).

===================  =====  ========  =======  ========  ======  =====  ========  =======  ======  ======
Crossing             code   residual  ratio    exponent  supply  V_CE   vdd at    settle   final   V_CE
                                      error                             half                       ramps
===================  =====  ========  =======  ========  ======  =====  ========  =======  ======  ======
slow_cold_1v5        3      0.224     0.181    0.991     0.278   1.178  1.165     0.052    0.0001  1.335
slow_hot             3      0.224     0.067    0.990     0.127   1.170  1.095     0.043    0.0003  1.086
fast_cold_2v0        15     0.199     0.096    0.964     0.223   1.018  1.143     0.057    0.0005  1.208
fast_hot_1v5         15     0.199     0.069    0.970     0.002   1.006  0.951     0.037    -0.0001 0.905
fast_hot_2v0         15     0.199     0.049    0.964     0.002   0.997  1.004     0.035    0.0002  0.922
mos_sf               8      0.320     0.084    0.983     0.214   1.113  1.119     0.038    0.0004  1.196
mos_fs               8      0.315     0.084    0.975     0.202   1.050  1.082     0.047    0.0003  1.144
slow_mos_fast_rest   15     0.180     0.068    0.986     0.053   1.133  1.086     0.038    0.0001  1.052
fast_mos_slow_rest   3      0.242     0.181    0.981     0.253   1.051  1.157     0.036    0.0003  1.205
typical_cold_1v5     8      0.317     0.174    0.982     0.262   1.101  1.149     0.056    0.0002  1.259
typical_hot_2v0      8      0.317     0.049    0.977     0.092   1.078  1.071     0.039    0.0000  1.015
===================  =====  ========  =======  ========  ======  =====  ========  =======  ======  ======

The largest V_CE, 1.335 V in the 10 us ramp of slow_cold_1v5, is the
collector of Q_unit while M_kick holds the mirror gate down (bias data
sheet, Section 3).
