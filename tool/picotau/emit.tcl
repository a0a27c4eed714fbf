# ----------------------------------------------------------------------------
# emit.tcl    Fills every template from one plan
# ----------------------------------------------------------------------------

namespace eval picotau {}

# npn13G2 unit array. The kit gives each instance its own area mismatch,
# so a device is repeated Nx = 1 instances, never m= or a larger Nx.
# Self-heating is off: a unit dissipates at most about 20 nW, under 1 mK,
# and its thermal node made the operating point of the core fail at
# ff_hot and at 2.0 V.
proc picotau::npn_array {units} {
    set lines [list ".subckt tl_npn_array$units c b e bn"]
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines "XU$index c b e bn npn13G2 Nx=1 selft=0"
    }
    lappend lines ".ends tl_npn_array$units"
    join $lines \n
}

# Cascade of the ideal sections from in to out
proc picotau::section_chain {sections} {
    set lines {}
    for {set index 1} {$index <= $sections} {incr index} {
        set from [expr {$index == 1 ? "in" : "node[expr {$index - 1}]"}]
        set to   [expr {$index == $sections ? "out" : "node$index"}]
        lappend lines [format "%-12s %-8s %-8s allpass_section" Xsection$index $from $to]
    }
    join $lines \n
}

# Integrating capacitors of both halves, one cap_cmim instance a unit
proc picotau::capacitor_lines {plan} {
    set side [number [dict get $plan cap_unit_side_um]]
    set lines {}
    foreach half {p n} {
        foreach {name count} [list r [dict get $plan cap_units_r] l [dict get $plan cap_units_l]] {
            if {![string is integer -strict $count] || $count < 1} {
                return -code error -errorcode {PICOTAU PLAN} "capacitor count '$count' is not a whole number of units"
            }
            for {set index 1} {$index <= $count} {incr index} {
                lappend lines [format "%-12s %-10s vss  cap_cmim w=%su l=%su" \
                    XC${name}_$half$index cap_${name}_$half $side $side]
            }
        }
    }
    join $lines \n
}

# Unit capacitance of the corner over typical (share_cap, from cap_carea
# and cap_cpara of the kit's capacitor corners), which the delay trim
# follows
proc picotau::share_params {plan} {
    set side [number [dict get $plan cap_unit_side_um]]
    join [list \
        [format ".param cap_unit=%s cap_side_um=%s cap_perimeter=%s temp_plan=%s" \
            [number [dict get $plan cap_unit_f]] $side \
            [number [constant cap_perimeter_density]] [number [dict get $plan temp_c]]] \
        ".param share_cap={(cap_carea*cap_side_um*cap_side_um + cap_cpara*4*cap_perimeter*cap_side_um)/cap_unit}"] \n
}

# Ideal trimmed PTAT bias of the core benches. Every current follows
# absolute temperature, as the PTAT reference does, and the unit capacitance
# of the corner (cap_carea and cap_cpara of the kit's capacitor corners), as
# the delay trim does. Each source stops at vdd like a PMOS mirror output in
# weak inversion, I (1 - exp(-V_SD/V_T)), so that a loop top whose sink
# turns off during clipping stays below the supply. Above vdd the same
# exponential turns the current round, as the drain diode of the PMOS
# would, because a clamp with a kink at vdd stopped the overload transient
# of latch_core (timestep too small at the loop top).
proc picotau::core_bias {plan {supply "{vdd}"}} {
    set lines [split [share_params $plan] \n]
    lappend lines [format "%-11s %-11s %-11s %s" Vsupply vdd 0 $supply]
    foreach {name node key} {Bsplit isplit i_splitter_a  Bor_p ior_p i_or_a  Bor_n ior_n i_or_a
                             Bol_p iol_p i_ol_a  Bol_n iol_n i_ol_a  Bbias_p ibias_p i_bias_a
                             Bbias_n ibias_n i_bias_a} {
        set current [number [dict get $plan $key]]
        lappend lines [format "%-11s %-11s %-11s i={%s*share_cap}*(temper+273.15)/(temp_plan+273.15)*(1-exp(-v(vdd,%s)/(8.617333e-5*(temper+273.15))))" \
            $name vdd $node $current $node]
    }
    join $lines \n
}

# Pins of a trim of the core, bit 0 first
proc picotau::trim_pins {plan trim} {
    set pins {}
    for {set bit 0} {$bit < [dict get $plan ${trim}_bits]} {incr bit} {
        lappend pins $trim$bit
    }
    join $pins
}

# gain-trim pins
proc picotau::gtrim_pins {plan} {
    trim_pins $plan gtrim
}

# Cells of one trim bit from node<bit> to the rail, series rows in each
# parallel column, every gate on gate and every body on the rail
proc picotau::trim_cell_lines {node bit series parallel gate rail device} {
    set lines {}
    for {set column 1} {$column <= $parallel} {incr column} {
        for {set row 1} {$row <= $series} {incr row} {
            set drain  [expr {$row == 1 ? "$node$bit" : "$node${bit}_${column}_[expr {$row - 1}]"}]
            set source [expr {$row == $series ? $rail : "$node${bit}_${column}_$row"}]
            set name   XM$node${bit}_[expr {$parallel > 1 ? $column : $row}]
            lappend lines [format "%-12s %-8s %-8s %-8s %-4s %s" $name $drain $gate $source $rail $device]
        }
    }
    return $lines
}

# Binary-weighted cells beside M_right, each bit behind its own switch. The
# switch sits on the drain, so an open bit leaves its cells at ground and a
# closed one holds them near the one-V_BE input node.
proc picotau::gain_trim_lines {plan} {
    set device "sg13_hv_nmos w=[number [dict get $plan gtrim_cell_w_um]]u l=[number [dict get $plan gtrim_cell_l_um]]u ng=1"
    set lines {}
    set bit 0
    foreach series [dict get $plan gtrim_series] parallel [dict get $plan gtrim_parallel] {
        lappend lines [format "%-12s %-8s %-8s %-8s %-4s sg13_hv_nmos w=%su l=%su ng=1" \
            XMswitch$bit right gtrim$bit trim${bit} vss [constant gtrim_switch_w] [constant gtrim_switch_l]]
        lappend lines {*}[trim_cell_lines trim $bit $series $parallel feed vss $device]
        incr bit
    }
    join $lines \n
}

# Gate sources of the gain trim at the mid code, for benches that hold it
proc picotau::gtrim_sources {plan} {
    set lines {}
    set mid [dict get $plan gtrim_mid]
    for {set bit 0} {$bit < [dict get $plan gtrim_bits]} {incr bit} {
        set level [expr {($mid >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines [format "%-11s %-11s %-11s %s" Vgtrim$bit gtrim$bit 0 $level]
    }
    join $lines \n
}

# Lines that set the gate sources of a trim to the bits of a vector
proc picotau::trim_setting {plan trim vector} {
    set lines {}
    for {set bit 0} {$bit < [dict get $plan ${trim}_bits]} {incr bit} {
        lappend lines \
            "  let level = supply*(floor($vector/[expr {2 ** $bit}]) - 2*floor($vector/[expr {2 ** ($bit + 1)}]))" \
            "  alter v$trim$bit dc = \$&level"
    }
    join $lines \n
}

# gain trim from the vector code
proc picotau::gtrim_setting {plan} {
    trim_setting $plan gtrim code
}

# flat-trim pins
proc picotau::ftrim_pins {plan} {
    trim_pins $plan ftrim
}

# Binary-weighted hv PMOS cells beside M_feed, gates on the input diode,
# each bit behind an hv NMOS switch into feed. The switch sits on the drain,
# so an open bit leaves its cells at vdd with no current.
proc picotau::flat_trim_lines {plan} {
    set device "sg13_hv_pmos w=[number [dict get $plan ftrim_cell_w_um]]u l=[number [dict get $plan ftrim_cell_l_um]]u ng=1"
    set lines {}
    set bit 0
    foreach series [dict get $plan ftrim_series] parallel [dict get $plan ftrim_parallel] {
        lappend lines [format "%-12s %-8s %-8s %-8s %-4s sg13_hv_nmos w=%su l=%su ng=1" \
            XMfswitch$bit flat$bit ftrim$bit feed vss [constant gtrim_switch_w] [constant gtrim_switch_l]]
        lappend lines {*}[trim_cell_lines flat $bit $series $parallel in vdd $device]
        incr bit
    }
    join $lines \n
}

# Gate sources of the flat trim; benches that hold a code take it from the
# parameter ftrim_code, the mid code unless a row sets another
proc picotau::ftrim_sources {plan} {
    set lines [list [format ".param ftrim_code=%d" [dict get $plan ftrim_mid]]]
    for {set bit 0} {$bit < [dict get $plan ftrim_bits]} {incr bit} {
        set level [format "{vdd*(floor(ftrim_code/%d) - 2*floor(ftrim_code/%d))}" [expr {2 ** $bit}] [expr {2 ** ($bit + 1)}]]
        lappend lines [format "%-11s %-11s %-11s %s" Vftrim$bit ftrim$bit 0 $level]
    }
    join $lines \n
}

# flat trim from the vector flat_code
proc picotau::ftrim_setting {plan} {
    trim_setting $plan ftrim flat_code
}

# Codes of the ladder run and the pairs of responses that make each step:
# every bit switched against the mid code, the top bit from code 0, and the
# codes either side of the major carry, into the top bit. The first
# response is at both mid codes.
proc picotau::ladder_pairs {plan} {
    set responses [list [list [dict get $plan gtrim_mid] [dict get $plan ftrim_mid]]]
    set pairs {}
    foreach trim {gtrim ftrim} {
        set bits [dict get $plan ${trim}_bits]
        set mid  [dict get $plan ${trim}_mid]
        set steps {}
        for {set bit 0} {$bit < $bits - 1} {incr bit} {
            lappend steps [list bit$bit $mid [expr {$mid + 2 ** $bit}] [expr {2 ** $bit}]]
        }
        lappend steps [list bit[expr {$bits - 1}] 0 $mid $mid]
        lappend steps [list carry$mid [expr {$mid - 1}] $mid 1]
        foreach step $steps {
            lassign $step name from to weight
            set ends {}
            foreach code [list $from $to] {
                set key [expr {$trim eq "gtrim" ? [list $code [dict get $plan ftrim_mid]]
                                                 : [list [dict get $plan gtrim_mid] $code]}]
                set index [lsearch -exact $responses $key]
                if {$index < 0} {
                    lappend responses $key
                    set index [expr {[llength $responses] - 1}]
                }
                lappend ends $index
            }
            lappend pairs [list ${trim}_${name}_steps {*}$ends $weight [expr {$trim eq "gtrim" ? 0 : 1}]]
        }
    }
    list $responses $pairs
}

# compose lines of the ladder run
proc picotau::ladder_codes {plan} {
    lassign [ladder_pairs $plan] responses pairs
    set lines [list "compose gain_codes values [lmap response $responses {lindex $response 0}]" \
                   "compose flat_codes values [lmap response $responses {lindex $response 1}]"]
    foreach {name column} {pair_from 1 pair_to 2 pair_weight 3 pair_trim 4} {
        lappend lines "compose $name values [lmap pair $pairs {lindex $pair $column}]"
    }
    join $lines \n
}

# print lines of the step of every bit and carry
proc picotau::ladder_names {plan} {
    set lines {}
    set index 0
    foreach pair [lindex [ladder_pairs $plan] 1] {
        lappend lines "let [lindex $pair 0] = steps\[$index\]" "print [lindex $pair 0]"
        incr index
    }
    join $lines \n
}

# Collector-emitter voltage of every npn13G2 device of the core, as the
# expressions of an ngspice list variable
proc picotau::collector_emitter_list {} {
    set groups {
        {v(xdut.xsplitter.base1) v(isplit)-v(xdut.xsplitter.base1) v(xdut.inn)-v(iin) v(iin) v(xdut.xsplitter.collector5)}
    }
    foreach half {p n} {
        lappend groups \
            [list v(ior_$half) v(xdut.xhalf_$half.xright.rail)-v(xdut.xhalf_$half.right) \
                v(xdut.xhalf_$half.xright.rail)-v(xdut.cap_r_$half) v(xdut.xhalf_$half.xright.collector4) \
                v(xdut.cap_r_$half) v(vdd)-v(xdut.xhalf_$half.xright.rail)] \
            [list v(xdut.xhalf_$half.collector2x) v(ibias_$half)] \
            [list v(iol_$half) v(xdut.xhalf_$half.xleft.rail)-v(ibias_$half) \
                v(xdut.xhalf_$half.xleft.rail)-v(xdut.cap_l_$half) v(xdut.xhalf_$half.xleft.collector4) \
                v(xdut.cap_l_$half) v(vdd)-v(xdut.xhalf_$half.xleft.rail)]
    }
    set lines [list "set collector_emitter_list = ( [join [lindex $groups 0]] )"]
    foreach group [lrange $groups 1 end] {
        lappend lines "set collector_emitter_list = ( \$collector_emitter_list [join $group] )"
    }
    join $lines \n
}

# Output pins of ptat_bias, one set a section, the first without suffix
proc picotau::bias_pins {plan} {
    set pins {}
    for {set section 1} {$section <= [dict get $plan sections]} {incr section} {
        set suffix [expr {$section == 1 ? "" : "_$section"}]
        foreach pin {isplit ior_p iol_p ibias_p ior_n iol_n ibias_n} {
            lappend pins $pin$suffix
        }
    }
    return $pins
}

proc picotau::bias_unit {} {
    format "sg13_hv_pmos w=%su l=%su ng=1" [number [constant bias_unit_w]] [number [constant bias_unit_l]]
}

# PMOS mirror of the PTAT loop, as many units on each side
proc picotau::bias_reference_lines {plan} {
    set lines {}
    foreach {name drain} {XMref pgate XMstack stack} {
        for {set index 1} {$index <= [dict get $plan bias_units_ref]} {incr index} {
            lappend lines [format "%-11s %-11s %-11s %-11s %-7s %s" $name$index $drain pgate vdd vdd [bias_unit]]
        }
    }
    join $lines \n
}

# Output units on the mirror gate, every pin of every section
proc picotau::bias_output_lines {plan} {
    set counts [dict create isplit bias_units_split ior_p bias_units_or iol_p bias_units_ol ibias_p bias_units_bias \
                    ior_n bias_units_or iol_n bias_units_ol ibias_n bias_units_bias]
    set lines {}
    foreach pin [bias_pins $plan] {
        regsub {_[0-9]+$} $pin {} kind
        for {set index 1} {$index <= [dict get $plan [dict get $counts $kind]]} {incr index} {
            lappend lines [format "%-11s %-11s %-11s %-11s %-7s %s" XM${pin}_$index $pin pgate vdd vdd [bias_unit]]
        }
    }
    join $lines \n
}

# Resistor from the emitter of Q_big to vss: the fixed part, then the bits
# from the top down, each shorted by its switch while the bit is low
proc picotau::ptat_resistor_lines {plan} {
    set device [format "rppd w=%su l=%su b=0" [number [constant rppd_width]] [number [dict get $plan r_segment_um]]]
    set per_lsb [dict get $plan r_segments_lsb]
    set groups [list emitter trim_top [expr {[constant trim_base_lsb] * $per_lsb}] {}]
    for {set bit [expr {[constant trim_bits] - 1}]} {$bit >= 0} {incr bit -1} {
        set from [lindex $groups end-2]
        set to   [expr {$bit == 0 ? "vss" : "trim_tap$bit"}]
        lappend groups $from $to [expr {2 ** $bit * $per_lsb}] $bit
    }
    set lines {}
    set index 0
    foreach {from to count bit} $groups {
        set node $from
        for {set segment 1} {$segment <= $count} {incr segment} {
            incr index
            set next [expr {$segment == $count ? $to : "segment$index"}]
            lappend lines [format "%-11s %-11s %-11s %-11s %s" XR$index $node $next vss $device]
            set node $next
        }
        if {$bit ne ""} {
            lappend lines \
                [format "%-11s %-11s %-11s %-11s %-7s sg13_hv_nmos w=4u l=0.45u ng=1" XMswitch$bit $from gate$bit $to vss] \
                [format "%-11s %-11s %-11s %-11s %-7s sg13_hv_pmos w=1u l=0.45u ng=1" XMinvertp$bit gate$bit trim$bit vdd vdd] \
                [format "%-11s %-11s %-11s %-11s %-7s sg13_hv_nmos w=1u l=0.45u ng=1" XMinvertn$bit gate$bit trim$bit vss vss]
        }
    }
    join $lines \n
}

# Output nets of the device under test in the PTAT benches, every section
proc picotau::bias_output_nets {plan} {
    join [lmap pin [bias_pins $plan] {string cat out_ $pin}]
}

# Trim sources of the start-up bench, held at the nominal code
proc picotau::trim_nominal_sources {} {
    set code [constant trim_nominal_code]
    set lines {}
    for {set bit 0} {$bit < [constant trim_bits]} {incr bit} {
        lappend lines [format "%-11s %-11s %-11s vdd_bias    0       %d" Etrim$bit trim$bit 0 [expr {($code >> $bit) & 1}]]
    }
    join $lines \n
}

# Trim pins driven from the code source at the reference's supply, bit 0
# first. The 0.01 keeps an exact integer code off the floor's edge.
proc picotau::trim_bit_sources {} {
    set lines {}
    for {set bit 0} {$bit < [constant trim_bits]} {incr bit} {
        lappend lines [format "%-11s %-11s %-11s v=v(vdd_bias)*(floor(v(code)/%d + 0.01) - 2*floor(v(code)/%d + 0.01))" \
            Btrim$bit trim$bit 0 [expr {2 ** $bit}] [expr {2 ** ($bit + 1)}]]
    }
    join $lines \n
}

# Replicas of the core's bias-pin inputs as the loads of the ptat benches:
# each pin is a two-V_BE node of its loop, or one V_BE for ibias, at the
# core's unit count, so it sits at the core's voltage and falls to zero
# with its current. The units are npn13G2 of up to ten emitters behind the
# ammeter Vout_PIN.
proc picotau::bias_loads {plan} {
    set shape [dict create isplit {2 units_splitter} ior_p {2 units_right} iol_p {2 units_left} \
                   ibias_p {1 units_left} ior_n {2 units_right} iol_n {2 units_left} ibias_n {1 units_left}]
    set lines {}
    foreach output [bias_pins $plan] {
        regsub {_[0-9]+$} $output {} kind
        lassign [dict get $shape $kind] stages count
        set units [dict get $plan $count]
        lappend lines [format "%-13s %-13s %-13s 0" Vout_$output out_$output load_$output]
        set node load_$output
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set below [expr {$stage == $stages ? "0" : "load_${output}_$stage"}]
            set left $units
            set index 0
            while {$left > 0} {
                set emitters [expr {min(10, $left)}]
                incr index
                lappend lines [format "%-15s %-13s %-13s %-13s 0 npn13G2 Nx=%d selft=0" \
                    XQload_${output}_${stage}_$index $node $node $below $emitters]
                incr left -$emitters
            }
            set node $below
        }
    }
    join $lines \n
}


# Values each output takes, its template, and the unit array it needs
proc picotau::template_values {plan} {
    set values [dict create]
    set prefix [dict create]
    set source [dict create]
    set units [dict get $plan units_splitter]
    dict set values cells/tl_splitter.spice [dict create array tl_npn_array$units]
    dict set prefix cells/tl_splitter.spice [npn_array $units]

    # the leaf lossless cell and the left integrator of the core
    foreach {cell count} {tl_lossless units_leaf_lossless tl_lossless_left units_left} {
        set units [dict get $plan $count]
        dict set values cells/$cell.spice [dict create cell $cell array tl_npn_array$units]
        dict set prefix cells/$cell.spice [npn_array $units]
        dict set source cells/$cell.spice cells/tl_lossless.spice
    }
    # the leaf lossy cell and the right integrator of the core
    foreach {cell count} {tl_lossy units_leaf_lossy tl_lossy_right units_right} {
        set units [dict get $plan $count]
        dict set values cells/$cell.spice [dict create cell $cell array tl_npn_array$units]
        dict set prefix cells/$cell.spice [npn_array $units]
        dict set source cells/$cell.spice cells/tl_lossy.spice
    }

    # PTAT reference and bias mirrors
    set units [dict get $plan units_ptat]
    dict set values cells/ptat_bias.spice [dict create output_pins [join [bias_pins $plan]] \
        reference [bias_reference_lines $plan] resistor [ptat_resistor_lines $plan] \
        outputs [bias_output_lines $plan] array_unit tl_npn_array$units \
        array_big tl_npn_array[expr {[constant ptat_ratio] * $units}]]
    dict set prefix cells/ptat_bias.spice \
        [join [list [npn_array $units] [npn_array [expr {[constant ptat_ratio] * $units}]]] \n\n]

    set units [dict get $plan units_right]
    set pins  [gtrim_pins $plan]
    set flat_pins [ftrim_pins $plan]
    dict set values cells/ap_half.spice [dict create array tl_npn_array$units gtrim_pins $pins \
        ftrim_pins $flat_pins gain_trim [gain_trim_lines $plan] flat_trim [flat_trim_lines $plan] \
        right_w [number [dict get $plan right_fixed_w_um]] copy_w [number [dict get $plan copy_w_um]] \
        feed_w [number [dict get $plan feed_fixed_w_um]] input_w [number [constant feed_w]] \
        feed_l [number [constant feed_l]]]
    dict set prefix cells/ap_half.spice [npn_array $units]
    dict set values cells/allpass_core.spice [dict create capacitors [capacitor_lines $plan] gtrim_pins $pins \
        ftrim_pins $flat_pins]

    # ideal-bias benches of the core
    set bench [dict create bias [core_bias $plan] collector_emitter [collector_emitter_list] \
        gtrim_pins $pins gtrim_sources [gtrim_sources $plan] ftrim_pins $flat_pins ftrim_sources [ftrim_sources $plan]]
    dict set values benches/ac_core.sp [dict merge $bench [dict create f0 [number [dict get $plan f0_hz]] \
        gtrim_mid [dict get $plan gtrim_mid] gtrim_top [dict get $plan gtrim_top] \
        gtrim_slope [number [expr {[dict get $plan gtrim_slope_db] * [dict get $plan gtrim_step]}]] \
        gtrim_step [number [dict get $plan gtrim_step]] \
        gtrim_setting [gtrim_setting $plan] \
        ftrim_mid [dict get $plan ftrim_mid] ftrim_top [dict get $plan ftrim_top] \
        ftrim_step [number [dict get $plan ftrim_step]] ftrim_step_db [number [dict get $plan ftrim_step_db]] \
        ftrim_setting [ftrim_setting $plan]]]
    # The start from zero ramps the supply in 1 us: a step left the first
    # timepoint unsolved at three corners once the flat trim was in.
    dict set values benches/latch_core.sp [dict create bias [core_bias $plan "dc {vdd} pwl(0 0 1u {vdd})"] \
        overload [number [expr {10.0 * [dict get $plan clip_peak_a]}]] \
        gtrim_pins $pins gtrim_sources [gtrim_sources $plan] ftrim_pins $flat_pins ftrim_sources [ftrim_sources $plan]]
    dict set values benches/ladder_core.sp [dict create bias [core_bias $plan] \
        gtrim_pins $pins gtrim_sources [gtrim_sources $plan] ftrim_pins $flat_pins ftrim_sources [ftrim_sources $plan] \
        gtrim_setting [gtrim_setting $plan] ftrim_setting [ftrim_setting $plan] \
        gtrim_step [number [dict get $plan gtrim_step]] ftrim_step [number [dict get $plan ftrim_step]] \
        ladder_codes [ladder_codes $plan] ladder_names [ladder_names $plan]]
    set weights {}
    for {set bit 0} {$bit < [dict get $plan ftrim_bits]} {incr bit} {
        lappend weights "[expr {2 ** $bit}]*v(ftrim$bit)"
    }
    dict set values benches/dr_core.sp [dict merge $bench [dict create \
        thd_start [number [dict get $plan thd_start_a]] ftrim_read "([join $weights " + "])/v(vdd)"]]

    # PTAT benches
    dict set values benches/ptat.sp [dict create share [share_params $plan] loads [bias_loads $plan] \
        units_ol [dict get $plan bias_units_ol] units_or [dict get $plan bias_units_or] \
        units_bias [dict get $plan bias_units_bias] units_split [dict get $plan bias_units_split] \
        trim_base [constant trim_base_lsb] trim_nominal [constant trim_nominal_code] \
        trim_top [expr {2 ** [constant trim_bits] - 1}] i0 [number [dict get $plan i0_a]] \
        trim_bits [trim_bit_sources] dut_outputs [bias_output_nets $plan]]
    dict set values benches/ptat_ladder.sp [dict create loads [bias_loads $plan] \
        trim_base [constant trim_base_lsb] trim_nominal [constant trim_nominal_code] \
        trim_top [expr {2 ** [constant trim_bits] - 1}] \
        trim_bits [trim_bit_sources] dut_outputs [bias_output_nets $plan]]
    dict set values benches/ptat_startup.sp [dict create loads [bias_loads $plan] \
        dut_outputs [bias_output_nets $plan] trim_sources [trim_nominal_sources]]

    set layout [dict create]
    foreach name {units_splitter fold_splitter units_leaf_lossy units_leaf_lossless units_left units_right units_ptat
                  cap_unit_side_um cap_columns cap_rows cap_units_l cap_units_r r_segments} {
        dict set layout $name [number [dict get $plan $name]]
    }
    dict set values layout/params.tcl $layout

    # The behavioural integrators share gm_s = I_0/(n_F V_T). Each takes its
    # drawn capacitor and the device capacitance of its node, and the right
    # one, which runs at I_or, is scaled by I_ol/I_or to the same gm_s.
    dict set values check/allpass_ideal.sp [dict create \
        sections      [dict get $plan sections] \
        delay_s       [number [dict get $plan delay_s]] \
        gm_s          [number [dict get $plan gm_s]] \
        c_left_f      [number [expr {[dict get $plan c_l_f] + [dict get $plan c_device_l_f]}]] \
        c_right_f     [number [expr {([dict get $plan c_r_f] + [dict get $plan c_device_r_f])
                                     * [dict get $plan iol_over_ior]}]] \
        section_chain [section_chain [dict get $plan sections]]]

    # every other output has the template of its own name and no prefix
    foreach name [dict keys $values] {
        if {![dict exists $source $name]} {
            dict set source $name $name
        }
        if {![dict exists $prefix $name]} {
            dict set prefix $name {}
        }
    }
    list $values $prefix $source
}

proc picotau::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Fills every template into memory first, so that one error writes nothing.
proc picotau::emit {plan templates out} {
    lassign [template_values $plan] values prefixes sources
    set found   {}
    set folders [list {}]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        set here [file join $templates $folder]
        foreach path [glob -nocomplain -type f -directory $here *] {
            lappend found [file join $folder [file tail $path]]
        }
        foreach path [glob -nocomplain -type d -directory $here *] {
            lappend folders [file join $folder [file tail $path]]
        }
    }
    set problems {}
    set used [lsort -unique [dict values $sources]]
    foreach name [lsort $found] {
        if {$name ni $used} {
            lappend problems "template $name has no values in the tool"
        }
    }
    set files {}
    foreach name [lsort [dict keys $values]] {
        set template [dict get $sources $name]
        set path [file join $templates $template]
        if {![file readable $path]} {
            lappend problems "template $template is missing"
            continue
        }
        if {[catch {fill [read_file $path] [dict get $values $name] $template} text]} {
            lappend problems $text
            continue
        }
        set comment [expr {[file extension $name] eq ".tcl" ? "#" : "*"}]
        set lines   [split $text \n]
        # after the banner, and after the title line of a deck
        set first   [expr {[string index [lindex $lines 0] 0] eq $comment ? 0 : 1}]
        set banner  [expr {$first + [lsearch -not -regexp [lrange $lines $first end] "^\\$comment"]}]
        set insert  [list "$comment generated by tool/picotau.tcl emit from templates/$template, do not edit"]
        set prefix  [dict get $prefixes $name]
        if {$prefix ne ""} {
            lappend insert "" $prefix
        }
        set text [join [concat [lrange $lines 0 [expr {$banner - 1}]] $insert [lrange $lines $banner end]] \n]
        lappend files $name $text
    }
    if {[llength $problems]} {
        return -code error -errorcode {PICOTAU TEMPLATE} [join $problems \n]
    }

    foreach {name text} $files {
        set path [file join $out $name]
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    dict keys $files
}
