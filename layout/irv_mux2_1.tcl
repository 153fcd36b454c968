# ------------------------------------------------------------------------------
# irv_mux2_1.tcl       Two-input multiplexer, 1x drive, 12 sites
# ------------------------------------------------------------------------------

irv::begin irv_mux2_1 12

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Columns from the left: S inverter, AOI22, output inverter. The S gates of the
# inverter and of the AOI22 stand side by side and share one poly contact.
# The AOI22 gates change order between the rows, so A1 crosses from the NMOS
# to the PMOS on a poly jog under Y and A0, and SB reaches its NMOS gate on a
# poly bar under the NMOS. Y joins the output gate over the NMOS diffusion.

# ------------------------------------------------------------------------------
# NMOS: SB | MNS | VSS | MND | N1 | MNC | Y | MNA | N0 | MNB | VSS | MNO | X
# ------------------------------------------------------------------------------
irv::rect hvndiff 0.105 1.87  5.215 2.32
irv::rect hvndiff 0.965 1.42  5.215 1.87

irv::rect hvnfet  0.445 1.87  0.895 2.32
irv::rect hvnfet  1.305 1.42  1.755 2.32
irv::rect hvnfet  2.005 1.42  2.455 2.32
irv::rect hvnfet  2.865 1.42  3.315 2.32
irv::rect hvnfet  3.565 1.42  4.015 2.32
irv::rect hvnfet  4.425 1.42  4.875 2.32

# The VSS contact under the S pin stops at 2.18, and the one under the Y run
# at 1.65, to keep their Metal1 0.18 clear of those wires.
irv::rect hvndc   0.175 1.94  0.335 2.25
irv::rect hvndc   1.035 1.49  1.195 2.18
irv::rect hvndc   2.595 1.49  2.755 2.25
irv::rect hvndc   4.155 1.49  4.315 1.65
irv::rect hvndc   4.985 1.49  5.145 2.25

# ------------------------------------------------------------------------------
# PMOS: SB | MPS | VDDH | MPD | N2 | MPB | Y | MPA | N2 | MPC | VDDH | MPO | X
# ------------------------------------------------------------------------------
# The diffusion steps from 1.0 up to 2.0 at 0.12 right of the MPS end cap
# (Gat.d). The N2 contacts sit high and the Y contact low, so the N2 run
# passes over the Y contact.
irv::rect hvpdiff 0.105 3.70  0.965 4.70
irv::rect hvpdiff 0.965 3.70  5.215 5.70

irv::rect hvpfet  0.445 3.70  0.845 4.70
irv::rect hvpfet  1.305 3.70  1.705 5.70
irv::rect hvpfet  2.085 3.70  2.485 5.70
irv::rect hvpfet  2.865 3.70  3.265 5.70
irv::rect hvpfet  3.645 3.70  4.045 5.70
irv::rect hvpfet  4.425 3.70  4.825 5.70

irv::rect hvpdc   0.175 3.77  0.335 4.63
irv::rect hvpdc   1.035 3.77  1.195 5.63
irv::rect hvpdc   1.815 4.93  1.975 5.63
irv::rect hvpdc   2.595 3.77  2.755 4.55
irv::rect hvpdc   3.375 4.93  3.535 5.63
irv::rect hvpdc   4.155 3.77  4.315 5.63
irv::rect hvpdc   4.985 3.77  5.145 5.63

# ------------------------------------------------------------------------------
# Gate poly
# ------------------------------------------------------------------------------
# S: MNS and MPS, MND and MPD, joined by a bar above the NMOS
irv::rect poly    0.445 1.69  0.895 1.87
irv::rect poly    0.445 2.32  0.895 2.39
irv::rect poly    1.305 1.24  1.755 1.42
irv::rect poly    1.305 2.32  1.755 2.39
irv::rect poly    0.445 2.39  1.755 2.69
irv::rect poly    0.445 2.69  0.845 3.70
irv::rect poly    1.305 2.69  1.705 3.70
irv::rect poly    0.445 4.70  0.845 4.88
irv::rect poly    1.305 5.70  1.705 5.88

# A1: MNC, up to the jog, and MPC
irv::rect poly    2.005 1.24  2.455 1.42
irv::rect poly    2.005 2.32  2.455 2.87
irv::rect poly    2.005 2.87  4.045 3.05
irv::rect poly    3.645 3.05  4.045 3.70
irv::rect poly    3.645 5.70  4.045 5.88

# A0: MNA with its contact above, MPA with its contact below
irv::rect poly    2.865 1.24  3.315 1.42
irv::rect poly    2.865 2.32  3.315 2.69
irv::rect poly    2.865 3.23  3.265 3.70
irv::rect poly    2.865 5.70  3.265 5.88

# SB: MPB with its contact below, MNB down to the bar under the NMOS
irv::rect poly    2.085 3.23  2.485 3.70
irv::rect poly    2.085 5.70  2.485 5.88
irv::rect poly    3.565 2.32  4.015 2.50
irv::rect poly    3.565 1.06  4.015 1.42
irv::rect poly    0.105 0.88  4.015 1.06
irv::rect poly    0.105 0.82  0.405 0.88
irv::rect poly    0.105 1.06  0.405 1.12

# Y: MNO and MPO
irv::rect poly    4.425 1.24  4.875 1.42
irv::rect poly    4.425 2.32  4.875 2.69
irv::rect poly    4.425 2.69  4.825 3.70
irv::rect poly    4.425 5.70  4.825 5.88

# ------------------------------------------------------------------------------
# Poly contacts: SB, S, A0, Y, SB, A0, A1
# ------------------------------------------------------------------------------
irv::rect pc      0.175 0.89  0.335 1.05
irv::rect pc      1.020 2.46  1.180 2.62
irv::rect pc      3.010 2.46  3.170 2.62
irv::rect pc      4.570 2.46  4.730 2.62
irv::rect pc      2.165 3.30  2.325 3.46
irv::rect pc      3.010 3.30  3.170 3.46
irv::rect pc      3.765 3.28  3.925 3.44

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
irv::pin A0 input  6 2.960 3.985 {{3.010 2.415 3.170 3.510}}
irv::pin A1 input  8 3.695 4.465
irv::pin S  input  6 0.815 1.585
irv::pin X  output 8 4.655 5.425 {{4.985 1.440 5.145 5.680}}

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# SB: inverter drains, MNB bar contact, run to the MPB contact
irv::rect m1      0.175 0.84  0.335 4.68
irv::rect m1      0.175 3.30  2.375 3.46

# Y: AOI22 drains, run over the NMOS to the output gate
irv::rect m1      2.595 1.44  2.755 4.60
irv::rect m1      2.595 1.90  4.730 2.10
irv::rect m1      4.570 1.90  4.730 2.67

# N2: the two PMOS contacts, joined above the Y contact
irv::rect m1      1.815 4.88  1.975 5.68
irv::rect m1      3.375 4.88  3.535 5.68
irv::rect m1      1.815 5.47  3.535 5.68

# VSS
irv::rect m1      1.035 0     1.195 2.23
irv::rect m1      4.155 0     4.315 1.70

# VDDH
irv::rect m1      1.035 3.72  1.195 6.72
irv::rect m1      4.155 3.72  4.315 6.72

irv::rails
irv::wells
