# ----------------------------------------------------------------------------
# guard.test    Guard-ring check on drawn and written layouts
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join $root tests cases guard_gds.tcl]

set checker [file join $root layout check_guard.tcl]
set folder  [file join $scratch guard]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc check {args} {
    run_program tclsh $::checker {*}$args
}

# ----------------------------------------------------------------------------
# Drawn cases
# ----------------------------------------------------------------------------

# Magic exits with status 0 after a Tcl error, so the folder is cleared
# first and each case is looked for by its GDS.
set cases {closed gap untied first_ringed second_ringed both_ringed corner corner_filled no_units
           lone_unit}
file delete -force $folder
run_program env PDK_ROOT=$pdk GUARD_CASES=$cases magic -dnull -noconsole \
    -rcfile [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
    [file join $root tests cases guard_cases.tcl] < /dev/null

proc drawn {name} {
    set path [file join $::folder $name.gds]
    if {![file exists $path]} {
        error "Magic wrote no $path"
    }
    return $path
}

test guard-closed "a 2x2 array in a closed ring on vss passes" -body {
    lassign [check [drawn closed]] status output
    list $status [string match "*: 1 array, 4 units, each inside a closed guard ring on vss*" $output]
} -result {0 1}

test guard-gap "a ring with a 0.05 um gap fails" -body {
    lassign [check [drawn gap]] status output
    list $status [string match "*array of 4 units at (-3.350, -3.330) um: no closed guard ring*" $output]
} -result {1 1}

test guard-untied "a closed ring whose Metal1 misses the vss pin fails" -body {
    lassign [check [drawn untied]] status output
    list $status [string match "*array of 4 units at (-3.350, -3.330) um: guard ring not tied to vss*" $output]
} -result {1 1}

test guard-first-ringed "with only the first array ringed the second is named" -body {
    lassign [check [drawn first_ringed]] status output
    list $status [regexp -all {no closed guard ring} $output] \
        [string match "*array of 4 units at (26.650, -3.330) um: no closed guard ring*" $output]
} -result {1 1 1}

test guard-second-ringed "with only the second array ringed the first is named" -body {
    lassign [check [drawn second_ringed]] status output
    list $status [regexp -all {no closed guard ring} $output] \
        [string match "*array of 4 units at (-3.350, -3.330) um: no closed guard ring*" $output]
} -result {1 1 1}

test guard-both-ringed "two ringed arrays pass" -body {
    lassign [check [drawn both_ringed]] status output
    list $status [string match "*: 2 arrays, 8 units, each inside a closed guard ring on vss*" $output]
} -result {0 1}

test guard-corner "a ring closed only where two pieces touch at corners fails" -body {
    lassign [check [drawn corner]] status output
    list $status [regexp -line {: no closed guard ring$} $output]
} -result {1 1}

test guard-corner-filled "the same ring with its corner squares filled passes" -body {
    lindex [check [drawn corner_filled]] 0
} -result 0

test guard-no-units "a ring with no npn13G2 inside fails" -body {
    lassign [check [drawn no_units]] status output
    list $status [string match "*no npn13G2 unit*" $output]
} -result {1 1}

test guard-lone-unit "a unit with only its own kit ring fails" -body {
    lassign [check [drawn lone_unit]] status output
    list $status [string match "*array of 1 unit at (-3.350, -3.330) um: no closed guard ring*" $output]
} -result {1 1}

test guard-every-file "one failing file of two fails the run" -body {
    list [lindex [check [drawn closed] [drawn both_ringed]] 0] \
         [lindex [check [drawn closed] [drawn gap]] 0]
} -result {0 1}

# ----------------------------------------------------------------------------
# Files that are not whole GDS
# ----------------------------------------------------------------------------

test guard-missing "a missing file fails" -body {
    lassign [check [file join $folder absent.gds]] status output
    list $status [string match "*absent.gds: no such file*" $output]
} -result {1 1}

test guard-garbled "a text file named .gds fails" -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    lassign [check $path] status output
    list $status [string match "*not a GDS file*" $output]
} -result {1 1}

test guard-cut-short "the first half of a GDS fails" -body {
    set handle [open [drawn closed] rb]
    set data [read $handle]
    close $handle
    set path [file join $folder half.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    close $handle
    lassign [check $path] status output
    list $status [string match "*file cut short at byte *" $output]
} -result {1 1}

test guard-no-file "no file named fails" -body {
    lindex [check] 0
} -result 2

# ----------------------------------------------------------------------------
# Written cases
# ----------------------------------------------------------------------------

# The stand-in npn13G2 is a 4 x 1 um box, so a wrong orientation moves it
# at least 1 um, across the ring 0.2 um outside the expected box.
set unit_width  4000
set unit_height 1000

# Top cell with the elements and a closed ring of paths around box (nm).
# Activ and Metal1 paths have square ends, pSD flush ones. The vss label
# sits on the ring's Metal1, or on a Metal1 pad placed from the ring's
# outer lower-left corner.
proc written {name box elements {cells {}} {pad {}}} {
    lassign $box x1 y1 x2 y2
    set left   [expr {$x1 - 500}]
    set bottom [expr {$y1 - 500}]
    set right  [expr {$x2 + 500}]
    set top    [expr {$y2 + 500}]
    set loop   [list $left $bottom $right $bottom $right $top $left $top $left $bottom]
    set middle [expr {($left + $right) / 2}]
    lappend elements \
        [gds_writer::path 1  0 600 2 $loop] \
        [gds_writer::path 14 0 600 0 $loop] \
        [gds_writer::path 8  0 600 2 $loop] \
        [gds_writer::rectangle 6 0 [expr {$middle - 80}] [expr {$bottom - 80}] \
                                   [expr {$middle + 80}] [expr {$bottom + 80}]]
    if {$pad eq ""} {
        lappend elements [gds_writer::text 8 25 $middle $bottom vss]
    } else {
        lassign [shift $pad [expr {$left - 300}] [expr {$bottom - 300}]] px1 py1 px2 py2
        lappend elements [gds_writer::rectangle 8 0 $px1 $py1 $px2 $py2] \
            [gds_writer::text 8 25 [expr {($px1 + $px2) / 2}] [expr {($py1 + $py2) / 2}] vss]
    }
    set unit [gds_writer::rectangle 63 0 0 0 $::unit_width $::unit_height]
    gds_writer::library [file join $::folder $name.gds] \
        [list npn13G2 [list $unit] {*}$cells top $elements]
}

proc shift {box x y} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

# box of the unit about its origin for each angle and reflection
set w $unit_width
set h $unit_height
set orientations [list \
    0   0  [list 0    0    $w   $h] \
    90  0  [list -$h  0    0    $w] \
    180 0  [list -$w  -$h  0    0 ] \
    270 0  [list 0    -$w  $h   0 ] \
    0   1  [list 0    -$h  $w   0 ] \
    90  1  [list 0    0    $h   $w] \
    180 1  [list -$w  0    0    $h] \
    270 1  [list -$h  -$w  0    0 ]]

test guard-orientations "units at every angle and reflection sit where placed" -body {
    set statuses {}
    foreach {angle mirror box} $orientations {
        set path [written turned_${angle}_$mirror [shift $box 10000 20000] \
            [list [gds_writer::sref npn13G2 10000 20000 $angle $mirror]]]
        lappend statuses [lindex [check $path] 0]
    }
    set statuses
} -result {0 0 0 0 0 0 0 0}

test guard-wrong-orientation "a ring drawn for the unturned unit misses the turned one" -body {
    set path [written turned_wrong [list 10000 20000 [expr {10000 + $w}] [expr {20000 + $h}]] \
        [list [gds_writer::sref npn13G2 10000 20000 90 0]]]
    lassign [check $path] status output
    list $status [string match "*no closed guard ring*" $output]
} -result {1 1}

test guard-aref "a turned 3 x 2 AREF is one array of six units" -body {
    set points [list 10000 20000 [expr {10000 + 3 * 1500}] 20000 10000 [expr {20000 + 2 * 4500}]]
    set path [written aref {9000 20000 13000 28500} \
        [list [gds_writer::aref npn13G2 3 2 $points 90 0]]]
    lassign [check $path] status output
    list $status [string match "*: 1 array, 6 units, *" $output]
} -result {0 1}

test guard-nested "a turned unit in a reflected cell sits where placed" -body {
    set pair [list pair [list [gds_writer::sref npn13G2 1000 0 90 0]]]
    set path [written nested {10000 16000 11000 20000} \
        [list [gds_writer::sref pair 10000 20000 0 1]] $pair]
    lindex [check $path] 0
} -result 0

test guard-nwell "a ring under NWell is not p+ substrate" -body {
    set path [written nwell [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0] \
        [gds_writer::rectangle 31 0 -2000 -2000 [expr {$w + 2000}] [expr {$h + 2000}]]]]
    lassign [check $path] status output
    list $status [string match "*no closed guard ring*" $output]
} -result {1 1}

test guard-pad-edge "a vss pad sharing an edge with the ring metal ties it" -body {
    set path [written pad_edge [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0]] {} \
        {-500 0 0 500}]
    lindex [check $path] 0
} -result 0

test guard-pad-corner "a vss pad meeting the ring metal at a corner does not tie it" -body {
    set path [written pad_corner [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0]] {} \
        {-500 -500 0 0}]
    lassign [check $path] status output
    list $status [string match "*guard ring not tied to vss*" $output]
} -result {1 1}

test guard-skewed-activ "a non-Manhattan Activ polygon fails" -body {
    set path [written skewed_activ [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0] \
        [gds_writer::boundary 1 0 {20000 0 22000 0 21000 1000}]]]
    lassign [check $path] status output
    list $status [string match "*non-Manhattan shape on layer 1/0 in cell top*" $output]
} -result {1 1}

test guard-skewed-other "a non-Manhattan polygon on a layer not read passes" -body {
    set path [written skewed_other [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0] \
        [gds_writer::boundary 63 0 {20000 0 22000 0 21000 1000}]]]
    lindex [check $path] 0
} -result 0

test guard-box-element "a BOX element fails" -body {
    set path [written box_element [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0] \
        [gds_writer::box 1 20000 0 21000 1000]]]
    lassign [check $path] status output
    list $status [string match "*unsupported BOX record*" $output]
} -result {1 1}

test guard-unknown-record "an unknown record type fails" -body {
    set path [written unknown_record [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0] \
        [binary format Sucucu 4 0x60 0]]]
    lassign [check $path] status output
    list $status [string match "*unknown record type 96 at byte *" $output]
} -result {1 1}

test guard-two-tops "a second unplaced cell fails" -body {
    set path [written two_tops [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0]] \
        [list spare [list [gds_writer::rectangle 8 0 0 0 100 100]]]]
    lassign [check $path] status output
    list $status [string match "*2 top cells (spare, top) where one is needed*" $output]
} -result {1 1}

test guard-absent-cell "a reference to a cell not in the file fails" -body {
    set path [written absent_cell [list 0 0 $w $h] [list [gds_writer::sref npn13G2 0 0] \
        [gds_writer::sref elsewhere 30000 0]]]
    lassign [check $path] status output
    list $status [string match "*places elsewhere, which is not in the file*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Project cells
# ----------------------------------------------------------------------------

test guard-cells "every project cell passes" -body {
    set cells [lmap cell {tl_splitter tl_lossy tl_lossless} {file join build layout $cell.gds}]
    set made [run_program make -s -C $root {*}$cells]
    lassign [check {*}[lmap cell $cells {file join $root $cell}]] status output
    list [lindex $made 0] $status \
        [regexp -all -line {: \d+ arrays?, \d+ units, each inside a closed guard ring on vss$} $output]
} -result {0 0 3}

cleanupTests
