latch_core bench of the ideal-bias all-pass core
* ----------------------------------------------------------------------------
* latch_core.sp    All-pass core start-up from zero and overload recovery
* ----------------------------------------------------------------------------

.options klu

* ideal trimmed PTAT bias
{{bias}}

* input into iin, a 1 kHz burst of three cycles from 4 ms
Binput      0           iin         i={{overload}}*sin(2*pi*1k*(time-4m))*u(time-4m)*u(7m-time)

* gain trim at the mid code
{{gtrim_sources}}

* flat trim, at the code of the parameter ftrim_code
{{ftrim_sources}}

* device under test
Xdut        iin iout isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd 0 {{gtrim_pins}} {{ftrim_pins}} allpass_core

* load held at vdd/2, output current out of iout through Vsense
Vload       load        0           {vdd/2}
Vsense      iout        load        0

.control
* capacitor nodes of both halves
set capacitor_list = ( v(xdut.cap_r_p) v(xdut.cap_l_p) v(xdut.cap_r_n) v(xdut.cap_l_n) )

* rest state
op
set rest_plot = $curplot

* supply and bias switched on at zero with every node at 0 V, the supply
* in 1 us
* Past clipping the trapezoidal steps collapse, so Gear is used. The step
* is held to 5 us and abstol to 10 fA, five decades under the branch
* currents, because with 20 us and 1 fA the burst stopped the core of 80
* left units at up to four corners (timestep too small at the loop top).
* The supply ramps in 1 us from 0 V, and the print step of 1 us also
* sets the first step: a supply step with a 5 us print step left the
* first timepoint unsolved at three corners once the flat trim was in.
option method=gear reltol=1e-4 chgtol=1e-18 abstol=1e-14
tran 1u 12m 0 5u uic
set run_plot = $curplot

* largest distance from the rest state before and after the burst
let startup_offset_mv = 0
let overload_offset_mv = 0
foreach capacitor $capacitor_list
  setplot $rest_plot
  let rest = $capacitor
  setplot $run_plot
  let node = $capacitor
  meas tran before find node at=3.9m
  meas tran after find node at=12m
  let distance = 1000*abs(before - {$rest_plot}.rest)
  if distance > startup_offset_mv
    let startup_offset_mv = distance
  end
  let distance = 1000*abs(after - {$rest_plot}.rest)
  if distance > overload_offset_mv
    let overload_offset_mv = distance
  end
end

* lowest capacitor node during the burst, which shows the clipping
let burst_lowest_v = 10
foreach capacitor $capacitor_list
  let node = $capacitor
  meas tran lowest min node from=4m to=8m
  if lowest < burst_lowest_v
    let burst_lowest_v = lowest
  end
end

* halves left latched off, a capacitor node near ground
let startup_dead_halves = 0
let overload_dead_halves = 0
foreach half p n
  meas tran right_before find v(xdut.cap_r_$half) at=3.9m
  meas tran left_before find v(xdut.cap_l_$half) at=3.9m
  meas tran right_after find v(xdut.cap_r_$half) at=12m
  meas tran left_after find v(xdut.cap_l_$half) at=12m
  let startup_dead_halves = startup_dead_halves + ((right_before lt 0.1) | (left_before lt 0.1))
  let overload_dead_halves = overload_dead_halves + ((right_after lt 0.1) | (left_after lt 0.1))
end

print startup_offset_mv
print overload_offset_mv
print startup_dead_halves
print overload_dead_halves
print burst_lowest_v
.endc

.end
