* ----------------------------------------------------------------------------
* lossy_ideal.spice    Behavioural stand-in for tl_lossy
* ----------------------------------------------------------------------------

* Ideal first-order lowpass with tau = stretch x C n_F V_T / I_0, so the
* testbench must report tau_error_pct = 100 (stretch - 1) and dc_gain = gain.
* The rail and collector4 nets are held by sources to steer vce_max_v.

.param stretch=1 gain=1 rail_level=1.0 collector_level=1.3 scale=1meg

.subckt tl_lossy in out i0 cap vdd vss
Vinput      in          vss         0.5
Vnormal     i0          vss         0.5
Vrail       rail        vss         {rail_level}
Vcollector  collector4  vss         {collector_level}
Bcharge     vss         cap         i=i(Vnormal)/(1.018*1.380649e-23*(temper+273.15)/1.602176634e-19*{stretch})*(-i(Vinput)*{scale}-v(cap,vss))
Boutput     out         vss         i={gain}*v(cap,vss)/{scale}
.ends tl_lossy
