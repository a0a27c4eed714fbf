* ----------------------------------------------------------------------------
* ap_half.spice    One signal-processing half of the all-pass
* ----------------------------------------------------------------------------

.subckt ap_half in out2x outin ior iol ibias cap_r cap_l vdd vss {{gtrim_pins}} {{ftrim_pins}}

* input copies
* The splitter output sinks I_in,x at in. The NMOS mirror draws one copy
* out of the right integrator's input and one out of outin. At the mid
* flat code M_feed with its fingers is a few percent over M_input, which
* lifts the whole half against the flat loss of the core; the output rests
* where it did, because the two halves' copies cancel at iout.
XMinput     in      in      vdd     vdd     sg13_hv_pmos w={{input_w}}u l={{feed_l}}u ng=1
XMfeed      feed    in      vdd     vdd     sg13_hv_pmos w={{feed_w}}u l={{feed_l}}u ng=1
XMdiode     feed    feed    vss     vss     sg13_hv_nmos w=40u l=10u ng=1
XMright     right   feed    vss     vss     sg13_hv_nmos w={{right_w}}u l=10u ng=1
XMcopy      outin   feed    vss     vss     sg13_hv_nmos w={{copy_w}}u l=10u ng=1

* flat trim of both copies, binary-weighted, the mid code on
* The fingers add to M_feed, so the flat code scales the copy into the
* right integrator and into outin together.
{{flat_trim}}

* gain trim of the right copy, binary-weighted, the mid code on
{{gain_trim}}

* right integrator, lossy
Xright      right   out2x   ior     cap_r   vdd     vss     tl_lossy_right

* second X copy, joins the integrator output to make 2 X
XQdouble    collector2x  cap_r  vss  vss    {{array}}
XMdouble    out2x   ior     collector2x  vss  sg13_hv_nmos w=10u l=1u ng=1

* left integrator, lossless
* Q_copy draws X out of its input, where the bias pin sources I_bias.
XQcopy      ibias   cap_r   vss     vss     {{array}}
Xleft       ibias   loop    iol     cap_l   vdd     vss     tl_lossless_left

* Y feedback into the right integrator
XMloop      loop    loop    vdd     vdd     sg13_hv_pmos w=20u l=10u ng=1
XMfeedback  right   loop    vdd     vdd     sg13_hv_pmos w=20u l=10u ng=1

.ends ap_half
