# ------------------------------------------------------------------------------
# limits_no_corner.toml  Limits with spec rows and no corner
# ------------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[spec]]
name   = "lsup_static_low"
figure = "lsup_static.idd_low_na"
max    = 5
unit   = "nA"
cell   = "irv_lsup_1"
