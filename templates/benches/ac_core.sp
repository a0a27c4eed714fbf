ac_core bench of the ideal-bias all-pass core
* ----------------------------------------------------------------------------
* ac_core.sp    All-pass core delay, flatness and V_CE, ideal bias
* ----------------------------------------------------------------------------

.options klu

* ideal trimmed PTAT bias
{{bias}}

* input into iin
Iinput      0           iin         dc 0 ac 1

* device under test
Xdut        iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd 0 allpass_core

* load held at vdd/2, output current out of iout through Vsense
Vload       load        0           {vdd/2}
Vsense      iout        load        0

.control
* collector-emitter voltage of every npn13G2 of the core
{{collector_emitter}}

op
let vce_max_v = 0
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end

* halves latched off, a capacitor node near ground at the operating point
let dead_p = (v(xdut.cap_r_p) lt 0.1) | (v(xdut.cap_l_p) lt 0.1)
let dead_n = (v(xdut.cap_r_n) lt 0.1) | (v(xdut.cap_l_n) lt 0.1)
let dead_halves = dead_p + dead_n
set op_plot = $curplot

* response, 40 points a decade
ac dec 40 20 20k
let response = i(vsense)
let count = length(response)
let hertz = real(frequency)
let omega = 2*pi*hertz
let phase = cph(response)
let gain_db = db(response)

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
let vce_max_v = {$op_plot}.vce_max_v
let dead_halves = {$op_plot}.dead_halves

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
.endc

.end
