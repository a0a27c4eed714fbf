#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl    Runs every test file and prints the totals
# ----------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

tcltest::configure -testdir $here -file *.test -singleproc 1 -verbose {e}

# In one process the counts run on from file to file, so each call holds
# the totals so far and the last call holds the whole run.
set totals {0 0}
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
}

tcltest::runAllTests

lassign $totals passed failed
foreach file $failing {
    puts "failing file: $file"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
