# ----------------------------------------------------------------------------
# quantities.tcl    Numbers with SI suffixes, in and out
# ----------------------------------------------------------------------------

namespace eval picotau {
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
}

# A plain number or a number with one SI suffix (110u, 1.5u, 1.1e-4)
proc picotau::quantity {text what} {
    variable suffixes
    set number $text
    set scale  1.0
    if {[regexp {^(.*[0-9.])([fpnumk])$} $text -> mantissa suffix]} {
        set number $mantissa
        set scale  [dict get $suffixes $suffix]
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]
            || !(abs(double($number)) < Inf)} {
        return -code error -errorcode {PICOTAU INPUT} "$what '$text' is not a number"
    }
    expr {double($number) * $scale}
}

proc picotau::positive {text what} {
    set value [quantity $text $what]
    if {$value <= 0} {
        return -code error -errorcode {PICOTAU INPUT} "$what '$text' must be above zero"
    }
    return $value
}

# Shortest exact-enough form for name = value lines
proc picotau::number {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    format %.6g $value
}

# Decimal numbers only. Tcl's own test also takes hexadecimal, Inf and NaN.
proc picotau::decimal {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return {}
    }
    set value [expr {double($text)}]
    if {!(abs($value) < Inf)} {
        return {}
    }
    return $value
}
