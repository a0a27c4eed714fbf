* ----------------------------------------------------------------------------
* allpass_core_ideal.spice    Behavioural stand-in for allpass_core
* ----------------------------------------------------------------------------

* Ideal second-order all-pass from iin to iout,
*   H = sign x gain x (1 - 2 H_BP) x (1 + tilt (s/w_t)/(1 + s/w_t)),
*   H_BP = s tau_l/(s^2 tau_l tau_r + s tau_l + 1), w_t = 2 pi 1 kHz,
* so the delay is 2 tau_l at DC and |H| = gain where tilt is 0. The input
* current is read in Vinput and one ohm turns it into volts. Each integrator
* is a capacitor of tau farads charged through one siemens.
*
* Hand values of |H| from the shelf alone, at 200 Hz and at 3990.5 Hz (the
* last grid point under 4 kHz):
*   gain 1,   tilt  0.25    0.0930 dB    1.8448 dB
*   gain 1.2, tilt -0.25    1.5099 dB   -0.7200 dB
*
* For dr_core the output can be bent by a static curve, with u the linear
* output over scale,
*   out = scale x (u + cubic u^3 + quintic u^5 + jump sgn(u) (peak of u > 1)),
* and Rnoise to vss adds the white current noise 4 k T / rnoise at iout.
* cubic 0.8 and quintic -0.25 give a THD at 1 kHz that passes 7 % at
* u = -2.291 dB, falls back under it from +2.9 to +4.1 dB and then rises
* for good (2 cycles, harmonics 2 to 20, computed on the sampled curve).
* Once the held peak of u passes 1, jump adds a square wave of jump x scale
* in phase with the output, so THD leaps from 0 to 12.9 % (jump 0.3).
*
* The gain-trim pins set the band-pass gain g = 1 + gain_error + trim_step
* (code - trim_mid), with code read from gtrim0 (bit 0) to gtrim5 over
* 0.5 V; at the default trim_step of 0 the code moves nothing. Then
* H = (1 + tilt)(1 - 2 g H_BP) - tilt shelf. trim_output 0
* leaves the output at zero above the mid code, a response that breaks
* during the gain-trim search.
*
* The flat-trim pins ftrim0 (bit 0) to ftrim4 scale the whole response by
* k = (1 + flat_error)(1 + flat_step (flat code - flat_mid)), the form of
* the core's k = centre (1 + ftrim_step (code - ftrim_mid)), so that a level
* error does not change the step against the level. The default flat_step
* is the ftrim_step of the plan for 110 us and 1.5 uA. flat_coupling adds
* that many gain steps to g for each flat code from flat_mid, as the rest
* currents that the core's flat trim scales move its gain. flat_output 0
* leaves the output at zero below the mid flat code, a response that breaks
* during the flat-trim search.
*
* Each trim bit counts gain_weight<bit> or flat_weight<bit> times its binary
* weight, 1 by default, so that a ladder can be given a wrong or broken bit.
*
* Every node of the bench's V_CE list is held by a source. By default the
* largest entry is vdd - rail = 0.8 V at 1.8 V. rail_n_level raises the left
* rail of the n half, so rail - ibias_n reads rail_n_level - 0.3 V, and
* collector_level sets collector5 of the splitter. cap_r_p_level and
* cap_l_n_level set two capacitor nodes, which the benches read for halves
* latched off under 0.1 V.

.param tau_l=55u tau_r={tau_l/3} gain=1 sign=1 tilt=0 shelf_tau=159.155u
.param input_level=0.3 bias_level=0.3 rail_n_level=1.0 collector_level=0.5
.param cap_r_p_level=0.6 cap_l_n_level=0.6
.param scale=100n cubic=0 quintic=0 jump=0 rnoise=1e15
.param gain_error=0 trim_step=0 trim_mid=32 trim_output=1
.param flat_error=0 flat_step=7.30259e-3 flat_mid=16 flat_coupling=0 flat_output=1
.param gain_weight0=1 gain_weight1=1 gain_weight2=1 gain_weight3=1 gain_weight4=1 gain_weight5=1
.param flat_weight0=1 flat_weight1=1 flat_weight2=1 flat_weight3=1 flat_weight4=1

* rail and collector4 of one integrator
.subckt ideal_integrator vss params: rail=1.0
Vrail       rail        vss         {rail}
Vcollector  collector4  vss         0.4
.ends ideal_integrator

* one half, left integrator lossless
.subckt ideal_half vss params: left_rail=1.0
Vright      right       vss         0.5
Vcollector  collector2x vss         0.4
Xright      vss         ideal_integrator
Xleft       vss         ideal_integrator rail={left_rail}
.ends ideal_half

* splitter base1 and collector5
.subckt ideal_splitter vss
Vbase       base1       vss         0.6
Vcollector  collector5  vss         {collector_level}
.ends ideal_splitter

.subckt allpass_core iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd vss
+ gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 gtrim5 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4

* input and bias pins
Vinput      iin         vss         {input_level}
Vsplit      isplit      vss         1.0
Vor_p       ior_p       vss         {bias_level}
Vol_p       iol_p       vss         {bias_level}
Vbias_p     ibias_p     vss         {bias_level}
Vor_n       ior_n       vss         {bias_level}
Vol_n       iol_n       vss         {bias_level}
Vbias_n     ibias_n     vss         {bias_level}

* nodes of the V_CE list
Vinn        inn         vss         0.8
Vcap_r_p    cap_r_p     vss         {cap_r_p_level}
Vcap_l_p    cap_l_p     vss         0.6
Vcap_r_n    cap_r_n     vss         0.6
Vcap_l_n    cap_l_n     vss         {cap_l_n_level}
Xsplitter   vss         ideal_splitter
Xhalf_p     vss         ideal_half
Xhalf_n     vss         ideal_half left_rail={rail_n_level}

* band-pass by two integrators
Cleft       lowpass     vss         {tau_l}
Bleft       vss         lowpass     i=v(bandpass,vss)
Cright      bandpass    vss         {tau_r}
Bright      vss         bandpass    i=i(Vinput)-v(lowpass,vss)-v(bandpass,vss)

* trim codes from the gates
Bcode       code        vss         v=({gain_weight0})*(v(gtrim0,vss) > 0.5) + 2*({gain_weight1})*(v(gtrim1,vss) > 0.5) + 4*({gain_weight2})*(v(gtrim2,vss) > 0.5) + 8*({gain_weight3})*(v(gtrim3,vss) > 0.5) + 16*({gain_weight4})*(v(gtrim4,vss) > 0.5) + 32*({gain_weight5})*(v(gtrim5,vss) > 0.5)
Bflat_code  flat_code   vss         v=({flat_weight0})*(v(ftrim0,vss) > 0.5) + 2*({flat_weight1})*(v(ftrim1,vss) > 0.5) + 4*({flat_weight2})*(v(ftrim2,vss) > 0.5) + 8*({flat_weight3})*(v(ftrim3,vss) > 0.5) + 16*({flat_weight4})*(v(ftrim4,vss) > 0.5)

* band-pass gain, flat scale and breaks
Bgain       bandgain    vss         v=1 + {gain_error} + {trim_step}*(v(code,vss) - {trim_mid}) + {trim_step*flat_coupling}*(v(flat_code,vss) - {flat_mid})
Bflat       flatgain    vss         v=(1 + {flat_error})*(1 + {flat_step}*(v(flat_code,vss) - {flat_mid}))
Boutput_on  output_on   vss         v=(1 - (1 - {trim_output})*(v(code,vss) > {trim_mid} + 0.5))*(1 - (1 - {flat_output})*(v(flat_code,vss) < {flat_mid} - 0.5))

* shelf and output
Cshelf      shelf       vss         {shelf_tau}
Bshelf      vss         shelf       i=i(Vinput)-2*v(bandgain,vss)*v(bandpass,vss)-v(shelf,vss)

* linear output in nA, then the static curve
* ngspice's ^ takes the magnitude of a negative base, so powers are products.
Blinear     linear      vss         v=1e9*{sign*gain}*v(output_on,vss)*v(flatgain,vss)*((1+{tilt})*(i(Vinput)-2*v(bandgain,vss)*v(bandpass,vss))-{tilt}*v(shelf,vss))
Bshape      shape       vss         v=v(linear,vss)/(1e9*{scale})
Boutput     vss         iout        i={scale}*(v(shape,vss) + {cubic}*v(shape,vss)*v(shape,vss)*v(shape,vss) + {quintic}*v(shape,vss)*v(shape,vss)*v(shape,vss)*v(shape,vss)*v(shape,vss) + {jump}*sgn(v(shape,vss))*(v(peak,vss) > 1))
Rnoise      iout        vss         {rnoise}

* held peak of u
Bpeak       vss         peak        i=(v(shape,vss) > v(peak,vss))*1e-3*(v(shape,vss) - v(peak,vss))
Cpeak       peak        vss         1n

.ends allpass_core
