# ------------------------------------------------------------------------------
# irv_ebufn_2.tcl      Tri-state driver, 2x drive, 12 sites
# ------------------------------------------------------------------------------

namespace eval ebufn {}

# Poly contact centred on (x, y), with its poly pad
proc ebufn::pc {x y} {
    foreach {layer half} {pc 0.08 poly 0.15} {
        irv::rect $layer [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] \
            [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]]
    }
}

irv::begin irv_ebufn_2 12

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Columns from the left: NOR2 with the enable inverter, NAND2, output. MND sits
# over MNT in a second diffusion on the same TE_B gate. MPE sits over MPA in one
# PMOS column, with the poly split between them. The output stands at the right
# end, so nothing has to cross Z:
#   TE_B  MPD to MPT on a poly bar over the PMOS
#   TE    MPT drain to the MPE gate on a second bar over the PMOS
#   A     MNB and MPB to MNA and MPA on a poly bar in the gap
#   NG    NOR2 drains to the MNO gate on a poly bar under the NMOS
# The MNT drain reaches the gap in Metal1 laid over the MNB gate.

# ------------------------------------------------------------------------------
# NMOS: VSS | MND | NG | MNB | VSS | MNE | N1 | MNA | PG  and  VSS | MNO | Z
# NMOS under MND: VSS | MNT | TE
# ------------------------------------------------------------------------------
# The MNT drain runs on under MNB to a contact below its gate. The wide part of
# the NAND2 diffusion starts 0.21 clear of it (Act.b).
irv::rect hvndiff 0.105 1.87  3.595 2.32
irv::rect hvndiff 1.860 1.42  3.595 1.87
irv::rect hvndiff 0.105 1.17  1.650 1.62
irv::rect hvndiff 3.805 0.52  4.935 2.32

irv::rect hvnfet  0.445 1.87  0.895 2.32
irv::rect hvnfet  0.445 1.17  0.895 1.62
irv::rect hvnfet  1.275 1.87  1.725 2.32
irv::rect hvnfet  2.105 1.42  2.555 2.32
irv::rect hvnfet  2.805 1.42  3.255 2.32
irv::rect hvnfet  4.145 0.52  4.595 2.32

# The VSS contacts under the NG and TE runs stop short, to keep their Metal1
# 0.21 and 0.18 below those runs (M1.b).
irv::rect hvndc   0.175 1.94  0.335 2.20
irv::rect hvndc   0.175 1.24  0.335 1.55
irv::rect hvndc   1.005 1.94  1.165 2.25
irv::rect hvndc   1.420 1.24  1.580 1.55
irv::rect hvndc   1.835 1.94  1.995 2.23
irv::rect hvndc   3.365 1.49  3.525 2.25
irv::rect hvndc   3.875 0.59  4.035 2.25
irv::rect hvndc   4.705 0.59  4.865 2.25

# ------------------------------------------------------------------------------
# PMOS: NG | MPD | N2 | MPB | VDDH | MPT | TE  and  PG | MPA | VDDH | MPO | Z | MPO | VDDH
# PMOS over MPA: PG | MPE | VDDH
# ------------------------------------------------------------------------------
# MPA and MPE fill the P+ band exactly (1.0 + 3 x 0.18 + 1.0). Their VDDH side
# is fed through the MPO diffusion, whose contact keeps 0.14 from their gate,
# so that diffusion clears the split poly by 0.07 (Gat.d). Beside the MPO end
# caps the stack diffusions stop at x = 3.935 for the same reason.
irv::rect hvpdiff 0.105 3.70  1.835 5.70
irv::rect hvpdiff 1.835 3.70  2.645 4.70
irv::rect hvpdiff 2.855 3.56  3.935 4.56
irv::rect hvpdiff 2.855 5.10  3.935 6.10
irv::rect hvpdiff 3.665 3.70  5.525 5.70

irv::rect hvpfet  0.445 3.70  0.845 5.70
irv::rect hvpfet  1.095 3.70  1.495 5.70
irv::rect hvpfet  1.905 3.70  2.305 4.70
irv::rect hvpfet  3.195 3.56  3.595 4.56
irv::rect hvpfet  3.195 5.10  3.595 6.10
irv::rect hvpfet  4.005 3.70  4.405 5.70
irv::rect hvpfet  4.785 3.70  5.185 5.70

irv::rect hvpdc   0.175 3.77  0.335 5.63
irv::rect hvpdc   1.605 3.77  1.765 5.63
irv::rect hvpdc   2.415 3.77  2.575 4.63
irv::rect hvpdc   2.925 3.63  3.085 4.49
irv::rect hvpdc   2.925 5.17  3.085 6.03
irv::rect hvpdc   3.735 3.77  3.895 5.63
irv::rect hvpdc   4.515 3.77  4.675 5.63
irv::rect hvpdc   5.295 3.77  5.455 5.63

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------
# TE_B: MNT, MND and MPD in one column, up to the bar over the PMOS
irv::rect poly    0.445 0.99  0.895 1.17
irv::rect poly    0.445 1.62  0.895 1.87
irv::rect poly    0.445 2.32  0.895 2.50
irv::rect poly    0.445 2.50  0.845 3.70
irv::rect poly    0.445 5.70  0.845 6.35

# A: MNB and MPB, down and up to the bar in the gap
irv::rect poly    1.275 1.69  1.725 1.87
irv::rect poly    1.275 2.32  1.725 3.05
irv::rect poly    1.095 2.87  1.495 3.70
irv::rect poly    1.095 5.70  1.495 5.88

# TE_B: MPT, up to the bar
irv::rect poly    1.905 3.52  2.305 3.70
irv::rect poly    1.905 4.70  2.305 6.35

# TE: MNE, with its contact pad above
irv::rect poly    2.105 1.24  2.555 1.42
irv::rect poly    2.105 2.32  2.555 2.50

# A: MNA, down to the pin contact and up to the bar
irv::rect poly    2.805 0.69  3.255 1.42
irv::rect poly    2.805 2.32  3.255 3.05

# A: MPA, down to the bar
irv::rect poly    3.195 2.87  3.595 3.56
irv::rect poly    3.195 4.56  3.595 4.74

# TE: MPE, up to the bar
irv::rect poly    3.195 4.92  3.595 5.10
irv::rect poly    3.195 6.10  3.595 6.35

# PG: both MPO fingers, joined under the PMOS
irv::rect poly    4.005 3.23  5.185 3.52
irv::rect poly    4.005 3.52  4.405 3.70
irv::rect poly    4.785 3.52  5.185 3.70
irv::rect poly    4.005 5.70  4.405 5.88
irv::rect poly    4.785 5.70  5.185 5.88

# NG: MNO, fed from the bar under the NMOS
irv::rect poly    4.145 0.27  4.595 0.52
irv::rect poly    4.145 2.32  4.595 2.50

# A from the NOR2 to the NAND2, in the gap between the rows
irv::rect poly    1.095 2.87  3.595 3.05

# TE_B and TE over the PMOS, 0.07 above the stack diffusion
irv::rect poly    0.445 6.17  2.305 6.35
irv::rect poly    2.485 6.10  2.785 6.17
irv::rect poly    2.485 6.17  3.595 6.35

# NG under the NMOS, 0.07 below the MNO diffusion
irv::rect poly    0.935 0.27  4.595 0.45

# ------------------------------------------------------------------------------
# Poly contacts: NG, A, TE, TE_B, PG, TE
# ------------------------------------------------------------------------------
ebufn::pc 1.085 0.60
ebufn::pc 3.030 0.84
ebufn::pc 2.330 2.54
ebufn::pc 0.670 3.36
ebufn::pc 4.205 3.38
ebufn::pc 2.635 5.95

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
irv::pin A    input    2 2.255 3.505
irv::pin TE_B input    8 0.540 2.065
irv::pin Z    tristate 7 4.175 5.425 {{4.515 2.835 4.675 5.680} {4.705 0.540 4.865 3.045}}

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# NG: MPD drain at the left edge, MND and MNB drains, down to the bar contact
irv::rect m1      0.175 2.46  0.335 5.68
irv::rect m1      0.175 2.46  1.165 2.62
irv::rect m1      1.005 0.52  1.165 2.46
irv::rect m1      0.955 0.52  1.215 0.68

# TE: MNT drain over the MNB gate, MNE gate, MPT drain, up to the bar contact
irv::rect m1      1.420 1.19  1.580 2.46
irv::rect m1      1.420 2.46  2.575 2.62
irv::rect m1      2.415 2.62  2.575 6.08
irv::rect m1      2.555 5.82  2.715 6.08

# PG: MPA and MPE drains, MNA drain, MPO gates
irv::rect m1      2.925 3.30  3.085 6.08
irv::rect m1      2.925 3.30  4.335 3.46
irv::rect m1      3.365 1.44  3.525 3.30

# VSS
irv::rect m1      0.175 0     0.335 2.25
irv::rect m1      1.835 0     1.995 2.28
irv::rect m1      3.875 0     4.035 2.30

# VDDH
irv::rect m1      1.605 3.72  1.765 6.72
irv::rect m1      3.735 3.72  3.895 6.72
irv::rect m1      5.295 3.72  5.455 6.72

irv::rails
irv::wells
