ptat bench of the PTAT reference and bias mirrors
* ----------------------------------------------------------------------------
* ptat.sp    PTAT current, trim, mirror ratios, drift and V_CE
* ----------------------------------------------------------------------------

* unit capacitance of the corner over typical, and the temperature, as nodes
{{share}}
Bshare      share       0           v={share_cap}
Bcelsius    celsius     0           v=temper

* supply and trim code of the reference
* The code is a source whose bits drive the trim pins at the reference's
* own supply, so one dc sweep measures every code and the bits follow a
* supply sweep.
Vbias       vdd_bias    0           {vdd}
Vcode       code        0           {{trim_nominal}}
{{trim_bits}}

* device under test
Xdut        {{dut_outputs}} vdd_bias 0 trim0 trim1 trim2 trim3 ptat_bias

* loads, replicas of the core's bias-pin inputs at its unit counts
{{loads}}

.control
* collector-emitter voltage of every npn13G2 of the reference
set collector_emitter_list = ( v(xdut.collector)-v(xdut.emitter) v(xdut.stack) )
set output_list = ( isplit ior_p iol_p ibias_p ior_n iol_n ibias_n )

* planned output over I_0, in mirror units
let planned = vector(7)
let planned[0] = {{units_split}}/{{units_ol}}
let planned[1] = {{units_or}}/{{units_ol}}
let planned[2] = 1
let planned[3] = {{units_bias}}/{{units_ol}}
let planned[4] = {{units_or}}/{{units_ol}}
let planned[5] = 1
let planned[6] = {{units_bias}}/{{units_ol}}

* Every vector that outlives one analysis is made here, in the constants
* plot, because each analysis opens a plot of its own.

* Each sweep of the reference starts at 85 C or above and continues to its
* temperature in ten steps, for every code. The start-up latch holds no
* current once it has flipped, so at DC both of its states solve, and a
* fresh operating point at 27 C and below rested in the zero-current state
* of the loop in 3 to 4 of 40 mismatch samples at tt. From there every run
* of the bias data sheet found the running state. The ramps of
* ptat_startup show the start-up itself.
let supply = @vbias[dc]
let corner_temp = 0
let temp_start = 85
let temp_step = 1
let trim_base = {{trim_base}}
let trim_nominal = {{trim_nominal}}
let trim_top = {{trim_top}}
let vce_max_v = 0
let target = 0
let production = 0*vector(trim_top + 1)
let production_seen = 0*vector(trim_top + 1)
let production_runs = 0
let production_code = 0
let searching = 0
let analysis_points = 0
let points = 0
let last = 0
let trim_code = 0
let trim_residual_steps = 0
let i0_trim_na = 0
let i0_target_na = 0
let i0_code8_na = 0
let i0_na = 0
let ratio_error_max_pct = 0
foreach output $output_list
  let ratio_error_{$output}_pct = 0
  let pin_{$output}_v = 0
end
let iq_bias_na = 0
let iq_bias_over_i0 = 0
let ptat_exponent = 0
let supply_change_pct = 0

* corner temperature and target
op
let corner_temp = v(celsius)

* whole-degree steps, so that the sweep ends on the corner exactly
let temp_step = -ceil((85 - corner_temp)/10 - 0.001)
if temp_step gt -1
  let temp_step = -1
end
let temp_start = corner_temp - 10*temp_step
let target = {{i0}}*v(share)

* production trim at 27 C and 1.8 V: the nominal code, the code the ladder
* predicts from it, then one code at a time towards the target until the
* sign of the error turns or the range ends; the nearest measured code is
* taken. The current falls with the code, so the last two codes bracket the
* target and the nearest of them is the nearest of all codes. The ladder
* itself is measured at every code by the ptat_ladder bench.
* Every dc analysis below must open a plot of its own with all of its
* points. One that stops at a point it cannot solve leaves a shorter or an
* empty plot, and one that leaves the previous plot current would have its
* vectors read as its own; each voids the run, as the vectors printed by
* the checks do not exist.
alter vbias dc = 1.8
let production_code = trim_nominal
let searching = 1
while searching gt 0
  alter vcode dc = production_code
  let analysis_points = 0
  set plot_before = $curplot
  dc temp 87 27 -6
  strcmp plot_same $curplot $plot_before
  if $plot_same eq 0
    print analysis_did_not_run
  end
  let analysis_points = length(v(celsius))
  if analysis_points lt 11
    print analysis_stopped_short
  end
  let sweep = 0.5*(i(vout_iol_p) + i(vout_iol_n))
  let production[production_code] = sweep[length(sweep) - 1]
  let production_seen[production_code] = 1
  let production_runs = production_runs + 1
  foreach collector_emitter $collector_emitter_list
    let candidate = vecmax($collector_emitter)
    if candidate > vce_max_v
      let vce_max_v = candidate
    end
  end
  * next code: the ladder's estimate after the nominal code, else the
  * neighbour towards the target while it is in range and not measured
  let searching = 0
  let step = 1
  if production[production_code] lt target
    let step = -1
  end
  let next = production_code + step
  if production_runs eq 1
    let estimate = floor((trim_base + production_code)*production[production_code]/target - trim_base + 0.5)
    if estimate lt 0
      let estimate = 0
    end
    if estimate gt trim_top
      let estimate = trim_top
    end
    if estimate ne production_code
      let next = estimate
    end
  end
  if next ge 0
    if next le trim_top
      if production_seen[next] eq 0
        let production_code = next
        let searching = 1
      end
    end
  end
end
let best = 1e30
let code = 0
while code le trim_top
  if production_seen[code] gt 0
    let distance = abs(production[code]/target - 1)*(trim_base + code)
    if distance lt best
      let best = distance
      let trim_code = code
    end
  end
  let code = code + 1
end
let trim_residual_steps = (production[trim_code]/target - 1)*(trim_base + trim_code)
let i0_trim_na = 1e9*production[trim_code]
let i0_target_na = 1e9*target

* corner's own supply and temperature, at code 8 and then at the trimmed
* code; the other codes are measured at 27 C and 1.8 V only
alter vbias dc = supply
alter vcode dc = trim_nominal
let analysis_points = 0
set plot_before = $curplot
dc temp $&temp_start $&corner_temp $&temp_step
strcmp plot_same $curplot $plot_before
if $plot_same eq 0
  print analysis_did_not_run
end
let analysis_points = length(v(celsius))
if analysis_points lt 11
  print analysis_stopped_short
end
let i0_corner = 0.5e9*(i(vout_iol_p) + i(vout_iol_n))
let i0_code8_na = i0_corner[length(i0_corner) - 1]
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end
alter vcode dc = trim_code
let analysis_points = 0
set plot_before = $curplot
dc temp $&temp_start $&corner_temp $&temp_step
strcmp plot_same $curplot $plot_before
if $plot_same eq 0
  print analysis_did_not_run
end
let analysis_points = length(v(celsius))
if analysis_points lt 11
  print analysis_stopped_short
end
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end
let i0_corner = 0.5e9*(i(vout_iol_p) + i(vout_iol_n))
let last = length(i0_corner) - 1
let i0_na = i0_corner[last]

* a reference that does not run voids the run: the vector printed below
* does not exist
if i0_na lt 0.01e9*target
  print reference_not_running
end

* each output over I_0 at the trimmed code against its planned ratio, and
* the worst
let output_total = 0
let slot = 0
foreach output $output_list
  let sweep = 1e9*i(vout_$output)
  let measured = sweep[last]
  let output_total = output_total + measured
  let error = 100*(measured/i0_na/planned[slot] - 1)
  let ratio_error_{$output}_pct = error
  let pins = v(out_$output)
  let pin_{$output}_v = pins[last]
  if abs(error) gt abs(ratio_error_max_pct)
    let ratio_error_max_pct = error
  end
  let slot = slot + 1
end
let sweep = -1e9*i(vbias)
let iq_bias_na = sweep[last] - output_total
let iq_bias_over_i0 = iq_bias_na/i0_na

* I_0 from -20 to 85 C against absolute temperature, code held
let analysis_points = 0
set plot_before = $curplot
dc temp 85 -20 -10.5
strcmp plot_same $curplot $plot_before
if $plot_same eq 0
  print analysis_did_not_run
end
let analysis_points = length(v(celsius))
if analysis_points lt 11
  print analysis_stopped_short
end
let i0_sweep = 0.5*(i(vout_iol_p) + i(vout_iol_n))
let ptat_exponent = ln(i0_sweep[0]/i0_sweep[length(i0_sweep) - 1])/ln((85 + 273.15)/(-20 + 273.15))
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end

* I_0 from 1.5 to 2.0 V, code held
let analysis_points = 0
set plot_before = $curplot
dc temp $&temp_start $&corner_temp $&temp_step vbias 1.5 2.0 0.5
strcmp plot_same $curplot $plot_before
if $plot_same eq 0
  print analysis_did_not_run
end
let analysis_points = length(v(celsius))
if analysis_points lt 22
  print analysis_stopped_short
end
let i0_sweep = 0.5e9*(i(vout_iol_p) + i(vout_iol_n))
let points = length(i0_sweep)/2
let supply_change_pct = 100*(i0_sweep[2*points - 1] - i0_sweep[points - 1])/i0_na
foreach collector_emitter $collector_emitter_list
  let candidate = vecmax($collector_emitter)
  if candidate > vce_max_v
    let vce_max_v = candidate
  end
end

print i0_code8_na
print i0_na
print i0_trim_na
print i0_target_na
print trim_code
print trim_residual_steps
print ratio_error_isplit_pct
print ratio_error_ior_p_pct
print ratio_error_iol_p_pct
print ratio_error_ibias_p_pct
print ratio_error_ior_n_pct
print ratio_error_iol_n_pct
print ratio_error_ibias_n_pct
print ratio_error_max_pct
print iq_bias_na
print iq_bias_over_i0
print ptat_exponent
print supply_change_pct
print production_runs
foreach output $output_list
  print pin_{$output}_v
end
print vce_max_v
.endc

.end
