# ------------------------------------------------------------------------------
# limits_unknown_key.toml  Limits with an unknown key in a corner
# ------------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ_1p2V_3p3V_25C"
process = "tt"
vdd     = 3.3
temp    = 25
params  = {vddl = 1.2}

[[corner]]
name    = "slow_1p08V_3p0V_125C"
process = "ss"
vdd     = 3.0
temp    = 125
params  = {vddl = 1.08}
vddh    = 3.0

[[corner]]
name    = "skew_1p08V_3p6V_m40C"
process = "sf"
vdd     = 3.6
temp    = -40
params  = {vddl = 1.08}

[[spec]]
name   = "lsup_static_low"
figure = "lsup_static.idd_low_na"
max    = 5
unit   = "nA"
cell   = "irv_lsup_1"
