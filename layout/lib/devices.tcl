# ----------------------------------------------------------------------------
# devices.tcl    Magic procedures to place, wire and tie devices
# ----------------------------------------------------------------------------

namespace eval devices {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable root       [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable kit_gds    [file join $root ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
    variable kit_read   0
    variable grid       0.005

    # metal stack
    variable metals     {metal1 metal2 metal3 metal4 metal5}
    variable cuts       {via1   via2   via3   via4}
    variable cut_area   0.20
    variable pad        {0.21 0.29}
    variable inner_pad  0.385
    variable tap_inset  0.07

    # npn13G2 unit, relative to its origin at the emitter centre
    variable npn_pins {
        C    { 0.000  1.140  metal1}
        B    { 0.000 -1.150  metal1}
        E    { 0.000  0.000  metal2}
    }
    variable npn_ring     {-3.150 -3.130  3.150  3.580}
    variable npn_outline  {-3.350 -3.330  3.350  3.780}
    variable ring_width   0.500

    # strap offset from the pin and the channel each pin leaves by
    variable npn_exits {
        C    { 0.0  up}
        B    { 0.6  down}
        E    {-0.6  down}
    }
}

#===============================================================================
# Geometry
#===============================================================================

proc devices::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc devices::set_box {x1 y1 x2 y2} {
    box values [snap [min $x1 $x2]]um [snap [min $y1 $y2]]um \
               [snap [max $x1 $x2]]um [snap [max $y1 $y2]]um
}

proc devices::rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc devices::shift {area dx dy} {
    lassign $area x1 y1 x2 y2
    return [list [snap [+ $x1 $dx]] [snap [+ $y1 $dy]] [snap [+ $x2 $dx]] [snap [+ $y2 $dy]]]
}

#===============================================================================
# Session
#===============================================================================

# Kit cells keep their own GDS only when read as read-only, so read the
# library once, before the top cell is made.
proc devices::read_kit {} {
    variable kit_gds
    variable kit_read
    if {$kit_read} {return}
    gds readonly true
    gds read $kit_gds
    set kit_read 1
}

proc devices::begin {cell} {
    drc off
    read_kit
    load $cell
    box values 0 0 0 0
}

proc devices::finish {path} {
    file mkdir [file dirname $path]
    gds write $path
}

#===============================================================================
# Wiring
#===============================================================================

proc devices::via_stack {x y from to} {
    variable metals
    variable cuts
    variable cut_area
    variable pad
    variable inner_pad
    set low  [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high < 0} {error "via_stack: no metal named $from or $to"}
    if {$low == $high} {return}
    if {$low > $high} {lassign [list $high $low] low high}
    set half_cut [/ $cut_area 2.0]

    # End pads are narrow, with the 0.05 um endcaps above and below, to fit
    # beside the generators' own Metal2. Metals passed through carry nothing
    # else, so their pads are sized for M2.d (0.144 um2).
    for {set level $low} {$level <= $high} {incr level} {
        if {$level == $low || $level == $high} {
            lassign $pad across along
        } else {
            lassign [list $inner_pad $inner_pad] across along
        }
        rect [lindex $metals $level] [- $x [/ $across 2.0]] [- $y [/ $along 2.0]] \
                                     [+ $x [/ $across 2.0]] [+ $y [/ $along 2.0]]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts $level] [- $x $half_cut] [- $y $half_cut] [+ $x $half_cut] [+ $y $half_cut]
    }
}

# A point is {x y layer}. The wire runs horizontally first unless told
# "vertical", and each end gets the vias down or up to its layer.
proc devices::wire {metal width from to {first horizontal}} {
    lassign $from x1 y1 layer1
    lassign $to   x2 y2 layer2
    set half [/ $width 2.0]
    if {$first eq "horizontal"} {
        lassign [list $x2 $y1] corner_x corner_y
    } else {
        lassign [list $x1 $y2] corner_x corner_y
    }

    foreach {xa ya xb yb} [list $x1 $y1 $corner_x $corner_y $corner_x $corner_y $x2 $y2] {
        if {$xa == $xb && $ya == $yb} {continue}
        rect $metal [- [min $xa $xb] $half] [- [min $ya $yb] $half] \
                    [+ [max $xa $xb] $half] [+ [max $ya $yb] $half]
    }

    via_stack $x1 $y1 $layer1 $metal
    via_stack $x2 $y2 $layer2 $metal
}

# Port label on a metal pad that encloses it (Pin.e)
proc devices::pin {name x y metal {size 0.4}} {
    set half [/ $size 2.0]
    rect $metal [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    label $name c $metal
    select area label
    port make
    select clear
}

#===============================================================================
# Devices
#===============================================================================

# One kit npn13G2 (Nx = 1). Returns its pins as {x y layer}, the Activ box
# of its bare p+ substrate ring and its outline.
proc devices::npn {name x y} {
    variable npn_pins
    variable npn_ring
    variable npn_outline
    read_kit
    set use [getcell npn13G2 child 0 0 parent [snap $x]um [snap $y]um]
    select cell $use
    identify $name
    select clear

    set unit [dict create name $name x $x y $y]
    dict for {pin spot} $npn_pins {
        lassign $spot dx dy layer
        dict set unit $pin [list [snap [+ $x $dx]] [snap [+ $y $dy]] $layer]
    }
    dict set unit ring    [shift $npn_ring $x $y]
    dict set unit outline [shift $npn_outline $x $y]
    return $unit
}

# sg13_hv_nmos or sg13_hv_pmos from the kit generator, with its body ring
# (p+ tap, or n+ tap in the well). D, S and G are lists of {x y metal2},
# left to right; B is one point on the ring's Metal1.
proc devices::mos {type name x y w l {nf 1}} {
    if {$w < 0.6} {error "mos: W under 0.6 um leaves its Metal2 under M2.d"}
    set parameters [dict merge [sg13g2::${type}_defaults] [dict create \
        w $w  l $l  nf $nf  guard 1  doports 1 \
        viasrc 100  viadrn 100  viagate 100]]
    set parameters [sg13g2::${type}_check $parameters]
    set cell [magic::gencell_makecell sg13g2::$type {*}$parameters]

    # labels and body ring inside the device cell
    pushstack $cell
    set ring [property FIXED_BBOX]
    set labels [dict create]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set label [port $index name]
        findlabel $label
        lassign [box values] label_x label_y
        dict set labels $label [list $label_x $label_y]
    }
    popstack

    set use [getcell $cell child 0 0 parent [snap $x]um [snap $y]um]
    select cell $use
    identify $name
    set outline [box values]
    select clear

    # Fingers share their diffusions, and only some of them carry labels,
    # so every contact is placed from the first drain and gate.
    set drain [expr {[dict exists $labels D] ? [dict get $labels D] : [dict get $labels D0]}]
    set gate  [expr {[dict exists $labels G] ? [dict get $labels G] : [dict get $labels G0]}]
    set pitch [* 2.0 [- [lindex $gate 0] [lindex $drain 0]]]
    set device [dict create name $name cell $cell outline $outline D {} S {} G {}]
    for {set finger 0} {$finger <= $nf} {incr finger} {
        set spot [list [snap [+ $x [lindex $drain 0] [* $finger $pitch]]] [snap [+ $y [lindex $drain 1]]] metal2]
        dict lappend device [expr {$finger % 2 ? "S" : "D"}] $spot
    }
    for {set finger 0} {$finger < $nf} {incr finger} {
        dict lappend device G [list [snap [+ $x [lindex $gate 0] [* $finger $pitch]]] [snap [+ $y [lindex $gate 1]]] metal2]
    }
    lassign [dict get $labels B] body_x body_y
    dict set device B [list [snap [+ $x $body_x]] [snap [+ $y $body_y]] metal1]
    dict set device ring [shift $ring $x $y]

    # The generator's Metal2 on short gates and narrow diffusions is under
    # M2.d (0.144 um2), so gate pads grow outward at minimum width and
    # contact pads grow sideways, each keeping 0.21 um from the other.
    foreach spot [dict get $device G] {
        lassign $spot gate_x gate_y
        foreach side {1 -1} {
            set centre [+ $y [* $side [- $gate_y $y]]]
            rect metal2 [- $gate_x 0.1] $centre [+ $gate_x 0.1] [+ $centre [* $side 0.75]]
        }
    }
    if {$w < 0.8} {
        set reach [- [/ $w 2.0] 0.135]
        set side  [/ 0.037 $reach]
        foreach spot [concat [dict get $device D] [dict get $device S]] {
            lassign $spot contact_x contact_y
            rect metal2 [- $contact_x $side] [- $contact_y $reach] [+ $contact_x $side] [+ $contact_y $reach]
        }
    }
    return $device
}

#===============================================================================
# Arrays
#===============================================================================

# Rows are read top first, one letter a unit. A ring of dummies is added
# around them. The result holds, for each letter and for "dummy", the list
# of its units, each with its row and column counted from the bottom left.
proc devices::centroid {rows pitch_x pitch_y x0 y0 {place devices::npn} {prefix Q}} {
    set width  [+ [string length [lindex $rows 0]] 2]
    set filled [string repeat . $width]
    set matrix [list $filled]
    foreach row $rows {
        if {[string length $row] != $width - 2} {error "centroid: rows differ in length"}
        lappend matrix ".$row."
    }
    lappend matrix $filled

    set height [llength $matrix]
    set units  [dict create]
    set counts [dict create]
    for {set line 0} {$line < $height} {incr line} {
        set level [- $height 1 $line]
        set text  [lindex $matrix $line]
        for {set column 0} {$column < $width} {incr column} {
            set letter [string index $text $column]
            set key    [expr {$letter eq "." ? "dummy" : $letter}]
            dict incr counts $key
            set x [+ $x0 [* $column $pitch_x]]
            set y [+ $y0 [* $level  $pitch_y]]
            set unit [{*}$place $prefix$key[dict get $counts $key] $x $y]
            dict set unit row    $level
            dict set unit column $column
            dict lappend units $key $unit
        }
    }
    return [dict create units $units rows $height columns $width \
                pitch_x $pitch_x pitch_y $pitch_y x0 $x0 y0 $y0]
}

proc devices::extent {array} {
    set boxes {}
    dict for {key units} [dict get $array units] {
        foreach unit $units {lappend boxes [dict get $unit outline]}
    }
    return [list [min {*}[lmap area $boxes {lindex $area 0}]] [min {*}[lmap area $boxes {lindex $area 1}]] \
                 [max {*}[lmap area $boxes {lindex $area 2}]] [max {*}[lmap area $boxes {lindex $area 3}]]]
}

# Contacted p+ substrate tie, Metal1 on top. Over p+ Activ that a kit
# cell already draws, pass diffusion 0: Magic's GDS writer reports its
# pSD and the parent's as disagreeing.
proc devices::tie {x1 y1 x2 y2 {diffusion 1}} {
    variable tap_inset
    if {$diffusion} {rect psd $x1 $y1 $x2 $y2}
    rect metal1 $x1 $y1 $x2 $y2
    rect psc    [+ $x1 $tap_inset] [+ $y1 $tap_inset] [- $x2 $tap_inset] [- $y2 $tap_inset]
}

# The kit npn13G2 ring is bare p+ Activ. Contact the left and right sides
# of every unit and join each column boundary with a Metal1 strip running
# from y1 to y2, normally the guard ring's centre lines.
proc devices::array_ties {array y1 y2} {
    variable ring_width
    set edges [dict create]
    dict for {key units} [dict get $array units] {
        foreach unit $units {
            lassign [dict get $unit ring] left bottom right top
            tie $left                     $bottom [+ $left $ring_width] $top 0
            tie [- $right $ring_width]    $bottom $right                $top 0
            dict lappend edges [dict get $unit column]       [list $left  [+ $left $ring_width]]
            dict lappend edges [+ [dict get $unit column] 1] [list [- $right $ring_width] $right]
        }
    }

    set strips {}
    dict for {boundary spans} $edges {
        set low  [min {*}[lmap span $spans {lindex $span 0}]]
        set high [max {*}[lmap span $spans {lindex $span 1}]]
        rect metal1 $low $y1 $high $y2
        lappend strips [list $low $high]
    }
    return $strips
}

#===============================================================================
# Channel routing
#===============================================================================

# nets maps a unit key to {pin net ...}. Every pin leaves on a strap that
# ends on a bus in the channel above or below its row. Buses of one net
# are joined by a strap column left of the array, which the result gives
# for each net as {x low high}.
proc devices::route_buses {array nets args} {
    variable npn_exits
    set options [dict merge [dict create \
        -exits         $npn_exits \
        -strap         metal2 \
        -bus           metal3 \
        -strap_width   0.3 \
        -bus_width     0.3 \
        -bus_pitch     0.6 \
        -margin        0.3 \
        -column_pitch  0.6 \
        -column_gap    1.0 \
        -bottom        {}] $args]
    dict for {option value} $options {set [string range $option 1 end]_option $value}
    set strap_metal $strap_option
    set bus_metal   $bus_option
    set half_strap  [/ $strap_width_option 2.0]
    set half_bus    [/ $bus_width_option 2.0]

    # straps and the channel edges they set
    set straps    {}
    set left      {}
    set low_edge  [dict create]
    set high_edge [dict create]
    dict for {key units} [dict get $array units] {
        if {![dict exists $nets $key]} {continue}
        foreach unit $units {
            set row  [dict get $unit row]
            set edge [lindex [dict get $unit outline] 0]
            set left [expr {$left eq "" ? $edge : min($left, $edge)}]
            dict for {pin net} [dict get $nets $key] {
                set spot [dict get $unit $pin]
                if {[llength [lindex $spot 0]] > 1} {set spot [lindex $spot 0]}
                lassign $spot pin_x pin_y layer
                lassign [dict get $exits_option $pin] offset direction
                if {$direction eq "up"} {
                    set channel [+ $row 1]
                    if {![dict exists $low_edge $channel] || $pin_y > [dict get $low_edge $channel]} {
                        dict set low_edge $channel $pin_y
                    }
                } else {
                    set channel $row
                    if {![dict exists $high_edge $channel] || $pin_y < [dict get $high_edge $channel]} {
                        dict set high_edge $channel $pin_y
                    }
                }
                lappend straps [list $channel $net [snap [+ $pin_x $offset]] $pin_y $layer]
            }
        }
    }

    # one bus a net in each channel, from the edge with pins leaving up
    set tracks [dict create]
    foreach strap $straps {
        lassign $strap channel net
        dict set tracks $channel $net {}
    }
    dict for {channel placed} $tracks {
        set index 0
        foreach net [lsort [dict keys $placed]] {
            if {[dict exists $low_edge $channel]} {
                set y [+ [dict get $low_edge $channel] $margin_option [* $index $bus_pitch_option]]
                if {[dict exists $high_edge $channel] && $y > [- [dict get $high_edge $channel] $margin_option]} {
                    error "route_buses: channel $channel is too narrow for [dict size $placed] buses"
                }
            } else {
                set y [- [dict get $high_edge $channel] $margin_option [* $index $bus_pitch_option]]
            }
            dict set tracks $channel $net [snap $y]
            incr index
        }
    }

    # straps to their buses
    set reach [dict create]
    foreach strap $straps {
        lassign $strap channel net x pin_y layer
        set y [dict get $tracks $channel $net]
        rect $strap_metal [- $x $half_strap] $pin_y [+ $x $half_strap] $y
        via_stack $x $pin_y $layer $strap_metal
        via_stack $x $y $strap_metal $bus_metal
        if {![dict exists $reach $channel $net] || $x > [dict get $reach $channel $net]} {
            dict set reach $channel $net $x
        }
    }

    # buses and the columns joining them
    set columns [dict create]
    set order   [lsort -unique [lmap strap $straps {lindex $strap 1}]]
    foreach net $order {
        set x [snap [- $left $column_gap_option [* [lsearch $order $net] $column_pitch_option]]]
        set levels {}
        dict for {channel placed} $tracks {
            if {![dict exists $placed $net]} {continue}
            set y [dict get $placed $net]
            lappend levels $y
            rect $bus_metal [- $x $half_bus] [- $y $half_bus] \
                            [+ [dict get $reach $channel $net] $half_bus] [+ $y $half_bus]
            via_stack $x $y $bus_metal $strap_metal
        }
        set low  [min {*}$levels]
        set high [max {*}$levels]
        if {$bottom_option ne ""} {set low [min $low $bottom_option]}
        rect $strap_metal [- $x $half_strap] $low [+ $x $half_strap] $high
        dict set columns $net [list $x [snap $low] [snap $high]]
    }
    return $columns
}

#===============================================================================
# Guard ring
#===============================================================================

# Closed p+ ring outside the box x1 y1 x2 y2, contacted, with Metal1 on
# top. The result gives its outer box and the centre lines of its sides.
proc devices::guard_ring {x1 y1 x2 y2 {width 0.6}} {
    variable tap_inset
    set outer [list [- $x1 $width] [- $y1 $width] [+ $x2 $width] [+ $y2 $width]]
    lassign $outer left bottom right top

    foreach side [list \
        [list $left $bottom $right $y1] \
        [list $left $y2     $right $top] \
        [list $left $y1     $x1    $y2] \
        [list $x2   $y1     $right $y2]] {
        rect psd    {*}$side
        rect metal1 {*}$side
    }

    # Side contacts stop short of the top and bottom ones to keep Cont spacing.
    set clear [+ $tap_inset 0.2]
    rect psc [+ $left $tap_inset] [+ $bottom $tap_inset] [- $right $tap_inset] [- $y1 $tap_inset]
    rect psc [+ $left $tap_inset] [+ $y2 $tap_inset]     [- $right $tap_inset] [- $top $tap_inset]
    rect psc [+ $left $tap_inset] [+ $y1 $clear]         [- $x1 $tap_inset]    [- $y2 $clear]
    rect psc [+ $x2 $tap_inset]   [+ $y1 $clear]         [- $right $tap_inset] [- $y2 $clear]

    set half [/ $width 2.0]
    return [dict create outer $outer \
        left [- $x1 $half]  right [+ $x2 $half]  bottom [- $y1 $half]  top [+ $y2 $half]]
}

# ----------------------------------------------------------------------------
# Common-centroid rows and labels
# ----------------------------------------------------------------------------

# Rows of a common-centroid array, top first. Row r is the device list
# rotated left by r and row units-1-r is row r reversed.
proc devices::centroid_rows {devices units} {
    if {![string is integer -strict $units] || $units < 2 || $units % 2} {
        error "unit count '$units' must be even and at least 2"
    }
    set count [string length $devices]
    set rows  [lrepeat $units {}]
    for {set row 0} {$row < $units / 2} {incr row} {
        set shift   [expr {$row % $count}]
        set rotated [string range $devices $shift end][string range $devices 0 [expr {$shift - 1}]]
        lset rows $row $rotated
        lset rows [expr {$units - 1 - $row}] [string reverse $rotated]
    }
    return $rows
}

# Stops unless every device's units are centred on the array
proc devices::check_centroid {array devices} {
    set centre_row    [expr {([dict get $array rows] - 1) / 2.0}]
    set centre_column [expr {([dict get $array columns] - 1) / 2.0}]
    foreach letter [split $devices {}] {
        set units  [dict get $array units $letter]
        set count  [llength $units]
        set row    [expr {[+ {*}[lmap unit $units {dict get $unit row}]] / double($count)}]
        set column [expr {[+ {*}[lmap unit $units {dict get $unit column}]] / double($count)}]
        if {abs($row - $centre_row) > 1e-9 || abs($column - $centre_column) > 1e-9} {
            error "device $letter has its centroid at column $column, row $row"
        }
    }
}

# Stretches a join column over y, so a wire can land on it anywhere
proc devices::reach_column {column y} {
    lassign $column x low high
    rect metal2 [expr {$x - 0.15}] [expr {min($low, $y - 0.15)}] \
                [expr {$x + 0.15}] [expr {max($high, $y + 0.15)}]
}

# Net name on a metal pad, without a port
proc devices::net_label {name x y metal {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $metal
}
