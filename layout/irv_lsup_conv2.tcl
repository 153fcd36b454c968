# ------------------------------------------------------------------------------
# irv_lsup_conv2.tcl   Converter-2 up-shifter with pseudo-inverter input stage
# ------------------------------------------------------------------------------

set cell     irv_lsup_conv2
set wn       1.05
set wp       0.30
set n1_width 2.00
set p1_gate  VSS

source -encoding utf-8 [file join [file dirname [info script]] lsup_conv.tcl]
