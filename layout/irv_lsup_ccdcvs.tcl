# ------------------------------------------------------------------------------
# irv_lsup_ccdcvs.tcl  CCDCVS level up-converter, twenty-eight sites
# ------------------------------------------------------------------------------

set wn 0.85
set wp 0.30

# Every NMOS hangs from the top of the N+ band, so wn only moves the lower
# ends of MN1 and MN2 and the contacts beside them.
if {$wn < 0.80 || $wn > 2.00 || $wp < 0.30 || $wp > 0.30} {
    error "irv_lsup_ccdcvs: wn $wn or wp $wp is outside the drawn range"
}

namespace eval ccdcvs {}

proc ccdcvs::at {expression} {
    format %.3f [uplevel 1 [list expr $expression]]
}

# Poly contact centred on (x, y) with its poly pad and a Metal1 pad whose
# endcaps run along the given direction (x or y).
proc ccdcvs::pc {x y {endcaps y}} {
    irv::rect pc   [at {$x - 0.08}] [at {$y - 0.08}] [at {$x + 0.08}] [at {$y + 0.08}]
    irv::rect poly [at {$x - 0.15}] [at {$y - 0.15}] [at {$x + 0.15}] [at {$y + 0.15}]
    if {$endcaps eq "y"} {
        irv::rect m1 [at {$x - 0.08}] [at {$y - 0.13}] [at {$x + 0.08}] [at {$y + 0.13}]
    } else {
        irv::rect m1 [at {$x - 0.13}] [at {$y - 0.08}] [at {$x + 0.13}] [at {$y + 0.08}]
    }
}

# Contact column of NMOS diffusion from y0 to y1, left out where the
# diffusion is shorter than one contact.
proc ccdcvs::ndc {x y0 y1} {
    if {$y1 - $y0 >= 0.16 - 1e-6} {
        irv::rect hvndc $x $y0 [at {$x + 0.16}] $y1
    }
}

irv::begin irv_lsup_ccdcvs 28

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Left NMOS pair, VDDL island, then the latch NMOS chain under the PMOS.
set top     2.32
set mn_low  [ccdcvs::at {$top - $wn}]
set island  2.70
set px      [ccdcvs::at {$island + 0.62}]
set chain   7.98
set mp_low  [ccdcvs::at {6.10 - $wp}]

irv::vddl_island $island 0.31 [ccdcvs::at {$island + 4.66}] 3.40

# ------------------------------------------------------------------------------
# Input NMOS: NA | MI2N (N1) | VSS | MI1N (A) | N1
# ------------------------------------------------------------------------------
# The VSS column steps back 0.07 from the end cap of MI1N (Gat.d), so its
# contacts stay above and below that notch.
irv::rect hvndiff 0.12 1.12 1.29 1.47
irv::rect hvndiff 0.12 1.47 1.22 1.72
irv::rect hvndiff 0.12 1.72 2.08 $top
irv::rect hvnfet  0.46 1.12 0.91 $top
irv::rect hvnfet  1.29 1.72 1.74 $top
ccdcvs::ndc 0.19 1.19 2.25
ccdcvs::ndc 1.02 1.19 1.40
ccdcvs::ndc 1.02 1.79 2.25
ccdcvs::ndc 1.85 1.79 2.25

# MI2N gate up to its N1 contact, MI1N gate joined to the A poly
irv::rect poly 0.46 0.94 0.91 2.69
irv::rect pc   0.605 2.46 0.765 2.62
irv::rect poly 1.29 1.54 1.74 2.64
irv::rect poly 1.74 2.50 2.40 2.64

# ------------------------------------------------------------------------------
# VDDL island
# ------------------------------------------------------------------------------
# Four gate columns over two rows. Top row, 1.0 wide fingers:
#   VDDL | MI2P (N1) | NA | MI2P (N1) | VDDL | MI3P (A) | NB | MI3P (A) | VDDL
# Bottom row under the A columns, 0.5 wide fingers of MI1P:
#   VDDL | MI1P (A) | N1 | MI1P (A) | VDDL
# The tie sits under the N1 columns.
set k0 [ccdcvs::at {$px + 0.07}]
set k1 [ccdcvs::at {$px + 0.85}]
set k2 [ccdcvs::at {$px + 1.63}]
set k3 [ccdcvs::at {$px + 2.41}]
set k4 [ccdcvs::at {$px + 3.19}]
set px1 [ccdcvs::at {$px + 3.42}]

irv::rect hvpdiff $px 1.78 $px1 2.78
irv::rect hvpdiff [ccdcvs::at {$px + 1.56}] 0.93 $px1 1.43
foreach offset {0.34 1.12 1.90 2.68} {
    set gate [ccdcvs::at {$px + $offset}]
    irv::rect hvpfet $gate 1.78 [ccdcvs::at {$gate + 0.40}] 2.78
}
foreach offset {1.90 2.68} {
    set gate [ccdcvs::at {$px + $offset}]
    irv::rect hvpfet $gate 0.93 [ccdcvs::at {$gate + 0.40}] 1.43
}
foreach column [list $k0 $k1 $k2 $k3 $k4] {
    irv::rect hvpdc $column 1.85 [ccdcvs::at {$column + 0.16}] 2.71
}
irv::rect hvpdc $k2 1.00 [ccdcvs::at {$k2 + 0.16}] 1.36
irv::rect hvpdc $k3 1.00 [ccdcvs::at {$k3 + 0.16}] 1.16
irv::rect hvpdc $k4 1.00 [ccdcvs::at {$k4 + 0.16}] 1.36

# island tie
irv::rect hvnsd $px 0.93 [ccdcvs::at {$px + 1.18}] 1.23
irv::rect hvnsc $k0 1.00 [ccdcvs::at {$px + 1.11}] 1.16

# N1 gates, joined over the top row
set c1 [ccdcvs::at {$px + 0.34}]
set c2 [ccdcvs::at {$px + 1.12}]
irv::rect poly $c1 1.60 [ccdcvs::at {$c1 + 0.40}] 3.27
irv::rect poly $c2 1.60 [ccdcvs::at {$c2 + 0.40}] 2.96
irv::rect poly $c1 2.85 [ccdcvs::at {$c2 + 0.40}] 3.00
irv::rect pc   [ccdcvs::at {$c1 + 0.12}] 3.04 [ccdcvs::at {$c1 + 0.28}] 3.20

# A gates, fed by a poly bar under the island from the right gap to the left gap
set c3 [ccdcvs::at {$px + 1.90}]
set c4 [ccdcvs::at {$px + 2.68}]
irv::rect poly $c3 0.75 [ccdcvs::at {$c3 + 0.40}] 2.96
irv::rect poly $c4 0.75 [ccdcvs::at {$c4 + 0.40}] 2.96
irv::rect poly 2.22 0.62 7.53 0.80
irv::rect poly 2.22 0.80 2.40 2.50
ccdcvs::pc 7.68 0.71

# ------------------------------------------------------------------------------
# Latch NMOS chain
# ------------------------------------------------------------------------------
# NA | MN3 (QB) | Q | MN2 (NB) | VSS | MN1 (NA) | QB | MN4 (Q) | NB | MI3N (A)
#    | VSS | MI4N (QB) | X
# Contact columns beside a shorter gate step back 0.07 from its end cap.
set g0 [ccdcvs::at {$chain + 0.34}]
set g1 [ccdcvs::at {$g0 + 0.83}]
set g2 [ccdcvs::at {$g1 + 0.83}]
set g3 [ccdcvs::at {$g2 + 0.83}]
set g4 [ccdcvs::at {$g3 + 0.83}]
set g5 [ccdcvs::at {$g4 + 0.83}]
set chain_end [ccdcvs::at {$g5 + 0.79}]

irv::rect hvndiff $chain 1.72 $chain_end $top
if {$mn_low < 1.47 - 1e-6} {
    irv::rect hvndiff [ccdcvs::at {$g0 + 0.45}] $mn_low $g3 1.47
}
irv::rect hvndiff [ccdcvs::at {$g0 + 0.52}] [ccdcvs::at {max($mn_low, 1.47)}] [ccdcvs::at {$g3 - 0.07}] 1.72
irv::rect hvndiff [ccdcvs::at {$g3 + 0.45}] 1.12 [ccdcvs::at {$g5 - 0.07}] 1.47
irv::rect hvndiff [ccdcvs::at {$g3 + 0.52}] 1.47 $g5 1.72
irv::rect hvndiff [ccdcvs::at {$g5 - 0.07}] 1.42 $g5 1.47
irv::rect hvndiff $g5 1.42 $chain_end 1.72

irv::rect hvnfet $g0 1.72 [ccdcvs::at {$g0 + 0.45}] $top
irv::rect hvnfet $g1 $mn_low [ccdcvs::at {$g1 + 0.45}] $top
irv::rect hvnfet $g2 $mn_low [ccdcvs::at {$g2 + 0.45}] $top
irv::rect hvnfet $g3 1.72 [ccdcvs::at {$g3 + 0.45}] $top
irv::rect hvnfet $g4 1.12 [ccdcvs::at {$g4 + 0.45}] $top
irv::rect hvnfet $g5 1.42 [ccdcvs::at {$g5 + 0.45}] $top

set low_cut [ccdcvs::at {max($mn_low + 0.07, 0.57)}]
set n0 [ccdcvs::at {$chain + 0.07}]
set n1 [ccdcvs::at {$g0 + 0.56}]
set n2 [ccdcvs::at {$g1 + 0.56}]
set n3 [ccdcvs::at {$g2 + 0.56}]
set n4 [ccdcvs::at {$g3 + 0.56}]
set n5 [ccdcvs::at {$g4 + 0.56}]
set n6 [ccdcvs::at {$g5 + 0.56}]
ccdcvs::ndc $n0 1.79 2.25
ccdcvs::ndc $n1 1.79 2.25
ccdcvs::ndc $n1 $low_cut 1.40
ccdcvs::ndc $n2 [ccdcvs::at {$mn_low + 0.07}] 2.25
ccdcvs::ndc $n3 1.79 2.25
ccdcvs::ndc $n3 $low_cut 1.40
ccdcvs::ndc $n4 1.79 2.25
ccdcvs::ndc $n4 1.19 1.40
ccdcvs::ndc $n5 1.49 2.25
ccdcvs::ndc $n6 1.49 2.25

# gate stubs; MN3, MN1 and MN4 switch to Metal1 just above the band
irv::rect poly $g0 1.54 [ccdcvs::at {$g0 + 0.45}] 2.69
irv::rect poly $g1 [ccdcvs::at {$mn_low - 0.18}] [ccdcvs::at {$g1 + 0.45}] 3.355
irv::rect poly $g2 [ccdcvs::at {$mn_low - 0.18}] [ccdcvs::at {$g2 + 0.45}] 2.69
irv::rect poly $g3 1.54 [ccdcvs::at {$g3 + 0.45}] 2.69
irv::rect poly $g4 0.94 [ccdcvs::at {$g4 + 0.45}] 2.50
irv::rect poly [ccdcvs::at {$g4 + 0.16}] 2.50 [ccdcvs::at {$g4 + 0.29}] 4.15
irv::rect poly $g5 1.24 [ccdcvs::at {$g5 + 0.45}] 3.95
foreach gate [list $g0 $g2 $g3] {
    set x [ccdcvs::at {$gate + 0.225}]
    irv::rect pc [ccdcvs::at {$x - 0.08}] 2.46 [ccdcvs::at {$x + 0.08}] 2.62
}

# ------------------------------------------------------------------------------
# PMOS: MP2 and MP1 on the top of the band, MI4P over MI4N
# ------------------------------------------------------------------------------
# QB | MP2 (Q) | VDDH | MP1 (QB) | Q
set p1 10.395
set p2 [ccdcvs::at {$p1 + 0.78}]
irv::transistor p $p1 0.40 $mp_low 6.10
irv::transistor p $p2 0.40 $mp_low 6.10
irv::transistor p $g5 0.40 4.10 6.10

# MP1 gate over the tops of the diffusions to the MI4P gate
irv::rect poly $p2 6.17 [ccdcvs::at {$g5 + 0.40}] 6.30

# MP2 gate down to the Q poly, MP1 gate down to its QB contact
irv::rect poly $p1 4.415 [ccdcvs::at {$p1 + 0.40}] [ccdcvs::at {$mp_low - 0.18}]
irv::rect poly $p2 4.81 [ccdcvs::at {$p2 + 0.40}] [ccdcvs::at {$mp_low - 0.18}]

# ------------------------------------------------------------------------------
# Poly lines over the latch
# ------------------------------------------------------------------------------
# The contact columns rise in Metal1, so the runs across the chain are poly,
# from the bottom NB, NA, A and Q, with QB in Metal1 above them.
set x_q0 [ccdcvs::at {$n1 + 0.08}]
set x_q1 [ccdcvs::at {$g3 + 0.225}]
set x_q2 [ccdcvs::at {$p2 + 0.59}]
set x_nb [ccdcvs::at {$n4 + 0.08}]
set x_na [ccdcvs::at {$g2 + 0.225}]
set x_qb [ccdcvs::at {$p2 + 0.20}]

irv::rect poly [ccdcvs::at {$k3 - 0.07}] 3.225 [ccdcvs::at {$x_nb + 0.15}] 3.355
ccdcvs::pc [ccdcvs::at {$k3 + 0.08}] 3.29
ccdcvs::pc $x_nb 3.29

irv::rect poly 7.05 3.625 [ccdcvs::at {$x_na + 0.15}] 3.755
ccdcvs::pc 7.20 3.69 x
ccdcvs::pc [ccdcvs::at {$n0 + 0.08}] 3.69
ccdcvs::pc $x_na 3.69

irv::rect poly 7.53 4.02 [ccdcvs::at {$g4 + 0.29}] 4.15
ccdcvs::pc 7.68 4.095

irv::rect poly [ccdcvs::at {$x_q0 - 0.15}] 4.415 [ccdcvs::at {$x_q2 + 0.15}] 4.545
ccdcvs::pc $x_q0 4.48
ccdcvs::pc $x_q1 4.48
irv::rect poly [ccdcvs::at {$p1 + 0.40}] 4.415 [ccdcvs::at {$x_q1 - 0.15}] 4.63
ccdcvs::pc $x_q2 4.48

ccdcvs::pc $x_qb 4.96

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# A drops in the right gap from its poly line to the bar under the island.
irv::pin A input 12 7.055 7.785 {{7.575 0.58 7.785 5.145}}

set x_x0 [ccdcvs::at {$g5 + 0.51}]
set x_x1 [ccdcvs::at {$n6 + 0.16}]
irv::pin X output 8 12.335 $x_x1 [list [list $x_x0 1.44 $x_x1 6.08]]

irv::vddl_pin 7

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# VDDL: tie, contact columns, strap between the rows and Via1 to the pin
irv::rect m1 [ccdcvs::at {$px + 0.02}] 0.95 [ccdcvs::at {$px + 1.16}] 1.21
irv::rect m1 $k0 0.95 [ccdcvs::at {$k0 + 0.16}] 2.76
irv::rect m1 $k2 0.95 [ccdcvs::at {$k2 + 0.16}] 2.76
irv::rect m1 $k4 0.95 [ccdcvs::at {$k4 + 0.16}] 2.76
irv::rect m1 $k0 1.41 [ccdcvs::at {$k4 + 0.16}] 1.62
irv::rect m1 3.215 2.565 [ccdcvs::at {$k0 + 0.16}] 2.775
irv::via 3.36 2.67

# N1: MI1P drain under the island to MI1N, the MI2N gate and the MI2P gates
irv::rect m1 $k3 0.52 [ccdcvs::at {$k3 + 0.16}] 1.21
irv::rect m1 1.85 0.52 [ccdcvs::at {$k3 + 0.16}] 0.68
irv::rect m1 1.85 0.52 2.01 3.20
irv::rect m1 0.605 2.48 2.01 2.64
irv::rect m1 0.605 2.41 0.765 2.67
irv::rect m1 1.85 3.04 [ccdcvs::at {$c1 + 0.33}] 3.20

# NA: island, MI2N drain, MN3 source and the MN1 gate
irv::rect m1 0.19 1.14 0.35 3.77
irv::rect m1 0.19 3.61 7.33 3.77
irv::rect m1 $k1 1.80 [ccdcvs::at {$k1 + 0.16}] 3.77
irv::rect m1 $n0 1.74 [ccdcvs::at {$n0 + 0.16}] 3.82
irv::rect m1 [ccdcvs::at {$x_na - 0.08}] 2.41 [ccdcvs::at {$x_na + 0.08}] 3.82

# NB: MI3P drains and the MN4 source
irv::rect m1 $k3 1.80 [ccdcvs::at {$k3 + 0.16}] 3.42
irv::rect m1 $n4 1.14 [ccdcvs::at {$n4 + 0.16}] 3.42

# Q
irv::rect m1 $n1 [ccdcvs::at {$low_cut - 0.05}] [ccdcvs::at {$n1 + 0.16}] 4.61
irv::rect m1 [ccdcvs::at {$x_q1 - 0.08}] 2.41 [ccdcvs::at {$x_q1 + 0.08}] 4.61
irv::rect m1 [ccdcvs::at {$x_q2 - 0.08}] 4.35 [ccdcvs::at {$x_q2 + 0.08}] 6.08

# QB
set x_g0 [ccdcvs::at {$g0 + 0.225}]
irv::rect m1 [ccdcvs::at {$x_g0 - 0.08}] 2.41 [ccdcvs::at {$x_g0 + 0.08}] 5.04
irv::rect m1 $n3 [ccdcvs::at {$low_cut - 0.05}] [ccdcvs::at {$n3 + 0.16}] 5.04
irv::rect m1 [ccdcvs::at {$x_g0 - 0.08}] 4.88 [ccdcvs::at {$x_qb + 0.08}] 5.04
irv::rect m1 [ccdcvs::at {$p1 - 0.27}] 4.88 [ccdcvs::at {$p1 - 0.11}] 6.08

# VSS and VDDH
irv::rect m1 1.02 0 1.18 2.30
irv::rect m1 $n2 0 [ccdcvs::at {$n2 + 0.16}] 2.30
irv::rect m1 $n5 0 [ccdcvs::at {$n5 + 0.16}] 2.30
irv::rect m1 [ccdcvs::at {$p1 + 0.51}] 5.82 [ccdcvs::at {$p1 + 0.67}] 6.72
irv::rect m1 [ccdcvs::at {$g5 - 0.27}] 4.12 [ccdcvs::at {$g5 - 0.11}] 6.72

irv::rails
irv::wells
