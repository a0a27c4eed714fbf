tl_lossy unit testbench
* ----------------------------------------------------------------------------
* tl_lossy.sp    Lossy integrator time constant, gain and V_CE
* ----------------------------------------------------------------------------

.param i0=27n cap_side=112u
.param step_start=100u step_width=200u

* supply and ideal normalizing current
Vsupply     vdd         0           {vdd}
Inormal     vdd         i0          {i0}
Bnormal     i0_value    0           v={i0}
Bthermal    vt_value    0           v=1.380649e-23*(temper+273.15)/1.602176634e-19

* input, drawn out of the cell
* It rests at I_0, steps to 10 I_0 and then falls to zero to load every
* collector at the low end of a class-AB swing.
Iinput      input       0           dc {i0} ac 1
+ pwl(0 {i0} {step_start} {i0} {step_start+1u} {10*i0} {step_start+step_width} {10*i0}
+     {step_start+step_width+1u} 0 {step_start+3*step_width} 0
+     {step_start+3*step_width+1u} {i0})

* device under test and external capacitor
Xdut        input       out         i0          cap         vdd     0   tl_lossy
XCint       cap         0           cap_cmim    w={cap_side} l={cap_side}

* mirror-input load
Voutput     load        out         0
XMload      load        load        vdd         vdd         sg13_hv_pmos w=20u l=2u

* capacitance probe, a copy of the integrating capacitor
Vprobe      probe       0           dc 0 ac 1
XCprobe     probe       0           cap_cmim    w={cap_side} l={cap_side}

.control
* collector-emitter voltage of every npn13G2 of the cell
set collector_emitter_list = ( v(i0) v(xdut.rail)-v(input) v(xdut.rail)-v(cap) v(xdut.collector4) v(cap) v(vdd)-v(xdut.rail) )

op
let dc_gain = i(voutput)/i0_value
let vce_op = 0
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_op
    let vce_op = candidate
  end
end

* time constant from the phase at the ideal pole
ac dec 40 100 10meg
let capacitance = -imag(i(vprobe))/(2*pi*frequency)
let tau_ideal = real(capacitance[0])*1.018*op1.vt_value/op1.i0_value
let pole = real(1/(2*pi*tau_ideal))
let phase = real(cph(i(voutput)))
let frequency_real = real(frequency)
let index = 1
while frequency_real[$&index] < pole
  let index = index + 1
end
let below = index - 1
let f1 = frequency_real[$&below]
let f2 = frequency_real[$&index]
let p1 = phase[$&below]
let p2 = phase[$&index]
let phase_pole = p1 + (p2-p1)*(ln(pole)-ln(f1))/(ln(f2)-ln(f1))
let tau = real(tan(-phase_pole)/(2*pi*pole))
let tau_error_pct = 100*(tau/tau_ideal - 1)
let tau_us = 1e6*tau
let tau_ideal_us = 1e6*tau_ideal

* input swept to zero and back to 10 I_0
let sweep_top = 10*op1.i0_value
let sweep_step = op1.i0_value/27
dc Iinput 0 $&sweep_top $&sweep_step
let vce_dc = 0
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_dc
    let vce_dc = candidate
  end
end

* class-AB swing with the input falling to zero
tran 1u 1000u
let vce_max_v = 0
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end
if op1.vce_op > vce_max_v
  let vce_max_v = op1.vce_op
end
if dc1.vce_dc > vce_max_v
  let vce_max_v = dc1.vce_dc
end

* bias absent with the supply up
alter Inormal dc = 0
alter Iinput dc = 0
op
let vce_unbiased_v = 0
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_unbiased_v
    let vce_unbiased_v = candidate
  end
end

let vce_max_v = tran1.vce_max_v
let dc_gain = op1.dc_gain
let tau_us = ac1.tau_us
let tau_ideal_us = ac1.tau_ideal_us
let tau_error_pct = ac1.tau_error_pct
print dc_gain
print tau_us
print tau_ideal_us
print tau_error_pct
print vce_max_v
print vce_unbiased_v
.endc

.end
