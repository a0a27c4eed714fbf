# ----------------------------------------------------------------------------
# common.tcl    Helpers shared by the test files
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

# Listed misses are cases of a known weakness that fail today. They run
# only with PICOTAU_MISSES set (make misses), and all.tcl counts them.
testConstraint knownMiss [info exists ::env(PICOTAU_MISSES)]

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests]
file mkdir $scratch

# Runs a program and returns its exit status and combined output.
proc run_program {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    }
    return [list $status $output]
}

# Runs a testbench deck through benches/run.tcl and returns name value pairs.
proc run_bench {deck folder args} {
    lassign [run_program tclsh [file join $::root benches run.tcl] \
        [file join $::root benches $deck] \
        --folder [file join $::scratch $folder] {*}$args] status output
    if {$status} {
        return -code error $output
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Writes a copy of a stand-in with its parameters replaced.
proc stand_in {source folder changes} {
    set handle [open [file join $::root tests cases $source]]
    set text [read $handle]
    close $handle
    foreach {name value} $changes {
        if {![regsub "(\\m$name)=\\S+" $text "\\1=$value" text]} {
            error "no parameter $name in $source"
        }
    }
    file mkdir [file join $::scratch $folder]
    set path [file join $::scratch $folder $source]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
