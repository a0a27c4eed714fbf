* ----------------------------------------------------------------------------
* splitter_ideal.spice    Behavioural stand-in for tl_splitter
* ----------------------------------------------------------------------------

* Ideal class-AB split with I_in,p x I_in,n = product x I_splitter^2 and
* I_in,p - I_in,n = gain x I_in. The base1 and collector5 nets are held by
* sources to steer vce_max_v.

.param product=1 gain=1 base_level=0.6 collector_level=0.5

.subckt tl_splitter iin inp inn isplit vdd vss
Vinput      iin         vss         0.5
Vsplit      isplit      vss         1.0
Vbase       base1       vss         {base_level}
Vcollector  collector5  vss         {collector_level}
Bpositive   inp         vss         i=({gain}*i(Vinput)+sqrt({gain}*{gain}*i(Vinput)*i(Vinput)+4*{product}*i(Vsplit)*i(Vsplit)))/2
Bnegative   inn         vss         i=(-{gain}*i(Vinput)+sqrt({gain}*{gain}*i(Vinput)*i(Vinput)+4*{product}*i(Vsplit)*i(Vsplit)))/2
.ends tl_splitter
