# ----------------------------------------------------------------------------
# cells.test    Unit-array generator
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set generator [file join $root cells unit_array.tcl]

proc units_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test units-count "the shared count gives that many repeated units" -body {
    lassign [run_program tclsh $generator] status output
    source [file join $root cells units.tcl]
    list $status [regexp -all -line {^XU\d+ c b e bn npn13G2 Nx=1$} $output] $units
} -result [list 0 4 4]

test units-no-multiplier "no unit carries m= or a larger Nx" -body {
    lassign [run_program tclsh $generator [units_file six.tcl {set units 6}]] status output
    list $status [regexp -all {m=} $output] [regexp -all {Nx=1\M} $output]
} -result {0 0 6}

test units-garbled "a garbled count fails" -body {
    lassign [run_program tclsh $generator [units_file garbled.tcl {set units four}]] status output
    list $status [string match *integer* $output]
} -result {1 1}

test units-zero "a count of zero fails" -body {
    lindex [run_program tclsh $generator [units_file zero.tcl {set units 0}]] 0
} -result 1

test units-missing "a missing count file fails" -body {
    lindex [run_program tclsh $generator [file join $scratch absent.tcl]] 0
} -result 1

test units-unset "a file without the count fails" -body {
    lindex [run_program tclsh $generator [units_file unset.tcl {set other 4}]] 0
} -result 1

cleanupTests
