#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl    Runs one testbench deck at one corner
# ----------------------------------------------------------------------------

# Used while designing and by the tests. Sign-off runs the same decks on the
# extracted netlists with its own header.

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# options
array set option {
    process tt  hbt typ  res typ  cap typ  temp 27  vdd 1.8
    include {}  folder build/sim  deck {}
}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments name]
    switch -- $name {
        --process - --hbt - --res - --cap - --temp - --vdd - --folder {
            if {[llength $arguments] == 0} { fail "$name needs a value" }
            set arguments [lassign $arguments value]
            set option([string range $name 2 end]) $value
        }
        --include {
            if {[llength $arguments] == 0} { fail "--include needs a file" }
            set arguments [lassign $arguments value]
            lappend option(include) $value
        }
        default {
            if {[string match -* $name] || $option(deck) ne ""} {
                fail "unknown argument '$name'"
            }
            set option(deck) $name
        }
    }
}

# checks
if {$option(deck) eq ""} { fail "no deck given" }
foreach file [list $option(deck) {*}$option(include)] {
    if {![file readable $file]} { fail "cannot read '$file'" }
}
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
foreach key {temp vdd} {
    if {![string is double -strict $option($key)]} {
        fail "--$key '$option($key)' is not a number"
    }
}
foreach {key allowed} {process {tt ss ff sf fs} hbt {typ wcs bcs} res {typ wcs bcs} cap {typ wcs bcs}} {
    if {$option($key) ni $allowed} { fail "--$key '$option($key)' is not one of $allowed" }
}

# deck with header after the title line
set handle [open $option(deck)]
set lines [split [read $handle] \n]
close $handle
set header [list \
    ".lib cornerMOShv.lib mos_$option(process)" \
    ".lib cornerHBT.lib hbt_$option(hbt)" \
    ".lib cornerRES.lib res_$option(res)" \
    ".lib cornerCAP.lib cap_$option(cap)" \
    ".temp $option(temp)" \
    ".param vdd=$option(vdd)"]
foreach file $option(include) {
    lappend header ".include [file normalize $file]"
}
file mkdir $option(folder)
set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $kit_init]} { fail "cannot read the kit's .spiceinit" }
file copy -force $kit_init [file join $option(folder) .spiceinit]

# one thread a run, as sign-off runs it
set handle [open [file join $option(folder) .spiceinit] a]
puts $handle "set num_threads=1"
close $handle
set run_deck [file join $option(folder) [file tail $option(deck)]]
set handle [open $run_deck w]
puts $handle [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
close $handle

# simulate
set ::env(PDK) ihp-sg13g2
set log [file join $option(folder) run.log]
set status [catch {
    exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $option(folder) [file tail $run_deck] > $log 2>@1
} message]
set handle [open $log]
set text [read $handle]
close $handle

# ngspice keeps going after many errors, so any error line voids the run
set figures {}
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*(error|fatal)} $line]} { fail "ngspice: [string trim $line]" }
    if {[regexp {is not available or has zero length} $line]} { fail "ngspice: [string trim $line]" }
    if {[regexp {^([a-z_][a-z0-9_]*) = (\S+)$} $line -> name value]} {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "figure $name has value '$value'"
        }
        lappend figures $name $value
    }
}
if {$status} { fail "ngspice failed: $message" }
if {[llength $figures] == 0} { fail "no figure printed" }
foreach {name value} $figures {
    puts "$name = $value"
}
