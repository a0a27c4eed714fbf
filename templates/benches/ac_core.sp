ac_core bench of the ideal-bias all-pass core
* ----------------------------------------------------------------------------
* ac_core.sp    All-pass core delay, flatness and V_CE, ideal bias
* ----------------------------------------------------------------------------

.options klu

* ideal trimmed PTAT bias
{{bias}}

* input into iin
Iinput      0           iin         dc 0 ac 1

* gain-trim gates, set by the code search below
{{gtrim_sources}}

* flat trim, at the code of the parameter ftrim_code
{{ftrim_sources}}

* device under test
Xdut        iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd 0 {{gtrim_pins}} {{ftrim_pins}} allpass_core

* load held at vdd/2, output current out of iout through Vsense
Vload       load        0           {vdd/2}
Vsense      iout        load        0

.control
* collector-emitter voltage of every npn13G2 of the core
{{collector_emitter}}

* gain-trim search, its state kept in the constants plot
* The code is computed from the 4 kHz magnitude against the 200 Hz
* magnitude at the mid code and the planned slope a code, then confirmed
* by one more response. Where the confirmation misses by more than a step,
* a binary search over the whole range takes over.
let supply = @vsupply[dc]
let gtrim_slope = {{gtrim_slope}}
let gtrim_mid = {{gtrim_mid}}
let gtrim_top = {{gtrim_top}}
let gtrim_seen = vector(gtrim_top + 1)*0
let gtrim_value = vector(gtrim_top + 1)*0
let gtrim_next = gtrim_mid
let gtrim_phase = 0
let gtrim_low = 0
let gtrim_high = gtrim_top
let gtrim_code = gtrim_mid
let gtrim_runs = 0
let gtrim_broken = 0
let mag_dev_untrimmed_db = 0
let gain_200hz_db = 0
let gain_200hz_untrimmed_db = 0
let lf_gain_untrimmed = 0
let vce_max_v = 0
let dead_halves = 0
let iout_offset_na = 0

* Responses keep the output current alone: every vector lookup of the loops
* below scans the plot, which with every node saved took as long as the ac
* analysis itself.
save i(vsense)

* flat-trim search, judged at the chosen gain code
* The scale of both input copies is linear in the flat code, so the code
* that brings 200 Hz to 0 dB follows from the 200 Hz magnitude and the
* planned step, computed from the mid-code response where the gain code
* moves and otherwise from the response at the chosen gain code. One
* response at both codes confirms it, and past half a step the neighbour
* towards 0 dB is measured too.
let ftrim_mid = {{ftrim_mid}}
let ftrim_top = {{ftrim_top}}
let ftrim_step = {{ftrim_step}}
let ftrim_step_db = {{ftrim_step_db}}
let ftrim_seen = vector(ftrim_top + 1)*0
let ftrim_value = vector(ftrim_top + 1)*0
let ftrim_next = ftrim_mid
let ftrim_phase = 0
let ftrim_code = ftrim_mid
let ftrim_runs = 0
let final_residual = 0

* The flat code moves the gain criterion by up to half a step, through the
* rest currents that it scales. Where the confirming response reads the
* gain residual past half a step, the neighbouring gain code is measured at
* the flat code and the nearer of the two kept.
let touch_phase = 0
let touch_residual = 0

while (gtrim_phase lt 9) | (ftrim_phase lt 9) | (touch_phase lt 9)
  let code = gtrim_next
{{gtrim_setting}}
  let flat_code = ftrim_next
{{ftrim_setting}}

  * response, 40 points a decade
  ac dec 40 20 20k
  if (gtrim_phase lt 9) | (touch_phase eq 1) | (touch_phase eq 2)
    let gtrim_runs = gtrim_runs + 1
  else
    let ftrim_runs = ftrim_runs + 1
  end
  let hertz = real(frequency)
  let gain_db = 20*log10(mag(i(vsense)) + 1e-30)
  let count = length(hertz)

  * magnitude at 200 Hz and 4 kHz, linear in log frequency
  let edges = vector(2)
  let edges[0] = 200
  let edges[1] = 4000
  let edge_db = vector(2)*0
  let edge_found = vector(2)*0
  let slot = 0
  while slot < 2
    let index = 0
    while index < count - 1
      if hertz[index] <= edges[slot]*1.000001
        if hertz[index+1] > edges[slot]*1.000001
          let share = log(edges[slot]/hertz[index])/log(hertz[index+1]/hertz[index])
          let edge_db[slot] = gain_db[index] + share*(gain_db[index+1] - gain_db[index])
          let edge_found[slot] = 1
        end
      end
      let index = index + 1
    end
    let slot = slot + 1
  end
  let residual = edge_db[1] - edge_db[0]
  let gain_200hz_db = edge_db[0]
  let final_residual = residual
  let searching = gtrim_phase lt 9
  if searching
    let gtrim_seen[code] = 1
    let gtrim_value[code] = residual
  end

  * a missing or broken response ends both searches
  let sound = (edge_found[0] gt 0.5) & (edge_found[1] gt 0.5) & (abs(residual) lt 100) & (abs(edge_db[0]) lt 100)
  if sound lt 0.5
    let gtrim_broken = 1
    let gtrim_phase = 9
    let ftrim_phase = 9
  end

  * mid codes: untrimmed figures and the computed gain code
  if gtrim_phase eq 0
    let gain_200hz_untrimmed_db = edge_db[0]
    let lf_gain_untrimmed = real(i(vsense)[0])
    let index = 0
    while index < count
      if hertz[index] >= 199.9999
        if hertz[index] <= 4000
          if abs(gain_db[index]) > mag_dev_untrimmed_db
            let mag_dev_untrimmed_db = abs(gain_db[index])
          end
        end
      end
      let index = index + 1
    end
    let computed = gtrim_mid - floor(residual/gtrim_slope + 0.5)
    let computed = computed*(computed ge 0)
    let computed = computed - (computed - gtrim_top)*(computed gt gtrim_top)
    let gtrim_code = code
    let gtrim_phase = 9
    if computed ne code
      let gtrim_next = computed
      let gtrim_phase = 1

      * The gain code moves 200 Hz by about 0.1 dB per unit of gain, a few
      * thousandths of a dB over the range, so the flat code is computed
      * here too and the gain confirmation confirms both.
      let flat_computed = ftrim_mid + floor((10^(-edge_db[0]/20) - 1)/ftrim_step + 0.5)
      let flat_computed = flat_computed*(flat_computed ge 0)
      let flat_computed = flat_computed - (flat_computed - ftrim_top)*(flat_computed gt ftrim_top)
      if flat_computed ne ftrim_mid
        let ftrim_next = flat_computed
        let ftrim_phase = 1
      end
    end
  end

  * confirmation; an end code on the same side as the mid code cannot
  * reach flat, anything else further than a step searches, and past half
  * a step the neighbour towards flat is measured too
  if (gtrim_phase eq 1) & (code ne gtrim_mid)
    let gtrim_code = code
    let gtrim_phase = 9
    let end_code = (code eq 0) | (code eq gtrim_top)
    let same_side = (residual*gtrim_value[gtrim_mid] gt 0)
    if abs(residual) gt gtrim_slope
      if (end_code & same_side) lt 0.5
        let gtrim_next = floor((gtrim_low + gtrim_high)/2)
        let gtrim_phase = 2
      end
    else
      if abs(residual) gt gtrim_slope/2
        let neighbour = code - (residual gt 0) + (residual lt 0)
        if (neighbour ge 0) & (neighbour le gtrim_top)
          let gtrim_low = code - (residual gt 0)
          let gtrim_high = gtrim_low + 1
          let gtrim_phase = 3
        end
      end
    end
  end

  * binary search for the pair of codes that brackets flat
  if gtrim_phase eq 2
    if code eq gtrim_next
      if residual le 0
        let gtrim_low = code
      else
        let gtrim_high = code
      end
    end
    let gtrim_next = floor((gtrim_low + gtrim_high)/2)
    if gtrim_high - gtrim_low le 1
      let gtrim_phase = 3
    end
  end

  * the nearer of the bracketing pair, each measured once
  if gtrim_phase eq 3
    if gtrim_seen[gtrim_low] lt 0.5
      let gtrim_next = gtrim_low
    else
      if gtrim_seen[gtrim_high] lt 0.5
        let gtrim_next = gtrim_high
      else
        let gtrim_code = gtrim_high
        if abs(gtrim_value[gtrim_low]) le abs(gtrim_value[gtrim_high])
          let gtrim_code = gtrim_low
        end
        let gtrim_next = gtrim_code
        let gtrim_phase = 9
        if gtrim_code ne code
          let gtrim_phase = 4
        end
      end
    end
  end

  * the chosen code again, so that its response is the last
  if gtrim_phase eq 4
    if code eq gtrim_code
      let gtrim_phase = 9
    end
  end

  if gtrim_runs ge 12
    let gtrim_broken = 1
    let gtrim_phase = 9
    let ftrim_phase = 9
  end

  * flat code from the response at the chosen gain code
  if (gtrim_phase eq 9) & (ftrim_phase lt 9)
    let gtrim_next = gtrim_code
    let ftrim_seen[flat_code] = 1
    let ftrim_value[flat_code] = edge_db[0]
  end
  if (gtrim_phase eq 9) & (ftrim_phase eq 0)
    let computed = ftrim_mid + floor((10^(-edge_db[0]/20) - 1)/ftrim_step + 0.5)
    let computed = computed*(computed ge 0)
    let computed = computed - (computed - ftrim_top)*(computed gt ftrim_top)
    let ftrim_code = flat_code
    let ftrim_phase = 9
    if computed ne flat_code
      let ftrim_next = computed
      let ftrim_phase = 1
    end
  end
  * A carry can step by more than its plan under mismatch, so a neighbour
  * measured before, the mid code, competes with the confirmed code.
  if (gtrim_phase eq 9) & (ftrim_phase eq 1) & (flat_code ne ftrim_mid)
    let ftrim_code = flat_code
    let ftrim_phase = 9
    if abs(edge_db[0]) gt ftrim_step_db/2
      let neighbour = flat_code + (edge_db[0] lt 0) - (edge_db[0] gt 0)
      if (neighbour ge 0) & (neighbour le ftrim_top)
        if ftrim_seen[neighbour] lt 0.5
          let ftrim_next = neighbour
          let ftrim_phase = 2
        else
          if abs(ftrim_value[neighbour]) lt abs(edge_db[0])
            let ftrim_code = neighbour
            let ftrim_next = neighbour
            let ftrim_phase = 3
          end
        end
      end
    end
  end
  if (gtrim_phase eq 9) & (ftrim_phase eq 2) & (flat_code eq ftrim_next) & (flat_code ne ftrim_code)
    let ftrim_phase = 9
    if abs(ftrim_value[flat_code]) lt abs(ftrim_value[ftrim_code])
      let ftrim_code = flat_code
    else
      let ftrim_next = ftrim_code
      let ftrim_phase = 3
    end
  end
  if (gtrim_phase eq 9) & (ftrim_phase eq 3) & (flat_code eq ftrim_code)
    let ftrim_phase = 9
  end
  if ftrim_runs ge 4
    let gtrim_broken = 1
    let ftrim_phase = 9
  end

  * gain touch-up at the flat code
  if touch_phase eq 2
    let touch_phase = 9
  end
  if touch_phase eq 1
    let touch_phase = 9
    if abs(residual) gt abs(touch_residual)
      let gtrim_code = gtrim_next + (touch_residual gt 0) - (touch_residual lt 0)
      let gtrim_next = gtrim_code
      let touch_phase = 2
    else
      let gtrim_code = code
    end
  end
  if (gtrim_phase eq 9) & (ftrim_phase eq 9) & (touch_phase eq 0)
    let touch_phase = 9
    if (abs(residual) gt gtrim_slope/2) & (gtrim_broken lt 0.5)
      let neighbour = gtrim_code - (residual gt 0) + (residual lt 0)
      if (neighbour ge 0) & (neighbour le gtrim_top)
        let touch_residual = residual
        let gtrim_next = neighbour
        let touch_phase = 1
      end
    end
  end
  if gtrim_broken gt 0.5
    let touch_phase = 9
  end
end
if gtrim_broken gt 0.5
  print trim_search_failed
end

* residuals of both trims on the last response, at the chosen codes
let gtrim_residual_db = final_residual
let gtrim_residual_steps = gtrim_residual_db/gtrim_slope
let gtrim_gain_pct = 100*{{gtrim_step}}*(gtrim_code - gtrim_mid)
let ftrim_residual_db = gain_200hz_db
let ftrim_residual_steps = ftrim_residual_db/ftrim_step_db
let ftrim_gain_pct = 100*ftrim_step*(ftrim_code - ftrim_mid)
set ac_plot = $curplot

* operating point at the chosen code, every node saved for the V_CE list
save all
op
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end

* halves latched off, a capacitor node near ground
let dead_p = (v(xdut.cap_r_p) lt 0.1) | (v(xdut.cap_l_p) lt 0.1)
let dead_n = (v(xdut.cap_r_n) lt 0.1) | (v(xdut.cap_l_n) lt 0.1)
let dead_halves = dead_p + dead_n

* output current at rest, into the load
let iout_offset_na = 1e9*i(vsense)
setplot $ac_plot

* trimmed response
let response = i(vsense)
let omega = 2*pi*hertz
let phase = cph(response)

* group delay by central differences at every inner point
let delay = vector(count)
let index = 1
while index < count - 1
  let delay[index] = -(phase[index+1] - phase[index-1])/(omega[index+1] - omega[index-1])
  let index = index + 1
end

* delays at 200 Hz, 500 Hz and 4 kHz, linear in log frequency
let targets = vector(3)
let targets[0] = 200
let targets[1] = 500
let targets[2] = 4000
let found = vector(3)
let bracketed = vector(3)
let slot = 0
while slot < 3
  let index = 1
  let bracketed[slot] = 0
  while index < count - 2
    if hertz[index] <= targets[slot]*1.000001
      if hertz[index+1] > targets[slot]*1.000001
        let share = log(targets[slot]/hertz[index])/log(hertz[index+1]/hertz[index])
        let found[slot] = delay[index] + share*(delay[index+1] - delay[index])
        let bracketed[slot] = 1
      end
    end
    let index = index + 1
  end
  let slot = slot + 1
end
* a target outside the grid voids the run
let slot = 0
while slot < 3
  if bracketed[slot] < 0.5
    print no_grid_bracket_for_target
  end
  let slot = slot + 1
end

let delay_200hz_us = 1e6*found[0]
let delay_500hz_us = 1e6*found[1]
let delay_4k_us = 1e6*found[2]
let delay_ratio_4k_200 = found[2]/found[0]

* signed magnitude at the centre frequency of the plan and at 4 kHz
let points = vector(2)
let points[0] = {{f0}}
let points[1] = 4000
let magnitude = vector(2)
let slot = 0
while slot < 2
  let point_found = 0
  let index = 0
  while index < count - 1
    if hertz[index] <= points[slot]
      if hertz[index+1] > points[slot]
        let share = log(points[slot]/hertz[index])/log(hertz[index+1]/hertz[index])
        let magnitude[slot] = gain_db[index] + share*(gain_db[index+1] - gain_db[index])
        let point_found = 1
      end
    end
    let index = index + 1
  end
  if point_found < 0.5
    print no_grid_bracket_for_point
  end
  let slot = slot + 1
end
let gain_f0_db = magnitude[0]
let gain_4k_db = magnitude[1]

* largest deviation of the magnitude from 0 dB, 200 Hz to 4 kHz
let mag_dev_db = 0
let index = 0
while index < count
  if hertz[index] >= 199.9999
    if hertz[index] <= 4000
      if abs(gain_db[index]) > mag_dev_db
        let mag_dev_db = abs(gain_db[index])
      end
    end
  end
  let index = index + 1
end

* response for make check-tool
set wr_singlescale
set wr_vecnames
let re = real(response)
let im = imag(response)
wrdata ac_core.txt re im

* signed real part at 20 Hz
let lf_gain = real(response[0])

print delay_200hz_us
print delay_500hz_us
print delay_4k_us
print delay_ratio_4k_200
print mag_dev_db
print gain_f0_db
print gain_4k_db
print lf_gain
print vce_max_v
print dead_halves
print gtrim_code
print gtrim_runs
print gtrim_residual_db
print gtrim_residual_steps
print gtrim_gain_pct
print gain_200hz_db
print mag_dev_untrimmed_db
print gain_200hz_untrimmed_db
print lf_gain_untrimmed
print ftrim_code
print ftrim_runs
print ftrim_residual_db
print ftrim_residual_steps
print ftrim_gain_pct
print iout_offset_na
.endc

.end
