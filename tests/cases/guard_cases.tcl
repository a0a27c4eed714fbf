# ----------------------------------------------------------------------------
# guard_cases.tcl    Magic layouts for the guard-ring check tests
# ----------------------------------------------------------------------------

set here   [file dirname [info script]]
set folder [file join $here .. .. build tests guard]
source [file join $here .. .. layout lib devices.tcl]

set pitch_x  6.7
set pitch_y  7.11
set gap      0.6
set width    0.6
set cut      0.05

# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

# Columns by rows of units from x0 y0; returns the box of their outlines
proc unit_array {prefix x0 y0 columns rows} {
    set units {}
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend units [devices::npn $prefix$column$row \
                [expr {$x0 + $column * $::pitch_x}] [expr {$y0 + $row * $::pitch_y}]]
        }
    }
    return [devices::extent [dict create units [dict create unit $units]]]
}

proc inner_box {box} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $::gap}] [expr {$y1 - $::gap}] [expr {$x2 + $::gap}] [expr {$y2 + $::gap}]
}

proc ring {box} {
    devices::guard_ring {*}[inner_box $box] $::width
}

# The right side stops short of the top side by the cut.
proc open_ring {box} {
    set ring [ring $box]
    lassign [inner_box $box] x1 y1 x2 y2
    devices::set_box $x2 [expr {$y2 - $::cut}] [expr {$x2 + $::width}] $y2
    erase psd
    return $ring
}

# A U of bottom, left and right sides, and a top bar meeting the U only
# at its two inner corners unless the corner squares are filled. Metal1
# runs all round.
proc corner_ring {box {filled 0}} {
    lassign [inner_box $box] x1 y1 x2 y2
    set left   [expr {$x1 - $::width}]
    set bottom [expr {$y1 - $::width}]
    set right  [expr {$x2 + $::width}]
    set top    [expr {$y2 + $::width}]
    foreach side [list \
        [list $left $bottom $right $y1] \
        [list $left $y1     $x1    $y2] \
        [list $x2   $y1     $right $y2] \
        [list $x1   $y2     $x2    $top]] {
        devices::rect psd {*}$side
    }
    if {$filled} {
        devices::rect psd $left $y2 $x1    $top
        devices::rect psd $x2   $y2 $right $top
    }
    foreach side [list \
        [list $left $bottom $right $y1] \
        [list $left $y2     $right $top] \
        [list $left $y1     $x1    $y2] \
        [list $x2   $y1     $right $y2]] {
        devices::rect metal1 {*}$side
    }
    set inset 0.07
    devices::rect psc [expr {$left + $inset}] [expr {$bottom + $inset}] \
                      [expr {$right - $inset}] [expr {$y1 - $inset}]
    devices::rect psc [expr {$x1 + $inset}] [expr {$y2 + $inset}] \
                      [expr {$x2 - $inset}] [expr {$top - $inset}]
    set half [expr {$::width / 2.0}]
    return [dict create outer [list $left $bottom $right $top] bottom [expr {$y1 - $half}]]
}

# vss pin on Metal2 over the middle of the ring's bottom side. Without
# the via the Metal2 only crosses the ring's Metal1.
proc vss_pin {ring {via 1}} {
    lassign [dict get $ring outer] left bottom right top
    set x [expr {($left + $right) / 2.0}]
    set y [dict get $ring bottom]
    if {$via} {
        devices::via_stack $x $y metal1 metal2
    }
    devices::pin vss $x $y metal2 0.3
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc draw {name} {
    set left_x   0.0
    set right_x  30.0
    switch -- $name {
        closed {
            vss_pin [ring [unit_array Q $left_x 0 2 2]]
        }
        gap {
            vss_pin [open_ring [unit_array Q $left_x 0 2 2]]
        }
        untied {
            vss_pin [ring [unit_array Q $left_x 0 2 2]] 0
        }
        first_ringed {
            vss_pin [ring [unit_array Q $left_x 0 2 2]]
            unit_array R $right_x 0 2 2
        }
        second_ringed {
            unit_array Q $left_x 0 2 2
            vss_pin [ring [unit_array R $right_x 0 2 2]]
        }
        both_ringed {
            vss_pin [ring [unit_array Q $left_x 0 2 2]]
            vss_pin [ring [unit_array R $right_x 0 2 2]]
        }
        corner {
            vss_pin [corner_ring [unit_array Q $left_x 0 2 2]]
        }
        corner_filled {
            vss_pin [corner_ring [unit_array Q $left_x 0 2 2] 1]
        }
        no_units {
            vss_pin [ring {0 0 10 10}]
        }
        lone_unit {
            unit_array Q $left_x 0 1 1
        }
        default {
            error "no guard case named $name"
        }
    }
}

foreach name $env(GUARD_CASES) {
    devices::begin guard_$name
    draw $name
    devices::finish [file join $folder $name.gds]
}
quit -noprompt
