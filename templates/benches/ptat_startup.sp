ptat_startup bench of the PTAT reference and bias mirrors
* ----------------------------------------------------------------------------
* ptat_startup.sp    PTAT start-up on 10 us and 10 ms supply ramps
* ----------------------------------------------------------------------------

.param ramp=10u

* supply, ramped from 0 in the transients
Vbias       vdd_bias    0           dc {vdd} pwl(0 0 {ramp} {vdd})

* temperature as a node
Bcelsius    celsius     0           v=temper

* nominal trim code
{{trim_sources}}

* device under test
Xdut        {{dut_outputs}} vdd_bias 0 trim0 trim1 trim2 trim3 ptat_bias

* loads, replicas of the core's bias-pin inputs at its unit counts
{{loads}}

.control
set collector_emitter_list = ( v(xdut.collector)-v(xdut.emitter) v(xdut.stack) )
set output_list = ( isplit ior_p iol_p ibias_p ior_n iol_n ibias_n )
let supply = @vbias[dc]
let corner_temp = 0
let temp_start = 85
let temp_step = 1
let vce_max_v = 0
let rest = vector(7)
let ramps = vector(2)
let ramps[0] = 10e-6
let ramps[1] = 10e-3
let vdd_half = vector(2)
let settle = vector(2)
let final_error = vector(2)
let run = 0
let ramp = 0
let stop = 0
let step = 0
let late = 0
let worst = 0

* operating point the transients must reach, by continuation from 85 C or above
* The start-up latch holds no current once it has flipped, so at DC both
* of its states solve, and a fresh operating point at 27 C and below
* rested in the zero-current state of the loop in 3 to 4 of 40 mismatch
* samples at tt. In ten steps from there every run of the bias data sheet
* found the running state.
op
let corner_temp = v(celsius)

* whole-degree steps, so that the sweep ends on the corner exactly
let temp_step = -ceil((85 - corner_temp)/10 - 0.001)
if temp_step gt -1
  let temp_step = -1
end
let temp_start = corner_temp - 10*temp_step

dc temp $&temp_start $&corner_temp $&temp_step
let slot = 0
foreach output $output_list
  let current = i(vout_$output)
  let rest[slot] = current[length(current) - 1]
  let slot = slot + 1
end
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end

* two ramps, each run on until 5 ms after vdd is reached
option method=gear reltol=1e-4
while run lt 2
  let ramp = ramps[run]
  let stop = ramp + 5e-3
  let step = ramp/100
  alter @vbias[pwl] = [ 0 0 $&ramp $&supply ]
  tran $&step $&stop 0 10u

  * a transient that stopped short voids the run: the vector printed below
  * does not exist
  if time[length(time) - 1] lt 0.999*stop
    print transient_stopped_short
  end

  * npn13G2 collector-emitter voltage over the whole ramp
  foreach collector_emitter $collector_emitter_list
    let candidate = vecmax($collector_emitter)
    if candidate > vce_max_v
      let vce_max_v = candidate
    end
  end

  * supply at which the last output reaches half its rest current, 9.99 V
  * for an output that never does; each measure runs only where its
  * crossing exists, because a failed measure voids the run
  let vdd_half[run] = 0
  let late = 0
  let worst = 0
  let slot = 0
  foreach output $output_list
    let current = i(vout_$output)
    let half = 0.5*rest[slot]
    let level = 9.99
    if vecmax(current) ge half
      meas tran crossing find v(vdd_bias) when i(vout_$output)=half rise=1
      let level = crossing
    end
    if level gt vdd_half[run]
      let vdd_half[run] = level
    end

    * last time more than 1 % from the rest current, the whole record
    * where it ends outside
    let distance = abs(current/rest[slot] - 1)
    let points = length(distance)
    if distance[points - 1] gt 0.01
      let late = stop
    else
      if vecmax(distance) gt 0.01
        meas tran leaving when distance=0.01 cross=last
        if leaving gt late
          let late = leaving
        end
      end
    end
    let error = 100*(current[points - 1]/rest[slot] - 1)
    if abs(error) gt abs(worst)
      let worst = error
    end
    let slot = slot + 1
  end

  * settling counted from vdd at 90 %
  let settle[run] = 1e3*(late - 0.9*ramp)
  if settle[run] lt 0
    let settle[run] = 0
  end
  let final_error[run] = worst
  let run = run + 1
end

let vdd_half_10us_v = vdd_half[0]
let vdd_half_10ms_v = vdd_half[1]
let settle_10us_ms = settle[0]
let settle_10ms_ms = settle[1]
let final_10us_pct = final_error[0]
let final_10ms_pct = final_error[1]
let vdd_half_v = vdd_half[0]
if vdd_half[1] gt vdd_half[0]
  let vdd_half_v = vdd_half[1]
end
let settle_ms = settle[0]
if settle[1] gt settle[0]
  let settle_ms = settle[1]
end
let final_error_pct = final_error[0]
if abs(final_error[1]) gt abs(final_error[0])
  let final_error_pct = final_error[1]
end

print vdd_half_10us_v
print vdd_half_10ms_v
print vdd_half_v
print settle_10us_ms
print settle_10ms_ms
print settle_ms
print final_10us_pct
print final_10ms_pct
print final_error_pct
print vce_max_v
.endc

.end
