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
# optionally renumbered. The logs are kept as sample_N.txt because the
# repository ignores *.log.
proc three_run {name {order {1 2 3}}} {
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    file copy [file join $::cases three study.txt] $run
    foreach from {1 2 3} to $order {
        file mkdir [file dirname [sample_log $run $to]]
        file copy [file join $::cases three sample_$from.txt] [sample_log $run $to]
    }
    return $run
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
         [regexp {^=+(  =+){14}$} $rule] [lrange [lindex $lines 1] 0 3] \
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
# Run, up to the sizing tool
# ----------------------------------------------------------------------------

# These stop before signoff sim is started.
foreach {name arguments pattern} {
    no-left      {--right 78}                          "study: --left is missing*"
    word-left    {--left abc --right 78}               "study: --left 'abc' is not a whole number*"
    one-sample   {--left 4 --right 78 --samples 1}     "study: --samples '1' is not a whole number of at least 2"
    no-value     {--left 4 --right}                    "study: --right needs a value"
    unknown      {--left 4 --right 78 --seed 3}        "study: unknown option '--seed'*"
    odd-left     {--left 3 --right 78}                 "study: the sizing tool refused left 3, right 78: picotau: units_left '3' is not an even count*"
    area         {--left 48 --right 78}                "study: the sizing tool refused left 48, right 78: picotau: predicted area*"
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
