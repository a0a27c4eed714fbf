ptat_ladder bench of the PTAT reference trim
* ----------------------------------------------------------------------------
* ptat_ladder.sp    I_0 at every trim code, ladder error
* ----------------------------------------------------------------------------

* supply and trim code of the reference
* The code is a source whose bits drive the trim pins at the reference's
* own supply, so one dc sweep measures every code.
Vbias       vdd_bias    0           1.8
Vcode       code        0           {{trim_nominal}}
{{trim_bits}}

* device under test
Xdut        {{dut_outputs}} vdd_bias 0 trim0 trim1 trim2 trim3 ptat_bias

* loads, replicas of the core's bias-pin inputs at its unit counts
{{loads}}

.control
* Every vector that outlives one analysis is made here, in the constants
* plot, because each analysis opens a plot of its own.
let trim_base = {{trim_base}}
let trim_nominal = {{trim_nominal}}
let trim_top = {{trim_top}}
let production = vector(trim_top + 1)
let production_all = vector(2*(trim_top + 1))
let points = 0
let ladder_error_0_pct = 0
let ladder_error_7_pct = 0
let ladder_error_9_pct = 0
let ladder_error_15_pct = 0
let ladder_error_max_pct = 0
let ladder_monotonic = 0
let analysis_points = 0

* every code at 27 C and 1.8 V
* Each code starts at 87 C and continues to 27 C in ten steps, as in the
* ptat bench, because a fresh operating point at 27 C can rest in the
* zero-current state of the loop. The sweep of the code is the outer one.
* The sweep must open a plot of its own with all of its points; a shorter
* or an empty plot, or the previous plot left current, voids the run, as
* the vectors printed by the checks do not exist.
set plot_before = $curplot
dc temp 87 27 -6 vcode 0 $&trim_top 1
strcmp plot_same $curplot $plot_before
if $plot_same eq 0
  print analysis_did_not_run
end
let analysis_points = length(i(vout_iol_p))
if analysis_points lt 11*(trim_top + 1)
  print analysis_stopped_short
end
let production_all = 0.5*(i(vout_iol_p) + i(vout_iol_n))
let points = length(production_all)/(trim_top + 1)
let code = 0
while code le trim_top
  let production[code] = production_all[points*code + points - 1]
  let code = code + 1
end

* a reference that does not run at any code voids the run: the vector
* printed below does not exist; one dead code reads as a ladder error
if vecmax(production) lt 1e-9
  print reference_not_running
end

* ladder against the tool's: current at code 8 over current at each code
* against the resistor over its nominal, (trim_base + code)/(trim_base + 8)
let ladder_monotonic = 1
let code = 0
while code le trim_top
  let error = 100*(production[trim_nominal]/production[code]*(trim_base + trim_nominal)/(trim_base + code) - 1)
  if abs(error) gt abs(ladder_error_max_pct)
    let ladder_error_max_pct = error
  end
  if code gt 0
    if production[code] ge production[code - 1]
      let ladder_monotonic = 0
    end
  end
  let code = code + 1
end
let ladder_error_0_pct = 100*(production[trim_nominal]/production[0]*(trim_base + trim_nominal)/trim_base - 1)
let ladder_error_7_pct = 100*(production[trim_nominal]/production[7]*(trim_base + trim_nominal)/(trim_base + 7) - 1)
let ladder_error_9_pct = 100*(production[trim_nominal]/production[9]*(trim_base + trim_nominal)/(trim_base + 9) - 1)
let ladder_error_15_pct = 100*(production[trim_nominal]/production[trim_top]*(trim_base + trim_nominal)/(trim_base + trim_top) - 1)

print ladder_error_0_pct
print ladder_error_7_pct
print ladder_error_9_pct
print ladder_error_15_pct
print ladder_error_max_pct
print ladder_monotonic
.endc

.end
