# ------------------------------------------------------------------------------
# irv_lsup_conv1.tcl   Converter-1 up-shifter with inverter input stage
# ------------------------------------------------------------------------------

set cell     irv_lsup_conv1
set wn       1.25
set wp       0.30
set n1_width 0.60
set p1_gate  A

source -encoding utf-8 [file join [file dirname [info script]] lsup_conv.tcl]
