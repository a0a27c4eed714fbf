# ----------------------------------------------------------------------------
# guard_gds.tcl    Small GDSII writer for the guard-ring reader tests
# ----------------------------------------------------------------------------

namespace eval gds_writer {
    # record type, data type
    variable codes {
        HEADER     {0x00 2}    BGNLIB     {0x01 2}    LIBNAME    {0x02 6}
        UNITS      {0x03 5}    ENDLIB     {0x04 0}    BGNSTR     {0x05 2}
        STRNAME    {0x06 6}    ENDSTR     {0x07 0}    BOUNDARY   {0x08 0}
        PATH       {0x09 0}    SREF       {0x0a 0}    AREF       {0x0b 0}
        TEXT       {0x0c 0}    LAYER      {0x0d 2}    DATATYPE   {0x0e 2}
        WIDTH      {0x0f 3}    XY         {0x10 3}    ENDEL      {0x11 0}
        SNAME      {0x12 6}    COLROW     {0x13 2}    TEXTTYPE   {0x16 2}
        STRING     {0x19 6}    STRANS     {0x1a 1}    ANGLE      {0x1c 5}
        PATHTYPE   {0x21 2}    BOX        {0x2d 0}    BOXTYPE    {0x2e 2}
    }
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Excess-64 base-16 real
proc gds_writer::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format cua7 [expr {$sign | ($exponent + 64)}] \
        [string range [binary format W $mantissa] 1 end]]
}

proc gds_writer::record {name args} {
    variable codes
    lassign [dict get $codes $name] type kind
    switch -- $kind {
        0 {set body {}}
        1 - 2 {set body [binary format S* $args]}
        3 {set body [binary format I* $args]}
        5 {set body [join [lmap value $args {real8 $value}] {}]}
        6 {
            set body [lindex $args 0]
            if {[string length $body] % 2} {
                append body \0
            }
        }
    }
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $kind]$body
}

# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

proc gds_writer::boundary {layer datatype points} {
    string cat [record BOUNDARY] [record LAYER $layer] [record DATATYPE $datatype] \
        [record XY {*}$points {*}[lrange $points 0 1]] [record ENDEL]
}

proc gds_writer::rectangle {layer datatype x1 y1 x2 y2} {
    boundary $layer $datatype [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
}

proc gds_writer::path {layer datatype width type points} {
    string cat [record PATH] [record LAYER $layer] [record DATATYPE $datatype] \
        [record PATHTYPE $type] [record WIDTH $width] [record XY {*}$points] [record ENDEL]
}

proc gds_writer::placement {angle mirror} {
    set text [record STRANS [expr {$mirror ? 0x8000 : 0}]]
    if {$angle != 0} {
        append text [record ANGLE $angle]
    }
    return $text
}

proc gds_writer::sref {cell x y {angle 0} {mirror 0}} {
    string cat [record SREF] [record SNAME $cell] [placement $angle $mirror] \
        [record XY $x $y] [record ENDEL]
}

proc gds_writer::aref {cell columns rows points {angle 0} {mirror 0}} {
    string cat [record AREF] [record SNAME $cell] [placement $angle $mirror] \
        [record COLROW $columns $rows] [record XY {*}$points] [record ENDEL]
}

proc gds_writer::text {layer type x y string} {
    string cat [record TEXT] [record LAYER $layer] [record TEXTTYPE $type] \
        [record XY $x $y] [record STRING $string] [record ENDEL]
}

proc gds_writer::box {layer x1 y1 x2 y2} {
    string cat [record BOX] [record LAYER $layer] [record BOXTYPE 0] \
        [record XY $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] [record ENDEL]
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

# cells is a list of names and element texts; units are 1 nm.
proc gds_writer::library {path cells} {
    set text [string cat [record HEADER 600] [record BGNLIB {*}[lrepeat 12 0]] \
        [record LIBNAME guard] [record UNITS 1e-3 1e-9]]
    foreach {name elements} $cells {
        append text [record BGNSTR {*}[lrepeat 12 0]] [record STRNAME $name] \
            [join $elements {}] [record ENDSTR]
    }
    append text [record ENDLIB]
    file mkdir [file dirname $path]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    return $path
}
