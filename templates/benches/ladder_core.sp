ladder_core bench of the ideal-bias all-pass core
* ----------------------------------------------------------------------------
* ladder_core.sp    Step of every gain-trim and flat-trim bit
* ----------------------------------------------------------------------------

.options klu

* ideal trimmed PTAT bias
{{bias}}

* input into iin
Iinput      0           iin         dc 0 ac 1

* gain-trim gates, set for each response below
{{gtrim_sources}}

* flat trim, at the code of the parameter ftrim_code
{{ftrim_sources}}

* device under test
Xdut        iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd 0 {{gtrim_pins}} {{ftrim_pins}} allpass_core

* load held at vdd/2, output current out of iout through Vsense
Vload       load        0           {vdd/2}
Vsense      iout        load        0

.control
* The response is linear in both codes, H = k (c - 2 g H_BP), so a step of
* either trim reads as a complex change of the response over its planned
* change: for the gain trim at f0 against H(f0) - H(20 Hz), whose gain
* derivative it is, and for the flat trim at 200 Hz against H(200 Hz).
* The step of a bit is the change it makes against the mid code over its
* weight, and the major carry is the change between its two codes, both in
* planned steps, 1 where the ladder is exact.

* codes of each response, and the pairs of responses that make each step
{{ladder_codes}}

let supply = @vsupply[dc]
let responses = length(gain_codes)
let pairs = length(pair_from)
let point_re = vector(3*responses)*0
let point_im = vector(3*responses)*0
let steps = vector(pairs)*0

save i(vsense)

* responses on a 10 a decade grid, which holds 20 Hz, 200 Hz and 5,024 Hz
let response = 0
while response < responses
  let code = gain_codes[response]
{{gtrim_setting}}
  let flat_code = flat_codes[response]
{{ftrim_setting}}
  ac dec 10 20 20k
  let hertz = real(frequency)
  if length(hertz) < 25
    print ladder_grid_too_short
  end
  let grid_error = abs(hertz[0]/20 - 1) + abs(hertz[10]/200 - 1) + abs(hertz[24]/5023.77 - 1)
  if grid_error > 1e-3
    print ladder_grid_off_its_points
  end
  let point_re[3*response] = real(i(vsense)[0])
  let point_im[3*response] = imag(i(vsense)[0])
  let point_re[3*response+1] = real(i(vsense)[10])
  let point_im[3*response+1] = imag(i(vsense)[10])
  let point_re[3*response+2] = real(i(vsense)[24])
  let point_im[3*response+2] = imag(i(vsense)[24])
  destroy $curplot
  let response = response + 1
end

* planned change of a step, from the response at the mid codes (index 0)
let gain_re = point_re[2] - point_re[0]
let gain_im = point_im[2] - point_im[0]
let flat_re = point_re[1]
let flat_im = point_im[1]
let gain_norm = gain_re*gain_re + gain_im*gain_im
let flat_norm = flat_re*flat_re + flat_im*flat_im
if (gain_norm < 1e-6) | (flat_norm < 1e-6)
  print ladder_response_too_small
end

* steps in planned steps
let pair = 0
while pair < pairs
  let from = pair_from[pair]
  let to = pair_to[pair]
  if pair_trim[pair] < 0.5
    let change_re = point_re[3*to+2] - point_re[3*from+2]
    let change_im = point_im[3*to+2] - point_im[3*from+2]
    let share = (change_re*gain_re + change_im*gain_im)/gain_norm
    let steps[pair] = share/({{gtrim_step}}*pair_weight[pair])
  else
    let change_re = point_re[3*to+1] - point_re[3*from+1]
    let change_im = point_im[3*to+1] - point_im[3*from+1]
    let share = (change_re*flat_re + change_im*flat_im)/flat_norm
    let steps[pair] = share/({{ftrim_step}}*pair_weight[pair])
  end
  let pair = pair + 1
end

* largest step error of each trim, signed, and monotonicity
let gtrim_ladder_error_steps = 0
let ftrim_ladder_error_steps = 0
let gtrim_ladder_monotonic = 1
let ftrim_ladder_monotonic = 1
let pair = 0
while pair < pairs
  let error = steps[pair] - 1
  if pair_trim[pair] < 0.5
    if abs(error) > abs(gtrim_ladder_error_steps)
      let gtrim_ladder_error_steps = error
    end
    if steps[pair] <= 0
      let gtrim_ladder_monotonic = 0
    end
  else
    if abs(error) > abs(ftrim_ladder_error_steps)
      let ftrim_ladder_error_steps = error
    end
    if steps[pair] <= 0
      let ftrim_ladder_monotonic = 0
    end
  end
  let pair = pair + 1
end

{{ladder_names}}
print gtrim_ladder_error_steps
print gtrim_ladder_monotonic
print ftrim_ladder_error_steps
print ftrim_ladder_monotonic
.endc

.end
