# ------------------------------------------------------------------------------
# irv_lowpin.tcl       Layout case with a pin on Metal1 track 1
# ------------------------------------------------------------------------------

irv::begin irv_lowpin 3
irv::pin A input 1 0.09 0.87
irv::rails
irv::wells
