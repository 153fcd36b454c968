# ------------------------------------------------------------------------------
# irv_tap.tcl          Well and substrate ties, four sites
# ------------------------------------------------------------------------------

irv::begin irv_tap 4

# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------
# The NWell tie keeps 0.62 inside the cell's own well on every side (NW.e1),
# because a tap closes every row and has no neighbour on its outer side.
irv::rect hvnsd 0.62 3.56 1.30 6.10
irv::rect hvnsc 0.69 3.63 0.85 6.03
irv::rect hvnsc 1.07 3.63 1.23 6.03
irv::rect m1    0.69 3.58 1.23 6.72

irv::rect hvpsd 0.62 0.31 1.30 2.32
irv::rect hvpsc 0.69 0.38 0.85 2.25
irv::rect hvpsc 1.07 0.38 1.23 2.25
irv::rect m1    0.69 0    1.23 2.30

irv::rails
irv::wells
