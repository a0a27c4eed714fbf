tl_splitter unit testbench
* ----------------------------------------------------------------------------
* tl_splitter.sp    Splitter product law and V_CE over the input sweep
* ----------------------------------------------------------------------------

.param isplit=63n

* supply and bias
Vsupply     vdd         0           {vdd}
Isplit      vdd         isplit      {isplit}
Bsplit      split_value 0           v={isplit}

* input and device under test
Iinput      0           sense       0
Vinput      sense       input       0
Xdut        input       outp        outn        isplit      vdd     0   tl_splitter

* mirror-input loads, as the next stage presents them
Vpositive   loadp       outp        0
Vnegative   loadn       outn        0
XMloadp     loadp       loadp       vdd         vdd         sg13_hv_pmos w=20u l=2u
XMloadn     loadn       loadn       vdd         vdd         sg13_hv_pmos w=20u l=2u

.control
* collector-emitter voltage of every npn13G2 of the cell
set collector_emitter_list = ( v(xdut.base1) v(isplit)-v(xdut.base1) v(outn)-v(input) v(input) v(xdut.collector5) )

op
let span = 10*v(split_value)
let step = span/100
dc Iinput -$&span $&span $&step
let isq = op1.split_value*op1.split_value
let positive = i(vpositive)
let negative = i(vnegative)

* product law, signed worst
let product = 100*(positive*negative/isq - 1)
if abs(vecmax(product)) > abs(vecmin(product))
  let product_error_pct = vecmax(product)
else
  let product_error_pct = vecmin(product)
end

* difference gain at the sweep ends
let input_current = i(vinput)
let gain_low = 100*((positive[0]-negative[0])/input_current[0] - 1)
let last = length(input_current) - 1
let gain_high = 100*((positive[last]-negative[last])/input_current[last] - 1)
if abs(gain_low) > abs(gain_high)
  let gain_error_pct = gain_low
else
  let gain_error_pct = gain_high
end

* largest V_CE of any npn13G2, operating point and sweep
let vce_max_v = 0
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end

* bias absent with the supply up
alter Isplit dc = 0
alter Iinput dc = 0
op
let vce_unbiased_v = 0
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_unbiased_v
    let vce_unbiased_v = candidate
  end
end

let product_error_pct = dc1.product_error_pct
let gain_error_pct = dc1.gain_error_pct
let vce_max_v = dc1.vce_max_v
print product_error_pct
print gain_error_pct
print vce_max_v
print vce_unbiased_v
.endc

.end
