# ----------------------------------------------------------------------------
# integrator.tcl    Shared layout of the translinear integrators
# ----------------------------------------------------------------------------

namespace eval integrator {}

# Metal3 from a point to a join column. The column's Metal2 grows to the
# wire if the wire lies beyond its buses.
proc integrator::to_column {from column} {
    devices::reach_column $column [lindex $from 1]
    devices::wire metal3 0.3 $from [list [lindex $column 0] [lindex $from 1] metal2]
}

# One common-centroid array of the loop devices, lettered in the order of
# nets, with the rail diode XQ6 and the output cascode XM4 at its side.
proc integrator::draw {cell devices nets units} {
    devices::begin $cell

    # common-centroid array
    set pitch_x  6.7
    set pitch_y  7.11

    # Magic stays at its prompt after a script error, so a bad unit count
    # ends the run with a status instead.
    if {[catch {devices::centroid_rows $devices $units} rows]} {
        puts stderr "$cell: $rows"
        exit 1
    }
    set array [devices::centroid $rows $pitch_x $pitch_y 0 0]
    devices::check_centroid $array $devices

    dict set nets dummy {C vss B vss E vss}

    lassign [devices::extent $array] array_left array_bottom array_right array_top
    set ring_gap  0.6
    set port_y    [expr {$array_bottom - 2 * $ring_gap - 1.0}]
    set columns   [devices::route_buses $array $nets -bottom $port_y]

    # rail follower and output cascode
    # XQ6 and XM4 stand left of the join columns. Their wires to the columns
    # must run inside a unit row, clear of the channel buses, so XQ6 sits on
    # row 0 and XM4 0.4 um above row 2, which puts its gate 1.49 um under row 3.
    set join_xs     [lmap {net column} $columns {lindex $column 0}]
    set joins_left  [expr {[tcl::mathfunc::min {*}$join_xs] - 0.15}]
    set side_x      [devices::snap [expr {$joins_left - 1.0 - 3.35}]]
    set follower_y  0.0
    set cascode_y   [expr {2 * $pitch_y + 0.4}]

    set follower [devices::npn XQ6 $side_x $follower_y]
    set cascode  [devices::mos sg13_hv_nmos XM4 $side_x $cascode_y 10 1 1]

    # follower collector and base
    set strap_x  [expr {$side_x - 0.6}]
    set top_y    [expr {$follower_y + 2.4}]
    set bottom_y [expr {$follower_y - 2.4}]
    foreach {pin end_y} [list C $top_y B $bottom_y] {
        set pin_y [lindex [dict get $follower $pin] 1]
        devices::via_stack $strap_x $pin_y metal1 metal2
        devices::rect metal2 [expr {$strap_x - 0.15}] $pin_y [expr {$strap_x + 0.15}] $end_y
    }
    devices::wire metal3 0.3 [list $strap_x $bottom_y metal2] [list $strap_x $top_y metal2] vertical

    # follower emitter onto the rail
    integrator::to_column [list [expr {$side_x + 0.5}] $follower_y metal2] [dict get $columns rail]

    # cascode source and gate
    integrator::to_column [lindex [dict get $cascode S] 0] [dict get $columns collector4]
    integrator::to_column [lindex [dict get $cascode G] 0] [dict get $columns i0]

    # guard ring and substrate ties
    set side_boxes   [list [dict get $follower outline] [dict get $cascode outline]]
    set ring_left    [expr {[tcl::mathfunc::min {*}[lmap box $side_boxes {lindex $box 0}]] - $ring_gap}]
    set ring_bottom  [expr {[tcl::mathfunc::min $array_bottom {*}[lmap box $side_boxes {lindex $box 1}]] - $ring_gap}]
    set ring_right   [expr {$array_right + $ring_gap}]
    set ring_top     [expr {[tcl::mathfunc::max $array_top {*}[lmap box $side_boxes {lindex $box 3}]] + $ring_gap}]
    set ring         [devices::guard_ring $ring_left $ring_bottom $ring_right $ring_top]

    set strips [devices::array_ties $array [dict get $ring bottom] [dict get $ring top]]

    # vss column onto the ring
    set vss_x [lindex [dict get $columns vss] 0]
    devices::via_stack $vss_x [dict get $ring bottom] metal1 metal2

    # The kit npn13G2 ring is bare p+, so both sides of XQ6 get ties. The left
    # one joins the guard ring and the right one the first array strip.
    lassign [dict get $follower ring] left bottom right top
    set width        $devices::ring_width
    set first_strip  [lindex [lsort -real -index 0 $strips] 0]
    devices::tie  $left                     $bottom  [expr {$left + $width}]  $top  0
    devices::tie  [expr {$right - $width}]  $bottom  $right                  $top  0
    devices::rect metal1  $ring_left                [expr {$follower_y - 0.25}] \
                          [expr {$left + $width}]   [expr {$follower_y + 0.25}]
    devices::rect metal1  [expr {$right - $width}]  [expr {$top - 0.6}] \
                          [lindex $first_strip 1]   [expr {$top - 0.1}]

    # cascode body onto the guard ring
    # The MOS ring box lies on the centre of its 0.16 um Metal1, so the bar
    # stops 0.08 um inside it, clear of the drain's Metal1.
    set body_left [expr {[lindex [dict get $cascode ring] 0] + 0.08}]
    devices::rect metal1  $ring_left  [expr {$cascode_y - 0.15}]  $body_left  [expr {$cascode_y + 0.15}]

    # ports and probe labels
    foreach net {in cap i0 vss} {
        devices::pin $net [lindex [dict get $columns $net] 0] [expr {$port_y + 0.15}] metal2 0.3
    }
    foreach net {rail collector4} {
        devices::net_label $net [lindex [dict get $columns $net] 0] [expr {$port_y + 0.15}] metal2
    }

    set port_x [expr {[lindex [dict get $ring outer] 0] - 1.0}]

    devices::wire metal3 0.3 [list $strap_x $top_y metal3] [list $port_x $top_y metal3]
    devices::pin vdd $port_x $top_y metal3 0.3

    set drain [lindex [dict get $cascode D] 0]
    devices::wire metal3 0.3 $drain [list $port_x [lindex $drain 1] metal3]
    devices::pin out $port_x [lindex $drain 1] metal3 0.3

    devices::finish [file join build layout $cell.gds]
}
