#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# picotau.tcl    Sizing tool front end: size and emit
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require picotau

proc usage {} {
    return "usage: picotau.tcl size|emit --delay T --budget I \[--vdd V\] \[--temp C\] \[--units-left N\] \[--units-right N\] \[--out DIR\] \[--templates DIR\]"
}

# Every refusal ends in one line on stderr and a non-zero status.
proc stop {message} {
    puts stderr "picotau: [lindex [split $message \n] 0]"
    foreach line [lrange [split $message \n] 1 end] {
        puts stderr "picotau:   $line"
    }
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

set arguments $argv
if {![llength $arguments]} {
    stop [usage]
}
set arguments [lassign $arguments command]
if {$command ni {size emit}} {
    stop "unknown command '$command'; [usage]"
}
array set option [list vdd 1.8 temp 27 out {} templates [file join $here .. templates]]
while {[llength $arguments]} {
    set arguments [lassign $arguments name]
    if {$name ni {--delay --budget --vdd --temp --units-left --units-right --out --templates}} {
        stop "unknown option '$name'; [usage]"
    }
    if {![llength $arguments]} {
        stop "$name needs a value"
    }
    set arguments [lassign $arguments value]
    set option([string range $name 2 end]) $value
}
foreach name {delay budget} {
    if {![info exists option($name)]} {
        stop "--$name is missing; [usage]"
    }
}
if {$command eq "emit" && $option(out) eq ""} {
    stop "emit needs --out DIR"
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

if {[catch {
    set delay       [picotau::positive $option(delay) "delay"]
    set budget      [picotau::positive $option(budget) "budget"]
    set vdd         [picotau::positive $option(vdd) "supply"]
    set temperature [picotau::quantity $option(temp) "temperature"]
    set given       {}
    foreach side {left right} {
        if {[info exists option(units-$side)]} {
            dict set given units_$side $option(units-$side)
        }
    }
    set plan        [picotau::plan $delay $budget $vdd $temperature $given]
} message]} {
    stop $message
}

if {$command eq "emit"} {
    if {[catch {picotau::emit $plan $option(templates) $option(out)} written]} {
        set problems [split $written \n]
        stop [join [linsert $problems 0 "[llength $problems] template problems, nothing written"] \n]
    }
    foreach name $written {
        puts [file join $option(out) $name]
    }
    exit 0
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

dict for {name value} $plan {
    if {$name ne "curve"} {
        puts [format "%-22s = %s" $name [join [lmap item $value {picotau::number $item}]]]
    }
}
puts ""
puts [format "%-14s %-14s %-10s %s" frequency_hz delay_s magnitude magnitude_db]
foreach point [dict get $plan curve] {
    lassign $point frequency delay magnitude
    puts [format "%-14.8g %-14.6e %-10.6f %.4f" $frequency $delay $magnitude [expr {20.0 * log10($magnitude)}]]
}
