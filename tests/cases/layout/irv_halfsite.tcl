# ------------------------------------------------------------------------------
# irv_halfsite.tcl     Layout case with a width of 2.5 sites
# ------------------------------------------------------------------------------

irv::begin irv_halfsite 2.5
irv::rails
irv::wells
