v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -130 80 -130 {lab=S}
N 120 -180 120 -160 {lab=VDDH}
N 120 -100 120 -80 {lab=SB}
N 120 -130 160 -130 {lab=VDDH}
N 60 130 80 130 {lab=S}
N 120 80 120 100 {lab=SB}
N 120 160 120 180 {lab=VSS}
N 120 130 160 130 {lab=VSS}
N 300 -230 320 -230 {lab=A1}
N 360 -280 360 -260 {lab=VDDH}
N 360 -200 360 -180 {lab=N2}
N 360 -230 400 -230 {lab=VDDH}
N 500 -230 520 -230 {lab=S}
N 560 -280 560 -260 {lab=VDDH}
N 560 -200 560 -180 {lab=N2}
N 560 -230 600 -230 {lab=VDDH}
N 300 -90 320 -90 {lab=A0}
N 360 -140 360 -120 {lab=N2}
N 360 -60 360 -40 {lab=Y}
N 360 -90 400 -90 {lab=VDDH}
N 500 -90 520 -90 {lab=SB}
N 560 -140 560 -120 {lab=N2}
N 560 -60 560 -40 {lab=Y}
N 560 -90 600 -90 {lab=VDDH}
N 300 90 320 90 {lab=A0}
N 360 40 360 60 {lab=Y}
N 360 120 360 140 {lab=N0}
N 360 90 400 90 {lab=VSS}
N 300 190 320 190 {lab=SB}
N 360 140 360 160 {lab=N0}
N 360 220 360 240 {lab=VSS}
N 360 190 400 190 {lab=VSS}
N 500 90 520 90 {lab=A1}
N 560 40 560 60 {lab=Y}
N 560 120 560 140 {lab=N1}
N 560 90 600 90 {lab=VSS}
N 500 190 520 190 {lab=S}
N 560 140 560 160 {lab=N1}
N 560 220 560 240 {lab=VSS}
N 560 190 600 190 {lab=VSS}
N 740 -130 760 -130 {lab=Y}
N 800 -180 800 -160 {lab=VDDH}
N 800 -100 800 -80 {lab=X}
N 800 -130 840 -130 {lab=VDDH}
N 740 130 760 130 {lab=Y}
N 800 80 800 100 {lab=X}
N 800 160 800 180 {lab=VSS}
N 800 130 840 130 {lab=VSS}
T {select inverter} 40 -330 0 0 0.3 0.3 {}
T {AOI22, Y = !(A0 & SB | A1 & S)} 280 -330 0 0 0.3 0.3 {}
T {output inverter} 720 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -130 0 0 {name=MPS
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 130 0 0 {name=MNS
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -230 0 0 {name=MPC
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -230 0 0 {name=MPD
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -90 0 0 {name=MPA
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -90 0 0 {name=MPB
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 90 0 0 {name=MNA
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 190 0 0 {name=MNB
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 90 0 0 {name=MNC
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 190 0 0 {name=MND
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -130 0 0 {name=MPO
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 130 0 0 {name=MNO
l=0.45u
w=0.90u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -120 -80 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -120 -40 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=S}
C {devices/opin.sym} -40 40 0 0 {name=p4 lab=X}
C {devices/iopin.sym} -120 80 0 1 {name=p5 lab=VDDH}
C {devices/iopin.sym} -120 120 0 1 {name=p6 lab=VSS}
N -120 -80 -80 -80 {lab=A0}
N -120 -40 -80 -40 {lab=A1}
N -120 0 -80 0 {lab=S}
N -80 40 -40 40 {lab=X}
N -120 80 -80 80 {lab=VDDH}
N -120 120 -80 120 {lab=VSS}
C {devices/lab_pin.sym} 60 -130 0 0 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l2 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l3 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l4 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 60 130 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 120 80 0 1 {name=l6 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 120 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l9 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 360 -280 0 1 {name=l10 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l11 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l12 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l14 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 560 -180 0 1 {name=l15 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l16 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l17 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l18 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 360 -40 0 1 {name=l19 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 400 -90 0 1 {name=l20 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l21 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 560 -140 0 1 {name=l22 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l24 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 300 90 0 0 {name=l25 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 360 40 0 1 {name=l26 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 360 140 0 1 {name=l27 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 400 90 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 190 0 0 {name=l29 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 360 240 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 190 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 90 0 0 {name=l32 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 560 40 0 1 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 560 140 0 1 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 600 90 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 190 0 0 {name=l36 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 560 240 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 190 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l39 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l40 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l42 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 740 130 0 0 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 800 80 0 1 {name=l44 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 800 180 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 130 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -80 0 1 {name=l47 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} -80 -40 0 1 {name=l48 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -80 0 0 1 {name=l49 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -80 40 0 0 {name=l50 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -80 80 0 1 {name=l51 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -80 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
