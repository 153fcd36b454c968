# ------------------------------------------------------------------------------
# irv_inv_4.tcl        Inverter, 4x drive, eight sites
# ------------------------------------------------------------------------------

irv::begin irv_inv_4 8

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Two NMOS fingers of 1.8 sit under four PMOS fingers of 2.0, with the PMOS
# pushed to the top of its band. The gap between them holds the gate bar with
# the A contact and, above it, the Y bar across the whole cell. Y drops to the
# NMOS drain in the middle, and A takes the gap to its left.
#
# Four PMOS fingers need at least 3.20 of diffusion (Act.c and Cnt.f), and
# 3.42 with all five columns contacted, while seven sites leave only 3.15
# between the side clearances.

# ------------------------------------------------------------------------------
# NMOS: VSS | MN | Y | MN | VSS
# ------------------------------------------------------------------------------
irv::rect hvndiff 0.94  0.52  2.90  2.32

irv::rect hvnfet  1.28  0.52  1.73  2.32
irv::rect hvnfet  2.11  0.52  2.56  2.32

irv::rect hvndc   1.01  0.59  1.17  2.25
irv::rect hvndc   1.84  0.59  2.00  2.25
irv::rect hvndc   2.67  0.59  2.83  2.25

# ------------------------------------------------------------------------------
# PMOS: VDDH | MP | Y | MP | VDDH | MP | Y | MP | VDDH
# ------------------------------------------------------------------------------
irv::rect hvpdiff 0.21  4.10  3.63  6.10

irv::rect hvpfet  0.55  4.10  0.95  6.10
irv::rect hvpfet  1.33  4.10  1.73  6.10
irv::rect hvpfet  2.11  4.10  2.51  6.10
irv::rect hvpfet  2.89  4.10  3.29  6.10

irv::rect hvpdc   0.28  4.17  0.44  6.03
irv::rect hvpdc   1.06  4.17  1.22  6.03
irv::rect hvpdc   1.84  4.17  2.00  6.03
irv::rect hvpdc   2.62  4.17  2.78  6.03
irv::rect hvpdc   3.40  4.17  3.56  6.03

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------
# NMOS end caps, and the gates up to the bar
irv::rect poly    1.28  0.34  1.73  0.52
irv::rect poly    2.11  0.34  2.56  0.52
irv::rect poly    1.28  2.32  1.73  2.79
irv::rect poly    2.11  2.32  2.56  2.79

# bar under the A contact
irv::rect poly    0.55  2.79  3.29  3.09

# PMOS gates down to the bar, and their end caps
irv::rect poly    0.55  3.09  0.95  4.10
irv::rect poly    1.33  3.09  1.73  4.10
irv::rect poly    2.11  3.09  2.51  4.10
irv::rect poly    2.89  3.09  3.29  4.10
irv::rect poly    0.55  6.10  0.95  6.28
irv::rect poly    1.33  6.10  1.73  6.28
irv::rect poly    2.11  6.10  2.51  6.28
irv::rect poly    2.89  6.10  3.29  6.28

irv::rect pc      0.88  2.86  1.04  3.02

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
irv::pin A input  7 0.335 1.66
irv::pin Y output 9 0.335 3.505 {
    {1.84  0.54  2.00  3.885}
    {1.06  3.675 1.22  6.08}
    {2.62  3.675 2.78  6.08}
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
irv::rect m1      1.01  0     1.17  2.30
irv::rect m1      2.67  0     2.83  2.30

# The VDDH columns start 0.235 above the Y bar (M1.b).
irv::rect m1      0.28  4.12  0.44  6.72
irv::rect m1      1.84  4.12  2.00  6.72
irv::rect m1      3.40  4.12  3.56  6.72

irv::rails
irv::wells
