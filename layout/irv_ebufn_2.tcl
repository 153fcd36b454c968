# ------------------------------------------------------------------------------
# irv_ebufn_2.tcl      Tri-state driver, 2x drive, 13 sites
# ------------------------------------------------------------------------------

namespace eval ebufn {}

# Poly contact centred on (x, y), with its poly pad
proc ebufn::pc {x y} {
    foreach {layer half} {pc 0.08 poly 0.15} {
        irv::rect $layer [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] \
            [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]]
    }
}

irv::begin irv_ebufn_2 13

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Columns from the left: NOR2, output, NAND2, enable inverter. MNO is one
# 1.8 finger under the first MPO finger. The output sits between the two gates
# that drive it, and Z, NG and PG then leave no Metal1 path past it, so A
# crosses on a poly bar in the gap and TE_B on a poly bar above the PMOS.

# ------------------------------------------------------------------------------
# NMOS: VSS | MND | NG | MNB | VSS | MNO | Z  and  PG | MNA | N1 | MNE | VSS | MNT | TE
# ------------------------------------------------------------------------------
irv::rect hvndiff 0.105 1.87  2.925 2.32
irv::rect hvndiff 1.795 0.52  2.925 1.87
irv::rect hvndiff 3.305 1.42  5.215 2.32
irv::rect hvndiff 5.215 1.87  6.075 2.32

irv::rect hvnfet  0.445 1.87  0.895 2.32
irv::rect hvnfet  1.275 1.87  1.725 2.32
irv::rect hvnfet  2.135 0.52  2.585 2.32
irv::rect hvnfet  3.645 1.42  4.095 2.32
irv::rect hvnfet  4.425 1.42  4.875 2.32
irv::rect hvnfet  5.285 1.87  5.735 2.32

# The VSS contacts under the NG and TE runs stop at 2.23, to keep their
# Metal1 0.18 below those runs (M1.b).
irv::rect hvndc   0.175 1.94  0.335 2.20
irv::rect hvndc   1.005 1.94  1.165 2.25
irv::rect hvndc   1.865 0.59  2.025 2.23
irv::rect hvndc   2.695 0.59  2.855 2.25
irv::rect hvndc   3.375 1.49  3.535 2.25
irv::rect hvndc   4.985 1.49  5.145 2.23
irv::rect hvndc   5.845 1.94  6.005 2.25

# ------------------------------------------------------------------------------
# PMOS: NG | MPD | N2 | MPB | VDDH | MPO | Z | MPO | VDDH | MPA | PG | MPE | VDDH | MPT | TE
# ------------------------------------------------------------------------------
# The diffusion steps from 2.0 down to 1.0 at 0.07 before MPA, clear of its
# end cap (Gat.d), and the VDDH contact beside MPA lies in the short part.
irv::rect hvpdiff 0.105 3.70  3.625 5.70
irv::rect hvpdiff 3.625 3.70  6.025 4.70

irv::rect hvpfet  0.445 3.70  0.845 5.70
irv::rect hvpfet  1.275 3.70  1.675 5.70
irv::rect hvpfet  2.135 3.70  2.535 5.70
irv::rect hvpfet  2.915 3.70  3.315 5.70
irv::rect hvpfet  3.695 3.70  4.095 4.70
irv::rect hvpfet  4.475 3.70  4.875 4.70
irv::rect hvpfet  5.285 3.70  5.685 4.70

irv::rect hvpdc   0.175 3.77  0.335 5.63
irv::rect hvpdc   1.825 3.77  1.985 5.63
irv::rect hvpdc   2.645 3.77  2.805 5.63
irv::rect hvpdc   3.425 3.77  3.585 4.63
irv::rect hvpdc   4.205 3.77  4.365 4.63
irv::rect hvpdc   4.985 3.77  5.145 4.63
irv::rect hvpdc   5.795 3.77  5.955 4.63

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------
# TE_B: MND and MPD, down to the pin contact and up to the bar over the PMOS
irv::rect poly    0.445 1.11  0.895 1.87
irv::rect poly    0.445 2.32  0.895 2.50
irv::rect poly    0.445 2.50  0.845 3.70
irv::rect poly    0.445 5.70  0.845 6.24

# A: MNB and MPB
irv::rect poly    1.275 1.69  1.725 1.87
irv::rect poly    1.275 2.32  1.725 2.50
irv::rect poly    1.275 2.50  1.675 3.70
irv::rect poly    1.275 5.70  1.675 5.88

# NG: MNO, with its contact pad to the left
irv::rect poly    2.135 0.34  2.585 0.52
irv::rect poly    2.135 2.32  2.585 2.69
irv::rect poly    1.905 2.39  2.135 2.69

# PG: both MPO fingers, joined under the PMOS
irv::rect poly    2.135 3.23  3.315 3.52
irv::rect poly    2.135 3.52  2.535 3.70
irv::rect poly    2.915 3.52  3.315 3.70
irv::rect poly    2.135 5.70  2.535 5.88
irv::rect poly    2.915 5.70  3.315 5.88

# A: MNA and MPA
irv::rect poly    3.645 1.24  4.095 1.42
irv::rect poly    3.645 2.32  4.095 2.50
irv::rect poly    3.695 2.50  4.095 3.70
irv::rect poly    3.695 4.70  4.095 4.88

# TE: MNE and MPE
irv::rect poly    4.425 1.24  4.875 1.42
irv::rect poly    4.425 2.32  4.875 2.50
irv::rect poly    4.475 2.50  4.875 3.70
irv::rect poly    4.475 4.70  4.875 4.88

# TE_B: MNT and MPT, up to the bar
irv::rect poly    5.285 1.69  5.735 1.87
irv::rect poly    5.285 2.32  5.735 2.50
irv::rect poly    5.285 2.50  5.685 3.70
irv::rect poly    5.285 4.70  5.685 6.24

# A across the output
irv::rect poly    1.675 2.87  3.695 3.05

# TE_B over the PMOS end caps
irv::rect poly    0.845 6.06  5.285 6.24

# ------------------------------------------------------------------------------
# Poly contacts: TE_B, A, NG, PG, TE
# ------------------------------------------------------------------------------
ebufn::pc 0.670 1.26
ebufn::pc 1.475 3.36
ebufn::pc 2.055 2.54
ebufn::pc 3.315 3.38
ebufn::pc 4.675 2.54

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
irv::pin A    input    8 1.295 2.065
irv::pin TE_B input    3 0.535 1.585
irv::pin Z    tristate 7 2.255 3.025 {{2.645 0.54 2.855 5.68}}

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# NG: MPD drain at the left edge, MNB and MND drains, MNO gate
irv::rect m1      0.175 2.46  0.335 5.68
irv::rect m1      0.175 2.46  2.185 2.62
irv::rect m1      1.005 1.89  1.165 2.46

# PG: MNA drain, MPA and MPE drains, MPO gates
irv::rect m1      3.375 1.44  3.535 3.30
irv::rect m1      3.185 3.30  4.365 3.46
irv::rect m1      4.205 3.46  4.365 4.68

# TE: MNT and MPT drains, MNE and MPE gates
irv::rect m1      5.795 1.89  6.005 4.68
irv::rect m1      4.545 2.46  5.795 2.62

# VSS
irv::rect m1      0.175 0     0.335 2.25
irv::rect m1      1.865 0     2.025 2.28
irv::rect m1      4.985 0     5.145 2.28

# VDDH
irv::rect m1      1.825 3.72  1.985 6.72
irv::rect m1      3.425 3.72  3.585 6.72
irv::rect m1      4.985 3.72  5.145 6.72

irv::rails
irv::wells
