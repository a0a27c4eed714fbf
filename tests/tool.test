# ----------------------------------------------------------------------------
# tool.test    Sizing tool: plans, refusals, templates and trim
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set tool   [file join $root tool picotau.tcl]
set folder [file join $scratch tool]
file delete -force $folder
file mkdir $folder
lappend auto_path [file join $root tool]
package require picotau

# Runs the tool and returns status, stdout and stderr apart.
proc tool {args} {
    set out [file join $::folder stdout.txt]
    set err [file join $::folder stderr.txt]
    set status [catch {exec tclsh $::tool {*}$args > $out 2> $err}]
    list $status [picotau::read_file $out] [string trimright [picotau::read_file $err] \n]
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+= (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc table_rows {output} {
    set rows {}
    set inside 0
    foreach line [split $output \n] {
        if {[string match frequency_hz* $line]} {
            set inside 1
        } elseif {$inside && [llength $line] == 4} {
            lappend rows $line
        }
    }
    return $rows
}

# A refusal: non-zero status, nothing on stdout, one line on stderr
proc refused {result} {
    lassign $result status output error
    list $status [string length $output] [llength [split $error \n]] \
        [string match "picotau: *" $error]
}

# Constants replaced for one script
proc with_constants {changes script} {
    set saved $picotau::constants
    foreach {name value} $changes {
        # an unknown name is an error, not a new constant
        picotau::constant $name
        dict set picotau::constants $name [list $value {}]
    }
    try {
        uplevel 1 $script
    } finally {
        set picotau::constants $saved
    }
}

# Plan with the limit rows lifted
proc relaxed_plan {delay budget} {
    with_constants {dr_floor_db -1000 mim_limit 1e12 area_limit 1e12} {
        picotau::plan $delay $budget 1.8 27
    }
}

# Splitter rule by hand: Y limit dr_y_margin over the X limit
proc hand_splitter {bias} {
    expr {$bias * (1.0 + [picotau::constant dr_y_margin]
                   * [picotau::constant dr_clip_x] / [picotau::constant dr_clip_y])}
}

# Range by hand from the constants
proc hand_range {bias current sections} {
    set splitter [hand_splitter $bias]
    set x        [expr {[picotau::constant dr_clip_x] * $bias * $current}]
    set y        [expr {[picotau::constant dr_clip_y] * ($splitter - $bias) * $current}]
    set weight   [expr {[picotau::constant dr_noise_share] * $splitter ** [picotau::constant dr_noise_power]}]
    set noise    [expr {sqrt(2.0 * 1.602176634e-19 * $current * $weight * $sections * 12467.86)}]
    expr {20.0 * log10(min($x, $y) / sqrt(2.0) / $noise)}
}

set product [tool size --delay 110u --budget 1.5u]
set plan    [figures [lindex $product 1]]

# same plan unrounded, for the 1e-9 rows
set exact   [picotau::plan 110e-6 1.5e-6 1.8 27]

# ----------------------------------------------------------------------------
# 110 us product
# ----------------------------------------------------------------------------

test size-status "the 110 us plan at 1.5 uA is accepted" -body {
    lindex $product 0
} -result 0

test size-f0 "110 us gives f0 = 5012 Hz within 0.2 %" -body {
    near [dict get $plan f0_hz] 5012 [expr {0.002 * 5012}]
} -result 1

test size-taus "tau_l = 55.0 us and tau_r = 18.33 us" -body {
    list [near [dict get $plan tau_l_s] 55.0e-6 0.005e-6] \
         [near [dict get $plan tau_r_s] 18.33e-6 0.005e-6]
} -result {1 1}

test size-ratio "C_l/C_r = 3, I_ol = I_0 and I_or = I_0 over iol_over_ior" -body {
    set current [dict get $exact i0_a]
    list [near [dict get $exact cl_over_cr] 3.0 1e-9] [expr {[dict get $exact i_ol_a] == $current}] \
         [near [expr {[dict get $exact i_or_a] * [dict get $exact iol_over_ior]}] $current [expr {1e-9 * $current}]] \
         [expr {[dict get $exact iol_over_ior] < 1}]
} -result {1 1 1 1}

# tau_r = tau_l/3 with the device capacitance of both nodes
test size-right-ratio "I_or/I_0 gives (C_r + C_device_r) I_ol/I_or = (C_l + C_device_l)/3" -body {
    set right [expr {([dict get $exact c_r_f] + [dict get $exact c_device_r_f]) * [dict get $exact iol_over_ior]}]
    set left  [expr {([dict get $exact c_l_f] + [dict get $exact c_device_l_f]) / 3.0}]
    set taus  [expr {[dict get $exact tau_l_drawn_s] / [dict get $exact tau_r_drawn_s]}]
    list [near [expr {$right / $left}] 1.0 1e-9] [near [expr {$taus / 3.0}] 1.0 1e-9]
} -result {1 1}

# By hand: equation (2) for 110 - 1.625 us, plus 1.625 us at every point,
# gives (87.67 + 1.625) / 110.01 = 0.8117 at 4 kHz over the drawn DC
# delay. The node delay fell from 2.654 us with I_0 = 15.47 nA to 1.625 us
# with 25.28 nA, as the smaller splitter current lets I_bias/I_0 = 2/3
# reach 58 dB.
test size-shape "the 4 kHz delay is 0.8117 of DC with the node delay" -body {
    list [near [dict get $plan ratio_4k_dc] 0.8117 0.001] \
         [near [dict get $plan delay_dc_s] 110e-6 0.05e-6]
} -result {1 1}

test size-curve "the table holds 53 points, 200 Hz to 4 kHz, the core's gain of 0.977" -body {
    set rows [table_rows [lindex $product 1]]
    list [llength $rows] [lindex $rows 0 0] [expr {[lindex $rows end 0] < 4000}] \
         [expr {[lindex $rows end 1] > [dict get $plan delay_4k_s]}] \
         [lsort -unique [lmap row $rows {lindex $row 2}]]
} -result {53 200 1 1 0.977000}

# The 220 us plan at 1.5 uA misses the area row and the 56 dB floor, at
# 52.29 dB, so both are moved.
test size-curve-sections "two sections give the core gain squared" -body {
    with_constants {area_limit 1e9 dr_floor_db 50} {
        set two [picotau::plan 220e-6 1.5e-6 1.8 27]
    }
    list [dict get $two sections] [near [lindex [dict get $two curve] 0 2] [expr {0.977 ** 2}] 1e-12]
} -result {2 1}

test size-names "every value the plan must print is there" -body {
    set missing {}
    foreach name {sections f0_hz omega0 tau_l_s tau_r_s c_l_f c_r_f cl_over_cr i_ol_a i_or_a
                  iol_over_ior c_device_r_f c_device_l_f tau_l_drawn_s tau_r_drawn_s excess_delay_s
                  i_splitter_a i_bias_a r_ptat_ohm trim_step units_splitter units_left
                  units_right units_ptat iq_a_tt iq_a_worst area_um2 mim_area_um2 dr_db
                  delay_dc_s ratio_4k_dc ratio_4k_200} {
        if {![dict exists $plan $name]} {
            lappend missing $name
        }
    }
    return $missing
} -result {}

# ----------------------------------------------------------------------------
# Models against hand calculations
# ----------------------------------------------------------------------------

# s = b (1 + 1.10 x 6.10 / 3.90) = 2.7205 b, 1.8137 at b = 2/3
# s - b = 1.7205 b, so the Y limit 3.90 (s - b) is 1.10 x 6.10 b
test model-splitter "splitter ratio by hand at I_bias = 2/3 I_0, Y limit 10 % over X" -body {
    set bias     [expr {2.0 / 3.0}]
    set splitter [picotau::splitter_ratio $bias]
    set margin   [expr {[picotau::constant dr_y_margin]
                        * [picotau::constant dr_clip_x] / [picotau::constant dr_clip_y]}]
    list [near $splitter 1.814 1e-3] [near [expr {($splitter - $bias) / $bias}] $margin 1e-9]
} -result {1 1}

# 13 s + 2 b + 4 r + 4 + PTAT + distribution, s = 2.7205 b
# At b = 2/3: 23.578 + 1.333 + 4 r + 4 + 2.222 + 5
test model-current "current coefficient by hand at I_bias = 2/3 I_0, I_or = I_0 and 1.5 I_0" -body {
    set bias     [expr {2.0 / 3.0}]
    set splitter [hand_splitter $bias]
    lmap right {1.0 1.5} {
        set hand [expr {13.0 * $splitter + 2.0 * $bias + 4.0 * $right + 4.0 + 2.2222222222 + 5.0}]
        near [picotau::current_coefficient $bias $right] $hand 1e-9
    }
} -result {1 1}

# Same sum at r = 1: 23.578 + 1.333 + 4 + 4 + 2.222 + 5 = 40.133
test model-current-default "I_or = I_0 unless given, 40.133 at b = 2/3" -body {
    set bias [expr {2.0 / 3.0}]
    set hand [expr {13.0 * [hand_splitter $bias] + 2.0 * $bias + 4.0 + 4.0 + 2.2222222222 + 5.0}]
    list [expr {[picotau::current_coefficient $bias] == [picotau::current_coefficient $bias 1.0]}] \
         [near [picotau::current_coefficient $bias] $hand 1e-9]
} -result {1 1}

test model-budget "worst-corner current with margin uses the budget" -body {
    list [near [dict get $plan corner_factor] 1.32 0.005] \
         [near [expr {[dict get $plan iq_a_worst] * 1.1}] 1.5e-6 1e-11]
} -result {1 1}

# C_l is sized for 110 us less the node delay, less the left device
# capacitance, so that the drawn tau_l with both is the design value.
test model-capacitor "C_l by hand from tau_l, I_0, n_F and V_T at 27 C" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set tau_l [expr {(110e-6 - [dict get $plan excess_delay_s]) / 2.0}]
    set hand [expr {$tau_l * [dict get $plan i0_a] / (1.018 * $thermal) - [dict get $plan c_device_l_f]}]
    near [dict get $plan c_l_f] $hand [expr {0.001 * $hand}]
} -result 1

# (4 right + 12 left) units a half, 2 halves, on an 8 by 4 grid
# Plates: 32 x 53.65^2 = 92,106.3 um2
# Array: 8 x 53.65 + 7 x 2 = 443.2 um by 4 x 53.65 + 3 x 2 = 220.6 um
# Dummy ring: 5 um wide outside the 2 um gap,
# 457.2 x 234.6 - 447.2 x 224.6 = 6,818.0 um2
# The ring is 7.4 % of the plates; it is taken by hand too: 98,924.3 um2,
# to the 0.1 um2 of the printed figure.
test model-mim "MIM area by hand from the unit side and count" -body {
    set side   [dict get $plan cap_unit_side_um]
    set plates [expr {32 * $side ** 2}]
    set width  [expr {8 * $side + 7 * 2.0}]
    set height [expr {4 * $side + 3 * 2.0}]
    set inner  [expr {($width + 2 * 2.0) * ($height + 2 * 2.0)}]
    set outer  [expr {($width + 2 * 2.0 + 2 * 5.0) * ($height + 2 * 2.0 + 2 * 5.0)}]
    set hand   [expr {$plates + $outer - $inner}]
    list [dict get $plan cap_units_r] [dict get $plan cap_units_l] [dict get $plan cap_units] \
         [dict get $plan cap_columns] [dict get $plan cap_rows] \
         [expr {[dict get $plan mim_area_um2] > $plates}] [near [dict get $plan mim_area_um2] $hand 0.1]
} -result {4 12 32 8 4 1 1}

# 1.56 pF of one-V_BE nodes over g_m, on top of equation (2)
test model-excess "excess delay by hand, C n_F V_T / I_0, in the DC delay" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {1.56e-12 * 1.018 * $thermal / [dict get $exact i0_a]}]
    set dc   [expr {2.0 * [dict get $exact tau_l_drawn_s] + $hand}]
    list [near [dict get $exact excess_delay_s] $hand [expr {1e-9 * $hand}]] \
         [near [dict get $exact delay_dc_s] $dc [expr {1e-9 * $dc}]]
} -result {1 1}

# b = 2/3, s = 2.7205 b = 1.814, I_0 = 25.28 nA, one section
# X limit: 6.10 b I_0 = 102.81 nA peak
# Y limit: 3.90 (s - b) I_0 = 113.09 nA peak, 1.10 times X
# Noise: 2 q I_0 x 36.9 s^1.26 x 12467.86 Hz = (88.83 pA)^2
# Range: 20 log10(102.81 nA / sqrt(2) / 88.83 pA) = 58.26 dB
test model-range "dynamic range by hand from the clip limits and the noise fit" -body {
    set hand [hand_range [dict get $plan ibias_over_i0] [dict get $plan i0_a] 1]
    near [dict get $plan dr_db] $hand 0.01
} -result 1

# The splitter rule puts the Y limit dr_y_margin times the X limit at
# every b, so at the product's 1.10 the Y limit is never the lower one.
# The margin is set under 1 for the second case, with round stand-ins
# 6 and 4 for the clip constants; s - b = margin x 1.5 b.
# Margin 1.5, b = 1, 10 nA: X 6 x 1 x 10 = 60 nA, Y 4 x 2.25 x 10 = 90 nA
# Margin 0.5, b = 1, 10 nA: X 60 nA, Y 4 x 0.75 x 10 = 30 nA
test model-clip "the clip level is the lower of the X and Y limits" -body {
    with_constants {dr_clip_x 6.0 dr_clip_y 4.0 dr_y_margin 1.5} {
        set x_lower [picotau::clip_level 1.0 10e-9]
    }
    with_constants {dr_clip_x 6.0 dr_clip_y 4.0 dr_y_margin 0.5} {
        set y_lower [picotau::clip_level 1.0 10e-9]
    }
    list [near $x_lower 60e-9 1e-18] [near $y_lower 30e-9 1e-18]
} -result {1 1}

# b = 2/3, s = 1.814, I_0 = 20 nA, one section
# Weight: 36.9 x 1.814^1.26 = 36.9 x 2.117 = 78.13
# Noise: sqrt(2 x 1.602e-19 x 20 nA x 78.13 x 12467.86 Hz) = 79.01 pA rms
test model-noise "A-weighted input noise by hand" -body {
    set bias     [expr {2.0 / 3.0}]
    set splitter [hand_splitter $bias]
    set weight   [expr {[picotau::constant dr_noise_share] * $splitter ** [picotau::constant dr_noise_power]}]
    set hand     [expr {sqrt(2.0 * 1.602176634e-19 * 20e-9 * $weight * 12467.86)}]
    near [picotau::input_noise $bias 20e-9 1] $hand [expr {1e-9 * $hand}]
} -result 1

# Same case: X limit 6.10 x 2/3 x 20 nA = 81.33 nA peak, under the Y limit
# 89.47 nA; 20 log10(81.33 nA / sqrt(2) / 79.01 pA) = 57.24 dB
# Two sections add their noise powers: 57.24 - 10 log10 2 = 54.23 dB
test model-range-sections "range from the clip level and noise, 3.01 dB less for two sections" -body {
    set bias [expr {2.0 / 3.0}]
    set hand [expr {20.0 * log10([picotau::clip_level $bias 20e-9] / sqrt(2.0)
                                 / [picotau::input_noise $bias 20e-9 1])}]
    set one  [picotau::dynamic_range $bias 20e-9 1]
    set two  [picotau::dynamic_range $bias 20e-9 2]
    list [near $one $hand 1e-9] [near [expr {$one - $two}] [expr {10.0 * log10(2.0)}] 1e-9]
} -result {1 1}

# 102.81 nA peak / sqrt(2) = 72.70 nA rms
# Coldest, least-current corner: 253.15 / 300.15 / 1.10 = 0.7667
# 12 dB under: 72.70 nA x 0.7667 x 0.2512 = 14.00 nA
test model-thd-start "the THD grid starts 12 dB under the cold corner's 7 % point" -body {
    set hand [expr {[dict get $exact clip_peak_a] / sqrt(2.0) * (253.15 / 300.15 / 1.10) * 10.0 ** (-12.0 / 20.0)}]
    near [dict get $exact thd_start_a] $hand [expr {1e-9 * $hand}]
} -result 1

# The 1.5 uA plan reaches 58 dB at the first sixth, so the rule is shown at
# 1.38 uA, where the third sixth is the first to reach it.
# I_0 = budget / (1.10 corner_factor x coefficient(b, I_or/I_0) x sections),
# with the settled I_or/I_0 = 1.241 of the 1.38 uA plan
# b = 2/3: 23.09 nA, 57.87 dB
# b = 5/6: 20.05 nA, 57.97 dB
# b = 1:   17.72 nA, 58.02 dB, the first sixth at 58 dB
test model-bias-first "I_bias/I_0 is the first sixth whose range reaches 58 dB" -body {
    set budget 1.38e-6
    set raised [picotau::plan 110e-6 $budget 1.8 27]
    set goal   [picotau::constant dr_goal_db]
    set step   [picotau::constant ibias_step]
    set chosen [dict get $raised ibias_over_i0]
    set right  [expr {1.0 / [dict get $raised iol_over_ior]}]
    set shares [expr {[picotau::constant current_margin] * [picotau::corner_factor 27]}]
    set below  {}
    for {set index 0} {1} {incr index} {
        set bias    [expr {[picotau::constant ibias_default] + $index * $step}]
        set current [expr {$budget / ($shares * [picotau::current_coefficient $bias $right])}]
        set range   [picotau::dynamic_range $bias $current 1]
        if {$bias > $chosen - $step / 2} {
            break
        }
        lappend below [expr {$range < $goal}]
    }
    list [expr {[llength $below] > 0}] [lsort -unique $below] \
         [near $current [dict get $raised i0_a] [expr {1e-9 * $current}]] [expr {$range >= $goal}]
} -result {1 1 1 1}

test model-resistor "PTAT resistor by hand, n_F V_T ln 8 / I_0" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {1.018 * $thermal * log(8) / [dict get $plan i0_a]}]
    near [dict get $plan r_ptat_ohm] $hand [expr {2e-5 * $hand}]
} -result 1

test model-units "78 right units from the 1.8 % flatness sigma, 32 left units from the loss sigma" -body {
    list [dict get $plan units_right] [dict get $plan units_left] [dict get $plan units_splitter] \
         [dict get $plan units_leaf_lossless]
} -result {78 32 4 4}

# At 1.4 uA b = 2/3 gives 57.94 dB and 5/6 gives 58.05 dB, over the 2/3 of
# the 1.5 uA plan; I_splitter = 2.7205 x 5/6 x 20.40 nA = 46.25 nA.
# The range flattens over the sixths, so only 1.38 to 1.41 uA raise b and
# reach 58 dB: under 1.38 uA no sixth reaches it and the best is taken,
# 57.76 dB at 4/3 at 1.3 uA. The plan is taken unrounded.
test model-bias-raised "a small budget raises I_bias/I_0 until the range reaches 58 dB" -body {
    set small [picotau::plan 110e-6 1.4e-6 1.8 27]
    list [expr {[dict get $small ibias_over_i0] > [dict get $exact ibias_over_i0]}] [expr {[dict get $small dr_db] >= 58}] \
         [near [dict get $small i_splitter_a] \
              [expr {[hand_splitter [dict get $small ibias_over_i0]] * [dict get $small i0_a]}] 1e-13]
} -result {1 1 1}

# Cell areas of the layout as measured by signoff in this run
test model-area-layout "leaf-cell areas within 5 % of the layout's" -body {
    package require json
    set report [file join $root build signoff delay_line report.json]
    set figures [dict get [json::json2dict [picotau::read_file $report]] figures]
    set errors {}
    foreach cell {tl_splitter tl_lossy tl_lossless} {
        set drawn [dict get $figures $cell.area_um2]
        lappend errors [near [dict get $plan area_${cell}_um2] $drawn [expr {0.05 * $drawn}]]
    }
    return $errors
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

test search-cap-grid "capacitor grid: no spare place first, then the squarer" -body {
    list [picotau::cap_grid 32] [picotau::cap_grid 36] [picotau::cap_grid 30] [picotau::cap_grid 7]
} -result {{8 4} {6 6} {6 5} {4 2}}

test search-fold "npn fold: least area over every divisor of the units" -body {
    set brute {}
    foreach fold {1 2 3 6 13 26 39 78} {
        lappend brute [expr {6.7 * (5 * $fold + 2) + 15.43}] [expr {7.11 * (78 / $fold + 2) + 3.43}]
    }
    set areas [lmap {width height} $brute {expr {$width * $height}}]
    near [picotau::npn_array_area 5 78 15.43] [tcl::mathfunc::min {*}$areas] 1e-6
} -result 1

test search-units "unit counts round up to even and never under 4" -body {
    list [picotau::units_for 0.1 0.1] [picotau::units_for 0.1 0.04] [picotau::units_for 0.1 0.035]
} -result {4 8 10}

# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

test sections-220 "220 us gives two sections" -body {
    picotau::sections 220e-6
} -result 2

test sections-split "120.7 us is one section and 120.8 us two" -body {
    list [picotau::sections 120.7e-6] [picotau::sections 120.8e-6]
} -result {1 2}

test sections-too-long "a delay that needs more than 8 sections is refused" -body {
    refused [tool size --delay 1m --budget 1.5u]
} -result {1 0 1 1}

# The second product at 1.5 uA stops on the range row, which comes before
# area. Best sixth b = 4/3, s = 3.627, I_0 = 7.66 nA a section:
# X limit: 6.10 b I_0 = 62.30 nA peak, under the Y limit 68.53 nA
# Noise of two sections: 2 q I_0 x 36.9 s^1.26 x 2 x 12467.86 Hz = (107.0 pA)^2
# Range: 20 log10(62.30 nA / sqrt(2) / 107.0 pA) = 52.29 dB
test sections-220-range "the 220 us plan at 1.5 uA is refused on dynamic range, 52.29 dB" -body {
    set relaxed [relaxed_plan 220e-6 1.5e-6]
    set hand    [hand_range [dict get $relaxed ibias_over_i0] [dict get $relaxed i0_a] 2]
    lassign [tool size --delay 220u --budget 1.5u] status output error
    list $status [dict get $relaxed sections] \
         [string match "*predicted dynamic range [format %.2f $hand] dB is under 56 dB*" $error]
} -result {1 2 1}

# The range passes from 3.45 uA and MIM.gR refuses from 4 uA. At 3.7 uA
# the range is 56.31 dB at b = 7/6 and I_0 = 21.34 nA, and the plan of the
# second product still misses the area row with 78-unit right loops in
# each section, 471,223 um2.
test sections-220-area "the 220 us plan is refused on area once its range passes" -body {
    lassign [tool size --delay 220u --budget 3.7u] status output error
    list $status [string match "*predicted area * over the 300000 um2 limit" $error]
} -result {1 1}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

foreach {name arguments} {
    no-delay          {size --budget 1.5u}
    no-budget         {size --delay 110u}
    negative-delay    {size --delay -110u --budget 1.5u}
    zero-delay        {size --delay 0 --budget 1.5u}
    garbled-delay     {size --delay 110us --budget 1.5u}
    nan-delay         {size --delay nan --budget 1.5u}
    negative-budget   {size --delay 110u --budget -1.5u}
    zero-budget       {size --delay 110u --budget 0u}
    garbled-budget    {size --delay 110u --budget 1,5u}
    small-budget      {size --delay 110u --budget 0.2u}
    area              {size --delay 110u --budget 2.6u}
    mim-area          {size --delay 110u --budget 3.2u}
    dynamic-range     {size --delay 440u --budget 1.9u}
    low-supply        {size --delay 110u --budget 1.5u --vdd 1.6}
    high-supply       {size --delay 110u --budget 1.5u --vdd 2.2}
    garbled-supply    {size --delay 110u --budget 1.5u --vdd high}
    hot               {size --delay 110u --budget 1.5u --temp 90}
    unknown-option    {size --delay 110u --budget 1.5u --gain 2}
    no-value          {size --delay 110u --budget}
    unknown-command   {plan --delay 110u --budget 1.5u}
    no-command        {}
    emit-no-out       {emit --delay 110u --budget 1.5u}
} {
    test bad-$name "refused: $arguments" -body {
        refused [tool {*}$arguments]
    } -result {1 0 1 1}
}

# A section shorter than its node delay, or whose C_l would go to the
# device capacitance, is refused. With 32 units a left device the plan
# stops on C_l up to 10.8 us, before I_0 reaches its floor, and 11 us is
# planned at I_0 = 8.46 nA. The edge is taken at 10 us and 11 us.
test bad-short-delay "a delay too short for the node delay and device capacitance is refused" -body {
    list [string match "*not above the node delay*" [lindex [tool size --delay 1u --budget 1.5u] 2]] \
         [string match "*leaves no C_l*" [lindex [tool size --delay 5u --budget 1.5u] 2]] \
         [string match "*leaves no C_l*" [lindex [tool size --delay 10u --budget 1.5u] 2]] \
         [lindex [tool size --delay 11u --budget 1.5u] 0]
} -result {1 1 1 0}

# 440 us: four sections, and I_bias/I_0 stops at 7/6 where the next sixth
# takes I_0 to 4.77 nA, under 5 nA. At I_0 = 5.25 nA the X limit 37.35 nA
# peak over 115.2 pA of noise gives 47.21 dB.
test bad-messages "each limit names itself" -body {
    set relaxed [relaxed_plan 440e-6 1.9e-6]
    set range   [format %.2f [hand_range [dict get $relaxed ibias_over_i0] [dict get $relaxed i0_a] 4]]
    set checks  {}
    foreach {arguments pattern} [list \
        {--delay 110u --budget 0.2u} {*under the 5e-09 A floor} \
        {--delay 110u --budget 2.6u} {*predicted area*} \
        {--delay 110u --budget 3.2u} {*MIM.gR} \
        {--delay 440u --budget 1.9u} "*dynamic range $range dB is under 56 dB*"] {
        lappend checks [string match $pattern [lindex [tool size {*}$arguments] 2]]
    }
    return $checks
} -result {1 1 1 1}

# At 110 us I_bias/I_0 stays at 2/3 on 32 units from 1.42 uA up, so the
# area no longer steps at the edge and it is taken at the product's delay:
# 299,748 um2 at 1.535 uA and 300,135 um2 at 1.54 uA.
test bad-area-just-past "at 110 us 1.535 uA passes the area row and 1.54 uA does not" -body {
    lassign [tool size --delay 110u --budget 1.54u] status output error
    list [lindex [tool size --delay 110u --budget 1.535u] 0] $status [string match "*predicted area*" $error]
} -result {0 1 1}

# At 110 us and b = 4/3, the best sixth of both, the X limit over the noise:
# 0.87 uA, I_0 = 8.93 nA: 20 log10(72.63 nA / sqrt(2) / 81.71 pA) = 55.97 dB
# 0.88 uA, I_0 = 9.04 nA: 20 log10(73.49 nA / sqrt(2) / 82.19 pA) = 56.02 dB
test bad-range-just-past "at 110 us 0.88 uA passes the 56 dB floor and 0.87 uA does not" -body {
    set relaxed [relaxed_plan 110e-6 0.87e-6]
    set range   [format %.2f [hand_range [dict get $relaxed ibias_over_i0] [dict get $relaxed i0_a] 1]]
    lassign [tool size --delay 110u --budget 0.87u] below output error
    lassign [tool size --delay 110u --budget 0.88u] above output
    list $below [string match "*dynamic range $range dB is under 56 dB*" $error] \
         $above [expr {[dict get [figures $output] dr_db] >= 56}]
} -result {1 1 0 1}

# 2.68 uA stops on the area row, 2.69 uA on MIM.gR at 175,014 um2
test bad-mim-just-past "2.68 uA passes the MIM row and 2.69 uA does not" -body {
    lmap budget {2.68u 2.69u} {
        string match *MIM.gR [lindex [tool size --delay 110u --budget $budget] 2]
    }
} -result {0 1}

test bad-emit-writes-nothing "a refused emit creates no folder" -body {
    set out [file join $folder refused]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 2.6u --out $out] status
    list $status [file exists $out]
} -result {1 0}

# ----------------------------------------------------------------------------
# Trim ladder
# ----------------------------------------------------------------------------

test trim-ends "codes 0, 8 and 15 give 0.724, 1 and 1.241" -body {
    list [near [picotau::trim_factor 0] 0.724 1e-9] [near [picotau::trim_factor 8] 1.0 1e-9] \
         [near [picotau::trim_factor 15] 1.2415 1e-9] [dict get $plan trim_code]
} -result {1 1 1 8}

test trim-step "each code moves the resistor by 3.45 % of nominal" -body {
    near [expr {[picotau::trim_factor 9] - [picotau::trim_factor 8]}] 0.0345 1e-12
} -result 1

foreach code {16 -1 eight 7.5} {
    test trim-bad-$code "trim code $code is refused" -body {
        catch {picotau::trim_factor $code}
    } -result 1
}

# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

test template-fill "placeholders are replaced" -body {
    picotau::fill "a {{first}} b {{second_2}} {{first}}" {first 1 second_2 two}
} -result {a 1 b two 1}

test template-unknown "an unknown name is an error" -body {
    list [catch {picotau::fill "a {{first}} {{third}}" {first 1}} message] $message
} -match glob -result {1 *unknown name 'third'*}

test template-unused "a value left unused is an error" -body {
    list [catch {picotau::fill "a {{first}}" {first 1 second 2}} message] $message
} -match glob -result {1 *value 'second' is not used*}

foreach {name text} {
    open        "a {{first"
    close       "a first}}"
    spaces      "a {{ first }}"
    empty       "a {{}}"
    capital     "a {{First}}"
    dash        "a {{fir-st}}"
    nested      "a {{{{first}}}}"
} {
    test template-malformed-$name "a malformed placeholder is an error: $text" -body {
        list [catch {picotau::fill $text {first 1}} message] [string match *malformed* $message]
    } -result {1 1}
}

proc copy_templates {name} {
    set copy [file join $::folder $name]
    file delete -force $copy
    file copy [file join $::root templates] $copy
    return $copy
}

test template-emit-nothing "a broken template writes no file at all" -body {
    set templates [copy_templates broken]
    set handle [open [file join $templates layout params.tcl] a]
    puts $handle "set extra {{no_such_value}}"
    close $handle
    set out [file join $folder broken_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status output error
    list $status [file exists $out] [string match "*unknown name 'no_such_value'*" $error]
} -result {1 0 1}

test template-emit-stray "a template the tool has no values for is an error" -body {
    set templates [copy_templates stray]
    set handle [open [file join $templates cells tl_other.spice] w]
    puts $handle "* nothing"
    close $handle
    set out [file join $folder stray_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status
    list $status [file exists $out]
} -result {1 0}

test template-emit-top "a file at the top of the template folder is an error too" -body {
    set templates [copy_templates top]
    set handle [open [file join $templates notes.txt] w]
    puts $handle "no values"
    close $handle
    set out [file join $folder top_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status output error
    list $status [file exists $out] [string match "*notes.txt has no values*" $error]
} -result {1 0 1}

# 6 cells (tl_lossy twice), the ac_core and dr_core benches, the layout
# parameters and the check deck: 10 outputs of 9 templates
test template-emit "emit fills every template and leaves no placeholder" -body {
    set out [file join $folder emitted]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out] status output
    set left 0
    foreach path [split [string trim $output] \n] {
        incr left [regexp {\{\{|\}\}} [picotau::read_file $path]]
    }
    list $status [llength [split [string trim $output] \n]] $left
} -result {0 12 0}

test template-emit-missing "a missing template shared by two outputs fails and writes nothing" -body {
    set templates [copy_templates missing]
    file delete [file join $templates cells tl_lossy.spice]
    set out [file join $folder missing_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status output error
    list $status [file exists $out] [expr {[regexp -all {template cells/tl_lossy.spice is missing} $error] >= 1}]
} -result {1 0 1}

set core [file join $folder core]
file delete -force $core
tool emit --delay 110u --budget 1.5u --out $core

test template-lossy-right "tl_lossy_right and tl_lossy come from one template, 78 and 4 units" -body {
    lmap cell {tl_lossy_right tl_lossy} {
        regexp -all -inline -line {^\.(?:subckt|ends) \S+} [picotau::read_file [file join $core cells $cell.spice]]
    }
} -result {{{.subckt tl_npn_array78} {.ends tl_npn_array78} {.subckt tl_lossy_right} {.ends tl_lossy_right}} {{.subckt tl_npn_array4} {.ends tl_npn_array4} {.subckt tl_lossy} {.ends tl_lossy}}}

# a deck's first line is its title, whatever it holds
test template-bench-title "ac_core keeps its title first and the generated line after the banner" -body {
    set lines [split [picotau::read_file [file join $core benches ac_core.sp]] \n]
    list [lindex $lines 0] [lsearch -all -glob $lines {* generated by *}] \
         [llength [lsearch -all -glob [lrange $lines 1 3] {\**}]]
} -result {{ac_core bench of the ideal-bias all-pass core} 4 3}

test template-dr-start "dr_core starts its THD grid at the plan's thd_start_a" -body {
    set lines [split [picotau::read_file [file join $core benches dr_core.sp]] \n]
    llength [lsearch -all -exact $lines "let start = [picotau::number [dict get $exact thd_start_a]]"]
} -result 1

# 6 cell netlists, the ac_core and dr_core benches and the check deck
test template-no-multiplier "no emitted netlist carries m= on a subcircuit instance" -body {
    set paths [glob -directory $core */*.sp */*.spice]
    set found {}
    foreach path $paths {
        foreach line [split [picotau::read_file $path] \n] {
            if {[string match -nocase x* $line] && [string match -nocase "* m=*" $line]} {
                lappend found $line
            }
        }
    }
    list [llength $paths] $found
} -result {11 {}}

# one cap_cmim a unit: 2 right and 6 left units a half
test template-capacitors "capacitor lines give 2 (C_r + C_l) units on four nodes" -body {
    set lines [split [picotau::capacitor_lines {cap_unit_side_um 50.5 cap_units_r 2 cap_units_l 6}] \n]
    set nodes {}
    foreach line $lines {
        if {[regexp {^XC[rl]_[pn]\d+ +(cap_[rl]_[pn]) +vss +cap_cmim w=50.5u l=50.5u$} $line -> node]} {
            dict incr nodes $node
        }
    }
    list [llength $lines] $nodes
} -result {16 {cap_r_p 2 cap_l_p 6 cap_r_n 2 cap_l_n 6}}

test template-capacitors-missing "a plan without cap_units_r gives no capacitor lines" -body {
    catch {picotau::capacitor_lines {cap_unit_side_um 50.5 cap_units_l 6}}
} -result 1

test template-capacitors-garbled "a count that is not a whole number is an error" -body {
    lmap count {three 2.5 0} {
        list [catch {picotau::capacitor_lines [list cap_unit_side_um 50.5 cap_units_r $count cap_units_l 6]} message] \
             [string match "*not a whole number*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test template-array "the unit array repeats Nx = 1 instances and never uses m=" -body {
    set text [picotau::npn_array 6]
    list [regexp -all -line {^XU\d+ c b e bn npn13G2 Nx=1 selft=0$} $text] [regexp {m=} $text] \
         [regexp -all -line {^\.(subckt|ends) tl_npn_array6} $text]
} -result {6 0 2}

# ----------------------------------------------------------------------------
# Given unit counts
# ----------------------------------------------------------------------------

# 34 left units add 2 x 4 x 7.58 fF to the left node and widen both
# lossless arrays of the core
test units-left-given "--units-left 34 gives 34 left units and a larger area" -body {
    lassign [tool size --delay 110u --budget 1.5u --units-left 34] status output
    set given [figures $output]
    list $status [dict get $given units_left] [dict get $given units_right] \
         [expr {[dict get $given area_um2] > [dict get $plan area_um2]}] \
         [expr {[dict get $given c_device_l_f] > [dict get $plan c_device_l_f]}]
} -result {0 34 78 1 1}

# 40 right units shrink the right loops and their X copies: 236,074 um2
test units-right-given "--units-right 40 gives 40 right units and a smaller area" -body {
    lassign [tool size --delay 110u --budget 1.5u --units-right 40] status output
    set given [figures $output]
    list $status [dict get $given units_right] [dict get $given units_left] \
         [expr {[dict get $given area_um2] < [dict get $plan area_um2]}] \
         [expr {[dict get $given c_device_r_f] < [dict get $plan c_device_r_f]}]
} -result {0 40 32 1 1}

test units-given-default "the computed counts given again change nothing" -body {
    lassign [tool size --delay 110u --budget 1.5u --units-left 32 --units-right 78] status output
    list $status [expr {$output eq [lindex $product 1]}]
} -result {0 1}

# 2 and 400 are the ends; 400 right units are refused later on area
test units-given-ends "2 and 400 are taken, 0 and 402 are not" -body {
    set counts [picotau::unit_counts {units_left 2 units_right 400}]
    list [dict get $counts units_left] [dict get $counts units_right] \
         [catch {picotau::unit_counts {units_left 0}}] [catch {picotau::unit_counts {units_right 402}}] \
         [lindex [tool size --delay 110u --budget 1.5u --units-left 2] 0]
} -result {2 400 1 1 0}

test units-given-other "only the left and right counts can be given" -body {
    list [catch {picotau::unit_counts {units_ptat 8}} message] $message
} -result {1 {unit count 'units_ptat' cannot be given}}

foreach side {left right} {
    foreach {name value} {one 1 odd 3 zero 0 above 402 odd-above 401 word abc empty {}
                          negative -4 fraction 4.0 octal 012 hex 0x10} {
        test bad-units-$side-$name "--units-$side '$value' is refused" -body {
            set result [tool size --delay 110u --budget 1.5u --units-$side $value]
            list {*}[refused $result] \
                [string match "picotau: units_$side '$value' is not an even count from 2 to 400" [lindex $result 2]]
        } -result {1 0 1 1 1}
    }
    test bad-units-$side-no-value "--units-$side without a value is refused" -body {
        refused [tool size --delay 110u --budget 1.5u --units-$side]
    } -result {1 0 1 1}
}

test units-emit-left "emit with --units-left 12 draws each device of the core's left loop of 12 units" -body {
    set out [file join $folder units_left]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --units-left 12 --out $out] status
    set text   [picotau::read_file [file join $out cells tl_lossless_left.spice]]
    set inside 0
    set units  0
    foreach line [split $text \n] {
        if {[string match ".subckt tl_npn_array12 *" $line]} {
            set inside 1
        } elseif {[string match ".ends*" $line]} {
            set inside 0
        } elseif {$inside && [string match XU* $line]} {
            incr units
        }
    }
    set devices [regexp -all -line {^XQ\d+\s.*\stl_npn_array12$} $text]
    list $status $units $devices [regexp {tl_npn_array4\M} $text]
} -result {0 12 6 0}

# ----------------------------------------------------------------------------
# Flatness under mismatch
# ----------------------------------------------------------------------------

# One section of 0.1 dB systematic and 0.4 dB sigma: 0.1 + 2.5 x 0.4 = 1.1 dB.
# Two such sections: 0.2 + 2.5 x 0.4 sqrt(2) = 1.6142 dB.
test flatness-one-two "worst of 40 by hand for one and two equal sections" -body {
    with_constants {flat_sigmas 2.5} {
        list [near [picotau::flatness_worst {{0.1 0.4}}] 1.1 1e-9] \
             [near [picotau::flatness_worst {{0.1 0.4} {0.1 0.4}}] 1.6142136 1e-6]
    }
} -result {1 1}

# Unequal sections: |-0.3 + 0.1| + 2.5 sqrt(0.5^2 + 0.2^2) = 1.5463 dB
test flatness-orders "unequal sections give one figure in either order" -body {
    with_constants {flat_sigmas 2.5} {
        list [near [picotau::flatness_worst {{-0.3 0.5} {0.1 0.2}}] 1.5462912 1e-6] \
             [near [picotau::flatness_worst {{0.1 0.2} {-0.3 0.5}}] 1.5462912 1e-6]
    }
} -result {1 1}

# sigma^2 = a/N + b: a = 2, b = 0.01 at N = 50 gives sqrt(0.05) = 0.22361 dB
test flatness-section "a section takes its sigma from the fit at its unit count" -body {
    with_constants {flat_systematic_db -0.05 flat_sigma_a 2.0 flat_sigma_b 0.01} {
        lassign [picotau::section_flatness 50] systematic sigma
        list $systematic [near $sigma 0.2236068 1e-6]
    }
} -result {-0.05 1}

test flatness-plan "the plan prints its predicted worst of 40" -body {
    set expected [picotau::flatness_worst [list [picotau::section_flatness [dict get $plan units_right]]]]
    near [dict get $plan flatness_worst_db] $expected 1e-5
} -result 1

test flatness-no-section "no section is an error" -body {
    picotau::flatness_worst {}
} -returnCodes error -result {no section to predict the flatness of}

test flatness-missing-constant "a missing constant fails the prediction" -body {
    set saved $picotau::constants
    dict unset picotau::constants flat_sigma_b
    try {
        picotau::section_flatness 78
    } finally {
        set picotau::constants $saved
    }
} -returnCodes error -result {no constant 'flat_sigma_b'}

cleanupTests
