# ----------------------------------------------------------------------------
# tl_splitter.tcl    Translinear class-AB current splitter layout
# ----------------------------------------------------------------------------

set here   [file dirname [info script]]
set output [file join build layout tl_splitter.gds]
source [file join $here lib devices.tcl]
source [file join build delay_line layout params.tcl]

# Magic stays at its prompt after a script error, so a bad unit count
# ends the run with a status instead.
set devices ABCDE
if {[catch {devices::centroid_rows $devices $units(tl_splitter)} rows]} {
    puts stderr "tl_splitter.tcl: $rows"
    exit 1
}

# fold the rows side by side; row r and row r + n/f keep the array
# symmetric under a half turn, so every centroid stays at the centre
set fold $folds(tl_splitter)
if {![string is integer -strict $fold] || $fold < 1 || $units(tl_splitter) % $fold} {
    puts stderr "tl_splitter.tcl: fold '$fold' does not divide $units(tl_splitter) units"
    exit 1
}
set height [expr {$units(tl_splitter) / $fold}]
set folded {}
for {set row 0} {$row < $height} {incr row} {
    set line {}
    for {set block 0} {$block < $fold} {incr block} {
        append line [lindex $rows [expr {$row + $block * $height}]]
    }
    lappend folded $line
}
set rows $folded

# ----------------------------------------------------------------------------
# Array and buses
# ----------------------------------------------------------------------------

devices::begin tl_splitter

set pitch_x  6.7
set pitch_y  7.11
set array    [devices::centroid $rows $pitch_x $pitch_y 0 0]
devices::check_centroid $array $devices

# XQ1 to XQ5 as A to E
set nets [dict create \
    A      {C base1       B base1   E vss} \
    B      {C isplit      B isplit  E base1} \
    C      {C inn         B isplit  E iin} \
    D      {C iin         B iin     E vss} \
    E      {C collector5  B iin     E vss} \
    dummy  {C vss         B vss     E vss}]

set columns [devices::route_buses $array $nets]

# ----------------------------------------------------------------------------
# Guard ring and substrate ties
# ----------------------------------------------------------------------------

lassign [devices::extent $array] left bottom right top
dict for {net column} $columns {
    set left [expr {min($left, [lindex $column 0] - 0.2)}]
}
set ring [devices::guard_ring [expr {$left - 0.6}]   [expr {$bottom - 0.6}] \
                              [expr {$right + 0.6}]  [expr {$top + 0.6}]]
lassign [dict get $ring outer] ring_left ring_bottom ring_right ring_top

devices::array_ties $array [dict get $ring bottom] [dict get $ring top]

set port_y [expr {$ring_bottom - 0.5}]
devices::reach_column [dict get $columns vss] $port_y
devices::via_stack [lindex [dict get $columns vss] 0] [dict get $ring bottom] metal1 metal2

# ----------------------------------------------------------------------------
# Cascode XM5
# ----------------------------------------------------------------------------

# Centred on a unit row, its source and gate wires run on Metal3 between
# the channels, clear of every bus. The half width is the generator's
# outline at W = 10 um.
set mos_half   1.66
set mos_x      [expr {$ring_left - 1.0 - $mos_half}]
set mos_y      [expr {2 * $pitch_y}]
set mos        [devices::mos sg13_hv_nmos XM5 $mos_x $mos_y 10 1]

set source_pin [lindex [dict get $mos S] 0]
set collector5 [dict get $columns collector5]
devices::reach_column $collector5 $mos_y
devices::wire metal3 0.3 $source_pin [list [lindex $collector5 0] $mos_y metal2]

set gate_pin   [lindex [dict get $mos G] 0]
set isplit     [dict get $columns isplit]
set gate_y     [expr {3 * $pitch_y}]
devices::reach_column $isplit $gate_y
devices::wire metal3 0.3 $gate_pin [list [lindex $isplit 0] $gate_y metal2] vertical

set drain_pin  [lindex [dict get $mos D] 0]
set inp_x      [lindex $drain_pin 0]
devices::wire metal3 0.3 $drain_pin [list $inp_x $port_y metal3] vertical

# body to the guard ring
set body_ring  [dict get $mos ring]
devices::wire metal1 0.3 [list [lindex $body_ring 2] $mos_y metal1] \
                         [list [dict get $ring left] $mos_y metal1]

# ----------------------------------------------------------------------------
# Ports and probe labels
# ----------------------------------------------------------------------------

foreach net {iin inn isplit} {
    devices::reach_column [dict get $columns $net] $port_y
}
foreach net {iin inn isplit vss} {
    devices::pin $net [lindex [dict get $columns $net] 0] $port_y metal2 0.3
}
devices::pin inp $inp_x $port_y metal3 0.3

# The vdd port has no device here. Its strip only carries the label.
set vdd_x [expr {$mos_x + 0.7}]
devices::rect metal2 [expr {$vdd_x - 0.15}] [expr {$port_y - 0.15}] \
                     [expr {$vdd_x + 0.15}] [expr {$port_y + 0.85}]
devices::pin vdd $vdd_x $port_y metal2 0.3

foreach net {base1 collector5} {
    lassign [dict get $columns $net] x low
    devices::net_label $net $x [expr {$low + 0.15}] metal2
}

devices::finish $output
quit -noprompt
