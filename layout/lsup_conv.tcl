# ------------------------------------------------------------------------------
# lsup_conv.tcl        Shared floorplan of converter-1 and converter-2
# ------------------------------------------------------------------------------
# Sourced by layout/irv_lsup_conv1.tcl and layout/irv_lsup_conv2.tcl after they
# set cell, wn, wp, n1_width and p1_gate (A or VSS).

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

namespace eval conv {}

# Each coordinate is an expression in the caller's variables, rounded to 1 nm.
proc conv::at {term} {
    format %.3f [uplevel 1 [list expr $term]]
}

proc conv::draw {layer args} {
    set box {}
    foreach term $args {
        lappend box [format %.3f [uplevel 1 [list expr $term]]]
    }
    irv::rect $layer {*}$box
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# N5 and N2 lie on their side left of the island, so the wn-wide stack sets
# where the island starts. Everything right of the island is placed from the
# right edge, and the cell widens by whole sites when the island moves.
set left_x0   0.31
set left_x1   [expr {$left_x0 + $wn}]
set island_x0 [expr {max(2.42, $left_x1 + 0.62)}]
set island_x1 [expr {$island_x0 + 2.24}]
set inner_x0  [expr {$island_x0 + 0.62}]
set inner_x1  [expr {$island_x1 - 0.62}]
set sites     [expr {int(ceil(($island_x1 + 4.38) / 0.48 - 1e-6))}]
set r         [expr {$sites * 0.48 - 9.12}]

irv::begin $cell $sites
irv::vddl_island $island_x0 0.31 [conv::at {$island_x1}] 3.40

# ------------------------------------------------------------------------------
# N2 and N5, horizontal gates on V01
# ------------------------------------------------------------------------------
# From the bottom: VSS row, N2, V02 row, N5, A row.
conv::draw hvndiff {$left_x0} 0.31 {$left_x1} 2.27
conv::draw hvnfet  {$left_x0} 0.65 {$left_x1} 1.10
conv::draw hvnfet  {$left_x0} 1.48 {$left_x1} 1.93
foreach y {0.38 1.21 2.04} {
    conv::draw hvndc {$left_x0 + 0.07} $y {$left_x1 - 0.07} {$y + 0.16}
}

foreach y {0.65 1.48} {
    conv::draw poly {$left_x0 - 0.18} $y {$left_x0} {$y + 0.45}
    conv::draw poly {$left_x1} $y {$left_x1 + 0.18} {$y + 0.45}
}
conv::draw poly 0.09 0.65 0.24 1.93

# ------------------------------------------------------------------------------
# P1 in the island
# ------------------------------------------------------------------------------
conv::draw hvpdiff {$inner_x0} 0.93 {$inner_x1} 2.01
conv::draw hvpfet  {$inner_x0} 1.27 {$inner_x1} 1.67
conv::draw hvpdc   {$inner_x0 + 0.07} 1.00 {$inner_x1 - 0.07} 1.16
conv::draw hvpdc   {$inner_x0 + 0.07} 1.78 {$inner_x1 - 0.07} 1.94

# island tie
conv::draw hvnsd {$inner_x0} 2.45 {$inner_x1} 2.75
conv::draw hvnsc {$inner_x0 + 0.07} 2.52 {$inner_x1 - 0.07} 2.68

# gate out through the right margin, up to a contact under the A wire for the
# inverter of converter-1 or down to the VSS rail for the pseudo-inverter
conv::draw poly {$inner_x0 - 0.18} 1.27 {$inner_x0} 1.67
conv::draw poly {$inner_x1} 1.27 {$island_x1 + 0.03} 1.67
switch -- $p1_gate {
    A {
        conv::draw poly {$island_x1 - 0.17} 1.67 {$island_x1 + 0.03} 2.905
        conv::draw poly {$island_x1 - 0.22} 2.905 {$island_x1 + 0.08} 3.205
        conv::draw pc   {$island_x1 - 0.15} 2.975 {$island_x1 + 0.01} 3.135
    }
    VSS {
        conv::draw poly {$island_x1 - 0.17} 0.39 {$island_x1 + 0.03} 1.27
        conv::draw poly {$island_x1 - 0.22} 0.09 {$island_x1 + 0.08} 0.39
        conv::draw pc   {$island_x1 - 0.15} 0.16 {$island_x1 + 0.01} 0.32
        conv::draw m1   {$island_x1 - 0.20} 0    {$island_x1 + 0.06} 0.37
    }
    default {
        error "P1's gate must be on A or VSS, not '$p1_gate'"
    }
}

# VDDL strap over source row and tie, Via1 up to the pin
set vddl_track [expr {int(ceil(($inner_x0 + 0.165) / 0.48 - 1e-6))}]
set vddl_x     [expr {$vddl_track * 0.48}]
conv::draw m1   {$inner_x0 + 0.02} 1.73 {$inner_x1 - 0.02} 2.73
irv::via $vddl_x 2.62

# ------------------------------------------------------------------------------
# Pull-down chain: N1, N6, N3, N4
# ------------------------------------------------------------------------------
# Gate left edges and device widths, from the island side. A column between a taller
# and a shorter device keeps its contact within the shorter one, and the taller
# diffusion stops 0.07 short of the shorter gate, whose end cap runs beside it.
set gate_x [list [expr {$r + 5.735}] [expr {$r + 6.565}] [expr {$r + 7.395}] [expr {$r + 8.225}]]
set height [list $n1_width $wn $wn 0.90]
set chain_x0 [expr {$r + 5.395}]
set chain_x1 [expr {$r + 9.015}]

conv::draw hvndiff {$chain_x0} 0.31 {[lindex $gate_x 0]} {0.31 + [lindex $height 0]}
for {set i 0} {$i < 3} {incr i} {
    set x0 [expr {[lindex $gate_x $i] + 0.45}]
    set x1 [lindex $gate_x [expr {$i + 1}]]
    set h0 [lindex $height $i]
    set h1 [lindex $height [expr {$i + 1}]]
    conv::draw hvndiff {$x0} 0.31 {$x1} {0.31 + min($h0, $h1)}
    if {$h0 > $h1} {
        conv::draw hvndiff {$x0} 0.31 {$x1 - 0.07} {0.31 + $h0}
    } elseif {$h1 > $h0} {
        conv::draw hvndiff {$x0 + 0.07} 0.31 {$x1} {0.31 + $h1}
    }
}
conv::draw hvndiff {[lindex $gate_x 3] + 0.45} 0.31 {$chain_x1} {0.31 + [lindex $height 3]}

foreach x $gate_x h $height {
    conv::draw hvnfet {$x} 0.31 {$x + 0.45} {0.31 + $h}
    conv::draw poly   {$x} 0.13 {$x + 0.45} 0.31
}

# contact columns: VSS, V01, V03, VSS, X
set column_bottom {0.38 0.57 0.57 0.38 0.57}
set column_top [list [expr {[lindex $height 0] + 0.24}]]
for {set i 0} {$i < 3} {incr i} {
    lappend column_top [expr {min([lindex $height $i], [lindex $height [expr {$i + 1}]]) + 0.24}]
}
lappend column_top [expr {[lindex $height 3] + 0.24}]
set column_x {}
foreach x $gate_x {
    lappend column_x [expr {$x - 0.27}]
}
lappend column_x [expr {[lindex $gate_x 3] + 0.56}]
foreach x $column_x y0 $column_bottom y1 $column_top {
    conv::draw hvndc {$x} $y0 {$x + 0.16} $y1
}

# A gates joined under the VSS rail
conv::draw poly {[lindex $gate_x 0]} 0.09 {[lindex $gate_x 2] + 0.45} 0.24

# end caps, A contact on N6, N4 gate up to P4
set gate_top [expr {0.31 + [lindex $height 0]}]
conv::draw poly {[lindex $gate_x 0]} $gate_top {[lindex $gate_x 0] + 0.45} {$gate_top + 0.18}
conv::draw poly {[lindex $gate_x 1]} {0.31 + $wn} {[lindex $gate_x 1] + 0.45} 3.205
conv::draw poly {[lindex $gate_x 2]} {0.31 + $wn} {[lindex $gate_x 2] + 0.45} {0.49 + $wn}
conv::draw poly {[lindex $gate_x 3]} 1.21 {[lindex $gate_x 3] + 0.45} 1.39
conv::draw poly {$r + 8.275} 1.39 {$r + 8.675} 3.56
conv::draw pc   {$r + 6.71} 2.975 {$r + 6.87} 3.135
conv::draw pc   {$r + 8.37} 2.495 {$r + 8.53} 2.655

# ------------------------------------------------------------------------------
# P3 and P2, horizontal gates sharing the VDDH row
# ------------------------------------------------------------------------------
# Both latch devices take one 0.30 diffusion column, which keeps the VDDH well
# narrow. From the bottom: V03 row, P3 (gate V02), VDDH row, P2 (gate V03),
# V02 row.
set latch_x0 [expr {$r + 7.16}]
set latch_x1 [expr {$latch_x0 + $wp}]
conv::draw hvpdiff {$latch_x0} 3.56 {$latch_x1} 5.42
conv::draw hvpfet  {$latch_x0} 3.90 {$latch_x1} 4.30
conv::draw hvpfet  {$latch_x0} 4.68 {$latch_x1} 5.08
foreach y {3.63 4.41 5.19} {
    conv::draw hvpdc {$latch_x0 + 0.07} $y {$latch_x1 - 0.07} {$y + 0.16}
}
foreach y {3.90 4.68} {
    conv::draw poly {$latch_x1} $y {$latch_x1 + 0.18} {$y + 0.40}
}
conv::draw poly {$latch_x0 - 0.37} 4.68 {$latch_x0} 5.08
conv::draw pc   {$latch_x0 - 0.30} 4.80 {$latch_x0 - 0.14} 4.96

# ------------------------------------------------------------------------------
# P4, output PMOS over N4
# ------------------------------------------------------------------------------
irv::transistor p [conv::at {$r + 8.275}] 0.40 3.56 5.56 0.11 0 1
conv::draw hvpdc {$r + 8.005} 3.70 {$r + 8.165} 5.49

# ------------------------------------------------------------------------------
# V02 and V01 from the left stack
# ------------------------------------------------------------------------------
# V02 leaves the stack in Metal1, then rises in poly under the A wire and runs
# above the island to become the P3 gate.
conv::draw pc   {$left_x1 + 0.45} 1.21 {$left_x1 + 0.61} 1.37
conv::draw poly {$left_x1 + 0.38} 1.14 {$left_x1 + 0.68} 1.44
conv::draw poly {$left_x1 + 0.38} 1.44 {$left_x1 + 0.58} 3.90
conv::draw poly {$left_x1 + 0.38} 3.90 {$latch_x0} 4.30
conv::draw pc   {$latch_x0 - 0.81} 4.02 {$latch_x0 - 0.65} 4.18
conv::draw m1   0.33 1.21 {$left_x1 + 0.66} 1.37
conv::draw m1   {$latch_x0 - 0.81} 3.97 {$latch_x0 - 0.65} 5.35
conv::draw m1   {$latch_x0 - 0.81} 5.19 {$latch_x1 - 0.02} 5.35

# V01: N2 gate poly to a contact beside P1, drain row, right margin, N1 drain
conv::draw poly {$left_x1} 0.65 {$left_x1 + 1.08} 0.95
conv::draw pc   {$left_x1 + 0.85} 0.72 {$left_x1 + 1.01} 0.88
conv::draw m1   {$left_x1 + 0.85} 0.67 {$left_x1 + 1.01} 0.93
conv::draw m1   {$left_x1 + 0.85} 0.93 {$island_x1 - 0.21} 1.16
conv::draw m1   {$island_x1 - 0.42} 0.93 {$island_x1 - 0.21} 2.68
conv::draw m1   {$island_x1 - 0.42} 2.47 {$r + 6.455} 2.68
conv::draw m1   {$r + 6.295} 0.52 {$r + 6.455} 2.68

# ------------------------------------------------------------------------------
# V03, VDDH and VSS
# ------------------------------------------------------------------------------
conv::draw m1 {$r + 7.125} 0.52 {$r + 7.285} 3.84
conv::draw m1 {$latch_x0 - 0.30} 3.58 {$latch_x1 - 0.02} 3.84
conv::draw m1 {$latch_x0 - 0.30} 3.84 {$latch_x0 - 0.14} 5.01
conv::draw m1 {$r + 7.125} 2.47 {$r + 8.53} 2.68
conv::draw m1 {$r + 8.37} 2.445 {$r + 8.53} 2.705

conv::draw m1 {$latch_x0 + 0.07} 4.36 {$r + 8.165} 4.62
conv::draw m1 {$r + 8.005} 3.65 {$r + 8.165} 6.72

conv::draw m1 0.33 0 {$left_x1 - 0.02} 0.54
conv::draw m1 {$r + 5.465} 0 {$r + 5.625} {[lindex $column_top 0] + 0.05}
conv::draw m1 {$r + 7.955} 0 {$r + 8.115} {[lindex $column_top 3] + 0.05}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# A runs from the N5 source row over the island to the contact on N6.
irv::pin A input 5 0.33 [conv::at {$left_x1 + 0.94}] [list \
    [list [conv::at {$left_x1 + 0.73}] 1.995 [conv::at {$left_x1 + 0.94}] 3.16] \
    [list [conv::at {$left_x1 + 0.73}] 2.95 [conv::at {$r + 6.92}] 3.16]]
irv::pin X output 8 [conv::at {$r + 8.015}] [conv::at {$r + 8.945}] [list \
    [list [conv::at {$r + 8.785}] 0.52 [conv::at {$r + 8.945}] 5.54]]
irv::vddl_pin $vddl_track

irv::rails
irv::wells
