# ------------------------------------------------------------------------------
# irv_lsup_1.tcl       Level up-converter with a VDDL-off default, 25 sites
# ------------------------------------------------------------------------------

namespace eval lsup {}

# Poly contact centred on (x, y), with its poly pad
proc lsup::pc {x y} {
    foreach {layer half} {pc 0.08 poly 0.15} {
        irv::rect $layer [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] \
            [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]]
    }
}

irv::begin irv_lsup_1 25

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Output stage and latch PMOS on the left, with MNW under MNO. The island
# follows, then the NMOS chain under the leaker. MNW is 3.68 long, so the
# island starts where its diffusion ends plus 0.62, which also leaves the
# latch PMOS column exactly 2.42 clear of it.
irv::vddl_island 4.415 0.31 6.655 3.40

# ------------------------------------------------------------------------------
# Output inverter and latch PMOS
# ------------------------------------------------------------------------------
# MPO
irv::transistor p 0.445 0.40 4.10 6.10

# MP2 below and MP1 above, sourced from the VDDH column of MPO
irv::transistor p 1.255 0.40 3.56 3.86
irv::transistor p 1.255 0.40 5.80 6.10 0.11 0 1

# MNO
irv::transistor n 0.445 0.45 1.42 2.32

# MNW is 3.0 long on purpose, since a short one stopped the latch from
# flipping at sf -40 C. It takes a row of its own under MNO.
irv::transistor n 0.445 3.00 0.45 0.75

# ------------------------------------------------------------------------------
# Input inverter
# ------------------------------------------------------------------------------
# MPI is one 1.0 finger with a horizontal gate. From the bottom: AN row,
# gate, VDDL row, island tie.
irv::rect hvpdiff 5.035 0.93 6.035 2.01
irv::rect hvpfet  5.035 1.27 6.035 1.67
irv::rect hvpdc   5.105 1.00 5.965 1.16
irv::rect hvpdc   5.105 1.78 5.965 1.94

irv::rect poly    4.855 1.27 5.035 1.67
irv::rect poly    6.035 1.27 6.285 1.67

irv::rect hvnsd   5.035 2.45 6.035 2.75
irv::rect hvnsc   5.105 2.52 5.965 2.68

# ------------------------------------------------------------------------------
# NMOS chain: AN | MNI | VSS | MN1 | QB | MN1 | VSS | MN2 | Q | MN2 | VSS
# ------------------------------------------------------------------------------
# MN1 and MN2 are two 1.125 fingers each. MNI is 0.60 and hangs from the top
# of the band, so below its gate the VSS column steps back 0.07 from the end
# cap (Gat.d) and its contacts keep 0.07 inside that step.
irv::rect hvndiff 7.275 1.72  8.135 2.32
irv::rect hvndiff 8.135 1.195 11.755 2.32

irv::rect hvnfet  7.615  1.72  8.065  2.32
foreach x {8.475 9.305 10.135 10.965} {
    irv::rect hvnfet $x 1.195 [format %.3f [expr {$x + 0.45}]] 2.32
}

irv::rect hvndc   7.345 1.79 7.505 2.25
foreach x {8.205 9.035 9.865 10.695 11.525} {
    irv::rect hvndc $x 1.265 [format %.3f [expr {$x + 0.16}]] 2.25
}

# ------------------------------------------------------------------------------
# Leaker MPL: Q | f1 | VDDH | f2 | Q | f3 | VDDH
# ------------------------------------------------------------------------------
# With VDDL at 0 V, MPL leaks Q up against MN2 and MNW then pulls QB down, so
# X settles high at the corners and temperatures of doc/lsup_study.rst section
# 8.4. Fingers of 1.90, 1.95 and 1.95 make exactly 5.80, because three equal
# fingers would be off the grid. The diffusion steps down 0.07 past the short
# first finger (Gat.d), and the VDDH contacts beside it start above the step.
irv::rect hvpdiff 9.255  4.20 10.065 6.10
irv::rect hvpdiff 10.065 4.15 11.895 6.10

irv::rect hvpfet  9.595  4.20 9.995  6.10
irv::rect hvpfet  10.375 4.15 10.775 6.10
irv::rect hvpfet  11.155 4.15 11.555 6.10

irv::rect hvpdc   9.325  4.27 9.485  6.03
irv::rect hvpdc   10.105 4.27 10.265 6.03
irv::rect hvpdc   10.885 4.22 11.045 6.03
irv::rect hvpdc   11.665 4.22 11.825 6.03

# gates joined over the top and tied to VDDH above the first VDDH column
irv::rect poly    9.595  4.02 9.995  4.20
irv::rect poly    10.375 3.97 10.775 4.15
irv::rect poly    11.155 3.97 11.555 4.15
foreach x {9.595 10.375 11.155} {
    irv::rect poly $x 6.10 [format %.3f [expr {$x + 0.40}]] 6.30
}
irv::rect poly    9.995 6.17 11.155 6.30
lsup::pc 10.185 6.32

# ------------------------------------------------------------------------------
# Poly wiring
# ------------------------------------------------------------------------------
# QB: MPO gate down to MNO, over the tops of MPO and MP1
irv::rect poly 0.445 2.50 0.845 3.92
irv::rect poly 0.445 6.17 1.655 6.30
lsup::pc 0.645 3.34

# Q to MP2, up from its gate
irv::rect poly 1.305 4.04 1.605 4.13
lsup::pc 1.455 4.28

# Q to MNW, up beside the latch PMOS
irv::rect poly 2.40 0.93 2.58 4.13
lsup::pc 2.49 4.28

# A: MPI gate up to a run over the chain, which takes MNI and MN1
irv::rect poly 6.105 1.67 6.285 2.39
irv::rect poly 6.105 2.39 9.755 2.52
irv::rect poly 7.615 1.54 8.065 1.72
irv::rect poly 7.615 2.32 8.065 2.39
foreach x {8.475 9.305} {
    irv::rect poly $x 1.015 [format %.3f [expr {$x + 0.45}]] 1.195
    irv::rect poly $x 2.32  [format %.3f [expr {$x + 0.45}]] 2.39
}
irv::rect poly 7.77 2.52 8.07 2.79
lsup::pc 7.92 2.94

# AN: under the chain from the MNI drain to MN2
lsup::pc 7.425 0.85
irv::rect poly 7.575 0.70 11.415 0.835
foreach x {10.135 10.965} {
    irv::rect poly $x 0.835 [format %.3f [expr {$x + 0.45}]] 1.195
    irv::rect poly $x 2.32  [format %.3f [expr {$x + 0.45}]] 2.50
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
irv::pin A input  7 7.055 8.305
irv::pin X output 7 0.175 2.065 {{0.175 1.44 0.335 6.08}}
irv::vddl_pin 11

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# QB: MN1 drains, MNW drain, MP2 drain and the gate poly of MPO, MNO and MP1
irv::rect m1 0.515 3.26 9.195 3.42
irv::rect m1 1.765 3.42 1.925 3.84
irv::rect m1 3.505 0.52 3.765 0.73
irv::rect m1 3.555 0.73 3.715 3.26
irv::rect m1 9.035 1.215 9.195 3.26

# Q: MN2 drains, MPL drains, MP1 drain and the gates of MP2 and MNW
irv::rect m1 1.375 4.15 1.535 4.41
irv::rect m1 1.535 4.20 9.325 4.36
irv::rect m1 1.765 4.36 1.925 6.08
irv::rect m1 9.325 3.70 11.045 3.86
irv::rect m1 9.325 3.86 9.485 6.08
irv::rect m1 10.885 3.86 11.045 6.08
irv::rect m1 10.695 1.215 10.855 3.70

# AN: MPI drain row across to the MNI drain and its poly contact
irv::rect m1 5.055 1.00 7.345 1.16
irv::rect m1 7.345 0.72 7.505 2.30

# VDDL: MPI source row and island tie, with Via1 to the pin
irv::rect m1 5.055 1.73 6.015 2.73
irv::via     5.28 2.62

# VSS
irv::rect m1 0.175  0 0.335  0.73
irv::rect m1 1.005  0 1.165  2.30
irv::rect m1 8.205  0 8.365  2.30
irv::rect m1 9.865  0 10.025 2.30
irv::rect m1 11.525 0 11.685 2.30

# VDDH
irv::rect m1 0.935  3.63 1.195  6.72
irv::rect m1 10.105 4.22 10.265 6.72
irv::rect m1 11.665 4.17 11.825 6.72

irv::rails
irv::wells
