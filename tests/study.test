# ----------------------------------------------------------------------------
# study.test    Mismatch study: collect, table and fit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root tool study.tcl]

set driver [file join $root tool study.tcl]
set cases  [file join $root tests cases study]
set folder [file join $scratch study]
file delete -force $folder
file mkdir $folder

# Tcl's exec appends its own line when the exit status is not zero.
proc study {args} {
    lassign [run_program tclsh $::driver {*}$args] status output
    set lines [split $output \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set output [join [lrange $lines 0 end-1] \n]
    }
    list $status $output
}

proc sample_log {run sample} {
    file join $run signoff spec ac_core tt_sample_$sample run.log
}

# The three-sample run laid out as signoff sim leaves it, the samples
# optionally renumbered; trim/three is the same run with the gain-trim
# figures. The logs are kept as sample_N.txt because the repository ignores
# *.log.
proc three_run {name {order {1 2 3}} {source three}} {
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    file copy [file join $::cases {*}$source study.txt] $run
    foreach from {1 2 3} to $order {
        file mkdir [file dirname [sample_log $run $to]]
        file copy [file join $::cases {*}$source sample_$from.txt] [sample_log $run $to]
    }
    return $run
}

proc trim_run {name {order {1 2 3}}} {
    three_run $name $order {trim three}
}

# Replaces one line of a copied run.log
proc edit_log {run sample pattern replacement} {
    set path [sample_log $run $sample]
    set text [picotau::read_file $path]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no $pattern in $path"
    }
    study::write_text $path $text
}

# Rows of summary.txt as figure -> {count mean sigma least greatest worst sample}
proc summary_rows {run} {
    set rows {}
    foreach line [split [picotau::read_file [file join $run summary.txt]] \n] {
        if {[regexp {^(\w+)\s+\d+\s} $line -> name]} {
            dict set rows $name [lrange $line 1 7]
        }
    }
    return $rows
}

proc close_all {values expected} {
    set results {}
    foreach value $values want $expected {
        lappend results [near $value $want [expr {1e-9 * max(1.0, abs($want))}]]
    }
    lsort -unique $results
}

proc fit_case {name} {
    file join $::cases fit $name
}

proc trim_case {name} {
    file join $::cases trim fit $name
}

# ----------------------------------------------------------------------------
# Collect
# ----------------------------------------------------------------------------

# delay_500hz_us 106, 110, 111: mean 109, deviations -3, 1, 2,
# sigma = sqrt((9 + 1 + 4) / 2) = sqrt(7) = 2.6458; 106 is farthest from it
# mag_dev_db 0.2, 0.5, 0.8: mean 0.5, sigma sqrt(0.18 / 2) = 0.3
# lf_gain 1.06, 0.99, 0.92: mean 0.99, sigma 0.07; 0.92 is farthest from 1,
# though 1.06 is the greatest
# gain_f0_db 0.1, -0.2, 0.4: mean 0.1, sigma 0.3; 0.4 is farthest from 0
# gain_4k_db -0.9, -0.3, 0.6: mean -0.2, sigma sqrt((0.49 + 0.01 + 0.64) / 2)
# = sqrt(0.57) = 0.7550; -0.9 is farthest from 0, though 0.6 is the greatest
# dead_halves 0, 0, 1: mean 1/3, sigma sqrt((1/9 + 1/9 + 4/9) / 2) = 0.5774
test collect-three "three samples give the hand mean, sigma, ends and worst" -body {
    set run [three_run forward]
    lassign [study collect $run] status
    set rows [summary_rows $run]
    list $status \
        [close_all [dict get $rows delay_500hz_us] [list 3 109 [expr {sqrt(7)}] 106 111 106 1]] \
        [close_all [dict get $rows mag_dev_db] {3 0.5 0.3 0.2 0.8 0.8 3}] \
        [close_all [dict get $rows lf_gain] {3 0.99 0.07 0.92 1.06 0.92 3}] \
        [close_all [dict get $rows gain_f0_db] {3 0.1 0.3 -0.2 0.4 0.4 3}] \
        [close_all [dict get $rows gain_4k_db] [list 3 -0.2 [expr {sqrt(0.57)}] -0.9 0.6 -0.9 1]] \
        [close_all [dict get $rows dead_halves] [list 3 [expr {1 / 3.0}] [expr {sqrt(1 / 3.0)}] 0 1 1 3]]
} -result {0 1 1 1 1 1 1}

# e = 10^(g/20) - 1 for g = 0.1, -0.2, 0.4 dB: 0.011579, -0.022763, 0.047129
test collect-gain-error "the gain error line holds the mean and sigma of 10^(g/20) - 1" -body {
    set run [three_run gain]
    study collect $run
    set text [picotau::read_file [file join $run summary.txt]]
    regexp -line {^gain_error\s+mean = (\S+)\s+sigma = (\S+)\s} $text -> mean sigma
    set errors [lmap decibels {0.1 -0.2 0.4} {expr {10.0 ** ($decibels / 20.0) - 1.0}}]
    set centre [expr {([lindex $errors 0] + [lindex $errors 1] + [lindex $errors 2]) / 3.0}]
    set spread 0.0
    foreach error $errors {
        set spread [expr {$spread + ($error - $centre) ** 2}]
    }
    list [near $mean $centre 1e-10] [near $sigma [expr {sqrt($spread / 2.0)}] 1e-10] \
         [regexp -line {^dead_half_samples\s+= 1$} $text]
} -result {1 1 1}

test collect-printed "collect prints what it writes" -body {
    set run [three_run printed]
    lassign [study collect $run] status output
    list $status [expr {"$output\n" eq [picotau::read_file [file join $run summary.txt]]}]
} -result {0 1}

# Samples 3, 2, 1: the worsts of the delay and of gain_4k_db are now last and
# the others first.
test collect-reversed "the worst follows its value when the samples are reversed" -body {
    set run [three_run reversed {3 2 1}]
    lassign [study collect $run] status
    set rows [summary_rows $run]
    list $status {*}[lmap name {delay_500hz_us mag_dev_db lf_gain gain_f0_db gain_4k_db dead_halves} {
        lrange [dict get $rows $name] 5 6
    }]
} -result {0 {106 3} {0.8 1} {0.92 1} {0.4 1} {-0.9 3} {1 1}}

test collect-worst-rules "worst of equal distances is the first; each rule by itself" -body {
    list [study::worst {1.05 0.95 1.01} one] [study::worst {0.95 1.05 1.01} one] \
         [study::worst {3 1 2} greatest] [study::worst {1 2 3} greatest] \
         [study::worst {-0.5 0.3 0.1} zero] [study::worst {0.1 0.3 -0.5} zero] \
         [study::worst {10 11 12 17} mean] [study::worst {17 12 11 10} mean]
} -result {0 0 0 2 0 2 3 0}

# gtrim_gain_pct -3.0, 1.5, 2.0: mean 1/6, deviations -19/6, 8/6, 11/6,
# sigma = sqrt((361 + 64 + 121) / 36 / 2) = sqrt(91/12) = 2.7538; -3.0 is
# farthest from 0, though 2.0 is the greatest
# gain_200hz_db 0.25, -0.1, -0.4: mean -1/12, deviations 20/60, -1/60,
# -19/60, sigma = sqrt((400 + 1 + 361) / 3600 / 2) = 0.3253; -0.4 is farthest
# from 0, though 0.25 is the greatest
# mag_dev_untrimmed_db 0.9, 0.4, 0.6: mean 19/30, deviations 8/30, -7/30,
# -1/30, sigma = sqrt((64 + 49 + 1) / 900 / 2) = sqrt(57)/30 = 0.2517
# gtrim_residual_steps 0.2, -0.1, -0.48: mean -0.38/3, deviations 49/150,
# 4/150, -53/150, sigma = sqrt((2401 + 16 + 2809) / 22500 / 2) =
# sqrt(2613)/150 = 0.3408; -0.48 is farthest from 0, though 0.2 is the greatest
test collect-trim "the trim figures give the hand mean, sigma, ends and worst" -body {
    set run [trim_run trim_forward]
    lassign [study collect $run] status
    set rows [summary_rows $run]
    list $status \
        [close_all [dict get $rows gtrim_gain_pct] [list 3 [expr {1 / 6.0}] [expr {sqrt(91 / 12.0)}] -3 2 -3 1]] \
        [close_all [dict get $rows gain_200hz_db] [list 3 [expr {-1 / 12.0}] [expr {sqrt(381 / 3600.0)}] -0.4 0.25 -0.4 3]] \
        [close_all [dict get $rows mag_dev_untrimmed_db] [list 3 [expr {19 / 30.0}] [expr {sqrt(57) / 30}] 0.4 0.9 0.9 1]] \
        [close_all [dict get $rows gtrim_residual_steps] [list 3 [expr {-0.38 / 3}] [expr {sqrt(2613) / 150}] -0.48 0.2 -0.48 3]] \
        [regexp -line {^gain_trim\M} [picotau::read_file [file join $run summary.txt]]]
} -result {0 1 1 1 1 0}

test collect-trim-reversed "the trim worsts follow their values when the samples are reversed" -body {
    set run [trim_run trim_reversed {3 2 1}]
    lassign [study collect $run] status
    set rows [summary_rows $run]
    list $status {*}[lmap name {gtrim_gain_pct gain_200hz_db mag_dev_untrimmed_db gtrim_residual_steps} {
        lrange [dict get $rows $name] 5 6
    }]
} -result {0 {-3 3} {-0.4 1} {0.9 3} {-0.48 1}}

# The three-sample run of the bench before the trim prints none of them.
test collect-untrimmed "a run without any trim figure is collected without the trim rows, and says so" -body {
    set run [three_run untrimmed]
    set trimmed [trim_run trim_read]
    study collect $trimmed
    lassign [study collect $run] status
    set text [picotau::read_file [file join $run summary.txt]]
    list $status [llength [dict keys [summary_rows $run]]] \
         [regexp -line {^gain_trim\s+= none, } $text] \
         [dict get [study::read_summary $run] trimmed] \
         [dict get [study::read_summary $trimmed] trimmed]
} -result {0 6 1 0 1}

# ----------------------------------------------------------------------------
# Collect refusals
# ----------------------------------------------------------------------------

# Each refusal exits 1, names the sample or file, and leaves no summary.
proc refused_collect {run pattern} {
    study::write_text [file join $run summary.txt] "old\n"
    lassign [study collect $run] status output
    list $status [string match $pattern $output] [file exists [file join $run summary.txt]]
}

test collect-missing-sample "a missing sample fails and is named" -body {
    set run [three_run missing]
    file delete -force [file dirname [sample_log $run 2]]
    refused_collect $run "study: sample 2: no run.log at *"
} -result {1 1 0}

test collect-missing-figure "a run.log without one figure fails" -body {
    set run [three_run no_figure]
    edit_log $run 3 {^mag_dev_db = .*$} ""
    refused_collect $run "study: sample 3: no mag_dev_db in *"
} -result {1 1 0}

test collect-missing-4k "a run.log without gain_4k_db fails" -body {
    set run [three_run no_4k]
    edit_log $run 2 {^gain_4k_db = .*$} ""
    refused_collect $run "study: sample 2: no gain_4k_db in *"
} -result {1 1 0}

test collect-garbled-4k "gain_4k_db = '-0.3 dB' fails" -body {
    set run [three_run garbled_4k]
    edit_log $run 1 {^gain_4k_db = .*$} "gain_4k_db = -0.3 dB"
    refused_collect $run "study: sample 1: gain_4k_db = '-0.3 dB' is not a number in *"
} -result {1 1 0}

# ngspice writes this warning on stderr when the bench prints the vector it
# never made, and the run.log can hold it on the end of another line.
test collect-no-bracket "a bench that found no grid bracket fails, though it printed both gains" -body {
    set run [three_run no_bracket]
    edit_log $run 3 {^gain_4k_db = .*$} "No. of Data Rows : 121Warning from checkvalid: vector\
        no_grid_bracket_for_point is not available or has zero length.\ngain_4k_db = 1.0000000000e+00"
    refused_collect $run "study: sample 3: the bench found no grid bracket for gain_f0_db or gain_4k_db in *"
} -result {1 1 0}

# One trim figure in one sample is just past none, and makes the run a
# trimmed one.
test collect-trim-one-figure "one trim figure in one sample asks for all four in every sample" -body {
    set run [three_run trim_one]
    edit_log $run 1 {^vce_max_v = .*$} "vce_max_v = 1.07\ngtrim_gain_pct = 1.5"
    refused_collect $run "*\nstudy: sample 2: no gtrim_gain_pct in *\nstudy: sample 3: no gtrim_gain_pct in *"
} -result {1 1 0}

test collect-trim-missing "a trimmed run with one sample lacking gain_200hz_db fails" -body {
    set run [trim_run trim_missing]
    edit_log $run 2 {^gain_200hz_db = .*$} ""
    refused_collect $run "study: sample 2: no gain_200hz_db in *"
} -result {1 1 0}

test collect-trim-garbled "gtrim_gain_pct = '2.0 %' fails" -body {
    set run [trim_run trim_garbled]
    edit_log $run 3 {^gtrim_gain_pct = .*$} "gtrim_gain_pct = 2.0 %"
    refused_collect $run "study: sample 3: gtrim_gain_pct = '2.0 %' is not a number in *"
} -result {1 1 0}

# The bench prints trim_search_failed for either search; a log of the
# older bench holds gtrim_search_failed, which matches too.
test collect-trim-search-failed "a bench whose trim search broke off fails, though it printed every figure" -body {
    lmap vector {trim_search_failed gtrim_search_failed} {
        set run [trim_run trim_broken]
        edit_log $run 1 {^gtrim_code = .*$} "Warning from checkvalid: vector $vector\
            is not available or has zero length.\ngtrim_code = 1.6000000000e+01"
        refused_collect $run "study: sample 1: the trim search of the bench broke off in *"
    }
} -result {{1 1 0} {1 1 0}}

test collect-no-target-bracket "a bench that found no grid bracket for a delay target fails" -body {
    set run [three_run no_target]
    edit_log $run 2 {^delay_200hz_us = .*$} "No. of Data Rows : 121Warning from checkvalid: vector\
        no_grid_bracket_for_target is not available or has zero length.\ndelay_200hz_us = 0"
    refused_collect $run "study: sample 2: the bench found no grid bracket for a delay target in *"
} -result {1 1 0}

foreach {name value} {nan nan word abc inf inf hex 0x10 empty {}} {
    test collect-garbled-$name "lf_gain = '$value' fails" -body {
        set run [three_run garbled]
        edit_log $run 2 {^lf_gain = .*$} "lf_gain = $value"
        refused_collect $run "study: sample 2: lf_gain = '$value' is not a number in *"
    } -result {1 1 0}
}

test collect-twice "a figure printed twice is undecided and fails" -body {
    set run [three_run twice]
    edit_log $run 1 {^dead_halves = .*$} "dead_halves = 0\ndead_halves = 1"
    refused_collect $run "study: sample 1: dead_halves printed 2 times in *"
} -result {1 1 0}

test collect-extra-sample "a sample beyond the count in study.txt fails" -body {
    set run [three_run extra]
    file copy [file dirname [sample_log $run 3]] [file dirname [sample_log $run 4]]
    refused_collect $run "study: sample 4 is beyond the 3 samples of study.txt"
} -result {1 1 0}

test collect-no-study "a folder without study.txt fails" -body {
    set run [three_run no_study]
    file delete [file join $run study.txt]
    refused_collect $run "study: * has no study.txt*"
} -result {1 1 0}

# sigma needs two samples
test collect-one-sample "study.txt with one sample fails" -body {
    set run [three_run one_sample]
    study::write_text [file join $run study.txt] "left = 4\nright = 78\nsamples = 1\n"
    refused_collect $run "study: *samples '1' is not a whole number of at least 2"
} -result {1 1 0}

test collect-garbled-study "a garbled line in study.txt fails" -body {
    set run [three_run garbled_study]
    study::write_text [file join $run study.txt] "left = 4\nright: 78\nsamples = 3\n"
    refused_collect $run "study: *line 'right: 78' is not left, right or samples = N"
} -result {1 1 0}

test collect-no-folder "collect without a folder fails" -body {
    lassign [study collect] status output
    list $status [string match "study: collect takes one folder*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Table and fit
# ----------------------------------------------------------------------------

# a, b, a4, b4 and the mean of gain_4k_db printed for one left count, empty
# where a line is missing
proc fit_figures {output left} {
    set figures {}
    foreach {pattern width} {
        {sigma\(e\)\^2 = a/N \+ b with a = (\S+), b = (\S+)}                      2
        {sigma\(gain_4k_db\)\^2 = a4/N \+ b4 with a4 = (\S+) dB\^2, b4 = (\S+) dB\^2} 2
        {mean gain_4k_db = (\S+) dB, the mean of the \d+ folder means()}          1
    } {
        if {[regexp -line "^left $left, right \[0-9, \]+: $pattern\$" $output -> first second]} {
            lappend figures {*}[lrange [list $first $second] 0 $width-1]
        } else {
            lappend figures {*}[lrepeat $width {}]
        }
    }
    return $figures
}

proc fit_near {figures expected} {
    set results {}
    foreach value $figures want $expected {
        lappend results [expr {$value ne "" && [near $value $want 1e-6]}]
    }
    return $results
}

# The made-up summaries hold sigma(e) = sqrt(0.07/N + 3.1e-4) and
# sigma(gain_4k_db) = sqrt(2/N + 0.01) dB to ten digits, and gain_4k_db means
# of -0.30, -0.20 and -0.25 dB at right 20, 40 and 78.
test table-fit "the fits over right 20, 40 and 78 return a, b, a4, b4 and the mean at 4 kHz" -body {
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78 l4_r78} {fit_case $name}]] status output
    list $status [fit_near [fit_figures $output 48] {0.07 3.1e-4 2.0 0.01 -0.25}]
} -result {0 {1 1 1 1 1}}

test table-fit-exact "line_fit by itself recovers a and b" -body {
    set points [lmap right {20 40 78} {list [expr {1.0 / $right}] [expr {0.07 / $right + 3.1e-4}]}]
    lassign [study::line_fit $points] a b
    list [near $a 0.07 1e-12] [near $b 3.1e-4 1e-12]
} -result {1 1}

test table-rst "the table is a simple table: rules, one header, a row a folder, sorted" -body {
    lassign [study table [fit_case l48_r78] [fit_case l4_r78] [fit_case l48_r20] [fit_case l48_r40]] status output
    set lines [split $output \n]
    set rule  [lindex $lines 0]
    list $status [expr {[lindex $lines 2] eq $rule && [lindex $lines 7] eq $rule}] \
         [regexp {^=+(  =+){17}$} $rule] [lrange [lindex $lines 1] 0 3] \
         [lmap line [lrange $lines 3 6] {lrange $line 0 1}]
} -result {0 1 1 {left units right units} {{4 78} {48 20} {48 40} {48 78}}}

# l48_r60 holds a gain_4k_db mean of -5 dB and sigma of 4 dB, which would
# move the mean and both fits if it were let in.
test table-dead-left-out "a folder with a dead half is left out of both fits and the mean, and named" -body {
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r60 l48_r78} {fit_case $name}]] status output
    list $status [string match "*l48_r60 left out of the fits, 2 samples with a dead half*" $output] \
         [fit_near [fit_figures $output 48] {0.07 3.1e-4 2.0 0.01 -0.25}] \
         [regexp -line {^left 48, right 20, 40, 78: mean gain_4k_db = \S+ dB, the mean of the 3 folder means$} $output]
} -result {0 1 {1 1 1 1 1} 1}

# One sample with a dead half is just past the limit of none.
test table-dead-one "a folder with one dead-half sample is left out" -body {
    set copy [file join $folder dead_one l48_r60]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy [fit_case l48_r60] $copy
    set path [file join $copy summary.txt]
    set text [picotau::read_file $path]
    regsub -line {^dead_half_samples = 2$} $text {dead_half_samples = 1} text
    study::write_text $path $text
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78} {fit_case $name}] $copy] status output
    list $status [string match "*l48_r60 left out of the fits, 1 samples with a dead half*" $output] \
         [fit_near [fit_figures $output 48] {0.07 3.1e-4 2.0 0.01 -0.25}]
} -result {0 1 {1 1 1 1 1}}

test table-two-points "two right counts are too few for the fit" -body {
    lassign [study table [fit_case l48_r20] [fit_case l48_r40]] status output
    list $status [string match "*study: left 48: 2 right counts (20, 40) for the fit*at least three needed" $output]
} -result {1 1}

test table-dead-leaves-two "with the dead folder left out two points remain, which fails" -body {
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r60} {fit_case $name}]] status output
    list $status [string match "*l48_r60 left out of the fit*" $output] \
         [string match "*left 48: 2 right counts*at least three needed" $output]
} -result {1 1 1}

test table-no-group "no left count at several right counts fails" -body {
    lassign [study table [fit_case l48_r78] [fit_case l4_r78]] status output
    list $status [string match "*study: no left count was run at three right counts*" $output]
} -result {1 1}

test table-fit-too-few "line_fit refuses two points and points at one N" -body {
    list [catch {study::line_fit {{0.05 0.004} {0.025 0.002}}} message] $message \
         [catch {study::line_fit {{0.05 0.004} {0.05 0.004} {0.05 0.005}}} message] $message
} -result {1 {the fit needs at least three points, and has 2} 1 {the fit needs points at different x}}

test table-missing-summary "a folder without summary.txt fails and is named" -body {
    set empty [file join $folder not_collected]
    file mkdir $empty
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78} {fit_case $name}] $empty] status output
    list $status [string match "*study: $empty has no summary.txt*" $output] \
         [string match "*a = 0.07*" $output]
} -result {1 1 1}

test table-garbled-summary "a garbled sigma in summary.txt fails" -body {
    set copy [file join $folder garbled_summary]
    file delete -force $copy
    file copy [fit_case l48_r40] $copy
    set path [file join $copy summary.txt]
    set text [picotau::read_file $path]
    regsub -line {sigma = \S+} $text {sigma = nan} text
    study::write_text $path $text
    lassign [study table [fit_case l48_r20] $copy [fit_case l48_r78]] status output
    list $status [string match "*gain_error sigma 'nan' is not a number*" $output]
} -result {1 1}

# Summaries collected before gain_4k_db was a figure lack its row.
test table-missing-4k "a summary.txt without the gain_4k_db row fails" -body {
    set copy [file join $folder no_4k_summary]
    file delete -force $copy
    file copy [fit_case l48_r40] $copy
    set path [file join $copy summary.txt]
    set text [picotau::read_file $path]
    regsub -line {^gain_4k_db .*\n} $text {} text
    study::write_text $path $text
    lassign [study table [fit_case l48_r20] $copy [fit_case l48_r78]] status output
    list $status [string match "*study: $path holds no gain_4k_db*" $output] \
         [string match "*a4 =*" $output]
} -result {1 1 0}

test table-garbled-4k "a garbled gain_4k_db sigma in summary.txt fails" -body {
    set copy [file join $folder garbled_4k_summary]
    file delete -force $copy
    file copy [fit_case l48_r40] $copy
    set path [file join $copy summary.txt]
    set text [picotau::read_file $path]
    regsub -line {^(gain_4k_db\s+40\s+\S+\s+)\S+} $text {\1-} text
    study::write_text $path $text
    lassign [study table [fit_case l48_r20] $copy [fit_case l48_r78]] status output
    list $status [string match "*gain_4k_db sigma '-' is not a number*" $output]
} -result {1 1}

test table-duplicate "two folders of one left and right count fail" -body {
    set copy [file join $folder duplicate]
    file delete -force $copy
    file copy [fit_case l48_r40] $copy
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78} {fit_case $name}] $copy] status output
    list $status [string match "*both hold left 48, right 40" $output]
} -result {1 1}

test table-nothing "table without folders fails" -body {
    lindex [study table] 0
} -result 1

# ----------------------------------------------------------------------------
# Table and fit with the gain trim
# ----------------------------------------------------------------------------

# The cells of the row of one left and right count, by column title
proc table_row {output left right} {
    set lines [split $output \n]
    set spans [regexp -all -inline -indices {=+} [lindex $lines 0]]
    set titles [lmap span $spans {string trim [string range [lindex $lines 1] {*}$span]}]
    foreach line [lrange $lines 3 end] {
        if {[lrange $line 0 1] eq [list $left $right]} {
            set cells {}
            foreach title $titles span $spans {
                dict set cells $title [string trim [string range $line {*}$span]]
            }
            return $cells
        }
    }
    return {}
}

proc trim_cells {output left right} {
    set cells [table_row $output $left $right]
    lmap title {"untrimmed worst" "gtrim_gain sigma" "gain_200hz sigma"} {
        if {![dict exists $cells $title]} {
            list missing
        } else {
            dict get $cells $title
        }
    }
}

# Two figures of a fit line, empty where the line is missing
proc trim_fit {output pattern} {
    if {![regexp -line $pattern $output -> first second]} {
        return {{} {}}
    }
    list $first $second
}

proc gtrim_fit {output left} {
    trim_fit $output "^left $left, right \[0-9, \]+: sigma\\(gtrim_gain_pct/100\\)\\^2 = a/N \\+ b\
        with a = (\\S+), b = (\\S+) \\(gtrim_sigma_a, gtrim_sigma_b\\)\$"
}

proc flat_fit {output right} {
    trim_fit $output "^right $right, left \[0-9, \]+: sigma\\(gain_200hz_db\\)\\^2 = c/N \\+ d\
        with c = (\\S+) dB\\^2, d = (\\S+) dB\\^2 \\(c is trim_flat_left\\)\$"
}

proc near_all {figures expected} {
    lmap value $figures want $expected {
        expr {$value ne "" && [near $value $want [expr {1e-6 * abs($want)}]]}
    }
}

# The made-up trim summaries hold sigma(gtrim_gain_pct) =
# 100 sqrt(0.0122/N + 5.25e-4) % over right 20, 40 and 78 at left 48 (3.369,
# 2.881 and 2.610 %), and sigma(gain_200hz_db) = sqrt(5/N + 0.04) dB over
# left 4, 8 and 48 at right 78 (1.136, 0.8155 and 0.3797 dB), to ten digits.
test table-trim-gain "the fit over right 20, 40 and 78 returns gtrim_sigma_a and gtrim_sigma_b" -body {
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78} {trim_case $name}]] status output
    list $status [near_all [gtrim_fit $output 48] {0.0122 5.25e-4}] \
         [fit_near [fit_figures $output 48] {0.07 3.1e-4 2.0 0.01 -0.25}]
} -result {0 {1 1} {1 1 1 1 1}}

test table-trim-flat "the fit over left 4, 8 and 48 returns c and d" -body {
    lassign [study table {*}[lmap name {l4_r78 l8_r78 l48_r78} {trim_case $name}]] status output
    list $status [near_all [flat_fit $output 78] {5.0 0.04}] \
         [string match "*no left count was run at several right counts, so no fits of*" $output]
} -result {0 {1 1} 1}

test table-trim-both "both trim fits from one table of six folders" -body {
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78 l4_r78 l8_r78} {trim_case $name}]] status output
    list $status [near_all [gtrim_fit $output 48] {0.0122 5.25e-4}] [near_all [flat_fit $output 78] {5.0 0.04}] \
         [string match "*no right count was run*" $output]
} -result {0 {1 1} {1 1} 0}

test table-trim-gain-two "two right counts are too few for the trim gain fit" -body {
    lassign [study table [trim_case l48_r20] [trim_case l48_r78]] status output
    list $status [gtrim_fit $output 48] \
         [string match "*study: left 48: 2 right counts (20, 78) for the fits*gtrim_gain_pct*at least three needed" $output]
} -result {1 {{} {}} 1}

test table-trim-flat-two "two left counts are too few for the 200 Hz fit" -body {
    lassign [study table [trim_case l4_r78] [trim_case l48_r78]] status output
    list $status [flat_fit $output 78] \
         [string match "*study: right 78: 2 left counts (4, 48) for the fit of sigma(gain_200hz_db)^2, at least three needed" $output]
} -result {1 {{} {}} 1}

# l24_r78 holds a gain_200hz_db sigma of 3 dB, which would move c and d if it
# were let in; its one dead-half sample is just past none.
test table-trim-flat-dead "a folder with a dead half is left out of the 200 Hz fit, and named" -body {
    lassign [study table {*}[lmap name {l4_r78 l8_r78 l24_r78 l48_r78} {trim_case $name}]] status output
    list $status [near_all [flat_fit $output 78] {5.0 0.04}] \
         [string match "*right 78: [trim_case l24_r78] left out of the fits, 1 samples with a dead half*" $output]
} -result {0 {1 1} 1}

test table-trim-flat-dead-two "with the dead folder left out two left counts remain, which fails" -body {
    lassign [study table {*}[lmap name {l4_r78 l24_r78 l48_r78} {trim_case $name}]] status output
    list $status [string match "*study: right 78: 2 left counts (4, 48) for the fit*" $output]
} -result {1 1}

# 1.2 is the untrimmed worst of the made-up summaries.
test table-trim-columns "the trim columns hold the untrimmed worst and the two sigmas" -body {
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78} {trim_case $name}]] status output
    list $status [trim_cells $output 48 20] [trim_cells $output 48 78]
} -result {0 {1.2 3.369 0.3797} {1.2 2.61 0.3797}}

test table-untrimmed "summaries from before the trim table with n.a. and make no trim fit" -body {
    lassign [study table {*}[lmap name {l48_r20 l48_r40 l48_r78} {fit_case $name}]] status output
    list $status [trim_cells $output 48 20] [trim_cells $output 48 78] \
         [fit_near [fit_figures $output 48] {0.07 3.1e-4 2.0 0.01 -0.25}] \
         [regexp -line {^left 48, right 20, 40, 78: no fit of sigma\(gtrim_gain_pct/100\)\^2, no folder was collected with the gain trim$} $output]
} -result {0 {n.a. n.a. n.a.} {n.a. n.a. n.a.} {1 1 1 1 1} 1}

test table-untrimmed-gain "the trim gain fit refuses a folder collected without the trim" -body {
    lassign [study table [trim_case l48_r20] [fit_case l48_r40] [trim_case l48_r78]] status output
    list $status [trim_cells $output 48 40] [trim_cells $output 48 20] [gtrim_fit $output 48] \
         [fit_near [fit_figures $output 48] {0.07 3.1e-4 2.0 0.01 -0.25}] \
         [string match "*study: left 48: [fit_case l48_r40] was collected without the gain trim, which the fit\
             of sigma(gtrim_gain_pct/100)^2 over right 20, 40, 78 needs" $output]
} -result {1 {n.a. n.a. n.a.} {1.2 3.369 0.3797} {{} {}} {1 1 1 1 1} 1}

test table-untrimmed-flat "the 200 Hz fit refuses a folder collected without the trim" -body {
    lassign [study table [trim_case l4_r78] [trim_case l8_r78] [fit_case l48_r78]] status output
    list $status [trim_cells $output 48 78] [flat_fit $output 78] \
         [string match "*study: right 78: [fit_case l48_r78] was collected without the gain trim, which the fit\
             of sigma(gain_200hz_db)^2 over left 4, 8, 48 needs" $output]
} -result {1 {n.a. n.a. n.a.} {{} {}} 1}

proc edited_summary {name source pattern replacement} {
    set copy [file join $::folder $name]
    file delete -force $copy
    file copy $source $copy
    set path [file join $copy summary.txt]
    set text [picotau::read_file $path]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no $pattern in $path"
    }
    study::write_text $path $text
    return $copy
}

test table-trim-part "a summary holding only part of the trim rows fails" -body {
    set copy [edited_summary trim_part [trim_case l48_r40] {^gain_200hz_db .*\n} {}]
    lassign [study table [trim_case l48_r20] $copy [trim_case l48_r78]] status output
    list $status [string match "*study: [file join $copy summary.txt] holds gtrim_gain_pct,\
        mag_dev_untrimmed_db, gtrim_residual_steps but no gain_200hz_db\n*" $output] \
         [string match "*gtrim_gain_pct/100)^2 = a/N*" $output]
} -result {1 1 0}

test table-trim-garbled "a garbled gtrim_gain_pct sigma in summary.txt fails" -body {
    set copy [edited_summary trim_garbled [trim_case l48_r40] {^(gtrim_gain_pct\s+40\s+\S+\s+)\S+} {\1nan}]
    lassign [study table [trim_case l48_r20] $copy [trim_case l48_r78]] status output
    list $status [string match "*study: [file join $copy summary.txt]: gtrim_gain_pct sigma 'nan' is not a number\n*" $output]
} -result {1 1}

# The trim summary of a collected run reads back.
test table-trim-collected "table reads the trim rows collect writes" -body {
    set run [trim_run trim_table]
    study collect $run
    set summary [study::read_summary $run]
    list [dict get $summary trimmed] [near [dict get $summary gtrim_gain_pct sigma] [expr {sqrt(91 / 12.0)}] 1e-9] \
         [dict get $summary mag_dev_untrimmed_db worst]
} -result {1 1 0.9}

# ----------------------------------------------------------------------------
# Run, up to the sizing tool
# ----------------------------------------------------------------------------

# 48 left and 78 right units lie past the area row (about 312,000 um2) and
# the trimmed flatness row (1.06 dB), which the study lifts.
test run-lifted-area "the study emits a plan past the area and flatness rows and puts them back" -body {
    set out [file join $folder lifted]
    file delete -force $out
    study::lifted_plan 48 78 $out
    list [string match *tl_npn_array48* [picotau::read_file [file join $out cells tl_lossless_left.spice]]] \
         [picotau::constant area_limit] [picotau::constant flat_limit_db]
} -result {1 300000 1.0}

test run-lifted-refused "a study plan that is refused still puts the rows back" -body {
    set out [file join $folder lifted_refused]
    file delete -force $out
    list [catch {study::lifted_plan 3 78 $out} message] [string match "units_left '3'*" $message] \
         [file exists $out] [picotau::constant area_limit] [picotau::constant flat_limit_db]
} -result {1 1 0 300000 1.0}

# These stop before signoff sim is started.
foreach {name arguments pattern} {
    no-left      {--right 78}                          "study: --left is missing*"
    word-left    {--left abc --right 78}               "study: --left 'abc' is not a whole number*"
    one-sample   {--left 4 --right 78 --samples 1}     "study: --samples '1' is not a whole number of at least 2"
    no-value     {--left 4 --right}                    "study: --right needs a value"
    unknown      {--left 4 --right 78 --seed 3}        "study: unknown option '--seed'*"
    odd-left     {--left 3 --right 78}                 "study: the sizing tool refused left 3, right 78: units_left '3' is not an even count*"
    wide-right   {--left 80 --right 402}               "study: the sizing tool refused left 80, right 402: units_right '402' is not an even count*"
} {
    test run-bad-$name "run $arguments is refused" -body {
        lassign [study run --out [file join $folder runs] {*}$arguments] status output
        list $status [string match $pattern $output] \
             [llength [glob -nocomplain -directory [file join $folder runs] */signoff]]
    } -result {1 1 0}
}

# ----------------------------------------------------------------------------
# Run, the verdict of signoff sim
# ----------------------------------------------------------------------------

# sim/missed.txt is the log of a 40-sample run at left 4, right 20 that
# missed core_flatness_mismatch and core_delay_spread.
proc sim_log {args} {
    set text [picotau::read_file [file join $::cases sim missed.txt]]
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no $pattern in sim/missed.txt"
        }
    }
    return $text
}

test sim-missed "exit 1 with rows missed and every run whole is collected" -body {
    study::sim_verdict 1 [sim_log]
} -result {{} {core_flatness_mismatch core_delay_spread}}

test sim-clean "exit 0 is collected" -body {
    study::sim_verdict 0 [sim_log]
} -result {{} {}}

test sim-status-two "exit 2 is not collected" -body {
    lindex [study::sim_verdict 2 [sim_log]] 0
} -result {exit status 2}

test sim-cut "a log without its closing line is not collected" -body {
    lindex [study::sim_verdict 1 [sim_log {^Not a sign-off\..*$} ""]] 0
} -result {exit status 1, and the log stops before its closing line}

test sim-none-missed "exit 1 with every row met is not collected" -body {
    lindex [study::sim_verdict 1 [sim_log {missed on the} {met on the} {missed on the} {met on the}]] 0
} -result {exit status 1 with no row missed}

test sim-not-measured "a row not measured is not collected" -body {
    lindex [study::sim_verdict 1 [sim_log {^row core_lf_gain_mismatch, met on the schematic: .*$} \
        "row core_lf_gain_mismatch, not measured: sample 7 did not finish"]] 0
} -result {row core_lf_gain_mismatch not measured}

test sim-runs-failed "a group with failed runs is not collected" -body {
    lindex [study::sim_verdict 1 [sim_log {^ac_core tt mismatch: .*$} \
        "ac_core tt mismatch: 1 of 40 runs failed: ngspice stopped; see run.log"]] 0
} -result {1 of 40 runs failed}

test unknown-command "an unknown command fails" -body {
    lassign [study plot] status output
    list $status [string match "study: unknown command 'plot'*" $output]
} -result {1 1}

cleanupTests
