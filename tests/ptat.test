# ----------------------------------------------------------------------------
# ptat.test    PTAT reference testbench figures against a stand-in
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Emitted plan and stand-ins
# ----------------------------------------------------------------------------

set plan [file join $scratch ptat_emit]
file delete -force $plan
run_program tclsh [file join $root tool picotau.tcl] emit --delay 110u --budget 1.5u --out $plan
set ptat_deck    [file join $plan benches ptat.sp]
set ladder_deck  [file join $plan benches ptat_ladder.sp]
set startup_deck [file join $plan benches ptat_startup.sp]

proc deck_value {deck pattern} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {![regexp -line $pattern $text -> value]} {
        error "no line '$pattern' in $deck"
    }
    return $value
}

# plan values the stand-in is built on
set plan_i0      [deck_value $ptat_deck {^let target = (\S+)\*v\(share\)$}]
set trim_base    [deck_value $ptat_deck {^let trim_base = (\S+)$}]
set trim_nominal [deck_value $ptat_deck {^let trim_nominal = (\S+)$}]
set trim_top     [deck_value $ptat_deck {^let trim_top = (\S+)$}]
set plan_knobs [list i0 $plan_i0 trim_base $trim_base trim_nominal $trim_nominal \
    ratio_isplit "{[deck_value $ptat_deck {^let planned\[0\] = (\S+)$}]}" \
    ratio_ior    "{[deck_value $ptat_deck {^let planned\[1\] = (\S+)$}]}" \
    ratio_ibias  "{[deck_value $ptat_deck {^let planned\[3\] = (\S+)$}]}"]

# I_0 at the nominal code that puts the best code at a fractional code
proc i0_at {code} {
    expr {$::plan_i0 * ($::trim_base + $code) / ($::trim_base + $::trim_nominal)}
}

proc ptat_cell {folder changes} {
    stand_in ptat_ideal.spice $folder [concat $::plan_knobs $changes]
}

# Figures of each stand-in and option set, so that tests of the same run
# share it.
set runs {}

proc bench_figures {deck folder changes options} {
    set key [list $deck $changes $options]
    if {![dict exists $::runs $key]} {
        set cell [ptat_cell $folder $changes]
        dict set ::runs $key [run_bench $deck $folder --include $cell {*}$options]
    }
    dict get $::runs $key
}

proc ptat_figures {folder changes args} {
    bench_figures $::ptat_deck $folder $changes $args
}

proc ladder_figures {folder changes args} {
    bench_figures $::ladder_deck $folder $changes $args
}

proc startup_figures {folder changes args} {
    bench_figures $::startup_deck $folder $changes $args
}

# Copy of the stand-in with the lines matching a pattern removed.
proc cut_cell {folder pattern} {
    set cell [ptat_cell $folder {}]
    set handle [open $cell]
    set text [read $handle]
    close $handle
    if {![regsub -all -line $pattern $text {} text]} {
        error "no line '$pattern' in the stand-in"
    }
    set handle [open $cell w]
    puts -nonewline $handle $text
    close $handle
    return $cell
}

# run.tcl takes a printed figure whose name begins with error for an error
# line of ngspice, so a refusal at a figure line is told apart from a
# refusal of the run itself.
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "ran"
    }
    if {[regexp {ngspice: \w+ = \S+} $message]} {
        return "refused at a figure: $message"
    }
    return $message
}
customMatch refusal {apply {{expected actual} {
    expr {$actual ne "ran" && ![string match "refused at a figure*" $actual]}
}}}

proc garbled_cell {name} {
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts $handle ".subckt ptat_bias isplit ior_p iol_p ibias_p ior_n iol_n ibias_n vdd vss trim0 trim1 trim2 trim3"
    puts $handle "Bbroken vdd isplit i=(("
    puts $handle ".ends ptat_bias"
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# ptat testbench, trim
# ----------------------------------------------------------------------------

# Hand values of the plan: I_0 = 25.5521 nA, codes 0 to 15 with 8 nominal,
# trim_base 21, and a unit capacitance of 1.5 fF/um2 x 52.69^2 um2
# + 4 x 40 aF/um x 52.69 um = 4.17278 pF at typical, so share_cap = 1 and
# the target is I_0. With I = I_0 x 29/(21 + code) the residual is linear,
#   residual = 29 I_0 at code 8 / target - 21 - code = best code - code,
# so a stand-in set to a best code of 11.2 reads code 11 and +0.2 steps,
# and I_0 at code 11 of 25.5521 x 32.2/32 = 25.7118 nA.

test ptat-trim_code-exact "an exact reference reads the nominal code and no residual" -body {
    set figures [ptat_figures ptat_exact {}]
    list [expr {int([dict get $figures trim_code])}] \
         [near [dict get $figures trim_residual_steps] 0 0.005] \
         [near [dict get $figures i0_target_na] [expr {1e9 * $plan_i0}] 0.001] \
         [near [dict get $figures i0_trim_na] [expr {1e9 * $plan_i0}] 0.002] \
         [near [dict get $figures i0_code8_na] [expr {1e9 * $plan_i0}] 0.002]
} -result [list $trim_nominal 1 1 1 1]

test ptat-trim_residual_steps-offset "a best code of 11.2 reads code 11 and +0.2 steps" -body {
    set figures [ptat_figures ptat_trim_offset [list i0 [i0_at 11.2]]]
    list [expr {int([dict get $figures trim_code])}] \
         [near [dict get $figures trim_residual_steps] 0.2 0.005] \
         [near [dict get $figures i0_trim_na] 25.7118 0.002]
} -result {11 1 1}

test ptat-trim_code-nearest-orders "the nearest code is taken from either side" -body {
    set below [ptat_figures ptat_trim_below [list i0 [i0_at 10.4]]]
    set above [ptat_figures ptat_trim_above [list i0 [i0_at 10.6]]]
    list [expr {int([dict get $below trim_code])}] [near [dict get $below trim_residual_steps] 0.4 0.005] \
         [expr {int([dict get $above trim_code])}] [near [dict get $above trim_residual_steps] -0.4 0.005]
} -result {10 1 11 1}

test ptat-trim_residual_steps-top-past "a best code of 15.52 stays at the top code, +0.52 steps out" -body {
    set figures [ptat_figures ptat_top_past [list i0 [i0_at [expr {$trim_top + 0.52}]]]]
    list [expr {int([dict get $figures trim_code])}] [near [dict get $figures trim_residual_steps] 0.52 0.005]
} -result [list $trim_top 1]

test ptat-trim_residual_steps-top-inside "a best code of 15.48 reads the top code, +0.48 steps" -body {
    set figures [ptat_figures ptat_top_inside [list i0 [i0_at [expr {$trim_top + 0.48}]]]]
    list [expr {int([dict get $figures trim_code])}] [near [dict get $figures trim_residual_steps] 0.48 0.005]
} -result [list $trim_top 1]

test ptat-trim_residual_steps-bottom-past "a best code of -0.52 stays at code 0, -0.52 steps out" -body {
    set figures [ptat_figures ptat_bottom_past [list i0 [i0_at -0.52]]]
    list [expr {int([dict get $figures trim_code])}] [near [dict get $figures trim_residual_steps] -0.52 0.005]
} -result {0 1}

test ptat-trim_residual_steps-bottom-inside "a best code of -0.48 reads code 0, -0.48 steps" -body {
    set figures [ptat_figures ptat_bottom_inside [list i0 [i0_at -0.48]]]
    list [expr {int([dict get $figures trim_code])}] [near [dict get $figures trim_residual_steps] -0.48 0.005]
} -result {0 1}

# The search measures code 8, the code the ladder predicts from it,
# round(29 I(8)/target - 21), then one code at a time towards the target
# until the sign of the error turns. With I(c)/target = (21 + best)/(21 + c)
# and code 8 off by e alone:
#   best 11.2, exact     estimate 11, then 12 below: codes 8, 11, 12
#   best 13.2, e -10 %   I(8)/target 1.06138, estimate 10, then 11, 12, 13
#                        over and 14 under: six codes, 13 at +0.2 steps
#   best 4.8, e +10 %    I(8)/target 0.97862, estimate 7, then 6, 5 under
#                        and 4 over: five codes, 5 at -0.2 steps

test ptat-production_runs-estimate "a best code of 11.2 measures codes 8, 11 and 12" -body {
    set figures [ptat_figures ptat_trim_offset [list i0 [i0_at 11.2]]]
    expr {int([dict get $figures production_runs])}
} -result 3

test ptat-trim_code-walk-up "code 8 10 % low sends the estimate to 10 and the search up to 13" -body {
    set figures [ptat_figures ptat_walk_up [list i0 [i0_at 13.2] ladder_code 8 ladder_error -0.1]]
    list [expr {int([dict get $figures trim_code])}] [near [dict get $figures trim_residual_steps] 0.2 0.005] \
         [expr {int([dict get $figures production_runs])}]
} -result {13 1 6}

test ptat-trim_code-walk-down "code 8 10 % high sends the estimate to 7 and the search down to 5" -body {
    set figures [ptat_figures ptat_walk_down [list i0 [i0_at 4.8] ladder_code 8 ladder_error 0.1]]
    list [expr {int([dict get $figures trim_code])}] [near [dict get $figures trim_residual_steps] -0.2 0.005] \
         [expr {int([dict get $figures production_runs])}]
} -result {5 1 5}

# ----------------------------------------------------------------------------
# ptat testbench, mirror ratios and quiescent current
# ----------------------------------------------------------------------------

# I_0 is the mean of iol_p and iol_n, so an error e on one iol output reads
# 100 ((1 + e)/(1 + e/2) - 1) on it and 100 (1/(1 + e/2) - 1) on every
# other output. At e = 4.2 % that is +2.0568 % and -2.0568 %, and the mean
# of 1.021 I_0 moves the best code to 29 x 1.021 - 21 = 8.609, so code 9 at
# -0.391 steps. An error on any other output reads as it is.

test ptat-ratio_error-exact "an exact reference reads no ratio error" -body {
    set figures [ptat_figures ptat_ratio_exact {}]
    lmap output {isplit ior_p iol_p ibias_p ior_n iol_n ibias_n max} {
        near [dict get $figures ratio_error_${output}_pct] 0 0.01
    }
} -result {1 1 1 1 1 1 1 1}

test ptat-ratio_error-past-high "an isplit 2.1 % high reads +2.1 %" -body {
    set figures [ptat_figures ptat_ratio_high {error_isplit 0.021}]
    list [near [dict get $figures ratio_error_isplit_pct] 2.1 0.01] \
         [near [dict get $figures ratio_error_max_pct] 2.1 0.01] \
         [near [dict get $figures ratio_error_ior_p_pct] 0 0.01]
} -result {1 1 1}

test ptat-ratio_error-past-low "an isplit 2.1 % low reads -2.1 %" -body {
    set figures [ptat_figures ptat_ratio_low {error_isplit -0.021}]
    list [near [dict get $figures ratio_error_isplit_pct] -2.1 0.01] \
         [near [dict get $figures ratio_error_max_pct] -2.1 0.01]
} -result {1 1}

test ptat-ratio_error_max_pct-orders "the largest ratio error is taken with its sign in either order" -body {
    set first [ptat_figures ptat_ratio_first {error_isplit -0.025 error_ibias_n 0.021}]
    set last [ptat_figures ptat_ratio_last {error_isplit 0.021 error_ibias_n -0.025}]
    list [near [dict get $first ratio_error_isplit_pct] -2.5 0.01] \
         [near [dict get $first ratio_error_ibias_n_pct] 2.1 0.01] \
         [near [dict get $first ratio_error_max_pct] -2.5 0.01] \
         [near [dict get $last ratio_error_ibias_n_pct] -2.5 0.01] \
         [near [dict get $last ratio_error_max_pct] -2.5 0.01]
} -result {1 1 1 1 1}

test ptat-ratio_error-outputs "each output's error reads on its own figure" -body {
    set figures [ptat_figures ptat_ratio_outputs {error_ior_p 0.011 error_ibias_p -0.012 error_ior_n 0.013 error_ibias_n -0.014}]
    list [near [dict get $figures ratio_error_ior_p_pct] 1.1 0.01] \
         [near [dict get $figures ratio_error_ibias_p_pct] -1.2 0.01] \
         [near [dict get $figures ratio_error_ior_n_pct] 1.3 0.01] \
         [near [dict get $figures ratio_error_ibias_n_pct] -1.4 0.01] \
         [near [dict get $figures ratio_error_max_pct] -1.4 0.01]
} -result {1 1 1 1 1}

test ptat-ratio_error-iol "an iol_p 4.2 % high reads +2.057 % against the iol mean" -body {
    set figures [ptat_figures ptat_ratio_iol {error_iol_p 0.042}]
    list [near [dict get $figures ratio_error_iol_p_pct] 2.0568 0.01] \
         [near [dict get $figures ratio_error_iol_n_pct] -2.0568 0.01] \
         [near [dict get $figures ratio_error_isplit_pct] -2.0568 0.01] \
         [expr {int([dict get $figures trim_code])}] \
         [near [dict get $figures trim_residual_steps] -0.391 0.005]
} -result {1 1 1 9 1}

# Hand values: the stand-in draws quiescent from vdd besides its outputs,
# 150 nA over I_0 = 150/25.5542 = 5.8699.
test ptat-iq_bias_na-exact "a quiescent current of 150 nA reads 150 nA" -body {
    set figures [ptat_figures ptat_quiescent {quiescent 150n}]
    list [near [dict get $figures iq_bias_na] 150 0.05] \
         [near [dict get $figures iq_bias_over_i0] 5.8699 0.002]
} -result {1 1}

test ptat-iq_bias_na-past "a quiescent current of 245 nA reads past 244 nA" -body {
    near [dict get [ptat_figures ptat_quiescent_past {quiescent 245n}] iq_bias_na] 245 0.05
} -result 1

# ----------------------------------------------------------------------------
# ptat testbench, temperature and supply
# ----------------------------------------------------------------------------

# Hand values: I = I_0 (T/300.15)^power, so ln(I(85 C)/I(-20 C)) over
# ln(358.15/253.15) is power. With I = I_0 (1 + slope (vdd - 1.8)) the
# change from 1.5 to 2.0 V is 100 x slope x 0.5 of I_0 at 1.8 V, 3.1 % at a
# slope of 0.062 per volt. At a corner of 85 C, I_0 is
# 25.5542 x 358.15/300.15 = 30.4922 nA while the trim stays at 27 C. At a
# corner of 2.0 V, I_0 is 25.5542 x 1.0124 = 25.8711 nA and the change
# 3.1/1.0124 = 3.0620 %.

test ptat-ptat_exponent-exact "a current proportional to T reads 1" -body {
    near [dict get [ptat_figures ptat_exponent_exact {}] ptat_exponent] 1 0.001
} -result 1

test ptat-ptat_exponent-past-low "a power of 0.84 reads past 0.85" -body {
    near [dict get [ptat_figures ptat_exponent_low {power 0.84}] ptat_exponent] 0.84 0.001
} -result 1

test ptat-ptat_exponent-past-high "a power of 1.16 reads past 1.15" -body {
    near [dict get [ptat_figures ptat_exponent_high {power 1.16}] ptat_exponent] 1.16 0.001
} -result 1

test ptat-supply_change_pct-exact "a current free of the supply reads 0 %" -body {
    near [dict get [ptat_figures ptat_supply_exact {}] supply_change_pct] 0 0.01
} -result 1

test ptat-supply_change_pct-past-high "a slope of +6.2 % per volt reads +3.1 %" -body {
    near [dict get [ptat_figures ptat_supply_high {supply_slope 0.062}] supply_change_pct] 3.1 0.01
} -result 1

test ptat-supply_change_pct-past-low "a slope of -6.2 % per volt reads -3.1 %" -body {
    near [dict get [ptat_figures ptat_supply_low {supply_slope -0.062}] supply_change_pct] -3.1 0.01
} -result 1

test ptat-i0_na-hot "at 85 C the trim stays at 27 C and I_0 reads the hot value" -body {
    set figures [ptat_figures ptat_hot {supply_slope 0.062} --temp 85]
    list [expr {int([dict get $figures trim_code])}] \
         [near [dict get $figures trim_residual_steps] 0 0.005] \
         [near [dict get $figures i0_trim_na] [expr {1e9 * $plan_i0}] 0.002] \
         [near [dict get $figures i0_na] 30.4922 0.003] \
         [near [dict get $figures supply_change_pct] 3.1 0.01] \
         [near [dict get $figures ptat_exponent] 1 0.001]
} -result [list $trim_nominal 1 1 1 1 1]

test ptat-i0_na-high-supply "at 2.0 V the trim stays at 1.8 V and I_0 reads the 2.0 V value" -body {
    set figures [ptat_figures ptat_high_supply {supply_slope 0.062} --vdd 2.0]
    list [expr {int([dict get $figures trim_code])}] \
         [near [dict get $figures trim_residual_steps] 0 0.005] \
         [near [dict get $figures i0_na] 25.8711 0.003] \
         [near [dict get $figures supply_change_pct] 3.0620 0.01]
} -result [list $trim_nominal 1 1 1]

# ----------------------------------------------------------------------------
# ptat_ladder testbench
# ----------------------------------------------------------------------------

# Hand values: the ladder error of a code whose current is off by e alone is
# 100 (1/(1 + e) - 1), so
#   e      -1.05 %   +1.05 %   -2 %      +2 %
#   error  +1.0611   -1.0391   +2.0408   -1.9608
# The ladder falls at code 8 unless I(7) (1 + e) <= I(8), e <= -1/29, so
# -3.5 % at code 7 reads 0 and -3.4 % reads 1. -4.6 % at code 0 puts
# 29/21 x 0.954 = 1.31743 under I(1) = 1.31818, and +5 % at code 15 puts
# 29/36 x 1.05 = 0.84583 over I(14) = 0.82857.

test ptat_ladder-exact "an exact ladder reads no error and falls at every code" -body {
    set figures [ladder_figures ptat_ladder_exact {}]
    concat [lmap code {0 7 9 15 max} {near [dict get $figures ladder_error_${code}_pct] 0 0.01}] \
           [expr {int([dict get $figures ladder_monotonic])}]
} -result {1 1 1 1 1 1}

test ptat_ladder-ladder_error_7_pct-past-high "code 7 1.05 % low reads +1.061 %" -body {
    set figures [ladder_figures ptat_ladder_7_low {ladder_code 7 ladder_error -0.0105}]
    list [near [dict get $figures ladder_error_7_pct] 1.0611 0.005] \
         [near [dict get $figures ladder_error_max_pct] 1.0611 0.005] \
         [expr {int([dict get $figures ladder_monotonic])}]
} -result {1 1 1}

test ptat_ladder-ladder_error_7_pct-past-low "code 7 1.05 % high reads -1.039 %" -body {
    set figures [ladder_figures ptat_ladder_7_high {ladder_code 7 ladder_error 0.0105}]
    list [near [dict get $figures ladder_error_7_pct] -1.0391 0.005] \
         [near [dict get $figures ladder_error_max_pct] -1.0391 0.005]
} -result {1 1}

test ptat_ladder-ladder_error_max_pct-orders "the largest ladder error is taken with its sign in either order" -body {
    set later [ladder_figures ptat_ladder_later {ladder_code 7 ladder_error -0.0105 second_code 12 second_error 0.02}]
    set earlier [ladder_figures ptat_ladder_earlier {ladder_code 7 ladder_error -0.02 second_code 12 second_error 0.0105}]
    list [near [dict get $later ladder_error_max_pct] -1.9608 0.005] \
         [near [dict get $earlier ladder_error_max_pct] 2.0408 0.005]
} -result {1 1}

test ptat_ladder-ladder_error-ends "codes 0, 9 and 15 read on their own figures" -body {
    set low [ladder_figures ptat_ladder_0_9 {ladder_code 0 ladder_error 0.0105 second_code 9 second_error -0.0105}]
    set high [ladder_figures ptat_ladder_15_7 {ladder_code 15 ladder_error -0.0105 second_code 7 second_error 0.0105}]
    list [near [dict get $low ladder_error_0_pct] -1.0391 0.005] \
         [near [dict get $low ladder_error_9_pct] 1.0611 0.005] \
         [near [dict get $low ladder_error_max_pct] 1.0611 0.005] \
         [near [dict get $high ladder_error_15_pct] 1.0611 0.005] \
         [near [dict get $high ladder_error_7_pct] -1.0391 0.005] \
         [near [dict get $high ladder_error_max_pct] 1.0611 0.005]
} -result {1 1 1 1 1 1}

test ptat_ladder-ladder_monotonic-past "a code 7 at -3.5 % reads 0 and at -3.4 % reads 1" -body {
    set past [ladder_figures ptat_monotonic_past {ladder_code 7 ladder_error -0.035}]
    set inside [ladder_figures ptat_monotonic_inside {ladder_code 7 ladder_error -0.034}]
    list [expr {int([dict get $past ladder_monotonic])}] [near [dict get $past ladder_error_7_pct] 3.6269 0.005] \
         [expr {int([dict get $inside ladder_monotonic])}]
} -result {0 1 1}

test ptat_ladder-ladder_monotonic-ends "a rise at the first or the last step reads 0" -body {
    set first [ladder_figures ptat_monotonic_first {ladder_code 0 ladder_error -0.046}]
    set last [ladder_figures ptat_monotonic_last [list ladder_code $trim_top ladder_error 0.05]]
    list [expr {int([dict get $first ladder_monotonic])}] [expr {int([dict get $last ladder_monotonic])}]
} -result {0 0}

# A code at 1 % of its current reads 100 (1/0.01 - 1) = 9900 % and breaks
# the fall at that code; a reference dead at every code voids the run.

test ptat_ladder-dead-code "code 7 at 1 % of its current reads +9900 % and no fall" -body {
    set figures [ladder_figures ptat_ladder_dead_7 {ladder_code 7 ladder_error -0.99}]
    list [near [dict get $figures ladder_error_max_pct] 9900 1] [expr {int([dict get $figures ladder_monotonic])}]
} -result {1 0}

test ptat_ladder-dead-reference "a reference with every output at zero voids the run" -body {
    ladder_figures ptat_ladder_dead {i0 0}
} -returnCodes error -match glob -result *

test ptat_ladder-missing-cell "a missing reference voids the run" -body {
    run_bench $ladder_deck ptat_ladder_missing_cell
} -returnCodes error -match glob -result {*unknown subckt*ptat_bias*}

test ptat_ladder-garbled-cell "a garbled reference voids the run" -body {
    run_bench $ladder_deck ptat_ladder_garbled --include [garbled_cell ptat_ladder_garbled]
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# ptat testbench, V_CE
# ----------------------------------------------------------------------------

# The bench reads collector to emitter of Q_big and stack, the collector
# of Q_unit. The stand-in holds collector at 0.9 V, emitter at 0.06 V and
# stack at 0.75 V, so the larger entry is 0.84 V. A collector slope of 0.5
# per volt puts collector at 1.47 + 0.5 x 0.2 = 1.57 V at 2.0 V, the top of
# the supply sweep.

test ptat-vce_max_v-exact "the stand-in's levels read 0.84 V" -body {
    near [dict get [ptat_figures ptat_vce_exact {}] vce_max_v] 0.84 0.001
} -result 1

test ptat-vce_max_v-collector "vce_max_v takes collector to emitter when it is highest" -body {
    near [dict get [ptat_figures ptat_vce_collector {collector_level 1.57}] vce_max_v] 1.51 0.001
} -result 1

test ptat-vce_max_v-stack "vce_max_v takes stack when it is highest" -body {
    near [dict get [ptat_figures ptat_vce_stack {stack_level 1.51}] vce_max_v] 1.51 0.001
} -result 1

test ptat-vce_max_v-supply "vce_max_v takes the top of the supply sweep" -body {
    near [dict get [ptat_figures ptat_vce_supply {collector_level 1.47 collector_slope 0.5}] vce_max_v] 1.51 0.001
} -result 1

# ----------------------------------------------------------------------------
# ptat testbench, missing and garbled inputs
# ----------------------------------------------------------------------------

test ptat-missing-cell "a missing reference voids the run" -body {
    run_bench $ptat_deck ptat_missing_cell
} -returnCodes error -match glob -result {*unknown subckt*ptat_bias*}

test ptat-missing-file "a cell file that does not exist voids the run" -body {
    run_bench $ptat_deck ptat_missing_file --include [file join $scratch ptat_absent.spice]
} -returnCodes error -match glob -result {*cannot read*}

test ptat-garbled-cell "a garbled reference voids the run" -body {
    run_bench $ptat_deck ptat_garbled --include [garbled_cell ptat_garbled]
} -returnCodes error -match glob -result *

test ptat-missing-node "a reference without stack voids the run" -body {
    run_bench $ptat_deck ptat_missing_node --include [cut_cell ptat_missing_node {^[BR]stack .*$}]
} -returnCodes error -match glob -result {*xdut.stack*}

test ptat-dead-reference "a reference with every output at zero voids the run" -body {
    ptat_figures ptat_dead {i0 0}
} -returnCodes error -match glob -result *

# A supply over 1.95 V leaves the last sweep one supply short (11 of 22
# points); 85 C stops the drift sweep at its first point, which leaves an
# empty plot, and 87 C the ladder's sweep. ngspice reports the failed
# operating point first, so each case also reads the check's vector in the
# run's log.

proc log_has {folder text} {
    set handle [open [file join $::scratch $folder run.log]]
    set log [read $handle]
    close $handle
    string match "*$text*" $log
}

test ptat-analysis-stopped-short "a sweep that stops short of its points voids the run" -body {
    set outcome [refusal {ptat_figures ptat_fail_supply {fail_above 1.95}}]
    list [expr {$outcome ne "ran"}] [log_has ptat_fail_supply analysis_stopped_short]
} -result {1 1}

test ptat-analysis-not-run "a sweep that cannot start voids the run" -body {
    set outcome [refusal {ptat_figures ptat_fail_hot {fail_temp 85}}]
    list [expr {$outcome ne "ran"}] [log_has ptat_fail_hot analysis_stopped_short]
} -result {1 1}

test ptat_ladder-analysis-not-run "a sweep that cannot start voids the run" -body {
    set outcome [refusal {ladder_figures ptat_ladder_fail_hot {fail_temp 87}}]
    list [expr {$outcome ne "ran"}] [log_has ptat_ladder_fail_hot analysis_stopped_short]
} -result {1 1}

test ptat-wrong-kit "a kit folder that does not exist voids the run" -setup {
    set kit $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
} -body {
    run_bench $ptat_deck ptat_wrong_kit --include [ptat_cell ptat_wrong_kit {}]
} -cleanup {
    set env(PDK_ROOT) $kit
} -returnCodes error -match glob -result {*kit*}

# ----------------------------------------------------------------------------
# ptat_startup testbench
# ----------------------------------------------------------------------------

# The outputs drive the deck's replicas of the core's bias-pin inputs, two
# V_BE for most pins, so an exact stand-in reaches half its current 18 mV
# over the pin voltage, near 1 V, and follows the supply with no delay of
# its own.
#
# Hand values of the transient knobs, 10 us and 10 ms ramps to 1.8 V:
#   on_level 1.51 with kick_time 20 us: the 10 us ramp as exact, the 10 ms
#     ramp at 1.51 V
#   hold_time 8.3889 us: vdd at 1.51 V on the 10 us ramp, the 10 ms ramp as
#     exact
#   on_level 1.75: 1 % from the rest current 2.298 mV higher, the edge being
#     0.5 (1 + tanh(x/1 mV)), at 9.7350 ms on the 10 ms ramp, 0.735 ms after
#     vdd at 90 %; 1.7 V gives 0.457 ms. The record's 10 us steps read the
#     crossing up to 3 us late.
#   drift 0.5 with drift_time 0.26304 ms: 1 % at 0.26304 x ln 50 = 1.029 ms,
#     1.020 ms after vdd at 90 % of the 10 us ramp
#   stuck 1: every output at zero, so 9.99 V, -100 % and the whole record,
#     5.01 - 0.009 = 5.001 ms and 15 - 9 = 6 ms
#   early_offset ends at 6 ms, after the 10 us record (5.01 ms) and before
#     the end of the 10 ms one (15 ms), which late_offset sets

test ptat_startup-exact "an exact reference starts under 1.5 V at once and settles on its operating point" -body {
    set figures [startup_figures ptat_startup_exact {}]
    list [expr {[dict get $figures vdd_half_v] > 0.8 && [dict get $figures vdd_half_v] < 1.5}] \
         [expr {[dict get $figures settle_ms] < 0.1}] \
         [near [dict get $figures final_error_pct] 0 0.01] \
         [near [dict get $figures vce_max_v] 0.84 0.001]
} -result {1 1 1 1}

test ptat_startup-stuck "a reference that stays at zero reads 9.99 V and -100 % without voiding the run" -body {
    set figures [startup_figures ptat_startup_stuck {stuck 1}]
    list [dict get $figures vdd_half_10us_v] [dict get $figures vdd_half_10ms_v] [dict get $figures vdd_half_v] \
         [near [dict get $figures final_error_pct] -100 0.001] \
         [near [dict get $figures settle_10us_ms] 5.001 0.001] \
         [near [dict get $figures settle_10ms_ms] 6 0.001] \
         [near [dict get $figures settle_ms] 6 0.001]
} -result {9.990000e+00 9.990000e+00 9.990000e+00 1 1 1 1}

test ptat_startup-vdd_half_v-past-slow "outputs that start at 1.51 V on the slow ramp alone read past 1.5 V" -body {
    set figures [startup_figures ptat_startup_half_slow {on_level 1.51 kick_time 20u}]
    list [expr {[dict get $figures vdd_half_10us_v] < 1.5}] \
         [near [dict get $figures vdd_half_10ms_v] 1.51 0.005] \
         [near [dict get $figures vdd_half_v] 1.51 0.005]
} -result {1 1 1}

test ptat_startup-vdd_half_v-past-fast "outputs that start at 1.51 V on the fast ramp alone read past 1.5 V" -body {
    set figures [startup_figures ptat_startup_half_fast {hold_time 8.3889u}]
    list [near [dict get $figures vdd_half_10us_v] 1.51 0.01] \
         [expr {[dict get $figures vdd_half_10ms_v] < 1.5}] \
         [near [dict get $figures vdd_half_v] 1.51 0.01]
} -result {1 1 1}

test ptat_startup-vdd_half_v-output-orders "the last output to start is taken in either order" -body {
    set first [startup_figures ptat_startup_output_first {kick_time 20u on_level 1.7 fault_output 1 fault_level 1.75}]
    set last [startup_figures ptat_startup_output_last {kick_time 20u on_level 1.75 fault_output 7 fault_level 1.7}]
    list [near [dict get $first vdd_half_10ms_v] 1.75 0.005] [near [dict get $first settle_10ms_ms] 0.735 0.01] \
         [near [dict get $last vdd_half_10ms_v] 1.75 0.005] [near [dict get $last settle_10ms_ms] 0.735 0.01]
} -result {1 1 1 1}

test ptat_startup-settle_ms-past "a drift that ends 1.02 ms after the fast ramp reads past 1 ms" -body {
    set figures [startup_figures ptat_startup_settle_past {drift 0.5 drift_time 0.26304m}]
    list [near [dict get $figures settle_10us_ms] 1.02 0.01] \
         [near [dict get $figures settle_10ms_ms] 0 0.01] \
         [near [dict get $figures settle_ms] 1.02 0.01]
} -result {1 1 1}

test ptat_startup-settle_ms-slow-worse "a late start on the slow ramp is taken over the fast ramp" -body {
    set figures [startup_figures ptat_startup_settle_slow {kick_time 20u on_level 1.75}]
    list [expr {[dict get $figures settle_10us_ms] < 0.1}] \
         [near [dict get $figures settle_10ms_ms] 0.735 0.01] \
         [near [dict get $figures settle_ms] 0.735 0.01]
} -result {1 1 1}

test ptat_startup-final_error_pct-past-low "outputs 1.1 % low after the fast ramp read -1.1 %" -body {
    set figures [startup_figures ptat_startup_error_low {early_offset -0.011}]
    list [near [dict get $figures final_10us_pct] -1.1 0.01] \
         [near [dict get $figures final_10ms_pct] 0 0.01] \
         [near [dict get $figures final_error_pct] -1.1 0.01]
} -result {1 1 1}

test ptat_startup-final_error_pct-past-high "outputs 1.1 % high after the slow ramp read +1.1 %" -body {
    set figures [startup_figures ptat_startup_error_high {late_offset 0.011}]
    list [near [dict get $figures final_10us_pct] 0 0.01] \
         [near [dict get $figures final_10ms_pct] 1.1 0.01] \
         [near [dict get $figures final_error_pct] 1.1 0.01]
} -result {1 1 1}

test ptat_startup-final_error_pct-ramp-orders "the larger ramp error is taken with its sign in either order" -body {
    set fast [startup_figures ptat_startup_error_fast {early_offset -0.015 late_offset 0.011}]
    set slow [startup_figures ptat_startup_error_slow {early_offset 0.011 late_offset -0.015}]
    list [near [dict get $fast final_error_pct] -1.5 0.01] [near [dict get $slow final_error_pct] -1.5 0.01]
} -result {1 1}

test ptat_startup-final_error_pct-output-orders "the larger output error is taken with its sign in either order" -body {
    set first [startup_figures ptat_startup_error_first {early_offset -0.011 fault_output 1 fault_offset 0.03}]
    set last [startup_figures ptat_startup_error_last {early_offset -0.011 fault_output 7 fault_offset 0.02}]
    list [near [dict get $first final_10us_pct] 1.9 0.01] [near [dict get $last final_10us_pct] -1.1 0.01]
} -result {1 1}

test ptat_startup-vce_max_v-transient "vce_max_v takes a collector that rises in the transient" -body {
    near [dict get [startup_figures ptat_startup_vce_spike {collector_spike 0.67}] vce_max_v] 1.51 0.001
} -result 1

test ptat_startup-vce_max_v-stack "vce_max_v takes stack when it is highest" -body {
    near [dict get [startup_figures ptat_startup_vce_stack {stack_level 1.51}] vce_max_v] 1.51 0.001
} -result 1

test ptat_startup-missing-cell "a missing reference voids the run" -body {
    run_bench $startup_deck ptat_startup_missing
} -returnCodes error -match glob -result {*unknown subckt*ptat_bias*}

test ptat_startup-garbled-cell "a garbled reference voids the run" -body {
    refusal {run_bench $startup_deck ptat_startup_garbled --include [garbled_cell ptat_startup_garbled]}
} -match refusal -result {refused by the run}

test ptat_startup-dead-reference "a reference at zero in its operating point voids the run" -body {
    refusal {startup_figures ptat_startup_dead {i0 0}}
} -match refusal -result {refused by the run}

# Outputs that grow without bound from 20 us, while the supply is over
# 1.7 V in the first 1 ms, stop the 10 us ramp and leave the 10 ms ramp
# as exact. The record that ends there must not be measured.
test ptat_startup-aborted-ramp "a fast ramp that cannot go on voids the run" -body {
    refusal {startup_figures ptat_startup_aborted {runaway_time 20u}}
} -match refusal -result {refused by the run}

cleanupTests
