#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl    Runs every test file and prints the totals
# ----------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# -file and -notfile patterns split the files between processes
set files *.test
set skipped {}
foreach {option value} $argv {
    switch -- $option {
        -file    {set files $value}
        -notfile {set skipped $value}
        default  {puts stderr "all.tcl: unknown option '$option'"; exit 2}
    }
}
tcltest::configure -testdir $here -file $files -notfile $skipped -singleproc 1 -verbose {e}

# In one process the counts run on from file to file, so each call holds
# the totals so far and the last call holds the whole run.
set totals {0 0}
set misses 0
set failing {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set file [file tail [info script]]
    if {$file eq "all.tcl"} {
        return
    }
    if {$numTests(Failed) > [lindex $::totals 1]} {
        lappend ::failing $file
    }
    set ::totals [list $numTests(Passed) $numTests(Failed)]
    variable skippedBecause
    if {[info exists skippedBecause(knownMiss)]} {
        set ::misses $skippedBecause(knownMiss)
    }
}

tcltest::runAllTests

lassign $totals passed failed
foreach file $failing {
    puts "failing file: $file"
}
if {$misses > 0} {
    puts "listed misses, not run: $misses (make misses runs them)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
