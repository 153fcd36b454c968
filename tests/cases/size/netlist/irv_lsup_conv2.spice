** stand-in for xschem/irv_lsup_conv2.sch, taken from the reference netlists
.subckt irv_lsup_conv2 A X VDDL VDDH VSS
*.PININFO A:I X:O VDDL:B VDDH:B VSS:B
MP1 V01 VSS VDDL VDDL sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MN1 V01 A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MN2 V02 V01 VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MN3 V03 A VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MN5 V02 V01 A VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MN6 V03 A V01 VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MP2 V02 V03 VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MP3 V03 V02 VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MP4 X V03 VDDH VDDH sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
MN4 X V03 VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
.ends
