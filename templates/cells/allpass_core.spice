* ----------------------------------------------------------------------------
* allpass_core.spice    Splitter, two halves and output combiner
* ----------------------------------------------------------------------------

.subckt allpass_core iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd vss {{gtrim_pins}} {{ftrim_pins}}

* splitter
Xsplitter   iin     inp     inn     isplit  vdd     vss     tl_splitter

* halves
* The p half's 2 X and the n half's input copy are drawn out of iout, the
* other two out of the mirror, so iout delivers I_in - 2 (X_p - X_n).
Xhalf_p     inp  iout  sum   ior_p  iol_p  ibias_p  cap_r_p  cap_l_p  vdd  vss  {{gtrim_pins}} {{ftrim_pins}}  ap_half
Xhalf_n     inn  sum   iout  ior_n  iol_n  ibias_n  cap_r_n  cap_l_n  vdd  vss  {{gtrim_pins}} {{ftrim_pins}}  ap_half

* output mirror
XMsum       sum     sum     vdd     vdd     sg13_hv_pmos w=20u l=10u ng=1
XMout       iout    sum     vdd     vdd     sg13_hv_pmos w=20u l=10u ng=1

* integrating capacitors, one cap_cmim a unit
{{capacitors}}

.ends allpass_core
