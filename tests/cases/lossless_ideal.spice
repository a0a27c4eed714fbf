* ----------------------------------------------------------------------------
* lossless_ideal.spice    Behavioural stand-in for tl_lossless
* ----------------------------------------------------------------------------

* Ideal integrator with tau = stretch x C n_F V_T / I_0 and a loss term of
* leak x I_out, so the testbench must report tau_error_pct = 100 (stretch - 1)
* and leak_pct = 100 leak. The rail, collector4 and input nets are held by
* sources to steer vce_max_v.

.param stretch=1 leak=0 input_level=0.5 rail_level=1.0 collector_level=1.3 scale=1meg

.subckt tl_lossless in out i0 cap vdd vss
Vinput      in          vss         {input_level}
Vnormal     i0          vss         0.5
Vrail       rail        vss         {rail_level}
Vcollector  collector4  vss         {collector_level}
Bcharge     vss         cap         i=i(Vnormal)/(1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*{stretch})*(-i(Vinput)*{scale}-{leak}*v(cap,vss))
Boutput     out         vss         i=v(cap,vss)/{scale}
.ends tl_lossless
