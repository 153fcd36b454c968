# ------------------------------------------------------------------------------
# irv_buf_2.tcl        Buffer, 2x drive, six sites
# ------------------------------------------------------------------------------

irv::begin irv_buf_2 6

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The input stage lies on the left and shares its supply column with the
# output stage on the right, in both rows. The PMOS is pushed to the top of
# its band, so the gap below it holds every crossing: AN runs on a low bar
# from the left edge to its gate contact, A sits above it on a pin bar, and
# X drops to the NMOS drain with its pin bar to the right.

# ------------------------------------------------------------------------------
# NMOS: AN | MN1 | VSS | MN2 | X
# ------------------------------------------------------------------------------
# MN1 is 0.90 tall and MN2 1.80. The tall part starts 0.07 past the end cap
# of MN1 (Gat.d), so the VSS contact keeps 0.14 from that gate.
irv::rect hvndiff 0.135 1.42  2.125 2.32
irv::rect hvndiff 0.995 0.52  2.125 1.42

irv::rect hvnfet  0.475 1.42  0.925 2.32
irv::rect hvnfet  1.335 0.52  1.785 2.32

irv::rect hvndc   0.205 1.49  0.365 2.25
irv::rect hvndc   1.065 0.59  1.225 2.25
irv::rect hvndc   1.895 0.59  2.055 2.25

# ------------------------------------------------------------------------------
# PMOS: AN | MP1 | VDDH | MP2 | X | MP2 | VDDH
# ------------------------------------------------------------------------------
irv::rect hvpdiff 0.135 4.10  2.775 6.10

irv::rect hvpfet  0.475 4.10  0.875 6.10
irv::rect hvpfet  1.255 4.10  1.655 6.10
irv::rect hvpfet  2.035 4.10  2.435 6.10

irv::rect hvpdc   0.205 4.17  0.365 6.03
irv::rect hvpdc   0.985 4.17  1.145 6.03
irv::rect hvpdc   1.765 4.17  1.925 6.03
irv::rect hvpdc   2.545 4.17  2.705 6.03

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------
# A: MN1 and MP1
irv::rect poly    0.475 1.24  0.925 1.42
irv::rect poly    0.475 2.32  0.925 2.50
irv::rect poly    0.475 2.50  0.875 4.10
irv::rect poly    0.475 6.10  0.875 6.28

# AN: MN2 and both MP2 fingers, joined under the PMOS
irv::rect poly    1.335 0.34  1.785 0.52
irv::rect poly    1.335 2.32  1.785 2.50
irv::rect poly    1.255 2.50  1.785 3.92
irv::rect poly    1.785 3.74  2.435 3.92
irv::rect poly    1.255 3.92  1.655 4.10
irv::rect poly    2.035 3.92  2.435 4.10
irv::rect poly    1.255 6.10  1.655 6.28
irv::rect poly    2.035 6.10  2.435 6.28

# ------------------------------------------------------------------------------
# Poly contacts: A, AN
# ------------------------------------------------------------------------------
irv::rect pc      0.595 3.28  0.755 3.44
irv::rect pc      1.395 2.56  1.555 2.72

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
irv::pin A input  8 0.545 1.585
irv::pin X output 7 1.765 2.60 {
    {1.895 0.54  2.055 2.30}
    {1.765 2.30  2.055 3.045}
    {1.765 3.045 1.925 6.08}
}

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# AN: both drains at the left edge, and the bar to the MN2 and MP2 gates
irv::rect m1      0.205 1.44  0.365 6.08
irv::rect m1      0.365 2.51  1.555 2.77

# VSS
irv::rect m1      1.065 0     1.225 2.30

# VDDH
irv::rect m1      0.985 4.12  1.145 6.72
irv::rect m1      2.545 4.12  2.705 6.72

irv::rails
irv::wells
