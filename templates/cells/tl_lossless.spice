* ----------------------------------------------------------------------------
* tl_lossless.spice    Lossless translinear integrator, capacitor outside
* ----------------------------------------------------------------------------

.subckt {{cell}} in out i0 cap vdd vss

* translinear loop
XQ2     i0      in      vss     vss     {{array}}
XQ1     rail    i0      in      vss     {{array}}
XQ3     rail    i0      cap     vss     {{array}}
XQ4     collector4  cap  vss    vss     {{array}}

* I_0 sink on the capacitor, a copy of Q2
XQ5     cap     in      vss     vss     {{array}}

* output copy drawn from the input node
* Q7 adds I_out to the follower current of Q1, which cancels the loss term
* of the loop. Its collector sits on the one-V_BE input node.
XQ7     in      cap     vss     vss     {{array}}

* follower collector rail, one V_BE below vdd
XQ6     vdd     vdd     rail    vss     npn13G2 Nx=1 selft=0

* output cascode on the loop top
XM4     out     i0      collector4  vss  sg13_hv_nmos w=10u l=1u ng=1

.ends {{cell}}
