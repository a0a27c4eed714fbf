* ----------------------------------------------------------------------------
* ptat_ideal.spice    Behavioural stand-in for ptat_bias
* ----------------------------------------------------------------------------

* Every output is a current from vdd of
*   I = i0 x ratio x (1 + error) x (trim_base + trim_nominal)/(trim_base + code)
*       x (T/300.15)^power x (1 + supply_slope (v(vdd) - 1.8))
*       x (1 - exp(-(v(vdd) - v(out))/26 mV)),
* so i0 is the iol current at the nominal code and 27 C, and each output
* stops towards vdd as a PMOS does. A trim pin reads high above v(vdd)/2.
* ladder_error scales the current at ladder_code alone, second_error the
* one at second_code. Bquiescent draws quiescent from vdd besides the
* outputs. collector, emitter, stack and vbe are held at their levels, and
* collector rises by collector_slope a volt of supply over 1.8 V and by
* collector_spike in a transient.
*
* ngspice gives time in a dc sweep the value of the previous sweep point,
* so a transient is told apart by 0 < time < 0.1 s. In a transient alone:
*   stuck 1        every output at zero
*   hold_time      every output at zero until then, released over 3 us
*   on_level       every output at zero below this supply, over a 1 mV
*                  edge, except before kick_time
*   drift          drift x exp(-time/drift_time) added to every output
*   early_offset   added before offset_time
*   late_offset    added after offset_time
*   runaway_time   every output growing tenfold each 23 us from then, while
*                  the supply is over 1.7 V in the first 1 ms
* The output numbered fault_output (1 isplit to 7 ibias_n, 0 none) takes
* fault_level in place of on_level and adds fault_offset.
* Bfail has no operating point while the supply is over fail_above or the
* temperature within 1 C of fail_temp: it feeds 1 mA into its 1 kohm only
* while its node is under 0.5 V.

.subckt ptat_bias isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd vss
+ trim0 trim1 trim2 trim3

* knobs
.param i0=25.5542n trim_base=21 trim_nominal=8 power=1 supply_slope=0
.param quiescent=100n
.param ratio_isplit={27/15} ratio_ior={16/15} ratio_ibias={10/15}
.param error_isplit=0 error_ior_p=0 error_iol_p=0 error_ibias_p=0
.param error_ior_n=0 error_iol_n=0 error_ibias_n=0
.param ladder_code=7 ladder_error=0 second_code=12 second_error=0
.param collector_level=0.9 emitter_level=0.06 stack_level=0.75 vbe_level=0.65
.param collector_slope=0 collector_spike=0
.param stuck=0 hold_time=0 on_level=-1 kick_time=0 drift=0 drift_time=0.2m
.param early_offset=0 late_offset=0 offset_time=6m runaway_time=0
.param fault_output=0 fault_level=-1 fault_offset=0
.param fail_above=10 fail_temp=-300

* output currents
* Each output is computed from the pins alone, with no node in between,
* because a node solved to reltol read the ladder and the ratios up to
* 0.1 % off. Under zero headroom the current goes on falling linearly,
* with the slope it has at zero, because the exponential drew a huge
* reverse current at a Newton step above vdd and the diode loads of the
* benches did not converge.
.func bit(pin, supply) {pin > 0.5*supply}
.func code(pin0, pin1, pin2, pin3, supply) {bit(pin0, supply) + 2*bit(pin1, supply) + 4*bit(pin2, supply) + 8*bit(pin3, supply)}
.func ladder(number) {1 + ladder_error*(abs(number - ladder_code) < 0.5) + second_error*(abs(number - second_code) < 0.5)}
.func unit(number, supply) {i0*(trim_base + trim_nominal)/(trim_base + number)*ladder(number)*pow((temper + 273.15)/300.15, power)*(1 + supply_slope*(supply - 1.8))}
.func step(x, width) {0.5*(1 + tanh(x/width))}
.func transient() {(time > 0)*(time < 0.1)}
.func hold() {(1 - stuck*transient())*(1 - (hold_time > 0)*transient()*(1 - step(time - hold_time, 3u)))}
.func trend(number) {1 + transient()*(drift*exp(-time/drift_time) + early_offset*(1 - step(time - offset_time, 1u)) + late_offset*step(time - offset_time, 1u) + (fault_output == number)*fault_offset)}
.func awake(supply, number) {max(step(supply - on_level - (fault_output == number)*(fault_level - on_level), 1m), (kick_time > 0)*(1 - step(time - kick_time, 3u)))}
.func runaway(supply) {1 + (runaway_time > 0)*transient()*(time < 1m)*step(supply - 1.7, 1m)*(exp(max(time - runaway_time, 0)/10u) - 1)}
.func output(ratio, error, number, supply, headroom, trim) {unit(trim, supply)*ratio*(1 + error)*hold()*trend(number)*awake(supply, number)*runaway(supply)*((headroom > 0)*(1 - exp(-headroom/0.026)) + (headroom <= 0)*headroom/0.026)}

* outputs
Bisplit     vdd         isplit      i=output({ratio_isplit}, {error_isplit}, 1, v(vdd,vss), v(vdd,isplit), code(v(trim0,vss), v(trim1,vss), v(trim2,vss), v(trim3,vss), v(vdd,vss)))
Bior_p      vdd         ior_p       i=output({ratio_ior}, {error_ior_p}, 2, v(vdd,vss), v(vdd,ior_p), code(v(trim0,vss), v(trim1,vss), v(trim2,vss), v(trim3,vss), v(vdd,vss)))
Biol_p      vdd         iol_p       i=output(1, {error_iol_p}, 3, v(vdd,vss), v(vdd,iol_p), code(v(trim0,vss), v(trim1,vss), v(trim2,vss), v(trim3,vss), v(vdd,vss)))
Bibias_p    vdd         ibias_p     i=output({ratio_ibias}, {error_ibias_p}, 4, v(vdd,vss), v(vdd,ibias_p), code(v(trim0,vss), v(trim1,vss), v(trim2,vss), v(trim3,vss), v(vdd,vss)))
Bior_n      vdd         ior_n       i=output({ratio_ior}, {error_ior_n}, 5, v(vdd,vss), v(vdd,ior_n), code(v(trim0,vss), v(trim1,vss), v(trim2,vss), v(trim3,vss), v(vdd,vss)))
Biol_n      vdd         iol_n       i=output(1, {error_iol_n}, 6, v(vdd,vss), v(vdd,iol_n), code(v(trim0,vss), v(trim1,vss), v(trim2,vss), v(trim3,vss), v(vdd,vss)))
Bibias_n    vdd         ibias_n     i=output({ratio_ibias}, {error_ibias_n}, 7, v(vdd,vss), v(vdd,ibias_n), code(v(trim0,vss), v(trim1,vss), v(trim2,vss), v(trim3,vss), v(vdd,vss)))

* analysis failure
Bfail       vss         fail        i=(((v(vdd,vss) > fail_above) + (abs(temper - fail_temp) < 1)) > 0.5)*(v(fail,vss) < 0.5)*1m
Rfail       fail        vss         1k

* quiescent current
Bquiescent  vdd         vss         i={quiescent}*(1 - exp(-v(vdd,vss)/0.026))

* nodes of the V_CE list
Bcollector  vss         collector   i={collector_level} + {collector_slope}*(v(vdd,vss) - 1.8) + {collector_spike}*transient()
Rcollector  collector   vss         1
Bemitter    vss         emitter     i={emitter_level}
Remitter    emitter     vss         1
Bstack      vss         stack       i={stack_level}
Rstack      stack       vss         1
Bvbe        vss         vbe         i={vbe_level}
Rvbe        vbe         vss         1

* mirror gate, as the benches may set it
Bpgate      vss         pgate       i=v(vdd,vss) - 0.6
Rpgate      pgate       vss         1

.ends ptat_bias
