#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# study.tcl    Mismatch study of the core over its unit counts
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require picotau

namespace eval study {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable delay    110u
    variable budget   1.5u
    variable samples  40
    variable out      build/study
    variable bench    ac_core
    variable corner   tt

    # figures and their worst sample
    variable figures {
        delay_500hz_us  mean
        mag_dev_db      greatest
        lf_gain         one
        gain_f0_db      zero
        gain_4k_db      zero
        dead_halves     greatest
    }

    # figures of the gain trim, all or none in a run
    variable trim_figures {
        gtrim_gain_pct        zero
        gain_200hz_db         zero
        mag_dev_untrimmed_db  greatest
        gtrim_residual_steps  zero
    }
    variable rules {
        mean      "farthest from the mean"
        greatest  "greatest"
        one       "farthest from 1"
        zero      "farthest from 0"
    }

    # table columns
    variable columns {
        "mag_dev_db mean"   mag_dev_db            mean
        "mag_dev_db sigma"  mag_dev_db            sigma
        "mag_dev_db worst"  mag_dev_db            worst
        "untrimmed worst"   mag_dev_untrimmed_db  worst
        "lf_gain mean"      lf_gain               mean
        "lf_gain sigma"     lf_gain               sigma
        "lf_gain worst"     lf_gain               worst
        "delay_500hz mean"  delay_500hz_us        mean
        "delay_500hz sigma" delay_500hz_us        sigma
        "delay_500hz worst" delay_500hz_us        worst
        "gain_4k mean"      gain_4k_db            mean
        "gain_4k sigma"     gain_4k_db            sigma
        "gain_4k worst"     gain_4k_db            worst
        "gtrim_gain sigma"  gtrim_gain_pct        sigma
        "gain_200hz sigma"  gain_200hz_db         sigma
    }
}

proc study::usage {} {
    return "usage: study.tcl run --left N --right N \[--samples N\] \[--out DIR\] | collect FOLDER | table FOLDER..."
}

proc study::fail {message} {
    return -code error -errorcode {STUDY FAIL} $message
}

proc study::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc study::count {text what least} {
    if {![regexp {^[1-9][0-9]*$} $text] || $text < $least} {
        fail "$what '$text' is not a whole number of at least $least"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc study::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Sample standard deviation, n - 1
proc study::sigma {values} {
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Index of the worst value under a rule; the first of equal ones
proc study::worst {values rule} {
    switch -- $rule {
        mean     { set centre [mean $values] }
        one      { set centre 1.0 }
        zero     { set centre 0.0 }
        greatest { set centre {} }
        default  { fail "no worst rule '$rule'" }
    }
    set chosen 0
    set best   {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set score [expr {$centre eq "" ? $value : abs($value - $centre)}]
        if {$best eq "" || $score > $best} {
            set best   $score
            set chosen $index
        }
    }
    return $chosen
}

# Least-squares a and b of y = a x + b
proc study::line_fit {points} {
    set n [llength $points]
    if {$n < 3} {
        fail "the fit needs at least three points, and has $n"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 1e-12 * $n * $sxx} {
        fail "the fit needs points at different x"
    }
    set a [expr {($n * $sxy - $sx * $sy) / $spread}]
    list $a [expr {($sy - $a * $sx) / $n}]
}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

proc study::sample_log {folder sample} {
    variable bench
    variable corner
    file join $folder signoff spec $bench ${corner}_sample_$sample run.log
}

# left, right and samples as the run wrote them
proc study::run_counts {folder} {
    set path [file join $folder study.txt]
    if {![file readable $path]} {
        fail "$folder has no study.txt; it was not made by study.tcl run"
    }
    set counts {}
    foreach line [split [picotau::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] || $name ni {left right samples}} {
            fail "$path: line '$line' is not left, right or samples = N"
        }
        dict set counts $name $value
    }
    foreach {name least} {left 2 right 2 samples 2} {
        if {![dict exists $counts $name]} {
            fail "$path holds no $name"
        }
        count [dict get $counts $name] "$path: $name" $least
    }
    return $counts
}

# Figures of one sample's run.log, every one there once and a number. The
# trim figures it lacks are returned apart, since a run before the trim has
# none of them.
proc study::sample_figures {folder sample} {
    variable figures
    variable trim_figures
    set path [sample_log $folder $sample]
    if {![file readable $path]} {
        return [list {} [list "sample $sample: no run.log at $path"] {}]
    }
    set names    [concat [dict keys $figures] [dict keys $trim_figures]]
    set found    {}
    set problems {}
    foreach line [split [picotau::read_file $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name text] && $name in $names} {
            dict lappend found $name $text
        }

        # The bench keeps placeholder figures when the grid does not bracket a
        # frequency or the trim search breaks off, and says so only by printing
        # a vector that does not exist.
        if {[string match *no_grid_bracket_for_point* $line]} {
            lappend problems "sample $sample: the bench found no grid bracket for gain_f0_db or gain_4k_db in $path"
        }
        if {[string match *no_grid_bracket_for_target* $line]} {
            lappend problems "sample $sample: the bench found no grid bracket for a delay target in $path"
        }
        if {[string match *trim_search_failed* $line]} {
            lappend problems "sample $sample: the trim search of the bench broke off in $path"
        }
    }
    set values {}
    set absent {}
    foreach name $names {
        if {![dict exists $found $name]} {
            if {[dict exists $trim_figures $name]} {
                lappend absent $name
            } else {
                lappend problems "sample $sample: no $name in $path"
            }
            continue
        }
        set texts [dict get $found $name]
        if {[llength $texts] > 1} {
            lappend problems "sample $sample: $name printed [llength $texts] times in $path"
            continue
        }
        set value [picotau::decimal [lindex $texts 0]]
        if {$value eq ""} {
            lappend problems "sample $sample: $name = '[lindex $texts 0]' is not a number in $path"
            continue
        }
        dict set values $name $value
    }
    list $values $problems $absent
}

proc study::collect {folder} {
    variable figures
    variable trim_figures
    variable rules
    variable bench
    variable corner
    set summary [file join $folder summary.txt]
    file delete $summary
    set counts  [run_counts $folder]
    set samples [dict get $counts samples]

    # every sample and every figure
    set problems {}
    set columns  {}
    set absences {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lassign [sample_figures $folder $sample] values found absent
        lappend problems {*}$found
        dict for {name value} $values {
            dict lappend columns $name $value
        }
        if {[file readable [sample_log $folder $sample]]} {
            dict set absences $sample $absent
        }
    }
    foreach path [glob -nocomplain -type d -directory [file join $folder signoff spec $bench] ${corner}_sample_*] {
        if {[regexp {_sample_([1-9]\d*)$} $path -> sample] && $sample > $samples} {
            lappend problems "sample $sample is beyond the $samples samples of study.txt"
        }
    }

    # trim figures, needed in every sample once one sample prints any
    set trimmed 0
    dict for {sample absent} $absences {
        if {[llength $absent] < [dict size $trim_figures]} {
            set trimmed 1
        }
    }
    if {$trimmed} {
        dict for {sample absent} $absences {
            foreach name $absent {
                lappend problems "sample $sample: no $name in [sample_log $folder $sample]"
            }
        }
    }
    if {[llength $problems]} {
        fail [join $problems \n]
    }

    # statistics
    set rows $figures
    if {$trimmed} {
        set rows [dict merge $figures $trim_figures]
    }
    set lines [list \
        [format "%-17s = %s" left_units  [dict get $counts left]] \
        [format "%-17s = %s" right_units [dict get $counts right]] \
        [format "%-17s = %s" samples     $samples] \
        "" \
        [format "%-20s %5s  %-17s %-17s %-17s %-17s %-17s %6s  %s" \
            figure count mean sigma least greatest worst sample "worst is"]]
    dict for {name rule} $rows {
        set values [dict get $columns $name]
        set index  [worst $values $rule]
        lappend lines [format "%-20s %5d  %-17.10g %-17.10g %-17.10g %-17.10g %-17.10g %6d  %s" \
            $name [llength $values] [mean $values] [sigma $values] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
            [lindex $values $index] [expr {$index + 1}] [dict get $rules $rule]]
    }
    set dead 0
    foreach value [dict get $columns dead_halves] {
        incr dead [expr {$value > 0}]
    }
    set errors [lmap decibels [dict get $columns gain_f0_db] {expr {10.0 ** ($decibels / 20.0) - 1.0}}]
    lappend lines "" \
        [format "%-17s = %d" dead_half_samples $dead] \
        [format "%-17s   mean = %.10g  sigma = %.10g  e = 10^(gain_f0_db/20) - 1 a sample" \
            gain_error [mean $errors] [sigma $errors]]
    if {!$trimmed} {
        lappend lines [format "%-17s = none, the run logs print no gain-trim figure" gain_trim]
    }

    set text "[join $lines \n]\n"
    write_text $summary $text
    return $text
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc study::run {arguments} {
    variable root
    variable delay
    variable budget
    variable samples
    variable out
    variable bench
    variable corner
    set options [dict create samples $samples out $out]
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name ni {--left --right --samples --out}} {
            fail "unknown option '$name'; [usage]"
        }
        if {![llength $arguments]} {
            fail "$name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options [string range $name 2 end] $value
    }
    foreach name {left right} {
        if {![dict exists $options $name]} {
            fail "--$name is missing; [usage]"
        }
    }

    # even counts and their range are the sizing tool's to judge
    set left  [count [dict get $options left] --left 1]
    set right [count [dict get $options right] --right 1]
    set count [count [dict get $options samples] --samples 2]
    set folder [file join [dict get $options out] l${left}_r${right}]

    # signoff takes its paths from the project root
    cd $root
    file delete -force $folder

    # plan, with the area and trimmed-flatness rows of the product lifted,
    # because the study sizes past them on purpose; every other refusal stands
    set status [catch {lifted_plan $left $right $folder} output]
    if {$status} {
        fail "the sizing tool refused left $left, right $right: [lindex [split $output \n] 0]"
    }
    write_text [file join $folder study.txt] "left = $left\nright = $right\nsamples = $count\n"

    # mismatch samples; signoff leaves each run in signoff/spec/BENCH/CORNER_sample_N
    set log [file join $folder sim.log]
    set status [catch {exec signoff sim [file join signoff delay_line.toml] $bench --schematic \
        --corner $corner --samples $count -D plan=$folder --out [file join $folder signoff] >& $log} result options]
    if {![file readable $log]} {
        fail "signoff sim left no $log on left $left, right $right ($result), nothing collected"
    }
    set text [picotau::read_file $log]
    puts [string trimright $text \n]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "signoff sim did not run on left $left, right $right ($result), nothing collected; see $log"
        }
        lassign [sim_verdict [lindex $code 2] $text] problem missed
        if {$problem ne ""} {
            fail "signoff sim failed on left $left, right $right ($problem), nothing collected; see $log"
        }
        puts "study: signoff sim missed [join $missed {, }]; the samples are collected all the same"
    }
    collect $folder
}

# Emits the plan of the given counts with the area and trimmed-flatness
# limits out of the way, and puts the constants back whatever happens
proc study::lifted_plan {left right folder} {
    variable root
    variable delay
    variable budget
    set saved $picotau::constants
    dict set picotau::constants area_limit [list 1e12 {lifted for the unit-count study}]
    dict set picotau::constants flat_limit_db [list 1e3 {lifted for the unit-count study}]
    set status [catch {
        set plan [picotau::plan [picotau::positive $delay delay] [picotau::positive $budget budget] 1.8 27 \
            [dict create units_left $left units_right $right]]
        picotau::emit $plan [file join $root templates] $folder
    } result options]
    set picotau::constants $saved
    return -options $options $result
}

# Whether a signoff sim that exited with status left its runs whole. It exits 1
# when a row of the configuration is missed as well as when a run fails, and a
# failed run leaves its rows not measured. Returns the problem, empty when
# there is none, and the missed rows.
proc study::sim_verdict {status text} {
    if {$status == 0} {
        return [list {} {}]
    }
    if {$status != 1} {
        return [list "exit status $status" {}]
    }
    set lines [split [string trimright $text \n] \n]
    if {![string match "Not a sign-off. *" [lindex $lines end]]} {
        return [list "exit status 1, and the log stops before its closing line" {}]
    }
    set missed {}
    foreach line $lines {
        if {[regexp {^[^:]*: (\d+) of (\d+) runs failed: } $line -> failed runs]} {
            return [list "$failed of $runs runs failed" {}]
        }
        if {![regexp {^row ([\w.+-]+), (.+?)(?: on the schematic)?: } $line -> row verdict]} {
            continue
        }
        if {$verdict eq "missed"} {
            lappend missed $row
        } elseif {$verdict ni {met measured}} {
            return [list "row $row $verdict" {}]
        }
    }
    if {![llength $missed]} {
        return [list "exit status 1 with no row missed" {}]
    }
    list {} $missed
}

# ----------------------------------------------------------------------------
# Table and fit
# ----------------------------------------------------------------------------

# Figures of a collected folder as collect wrote them. The trim rows are all
# there or none, as a summary made before the trim has none; trimmed tells.
proc study::read_summary {folder} {
    variable figures
    variable trim_figures
    set path [file join $folder summary.txt]
    if {![file readable $path]} {
        fail "$folder has no summary.txt; run study.tcl collect on it"
    }
    set names   [concat [dict keys $figures] [dict keys $trim_figures]]
    set summary [dict create folder $folder]
    foreach line [split [picotau::read_file $path] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set summary $name $value
        } elseif {[regexp {^(\w+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)\s} $line \
                      -> name count mean sigma least greatest worst sample]
                  && $name in $names} {
            dict set summary $name [dict create count $count mean $mean sigma $sigma \
                least $least greatest $greatest worst $worst sample $sample]
        } elseif {[regexp {^gain_error\s+mean = (\S+)\s+sigma = (\S+)\s} $line -> mean sigma]} {
            dict set summary gain_error [dict create mean $mean sigma $sigma]
        }
    }
    foreach name [concat left_units right_units samples dead_half_samples gain_error [dict keys $figures]] {
        if {![dict exists $summary $name]} {
            fail "$path holds no $name"
        }
    }
    set held [lmap name [dict keys $trim_figures] {
        if {![dict exists $summary $name]} continue
        set name
    }]
    if {[llength $held]} {
        foreach name [dict keys $trim_figures] {
            if {$name ni $held} {
                fail "$path holds [join $held {, }] but no $name"
            }
        }
    }
    dict set summary trimmed [expr {[llength $held] > 0}]

    foreach name {left_units right_units samples} {
        count [dict get $summary $name] "$path: $name" 2
    }
    if {![regexp {^(0|[1-9]\d*)$} [dict get $summary dead_half_samples]]} {
        fail "$path: dead_half_samples '[dict get $summary dead_half_samples]' is not a count"
    }
    foreach name [concat [dict keys $figures] $held] {
        foreach key {mean sigma worst} {
            if {[picotau::decimal [dict get $summary $name $key]] eq ""} {
                fail "$path: $name $key '[dict get $summary $name $key]' is not a number"
            }
        }
    }
    if {[picotau::decimal [dict get $summary gain_error sigma]] eq ""} {
        fail "$path: gain_error sigma '[dict get $summary gain_error sigma]' is not a number"
    }
    return $summary
}

# reStructuredText simple table, one row a folder; n.a. for the trim
# figures of a folder collected without them
proc study::rst_table {summaries} {
    variable columns
    set header [list "left units" "right units"]
    foreach {title name key} $columns {
        lappend header $title
    }
    lappend header "dead-half samples"
    set rows [list $header]
    foreach summary $summaries {
        set row [list [dict get $summary left_units] [dict get $summary right_units]]
        foreach {title name key} $columns {
            if {[dict exists $summary $name]} {
                lappend row [format %.4g [dict get $summary $name $key]]
            } else {
                lappend row n.a.
            }
        }
        lappend row [dict get $summary dead_half_samples]
        lappend rows $row
    }
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    join $lines \n
}

# Summaries by one of their counts
proc study::groups {summaries count} {
    set groups {}
    foreach summary $summaries {
        dict lappend groups [dict get $summary $count] $summary
    }
    return $groups
}

# Folders of a group without a dead half, and a line for each left out
proc study::live {group label} {
    set kept  {}
    set lines {}
    foreach summary $group {
        set dead [dict get $summary dead_half_samples]
        if {$dead > 0} {
            lappend lines "$label: [dict get $summary folder] left out of the fits, $dead samples with a dead half"
        } else {
            lappend kept $summary
        }
    }
    list $kept $lines
}

# Folders of a group collected without the gain trim
proc study::untrimmed {group} {
    lmap summary $group {
        if {[dict get $summary trimmed]} continue
        dict get $summary folder
    }
}

# Over the right counts N of each left count: sigma(e)^2 = a/N + b,
# sigma(gain_4k_db)^2 = a4/N + b4, the mean of gain_4k_db, and
# sigma(gtrim_gain_pct/100)^2 = a/N + b. Returns lines, problems, and how
# many left counts were run at several right counts and how many fitted.
proc study::right_fits {summaries} {
    set lines    {}
    set problems {}
    set tried    0
    set fitted   0
    dict for {left group} [groups $summaries left_units] {
        if {[llength $group] < 2} {
            continue
        }
        incr tried
        lassign [live $group "left $left"] group found
        lappend lines {*}$found
        set rights [lmap summary $group {dict get $summary right_units}]
        if {[llength $rights] < 3} {
            lappend problems "left $left: [llength $rights] right counts ([join $rights {, }]) for the fits\
                of sigma(e)^2, sigma(gain_4k_db)^2 and sigma(gtrim_gain_pct/100)^2, at least three needed"
            continue
        }

        # gain error and 4 kHz magnitude
        set error_points     {}
        set magnitude_points {}
        set magnitude_means  {}
        foreach summary $group {
            set inverse [expr {1.0 / [dict get $summary right_units]}]
            lappend error_points [list $inverse [expr {[dict get $summary gain_error sigma] ** 2}]]
            lappend magnitude_points [list $inverse [expr {[dict get $summary gain_4k_db sigma] ** 2}]]
            lappend magnitude_means [dict get $summary gain_4k_db mean]
        }
        lassign [line_fit $error_points] a b
        lassign [line_fit $magnitude_points] a4 b4
        set prefix "left $left, right [join $rights {, }]:"
        lappend lines \
            [format "%s sigma(e)^2 = a/N + b with a = %.8g, b = %.8g" $prefix $a $b] \
            [format "%s sigma(gain_4k_db)^2 = a4/N + b4 with a4 = %.8g dB^2, b4 = %.8g dB^2" $prefix $a4 $b4] \
            [format "%s mean gain_4k_db = %.8g dB, the mean of the %d folder means" \
                $prefix [mean $magnitude_means] [llength $magnitude_means]]
        incr fitted

        # gain the trim applied
        set lacking [untrimmed $group]
        if {[llength $lacking] == [llength $group]} {
            lappend lines "$prefix no fit of sigma(gtrim_gain_pct/100)^2, no folder was collected with the gain trim"
            continue
        }
        if {[llength $lacking]} {
            foreach folder $lacking {
                lappend problems "left $left: $folder was collected without the gain trim, which the fit\
                    of sigma(gtrim_gain_pct/100)^2 over right [join $rights {, }] needs"
            }
            continue
        }
        set points {}
        foreach summary $group {
            set sigma [expr {[dict get $summary gtrim_gain_pct sigma] / 100.0}]
            lappend points [list [expr {1.0 / [dict get $summary right_units]}] [expr {$sigma ** 2}]]
        }
        lassign [line_fit $points] a b
        lappend lines [format "%s sigma(gtrim_gain_pct/100)^2 = a/N + b with a = %.8g, b = %.8g\
            (gtrim_sigma_a, gtrim_sigma_b)" $prefix $a $b]
    }
    list $lines $problems $tried $fitted
}

# Over the left counts N of each right count: sigma(gain_200hz_db)^2 =
# c/N + d. Returns lines, problems, and how many right counts were run at
# several left counts and how many fitted.
proc study::left_fits {summaries} {
    set lines    {}
    set problems {}
    set tried    0
    set fitted   0
    dict for {right group} [groups $summaries right_units] {
        if {[llength $group] < 2} {
            continue
        }
        incr tried
        lassign [live $group "right $right"] group found
        lappend lines {*}$found
        set lefts   [lmap summary $group {dict get $summary left_units}]
        set lacking [untrimmed $group]
        if {[llength $group] && [llength $lacking] == [llength $group]} {
            lappend lines "right $right, left [join $lefts {, }]: no fit of sigma(gain_200hz_db)^2,\
                no folder was collected with the gain trim"
            continue
        }
        if {[llength $lacking]} {
            foreach folder $lacking {
                lappend problems "right $right: $folder was collected without the gain trim, which the fit\
                    of sigma(gain_200hz_db)^2 over left [join $lefts {, }] needs"
            }
            continue
        }
        if {[llength $lefts] < 3} {
            lappend problems "right $right: [llength $lefts] left counts ([join $lefts {, }]) for the fit\
                of sigma(gain_200hz_db)^2, at least three needed"
            continue
        }
        set points {}
        foreach summary $group {
            set sigma [dict get $summary gain_200hz_db sigma]
            lappend points [list [expr {1.0 / [dict get $summary left_units]}] [expr {$sigma ** 2}]]
        }
        lassign [line_fit $points] c d
        lappend lines [format "right %s, left %s: sigma(gain_200hz_db)^2 = c/N + d with c = %.8g dB^2,\
            d = %.8g dB^2 (c is trim_flat_left)" $right [join $lefts {, }] $c $d]
        incr fitted
    }
    list $lines $problems $tried $fitted
}

# Table of the folders, then the fits over the right counts of each left
# count and over the left counts of each right count
proc study::table {folders} {
    if {![llength $folders]} {
        fail "table needs at least one collected folder; [usage]"
    }
    set problems  {}
    set summaries {}
    set seen      {}
    foreach folder $folders {
        if {[catch {read_summary $folder} summary]} {
            lappend problems $summary
            continue
        }
        set key [list [dict get $summary left_units] [dict get $summary right_units]]
        if {[dict exists $seen $key]} {
            lappend problems "$folder and [dict get $seen $key] both hold left [lindex $key 0], right [lindex $key 1]"
            continue
        }
        dict set seen $key $folder
        lappend summaries $summary
    }
    set summaries [lsort -integer -index 1 [lsort -integer -index 2 [lmap summary $summaries {
        list $summary [dict get $summary left_units] [dict get $summary right_units]
    }]]]
    set summaries [lmap entry $summaries {lindex $entry 0}]
    set lines {}
    if {[llength $summaries]} {
        lappend lines [rst_table $summaries]
    }

    # fits
    lassign [right_fits $summaries] found wrong right_tried right_fitted
    lappend lines {*}$found
    lappend problems {*}$wrong
    lassign [left_fits $summaries] found wrong left_tried left_fitted
    lappend lines {*}$found
    lappend problems {*}$wrong
    if {!$right_tried && $left_fitted} {
        lappend lines "no left count was run at several right counts, so no fits of sigma(e)^2,\
            sigma(gain_4k_db)^2 or sigma(gtrim_gain_pct/100)^2"
    }
    if {!$left_tried && $right_fitted} {
        lappend lines "no right count was run at several left counts, so no fit of sigma(gain_200hz_db)^2"
    }
    if {!$right_fitted && !$left_fitted && ![llength $problems]} {
        lappend problems "no left count was run at three right counts for the fits of sigma(e)^2 and\
            sigma(gain_4k_db)^2, and no right count at three left counts for the fit of sigma(gain_200hz_db)^2"
    }
    if {[llength $lines]} {
        puts [join $lines \n]
    }
    if {[llength $problems]} {
        fail [join $problems \n]
    }
}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

proc study::main {arguments} {
    set arguments [lassign $arguments command]
    try {
        switch -- $command {
            run {
                puts -nonewline [run $arguments]
            }
            collect {
                if {[llength $arguments] != 1} {
                    fail "collect takes one folder; [usage]"
                }
                puts -nonewline [collect [lindex $arguments 0]]
            }
            table {
                table $arguments
            }
            default {
                fail "unknown command '$command'; [usage]"
            }
        }
    } trap {STUDY FAIL} {message} {
        foreach line [split $message \n] {
            puts stderr "study: $line"
        }
        exit 1
    } on error {message} {
        puts stderr "study: error in the study itself: $message"
        exit 1
    }
    exit 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    study::main $::argv
}
