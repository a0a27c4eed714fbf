* ----------------------------------------------------------------------------
* tl_lossy.spice    Lossy translinear integrator, capacitor outside
* ----------------------------------------------------------------------------

.subckt {{cell}} in out i0 cap vdd vss

* translinear loop
XQ2     i0      in      vss     vss     {{array}}
XQ1     rail    i0      in      vss     {{array}}
XQ3     rail    i0      cap     vss     {{array}}
XQ4     collector4  cap  vss    vss     {{array}}

* I_0 sink on the capacitor, a copy of Q2
XQ5     cap     in      vss     vss     {{array}}

* follower collector rail
* The followers Q1 and Q3 sit one V_BE up with their bases at two V_BE, so a
* cascode gate at 1.3 V would saturate them at ss and -20 C. Their collectors
* go to a rail one V_BE below vdd, which keeps V_CE under 1.5 V at 2.0 V.
XQ6     vdd     vdd     rail    vss     npn13G2 Nx=1 selft=0

* output cascode on the loop top
XM4     out     i0      collector4  vss  sg13_hv_nmos w=10u l=1u ng=1

.ends {{cell}}
