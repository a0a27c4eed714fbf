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

cleanupTests
