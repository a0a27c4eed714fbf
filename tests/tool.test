# ----------------------------------------------------------------------------
# tool.test    Sizing tool: plans, refusals, templates and trim
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set tool   [file join $root tool picotau.tcl]
set folder [file join $scratch tool]
file delete -force $folder
file mkdir $folder
lappend auto_path [file join $root tool]
package require picotau

# Runs the tool and returns status, stdout and stderr apart.
proc tool {args} {
    set out [file join $::folder stdout.txt]
    set err [file join $::folder stderr.txt]
    set status [catch {exec tclsh $::tool {*}$args > $out 2> $err}]
    list $status [picotau::read_file $out] [string trimright [picotau::read_file $err] \n]
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+= (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc table_rows {output} {
    set rows {}
    set inside 0
    foreach line [split $output \n] {
        if {[string match frequency_hz* $line]} {
            set inside 1
        } elseif {$inside && [llength $line] == 4} {
            lappend rows $line
        }
    }
    return $rows
}

# A refusal: non-zero status, nothing on stdout, one line on stderr
proc refused {result} {
    lassign $result status output error
    list $status [string length $output] [llength [split $error \n]] \
        [string match "picotau: *" $error]
}

set product [tool size --delay 110u --budget 1.5u]
set plan    [figures [lindex $product 1]]

# same plan unrounded, for the 1e-9 rows
set exact   [picotau::plan 110e-6 1.5e-6 1.8 27]

# ----------------------------------------------------------------------------
# 110 us product
# ----------------------------------------------------------------------------

test size-status "the 110 us plan at 1.5 uA is accepted" -body {
    lindex $product 0
} -result 0

test size-f0 "110 us gives f0 = 5012 Hz within 0.2 %" -body {
    near [dict get $plan f0_hz] 5012 [expr {0.002 * 5012}]
} -result 1

test size-taus "tau_l = 55.0 us and tau_r = 18.33 us" -body {
    list [near [dict get $plan tau_l_s] 55.0e-6 0.005e-6] \
         [near [dict get $plan tau_r_s] 18.33e-6 0.005e-6]
} -result {1 1}

test size-ratio "C_l/C_r = 3, I_ol = I_0 and I_or = I_0 over iol_over_ior" -body {
    set current [dict get $exact i0_a]
    list [near [dict get $exact cl_over_cr] 3.0 1e-9] [expr {[dict get $exact i_ol_a] == $current}] \
         [near [expr {[dict get $exact i_or_a] * [dict get $exact iol_over_ior]}] $current [expr {1e-9 * $current}]] \
         [expr {[dict get $exact iol_over_ior] < 1}]
} -result {1 1 1 1}

# tau_r = tau_l/3 with the device capacitance of both nodes
test size-right-ratio "I_or/I_0 gives (C_r + C_device_r) I_ol/I_or = (C_l + C_device_l)/3" -body {
    set right [expr {([dict get $exact c_r_f] + [dict get $exact c_device_r_f]) * [dict get $exact iol_over_ior]}]
    set left  [expr {([dict get $exact c_l_f] + [dict get $exact c_device_l_f]) / 3.0}]
    set taus  [expr {[dict get $exact tau_l_drawn_s] / [dict get $exact tau_r_drawn_s]}]
    list [near [expr {$right / $left}] 1.0 1e-9] [near [expr {$taus / 3.0}] 1.0 1e-9]
} -result {1 1}

# By hand: equation (2) for 110 - 1.898 us, plus 1.898 us at every point,
# gives (86.07 + 1.898) / 110 = 0.8135 at 4 kHz.
test size-shape "the 4 kHz delay is 0.8135 of DC with the node delay" -body {
    list [near [dict get $plan ratio_4k_dc] 0.8135 0.001] \
         [near [dict get $plan delay_dc_s] 110e-6 0.05e-6]
} -result {1 1}

test size-curve "the table holds 53 points, 200 Hz to 4 kHz, the core's gain of 0.977" -body {
    set rows [table_rows [lindex $product 1]]
    list [llength $rows] [lindex $rows 0 0] [expr {[lindex $rows end 0] < 4000}] \
         [expr {[lindex $rows end 1] > [dict get $plan delay_4k_s]}] \
         [lsort -unique [lmap row $rows {lindex $row 2}]]
} -result {53 200 1 1 0.977000}

test size-curve-sections "two sections give the core gain squared" -body {
    set saved [dict get $picotau::constants area_limit]
    dict set picotau::constants area_limit [list 1e9 {}]
    set two [picotau::plan 220e-6 1.5e-6 1.8 27]
    dict set picotau::constants area_limit $saved
    list [dict get $two sections] [near [lindex [dict get $two curve] 0 2] [expr {0.977 ** 2}] 1e-12]
} -result {2 1}

test size-names "every value the plan must print is there" -body {
    set missing {}
    foreach name {sections f0_hz omega0 tau_l_s tau_r_s c_l_f c_r_f cl_over_cr i_ol_a i_or_a
                  iol_over_ior c_device_r_f c_device_l_f tau_l_drawn_s tau_r_drawn_s excess_delay_s
                  i_splitter_a i_bias_a r_ptat_ohm trim_step units_splitter units_left
                  units_right units_ptat iq_a_tt iq_a_worst area_um2 mim_area_um2 dr_db
                  delay_dc_s ratio_4k_dc ratio_4k_200} {
        if {![dict exists $plan $name]} {
            lappend missing $name
        }
    }
    return $missing
} -result {}

# ----------------------------------------------------------------------------
# Models against hand calculations
# ----------------------------------------------------------------------------

# 13 s + 2 b + 4 r + 4 + PTAT + distribution, s = 2 b + 1
# At b = 2/3: 30.333 + 1.333 + 4 r + 4 + 2.222 + 5
test model-current "current coefficient by hand at I_bias = 2/3 I_0, I_or = I_0 and 1.5 I_0" -body {
    set bias     [expr {2.0 / 3.0}]
    set splitter [expr {2.0 * $bias + 1.0}]
    lmap right {1.0 1.5} {
        set hand [expr {13.0 * $splitter + 2.0 * $bias + 4.0 * $right + 4.0 + 2.2222222222 + 5.0}]
        near [picotau::current_coefficient $bias $right] $hand 1e-9
    }
} -result {1 1}

test model-current-default "I_or = I_0 unless given, 46.889 at b = 2/3" -body {
    set bias [expr {2.0 / 3.0}]
    list [expr {[picotau::current_coefficient $bias] == [picotau::current_coefficient $bias 1.0]}] \
         [near [picotau::current_coefficient $bias] 46.8888888889 1e-9]
} -result {1 1}

test model-budget "worst-corner current with margin uses the budget" -body {
    list [near [dict get $plan corner_factor] 1.32 0.005] \
         [near [expr {[dict get $plan iq_a_worst] * 1.1}] 1.5e-6 1e-11]
} -result {1 1}

# C_l is sized for 110 us less the node delay, less the left device
# capacitance, so that the drawn tau_l with both is the design value.
test model-capacitor "C_l by hand from tau_l, I_0, n_F and V_T at 27 C" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set tau_l [expr {(110e-6 - [dict get $plan excess_delay_s]) / 2.0}]
    set hand [expr {$tau_l * [dict get $plan i0_a] / (1.018 * $thermal) - [dict get $plan c_device_l_f]}]
    near [dict get $plan c_l_f] $hand [expr {0.001 * $hand}]
} -result 1

# (3 right + 9 left) units a half, 2 halves
test model-mim "MIM area by hand from the unit side and count" -body {
    set side [dict get $plan cap_unit_side_um]
    set hand [expr {24 * $side ** 2}]
    list [dict get $plan cap_units_r] [dict get $plan cap_units_l] [dict get $plan cap_units] \
         [expr {[dict get $plan mim_area_um2] > $hand}] [expr {[dict get $plan mim_area_um2] < 1.08 * $hand}]
} -result {3 9 24 1 1}

# 1.56 pF of one-V_BE nodes over g_m, on top of equation (2)
test model-excess "excess delay by hand, C n_F V_T / I_0, in the DC delay" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {1.56e-12 * 1.018 * $thermal / [dict get $exact i0_a]}]
    set dc   [expr {2.0 * [dict get $exact tau_l_drawn_s] + $hand}]
    list [near [dict get $exact excess_delay_s] $hand [expr {1e-9 * $hand}]] \
         [near [dict get $exact delay_dc_s] $dc [expr {1e-9 * $dc}]]
} -result {1 1}

test model-range "dynamic range by hand from the reference's 62 dB" -body {
    set current [dict get $plan i0_a]
    set hand [expr {62 + 20 * log10(2.0 / 3 * $current / 20e-9) - 10 * log10($current / 30e-9)}]
    near [dict get $plan dr_db] $hand 0.01
} -result 1

test model-resistor "PTAT resistor by hand, n_F V_T ln 8 / I_0" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set hand [expr {1.018 * $thermal * log(8) / [dict get $plan i0_a]}]
    near [dict get $plan r_ptat_ohm] $hand [expr {2e-5 * $hand}]
} -result 1

test model-units "right loops get 78 units from the 1.8 % flatness sigma" -body {
    list [dict get $plan units_right] [dict get $plan units_left] [dict get $plan units_splitter]
} -result {78 4 4}

test model-bias-raised "a small budget raises I_bias/I_0 until the range reaches 58 dB" -body {
    set small [figures [lindex [tool size --delay 110u --budget 0.55u] 1]]
    list [expr {[dict get $small ibias_over_i0] > 0.7}] [expr {[dict get $small dr_db] >= 58}] \
         [near [dict get $small i_splitter_a] \
              [expr {(2 * [dict get $small ibias_over_i0] + 1) * [dict get $small i0_a]}] 1e-13]
} -result {1 1 1}

# Cell areas of the layout as measured by signoff in this run
test model-area-layout "leaf-cell areas within 5 % of the layout's" -body {
    package require json
    set report [file join $root build signoff delay_line report.json]
    set figures [dict get [json::json2dict [picotau::read_file $report]] figures]
    set errors {}
    foreach cell {tl_splitter tl_lossy tl_lossless} {
        set drawn [dict get $figures $cell.area_um2]
        lappend errors [near [dict get $plan area_${cell}_um2] $drawn [expr {0.05 * $drawn}]]
    }
    return $errors
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

test search-cap-grid "capacitor grid: no spare place first, then the squarer" -body {
    list [picotau::cap_grid 32] [picotau::cap_grid 36] [picotau::cap_grid 30] [picotau::cap_grid 7]
} -result {{8 4} {6 6} {6 5} {4 2}}

test search-fold "npn fold: least area over every divisor of the units" -body {
    set brute {}
    foreach fold {1 2 3 6 13 26 39 78} {
        lappend brute [expr {6.7 * (5 * $fold + 2) + 15.43}] [expr {7.11 * (78 / $fold + 2) + 3.43}]
    }
    set areas [lmap {width height} $brute {expr {$width * $height}}]
    near [picotau::npn_array_area 5 78 15.43] [tcl::mathfunc::min {*}$areas] 1e-6
} -result 1

test search-units "unit counts round up to even and never under 4" -body {
    list [picotau::units_for 0.1 0.1] [picotau::units_for 0.1 0.04] [picotau::units_for 0.1 0.035]
} -result {4 8 10}

# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

test sections-220 "220 us gives two sections" -body {
    picotau::sections 220e-6
} -result 2

test sections-split "120.7 us is one section and 120.8 us two" -body {
    list [picotau::sections 120.7e-6] [picotau::sections 120.8e-6]
} -result {1 2}

test sections-too-long "a delay that needs more than 8 sections is refused" -body {
    refused [tool size --delay 1m --budget 1.5u]
} -result {1 0 1 1}

# The plan of the second product misses the area row with 78-unit right
# loops in each section, listed in signoff/pending.
test sections-220-area "the 220 us plan is refused on area" -body {
    lassign [tool size --delay 220u --budget 1.5u] status output error
    list $status [string match "*predicted area * over the 300000 um2 limit" $error]
} -result {1 1}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

foreach {name arguments} {
    no-delay          {size --budget 1.5u}
    no-budget         {size --delay 110u}
    negative-delay    {size --delay -110u --budget 1.5u}
    zero-delay        {size --delay 0 --budget 1.5u}
    garbled-delay     {size --delay 110us --budget 1.5u}
    nan-delay         {size --delay nan --budget 1.5u}
    negative-budget   {size --delay 110u --budget -1.5u}
    zero-budget       {size --delay 110u --budget 0u}
    garbled-budget    {size --delay 110u --budget 1,5u}
    small-budget      {size --delay 110u --budget 0.2u}
    area              {size --delay 110u --budget 2.2u}
    mim-area          {size --delay 110u --budget 3.2u}
    dynamic-range     {size --delay 440u --budget 1.9u}
    low-supply        {size --delay 110u --budget 1.5u --vdd 1.6}
    high-supply       {size --delay 110u --budget 1.5u --vdd 2.2}
    garbled-supply    {size --delay 110u --budget 1.5u --vdd high}
    hot               {size --delay 110u --budget 1.5u --temp 90}
    unknown-option    {size --delay 110u --budget 1.5u --gain 2}
    no-value          {size --delay 110u --budget}
    unknown-command   {plan --delay 110u --budget 1.5u}
    no-command        {}
    emit-no-out       {emit --delay 110u --budget 1.5u}
} {
    test bad-$name "refused: $arguments" -body {
        refused [tool {*}$arguments]
    } -result {1 0 1 1}
}

# A section shorter than its node delay, or whose C_l would go to the
# device capacitance, is refused; 8 us is planned.
test bad-short-delay "a delay too short for the node delay and device capacitance is refused" -body {
    list [string match "*not above the node delay*" [lindex [tool size --delay 1u --budget 1.5u] 2]] \
         [string match "*leaves no C_l*" [lindex [tool size --delay 5u --budget 1.5u] 2]] \
         [lindex [tool size --delay 8u --budget 1.5u] 0]
} -result {1 1 0}

test bad-messages "each limit names itself" -body {
    lmap arguments {
        {--delay 110u --budget 0.2u} {--delay 110u --budget 2.2u}
        {--delay 110u --budget 3.2u} {--delay 440u --budget 1.9u}
    } {
        lindex [tool size {*}$arguments] 2
    }
} -match glob -result {{*under the 5e-09 A floor} {*predicted area*} {*MIM.gR} {*dynamic range 51.7 dB is under 56 dB*}}

# 299,512 um2 at 2.11 uA, 300,190 um2 at 2.12 uA
test bad-area-just-past "2.14 uA passes the area row and 2.15 uA does not" -body {
    list [lindex [tool size --delay 110u --budget 2.14u] 0] [lindex [tool size --delay 110u --budget 2.15u] 0]
} -result {0 1}

# 3.08 uA stops on the area row, 3.1 uA on MIM.gR at 175,884 um2
test bad-mim-just-past "3.1 uA passes the MIM row and 3.12 uA does not" -body {
    lmap budget {3.1u 3.12u} {
        string match *MIM.gR [lindex [tool size --delay 110u --budget $budget] 2]
    }
} -result {0 1}

test bad-emit-writes-nothing "a refused emit creates no folder" -body {
    set out [file join $folder refused]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 2.6u --out $out] status
    list $status [file exists $out]
} -result {1 0}

# ----------------------------------------------------------------------------
# Trim ladder
# ----------------------------------------------------------------------------

test trim-ends "codes 0, 8 and 15 give 0.724, 1 and 1.241" -body {
    list [near [picotau::trim_factor 0] 0.724 1e-9] [near [picotau::trim_factor 8] 1.0 1e-9] \
         [near [picotau::trim_factor 15] 1.2415 1e-9] [dict get $plan trim_code]
} -result {1 1 1 8}

test trim-step "each code moves the resistor by 3.45 % of nominal" -body {
    near [expr {[picotau::trim_factor 9] - [picotau::trim_factor 8]}] 0.0345 1e-12
} -result 1

foreach code {16 -1 eight 7.5} {
    test trim-bad-$code "trim code $code is refused" -body {
        catch {picotau::trim_factor $code}
    } -result 1
}

# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

test template-fill "placeholders are replaced" -body {
    picotau::fill "a {{first}} b {{second_2}} {{first}}" {first 1 second_2 two}
} -result {a 1 b two 1}

test template-unknown "an unknown name is an error" -body {
    list [catch {picotau::fill "a {{first}} {{third}}" {first 1}} message] $message
} -match glob -result {1 *unknown name 'third'*}

test template-unused "a value left unused is an error" -body {
    list [catch {picotau::fill "a {{first}}" {first 1 second 2}} message] $message
} -match glob -result {1 *value 'second' is not used*}

foreach {name text} {
    open        "a {{first"
    close       "a first}}"
    spaces      "a {{ first }}"
    empty       "a {{}}"
    capital     "a {{First}}"
    dash        "a {{fir-st}}"
    nested      "a {{{{first}}}}"
} {
    test template-malformed-$name "a malformed placeholder is an error: $text" -body {
        list [catch {picotau::fill $text {first 1}} message] [string match *malformed* $message]
    } -result {1 1}
}

proc copy_templates {name} {
    set copy [file join $::folder $name]
    file delete -force $copy
    file copy [file join $::root templates] $copy
    return $copy
}

test template-emit-nothing "a broken template writes no file at all" -body {
    set templates [copy_templates broken]
    set handle [open [file join $templates layout params.tcl] a]
    puts $handle "set extra {{no_such_value}}"
    close $handle
    set out [file join $folder broken_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status output error
    list $status [file exists $out] [string match "*unknown name 'no_such_value'*" $error]
} -result {1 0 1}

test template-emit-stray "a template the tool has no values for is an error" -body {
    set templates [copy_templates stray]
    set handle [open [file join $templates cells tl_other.spice] w]
    puts $handle "* nothing"
    close $handle
    set out [file join $folder stray_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status
    list $status [file exists $out]
} -result {1 0}

test template-emit-top "a file at the top of the template folder is an error too" -body {
    set templates [copy_templates top]
    set handle [open [file join $templates notes.txt] w]
    puts $handle "no values"
    close $handle
    set out [file join $folder top_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status output error
    list $status [file exists $out] [string match "*notes.txt has no values*" $error]
} -result {1 0 1}

test template-emit "emit fills every template and leaves no placeholder" -body {
    set out [file join $folder emitted]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out] status output
    set left 0
    foreach path [split [string trim $output] \n] {
        incr left [regexp {\{\{|\}\}} [picotau::read_file $path]]
    }
    list $status [llength [split [string trim $output] \n]] $left
} -result {0 9 0}

test template-emit-missing "a missing template shared by two outputs fails and writes nothing" -body {
    set templates [copy_templates missing]
    file delete [file join $templates cells tl_lossy.spice]
    set out [file join $folder missing_out]
    file delete -force $out
    lassign [tool emit --delay 110u --budget 1.5u --out $out --templates $templates] status output error
    list $status [file exists $out] [expr {[regexp -all {template cells/tl_lossy.spice is missing} $error] >= 1}]
} -result {1 0 1}

set core [file join $folder core]
file delete -force $core
tool emit --delay 110u --budget 1.5u --out $core

test template-lossy-right "tl_lossy_right and tl_lossy come from one template, 78 and 4 units" -body {
    lmap cell {tl_lossy_right tl_lossy} {
        regexp -all -inline -line {^\.(?:subckt|ends) \S+} [picotau::read_file [file join $core cells $cell.spice]]
    }
} -result {{{.subckt tl_npn_array78} {.ends tl_npn_array78} {.subckt tl_lossy_right} {.ends tl_lossy_right}} {{.subckt tl_npn_array4} {.ends tl_npn_array4} {.subckt tl_lossy} {.ends tl_lossy}}}

# a deck's first line is its title, whatever it holds
test template-bench-title "ac_core keeps its title first and the generated line after the banner" -body {
    set lines [split [picotau::read_file [file join $core benches ac_core.sp]] \n]
    list [lindex $lines 0] [lsearch -all -glob $lines {* generated by *}] \
         [llength [lsearch -all -glob [lrange $lines 1 3] {\**}]]
} -result {{ac_core bench of the ideal-bias all-pass core} 4 3}

test template-no-multiplier "no emitted netlist carries m= on a subcircuit instance" -body {
    set paths [glob -directory $core */*.sp */*.spice]
    set found {}
    foreach path $paths {
        foreach line [split [picotau::read_file $path] \n] {
            if {[string match -nocase x* $line] && [string match -nocase "* m=*" $line]} {
                lappend found $line
            }
        }
    }
    list [llength $paths] $found
} -result {8 {}}

# one cap_cmim a unit: 2 right and 6 left units a half
test template-capacitors "capacitor lines give 2 (C_r + C_l) units on four nodes" -body {
    set lines [split [picotau::capacitor_lines {cap_unit_side_um 50.5 cap_units_r 2 cap_units_l 6}] \n]
    set nodes {}
    foreach line $lines {
        if {[regexp {^XC[rl]_[pn]\d+ +(cap_[rl]_[pn]) +vss +cap_cmim w=50.5u l=50.5u$} $line -> node]} {
            dict incr nodes $node
        }
    }
    list [llength $lines] $nodes
} -result {16 {cap_r_p 2 cap_l_p 6 cap_r_n 2 cap_l_n 6}}

test template-capacitors-missing "a plan without cap_units_r gives no capacitor lines" -body {
    catch {picotau::capacitor_lines {cap_unit_side_um 50.5 cap_units_l 6}}
} -result 1

test template-capacitors-garbled "a count that is not a whole number is an error" -body {
    lmap count {three 2.5 0} {
        list [catch {picotau::capacitor_lines [list cap_unit_side_um 50.5 cap_units_r $count cap_units_l 6]} message] \
             [string match "*not a whole number*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test template-array "the unit array repeats Nx = 1 instances and never uses m=" -body {
    set text [picotau::npn_array 6]
    list [regexp -all -line {^XU\d+ c b e bn npn13G2 Nx=1 selft=0$} $text] [regexp {m=} $text] \
         [regexp -all -line {^\.(subckt|ends) tl_npn_array6} $text]
} -result {6 0 2}

cleanupTests
