v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -130 80 -130 {lab=TE_B}
N 120 -180 120 -160 {lab=VDDH}
N 120 -100 120 -80 {lab=TE}
N 120 -130 160 -130 {lab=VDDH}
N 160 -130 160 -180 {lab=VDDH}
N 120 -180 160 -180 {lab=VDDH}
N 60 130 80 130 {lab=TE_B}
N 120 80 120 100 {lab=TE}
N 120 160 120 180 {lab=VSS}
N 120 130 160 130 {lab=VSS}
N 160 130 160 180 {lab=VSS}
N 120 180 160 180 {lab=VSS}
N 300 -130 320 -130 {lab=A}
N 360 -180 360 -160 {lab=VDDH}
N 360 -100 360 -80 {lab=PG}
N 360 -130 400 -130 {lab=VDDH}
N 400 -130 400 -180 {lab=VDDH}
N 360 -180 400 -180 {lab=VDDH}
N 500 -130 520 -130 {lab=TE}
N 560 -180 560 -160 {lab=VDDH}
N 560 -100 560 -80 {lab=PG}
N 560 -130 600 -130 {lab=VDDH}
N 600 -130 600 -180 {lab=VDDH}
N 560 -180 600 -180 {lab=VDDH}
N 300 90 320 90 {lab=A}
N 360 40 360 60 {lab=PG}
N 360 120 360 140 {lab=N1}
N 360 90 400 90 {lab=VSS}
N 400 90 400 140 {lab=VSS}
N 300 190 320 190 {lab=TE}
N 360 140 360 160 {lab=N1}
N 360 220 360 240 {lab=VSS}
N 360 190 400 190 {lab=VSS}
N 400 190 400 240 {lab=VSS}
N 360 240 400 240 {lab=VSS}
N 740 -190 760 -190 {lab=A}
N 800 -240 800 -220 {lab=VDDH}
N 800 -160 800 -140 {lab=N2}
N 800 -190 840 -190 {lab=VDDH}
N 840 -190 840 -240 {lab=VDDH}
N 800 -240 840 -240 {lab=VDDH}
N 740 -90 760 -90 {lab=TE_B}
N 800 -140 800 -120 {lab=N2}
N 800 -60 800 -40 {lab=NG}
N 800 -90 840 -90 {lab=VDDH}
N 840 -90 840 -140 {lab=VDDH}
N 740 130 760 130 {lab=A}
N 800 80 800 100 {lab=NG}
N 800 160 800 180 {lab=VSS}
N 800 130 840 130 {lab=VSS}
N 840 130 840 180 {lab=VSS}
N 800 180 840 180 {lab=VSS}
N 940 130 960 130 {lab=TE_B}
N 1000 80 1000 100 {lab=NG}
N 1000 160 1000 180 {lab=VSS}
N 1000 130 1040 130 {lab=VSS}
N 1040 130 1040 180 {lab=VSS}
N 1000 180 1040 180 {lab=VSS}
N 1180 -130 1200 -130 {lab=PG}
N 1240 -180 1240 -160 {lab=VDDH}
N 1240 -100 1240 -80 {lab=Z}
N 1240 -130 1280 -130 {lab=VDDH}
N 1280 -130 1280 -180 {lab=VDDH}
N 1240 -180 1280 -180 {lab=VDDH}
N 1180 130 1200 130 {lab=NG}
N 1240 80 1240 100 {lab=Z}
N 1240 160 1240 180 {lab=VSS}
N 1240 130 1280 130 {lab=VSS}
N 1280 130 1280 180 {lab=VSS}
N 1240 180 1280 180 {lab=VSS}
T {enable inverter} 40 -300 0 0 0.3 0.3 {}
T {NAND2, drives the output PMOS} 280 -300 0 0 0.3 0.3 {}
T {NOR2, drives the output NMOS} 720 -300 0 0 0.3 0.3 {}
T {output stage} 1160 -300 0 0 0.3 0.3 {}
T {TE_B = 1 holds PG at VDDH and NG at VSS,
so both output devices are off} 720 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -130 0 0 {name=MPT
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 130 0 0 {name=MNT
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -130 0 0 {name=MPA
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -130 0 0 {name=MPE
l=0.40u
w=1.0u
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
C {sg13g2_pr/sg13_hv_nmos.sym} 340 190 0 0 {name=MNE
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -190 0 0 {name=MPB
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -90 0 0 {name=MPD
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 130 0 0 {name=MNB
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 130 0 0 {name=MND
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -130 0 0 {name=MPO
l=0.40u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 130 0 0 {name=MNO
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -100 -40 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -100 0 0 0 {name=p2 lab=TE_B}
C {devices/opin.sym} -20 40 0 0 {name=p3 lab=Z}
C {devices/iopin.sym} -100 80 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} -100 120 0 1 {name=p5 lab=VSS}
N -100 -40 -60 -40 {lab=A}
N -100 0 -60 0 {lab=TE_B}
N -60 40 -20 40 {lab=Z}
N -100 80 -60 80 {lab=VDDH}
N -100 120 -60 120 {lab=VSS}
C {devices/lab_pin.sym} 60 -130 0 0 {name=l1 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l2 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l3 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 60 130 0 0 {name=l4 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 120 80 0 1 {name=l5 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 120 180 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l7 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l8 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l9 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l10 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 560 -180 0 1 {name=l11 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 560 -80 0 1 {name=l12 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 400 140 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 90 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 360 40 0 1 {name=l15 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 360 140 0 1 {name=l16 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 300 190 0 0 {name=l17 sig_type=std_logic lab=TE}
C {devices/lab_pin.sym} 360 240 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -190 0 0 {name=l19 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l20 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 800 -140 0 1 {name=l21 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 840 -140 0 1 {name=l22 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 740 -90 0 0 {name=l23 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 800 -40 0 1 {name=l24 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 740 130 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 800 80 0 1 {name=l26 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 800 180 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 130 0 0 {name=l28 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l29 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l31 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l32 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1240 -80 0 1 {name=l33 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l34 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l35 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1240 180 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -60 0 0 1 {name=l38 sig_type=std_logic lab=TE_B}
C {devices/lab_pin.sym} -60 40 0 0 {name=l39 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -60 80 0 1 {name=l40 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -60 120 0 1 {name=l41 sig_type=std_logic lab=VSS}
