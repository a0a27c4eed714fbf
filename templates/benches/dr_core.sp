dr_core bench of the ideal-bias all-pass core
* ----------------------------------------------------------------------------
* dr_core.sp    All-pass core noise, THD at 7 % and dynamic range
* ----------------------------------------------------------------------------

* ideal trimmed PTAT bias
{{bias}}

* input into iin, a 1 kHz sine whose amplitude the search sets
Iinput      0           iin         dc 0 ac 1 sin(0 1n 1k)

* gain trim at the mid code
{{gtrim_sources}}

* flat trim, at the code of the parameter ftrim_code
{{ftrim_sources}}

* device under test
Xdut        iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd 0 {{gtrim_pins}} {{ftrim_pins}} allpass_core

* load held at vdd/2, output current out of iout through Vsense
Vload       load        0           {vdd/2}
Vsense      iout        load        0

* output current as a voltage for .noise, 1 V an ampere
Hcopy       copy        0           Vsense      1

* ngspice runs .noise only with its default solver, so this bench does not
* use KLU like ac_core.

.control
set specwindow = none
set wr_singlescale
set wr_vecnames

* collector-emitter voltage of every npn13G2 of the core
{{collector_emitter}}

* ----------------------------------------------------------------------------
* Rest state
* ----------------------------------------------------------------------------

op
set book = $curplot
let ftrim_applied = {{ftrim_read}}
let vce_max_v = 0
set vce_worst = "none"
foreach collector_emitter $collector_emitter_list
  let candidate = $collector_emitter
  if candidate > vce_max_v
    let vce_max_v = candidate
    set vce_worst = "$collector_emitter"
  end
end

* ----------------------------------------------------------------------------
* A-weighted input noise, 20 Hz to 20 kHz
* ----------------------------------------------------------------------------

noise v(copy) iinput dec 20 20 20k
setplot noise1
let hertz = real(frequency)
let square = hertz*hertz
let weight = 1.258925*12194^2*square*square/((square + 20.6^2)*sqrt((square + 107.7^2)*(square + 737.9^2))*(square + 12194^2))
let density = inoise_spectrum*inoise_spectrum*weight*weight
let count = length(hertz)
let power = 0
let index = 1
while index < count
  let power = power + 0.5*(density[index] + density[index-1])*(hertz[index] - hertz[index-1])
  let index = index + 1
end
let noise_rms = sqrt(power)
wrdata dr_noise.txt inoise_spectrum
setplot $book
let noise_a_pa = 1e12*noise1.noise_rms

* ----------------------------------------------------------------------------
* THD search at 1 kHz
* ----------------------------------------------------------------------------

* Each run settles for 1 ms and records one cycle in 64 points. The grid
* rises in 3 dB steps from the start level, at most 8 of them, to the first
* input whose THD reaches 7 %. Five bisections in dB then narrow that
* bracket to 0.094 dB, so the figure is the lower crossing even where THD
* dips again at larger inputs, unless the dip lies inside one 3 dB step.
*
* When the loops clip, the excess input current drives the Q2 and Q5 arrays
* of the lossy loop into deep saturation, where trapezoidal steps collapse
* (timestep too small at 83 nA peak at tt). Gear steps with tight tolerances
* carry the transient through, and the charge tolerance must sit far below
* the femtocoulombs of the loop nodes to control their step. At these
* tolerances the transient's operating point failed at ss_cold_highv with
* the flat trim at its top code (gmin and source stepping both failed),
* so every node gets 1 Tohm to ground, under 2 pA against 20 nA of I_0.
option method=gear reltol=1e-4 chgtol=1e-18 abstol=1e-15 rshunt=1e12

let start = {{thd_start}}
let grid_steps = 8
let grid_db = 3
let bisections = 5
let limit_pct = 7
let found = 0
let halved = 0
let low = 0
let high = 0
let high_thd = 0
let low_thd = 0
let iteration = 0
while iteration < grid_steps + bisections
  if found > 0.5
    if halved >= bisections
      break
    end
    let level = sqrt(low*high)
    let halved = halved + 1
  else
    if iteration >= grid_steps
      break
    end
    let level = start*10^(grid_db*iteration/20)
  end
  let peak = level*sqrt(2)
  alter @iinput[sin] = [ 0 $&peak 1k ]

  * transient and V_CE over the run
  tran 15.625u 1.984375m 1m
  set run_plot = $curplot
  let run_vce = 0
  foreach collector_emitter $collector_emitter_list
    let candidate = vecmax($collector_emitter)
    if candidate > run_vce
      let run_vce = candidate
      set run_worst = "$collector_emitter"
    end
  end

  * THD of harmonics 2 to 20 on the coherent record
  linearize vsense#branch
  set record_plot = $curplot
  fft vsense#branch
  set spectrum_plot = $curplot
  let magnitude = abs(vsense#branch)
  let harmonic = 2
  let power = 0
  while harmonic <= 20
    let power = power + magnitude[harmonic]^2
    let harmonic = harmonic + 1
  end
  let run_thd = 100*sqrt(power)/magnitude[1]

  * bracket
  setplot $book
  let candidate = {$run_plot}.run_vce
  if candidate > vce_max_v
    let vce_max_v = candidate
    set vce_worst = "$run_worst"
  end
  let thd = {$spectrum_plot}.run_thd
  let input_na = 1e9*level
  echo "dr run $&iteration: input $&input_na nA rms, THD $&thd %"
  if thd >= limit_pct
    let found = 1
    let high = level
    let high_thd = thd
    set high_record = $record_plot
    if iteration < 0.5
      print first_grid_point_already_above_7_percent
      break
    end
  else
    let low = level
    let low_thd = thd
  end
  destroy $run_plot
  destroy $spectrum_plot
  let iteration = iteration + 1
end

* A missing crossing leaves no figure, so it voids the run. A final THD more
* than 1 % from 7 % is printed and held by its own row.
if found < 0.5
  print no_grid_point_reached_7_percent
end

* record at the figure for the spec script
setplot $high_record
wrdata dr_record.txt vsense#branch
setplot $book

let iin_7pct_na = 1e9*high
let thd_pct = high_thd
let iin_below_na = 1e9*low
let thd_below_pct = low_thd
let dr_db = 20*log10(high/noise1.noise_rms)

echo "dr largest V_CE across $vce_worst"
print noise_a_pa
print iin_7pct_na
print thd_pct
print dr_db
print iin_below_na
print thd_below_pct
print vce_max_v
print ftrim_applied
.endc

.end
