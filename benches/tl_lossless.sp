tl_lossless unit testbench
* ----------------------------------------------------------------------------
* tl_lossless.sp    Lossless integrator time constant, leak and V_CE
* ----------------------------------------------------------------------------

.param i0=27n cap_side=194u
.param step_start=200u step_width=400u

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

* unity feedback of the output into the input node
* The loop sets the operating point and turns the integrator into a
* first-order lowpass, 1/H = 1 + leak + j w tau.
Ffeedback   0           input       Voutput     1

* device under test and external capacitor
Xdut        input       out         i0          cap         vdd     0   tl_lossless
XCint       cap         0           cap_cmim    w={cap_side} l={cap_side}

* mirror-input load
Voutput     load        out         0
XMload      load        load        vdd         vdd         sg13_hv_pmos w=20u l=2u

* capacitance probe, a copy of the integrating capacitor
Vprobe      probe       0           dc 0 ac 1
XCprobe     probe       0           cap_cmim    w={cap_side} l={cap_side}

.control
* collector-emitter voltage of every npn13G2 of the cell
set collector_emitter_list = ( v(i0) v(xdut.rail)-v(input) v(xdut.rail)-v(cap) v(xdut.collector4) v(cap) v(vdd)-v(xdut.rail) v(input) )

op
set op_plot = $curplot
let vce_op = 0
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_op
    let vce_op = candidate
  end
end

* ideal pole from the capacitance at the corner
ac lin 1 1k 1k
set probe_plot = $curplot
let capacitance = real(-imag(i(vprobe))/(2*pi*frequency))
let tau_ideal = capacitance*1.018*{$op_plot}.vt_value/{$op_plot}.i0_value
let pole = 1/(2*pi*tau_ideal)

* time constant and leak at the ideal pole
ac lin 1 $&pole $&pole
set pole_plot = $curplot
let inverse = 1/i(voutput)
let tau = imag(inverse)/(2*pi*real(frequency))
let leak_pct = 100*(real(inverse) - 1)
let tau_error_pct = 100*(tau/{$probe_plot}.tau_ideal - 1)
let tau_us = 1e6*tau
let tau_ideal_us = 1e6*{$probe_plot}.tau_ideal

* input swept to zero and back to 10 I_0
let sweep_top = 10*{$op_plot}.i0_value
let sweep_step = {$op_plot}.i0_value/27
dc Iinput 0 $&sweep_top $&sweep_step
set sweep_plot = $curplot
let vce_dc = 0
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_dc
    let vce_dc = candidate
  end
end

* class-AB swing with the input falling to zero
tran 1u 1600u
set tran_plot = $curplot
let vce_max_v = 0
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end
let vce_op = {$op_plot}.vce_op
let vce_dc = {$sweep_plot}.vce_dc
if vce_op > vce_max_v
  let vce_max_v = vce_op
end
if vce_dc > vce_max_v
  let vce_max_v = vce_dc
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

let vce_max_v = {$tran_plot}.vce_max_v
let tau_us = {$pole_plot}.tau_us
let tau_ideal_us = {$pole_plot}.tau_ideal_us
let tau_error_pct = {$pole_plot}.tau_error_pct
let leak_pct = {$pole_plot}.leak_pct
print tau_us
print tau_ideal_us
print tau_error_pct
print leak_pct
print vce_max_v
print vce_unbiased_v
.endc

.end
