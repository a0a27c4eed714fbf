# ----------------------------------------------------------------------------
# run.test    Deck runner inputs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set runner [file join $root benches run.tcl]
set deck [file join $root benches tl_lossy.sp]
set cell [file join $root tests cases lossy_ideal.spice]

test run-no-deck "no deck fails" -body {
    lindex [run_program tclsh $runner] 0
} -result 1

test run-missing-deck "a missing deck fails" -body {
    lindex [run_program tclsh $runner [file join $scratch absent.sp]] 0
} -result 1

test run-garbled-supply "a supply that is not a number fails" -body {
    lindex [run_program tclsh $runner $deck --include $cell --vdd 1.8V] 0
} -result 1

test run-wrong-process "a process the kit does not have fails" -body {
    lindex [run_program tclsh $runner $deck --include $cell --process nokit] 0
} -result 1

test run-unknown-option "an unknown option fails" -body {
    lindex [run_program tclsh $runner $deck --corner tt] 0
} -result 1

test run-no-figure "a deck that prints no figure fails" -body {
    set path [file join $scratch quiet.sp]
    set handle [open $path w]
    puts $handle "quiet deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end"
    close $handle
    lindex [run_program tclsh $runner $path --folder [file join $scratch quiet]] 0
} -result 1

test run-bad-figure "a figure that is not a number fails" -body {
    set path [file join $scratch nan.sp]
    set handle [open $path w]
    puts $handle "nan deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"gain = nan\"\n.endc\n.end"
    close $handle
    lindex [run_program tclsh $runner $path --folder [file join $scratch nan]] 0
} -result 1

test run-missing-vector "a vector that ngspice cannot find voids the run" -body {
    set path [file join $scratch missing_vector.sp]
    set handle [open $path w]
    puts $handle "missing vector deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet gain = 1\nif {absent}.gain > 0\n  let gain = 2\nend\nprint gain\n.endc\n.end"
    close $handle
    lindex [run_program tclsh $runner $path --folder [file join $scratch missing_vector]] 0
} -result 1

cleanupTests
