# ------------------------------------------------------------------------------
# irv_inv_1.tcl        Inverter, 1x drive, three sites
# ------------------------------------------------------------------------------

irv::begin irv_inv_1 3

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each pin must reach both interior Metal2 tracks (x = 0.48 and 0.96), so the
# contacts sit at the ends of the diffusions: the output strap runs only
# between the drain contacts, and the input bar crosses the PMOS above it.
irv::transistor n 0.445 0.45 1.42 2.32 0.11 0 0
irv::transistor p 0.445 0.40 3.56 5.56 0.11 0 0

irv::rect hvndc 0.175 1.49 0.335 1.65
irv::rect hvndc 1.005 1.49 1.165 2.25
irv::rect hvpdc 0.175 4.955 0.335 5.49
irv::rect hvpdc 0.955 3.63 1.115 4.285

# gate poly and contact
irv::rect poly 0.445 2.32 0.845 3.56
irv::rect pc   0.515 2.86 0.675 3.02

# ------------------------------------------------------------------------------
# Wiring and pins
# ------------------------------------------------------------------------------
irv::pin A input  11 0.335 1.105 {{0.515 2.81 0.675 4.62}}
irv::pin Y output 5  0.335 1.215 {{0.955 1.44 1.215 4.335}}

irv::rect m1 0.125 0    0.385 1.70
irv::rect m1 0.125 4.905 0.385 6.72

irv::rails
irv::wells
