ac_core bench of the ideal-bias all-pass core
* ----------------------------------------------------------------------------
* ac_core.sp    All-pass core delay, flatness and V_CE, ideal bias
* ----------------------------------------------------------------------------

.options klu
.param i_ol={{i_ol}} i_or={{i_or}} i_bias={{i_bias}} i_splitter={{i_splitter}}
.param cap_unit={{cap_unit}} cap_side_um={{cap_side}} cap_perimeter={{cap_perimeter}} temp_plan={{temp_plan}}

* ideal trimmed PTAT bias
* Every bias current follows absolute temperature, as the PTAT reference
* does, and the unit capacitance of the corner (cap_carea and cap_cpara of
* the kit's capacitor corners), as the delay trim does.
.param share_cap={(cap_carea*cap_side_um*cap_side_um + cap_cpara*4*cap_perimeter*cap_side_um)/cap_unit}
Vsupply     vdd         0           {vdd}
Bsplit      vdd         isplit      i={i_splitter*share_cap}*(temper+273.15)/({temp_plan}+273.15)
Bor_p       vdd         ior_p       i={i_or*share_cap}*(temper+273.15)/({temp_plan}+273.15)
Bor_n       vdd         ior_n       i={i_or*share_cap}*(temper+273.15)/({temp_plan}+273.15)
Bol_p       vdd         iol_p       i={i_ol*share_cap}*(temper+273.15)/({temp_plan}+273.15)
Bol_n       vdd         iol_n       i={i_ol*share_cap}*(temper+273.15)/({temp_plan}+273.15)
Bbias_p     vdd         ibias_p     i={i_bias*share_cap}*(temper+273.15)/({temp_plan}+273.15)
Bbias_n     vdd         ibias_n     i={i_bias*share_cap}*(temper+273.15)/({temp_plan}+273.15)

* input into iin
Iinput      0           iin         dc 0 ac 1

* device under test
Xdut        iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd 0 allpass_core

* load held at vdd/2, output current out of iout through Vsense
Vload       load        0           {vdd/2}
Vsense      iout        load        0

.control
* collector-emitter voltage of every npn13G2 of the core
set collector_emitter_list = ( v(xdut.xsplitter.base1) v(isplit)-v(xdut.xsplitter.base1) v(xdut.inn)-v(iin) v(iin) v(xdut.xsplitter.collector5) )
set collector_emitter_list = ( $collector_emitter_list v(ior_p) v(xdut.xhalf_p.xright.rail)-v(xdut.xhalf_p.right) v(xdut.xhalf_p.xright.rail)-v(xdut.cap_r_p) v(xdut.xhalf_p.xright.collector4) v(xdut.cap_r_p) v(vdd)-v(xdut.xhalf_p.xright.rail) )
set collector_emitter_list = ( $collector_emitter_list v(xdut.xhalf_p.collector2x) v(ibias_p) )
set collector_emitter_list = ( $collector_emitter_list v(iol_p) v(xdut.xhalf_p.xleft.rail)-v(ibias_p) v(xdut.xhalf_p.xleft.rail)-v(xdut.cap_l_p) v(xdut.xhalf_p.xleft.collector4) v(xdut.cap_l_p) v(vdd)-v(xdut.xhalf_p.xleft.rail) )
set collector_emitter_list = ( $collector_emitter_list v(ior_n) v(xdut.xhalf_n.xright.rail)-v(xdut.xhalf_n.right) v(xdut.xhalf_n.xright.rail)-v(xdut.cap_r_n) v(xdut.xhalf_n.xright.collector4) v(xdut.cap_r_n) v(vdd)-v(xdut.xhalf_n.xright.rail) )
set collector_emitter_list = ( $collector_emitter_list v(xdut.xhalf_n.collector2x) v(ibias_n) )
set collector_emitter_list = ( $collector_emitter_list v(iol_n) v(xdut.xhalf_n.xleft.rail)-v(ibias_n) v(xdut.xhalf_n.xleft.rail)-v(xdut.cap_l_n) v(xdut.xhalf_n.xleft.collector4) v(xdut.cap_l_n) v(vdd)-v(xdut.xhalf_n.xleft.rail) )

op
let vce_max_v = 0
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end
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

print delay_200hz_us
print delay_500hz_us
print delay_4k_us
print delay_ratio_4k_200
print mag_dev_db
print lf_gain
print vce_max_v
.endc

.end
