# ------------------------------------------------------------------------------
# irv_tielo.tcl        Tie-low cell, four sites
# ------------------------------------------------------------------------------

irv::begin irv_tielo 4

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Both devices share one gate column near the left edge, with their sources
# strapped to the rails on the left. HIGH joins the MPD drain to the poly
# contact between the diffusions, and L_LO leaves the MNO drain as a bar to
# the right over the empty half of the cell.

# ------------------------------------------------------------------------------
# Devices: VSS | MNO | L_LO  and  VDDH | MPD | HIGH
# ------------------------------------------------------------------------------
irv::transistor n 0.445 0.45 1.42 2.32
irv::transistor p 0.445 0.40 3.56 4.56

# ------------------------------------------------------------------------------
# Gate poly and contact
# ------------------------------------------------------------------------------
irv::rect poly    0.445 2.32  0.845 3.56
irv::rect pc      0.515 2.86  0.675 3.02

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
irv::pin L_LO output 4 0.815 1.585

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------
# Magic puts the end cuts of a tall contact column flush with its ends, so
# the Metal1 over the PMOS contacts runs 0.05 past them (M1.c1).

# HIGH: MPD drain down to the gate contact
irv::rect m1      0.955 2.81  1.115 4.54
irv::rect m1      0.515 2.81  1.115 3.07

# VSS
irv::rect m1      0.175 0     0.335 2.25

# VDDH
irv::rect m1      0.175 3.58  0.335 6.72

irv::rails
irv::wells
