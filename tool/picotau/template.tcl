# ----------------------------------------------------------------------------
# template.tcl    Fills {{name}} placeholders
# ----------------------------------------------------------------------------

namespace eval picotau {}

# Returns the filled text, or an error that lists every problem: a
# malformed placeholder, an unknown name and a value left unused.
proc picotau::fill {text values {where template}} {
    set problems {}
    set used     [dict create]
    set filled   {}
    set number   0
    foreach line [split $text \n] {
        incr number
        set rest $line
        set out  {}
        while {[regexp -indices {\{\{([a-z][a-z0-9_]*)\}\}} $rest whole name]} {
            lassign $whole first last
            set key [string range $rest {*}$name]
            set before [string range $rest 0 [expr {$first - 1}]]
            if {[string first "\{\{" $before] >= 0 || [string first "\}\}" $before] >= 0} {
                break
            }
            if {[dict exists $values $key]} {
                append out $before [dict get $values $key]
                dict set used $key 1
            } else {
                lappend problems "$where line $number: unknown name '$key'"
                append out $before
            }
            set rest [string range $rest [expr {$last + 1}] end]
        }
        if {[string first "\{\{" $rest] >= 0 || [string first "\}\}" $rest] >= 0} {
            lappend problems "$where line $number: malformed placeholder in '[string trim $line]'"
        }
        append out $rest
        lappend filled $out
    }
    foreach key [dict keys $values] {
        if {![dict exists $used $key]} {
            lappend problems "$where: value '$key' is not used"
        }
    }
    if {[llength $problems]} {
        return -code error -errorcode {PICOTAU TEMPLATE} [join $problems \n]
    }
    join $filled \n
}
