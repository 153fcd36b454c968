# ------------------------------------------------------------------------------
# irv_lsup_dcvs.tcl    DCVS level up-converter, nineteen sites
# ------------------------------------------------------------------------------

set wn 1.75
set wp 0.30

# The pull-downs must end below the AN poly run at y = 2.39, and MP2 must end
# 0.21 below MPO (Act.b).
if {$wn < 0.50 || $wn > 2.00 || $wp < 0.30 || $wp > 0.33} {
    error "irv_lsup_dcvs: wn $wn or wp $wp is outside the drawn range"
}

# ------------------------------------------------------------------------------
# Derived heights
# ------------------------------------------------------------------------------
set n_bottom 0.31
set n_top    [format %.3f [expr {$n_bottom + $wn}]]
set n_cut    [format %.3f [expr {$n_top - 0.07}]]
set n_strap  [format %.3f [expr {$n_top - 0.02}]]
set p_top    [format %.3f [expr {3.56 + $wp}]]
set q_bottom [format %.3f [expr {6.10 - $wp}]]
set q_cut    [format %.3f [expr {$q_bottom + 0.07}]]
set q_cap    [format %.3f [expr {$q_bottom - 0.18}]]
set q_run    [format %.3f [expr {$q_bottom - 0.31}]]

irv::begin irv_lsup_dcvs 19
irv::vddl_island 2.42 0.31 4.66 3.40

# ------------------------------------------------------------------------------
# Input inverter
# ------------------------------------------------------------------------------
# MPI is one 1.0 finger with a horizontal gate, which fits the 1.85 left inside
# the island margins together with its tie. From the bottom: AN row, gate,
# VDDL row, tie.
irv::rect hvpdiff 3.04 0.93 4.04 2.01
irv::rect hvpfet  3.04 1.27 4.04 1.67
irv::rect hvpdc   3.11 1.00 3.97 1.16
irv::rect hvpdc   3.11 1.78 3.97 1.94

irv::rect poly    2.70 1.27 3.04 1.67
irv::rect poly    4.04 1.27 4.22 1.67

# island tie
irv::rect hvnsd   3.04 2.45 4.04 2.75
irv::rect hvnsc   3.11 2.52 3.97 2.68

# MNI
irv::transistor n 0.96 0.45 1.72 2.32

# ------------------------------------------------------------------------------
# Pull-downs and output NMOS
# ------------------------------------------------------------------------------
# MNO
irv::transistor n 5.62  0.45 1.42      2.32

# MN2 and MN1 share the VSS column
irv::transistor n 7.395 0.45 $n_bottom $n_top 0.11 0 1
irv::transistor n 8.225 0.45 $n_bottom $n_top 0.11 1 0

# drain contacts kept 0.52 clear of the VSS rail
irv::rect hvndc   7.125 0.57 7.285 $n_cut
irv::rect hvndc   8.785 0.57 8.945 $n_cut

# ------------------------------------------------------------------------------
# Output PMOS and latch PMOS
# ------------------------------------------------------------------------------
# MPO takes the left column. MP2 sits below and MP1 above on the right, both
# sourced from the VDDH column of MPO, so no two gates are stacked closer than
# Gat.b1 (0.25). MP1 shares the diffusion and the contacts of that column.
irv::transistor p 7.42 0.40 4.10 6.10
irv::transistor p 8.23 0.40 3.56 $p_top
irv::transistor p 8.23 0.40 $q_bottom 6.10 0.11 0 1

# ------------------------------------------------------------------------------
# Poly wiring
# ------------------------------------------------------------------------------
# gate Q of MP2, contacted in the channel
irv::rect poly    8.23 3.19 8.63 3.38
irv::rect pc      8.35 3.26 8.51 3.42

# QB: over the top of MPO and MP1, down to the MNO gate, and to a contact
# beside MP1 that takes the MP2 drain
irv::rect poly    5.62  6.17 8.63 6.30
irv::rect poly    5.62  2.50 5.90 6.17
irv::rect poly    8.23  $q_run 8.80 $q_cap
irv::rect poly    8.67  4.63 8.80 $q_run
irv::rect poly    8.67  4.33 8.97 4.63
irv::rect pc      8.74  4.40 8.90 4.56

# AN to MN2
irv::rect poly    6.10  4.47 6.40 4.77
irv::rect pc      6.17  4.54 6.33 4.70
irv::rect poly    6.25  2.52 6.38 4.47
irv::rect poly    6.25  2.39 7.845 2.52
irv::rect poly    7.395 $n_top 7.845 2.39

# A to MN1
irv::rect poly    6.58  4.895 6.88 5.195
irv::rect pc      6.65  4.965 6.81 5.125
irv::rect poly    6.58  2.86 6.71 4.895
irv::rect poly    6.58  2.73 8.675 2.86
irv::rect poly    8.225 $n_top 8.675 2.73

# A to MPI and MNI
irv::rect poly    2.70  1.67 2.86 4.895
irv::rect poly    2.63  4.895 2.93 5.195
irv::rect pc      2.70  4.965 2.86 5.125
irv::rect poly    0.96  2.72 2.70 2.85
irv::rect poly    0.96  2.50 1.41 2.72

# ------------------------------------------------------------------------------
# Wiring and pins
# ------------------------------------------------------------------------------
irv::pin A input  12 2.65 6.86
irv::pin X output 10 6.115 7.365 {{6.18 1.44 6.34 4.095} {7.15 4.12 7.31 6.08}}
irv::vddl_pin 7

# AN
irv::rect m1      1.52 1.00 1.68 2.30
irv::rect m1      1.68 1.00 4.02 1.16
irv::rect m1      2.20 1.16 2.36 4.54
irv::rect m1      2.20 4.54 6.38 4.70

# Q
irv::rect m1      7.125 0.52 7.29 3.42
irv::rect m1      7.29  3.26 8.56 3.42
irv::rect m1      8.35  3.42 8.51 $q_cut
irv::rect m1      8.35  $q_cut 8.95 6.03

# QB
irv::rect m1      8.785 0.52 8.945 2.56
irv::rect m1      8.74  2.40 8.90 4.61

# VDDL
irv::rect m1      3.06 1.73 4.02 2.73
irv::via          3.36 2.62

# VSS and VDDH
irv::rect m1      0.69  0    0.85  2.30
irv::rect m1      5.35  0    5.51  2.30
irv::rect m1      7.955 0    8.115 $n_strap
irv::rect m1      7.88  3.63 8.17  6.72

irv::rails
irv::wells
