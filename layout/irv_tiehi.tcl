# ------------------------------------------------------------------------------
# irv_tiehi.tcl        Tie-high cell, four sites
# ------------------------------------------------------------------------------

irv::begin irv_tiehi 4

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Both devices share one gate column near the left edge, with their sources
# strapped to the rails on the left. LOW joins the MND drain to the poly
# contact between the diffusions, and L_HI leaves the MPO drain as a bar to
# the right over the empty half of the cell.

# ------------------------------------------------------------------------------
# Devices: VSS | MND | LOW  and  VDDH | MPO | L_HI
# ------------------------------------------------------------------------------
irv::transistor n 0.445 0.45 1.87 2.32
irv::transistor p 0.445 0.40 3.56 5.56

# ------------------------------------------------------------------------------
# Gate poly and contact
# ------------------------------------------------------------------------------
irv::rect poly    0.445 2.32  0.845 3.56
irv::rect pc      0.515 2.86  0.675 3.02

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Magic puts the end cuts of a tall contact column flush with its ends, so
# the Metal1 over the PMOS contacts runs 0.05 past them (M1.c1).
irv::pin L_HI output 10 0.815 1.585 {{0.955 3.58 1.115 5.54}}

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# LOW: MND drain up to the gate contact
irv::rect m1      1.005 1.94  1.165 3.07
irv::rect m1      0.515 2.81  1.165 3.07

# VSS
irv::rect m1      0.175 0     0.335 2.25

# VDDH
irv::rect m1      0.175 3.58  0.335 6.72

irv::rails
irv::wells
