# ----------------------------------------------------------------------------
# check_tool.test    Simulated delay against prediction and equation (2)
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root tool check_tool.tcl]

set checker [file join $root tool check_tool.tcl]
set folder  [file join $scratch check_tool]
set pi      [expr {acos(-1.0)}]
set ideal_q [expr {1.0 / sqrt(3.0)}]
file delete -force $folder
file mkdir $folder

proc check {args} {
    run_program tclsh $::checker {*}$args
}

# Tcl's exec appends its own line when the exit status is not zero.
proc last_line {output} {
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    lindex $lines end
}

# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------

# Equation (2) is written out again here so that the check is not tested
# against its own code.
proc equation_delay {frequency low_delay quality} {
    set w  [expr {2.0 * $::pi * $frequency}]
    set w0 [expr {2.0 / ($quality * $low_delay)}]
    expr {2.0 * $quality * $w0 * ($w**2 + $w0**2)
          / ($quality**2 * ($w**2 - $w0**2)**2 + $w**2 * $w0**2)}
}

# H = (s^2 tl tr - s tl + 1)/(s^2 tl tr + s tl + 1) per section, as re im
proc all_pass {frequency sections low_delay quality} {
    set tl [expr {$low_delay / 2.0}]
    set tr [expr {$quality**2 * $low_delay / 2.0}]
    set w  [expr {2.0 * $::pi * $frequency}]
    set real_part [expr {1.0 - $w**2 * $tl * $tr}]
    set num_re $real_part
    set num_im [expr {-$w * $tl}]
    set den_re $real_part
    set den_im [expr {$w * $tl}]
    set size   [expr {$den_re**2 + $den_im**2}]
    set one_re [expr {($num_re * $den_re + $num_im * $den_im) / $size}]
    set one_im [expr {($num_im * $den_re - $num_re * $den_im) / $size}]
    set re 1.0
    set im 0.0
    for {set k 0} {$k < $sections} {incr k} {
        lassign [list [expr {$re * $one_re - $im * $one_im}] [expr {$re * $one_im + $im * $one_re}]] re im
    }
    list $re $im
}

# ac dec 40 20 20k
proc ac_rows {sections low_delay quality} {
    set rows {}
    for {set k 0} {$k <= 120} {incr k} {
        set frequency [expr {20.0 * 10.0**($k / 40.0)}]
        lappend rows [list $frequency {*}[all_pass $frequency $sections $low_delay $quality]]
    }
    return $rows
}

proc ac_index {frequency} {
    expr {round(40.0 * log10($frequency / 20.0))}
}

# Shifts the phase of every second row from k + 1 upward, which changes the
# central difference at k alone.
proc scale_delay {rows frequency factor} {
    set k [ac_index $frequency]
    lassign [lindex $rows [expr {$k - 1}]] -> re_below im_below
    lassign [lindex $rows [expr {$k + 1}]] -> re_above im_above
    set step  [expr {atan2($im_above, $re_above) - atan2($im_below, $re_below)}]
    set step  [expr {atan2(sin($step), cos($step))}]
    set shift [expr {($factor - 1.0) * $step}]
    for {set j [expr {$k + 1}]} {$j < [llength $rows]} {incr j 2} {
        lassign [lindex $rows $j] f re im
        lset rows $j [list $f [expr {$re * cos($shift) - $im * sin($shift)}] \
                              [expr {$re * sin($shift) + $im * cos($shift)}]]
    }
    return $rows
}

proc scale_magnitude {rows frequency factor} {
    set k [ac_index $frequency]
    lassign [lindex $rows $k] f re im
    lset rows $k [list $f [expr {$re * $factor}] [expr {$im * $factor}]]
    return $rows
}

# wrdata layout with wr_singlescale and wr_vecnames
proc write_ac {name rows {header {frequency re im}}} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle " [join [lmap word $header {format %-15s $word}] {}]"
    foreach row $rows {
        puts $handle [format "% .8e % .8e % .8e " {*}$row]
    }
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Synthetic predictions
# ----------------------------------------------------------------------------

proc prediction_rows {sections low_delay quality} {
    set rows {}
    for {set k 0} {$k <= 52} {incr k} {
        set frequency [expr {200.0 * 10.0**($k / 40.0)}]
        lappend rows [list $frequency [expr {$sections * [equation_delay $frequency $low_delay $quality]}] 1.0 0.0]
    }
    return $rows
}

proc prediction_index {frequency} {
    expr {round(40.0 * log10($frequency / 200.0))}
}

proc write_prediction {name sections rows {header "frequency_hz  delay_s  magnitude  magnitude_db"}} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle "sections = $sections"
    puts $handle "section_delay_s = 0.00011"
    puts $handle "f0_hz = 5012.08"
    puts $handle ""
    if {$header ne ""} {
        puts $handle $header
    }
    foreach row $rows {
        if {[catch {format "%.6g  %.6e  %.6f  %.4f" {*}$row} line]} {
            set line $row
        }
        puts $handle $line
    }
    close $handle
    return $path
}

set ideal_ac         [write_ac ideal.txt [ac_rows 1 110e-6 $ideal_q]]
set ideal_prediction [write_prediction ideal_size.txt 1 [prediction_rows 1 110e-6 $ideal_q]]

proc check_ideal {args} {
    array set files [list ac $::ideal_ac prediction $::ideal_prediction]
    array set files $args
    check --delay 110u --prediction $files(prediction) --ac $files(ac)
}

# ----------------------------------------------------------------------------
# Equation (2) and the delay argument
# ----------------------------------------------------------------------------

test check_tool-sections "section counts and centre frequency from equation (2)" -body {
    list {*}[lmap delay {110e-6 120.7e-6 120.8e-6 220e-6} {check_tool::section_count $delay}] \
        [format %.2f [check_tool::center_frequency 110e-6]]
} -result {1 1 2 2 5012.08}

test check_tool-parse-delay "delays with and without a suffix" -body {
    lmap text {110u 1.1e-4 220u 0.5m} {format %.4g [check_tool::parse_delay $text]}
} -result {0.00011 0.00011 0.00022 0.0005}

test check_tool-long-delay "a delay beyond eight sections fails" -body {
    lassign [check --delay 1m --prediction $ideal_prediction --ac $ideal_ac] status output
    list $status [string match "check-tool: FAIL: no line of up to 8 equal sections*" [last_line $output]]
} -result {1 1}

# ----------------------------------------------------------------------------
# Ideal all-pass
# ----------------------------------------------------------------------------

test check_tool-ideal "an exact one-section all-pass and its prediction pass" -body {
    lassign [check_ideal] status output
    list $status [last_line $output] [llength [regexp -all -inline -line {^check-tool: \w+ against .*, worst [-+]\d+\.\d\d % at \d+\.\d Hz$} $output]]
} -result {0 {check-tool: PASS} 4}

test check_tool-ideal-worst "the ideal delay differs most at the top point" -body {
    lassign [check_ideal] status output
    regexp -line {^check-tool: delay against equation \(2\), worst (\S+) % at (\S+) Hz$} $output -> error frequency
    list [expr {abs($error) < 0.5}] $frequency
} -result {1 3990.5}

test check_tool-two-sections "220u with two sections passes" -body {
    set ac [write_ac two.txt [ac_rows 2 110e-6 $ideal_q]]
    set prediction [write_prediction two_size.txt 2 [prediction_rows 2 110e-6 $ideal_q]]
    lassign [check --delay 220u --prediction $prediction --ac $ac] status output
    list $status [last_line $output]
} -result {0 {check-tool: PASS}}

test check_tool-ngspice "ngspice wrdata output of an RLC all-pass passes" -body {
    set deck [file join $folder rlc.cir]
    set ac   [file join $folder rlc.txt]
    set handle [open $deck w]
    puts $handle [join [list \
        "one ideal all-pass section, D = 110u" \
        "vin in 0 dc 0 ac 1" \
        "r1 in a 1" \
        "l1 a b 18.333333333e-6" \
        "c1 b 0 55e-6" \
        "ein copy 0 in 0 1" \
        "eout out copy in a -2" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "ac dec 40 20 20k" \
        "let re = real(v(out))" \
        "let im = imag(v(out))" \
        "wrdata $ac re im" \
        ".endc" \
        ".end"] \n]
    close $handle
    file delete $ac
    run_program ngspice -b $deck
    lassign [check --delay 110u --prediction $ideal_prediction --ac $ac] status output
    list $status [last_line $output]
} -result {0 {check-tool: PASS}}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test check_tool-delay-past "a delay 5.1 % long at one point fails" -body {
    set ac [write_ac delay_past.txt [scale_delay [ac_rows 1 110e-6 $ideal_q] 1002.4 1.051]]
    lassign [check_ideal ac $ac] status output
    list $status \
        [regexp -line {^check-tool: delay against equation \(2\), worst \+5\.1\d % at 1002\.4 Hz$} $output] \
        [string match "check-tool: FAIL: delay against the tool's prediction beyond 5 % at 1 of 53 points,\
            delay against equation (2) beyond 5 % at 1 of 53 points" [last_line $output]]
} -result {1 1 1}

test check_tool-delay-inside "a delay 4.9 % long at one point passes" -body {
    set ac [write_ac delay_inside.txt [scale_delay [ac_rows 1 110e-6 $ideal_q] 1002.4 1.049]]
    lassign [check_ideal ac $ac] status output
    list $status [last_line $output] \
        [regexp -line {^check-tool: delay against equation \(2\), worst \+4\.9\d % at 1002\.4 Hz$} $output]
} -result {0 {check-tool: PASS} 1}

test check_tool-delay-short "a delay 5.1 % short at one point fails" -body {
    set ac [write_ac delay_short.txt [scale_delay [ac_rows 1 110e-6 $ideal_q] 1002.4 0.949]]
    lassign [check_ideal ac $ac] status output
    list $status \
        [regexp -line {^check-tool: delay against equation \(2\), worst -5\.\d\d % at 1002\.4 Hz$} $output] \
        [string match "check-tool: FAIL: delay against the tool's prediction beyond 5 % at 1 of 53 points,\
            delay against equation (2) beyond 5 % at 1 of 53 points" [last_line $output]]
} -result {1 1 1}

test check_tool-magnitude-low "a magnitude of 0.949 at one point fails" -body {
    set ac [write_ac magnitude_low.txt [scale_magnitude [ac_rows 1 110e-6 $ideal_q] 1002.4 0.949]]
    lassign [check_ideal ac $ac] status output
    list $status \
        [regexp -line {^check-tool: magnitude against unity, worst -5\.10 % at 1002\.4 Hz$} $output] \
        [string match "check-tool: FAIL: magnitude against the tool's prediction beyond 5 % at 1 of 53 points,\
            magnitude against unity beyond 5 % at 1 of 53 points" [last_line $output]]
} -result {1 1 1}

test check_tool-magnitude-past "a magnitude of 1.051 at one point fails" -body {
    set ac [write_ac magnitude_past.txt [scale_magnitude [ac_rows 1 110e-6 $ideal_q] 1002.4 1.051]]
    lassign [check_ideal ac $ac] status output
    list $status \
        [regexp -line {^check-tool: magnitude against unity, worst \+5\.10 % at 1002\.4 Hz$} $output] \
        [string match "check-tool: FAIL: magnitude against the tool's prediction beyond 5 % at 1 of 53 points,\
            magnitude against unity beyond 5 % at 1 of 53 points" [last_line $output]]
} -result {1 1 1}

test check_tool-magnitude-inside "a magnitude of 1.049 at one point passes" -body {
    set ac [write_ac magnitude_inside.txt [scale_magnitude [ac_rows 1 110e-6 $ideal_q] 1002.4 1.049]]
    lassign [check_ideal ac $ac] status output
    list $status [last_line $output]
} -result {0 {check-tool: PASS}}

test check_tool-prediction-off "a prediction 5.1 % off fails while equation (2) holds" -body {
    set rows [prediction_rows 1 110e-6 $ideal_q]
    set k [prediction_index 1002.4]
    lset rows $k 1 [expr {[lindex $rows $k 1] / 1.051}]
    set prediction [write_prediction prediction_off.txt 1 $rows]
    lassign [check_ideal prediction $prediction] status output
    list $status \
        [regexp -line {^check-tool: delay against the tool's prediction, worst \+5\.1\d % at 1002\.4 Hz$} $output] \
        [last_line $output]
} -result {1 1 {check-tool: FAIL: delay against the tool's prediction beyond 5 % at 1 of 53 points}}

test check_tool-wrong-quality "a consistent design with Q = sqrt(3) fails against equation (2)" -body {
    set wrong_q [expr {sqrt(3.0)}]
    set ac [write_ac wrong_q.txt [ac_rows 1 110e-6 $wrong_q]]
    set prediction [write_prediction wrong_q_size.txt 1 [prediction_rows 1 110e-6 $wrong_q]]
    lassign [check --delay 110u --prediction $prediction --ac $ac] status output
    list $status [string match "check-tool: FAIL: delay against equation (2) beyond 5 % at * of 53 points" \
        [last_line $output]]
} -result {1 1}

test check_tool-sections-wrong "a prediction of two sections for 110u fails" -body {
    set prediction [write_prediction two_for_one.txt 2 [prediction_rows 1 110e-6 $ideal_q]]
    lassign [check_ideal prediction $prediction] status output
    list $status [last_line $output]
} -result {1 {check-tool: FAIL: the prediction has sections = 2, equation (2) needs 1 for 110u}}

# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

# The larger error is the negative one, so that the choice goes by size.
foreach {name first second} {rising 1.06 0.92 falling 0.92 1.06} {
    test check_tool-worst-$name "the larger of two bad magnitudes is reported ($first then $second)" -body {
        set rows [scale_magnitude [ac_rows 1 110e-6 $ideal_q] 502.4 $first]
        set rows [scale_magnitude $rows 2000.0 $second]
        set ac [write_ac worst_$name.txt $rows]
        lassign [check_ideal ac $ac] status output
        list $status [regexp -inline -line {^check-tool: magnitude against unity, .*$} $output]
    } -result [list 1 [list "check-tool: magnitude against unity, worst -8.00 % at\
        [expr {$first < 1.0 ? "502.4" : "2000.0"}] Hz"]]
}

# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

proc fails_with {pattern args} {
    lassign [check_ideal {*}$args] status output
    list $status [string match "check-tool: FAIL: $pattern" [last_line $output]]
}

proc fails_on_delay {pattern args} {
    lassign [check {*}$args --prediction $::ideal_prediction --ac $::ideal_ac] status output
    list $status [string match "check-tool: FAIL: $pattern" [last_line $output]]
}

test check_tool-missing-ac "a missing ac file fails" -body {
    fails_with "cannot read the ac file '*absent.txt'" ac [file join $folder absent.txt]
} -result {1 1}

test check_tool-missing-prediction "a missing prediction file fails" -body {
    fails_with "cannot read the prediction file '*absent.txt'" prediction [file join $folder absent.txt]
} -result {1 1}

test check_tool-garbled-ac-row "an ac row with a word in it fails" -body {
    set rows [ac_rows 1 110e-6 $ideal_q]
    set path [write_ac garbled.txt $rows]
    set handle [open $path a]
    puts $handle " 2.10000000e+04  9.9e-01 nan"
    close $handle
    fails_with "*garbled.txt line 123: expected three numbers, got '2.10000000e+04  9.9e-01 nan'" ac $path
} -result {1 1}

test check_tool-short-ac-row "an ac row of two numbers fails" -body {
    set rows [ac_rows 1 110e-6 $ideal_q]
    lset rows 70 [lrange [lindex $rows 70] 0 1]
    set path [file join $folder two_numbers.txt]
    set handle [open $path w]
    puts $handle "frequency re im"
    foreach row $rows {puts $handle $row}
    close $handle
    fails_with "*two_numbers.txt line 72: expected three numbers, *" ac $path
} -result {1 1}

test check_tool-garbled-table-row "a table row with a word in it fails" -body {
    set rows [prediction_rows 1 110e-6 $ideal_q]
    lset rows 10 "1000  1.0e-4  one  0.0"
    fails_with "*table_garbled.txt line 16: expected four numbers, got '1000  1.0e-4  one  0.0'" \
        prediction [write_prediction table_garbled.txt 1 $rows]
} -result {1 1}

test check_tool-ac-header "an ac header of other names fails" -body {
    fails_with "*header.txt line 1: header 'frequency real imag', expected 'frequency re im'" \
        ac [write_ac header.txt [ac_rows 1 110e-6 $ideal_q] {frequency real imag}]
} -result {1 1}

test check_tool-ac-short "an ac grid ending at 3990.5 Hz fails" -body {
    fails_with "the ac data stops at 3990.5 Hz, so the delay there has no upper neighbour" \
        ac [write_ac short.txt [lrange [ac_rows 1 110e-6 $ideal_q] 0 [ac_index 3990.5]]]
} -result {1 1}

test check_tool-ac-late "an ac grid starting at 200 Hz fails" -body {
    fails_with "the ac data starts at 200.0 Hz, so the delay there has no lower neighbour" \
        ac [write_ac late.txt [lrange [ac_rows 1 110e-6 $ideal_q] [ac_index 200.0] end]]
} -result {1 1}

test check_tool-ac-order "a frequency that does not rise fails" -body {
    set rows [ac_rows 1 110e-6 $ideal_q]
    lset rows 60 0 [lindex $rows 59 0]
    fails_with "*order.txt line 62: frequency * Hz does not rise above * Hz" ac [write_ac order.txt $rows]
} -result {1 1}

test check_tool-ac-coarse "an ac grid of 20 points a decade fails" -body {
    set rows {}
    foreach {row skipped} [ac_rows 1 110e-6 $ideal_q] {lappend rows $row}
    fails_with "the ac data has 27 points from 200 Hz to 4 kHz, 53 are needed" ac [write_ac coarse.txt $rows]
} -result {1 1}

test check_tool-no-header "a prediction without the table header fails" -body {
    fails_with "*no_header.txt line 5: expected 'name = value' or the table header, got '200  *'" \
        prediction [write_prediction no_header.txt 1 [prediction_rows 1 110e-6 $ideal_q] ""]
} -result {1 1}

test check_tool-no-sections "a prediction without a sections line fails" -body {
    set path [write_prediction no_sections.txt 1 [prediction_rows 1 110e-6 $ideal_q]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^sections = 1\n} $text ""]
    close $handle
    fails_with "*no_sections.txt has no 'sections = N' line" prediction $path
} -result {1 1}

test check_tool-no-rows "a table without rows fails" -body {
    fails_with "*no_rows.txt has a table header but no rows" prediction [write_prediction no_rows.txt 1 {}]
} -result {1 1}

test check_tool-missing-row "a prediction without the 1002.4 Hz row fails" -body {
    set k [prediction_index 1002.4]
    set rows [lreplace [prediction_rows 1 110e-6 $ideal_q] $k $k]
    fails_with "*missing_row.txt has no row at 1002.4 Hz" prediction [write_prediction missing_row.txt 1 $rows]
} -result {1 1}

test check_tool-extra-row "a prediction row off the grid fails" -body {
    set rows [prediction_rows 1 110e-6 $ideal_q]
    lappend rows [list 5000.0 1e-4 1.0 0.0]
    fails_with "*extra_row.txt line 59: 5000.0 Hz matches no simulated point from 200 Hz to 4 kHz" \
        prediction [write_prediction extra_row.txt 1 $rows]
} -result {1 1}

test check_tool-no-delay "a missing --delay fails" -body {
    fails_on_delay "--delay is missing"
} -result {1 1}

test check_tool-garbled-delay "a delay of 110x fails" -body {
    fails_on_delay "--delay '110x' is not a number with an optional suffix f p n u m k" --delay 110x
} -result {1 1}

test check_tool-zero-delay "a zero delay fails" -body {
    fails_on_delay "--delay '0' must be positive" --delay 0
} -result {1 1}

test check_tool-negative-delay "a negative delay fails" -body {
    fails_on_delay "--delay '-110u' must be positive" --delay -110u
} -result {1 1}

test check_tool-unknown-argument "an unknown argument fails" -body {
    fails_on_delay "unknown argument '--budget'" --delay 110u --budget 1.5u
} -result {1 1}

cleanupTests
