# ----------------------------------------------------------------------------
# check_guard.tcl    Checks translinear arrays sit in vss guard rings
# ----------------------------------------------------------------------------

namespace eval gds {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # record types
    variable record_names {
        0x00 HEADER        0x01 BGNLIB        0x02 LIBNAME       0x03 UNITS
        0x04 ENDLIB        0x05 BGNSTR        0x06 STRNAME       0x07 ENDSTR
        0x08 BOUNDARY      0x09 PATH          0x0a SREF          0x0b AREF
        0x0c TEXT          0x0d LAYER         0x0e DATATYPE      0x0f WIDTH
        0x10 XY            0x11 ENDEL         0x12 SNAME         0x13 COLROW
        0x14 TEXTNODE      0x15 NODE          0x16 TEXTTYPE      0x17 PRESENTATION
        0x18 SPACING       0x19 STRING        0x1a STRANS        0x1b MAG
        0x1c ANGLE         0x1d UINTEGER      0x1e USTRING       0x1f REFLIBS
        0x20 FONTS         0x21 PATHTYPE      0x22 GENERATIONS   0x23 ATTRTABLE
        0x24 STYPTABLE     0x25 STRTYPE       0x26 ELFLAGS       0x27 ELKEY
        0x28 LINKTYPE      0x29 LINKKEYS      0x2a NODETYPE      0x2b PROPATTR
        0x2c PROPVALUE     0x2d BOX           0x2e BOXTYPE       0x2f PLEX
        0x30 BGNEXTN       0x31 ENDEXTN       0x32 TAPENUM       0x33 TAPECODE
        0x34 STRCLASS      0x35 RESERVED      0x36 FORMAT        0x37 MASK
        0x38 ENDMASKS      0x39 LIBDIRSIZE    0x3a SRFNAME       0x3b LIBSECUR
    }
    variable record_name [dict create]
    foreach {code name} $record_names {
        dict set record_name [expr {$code}] $name
    }

    # records without geometry
    variable library_extras    {REFLIBS FONTS GENERATIONS ATTRTABLE FORMAT MASK ENDMASKS
                                LIBDIRSIZE SRFNAME LIBSECUR}
    variable structure_extras  {STRCLASS}
    variable element_extras    {ELFLAGS PLEX PROPATTR PROPVALUE PRESENTATION}

    variable data     {}
    variable size     0
    variable offset   0
    variable cells
    variable shapes
    variable unit_um  {}
}

#===============================================================================
# GDSII records
#===============================================================================

# excess-64 base-16 real
proc gds::real8 {start} {
    variable data
    binary scan $data @${start}cu first
    binary scan $data @${start}W whole
    set mantissa [& $whole 0x00ffffffffffffff]
    set exponent [- [& $first 0x7f] 64]
    set value [* [double $mantissa] [pow 2.0 [- [* 4 $exponent] 56]]]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# next record as name, values, start
proc gds::next_record {} {
    variable data
    variable size
    variable offset
    variable record_name
    set at $offset
    if {$at + 4 > $size} {
        error "file cut short at byte $at"
    }
    binary scan $data @${at}Sucucu length type kind
    if {$length < 4 || $length % 2} {
        error "bad record length $length at byte $at"
    }
    if {$at + $length > $size} {
        error "file cut short at byte $at"
    }
    if {![dict exists $record_name $type]} {
        error "unknown record type $type at byte $at"
    }
    set name  [dict get $record_name $type]
    set start [+ $at 4]
    set count [- $length 4]
    set offset [+ $at $length]

    switch -- $kind {
        0 {set values {}}
        1 {
            if {$count != 2} {error "bad $name record at byte $at"}
            binary scan $data @${start}Su values
        }
        2 {binary scan $data @${start}S[/ $count 2] values}
        3 {
            if {$count % 4} {error "bad $name record at byte $at"}
            binary scan $data @${start}I[/ $count 4] values
        }
        5 {
            if {$count % 8} {error "bad $name record at byte $at"}
            set values {}
            for {set place $start} {$place < $offset} {incr place 8} {
                lappend values [real8 $place]
            }
        }
        6 {
            binary scan $data @${start}a$count values
            set values [string trimright $values \0]
        }
        default {error "bad data type $kind in $name record at byte $at"}
    }
    return [list $name $values $at]
}

#===============================================================================
# GDSII library
#===============================================================================

# Coordinates are doubled, to half database units, so that path
# half-widths stay whole numbers.
proc gds::read_library {path} {
    variable data
    variable size
    variable offset
    variable library_extras
    variable cells
    variable shapes
    variable unit_um

    if {![file isfile $path]} {
        error "no such file"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set size   [string length $data]
    set offset 0

    if {$size < 6} {
        error "not a GDS file"
    }
    binary scan $data Sucucu length type kind
    if {$length != 6 || $type != 0 || $kind != 2} {
        error "not a GDS file"
    }

    array unset cells
    array unset shapes
    set unit_um {}
    while 1 {
        lassign [next_record] name values at
        switch -- $name {
            HEADER - BGNLIB - LIBNAME {}
            UNITS {
                set meters [lindex $values 1]
                if {$meters <= 0} {error "bad UNITS record at byte $at"}
                set unit_um [expr {$meters * 1e6 / 2.0}]
            }
            BGNSTR {
                if {$unit_um eq ""} {error "structure before UNITS at byte $at"}
                read_structure
            }
            ENDLIB {break}
            default {
                if {$name ni $library_extras} {
                    error "unexpected $name record at byte $at"
                }
            }
        }
    }
    set data {}
}

proc gds::read_structure {} {
    variable structure_extras
    variable cells

    lassign [next_record] name cell at
    if {$name ne "STRNAME"} {
        error "BGNSTR without STRNAME at byte $at"
    }
    if {[info exists cells($cell)]} {
        error "structure $cell defined twice"
    }
    set cells($cell) [dict create layers {} texts {} refs {} skewed {}]

    while 1 {
        lassign [next_record] name values at
        switch -- $name {
            BOUNDARY - PATH - SREF - AREF - TEXT {
                read_element $cell $name $at
            }
            ENDSTR {return}
            default {
                if {$name ni $structure_extras} {
                    error "unsupported $name record at byte $at in structure $cell"
                }
            }
        }
    }
}

proc gds::read_element {cell kind start} {
    variable element_extras
    variable cells
    variable shapes

    set fields [dict create STRANS 0 MAG 1.0 ANGLE 0.0 PATHTYPE 0 WIDTH 0 \
                    BGNEXTN 0 ENDEXTN 0 COLROW {1 1}]
    while 1 {
        lassign [next_record] name values at
        switch -- $name {
            LAYER - DATATYPE - TEXTTYPE - WIDTH - PATHTYPE - BGNEXTN - ENDEXTN -
            XY - SNAME - STRANS - MAG - ANGLE - COLROW - STRING {
                dict set fields $name $values
            }
            ENDEL {break}
            default {
                if {$name ni $element_extras} {
                    error "unsupported $name record at byte $at in structure $cell"
                }
            }
        }
    }
    if {![dict exists $fields XY]} {
        error "$kind without XY at byte $start in structure $cell"
    }
    set points [lmap value [dict get $fields XY] {* 2 $value}]

    switch -- $kind {
        BOUNDARY - PATH {
            if {![dict exists $fields LAYER] || ![dict exists $fields DATATYPE]} {
                error "$kind without LAYER or DATATYPE at byte $start in structure $cell"
            }
            set layer [dict get $fields LAYER]/[dict get $fields DATATYPE]
            try {
                if {$kind eq "BOUNDARY"} {
                    set rects [::geometry::polygon_rects $points]
                } else {
                    set rects [path_rects $fields $points]
                }
            } trap {GDS SKEWED} {} {
                # Keep only the box of a non-Manhattan shape. Flattening
                # fails it if its layer is one the check reads.
                set corners [lmap {x y} $points {list $x $y $x $y}]
                set box [::geometry::grow [::geometry::bounds $corners] [abs [dict get $fields WIDTH]]]
                dict lappend cells($cell) skewed [list $layer $box]
                return
            } on error {message} {
                error "$message at byte $start in structure $cell"
            }
            if {$layer ni [dict get $cells($cell) layers]} {
                dict lappend cells($cell) layers $layer
            }
            lappend shapes($cell,$layer) {*}$rects
        }
        TEXT {
            if {![dict exists $fields LAYER] || ![dict exists $fields TEXTTYPE] ||
                ![dict exists $fields STRING]} {
                error "TEXT without LAYER, TEXTTYPE or STRING at byte $start in structure $cell"
            }
            lassign $points x y
            dict lappend cells($cell) texts [list \
                [dict get $fields LAYER]/[dict get $fields TEXTTYPE] $x $y [dict get $fields STRING]]
        }
        SREF - AREF {
            if {![dict exists $fields SNAME]} {
                error "$kind without SNAME at byte $start in structure $cell"
            }
            set child [dict get $fields SNAME]
            lassign [orientation $fields $start $cell] a b c d
            if {$kind eq "SREF"} {
                lassign $points x y
                dict lappend cells($cell) refs [list $child $a $b $c $d $x $y]
                return
            }

            # origin, end of columns, end of rows
            lassign [dict get $fields COLROW] columns rows
            if {$columns < 1 || $rows < 1 || [llength $points] != 6} {
                error "bad AREF at byte $start in structure $cell"
            }
            lassign $points x0 y0 x1 y1 x2 y2
            set column_x [expr {($x1 - $x0) / double($columns)}]
            set column_y [expr {($y1 - $y0) / double($columns)}]
            set row_x    [expr {($x2 - $x0) / double($rows)}]
            set row_y    [expr {($y2 - $y0) / double($rows)}]
            for {set column 0} {$column < $columns} {incr column} {
                for {set row 0} {$row < $rows} {incr row} {
                    set x [round [+ $x0 [* $column $column_x] [* $row $row_x]]]
                    set y [round [+ $y0 [* $column $column_y] [* $row $row_y]]]
                    dict lappend cells($cell) refs [list $child $a $b $c $d $x $y]
                }
            }
        }
    }
}

# reference matrix {a b c d}
proc gds::orientation {fields start cell} {
    set flags [dict get $fields STRANS]
    if {$flags & 0x0006} {
        error "absolute MAG or ANGLE at byte $start in structure $cell"
    }
    set angle [dict get $fields ANGLE]
    set turns [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $turns) > 1e-9} {
        error "reference at $angle degrees at byte $start in structure $cell"
    }
    lassign [lindex {{1 0} {0 1} {-1 0} {0 -1}} [expr {$turns % 4}]] cosine sine
    set mirror [expr {$flags & 0x8000 ? -1 : 1}]
    set scale  [dict get $fields MAG]
    if {$scale == 1.0} {
        set scale 1
    }
    return [list [* $scale $cosine] [* -1 $scale $sine $mirror] \
                 [* $scale $sine]   [* $scale $cosine $mirror]]
}

# Manhattan path to rectangles
proc gds::path_rects {fields points} {
    set width [abs [dict get $fields WIDTH]]
    set type  [dict get $fields PATHTYPE]
    if {$width == 0} {
        return {}
    }
    set half $width
    switch -- $type {
        0 {lassign {0 0} begin end}
        2 {lassign [list $half $half] begin end}
        4 {lassign [list [* 2 [dict get $fields BGNEXTN]] [* 2 [dict get $fields ENDEXTN]]] begin end}
        default {
            return -code error -errorcode {GDS SKEWED} "round-ended path"
        }
    }

    set count [/ [llength $points] 2]
    set rects {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lrange $points [* 2 $k] [+ [* 2 $k] 3]] x1 y1 x2 y2
        set low_stretch  [expr {$k == 0 ? $begin : $half}]
        set high_stretch [expr {$k == $count - 2 ? $end : $half}]
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        } elseif {$y1 == $y2} {
            if {$x1 > $x2} {
                lassign [list $x2 $x1 $high_stretch $low_stretch] x1 x2 low_stretch high_stretch
            }
            lappend rects [list [- $x1 $low_stretch] [- $y1 $half] [+ $x2 $high_stretch] [+ $y1 $half]]
        } elseif {$x1 == $x2} {
            if {$y1 > $y2} {
                lassign [list $y2 $y1 $high_stretch $low_stretch] y1 y2 low_stretch high_stretch
            }
            lappend rects [list [- $x1 $half] [- $y1 $low_stretch] [+ $x1 $half] [+ $y2 $high_stretch]]
        } else {
            return -code error -errorcode {GDS SKEWED} "non-Manhattan path"
        }
    }
    return $rects
}

#===============================================================================
# Rectangles
#===============================================================================

namespace eval geometry {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # bucket side for overlap searches
    variable bucket_um  4.0
}

# Manhattan polygon to slab rectangles
proc geometry::polygon_rects {points} {
    set count [/ [llength $points] 2]
    if {$count < 4} {
        error "polygon with $count points"
    }
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        lappend points {*}[lrange $points 0 1]
        incr count
    }

    if {$count == 5} {
        lassign $points x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0) ||
            ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            if {$x0 == $x2 || $y0 == $y2} {
                return {}
            }
            return [list [list [min $x0 $x2] [min $y0 $y2] [max $x0 $x2] [max $y0 $y2]]]
        }
    }

    set edges {}
    set levels {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lrange $points [* 2 $k] [+ [* 2 $k] 3]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            return -code error -errorcode {GDS SKEWED} "non-Manhattan polygon"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [min $y1 $y2] [max $y1 $y2]]
        }
        lappend levels $y1
    }
    set levels [lsort -integer -unique $levels]
    set edges  [lsort -integer -index 0 $edges]

    set rects {}
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        if {[llength $crossings] % 2} {
            error "polygon edges do not pair up"
        }
        foreach {left right} $crossings {
            if {$left < $right} {
                lappend rects [list $left $low $right $high]
            }
        }
    }
    return $rects
}

proc geometry::transform {matrix rect} {
    lassign $matrix a b c d dx dy
    lassign $rect x1 y1 x2 y2
    set xa [+ [* $a $x1] [* $b $y1] $dx]
    set ya [+ [* $c $x1] [* $d $y1] $dy]
    set xb [+ [* $a $x2] [* $b $y2] $dx]
    set yb [+ [* $c $x2] [* $d $y2] $dy]
    if {![string is entier $xa] || ![string is entier $xb] ||
        ![string is entier $ya] || ![string is entier $yb]} {
        lassign [lmap value [list $xa $ya $xb $yb] {round($value)}] xa ya xb yb
    }
    return [list [min $xa $xb] [min $ya $yb] [max $xa $xb] [max $ya $yb]]
}

# child matrix inside its parent
proc geometry::compose {outer a b c d x y} {
    lassign $outer pa pb pc pd px py
    return [list [+ [* $pa $a] [* $pb $c]] [+ [* $pa $b] [* $pb $d]] \
                 [+ [* $pc $a] [* $pd $c]] [+ [* $pc $b] [* $pd $d]] \
                 [+ [* $pa $x] [* $pb $y] $px] [+ [* $pc $x] [* $pd $y] $py]]
}

proc geometry::overlaps {first second} {
    lassign $first  ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}
}

# A shared corner alone does not join, so pieces touching only at a
# corner stay apart.
proc geometry::joins {first second} {
    lassign $first  ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set across [- [min $ax2 $bx2] [max $ax1 $bx1]]
    set along  [- [min $ay2 $by2] [max $ay1 $by1]]
    expr {$across >= 0 && $along >= 0 && ($across > 0 || $along > 0)}
}

proc geometry::contains {rect x y} {
    lassign $rect x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

proc geometry::bounds {rects} {
    set x1 [min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [max {*}[lmap rect $rects {lindex $rect 3}]]
    return [list $x1 $y1 $x2 $y2]
}

proc geometry::grow {rect amount} {
    lassign $rect x1 y1 x2 y2
    return [list [- $x1 $amount] [- $y1 $amount] [+ $x2 $amount] [+ $y2 $amount]]
}

# first minus second
proc geometry::subtract {first second} {
    if {![overlaps $first $second]} {
        return [list $first]
    }
    lassign $first  x1 y1 x2 y2
    lassign $second cx1 cy1 cx2 cy2
    set pieces {}
    if {$cy1 > $y1} {lappend pieces [list $x1 $y1 $x2 $cy1]}
    if {$cy2 < $y2} {lappend pieces [list $x1 $cy2 $x2 $y2]}
    set low  [max $y1 $cy1]
    set high [min $y2 $cy2]
    if {$cx1 > $x1} {lappend pieces [list $x1 $low $cx1 $high]}
    if {$cx2 < $x2} {lappend pieces [list $cx2 $low $x2 $high]}
    return $pieces
}

proc geometry::intersect {first second} {
    lassign $first  ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [list [max $ax1 $bx1] [max $ay1 $by1] [min $ax2 $bx2] [min $ay2 $by2]]
}

#===============================================================================
# Bucket index and joining
#===============================================================================

# rectangle numbers by bucket
proc geometry::index {rects} {
    variable bucket_um
    set size [expr {max(1, round($bucket_um / $::gds::unit_um))}]
    set buckets [dict create]
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
            for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
                dict lappend buckets $bx,$by $number
            }
        }
        incr number
    }
    return [list $size $buckets]
}

# candidates meeting a rectangle
proc geometry::nearby {index rect} {
    lassign $index size buckets
    lassign $rect x1 y1 x2 y2
    set found {}
    for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
        for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
            if {[dict exists $buckets $bx,$by]} {
                lappend found {*}[dict get $buckets $bx,$by]
            }
        }
    }
    return [lsort -integer -unique $found]
}

proc geometry::find {parents_name node} {
    upvar 1 $parents_name parents
    set root $node
    while {$parents($root) != $root} {
        set root $parents($root)
    }
    while {$parents($node) != $root} {
        set next $parents($node)
        set parents($node) $root
        set node $next
    }
    return $root
}

proc geometry::unite {parents_name first second} {
    upvar 1 $parents_name parents
    set first  [find parents $first]
    set second [find parents $second]
    if {$first != $second} {
        set parents([max $first $second]) [min $first $second]
    }
}

# rectangle groups joined by test
proc geometry::groups {rects test} {
    set count [llength $rects]
    for {set k 0} {$k < $count} {incr k} {
        set parents($k) $k
    }
    set index [index $rects]
    set k 0
    foreach rect $rects {
        foreach other [nearby $index $rect] {
            if {$other > $k && [$test $rect [lindex $rects $other]]} {
                unite parents $k $other
            }
        }
        incr k
    }
    set groups [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend groups [find parents $k] $k
    }
    return [dict values $groups]
}

#===============================================================================
# Flattening
#===============================================================================

namespace eval layout {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable unit_cell  npn13G2

    # ring material and what it is cut by
    variable activ      1/0
    variable psd        14/0
    variable nwell      31/0
    variable contact    6/0

    # metal stack, bottom up
    variable stack {
        8/0    metal
        19/0   via
        10/0   metal
        29/0   via
        30/0   metal
        49/0   via
        50/0   metal
        66/0   via
        67/0   metal
    }

    # text layers and the metal each labels
    variable label_layers {
        8/25   8/0
        10/25  10/0
        30/25  30/0
        50/25  50/0
        67/25  67/0
    }

    variable flat
    variable texts      {}
    variable units      {}
    variable bounds_of
}

proc layout::top_cell {} {
    variable ::gds::cells
    set used [dict create]
    foreach cell [array names cells] {
        foreach ref [dict get $cells($cell) refs] {
            set child [lindex $ref 0]
            if {![info exists cells($child)]} {
                error "cell $cell places $child, which is not in the file"
            }
            dict set used $child 1
        }
    }
    set tops [lmap cell [lsort [array names cells]] {
        if {[dict exists $used $cell]} {continue}
        set cell
    }]
    if {[llength $tops] != 1} {
        error "[llength $tops] top cells ([join $tops {, }]) where one is needed"
    }
    return [lindex $tops 0]
}

# cell box in its own frame
proc layout::cell_bounds {cell {trail {}}} {
    variable ::gds::cells
    variable ::gds::shapes
    variable bounds_of
    if {[info exists bounds_of($cell)]} {
        return $bounds_of($cell)
    }
    if {$cell in $trail} {
        error "cell $cell places itself"
    }
    set rects {}
    foreach layer [dict get $cells($cell) layers] {
        lappend rects {*}$shapes($cell,$layer)
    }
    foreach entry [dict get $cells($cell) skewed] {
        lappend rects [lindex $entry 1]
    }
    foreach ref [dict get $cells($cell) refs] {
        set box [cell_bounds [lindex $ref 0] [concat $trail $cell]]
        if {$box ne ""} {
            lappend rects [geometry::transform [lrange $ref 1 end] $box]
        }
    }
    set bounds_of($cell) [expr {[llength $rects] ? [geometry::bounds $rects] : ""}]
    return $bounds_of($cell)
}

# Inside a unit cell keep only the metal stack and Cont: its own bare p+
# ring is not a guard ring.
proc layout::flatten {cell {matrix {1 0 0 1 0 0}} {inside_unit 0} {trail {}}} {
    variable ::gds::cells
    variable ::gds::shapes
    variable flat
    variable texts
    variable units
    variable unit_cell
    variable stack
    variable contact
    variable activ
    variable psd
    variable nwell

    if {$cell in $trail} {
        error "cell $cell places itself"
    }
    if {$cell eq $unit_cell && !$inside_unit} {
        set box [cell_bounds $cell]
        if {$box eq ""} {
            error "cell $unit_cell is empty"
        }
        lappend units [geometry::transform $matrix $box]
        set inside_unit 1
    }

    set read [concat [dict keys $stack] $contact]
    if {!$inside_unit} {
        lappend read $activ $psd $nwell
    }
    foreach entry [dict get $cells($cell) skewed] {
        if {[lindex $entry 0] in $read} {
            error "non-Manhattan shape on layer [lindex $entry 0] in cell $cell"
        }
    }
    foreach layer [dict get $cells($cell) layers] {
        if {$layer ni $read} {continue}
        foreach rect $shapes($cell,$layer) {
            lappend flat($layer) [geometry::transform $matrix $rect]
        }
    }
    foreach text [dict get $cells($cell) texts] {
        lassign $text layer x y string
        lassign [geometry::transform $matrix [list $x $y $x $y]] x y
        lappend texts [list $layer $x $y $string]
    }
    foreach ref [dict get $cells($cell) refs] {
        flatten [lindex $ref 0] [geometry::compose $matrix {*}[lrange $ref 1 end]] \
            $inside_unit [concat $trail $cell]
    }
}

proc layout::shapes {layer} {
    variable flat
    expr {[info exists flat($layer)] ? $flat($layer) : {}}
}

#===============================================================================
# Guard rings
#===============================================================================

# Activ and pSD, less NWell, outside the unit cells
proc layout::ring_material {} {
    variable activ
    variable psd
    variable nwell
    set implants [shapes $psd]
    set wells    [shapes $nwell]
    set implant_index [geometry::index $implants]
    set well_index    [geometry::index $wells]

    set material {}
    foreach diffusion [shapes $activ] {
        foreach number [geometry::nearby $implant_index $diffusion] {
            set implant [lindex $implants $number]
            if {![geometry::overlaps $diffusion $implant]} {continue}
            set pieces [list [geometry::intersect $diffusion $implant]]
            foreach other [geometry::nearby $well_index [lindex $pieces 0]] {
                set well [lindex $wells $other]
                set pieces [concat {*}[lmap piece $pieces {geometry::subtract $piece $well}]]
            }
            lappend material {*}$pieces
        }
    }
    return $material
}

# Flood from the free frame to all eight neighbours, so that pieces
# touching only at a corner leave a way through.
proc layout::reaches {rects targets} {
    set everything [concat $rects $targets]
    set frame [geometry::grow [geometry::bounds $everything] 2]
    lappend everything $frame
    set xs [lsort -integer -unique [concat {*}[lmap rect $everything {lindex $rect 0}] \
                                           {*}[lmap rect $everything {lindex $rect 2}]]]
    set ys [lsort -integer -unique [concat {*}[lmap rect $everything {lindex $rect 1}] \
                                           {*}[lmap rect $everything {lindex $rect 3}]]]
    set columns [- [llength $xs] 1]
    set rows    [- [llength $ys] 1]
    set k 0
    foreach x $xs {set column_of($x) $k; incr k}
    set k 0
    foreach y $ys {set row_of($y) $k; incr k}

    # 0 free, 1 material, 2 flooded
    set grid [lrepeat [* $columns $rows] 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i $column_of($x1)} {$i < $column_of($x2)} {incr i} {
            set base [* $i $rows]
            for {set j $row_of($y1)} {$j < $row_of($y2)} {incr j} {
                lset grid [+ $base $j] 1
            }
        }
    }

    set queue [list 0 0]
    set head  0
    lset grid 0 2
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [+ $head 1]]
        incr head 2
        foreach {di dj} {1 0  -1 0  0 1  0 -1  1 1  1 -1  -1 1  -1 -1} {
            set ni [+ $i $di]
            set nj [+ $j $dj]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {continue}
            set cell [+ [* $ni $rows] $nj]
            if {[lindex $grid $cell] == 0} {
                lset grid $cell 2
                lappend queue $ni $nj
            }
        }
    }

    set results {}
    foreach target $targets {
        lassign $target x1 y1 x2 y2
        set reached 0
        for {set i $column_of($x1)} {$i < $column_of($x2) && !$reached} {incr i} {
            set base [* $i $rows]
            for {set j $row_of($y1)} {$j < $row_of($y2)} {incr j} {
                if {[lindex $grid [+ $base $j]] == 2} {
                    set reached 1
                    break
                }
            }
        }
        lappend results $reached
    }
    return $results
}

#===============================================================================
# Metal nets
#===============================================================================

# Metal1 rectangles, their net roots, vss roots
proc layout::nets {} {
    variable stack
    variable label_layers
    variable texts

    # numbering across the stack
    set first 0
    set layers {}
    foreach {layer kind} $stack {
        set rects [shapes $layer]
        dict set layers $layer [dict create kind $kind first $first rects $rects \
                                             index [geometry::index $rects]]
        for {set k 0} {$k < [llength $rects]} {incr k} {
            set parents([+ $first $k]) [+ $first $k]
        }
        incr first [llength $rects]
    }

    # shapes of one layer
    dict for {layer entry} $layers {
        if {[dict get $entry kind] ne "metal"} {continue}
        set base [dict get $entry first]
        foreach group [geometry::groups [dict get $entry rects] geometry::joins] {
            foreach number [lrange $group 1 end] {
                geometry::unite parents [+ $base [lindex $group 0]] [+ $base $number]
            }
        }
    }

    # vias to the metals below and above
    set order [dict keys $stack]
    dict for {layer kind} $stack {
        if {$kind ne "via"} {continue}
        set place [lsearch $order $layer]
        set via   [dict get $layers $layer]
        set k [dict get $via first]
        foreach cut [dict get $via rects] {
            foreach neighbour [list [lindex $order [- $place 1]] [lindex $order [+ $place 1]]] {
                set metal [dict get $layers $neighbour]
                set rects [dict get $metal rects]
                foreach number [geometry::nearby [dict get $metal index] $cut] {
                    if {[geometry::overlaps $cut [lindex $rects $number]]} {
                        geometry::unite parents $k [+ [dict get $metal first] $number]
                    }
                }
            }
            incr k
        }
    }

    # vss labels onto metal
    set vss_roots [dict create]
    foreach text $texts {
        lassign $text layer x y string
        if {$string ne "vss" || ![dict exists $label_layers $layer]} {continue}
        set metal [dict get $layers [dict get $label_layers $layer]]
        set rects [dict get $metal rects]
        foreach number [geometry::nearby [dict get $metal index] [list $x $y $x $y]] {
            if {[geometry::contains [lindex $rects $number] $x $y]} {
                dict set vss_roots [geometry::find parents [+ [dict get $metal first] $number]] 1
            }
        }
    }

    set metal1 [dict get $layers [lindex $stack 0]]
    set roots {}
    for {set k 0} {$k < [llength [dict get $metal1 rects]]} {incr k} {
        lappend roots [geometry::find parents [+ [dict get $metal1 first] $k]]
    }
    return [list [dict get $metal1 rects] [dict get $metal1 index] $roots $vss_roots]
}

# Cont from piece to vss Metal1
proc layout::tied {piece contacts contact_index nets} {
    lassign $nets metal_rects metal_index roots vss_roots
    foreach rect $piece {
        foreach number [geometry::nearby $contact_index $rect] {
            set cut [lindex $contacts $number]
            if {![geometry::overlaps $cut $rect]} {continue}
            foreach other [geometry::nearby $metal_index $cut] {
                if {[geometry::overlaps $cut [lindex $metal_rects $other]] &&
                    [dict exists $vss_roots [lindex $roots $other]]} {
                    return 1
                }
            }
        }
    }
    return 0
}

#===============================================================================
# Check
#===============================================================================

proc layout::micron {value} {
    format %.3f [* $value $::gds::unit_um]
}

proc layout::count {number noun} {
    expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}
}

# left to right, then upward
proc layout::lower_left {first second} {
    lassign [lindex $first 1]  ax ay
    lassign [lindex $second 1] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    expr {$ay < $by ? -1 : $ay > $by}
}

# report lines and pass flag
proc layout::check {path} {
    variable flat
    variable ::gds::unit_um
    variable unit_cell
    variable contact
    variable bounds_of
    variable texts
    variable units

    array unset flat
    array unset bounds_of
    set texts {}
    set units {}
    if {[catch {gds::read_library $path} message]} {
        return [list [list "$path: $message"] 0]
    }
    if {[catch {
        set top [top_cell]
        flatten $top
    } message]} {
        return [list [list "$path: $message"] 0]
    }
    set name "$path: cell $top"

    if {![llength $units]} {
        return [list [list "$name: no $unit_cell unit"] 0]
    }

    # arrays of neighbouring units
    set reach [round [/ 1.0 $unit_um]]
    set grown [lmap unit $units {geometry::grow $unit $reach}]
    set arrays {}
    foreach group [geometry::groups $grown geometry::overlaps] {
        lappend arrays [list [llength $group] [geometry::bounds [lmap k $group {lindex $units $k}]]]
    }
    set arrays [lsort -command layout::lower_left $arrays]

    # ring pieces and the flood past all of them
    set material  [ring_material]
    set pieces    [lmap group [geometry::groups $material geometry::joins] {
        lmap k $group {lindex $material $k}
    }]
    set boxes     [lmap array $arrays {lindex $array 1}]
    set reached   [expr {[llength $material] ? [reaches $material $boxes] : [lrepeat [llength $boxes] 1]}]
    set contacts  [shapes $contact]
    set contact_index [geometry::index $contacts]
    set nets      {}

    set lines {}
    set passed 1
    foreach array $arrays open $reached {
        lassign $array count box
        lassign $box x1 y1 x2 y2
        set label "array of [count $count unit] at ([micron $x1], [micron $y1]) um"
        if {$open} {
            lappend lines "$name: $label: no closed guard ring"
            set passed 0
            continue
        }

        # pieces that close the array alone
        set closing {}
        foreach piece $pieces {
            lassign [geometry::bounds $piece] px1 py1 px2 py2
            if {$px1 >= $x1 || $py1 >= $y1 || $px2 <= $x2 || $py2 <= $y2} {continue}
            if {![lindex [reaches $piece [list $box]] 0]} {
                lappend closing $piece
            }
        }
        if {![llength $closing]} {
            lappend lines "$name: $label: no closed guard ring, only several pieces together close it"
            set passed 0
            continue
        }

        if {$nets eq ""} {
            set nets [nets]
        }
        set on_vss 0
        foreach piece $closing {
            if {[tied $piece $contacts $contact_index $nets]} {
                set on_vss 1
                break
            }
        }
        if {!$on_vss} {
            lappend lines "$name: $label: guard ring not tied to vss"
            set passed 0
        }
    }

    if {$passed} {
        set lines [list "$name: [count [llength $arrays] array], [count [llength $units] unit],\
            each inside a closed guard ring on vss"]
    }
    return [list $lines $passed]
}

proc layout::main {paths} {
    if {![llength $paths]} {
        puts stderr "usage: tclsh check_guard.tcl FILE.gds ..."
        exit 2
    }
    set status 0
    foreach path $paths {
        lassign [check $path] lines passed
        foreach line $lines {
            puts [expr {$passed ? "stdout" : "stderr"}] $line
        }
        if {!$passed} {
            set status 1
        }
    }
    exit $status
}

layout::main $argv
