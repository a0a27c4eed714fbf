# ----------------------------------------------------------------------------
# benches.test    Cell testbench figures against behavioural stand-ins
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# tl_lossy testbench
# ----------------------------------------------------------------------------

# Hand value at tt and 27 C: C = 1.5 fF/um2 x 12544 um2 + 40 aF/um x 448 um
# = 18.834 pF, V_T = 25.865 mV, tau = C x 1.018 x V_T / 27 nA = 18.367 us.

test lossy-ideal "an exact lowpass gives the hand time constant" -body {
    set cell [stand_in lossy_ideal.spice lossy_ideal {}]
    set figures [run_bench tl_lossy.sp lossy_ideal --include $cell]
    list [near [dict get $figures tau_ideal_us] 18.367 0.01] \
         [near [dict get $figures tau_error_pct] 0 0.1] \
         [near [dict get $figures dc_gain] 1 0.001]
} -result {1 1 1}

test lossy-double "twice the time constant reads +100 %" -body {
    set cell [stand_in lossy_ideal.spice lossy_double {stretch 2}]
    set figures [run_bench tl_lossy.sp lossy_double --include $cell]
    near [dict get $figures tau_error_pct] 100 1
} -result 1

test lossy-past-high "a time constant 6 % long reads past +5 %" -body {
    set cell [stand_in lossy_ideal.spice lossy_long {stretch 1.06}]
    set figures [run_bench tl_lossy.sp lossy_long --include $cell]
    near [dict get $figures tau_error_pct] 6 0.2
} -result 1

test lossy-past-low "a time constant 6 % short reads past -5 %" -body {
    set cell [stand_in lossy_ideal.spice lossy_short {stretch 0.94}]
    set figures [run_bench tl_lossy.sp lossy_short --include $cell]
    near [dict get $figures tau_error_pct] -6 0.2
} -result 1

test lossy-gain-low "a DC gain of 0.96 reads below 0.97" -body {
    set cell [stand_in lossy_ideal.spice lossy_gain_low {gain 0.96}]
    near [dict get [run_bench tl_lossy.sp lossy_gain_low --include $cell] dc_gain] 0.96 0.0005
} -result 1

test lossy-gain-high "a DC gain of 1.04 reads above 1.03" -body {
    set cell [stand_in lossy_ideal.spice lossy_gain_high {gain 1.04}]
    near [dict get [run_bench tl_lossy.sp lossy_gain_high --include $cell] dc_gain] 1.04 0.0005
} -result 1

test lossy-vce-collector "vce_max_v takes the output collector when it is highest" -body {
    set cell [stand_in lossy_ideal.spice lossy_collector {rail_level 1.0 collector_level 1.51}]
    dict get [run_bench tl_lossy.sp lossy_collector --include $cell] vce_max_v
} -result 1.510000e+00

test lossy-vce-rail "vce_max_v takes the follower when it is highest" -body {
    set cell [stand_in lossy_ideal.spice lossy_rail {rail_level 1.45 collector_level 0.3}]
    set figures [run_bench tl_lossy.sp lossy_rail --include $cell]
    near [dict get $figures vce_max_v] 1.45 0.03
} -result 1

test lossy-unbiased-orders "vce_unbiased_v takes the highest device in either order" -body {
    set first [stand_in lossy_ideal.spice lossy_unbiased_a {rail_level 1.0 collector_level 1.6}]
    set second [stand_in lossy_ideal.spice lossy_unbiased_b {rail_level 1.62 collector_level 0.3}]
    list [dict get [run_bench tl_lossy.sp lossy_unbiased_a --include $first] vce_unbiased_v] \
         [near [dict get [run_bench tl_lossy.sp lossy_unbiased_b --include $second] vce_unbiased_v] 1.62 0.03]
} -result {1.600000e+00 1}

test lossy-missing-cell "a missing cell voids the run" -body {
    run_bench tl_lossy.sp lossy_missing
} -returnCodes error -match glob -result *

test lossy-garbled-cell "a garbled cell voids the run" -body {
    set path [file join $scratch lossy_garbled.spice]
    set handle [open $path w]
    puts $handle ".subckt tl_lossy in out i0 cap vdd vss\nBbroken cap vss i=((\n.ends"
    close $handle
    run_bench tl_lossy.sp lossy_garbled --include $path
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# tl_lossless testbench
# ----------------------------------------------------------------------------

# Hand value at tt and 27 C: C = 1.5 fF/um2 x 37636 um2 + 40 aF/um x 776 um
# = 56.485 pF, V_T = 25.865 mV, tau = C x 1.018 x V_T / 27 nA = 55.084 us.

test lossless-ideal "an exact integrator gives the hand time constant and no leak" -body {
    set cell [stand_in lossless_ideal.spice lossless_ideal {}]
    set figures [run_bench tl_lossless.sp lossless_ideal --include $cell]
    list [near [dict get $figures tau_ideal_us] 55.084 0.02] \
         [near [dict get $figures tau_error_pct] 0 0.01] \
         [near [dict get $figures leak_pct] 0 0.01]
} -result {1 1 1}

test lossless-past-high "a time constant 6 % long reads past +5 %" -body {
    set cell [stand_in lossless_ideal.spice lossless_long {stretch 1.06}]
    near [dict get [run_bench tl_lossless.sp lossless_long --include $cell] tau_error_pct] 6 0.05
} -result 1

test lossless-past-low "a time constant 6 % short reads past -5 %" -body {
    set cell [stand_in lossless_ideal.spice lossless_short {stretch 0.94}]
    near [dict get [run_bench tl_lossless.sp lossless_short --include $cell] tau_error_pct] -6 0.05
} -result 1

test lossless-leak-high "a loss of 2.1 % of the output reads past +2 %" -body {
    set cell [stand_in lossless_ideal.spice lossless_leak_high {leak 0.021}]
    near [dict get [run_bench tl_lossless.sp lossless_leak_high --include $cell] leak_pct] 2.1 0.01
} -result 1

test lossless-leak-low "a gain of 2.1 % of the output reads past -2 %" -body {
    set cell [stand_in lossless_ideal.spice lossless_leak_low {leak -0.021}]
    near [dict get [run_bench tl_lossless.sp lossless_leak_low --include $cell] leak_pct] -2.1 0.01
} -result 1

test lossless-vce-input "vce_max_v takes the feedback copy Q7 when it is highest" -body {
    set cell [stand_in lossless_ideal.spice lossless_input {input_level 1.55 rail_level 1.0 collector_level 0.3}]
    near [dict get [run_bench tl_lossless.sp lossless_input --include $cell] vce_max_v] 1.55 0.001
} -result 1

test lossless-vce-collector "vce_max_v takes the output collector when it is highest" -body {
    set cell [stand_in lossless_ideal.spice lossless_collector {input_level 0.5 rail_level 1.0 collector_level 1.51}]
    near [dict get [run_bench tl_lossless.sp lossless_collector --include $cell] vce_max_v] 1.51 0.001
} -result 1

test lossless-unbiased-orders "vce_unbiased_v takes the highest device in either order" -body {
    set first [stand_in lossless_ideal.spice lossless_unbiased_a {input_level 0.5 collector_level 1.6}]
    set second [stand_in lossless_ideal.spice lossless_unbiased_b {input_level 1.7 collector_level 0.3}]
    list [near [dict get [run_bench tl_lossless.sp lossless_unbiased_a --include $first] vce_unbiased_v] 1.6 0.001] \
         [near [dict get [run_bench tl_lossless.sp lossless_unbiased_b --include $second] vce_unbiased_v] 1.7 0.001]
} -result {1 1}

test lossless-missing-cell "a missing cell voids the run" -body {
    run_bench tl_lossless.sp lossless_missing
} -returnCodes error -match glob -result *

test lossless-garbled-cell "a garbled cell voids the run" -body {
    set path [file join $scratch lossless_garbled.spice]
    set handle [open $path w]
    puts $handle ".subckt tl_lossless in out i0 cap vdd vss\nBbroken cap vss i=((\n.ends"
    close $handle
    run_bench tl_lossless.sp lossless_garbled --include $path
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# tl_splitter testbench
# ----------------------------------------------------------------------------

test splitter-ideal "an exact split reads no product or gain error" -body {
    set cell [stand_in splitter_ideal.spice splitter_ideal {}]
    set figures [run_bench tl_splitter.sp splitter_ideal --include $cell]
    list [near [dict get $figures product_error_pct] 0 0.5] \
         [near [dict get $figures gain_error_pct] 0 0.01]
} -result {1 1}

test splitter-product-high "a product 11 % high reads past +10 %" -body {
    set cell [stand_in splitter_ideal.spice splitter_high {product 1.11}]
    near [dict get [run_bench tl_splitter.sp splitter_high --include $cell] product_error_pct] 11 0.5
} -result 1

test splitter-product-low "a product 11 % low reads past -10 %" -body {
    set cell [stand_in splitter_ideal.spice splitter_low {product 0.89}]
    near [dict get [run_bench tl_splitter.sp splitter_low --include $cell] product_error_pct] -11 0.5
} -result 1

test splitter-gain-low "a difference gain 3 % low reads past -2 %" -body {
    set cell [stand_in splitter_ideal.spice splitter_gain_low {gain 0.97}]
    near [dict get [run_bench tl_splitter.sp splitter_gain_low --include $cell] gain_error_pct] -3 0.05
} -result 1

test splitter-gain-high "a difference gain 3 % high reads past +2 %" -body {
    set cell [stand_in splitter_ideal.spice splitter_gain_high {gain 1.03}]
    near [dict get [run_bench tl_splitter.sp splitter_gain_high --include $cell] gain_error_pct] 3 0.05
} -result 1

test splitter-vce-base "vce_max_v takes the reference stack when it is highest" -body {
    set cell [stand_in splitter_ideal.spice splitter_base {base_level 1.51 collector_level 0.2}]
    dict get [run_bench tl_splitter.sp splitter_base --include $cell] vce_max_v
} -result 1.510000e+00

test splitter-vce-collector "vce_max_v takes the output collector when it is highest" -body {
    set cell [stand_in splitter_ideal.spice splitter_collector {base_level 0.2 collector_level 1.52}]
    dict get [run_bench tl_splitter.sp splitter_collector --include $cell] vce_max_v
} -result 1.520000e+00

test splitter-unbiased-orders "vce_unbiased_v takes the highest device in either order" -body {
    set first [stand_in splitter_ideal.spice splitter_unbiased_a {base_level 1.6 collector_level 0.2}]
    set second [stand_in splitter_ideal.spice splitter_unbiased_b {base_level 0.2 collector_level 1.7}]
    list [dict get [run_bench tl_splitter.sp splitter_unbiased_a --include $first] vce_unbiased_v] \
         [dict get [run_bench tl_splitter.sp splitter_unbiased_b --include $second] vce_unbiased_v]
} -result {1.600000e+00 1.700000e+00}

test splitter-missing-cell "a missing cell voids the run" -body {
    run_bench tl_splitter.sp splitter_missing
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# ac_core testbench
# ----------------------------------------------------------------------------

# Hand values from equation (2) of the reference,
#   tau_gd = 2 Q w0 (w^2 + w0^2) / (Q^2 (w^2 - w0^2)^2 + w^2 w0^2),
#   w0 = 1/sqrt(tau_l tau_r), Q = w0 tau_r.
#
#   tau_l    tau_r       200 Hz     500 Hz     4 kHz      4 kHz / 200 Hz
#   55 us    tau_l/3     110.00 us  109.99 us  88.15 us   0.8014
#   55 us    tau_l/3.9                                    0.6871
#   55 us    tau_l/9                                      0.4805
#   71 us    tau_l/3                141.96 us
#   42 us    tau_l/3                 84.00 us
#
# Central differences on the 40 a decade grid read 4 kHz about 0.14 % short,
# so delays are held to 0.3 % and the ratio to 0.003. At 20 Hz the all-pass
# has turned 14 mrad, so lf_gain reads 0.9999 x gain. Flatness is 20 log10
# gain, and the shelf values are listed in the stand-in.
#
# The stand-in's flat trim works at the plan's step by default and would
# bring a gain set by hand back towards 0 dB, so the cases that read such a
# gain hold it still with flat_step 0.

set core_plan [file join $scratch ac_core_plan]
file delete -force $core_plan
run_program tclsh [file join $root tool picotau.tcl] emit --delay 110u --budget 1.5u --out $core_plan
set core_deck [file join $core_plan benches ac_core.sp]

proc core_figures {folder changes} {
    set cell [stand_in allpass_core_ideal.spice $folder $changes]
    run_bench $::core_deck $folder --include $cell
}

test core-ideal "an exact all-pass gives the hand delays, flat and non-inverting" -body {
    set figures [core_figures core_ideal {}]
    list [near [dict get $figures delay_200hz_us] 110.00 0.33] \
         [near [dict get $figures delay_500hz_us] 109.99 0.33] \
         [near [dict get $figures delay_4k_us] 88.15 0.26] \
         [near [dict get $figures delay_ratio_4k_200] 0.8014 0.003] \
         [expr {[dict get $figures mag_dev_db] < 0.01}] \
         [near [dict get $figures lf_gain] 1 0.001]
} -result {1 1 1 1 1 1}

test core-ratio-past "tau_r at tau_l/3.9 reads a ratio past 0.70" -body {
    near [dict get [core_figures core_ratio_past {tau_r {{tau_l/3.9}}}] delay_ratio_4k_200] 0.6871 0.003
} -result 1

test core-capacitor-fault "tau_r at tau_l/9 (Q = 1/3) reads a ratio near 0.48" -body {
    near [dict get [core_figures core_capacitor_fault {tau_r {{tau_l/9}}}] delay_ratio_4k_200] 0.4805 0.003
} -result 1

test core-delay-long "tau_l of 71 us reads past 140 us at 500 Hz" -body {
    near [dict get [core_figures core_delay_long {tau_l 71u}] delay_500hz_us] 141.96 0.3
} -result 1

test core-delay-short "tau_l of 42 us reads past 85 us at 500 Hz" -body {
    near [dict get [core_figures core_delay_short {tau_l 42u}] delay_500hz_us] 84.00 0.3
} -result 1

test core-flatness-low "a gain of 0.89 reads 1.012 dB, past 1 dB" -body {
    set figures [core_figures core_flatness_low {gain 0.89 flat_step 0}]
    list [near [dict get $figures mag_dev_db] 1.0122 0.001] \
         [near [dict get $figures lf_gain] 0.8899 0.001]
} -result {1 1}

test core-gain-low "a gain of 0.88 reads past 0.89" -body {
    near [dict get [core_figures core_gain_low {gain 0.88 flat_step 0}] lf_gain] 0.8799 0.001
} -result 1

test core-gain-high "a gain of 1.13 reads past 1.12 and 1.062 dB" -body {
    set figures [core_figures core_gain_high {gain 1.13 flat_step 0}]
    list [near [dict get $figures lf_gain] 1.1299 0.001] \
         [near [dict get $figures mag_dev_db] 1.0616 0.001]
} -result {1 1}

test core-inverted "an inverted all-pass reads a negative lf_gain" -body {
    near [dict get [core_figures core_inverted {sign -1}] lf_gain] -0.9999 0.001
} -result 1

test core-flatness-orders "mag_dev_db takes the larger band edge in either order" -body {
    set low [core_figures core_flatness_200 {gain 1.2 tilt -0.25 flat_step 0}]
    set high [core_figures core_flatness_4k {tilt 0.25 flat_step 0}]
    list [near [dict get $low mag_dev_db] 1.5099 0.001] \
         [near [dict get $high mag_dev_db] 1.8448 0.001]
} -result {1 1}

test core-vce-rail "vce_max_v takes the n half's lossless rail when it is highest" -body {
    near [dict get [core_figures core_vce_rail {rail_n_level 1.81}] vce_max_v] 1.51 0.005
} -result 1

test core-vce-collector "vce_max_v takes the splitter's collector5 when it is highest" -body {
    near [dict get [core_figures core_vce_collector {collector_level 1.49}] vce_max_v] 1.49 0.005
} -result 1

# A half is read as latched off when a capacitor node is under 0.1 V at the
# operating point.
test core-dead-just-past "a capacitor node at 0.09 V reads one dead half and 0.11 V none" -body {
    lmap {name changes} {core_dead_right {cap_r_p_level 0.09} core_alive_right {cap_r_p_level 0.11}
                          core_dead_both {cap_r_p_level 0.09 cap_l_n_level 0.05}} {
        expr {double([dict get [core_figures $name $changes] dead_halves])}
    }
} -result {1.0 0.0 2.0}

# The magnitude at the centre frequency and at 4 kHz is 20 log10 gain,
# 1.5836 dB at 1.2 and -1.0122 dB at 0.89, with the sign kept.
test core-centre-gain "gain_f0_db and gain_4k_db read the signed gain by hand" -body {
    set high [core_figures core_centre_high {gain 1.2 flat_step 0}]
    set low [core_figures core_centre_low {gain 0.89 flat_step 0}]
    list [near [dict get $high gain_f0_db] 1.5836 0.001] [near [dict get $high gain_4k_db] 1.5836 0.001] \
         [near [dict get $low gain_f0_db] -1.0122 0.001] [near [dict get $low gain_4k_db] -1.0122 0.001]
} -result {1 1 1 1}

test core-missing-node "a stand-in without cap_l_n voids the run" -body {
    set cell [stand_in allpass_core_ideal.spice core_missing_node {}]
    set handle [open $cell]
    set text [read $handle]
    close $handle
    if {![regsub -line {^Vcap_l_n .*$} $text {} text]} {
        error "no Vcap_l_n in the stand-in"
    }
    set handle [open $cell w]
    puts -nonewline $handle $text
    close $handle
    run_bench $core_deck core_missing_node --include $cell
} -returnCodes error -match glob -result {*xdut.cap_l_n*}

# A steep rising shelf gives a negative group delay near its corner, which
# must be printed as such and not as a grid problem.
test core-negative-delay "a negative delay is printed, not refused as off the grid" -body {
    set figures [core_figures core_negative {tilt 5}]
    list [expr {[dict get $figures delay_200hz_us] < 0}] [expr {[dict get $figures delay_ratio_4k_200] < 0}]
} -result {1 1}

test core-zero-response "a response of zero voids the run" -body {
    core_figures core_zero {gain 0}
} -returnCodes error -match glob -result *

test core-nan-cell "a stand-in with a NaN voids the run" -body {
    core_figures core_nan {tilt {{sqrt(-1)}}}
} -returnCodes error -match glob -result *

test core-missing-cell "a missing cell voids the run" -body {
    run_bench $core_deck core_missing
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Gain-trim search of ac_core
# ----------------------------------------------------------------------------

# The stand-in's band-pass gain is g = 1 + gain_error + step (code - 16),
# with the step of the emitted plan, so the best code is 16 - gain_error /
# step by hand and the planned slope a code is exact at g = 1. Where the
# slope of the ideal section falls off towards the low end, the computed
# code lands one short and the neighbour is measured too.

proc plan_value {name} {
    lassign [run_program tclsh [file join $::root tool picotau.tcl] size --delay 110u --budget 1.5u] status output
    if {$status || ![regexp -line "^$name +=\\s+(\\S+)\$" $output -> value]} {
        error "the plan has no $name"
    }
    return $value
}
set trim_step [plan_value gtrim_step]
set trim_mid  [plan_value gtrim_mid]
set trim_top  [plan_value gtrim_top]

proc trim_figures {folder error {changes {}}} {
    core_figures $folder [concat [list trim_step $::trim_step gain_error $error] $changes]
}

test gtrim-middle "no gain error keeps the mid code in one response" -body {
    set figures [trim_figures gtrim_middle 0]
    list [expr {int([dict get $figures gtrim_code])}] [expr {int([dict get $figures gtrim_runs])}] \
         [expr {abs([dict get $figures gtrim_residual_steps]) < 0.01}]
} -result [list $trim_mid 1 1]

test gtrim-low-end "a gain error of the whole lower range takes code 0" -body {
    set figures [trim_figures gtrim_low [expr {$trim_mid * $trim_step}]]
    list [expr {int([dict get $figures gtrim_code])}] [expr {abs([dict get $figures gtrim_residual_steps]) < 0.5}] \
         [expr {[dict get $figures mag_dev_db] < 0.01}]
} -result {0 1 1}

test gtrim-high-end "a gain error of the whole upper range takes the top code" -body {
    set figures [trim_figures gtrim_high [expr {-($trim_top - $trim_mid) * $trim_step}]]
    list [expr {int([dict get $figures gtrim_code])}] [expr {abs([dict get $figures gtrim_residual_steps]) < 0.5}]
} -result [list $trim_top 1]

# At g = 1 + 7 steps the mid code reads 20 log10 |1 - 2 g H_BP| at 3990.5 Hz,
# the last grid point under 4 kHz, about 7 planned steps over 0 dB.
set trim_step_db [plan_value gtrim_step_db]
test gtrim-untrimmed "the mid code's flatness is printed as untrimmed, the chosen code's as trimmed" -body {
    set figures [trim_figures gtrim_untrimmed [expr {7 * $trim_step}]]
    set untrimmed [dict get $figures mag_dev_untrimmed_db]
    list [expr {int([dict get $figures gtrim_code])}] \
         [expr {$untrimmed > 6 * $trim_step_db && $untrimmed < 8 * $trim_step_db}] \
         [expr {[dict get $figures mag_dev_db] < $trim_step_db}]
} -result [list [expr {$trim_mid - 7}] 1 1]

test gtrim-past-high "two steps past the upper range stay at the top code, two steps out" -body {
    set figures [trim_figures gtrim_past_high [expr {-($trim_top - $trim_mid + 2) * $trim_step}]]
    list [expr {int([dict get $figures gtrim_code])}] [expr {[dict get $figures gtrim_residual_steps] < -1}] \
         [expr {int([dict get $figures gtrim_runs])}]
} -result [list $trim_top 1 2]

test gtrim-past-low "two steps past the lower range stay at code 0, two steps out" -body {
    set figures [trim_figures gtrim_past_low [expr {($trim_mid + 2) * $trim_step}]]
    list [expr {int([dict get $figures gtrim_code])}] [expr {[dict get $figures gtrim_residual_steps] > 1}]
} -result {0 1}

# A step at half the planned one puts the computed code 6 codes short of
# the best, 12 codes over the mid code, so the binary search takes over.
test gtrim-binary "a step half the planned one falls back to the binary search" -body {
    set figures [core_figures gtrim_binary [list trim_step [expr {$trim_step / 2}] gain_error [expr {-6 * $trim_step}]]]
    list [expr {int([dict get $figures gtrim_code])}] [expr {[dict get $figures gtrim_runs] > 2}] \
         [expr {abs([dict get $figures gtrim_residual_steps]) < 0.5}]
} -result [list [expr {$trim_mid + 12}] 1 1]

test gtrim-broken "a response that breaks during the search voids the run" -body {
    trim_figures gtrim_broken [expr {-3 * $trim_step}] {trim_output 0}
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Flat-trim search of ac_core
# ----------------------------------------------------------------------------

# The stand-in's flat scale is k = (1 + flat_error)(1 + step (code - 16)).
# flat_figures sets 1 + flat_error = 1/(1 + step x offset), so that code
# 16 + offset brings 200 Hz to exactly 0 dB, and at code 16 + n the
# residual is 20 log10((1 + n step)/(1 + offset step)) over the step in dB,
# with the plan's step of 0.757413 %:
#
#   offset   code   residual
#   -5.3     11     +0.313 steps
#   +4.3     20     -0.292 steps
#   -18       0     +2.304 steps
#   +17      31     -1.791 steps
#
# The last two lie past the 1 step of row core_ftrim_residual.
#
# At offset +7 the mid codes read 200 Hz at -20 log10(1 + 7 step) =
# -0.4487 dB and lf_gain at 0.9999/(1 + 7 step) = 0.9496.

set flat_step    [plan_value ftrim_step]
set flat_mid     [plan_value ftrim_mid]
set flat_top     [plan_value ftrim_top]

proc flat_figures {folder offset {changes {}}} {
    set error [expr {1.0 / (1 + $::flat_step * $offset) - 1}]
    core_figures $folder [concat [list trim_step $::trim_step flat_step $::flat_step flat_error $error] $changes]
}

proc flat_codes {figures} {
    list [expr {int([dict get $figures ftrim_code])}] [expr {int([dict get $figures ftrim_runs])}]
}

test ftrim-middle "no flat error keeps the mid code without a response of its own" -body {
    set figures [flat_figures ftrim_middle 0]
    list {*}[flat_codes $figures] [expr {abs([dict get $figures ftrim_residual_steps]) < 0.01}] \
         [expr {int([dict get $figures gtrim_code])}]
} -result [list $flat_mid 0 1 $trim_mid]

test ftrim-low-end "a flat error of the whole lower range takes code 0" -body {
    set figures [flat_figures ftrim_low [expr {-$flat_mid}]]
    list {*}[flat_codes $figures] [expr {abs([dict get $figures ftrim_residual_steps]) < 0.5}]
} -result {0 1 1}

test ftrim-high-end "a flat error of the whole upper range takes the top code" -body {
    set figures [flat_figures ftrim_high [expr {$flat_top - $flat_mid}]]
    list {*}[flat_codes $figures] [expr {abs([dict get $figures ftrim_residual_steps]) < 0.5}]
} -result [list $flat_top 1 1]

test ftrim-past-low "two steps past the lower range stay at code 0, past one step" -body {
    set figures [flat_figures ftrim_past_low [expr {-$flat_mid - 2}]]
    list {*}[flat_codes $figures] [near [dict get $figures ftrim_residual_steps] 2.304 0.01]
} -result {0 1 1}

test ftrim-past-high "two steps past the upper range stay at the top code, past one step" -body {
    set figures [flat_figures ftrim_past_high [expr {$flat_top - $flat_mid + 2}]]
    list {*}[flat_codes $figures] [near [dict get $figures ftrim_residual_steps] -1.791 0.01]
} -result [list $flat_top 1 1]

test ftrim-signs "residuals of either sign read their hand values" -body {
    set high [flat_figures ftrim_sign_high -5.3]
    set low [flat_figures ftrim_sign_low 4.3]
    list {*}[flat_codes $high] [near [dict get $high ftrim_residual_steps] 0.313 0.005] \
         {*}[flat_codes $low] [near [dict get $low ftrim_residual_steps] -0.292 0.005]
} -result [list [expr {$flat_mid - 5}] 1 1 [expr {$flat_mid + 4}] 1 1]

test ftrim-untrimmed "the mid codes' level is printed as untrimmed, the chosen code's as trimmed" -body {
    set figures [flat_figures ftrim_untrimmed 7]
    list [expr {int([dict get $figures ftrim_code])}] \
         [near [dict get $figures gain_200hz_untrimmed_db] -0.4487 0.001] \
         [near [dict get $figures lf_gain_untrimmed] 0.9496 0.001] \
         [expr {abs([dict get $figures gain_200hz_db]) < 0.001}] \
         [near [dict get $figures ftrim_gain_pct] [expr {700 * $flat_step}] 0.001]
} -result [list [expr {$flat_mid + 7}] 1 1 1 1]

# At half the planned step the computed code 15 reads +0.505 steps, so the
# neighbour 14, which trims exactly, is measured and kept.
test ftrim-half-step "a step half the planned one measures the neighbour and keeps it" -body {
    set figures [flat_figures ftrim_half -1 [list flat_step [expr {$flat_step / 2}]]]
    list {*}[flat_codes $figures] [expr {abs([dict get $figures ftrim_residual_steps]) < 0.01}]
} -result [list [expr {$flat_mid - 2}] 2 1]

# At 1.5 times the planned step and offset 2.4 the computed code 18 reads
# +0.591 steps and the neighbour 17 -0.891 steps, so 18 is measured again.
test ftrim-worse-neighbour "a worse neighbour is dropped and the code measured again" -body {
    set figures [flat_figures ftrim_worse 2.4 [list flat_step [expr {$flat_step * 1.5}]]]
    list {*}[flat_codes $figures] [near [dict get $figures ftrim_residual_steps] 0.591 0.01]
} -result [list [expr {$flat_mid + 2}] 3 1]

# With bits 0 to 3 at 0.9 of their weight the carry from 16 to 15 is 2.5
# planned steps. Offset -0.6 computes code 15, which reads -1.9 steps, and
# the mid code, measured first at +0.6 steps, is the nearer neighbour, so
# the search goes back to it.
test ftrim-seen-neighbour "a nearer neighbour measured before is taken again" -body {
    set figures [flat_figures ftrim_seen -0.6 {flat_weight0 0.9 flat_weight1 0.9 flat_weight2 0.9 flat_weight3 0.9}]
    list {*}[flat_codes $figures] [near [dict get $figures ftrim_residual_steps] 0.6 0.02]
} -result [list $flat_mid 2 1]

# A step half the planned one with the best code 6 under mid computes
# code 13, which reads +1.5 steps; the neighbour 12 reads +1.0 and the
# search ends there, one step out, where a search on the measured slope
# would reach code 10.
test ftrim-slope-far-off "a step half the plan still reaches the best code" -constraints knownMiss -body {
    set figures [flat_figures ftrim_far -3 [list flat_step [expr {$flat_step / 2}]]]
    list {*}[flat_codes $figures] [expr {abs([dict get $figures ftrim_residual_steps]) < 0.5}]
} -result [list [expr {$flat_mid - 6}] 3 1]

test ftrim-broken "a response that breaks during the flat search voids the run" -body {
    flat_figures ftrim_broken -3 {flat_output 0}
} -returnCodes error -match glob -result *

# The gain code moves, so the flat code is computed from the mid-code
# response too and confirmed with the gain code, and the flat search adds
# no response of its own.
test trim-both "a gain error and a flat error each get their code" -body {
    set figures [flat_figures trim_both -7 [list gain_error [expr {-5 * $trim_step}]]]
    list [expr {int([dict get $figures gtrim_code])}] [expr {abs([dict get $figures gtrim_residual_steps]) < 0.5}] \
         {*}[flat_codes $figures] [expr {abs([dict get $figures ftrim_residual_steps]) < 0.5}]
} -result [list [expr {$trim_mid + 5}] 1 [expr {$flat_mid - 7}] 0 1]

# With gain_error -5.3 steps the gain search keeps code 37 at -0.3 steps.
# A coupling of 0.05 gain steps a flat code moves it to -0.65 steps at flat
# code 9, where the gain confirmation already runs, so the touch-up
# measures code 38 at +0.35 steps and keeps it, in three gain responses and
# none of the flat search's own.
test trim-touch-up "a gain residual moved past half a step by the flat code is touched up" -body {
    set figures [flat_figures trim_touch -7 [list gain_error [expr {-5.3 * $trim_step}] flat_coupling 0.05]]
    list [expr {int([dict get $figures gtrim_code])}] [near [dict get $figures gtrim_residual_steps] 0.35 0.05] \
         [expr {int([dict get $figures gtrim_runs])}] {*}[flat_codes $figures]
} -result [list [expr {$trim_mid + 6}] 1 3 [expr {$flat_mid - 7}] 0]

# ----------------------------------------------------------------------------
# ladder_core testbench
# ----------------------------------------------------------------------------

# Every step reads the stand-in's step over the planned one. A bit of
# weight 1 + e reads an error e, and a carry into bit n reads 2^n e_n less
# the sum of 2^b e_b over the bits under n; the ladder reads the major
# carry, into the top bit. So a reversed gain bit 3 reads -1 step and its
# carry an error of +16, and a dead flat bit 3 reads 0 steps and its carry
# +8. Bit 0 at 0.1 and bit 1 at 1.4 read -0.9 first and +0.4 and +0.1
# after it; bit 0 at 1.2 and bit 1 at 1.3 read +0.2 and +0.3 first and
# -0.8 at the carry.

set ladder_deck [file join $core_plan benches ladder_core.sp]

proc ladder_figures {folder {changes {}}} {
    set cell [stand_in allpass_core_ideal.spice $folder \
        [concat [list trim_step $::trim_step flat_step $::flat_step] $changes]]
    run_bench $::ladder_deck $folder --include $cell
}

proc ladder_errors {figures} {
    list [dict get $figures gtrim_ladder_error_steps] [dict get $figures ftrim_ladder_error_steps]
}

test ladder-exact "an exact stand-in reads every step 1 and both ladders monotonic" -body {
    set figures [ladder_figures ladder_exact]
    set steps [dict filter $figures key {[gf]trim_bit*_steps} {[gf]trim_carry*_steps}]
    list [dict size $steps] [lsort -unique [lmap value [dict values $steps] {near $value 1 0.01}]] \
         [expr {int([dict get $figures gtrim_ladder_monotonic])}] [expr {int([dict get $figures ftrim_ladder_monotonic])}]
} -result {13 1 1 1}

test ladder-step-inside "steps of 0.6 of the plan read -0.4, inside the rows" -body {
    set figures [ladder_figures ladder_inside [list trim_step [expr {0.6 * $trim_step}] flat_step [expr {0.4 * $flat_step}]]]
    lassign [ladder_errors $figures] gain flat
    list [near $gain -0.4 0.01] [near $flat -0.6 0.01]
} -result {1 1}

test ladder-step-past "steps of 0.4 of the plan read -0.6, past the rows" -body {
    set figures [ladder_figures ladder_past [list trim_step [expr {0.4 * $trim_step}] flat_step [expr {0.6 * $flat_step}]]]
    lassign [ladder_errors $figures] gain flat
    list [near $gain -0.6 0.01] [near $flat -0.4 0.01]
} -result {1 1}

test ladder-broken-bit "a reversed gain bit 3 and a dead flat bit 3 read non-monotonic" -body {
    set figures [ladder_figures ladder_broken {gain_weight3 -1 flat_weight3 0}]
    lassign [ladder_errors $figures] gain flat
    list [expr {int([dict get $figures gtrim_ladder_monotonic])}] [expr {int([dict get $figures ftrim_ladder_monotonic])}] \
         [near [dict get $figures gtrim_bit3_steps] -1 0.01] [near [dict get $figures ftrim_bit3_steps] 0 0.01] \
         [expr {abs($gain) > 0.5}] [expr {abs($flat) > 0.5}]
} -result {0 0 1 1 1 1}

test ladder-error-orders "the largest step error is taken whether it comes first or last" -body {
    set first [ladder_figures ladder_first {gain_weight0 0.1 gain_weight1 1.4 flat_weight0 0.1 flat_weight1 1.4}]
    set last [ladder_figures ladder_last {gain_weight0 1.2 gain_weight1 1.3 flat_weight0 1.2 flat_weight1 1.3}]
    lassign [ladder_errors $first] gain_first flat_first
    lassign [ladder_errors $last] gain_last flat_last
    list [near $gain_first -0.9 0.01] [near $flat_first -0.9 0.01] [near $gain_last -0.8 0.01] [near $flat_last -0.8 0.01]
} -result {1 1 1 1}

test ladder-missing-cell "a missing cell voids the run" -body {
    run_bench $ladder_deck ladder_missing
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# dr_core testbench
# ----------------------------------------------------------------------------

# The stand-in bends its output by the static curve of
# tests/cases/allpass_core_ideal.spice. Its scale is set against the start
# of the THD grid of the emitted deck, so that the cases hold whatever the
# tool predicts. With cubic 0.8 and quintic -0.25 THD passes 7 % at
# u = -2.291 dB, so a scale 10 dB over the start puts the lower crossing at
# 7.709 dB over the start, between grid points 2 and 3 of the 3 dB grid (6
# and 9 dB). THD falls back under 7 % from 12.9 to 14.1 dB over the start,
# past grid point 3, where the grid stops.
# linearize interpolates between the transient's own time points; the runs
# read 6.90 % at 7.625 dB and 7.02 % at 7.75 dB over the start, so the
# simulated crossing lies about 0.02 dB over the hand one, and the bracket
# of five bisections adds up to 0.094 dB more.
#
# Hand noise of Rnoise = 10 Mohm at 300.15 K: 4 k T / R = 1.65762e-27 A^2/Hz,
# times the A-weighted bandwidth of 12,467.86 Hz (partial fractions of the
# squared weighting, 20 Hz to 20 kHz) gives 4.5461 pA. The deck integrates
# the 20 points a decade by trapezoids in f, which reads the bandwidth
# 0.12 % high, 4.5488 pA.

set dr_deck [file join $core_plan benches dr_core.sp]

proc dr_start {} {
    set handle [open $::dr_deck]
    set text [read $handle]
    close $handle
    if {![regexp -line {^let start = (\S+)$} $text -> start]} {
        error "no start level in $::dr_deck"
    }
    return $start
}

# scale of the stand-in, peak, at a level over the start of the grid
proc dr_scale {decibels} {
    expr {[dr_start] * sqrt(2.0) * 10.0 ** ($decibels / 20.0)}
}

proc dr_figures {folder changes} {
    set cell [stand_in allpass_core_ideal.spice $folder $changes]
    run_bench $::dr_deck $folder --include $cell
}

set bent [list cubic 0.8 quintic -0.25 scale [dr_scale 10]]

test dr-lower-crossing "a THD curve that dips again gives its lower crossing" -body {
    set figures [dr_figures dr_lower $bent]
    set over [expr {20 * log10([dict get $figures iin_7pct_na] * 1e-9 / [dr_start])}]
    list [expr {$over >= 7.709 - 0.05 && $over <= 7.709 + 0.3}] \
         [expr {[dict get $figures thd_pct] >= 7 && [dict get $figures thd_pct] <= 8}]
} -result {1 1}

# figures.py fails on its own when its THD is more than 0.2 % off the deck's
test dr-lower-spec-script "the spec script agrees with the deck on the lower crossing's record" -body {
    lassign [run_program python3 [file join $root spec figures.py] [file join $scratch dr_lower]] status output
    list $status [regexp -line {^spec_thd_pct = \S+$} $output]
} -result {0 1}

test dr-noise-white "white noise of 10 Mohm reads its hand value and the range by hand" -body {
    set figures [dr_figures dr_noise [concat $bent rnoise 1e7]]
    set noise [dict get $figures noise_a_pa]
    set hand [expr {20 * log10([dict get $figures iin_7pct_na] * 1e-9 / ($noise * 1e-12))}]
    list [near $noise 4.5488 0.01] [near [dict get $figures dr_db] $hand 0.01]
} -result {1 1}

test dr-first-above "a first grid point over 7 % voids the run" -body {
    dr_figures dr_first_above [list cubic 0.8 quintic -0.25 scale [dr_scale -14]]
} -returnCodes error -match glob -result {*first_grid_point_already_above_7_percent*}

test dr-no-crossing "a linear core that never reaches 7 % voids the run" -body {
    dr_figures dr_linear {}
} -returnCodes error -match glob -result {*no_grid_point_reached_7_percent*}

# The leap lies between grid points 2 and 3 (6 and 9 dB), so the last
# bracket ends on a level whose THD is about
# 12.9 %, past the 8 % of row core_dr_thd.
test dr-jump "THD that leaps past 8 % inside the last bracket is printed as the final THD" -body {
    set figures [dr_figures dr_jump [list jump 0.3 scale [dr_scale 7.5]]]
    list [expr {[dict get $figures thd_pct] > 8}] [expr {[dict get $figures thd_below_pct] < 6}]
} -result {1 1}

# deck copy holding another flat code
proc dr_deck_at {folder code} {
    set handle [open $::dr_deck]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\.param ftrim_code=\d+$} $text ".param ftrim_code=$code" text]} {
        error "no ftrim_code in $::dr_deck"
    }
    file mkdir [file join $::scratch $folder]
    set path [file join $::scratch $folder dr_core.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# At the top code the stand-in's scale is 1 + 15 step, 0.903 dB, which moves
# the lower crossing down to 6.806 dB over the start.
test dr-flat-code "a flat code set in the deck is read back and scales the core" -body {
    set deck [dr_deck_at dr_flat_deck $flat_top]
    set cell [stand_in allpass_core_ideal.spice dr_flat_top [concat $bent flat_step $flat_step]]
    set figures [run_bench $deck dr_flat_top --include $cell]
    set over [expr {20 * log10([dict get $figures iin_7pct_na] * 1e-9 / [dr_start])}]
    set hand [expr {7.709 - 20 * log10(1 + ($flat_top - $flat_mid) * $flat_step)}]
    list [near [dict get $figures ftrim_applied] $flat_top 0.001] [expr {$over >= $hand - 0.05 && $over <= $hand + 0.3}]
} -result {1 1}

test dr-vce-orders "vce_max_v takes the highest device in either order" -body {
    set rail [dr_figures dr_vce_rail [concat $bent rail_n_level 1.81]]
    set collector [dr_figures dr_vce_collector [concat $bent collector_level 1.49]]
    list [near [dict get $rail vce_max_v] 1.51 0.005] [near [dict get $collector vce_max_v] 1.49 0.005]
} -result {1 1}

test dr-missing-cell "a missing cell voids the run" -body {
    run_bench $dr_deck dr_missing
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# latch_core on the stand-in
# ----------------------------------------------------------------------------

# The stand-in holds its capacitor nodes, so every offset is 0 V and a node
# under 0.1 V reads as a half latched off both after start-up and after the
# burst.

set latch_deck [file join $core_plan benches latch_core.sp]

proc latch_figures {folder changes} {
    set cell [stand_in allpass_core_ideal.spice $folder $changes]
    run_bench $::latch_deck $folder --include $cell
}

test latch-ideal "a core at rest reads no dead half and no offset" -body {
    set figures [latch_figures latch_ideal {}]
    lmap name {startup_dead_halves overload_dead_halves startup_offset_mv overload_offset_mv} {
        expr {abs([dict get $figures $name]) < 1e-6}
    }
} -result {1 1 1 1}

test latch-dead-just-past "a left node at 0.09 V reads one dead half and 0.11 V none" -body {
    set dead [latch_figures latch_dead {cap_l_n_level 0.09}]
    set alive [latch_figures latch_alive {cap_l_n_level 0.11}]
    list [expr {double([dict get $dead startup_dead_halves])}] [expr {double([dict get $dead overload_dead_halves])}] \
         [expr {double([dict get $alive startup_dead_halves])}] [expr {double([dict get $alive overload_dead_halves])}]
} -result {1.0 1.0 0.0 0.0}

test latch-burst-lowest "burst_lowest_v takes the lowest capacitor node in either half" -body {
    list [near [dict get [latch_figures latch_lowest_p {cap_r_p_level 0.2}] burst_lowest_v] 0.2 1e-6] \
         [near [dict get [latch_figures latch_lowest_n {cap_l_n_level 0.3}] burst_lowest_v] 0.3 1e-6]
} -result {1 1}

test latch-missing-node "a stand-in without cap_r_n voids the run" -body {
    set cell [stand_in allpass_core_ideal.spice latch_missing_node {}]
    set handle [open $cell]
    set text [read $handle]
    close $handle
    if {![regsub -line {^Vcap_r_n .*$} $text {} text]} {
        error "no Vcap_r_n in the stand-in"
    }
    set handle [open $cell w]
    puts -nonewline $handle $text
    close $handle
    run_bench $latch_deck latch_missing_node --include $cell
} -returnCodes error -match glob -result {*cap_r_n*}

cleanupTests
