# ----------------------------------------------------------------------------
# sizing.tcl    All-pass sizing, current, area and range models
# ----------------------------------------------------------------------------

namespace eval picotau {}

proc picotau::refuse {message} {
    return -code error -errorcode {PICOTAU PLAN} $message
}

# ----------------------------------------------------------------------------
# Transfer function
# ----------------------------------------------------------------------------

# Time constants of one ideal section of low-frequency delay D
proc picotau::ideal_taus {delay} {
    set q      [constant q]
    set omega0 [expr {2.0 / ($q * $delay)}]
    list [expr {1.0 / ($q * $omega0)}] [expr {$q / $omega0}]
}

# Group delay of one section, equation (2) of the reference
proc picotau::group_delay {tau_l tau_r frequency} {
    set omega0 [expr {1.0 / sqrt($tau_l * $tau_r)}]
    set q      [expr {$omega0 * $tau_r}]
    set omega  [expr {2.0 * acos(-1) * $frequency}]
    set square [expr {$omega * $omega}]
    set pole   [expr {$omega0 * $omega0}]
    expr {2.0 * $q * $omega0 * ($square + $pole)
          / ($q * $q * ($square - $pole) ** 2 + $square * $pole)}
}

proc picotau::band_ratio {tau_l tau_r} {
    expr {[group_delay $tau_l $tau_r [constant band_high_hz]]
          / [group_delay $tau_l $tau_r [constant band_low_hz]]}
}

# Fewest equal sections whose band ratio stays at the floor
proc picotau::sections {delay} {
    for {set count 1} {$count <= [constant sections_max]} {incr count} {
        if {[band_ratio {*}[ideal_taus [expr {$delay / $count}]]] >= [constant ratio_floor]} {
            return $count
        }
    }
    refuse "delay [number $delay] s needs more than [constant sections_max] sections"
}

# Grid of the predicted curve, 40 points a decade from 200 Hz up to 4 kHz
proc picotau::curve_grid {} {
    set low    [constant band_low_hz]
    set high   [constant band_high_hz]
    set points [constant points_per_decade]
    set grid {}
    for {set index 0} {1} {incr index} {
        set frequency [expr {$low * 10.0 ** ($index / double($points))}]
        if {$frequency > $high} {
            return $grid
        }
        lappend grid $frequency
    }
}

# ----------------------------------------------------------------------------
# Trim, current and dynamic range
# ----------------------------------------------------------------------------

# Resistor over its nominal value at a trim code, in whole LSB: the fixed
# part and the code over the fixed part and the nominal code
proc picotau::trim_factor {code} {
    set top [expr {2 ** [constant trim_bits] - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        return -code error -errorcode {PICOTAU INPUT} "trim code '$code' is not an integer from 0 to $top"
    }
    set base [constant trim_base_lsb]
    expr {double($base + $code) / ($base + [constant trim_nominal_code])}
}

# ----------------------------------------------------------------------------
# PTAT reference and bias mirrors
# ----------------------------------------------------------------------------

# Unit counts of the bias mirrors: the least I_ol count whose I_or, I_bias
# and I_splitter counts all lie within the tolerance of their ratios. The
# PTAT pair runs at I_0, on as many units as I_ol.
proc picotau::bias_mirror {right_ratio bias_ratio splitter_ratio} {
    set tolerance [constant bias_ratio_tolerance]
    for {set units [constant units_min]} {$units <= [constant bias_units_max]} {incr units} {
        set counts [dict create]
        set worst 0.0
        foreach {name ratio} [list or $right_ratio bias $bias_ratio split $splitter_ratio] {
            set count [expr {int(round($units * $ratio))}]
            if {$count < 1} {
                set count 1
            }
            dict set counts $name $count
            set worst [expr {max($worst, abs($count / ($units * $ratio) - 1.0))}]
        }
        if {$worst <= $tolerance} {
            return [dict create \
                bias_units_ol    $units \
                bias_units_or    [dict get $counts or] \
                bias_units_bias  [dict get $counts bias] \
                bias_units_split [dict get $counts split] \
                bias_units_ref   $units \
                bias_ratio_error $worst]
        }
    }
    refuse "no I_ol count up to [constant bias_units_max] units keeps every bias mirror ratio within\
        [format %.1f [expr {100.0 * $tolerance}]] %"
}

# Straight rppd segments of the PTAT resistor: the fewest segments an LSB
# whose length stays within the longest segment, each of the same length
proc picotau::ptat_resistor {resistor} {
    set lsb   [expr {$resistor * [constant trim_step]}]
    set width [constant rppd_width]
    set weff  [expr {$width + [constant rppd_width_extra]}]
    set heads [expr {2.0 * [constant rppd_head_ohm] / $width}]
    set grid  [constant mos_grid]
    for {set per_lsb 1} {$per_lsb <= 1000} {incr per_lsb} {
        set length [expr {($lsb / $per_lsb - $heads) * $weff / [constant rppd_sheet]}]
        if {$length <= [constant rppd_segment]} {
            break
        }
    }
    if {$length > [constant rppd_segment]} {
        refuse "an LSB of [number $lsb] ohm needs more than 1000 rppd segments"
    }
    if {$length < 2.0 * $width} {
        refuse "an LSB of [number $lsb] ohm is too short for one rppd segment"
    }
    set length [expr {round($length / $grid) * $grid}]
    set segment [expr {[constant rppd_sheet] * $length / $weff + $heads}]
    set lsb_count [expr {[constant trim_base_lsb] + 2 ** [constant trim_bits] - 1}]
    dict create \
        r_segment_um     $length \
        r_segment_ohm    $segment \
        r_segments_lsb   $per_lsb \
        r_segments       [expr {$per_lsb * $lsb_count}] \
        r_trim_lsb_ohm   [expr {$per_lsb * $segment}] \
        r_drawn_ohm      [expr {$per_lsb * $segment * ([constant trim_base_lsb] + [constant trim_nominal_code])}]
}

# MOS area of the bias: every mirror unit, the start-up and the trim
# switches
proc picotau::bias_area {mirror sections} {
    set units [expr {2 * [dict get $mirror bias_units_ref]
                     + $sections * (2 * ([dict get $mirror bias_units_ol] + [dict get $mirror bias_units_or]
                                         + [dict get $mirror bias_units_bias]) + [dict get $mirror bias_units_split])}]
    expr {$units * ([constant bias_unit_w] + [constant bias_unit_space]) * ([constant bias_unit_l] + [constant bias_unit_head])
          + [constant mos_startup]}
}

# I_0 at the corner with the smallest currents over I_0 at the design
# temperature: the least unit capacitance, which the delay trim follows, and
# the coldest temperature
proc picotau::cold_share {temperature} {
    expr {([constant temp_min] + 273.15) / ($temperature + 273.15) / [constant corner_cap_spread]}
}

# I_splitter over I_0. Y rests at I_splitter - I_bias and X at I_bias, so
# I_splitter is set where the Y limit lies a margin over the X limit. More
# splitter current buys no clip level and costs noise and supply current.
proc picotau::splitter_ratio {bias_ratio} {
    expr {$bias_ratio * (1.0 + [constant dr_y_margin] * [constant dr_clip_x] / [constant dr_clip_y])}
}

# Supply current of the line per unit I_0 of all sections together, with
# I_or = right_ratio I_0 and I_ol = I_0
proc picotau::current_coefficient {bias_ratio {right_ratio 1.0} {splitter {}}} {
    if {$splitter eq ""} {
        set splitter [splitter_ratio $bias_ratio]
    }
    expr {([constant current_splitter] + [constant current_input_copies]) * $splitter
          + [constant current_feedback] * ($splitter - $bias_ratio)
          + [constant current_integrators] * ($right_ratio + 1.0)
          + [constant current_bias_branches] * $bias_ratio
          + [constant current_combiner] * (2.0 * $bias_ratio + $splitter)
          + [constant current_ptat]
          + [constant current_distribution]}
}

# Worst-corner current over the current at the design temperature
proc picotau::corner_factor {temperature} {
    set hot [constant corner_hot_celsius]
    expr {[constant corner_cap_spread] * [constant corner_trim_step]
          * ($hot + 273.15) / ($temperature + 273.15)
          / (1.0 + [constant rppd_tc] * ($hot - $temperature))}
}

# Input noise power over the shot noise of I_0, a power of I_splitter/I_0
# fitted to the dr_core runs
proc picotau::noise_weight {bias_ratio {splitter {}}} {
    if {$splitter eq ""} {
        set splitter [splitter_ratio $bias_ratio]
    }
    expr {[constant dr_noise_share] * $splitter ** [constant dr_noise_power]}
}

# Peak input at the 7 % THD point, the lower of the X limit, which follows
# the rest value I_bias of X, and the Y limit, which follows the rest value
# I_splitter - I_bias of Y
proc picotau::clip_level {bias_ratio current {splitter {}}} {
    if {$splitter eq ""} {
        set splitter [splitter_ratio $bias_ratio]
    }
    set x [expr {[constant dr_clip_x] * $bias_ratio * $current}]
    set y [expr {[constant dr_clip_y] * ($splitter - $bias_ratio) * $current}]
    expr {min($x, $y)}
}

# A-weighted rms input noise of the line, the noise of all sections added
proc picotau::input_noise {bias_ratio current sections {splitter {}}} {
    expr {sqrt(2.0 * [constant charge] * $current * [noise_weight $bias_ratio $splitter]
               * $sections * [constant a_bandwidth_hz])}
}

# ----------------------------------------------------------------------------
# Flatness under mismatch
# ----------------------------------------------------------------------------

# Systematic magnitude and sigma at 4 kHz of one section, in dB, from the
# fit sigma^2 = a/N + b over the right-loop units N
proc picotau::section_flatness {units_right} {
    list [constant flat_systematic_db] \
        [expr {sqrt([constant flat_sigma_a] / double($units_right) + [constant flat_sigma_b])}]
}

# Worst of 40 samples of a line, from one {systematic sigma} pair a section.
# The sections share f0, so their systematic parts add and their random
# parts add in power.
proc picotau::flatness_worst {sections} {
    if {![llength $sections]} {
        error "no section to predict the flatness of"
    }
    set systematic 0.0
    set power 0.0
    foreach section $sections {
        lassign $section offset sigma
        set systematic [expr {$systematic + $offset}]
        set power [expr {$power + $sigma ** 2}]
    }
    expr {abs($systematic) + [constant flat_sigmas] * sqrt($power)}
}

# rms input at 7 % THD over the A-weighted rms input noise
proc picotau::dynamic_range {bias_ratio current sections {splitter {}}} {
    expr {20.0 * log10([clip_level $bias_ratio $current $splitter] / sqrt(2.0)
                       / [input_noise $bias_ratio $current $sections $splitter])}
}

# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------

# Change of 20 log10 |H| of one section per unit of band-pass gain g,
# where H = 1 - 2 g H_BP
proc picotau::gain_slope {tau_l tau_r frequency {gain 1.0}} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set a     [expr {1.0 - $omega * $omega * $tau_l * $tau_r}]
    set b     [expr {$omega * $tau_l}]
    set norm  [expr {$a * $a + $b * $b}]
    set real  [expr {$b * $b / $norm}]
    set imag  [expr {$b * $a / $norm}]
    set h_real [expr {1.0 - 2.0 * $gain * $real}]
    set h_imag [expr {-2.0 * $gain * $imag}]
    expr {20.0 / log(10.0) * ($h_real * (-2.0 * $real) + $h_imag * (-2.0 * $imag))
          / ($h_real * $h_real + $h_imag * $h_imag)}
}

# Slope of the 4 kHz magnitude against the 200 Hz magnitude of a line
proc picotau::band_slope {sections tau_l tau_r {gain 1.0}} {
    expr {$sections * ([gain_slope $tau_l $tau_r [constant band_high_hz] $gain]
                       - [gain_slope $tau_l $tau_r [constant band_low_hz] $gain])}
}

# Cells of each bit of a binary trim word, in series below the depth and
# in parallel above it, and the cell count
proc picotau::trim_word {bits depth} {
    set series   {}
    set parallel {}
    set cells 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend series   [expr {$bit < $depth ? 2 ** ($depth - $bit) : 1}]
        lappend parallel [expr {$bit > $depth ? 2 ** ($bit - $depth) : 1}]
        incr cells [expr {[lindex $series end] * [lindex $parallel end]}]
    }
    list $series $parallel $cells
}

# Trim of the band-pass gain shared by every section. The range is the
# sigmas of the line's untrimmed gain error plus its systematic part, and
# the step the largest that leaves gtrim_step_db_max against it.
proc picotau::gain_trim {units_right sections tau_l tau_r} {
    set slope [band_slope $sections $tau_l $tau_r]
    if {$slope <= 0} {
        refuse "the 4 kHz magnitude does not rise with the band-pass gain (slope [number $slope] dB)"
    }
    set sigma [expr {sqrt([constant gtrim_sigma_a] / double($units_right) + [constant gtrim_sigma_b])
                     / sqrt($sections)}]
    set range [trim_range $units_right $sections]

    # the slope is steepest at the low end of the range
    set steep    [expr {max($slope, [band_slope $sections $tau_l $tau_r [expr {1.0 - $range}]])}]
    set step_max [expr {[constant gtrim_step_db_max] / $steep}]
    for {set bits 1} {$bits <= [constant gtrim_bits_max]} {incr bits} {
        set mid [expr {2 ** ($bits - 1)}]
        if {$range / $mid <= $step_max} {
            break
        }
    }
    if {$bits > [constant gtrim_bits_max]} {
        refuse "a gain-trim range of [format %.1f [expr {100.0 * $range}]] % needs more than\
            [constant gtrim_bits_max] bits at [constant gtrim_step_db_max] dB a step"
    }
    set step [expr {$range / $mid}]

    # Every bit is built of one cell, in series below the series depth and
    # in parallel above it, because the hv NMOS current share of a W/L moves
    # by 10 % and more with W and L. Cells in series divide exactly in weak
    # inversion. The cell length folds in the cell's share against the
    # 40/10 um mirror.
    set mirror [expr {[constant right_share] * [constant mirror_diode_w] / [constant mirror_l]}]
    set depth  [expr {min([constant gtrim_depth], $bits - 1)}]
    set ratio  [expr {2 ** $depth * $step * $mirror / [constant gtrim_cell_share]}]
    lassign [trim_word $bits $depth] series parallel cells

    # cell width: the least that keeps the threshold mismatch of the top
    # bit under gtrim_dnl_db, a grid step at a time, because the length
    # goes to its grid too
    set grid   [constant mos_grid]
    set cell_w [constant gtrim_cell_w]
    while 1 {
        set cell_l [expr {round($cell_w / $ratio / $grid) * $grid}]
        set mismatch [expr {$mid * $step * $slope * [constant nmos_avt]
                            / ([constant weak_slope] * sqrt([lindex $parallel end] * $cell_w * $cell_l))}]
        if {$mismatch <= [constant gtrim_dnl_db]} {
            break
        }
        set cell_w [expr {(round($cell_w / $grid) + 1) * $grid}]
    }
    set area [expr {$cells * ($cell_w + [constant gtrim_finger_space]) * ($cell_l + [constant gtrim_finger_head])
                    + $bits * [constant gtrim_switch_area]}]
    set fixed_w [expr {[constant mirror_l] * $mirror * (1.0 - $mid * $step)}]
    set top     [expr {2 * $mid - 1}]
    dict create \
        gtrim_bits         $bits \
        gtrim_mid          $mid \
        gtrim_top          $top \
        gtrim_sigma        $sigma \
        gtrim_range        $range \
        gtrim_range_down   [expr {$mid * $step}] \
        gtrim_range_up     [expr {($top - $mid) * $step}] \
        gtrim_step         $step \
        gtrim_slope_db     $slope \
        gtrim_step_db      [expr {$step * $slope}] \
        gtrim_step_db_low  [expr {$step * $steep}] \
        gtrim_cell_w_um    $cell_w \
        gtrim_cell_l_um    $cell_l \
        gtrim_series       $series \
        gtrim_parallel     $parallel \
        gtrim_dnl_db       $mismatch \
        right_fixed_w_um   $fixed_w \
        copy_w_um          [constant mirror_diode_w] \
        gtrim_area_um2     $area
}

# ----------------------------------------------------------------------------
# Flat trim
# ----------------------------------------------------------------------------

# Trim of the whole input copy of every half, shared by every section. The
# mid code lifts the mean flat loss of the line, and the range either side
# is the sigmas of the line's 200 Hz magnitude plus the corner spread that
# the mid code leaves. The step is the largest that leaves
# ftrim_step_db_max at the low end of the range. The fingers are hv PMOS
# cells beside M_feed, so the scale k of both copies is linear in the code.
proc picotau::flat_trim {units_left units_splitter sections} {
    whole_sections $sections
    set centre [expr {10.0 ** ($sections * [constant trim_flat_systematic] / 20.0)}]
    set sigma [expr {sqrt($sections) * [trimmed_sigma $units_left $units_splitter]}]
    set range_db [expr {[constant ftrim_sigmas] * $sigma + $sections * [constant trim_flat_corner]}]
    set range [expr {10.0 ** ($range_db / 20.0) - 1.0}]
    if {$range >= 0.5} {
        refuse "a flat-trim range of [format %.2f $range_db] dB leaves less than half the input copy at code 0"
    }
    set step_max [expr {(10.0 ** ([constant ftrim_step_db_max] / 20.0) - 1.0) * (1.0 - $range)}]
    for {set bits 1} {$bits <= [constant ftrim_bits_max]} {incr bits} {
        set mid [expr {2 ** ($bits - 1)}]
        if {$range / $mid <= $step_max} {
            break
        }
    }
    if {$bits > [constant ftrim_bits_max]} {
        refuse "a flat-trim range of [format %.2f $range_db] dB needs more than\
            [constant ftrim_bits_max] bits at [constant ftrim_step_db_max] dB a step"
    }
    set step [expr {$range / $mid}]

    # cells in series below the depth and in parallel above it, as in the
    # gain trim; the cell length folds in the cell's share against M_input
    set mirror [expr {$centre * [constant feed_w] / [constant feed_l]}]
    set depth  [expr {min([constant ftrim_depth], $bits - 1)}]
    set ratio  [expr {2 ** $depth * $step * $mirror / [constant ftrim_cell_share]}]
    lassign [trim_word $bits $depth] series parallel cells

    # cell width: the least that keeps the threshold mismatch of the top
    # bit under ftrim_dnl_db in the 200 Hz magnitude, a grid step at a time
    set top_db [expr {20.0 / log(10.0) * $mid * $step}]
    set grid   [constant mos_grid]
    set cell_w [constant ftrim_cell_w]
    while 1 {
        set cell_l [expr {round($cell_w / $ratio / $grid) * $grid}]
        set mismatch [expr {$top_db * [constant pmos_avt]
                            / ([constant weak_slope] * sqrt([lindex $parallel end] * $cell_w * $cell_l))}]
        if {$mismatch <= [constant ftrim_dnl_db]} {
            break
        }
        set cell_w [expr {(round($cell_w / $grid) + 1) * $grid}]
    }
    set area [expr {$cells * ($cell_w + [constant gtrim_finger_space]) * ($cell_l + [constant gtrim_finger_head])
                    + $bits * [constant gtrim_switch_area]}]
    set top [expr {2 * $mid - 1}]
    dict create \
        ftrim_bits         $bits \
        ftrim_mid          $mid \
        ftrim_top          $top \
        ftrim_centre       $centre \
        ftrim_sigma_db     $sigma \
        ftrim_range_db     $range_db \
        ftrim_range_down   [expr {$mid * $step}] \
        ftrim_range_up     [expr {($top - $mid) * $step}] \
        ftrim_step         $step \
        ftrim_step_db      [expr {20.0 * log10(1.0 + $step)}] \
        ftrim_step_db_low  [expr {20.0 * log10(1.0 + $step / (1.0 - $mid * $step))}] \
        ftrim_cell_w_um    $cell_w \
        ftrim_cell_l_um    $cell_l \
        ftrim_series       $series \
        ftrim_parallel     $parallel \
        ftrim_dnl_db       $mismatch \
        feed_fixed_w_um    [expr {$centre * [constant feed_w] * (1.0 - $mid * $step)}] \
        ftrim_area_um2     $area
}

# ----------------------------------------------------------------------------
# Unit counts
# ----------------------------------------------------------------------------

# Smallest even count of at least units_min whose sigma meets the target
proc picotau::units_for {single target} {
    set count [expr {int(ceil(($single / $target) ** 2 - 1e-9))}]
    set count [expr {max($count, [constant units_min])}]
    expr {$count + $count % 2}
}

# Unit count given in place of the computed one, an even count from 2 to
# 400. Leading zeros are refused because Tcl would read 012 as octal.
proc picotau::given_units {text what} {
    if {![regexp {^[1-9][0-9]*$} $text] || $text % 2 || $text > 400} {
        return -code error -errorcode {PICOTAU INPUT} "$what '$text' is not an even count from 2 to 400"
    }
    return $text
}

# A section count of the models, a whole number from 1
proc picotau::whole_sections {sections} {
    if {![string is integer -strict $sections] || $sections < 1} {
        return -code error -errorcode {PICOTAU INPUT} "section count '$sections' is not a whole number from 1"
    }
    return $sections
}

# Range of the gain trim, as a fraction of the band-pass gain, for N_right
proc picotau::trim_range {units_right sections} {
    whole_sections $sections
    expr {[constant gtrim_sigmas] * sqrt([constant gtrim_sigma_a] / double($units_right)
                                         + [constant gtrim_sigma_b]) / sqrt($sections)
          + [constant gtrim_systematic]}
}

# Sigma of the 200 Hz magnitude of one section in dB at the mid codes, the
# flat part that the gain trim cannot move: the loss devices of the left
# loops, the splitter, and the MOS mirrors
proc picotau::trimmed_sigma {units_left units_splitter} {
    expr {sqrt([constant trim_flat_left] / double($units_left)
               + [constant trim_flat_splitter] / double($units_splitter)
               + [constant trim_flat_fixed])}
}

# Worst trimmed magnitude of 40 samples of a line in dB. Both trims leave
# the shape error that neither moves, which adds as it is over sections of
# one f0, and half a step of each.
proc picotau::trimmed_worst {sections gtrim_step_db ftrim_step_db} {
    whole_sections $sections
    expr {$sections * [constant trim_shape_systematic]
          + [constant flat_sigmas] * sqrt($sections) * [constant trim_shape_sigma]
          + ($gtrim_step_db + $ftrim_step_db) / 2.0}
}

# Counts of every group; given holds units_left or units_right to replace.
# N_right keeps the gain-trim range within its largest at the least area.
proc picotau::unit_counts {sections tau_l tau_r {given {}}} {
    whole_sections $sections
    dict for {name text} $given {
        if {$name ni {units_left units_right}} {
            return -code error -errorcode {PICOTAU INPUT} "unit count '$name' cannot be given"
        }
        given_units $text $name
    }
    set sigma [constant npn_sigma]
    set ratio [constant ptat_ratio]
    set ptat  [expr {$sigma * sqrt(1.0 + 1.0 / $ratio) / log($ratio)}]

    # right loops: of the counts whose trim range stays within its largest,
    # the one of least area with its trim cells, which step in whole bits
    if {[dict exists $given units_right]} {
        set right [dict get $given units_right]
    } else {
        set least {}
        for {set count [constant units_right_shown]} {$count <= 400} {incr count 2} {
            if {[trim_range $count $sections] > [constant gtrim_range_max]} {
                continue
            }
            if {$least eq ""} {
                set least $count
            }
            if {$count > $least + [constant gtrim_count_span]} {
                break
            }
            set area [expr {[constant halves] * ([npn_array_area [constant devices_lossy] $count [constant npn_side_integrator]]
                            + [npn_array_area [constant devices_copies] $count [constant npn_side_single]]
                            + [dict get [gain_trim $count $sections $tau_l $tau_r] gtrim_area_um2])}]
            if {![info exists best_right] || $area < [lindex $best_right 1]} {
                set best_right [list $count $area]
            }
        }
        if {![info exists best_right]} {
            refuse "no right-loop count up to 400 keeps the gain-trim range within\
                [format %.0f [expr {100.0 * [constant gtrim_range_max]}]] %"
        }
        set right [lindex $best_right 0]
    }

    # Left loops and splitter at the counts where the dynamic-range and THD
    # rows were shown; the plan cuts the left count to fit the area row.
    if {[dict exists $given units_left]} {
        set left [dict get $given units_left]
    } else {
        set left [constant units_left_shown]
    }
    set splitter [constant units_splitter_shown]

    dict create \
        units_splitter   $splitter \
        units_left       $left \
        units_right      $right \
        units_ptat       [units_for $ptat  [constant sigma_ptat]] \
        units_leaf_lossy [constant units_leaf_lossy] \
        units_leaf_lossless [constant units_leaf_lossless]
}

# ----------------------------------------------------------------------------
# Capacitors and area
# ----------------------------------------------------------------------------

proc picotau::unit_capacitance {side} {
    expr {[constant cap_area_density] * $side * $side
          + 4.0 * [constant cap_perimeter_density] * $side}
}

# Unit side whose capacitance is the target, on the layout grid
proc picotau::unit_side {capacitance} {
    set area      [constant cap_area_density]
    set perimeter [expr {4.0 * [constant cap_perimeter_density]}]
    set side [expr {(-$perimeter + sqrt($perimeter ** 2 + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
    set grid [constant cap_grid]
    expr {round($side / $grid) * $grid}
}

# Columns and rows holding count units, rows <= columns <= 2 rows, fewest
# spare places first
proc picotau::cap_grid {count} {
    set best {}
    for {set rows 1} {$rows <= $count} {incr rows} {
        for {set columns $rows} {$columns <= 2 * $rows} {incr columns} {
            if {$columns * $rows < $count} {
                continue
            }
            set key [list [expr {$columns * $rows - $count}] [expr {$columns - $rows}]]
            if {$best eq "" || [lindex $key 0] < [lindex $best 0]
                    || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
                set best [concat $key $columns $rows]
            }
            break
        }
    }
    lrange $best 2 3
}

# Drawn MIM and footprint of the capacitor array
proc picotau::cap_array {count side} {
    lassign [cap_grid $count] columns rows
    set gap    [constant cap_gap]
    set ring   [constant cap_ring_width]
    set margin [constant cap_margin]
    set width  [expr {$columns * $side + ($columns - 1) * $gap}]
    set height [expr {$rows * $side + ($rows - 1) * $gap}]
    set inner  [expr {($width + 2 * $gap) * ($height + 2 * $gap)}]
    set outer  [expr {($width + 2 * $gap + 2 * $ring) * ($height + 2 * $gap + 2 * $ring)}]
    set mim    [expr {$columns * $rows * $side * $side + $outer - $inner}]
    set footprint [expr {($width + 2 * ($gap + $ring + $margin)) * ($height + 2 * ($gap + $ring + $margin))}]
    dict create columns $columns rows $rows mim $mim footprint $footprint
}

# Area of one common-centroid npn13G2 array with its dummy ring, side
# devices and guard ring, folded to the smallest area
proc picotau::npn_array_area {devices units side} {
    lindex [npn_array_fold $devices $units $side] 0
}

# Smallest area of that array and the number of unit rows set side by side
proc picotau::npn_array_fold {devices units side} {
    set best {}
    for {set fold 1} {$fold <= $units} {incr fold} {
        if {$units % $fold} {
            continue
        }
        set width  [expr {[constant npn_pitch_x] * ($devices * $fold + 2) + $side}]
        set height [expr {[constant npn_pitch_y] * ($units / $fold + 2) + [constant npn_height_extra]}]
        set area   [expr {$width * $height}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $fold]
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Plan of a line. Without a given left count the plan starts at the count
# shown in dr_core and cuts two units at a time until the area row is met,
# never under the fewest left units shown at the top flat code.
proc picotau::plan {delay budget vdd temperature {given {}}} {
    if {[dict exists $given units_left]} {
        return [plan_counts $delay $budget $vdd $temperature $given 1]
    }
    for {set left [constant units_left_shown]} {$left >= [constant units_left_floor]} {incr left -2} {
        set plan [plan_counts $delay $budget $vdd $temperature [dict merge $given [list units_left $left]] 0]
        if {[dict get $plan area_um2] <= [constant area_limit]} {
            return $plan
        }
    }
    refuse "predicted area [format %.0f [dict get $plan area_um2]] um2 at [dict get $plan units_left] left units,\
        the fewest shown at the top flat code, is over the [constant area_limit] um2 limit"
}

# Plan at given unit counts; check_area refuses a plan over the area row
proc picotau::plan_counts {delay budget vdd temperature given check_area} {

    # operating range
    if {$temperature < [constant temp_min] || $temperature > [constant temp_max]} {
        return -code error -errorcode {PICOTAU INPUT} \
            "temperature [number $temperature] C is outside [constant temp_min] to [constant temp_max] C"
    }
    set headroom [expr {[constant supply_low_share] * $vdd - [constant stack_v]}]
    if {$headroom < 0} {
        refuse "supply [number $vdd] V leaves [format %.3f $headroom] V for one V_SG and one V_BE at its low corner"
    }
    if {$vdd > [constant vdd_max]} {
        refuse "supply [number $vdd] V is above the [constant vdd_max] V top of the V_CE rows"
    }

    # sections and time constants
    set sections      [sections $delay]
    set section_delay [expr {$delay / $sections}]
    set q             [constant q]
    set omega0        [expr {2.0 / ($q * $section_delay)}]
    lassign [ideal_taus $section_delay] tau_l tau_r

    # device capacitance on the capacitor nodes
    set units [unit_counts $sections $tau_l $tau_r $given]
    set c_device_r [expr {[constant cap_device_right] * [constant devices_node_right] * [dict get $units units_right]
                          + [constant cap_fixed_right]}]
    set c_device_l [expr {[constant cap_device_left] * [constant devices_node_left] * [dict get $units units_left]}]
    set thermal    [expr {[constant boltzmann] * ($temperature + 273.15) / [constant charge]}]

    # I_or is raised over I_0 until the right capacitor with its device
    # capacitance gives tau_l/3, which moves I_0 through the budget
    set corner      [corner_factor $temperature]
    set floor       [constant i0_min]
    set shares      [expr {[constant current_margin] * $corner}]
    set right_ratio 1.0
    set settled     0
    set ratios      {}
    for {set pass 0} {$pass < 20 && !$settled} {incr pass} {

        # current budget and I_bias/I_0
        set bias_ratio [constant ibias_default]
        set current [expr {$budget / ($shares * [current_coefficient $bias_ratio $right_ratio] * $sections)}]
        if {$current < $floor} {
            refuse "budget [number $budget] A gives I_0 = [number $current] A a section,\
                under the [number $floor] A floor"
        }
        set steps  [expr {int(round(([constant ibias_max] - $bias_ratio) / [constant ibias_step]))}]
        set chosen {}
        for {set step 0} {$step <= $steps} {incr step} {
            set bias_ratio [expr {[constant ibias_default] + $step * [constant ibias_step]}]
            set current [expr {$budget / ($shares * [current_coefficient $bias_ratio $right_ratio] * $sections)}]
            if {$current < $floor} {
                break
            }
            set range [dynamic_range $bias_ratio $current $sections]
            if {$chosen eq "" || $range > [lindex $chosen 2]} {
                set chosen [list $bias_ratio $current $range]
            }
            if {$range >= [constant dr_goal_db]} {
                set chosen [list $bias_ratio $current $range]
                break
            }
        }
        lassign $chosen bias_ratio current range

        # capacitors on whole units, C_l/C_r = 3, sized for the section
        # delay less the delay of the one-V_BE nodes
        set gm        [expr {$current / ([constant n_f] * $thermal)}]
        set excess    [expr {[constant cap_node_delay] / $gm}]
        if {$section_delay <= $excess} {
            refuse "section delay [number $section_delay] s is not above the node delay [number $excess] s"
        }
        set sized     [lindex [ideal_taus [expr {$section_delay - $excess}]] 0]
        set c_l_ideal [expr {$sized * $gm - $c_device_l}]
        if {$c_l_ideal <= 0} {
            refuse "section delay [number $section_delay] s leaves no C_l beside the device capacitance"
        }
        set c_r_ideal [expr {$c_l_ideal * $q * $q}]
        set units_r   [expr {int(ceil($c_r_ideal / [unit_capacitance [constant cap_side_max]] - 1e-9))}]
        set side      [unit_side [expr {$c_r_ideal / $units_r}]]
        set c_unit    [unit_capacitance $side]
        set units_l   [expr {int(round($units_r * $c_l_ideal / $c_r_ideal))}]
        set c_r       [expr {$units_r * $c_unit}]
        set c_l       [expr {$units_l * $c_unit}]

        # I_or/I_0 that makes tau_r = tau_l/3 with the device capacitance
        set ratio [expr {(1.0 / $q / $q) * ($c_r + $c_device_r) / ($c_l + $c_device_l)}]
        # The unit side is rounded to its grid, so the ratio can swap
        # between two values a grid step apart; a value met before settles.
        set settled [expr {abs($ratio - $right_ratio) < 1e-9}]
        foreach earlier $ratios {
            if {abs($ratio - $earlier) < 1e-9} {
                set settled 1
            }
        }
        lappend ratios $right_ratio
        set right_ratio $ratio
    }
    if {!$settled} {
        refuse "I_or/I_0 did not settle in 20 passes"
    }

    # bias mirrors on whole units; every later figure takes the quantized
    # ratios
    set mirror      [bias_mirror $right_ratio $bias_ratio [splitter_ratio $bias_ratio]]
    set ol_units    [dict get $mirror bias_units_ol]
    set right_ratio [expr {double([dict get $mirror bias_units_or]) / $ol_units}]
    set bias_ratio  [expr {double([dict get $mirror bias_units_bias]) / $ol_units}]
    set splitter    [expr {double([dict get $mirror bias_units_split]) / $ol_units}]
    set range       [dynamic_range $bias_ratio $current $sections $splitter]
    if {$range < [constant dr_floor_db]} {
        refuse "predicted dynamic range [format %.2f $range] dB is under [constant dr_floor_db] dB\
            at I_bias/I_0 = [format %.3f $bias_ratio]"
    }
    set clip        [clip_level $bias_ratio $current $splitter]
    set iq          [expr {[current_coefficient $bias_ratio $right_ratio $splitter] * $current * $sections}]
    set tau_l_drawn [expr {($c_l + $c_device_l) / $gm}]
    set tau_r_drawn [expr {($c_r + $c_device_r) / ($gm * $right_ratio)}]
    set cap_units [expr {($units_l + $units_r) * [constant halves] * $sections}]
    set array     [cap_array $cap_units $side]
    if {[dict get $array mim] > [constant mim_limit]} {
        refuse "MIM area [format %.0f [dict get $array mim]] um2 is over the\
            [constant mim_limit] um2 limit of MIM.gR"
    }

    # PTAT resistor, one reference for all sections, its pair at I_0 on as
    # many mirror units as I_ol
    set ptat_current [expr {$current * [dict get $mirror bias_units_ref] / $ol_units}]
    set resistor     [expr {[constant n_f] * $thermal * log([constant ptat_ratio]) / $ptat_current}]
    set top          [expr {2 ** [constant trim_bits] - 1}]
    set ladder       [ptat_resistor $resistor]
    set segments     [dict get $ladder r_segments]

    # unit counts and area
    set single      [constant npn_side_single]
    set integrator  [constant npn_side_integrator]
    set area_splitter [npn_array_area [constant devices_splitter] [dict get $units units_splitter] $single]
    set area_right    [npn_array_area [constant devices_lossy] [dict get $units units_right] $integrator]
    set area_left     [npn_array_area [constant devices_lossless] [dict get $units units_left] $integrator]
    set area_copies   [npn_array_area [constant devices_copies] [dict get $units units_right] $single]
    set area_ptat     [npn_array_area [constant devices_ptat] [dict get $units units_ptat] $single]
    set arrays [expr {$sections * ($area_splitter
                      + [constant halves] * ($area_right + $area_left + $area_copies)) + $area_ptat}]
    set trim     [gain_trim [dict get $units units_right] $sections $tau_l $tau_r]
    set flat     [flat_trim [dict get $units units_left] [dict get $units units_splitter] $sections]
    set area_bias [bias_area $mirror $sections]
    set mos      [expr {$sections * ([constant mos_section] + [constant halves]
                                     * ([dict get $trim gtrim_area_um2] + [dict get $flat ftrim_area_um2]))
                        + $area_bias}]
    set resistor_area [expr {$segments * ([dict get $ladder r_segment_um] + 2 * [constant rppd_head]) * [constant rppd_pitch]}]
    set area [expr {[constant wiring] * ([dict get $array footprint] + $arrays + $mos + $resistor_area)}]
    if {$check_area && $area > [constant area_limit]} {
        refuse "predicted area [format %.0f $area] um2 is over the [constant area_limit] um2 limit"
    }

    # flatness of 40 samples without the trims and with both
    set untrimmed [flatness_worst [lrepeat $sections [section_flatness [dict get $units units_right]]]]
    set trimmed   [trimmed_worst $sections [dict get $trim gtrim_step_db_low] [dict get $flat ftrim_step_db_low]]
    if {$trimmed > [constant flat_limit_db]} {
        refuse "predicted trimmed flatness [format %.2f $trimmed] dB worst of 40 samples is over\
            [constant flat_limit_db] dB"
    }

    # predicted curve from the drawn capacitors
    set delay_dc [expr {$sections * (2.0 * $tau_l_drawn + $excess)}]
    set low      [expr {$sections * ([group_delay $tau_l_drawn $tau_r_drawn [constant band_low_hz]] + $excess)}]
    set high     [expr {$sections * ([group_delay $tau_l_drawn $tau_r_drawn [constant band_high_hz]] + $excess)}]
    set gain     [expr {[constant core_gain] ** $sections}]
    set curve {}
    foreach frequency [curve_grid] {
        lappend curve [list $frequency \
            [expr {$sections * ([group_delay $tau_l_drawn $tau_r_drawn $frequency] + $excess)}] $gain]
    }

    dict create \
        delay_s          $delay \
        budget_a         $budget \
        vdd_v            $vdd \
        temp_c           $temperature \
        sections         $sections \
        delay_section_s  $section_delay \
        q                $q \
        f0_hz            [expr {$omega0 / (2.0 * acos(-1))}] \
        omega0           $omega0 \
        tau_l_s          $tau_l \
        tau_r_s          $tau_r \
        i0_a             $current \
        i_ol_a           $current \
        i_or_a           [expr {$right_ratio * $current}] \
        iol_over_ior     [expr {1.0 / $right_ratio}] \
        c_device_r_f     $c_device_r \
        c_device_l_f     $c_device_l \
        tau_l_drawn_s    $tau_l_drawn \
        tau_r_drawn_s    $tau_r_drawn \
        excess_delay_s   $excess \
        i_splitter_a     [expr {$splitter * $current}] \
        i_bias_a         [expr {$bias_ratio * $current}] \
        ibias_over_i0    $bias_ratio \
        gm_s             $gm \
        c_l_f            $c_l \
        c_r_f            $c_r \
        cl_over_cr       [expr {$c_l / $c_r}] \
        cap_unit_side_um $side \
        cap_unit_f       $c_unit \
        cap_units_l      $units_l \
        cap_units_r      $units_r \
        cap_units        $cap_units \
        cap_columns      [dict get $array columns] \
        cap_rows         [dict get $array rows] \
        ptat_current_a   $ptat_current \
        ptat_mirror      [expr {double($ol_units) / [dict get $mirror bias_units_ref]}] \
        r_ptat_ohm       $resistor \
        trim_code        [constant trim_nominal_code] \
        trim_step        [constant trim_step] \
        trim_min         [trim_factor 0] \
        trim_max         [trim_factor $top] \
        {*}$ladder \
        {*}$mirror \
        area_bias_um2    $area_bias \
        resistor_area_um2 $resistor_area \
        {*}$units \
        {*}$trim \
        {*}$flat \
        iq_a_tt          $iq \
        corner_factor    $corner \
        iq_a_worst       [expr {$iq * $corner}] \
        headroom_v       $headroom \
        area_tl_splitter_um2 $area_splitter \
        fold_splitter    [lindex [npn_array_fold [constant devices_splitter] [dict get $units units_splitter] $single] 1] \
        area_tl_lossy_um2    [npn_array_area [constant devices_lossy] [dict get $units units_leaf_lossy] $integrator] \
        area_tl_lossless_um2 [npn_array_area [constant devices_lossless] [dict get $units units_leaf_lossless] $integrator] \
        area_tl_lossless_left_um2 $area_left \
        array_area_um2   $arrays \
        mim_area_um2     [dict get $array mim] \
        cap_footprint_um2 [dict get $array footprint] \
        area_um2         $area \
        clip_peak_a      $clip \
        noise_a_a        [input_noise $bias_ratio $current $sections $splitter] \
        thd_start_a      [expr {$clip / sqrt(2.0) * [cold_share $temperature]
                                * 10.0 ** (-[constant thd_start_db] / 20.0)}] \
        dr_db            $range \
        flatness_untrimmed_db $untrimmed \
        flatness_trimmed_db $trimmed \
        delay_dc_s       $delay_dc \
        delay_200hz_s    $low \
        delay_4k_s       $high \
        ratio_4k_dc      [expr {$high / $delay_dc}] \
        ratio_4k_200     [expr {$high / $low}] \
        curve            $curve
}
