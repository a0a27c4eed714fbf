* ----------------------------------------------------------------------------
* tl_splitter.spice    Translinear class-AB current splitter
* ----------------------------------------------------------------------------

.subckt tl_splitter iin inp inn isplit vdd vss

* reference stack at two V_BE
XQ1     base1   base1   vss     vss     {{array}}
XQ2     isplit  isplit  base1   vss     {{array}}

* input pair
XQ3     inn     isplit  iin     vss     {{array}}
XQ4     iin     iin     vss     vss     {{array}}

* positive output with cascode
* The cascode gate sits on the two-V_BE stack, so the collector of Q5 stays
* below that stack whatever the load does, also while the bias is absent.
XQ5     collector5  iin  vss    vss     {{array}}
XM5     inp     isplit  collector5  vss  sg13_hv_nmos w=10u l=1u ng=1

.ends tl_splitter
