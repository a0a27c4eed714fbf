#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# check_tool.tcl    Checks simulated all-pass delay against tool and equation (2)
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require picotau

namespace eval check_tool {
    variable pi            [expr {acos(-1.0)}]
    variable quality       [expr {1.0 / sqrt(3.0)}]
    variable lowest        200.0
    variable highest       4000.0
    variable points        53
    variable tolerance     0.05
    variable flatness      0.75
    variable most_sections 8
    variable grid_match    1e-5
    variable prefixes      {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    variable ac_header     {frequency re im}
    variable table_header  {^frequency_hz\s+delay_s\s+magnitude\s+magnitude_db$}
}

proc check_tool::fail {message} {
    return -code error -errorcode {CHECK_TOOL FAIL} $message
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

proc check_tool::parse_delay {text} {
    variable prefixes
    if {![regexp {^(.*?)([fpnumk]?)$} $text -> mantissa prefix]
        || [set value [picotau::decimal $mantissa]] eq ""} {
        fail "--delay '$text' is not a number with an optional suffix f p n u m k"
    }
    if {$prefix ne ""} {
        set value [expr {$value * [dict get $prefixes $prefix]}]
    }
    if {$value <= 0.0} {
        fail "--delay '$text' must be positive"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Equation (2)
# ----------------------------------------------------------------------------

proc check_tool::section_delay {omega low_delay} {
    variable quality
    set q  $quality
    set w0 [expr {2.0 / ($q * $low_delay)}]
    expr {2.0 * $q * $w0 * ($omega**2 + $w0**2)
          / ($q**2 * ($omega**2 - $w0**2)**2 + $omega**2 * $w0**2)}
}

proc check_tool::center_frequency {low_delay} {
    variable pi
    variable quality
    expr {2.0 / ($quality * $low_delay) / (2.0 * $pi)}
}

proc check_tool::section_count {total_delay} {
    variable pi
    variable lowest
    variable highest
    variable flatness
    variable most_sections
    for {set count 1} {$count <= $most_sections} {incr count} {
        set low_delay [expr {$total_delay / $count}]
        set ratio [expr {[section_delay [expr {2.0 * $pi * $highest}] $low_delay]
                         / [section_delay [expr {2.0 * $pi * $lowest}] $low_delay]}]
        if {$ratio >= $flatness} {
            return $count
        }
    }
    fail "no line of up to $most_sections equal sections keeps tau(4 kHz)/tau(200 Hz)\
        at $flatness or more for a delay of [format %g $total_delay] s"
}

proc check_tool::reference_delay {frequency total_delay count} {
    variable pi
    expr {$count * [section_delay [expr {2.0 * $pi * $frequency}] [expr {$total_delay / $count}]]}
}

# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

proc check_tool::read_lines {path label} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the $label file '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# rows of frequency, re, im
proc check_tool::read_ac {path} {
    variable ac_header
    set rows   {}
    set header {}
    set number 0
    foreach line [read_lines $path ac] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {$header eq ""} {
            set header $words
            if {$header ne $ac_header} {
                fail "$path line $number: header '[join $words]', expected '$ac_header'"
            }
            continue
        }
        set values [lmap word $words {picotau::decimal $word}]
        if {[llength $values] != 3 || "" in $values} {
            fail "$path line $number: expected three numbers, got '[string trim $line]'"
        }
        set frequency [lindex $values 0]
        if {$frequency <= 0.0} {
            fail "$path line $number: frequency $frequency Hz is not positive"
        }
        if {[llength $rows] && $frequency <= [lindex $rows end 0]} {
            fail "$path line $number: frequency $frequency Hz does not rise above\
                [lindex $rows end 0] Hz"
        }
        lappend rows $values
    }
    if {$header eq ""} {
        fail "$path is empty"
    }
    if {![llength $rows]} {
        fail "$path has no data rows"
    }
    return $rows
}

# dictionary of sections and rows of frequency, delay, magnitude, line number
proc check_tool::read_prediction {path} {
    variable table_header
    set sections {}
    set rows     {}
    set in_table 0
    set number   0
    foreach line [read_lines $path prediction] {
        incr number
        set line [string trimright $line]
        if {[string trim $line] eq ""} {
            continue
        }

        # table rows
        if {$in_table} {
            set values [lmap word [regexp -all -inline {\S+} $line] {picotau::decimal $word}]
            if {[llength $values] != 4 || "" in $values} {
                fail "$path line $number: expected four numbers, got '[string trim $line]'"
            }
            lassign $values frequency delay magnitude
            foreach {name value} [list frequency $frequency delay $delay magnitude $magnitude] {
                if {$value <= 0.0} {
                    fail "$path line $number: $name $value is not positive"
                }
            }
            lappend rows [list $frequency $delay $magnitude $number]
            continue
        }

        # name = value lines up to the header
        if {[regexp $table_header $line]} {
            set in_table 1
        } elseif {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S.*)$} $line -> name value]} {
            if {$name eq "sections"} {
                if {$sections ne ""} {
                    fail "$path line $number: sections given a second time"
                }
                if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                    fail "$path line $number: sections '$value' is not a positive whole number"
                }
                set sections [scan $value %d]
            }
        } else {
            fail "$path line $number: expected 'name = value' or the table header,\
                got '[string trim $line]'"
        }
    }
    if {!$in_table} {
        fail "$path has no table header 'frequency_hz delay_s magnitude magnitude_db'"
    }
    if {$sections eq ""} {
        fail "$path has no 'sections = N' line"
    }
    if {![llength $rows]} {
        fail "$path has a table header but no rows"
    }
    return [dict create sections $sections rows $rows]
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# rows of frequency, group delay, magnitude at the compared points
proc check_tool::measure {rows} {
    variable pi
    variable lowest
    variable highest
    variable points

    # unwrapped phase
    set phases {}
    set offset 0.0
    foreach row $rows {
        lassign $row frequency real imaginary
        set phase [expr {atan2($imaginary, $real) + $offset}]
        if {[llength $phases]} {
            set step [expr {$phase - [lindex $phases end]}]
            while {$step > $pi} {
                set offset [expr {$offset - 2.0 * $pi}]
                set phase  [expr {$phase - 2.0 * $pi}]
                set step   [expr {$step - 2.0 * $pi}]
            }
            while {$step < -$pi} {
                set offset [expr {$offset + 2.0 * $pi}]
                set phase  [expr {$phase + 2.0 * $pi}]
                set step   [expr {$step + 2.0 * $pi}]
            }
        }
        lappend phases $phase
    }

    # central differences
    set last [expr {[llength $rows] - 1}]
    set measured {}
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $rows $k] frequency real imaginary
        if {$frequency < $lowest * (1.0 - 1e-6) || $frequency > $highest} {
            continue
        }
        if {$k == 0} {
            fail "the ac data starts at [hertz $frequency], so the delay there has no\
                lower neighbour"
        }
        if {$k == $last} {
            fail "the ac data stops at [hertz $frequency], so the delay there has no\
                upper neighbour"
        }
        set below [lindex $rows [expr {$k - 1}] 0]
        set above [lindex $rows [expr {$k + 1}] 0]
        set delay [expr {-([lindex $phases [expr {$k + 1}]] - [lindex $phases [expr {$k - 1}]])
                         / (2.0 * $pi * ($above - $below))}]
        lappend measured [list $frequency $delay [expr {hypot($real, $imaginary)}]]
    }
    if {[llength $measured] < $points} {
        fail "the ac data has [llength $measured] points from 200 Hz to 4 kHz,\
            $points are needed"
    }
    return $measured
}

# prediction rows in the order of the measured points
proc check_tool::match {measured rows path} {
    variable grid_match
    set used {}
    set matched {}
    foreach point $measured {
        set frequency [lindex $point 0]
        set found {}
        foreach row $rows {
            if {abs([lindex $row 0] - $frequency) < $grid_match * $frequency} {
                lappend found $row
            }
        }
        if {![llength $found]} {
            fail "$path has no row at [hertz $frequency]"
        }
        if {[llength $found] > 1} {
            fail "$path lines [join [lmap row $found {lindex $row 3}] {, }] are all\
                at [hertz $frequency]"
        }
        lappend matched [lindex $found 0]
        lappend used [lindex $found 0 3]
    }
    foreach row $rows {
        if {[lindex $row 3] ni $used} {
            fail "$path line [lindex $row 3]: [hertz [lindex $row 0]] matches no simulated\
                point from 200 Hz to 4 kHz"
        }
    }
    return $matched
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc check_tool::hertz {frequency} {
    format "%.1f Hz" $frequency
}

proc check_tool::percent {error} {
    format "%+.2f %%" [expr {100.0 * $error}]
}

# worst error and its frequency, and the count beyond the tolerance
proc check_tool::worst {errors frequencies} {
    variable tolerance
    set worst_error     [lindex $errors 0]
    set worst_frequency [lindex $frequencies 0]
    set beyond 0
    foreach error $errors frequency $frequencies {
        if {abs($error) > abs($worst_error)} {
            set worst_error     $error
            set worst_frequency $frequency
        }
        if {abs($error) > $tolerance} {
            incr beyond
        }
    }
    return [list $worst_error $worst_frequency $beyond]
}

# report lines and the pass flag
proc check_tool::run {arguments} {
    variable tolerance

    # options
    array set option {delay {} prediction {} ac {}}
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        switch -- $name {
            --delay - --prediction - --ac {
                if {![llength $arguments]} {
                    fail "$name needs a value"
                }
                set arguments [lassign $arguments option([string range $name 2 end])]
            }
            default {
                fail "unknown argument '$name'"
            }
        }
    }
    foreach key {delay prediction ac} {
        if {$option($key) eq ""} {
            fail "--$key is missing"
        }
    }
    set total_delay [parse_delay $option(delay)]
    set count [section_count $total_delay]

    # simulation against prediction and reference
    set prediction [read_prediction $option(prediction)]
    set measured   [measure [read_ac $option(ac)]]
    set rows       [match $measured [dict get $prediction rows] $option(prediction)]
    set errors {delay_tool {} delay_reference {} magnitude_tool {} magnitude_unity {}}
    set frequencies {}
    foreach point $measured row $rows {
        lassign $point frequency delay magnitude
        lassign $row -> tool_delay tool_magnitude
        set reference [reference_delay $frequency $total_delay $count]
        dict lappend errors delay_tool      [expr {$delay / $tool_delay - 1.0}]
        dict lappend errors delay_reference [expr {$delay / $reference - 1.0}]
        dict lappend errors magnitude_tool  [expr {$magnitude / $tool_magnitude - 1.0}]
        dict lappend errors magnitude_unity [expr {$magnitude - 1.0}]
        lappend frequencies $frequency
    }

    set lines [list "check-tool: [llength $measured] points from [hertz [lindex $frequencies 0]]\
        to [hertz [lindex $frequencies end]], equation (2) with $count\
        [expr {$count == 1 ? "section" : "sections"}] at f0 =\
        [format %.2f [center_frequency [expr {$total_delay / $count}]]] Hz"]
    set reasons {}
    if {[dict get $prediction sections] != $count} {
        lappend reasons "the prediction has sections = [dict get $prediction sections],\
            equation (2) needs $count for $option(delay)"
    }
    foreach {key label} {
        delay_tool      "delay against the tool's prediction"
        delay_reference "delay against equation (2)"
        magnitude_tool  "magnitude against the tool's prediction"
        magnitude_unity "magnitude against unity"
    } {
        lassign [worst [dict get $errors $key] $frequencies] error frequency beyond
        lappend lines "check-tool: $label, worst [percent $error] at [hertz $frequency]"
        if {$beyond} {
            lappend reasons "$label beyond [format %g [expr {100.0 * $tolerance}]] %\
                at $beyond of [llength $frequencies] points"
        }
    }

    if {[llength $reasons]} {
        lappend lines "check-tool: FAIL: [join $reasons {, }]"
        return [list $lines 0]
    }
    lappend lines "check-tool: PASS"
    return [list $lines 1]
}

proc check_tool::main {arguments} {
    try {
        lassign [run $arguments] lines passed
    } trap {CHECK_TOOL FAIL} {message} {
        set lines [list "check-tool: FAIL: $message"]
        set passed 0
    } on error {message} {
        set lines [list "check-tool: FAIL: error in the check itself: $message"]
        set passed 0
    }

    # Everything goes to stdout so that the verdict stays the last line.
    puts [join $lines \n]
    flush stdout
    exit [expr {$passed ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    check_tool::main $::argv
}
