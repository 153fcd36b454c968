v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -220 120 -220 {lab=VDDL}
N 120 -220 160 -220 {lab=VDDL}
N 160 -220 260 -220 {lab=VDDL}
N 260 -220 300 -220 {lab=VDDL}
N 300 -220 500 -220 {lab=VDDL}
N 500 -220 540 -220 {lab=VDDL}
N 0 -260 820 -260 {lab=VDDH}
N 820 -260 860 -260 {lab=VDDH}
N 860 -260 980 -260 {lab=VDDH}
N 980 -260 1020 -260 {lab=VDDH}
N 1020 -260 1260 -260 {lab=VDDH}
N 1260 -260 1300 -260 {lab=VDDH}
N 0 220 120 220 {lab=VSS}
N 120 220 160 220 {lab=VSS}
N 160 220 260 220 {lab=VSS}
N 260 220 300 220 {lab=VSS}
N 300 220 500 220 {lab=VSS}
N 500 220 540 220 {lab=VSS}
N 540 220 720 220 {lab=VSS}
N 720 220 820 220 {lab=VSS}
N 820 220 860 220 {lab=VSS}
N 860 220 980 220 {lab=VSS}
N 980 220 1020 220 {lab=VSS}
N 1020 220 1160 220 {lab=VSS}
N 1160 220 1260 220 {lab=VSS}
N 1260 220 1300 220 {lab=VSS}
N 0 0 80 0 {lab=A}
N 80 -130 80 0 {lab=A}
N 80 0 80 130 {lab=A}
N 120 -220 120 -160 {lab=VDDL}
N 120 -130 160 -130 {lab=VDDL}
N 160 -220 160 -130 {lab=VDDL}
N 120 160 120 220 {lab=VSS}
N 120 130 160 130 {lab=VSS}
N 160 130 160 220 {lab=VSS}
N 120 -100 120 0 {lab=N1}
N 120 0 120 100 {lab=N1}
N 120 0 180 0 {lab=N1}
N 180 0 220 0 {lab=N1}
N 220 -130 220 0 {lab=N1}
N 220 0 220 130 {lab=N1}
N 260 -220 260 -160 {lab=VDDL}
N 260 -130 300 -130 {lab=VDDL}
N 300 -220 300 -130 {lab=VDDL}
N 260 160 260 220 {lab=VSS}
N 260 130 300 130 {lab=VSS}
N 300 130 300 220 {lab=VSS}
N 260 -100 260 0 {lab=NA}
N 260 0 260 100 {lab=NA}
N 260 0 320 0 {lab=NA}
N 420 0 460 0 {lab=A}
N 460 -130 460 0 {lab=A}
N 460 0 460 130 {lab=A}
N 500 -220 500 -160 {lab=VDDL}
N 500 -130 540 -130 {lab=VDDL}
N 540 -220 540 -130 {lab=VDDL}
N 500 160 500 220 {lab=VSS}
N 500 130 540 130 {lab=VSS}
N 540 130 540 220 {lab=VSS}
N 500 -100 500 0 {lab=NB}
N 500 0 500 100 {lab=NB}
N 500 0 560 0 {lab=NB}
N 680 130 720 130 {lab=VSS}
N 720 130 720 220 {lab=VSS}
N 680 0 680 100 {lab=Q}
N 680 160 680 190 {lab=NA}
N 820 -260 820 -160 {lab=VDDH}
N 820 -130 860 -130 {lab=VDDH}
N 860 -260 860 -130 {lab=VDDH}
N 820 160 820 220 {lab=VSS}
N 820 130 860 130 {lab=VSS}
N 860 130 860 220 {lab=VSS}
N 820 -100 820 0 {lab=Q}
N 820 0 820 100 {lab=Q}
N 680 0 750 0 {lab=Q}
N 750 0 820 0 {lab=Q}
N 980 -260 980 -160 {lab=VDDH}
N 980 -130 1020 -130 {lab=VDDH}
N 1020 -260 1020 -130 {lab=VDDH}
N 980 160 980 220 {lab=VSS}
N 980 130 1020 130 {lab=VSS}
N 1020 130 1020 220 {lab=VSS}
N 980 -100 980 0 {lab=QB}
N 980 0 980 100 {lab=QB}
N 1120 130 1160 130 {lab=VSS}
N 1160 130 1160 220 {lab=VSS}
N 1120 0 1120 100 {lab=QB}
N 1120 160 1120 190 {lab=NB}
N 980 0 1050 0 {lab=QB}
N 1050 0 1120 0 {lab=QB}
N 1120 0 1220 0 {lab=QB}
N 1260 -260 1260 -160 {lab=VDDH}
N 1260 -130 1300 -130 {lab=VDDH}
N 1300 -260 1300 -130 {lab=VDDH}
N 1260 160 1260 220 {lab=VSS}
N 1260 130 1300 130 {lab=VSS}
N 1300 130 1300 220 {lab=VSS}
N 1260 -100 1260 0 {lab=X}
N 1260 0 1260 100 {lab=X}
N 1220 -130 1220 0 {lab=QB}
N 1220 0 1220 130 {lab=QB}
N 1260 0 1340 0 {lab=X}
T {VDDL input} 40 -330 0 0 0.3 0.3 {}
T {VDDH latch} 640 -330 0 0 0.3 0.3 {}
T {output} 1200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -130 0 0 {name=MI1P
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 130 0 0 {name=MI1N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -130 0 0 {name=MI2P
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 130 0 0 {name=MI2N
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -130 0 0 {name=MI3P
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 130 0 0 {name=MI3N
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 130 0 0 {name=MN1
l=0.45u
w=0.85u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 130 0 0 {name=MN2
l=0.45u
w=0.85u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 130 0 0 {name=MN3
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 130 0 0 {name=MN4
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -130 0 0 {name=MP1
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -130 0 0 {name=MP2
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -130 0 0 {name=MI4P
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 130 0 0 {name=MI4N
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 1340 0 0 0 {name=p2 lab=X}
C {devices/iopin.sym} 0 -220 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} 0 -260 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 220 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 560 0 0 1 {name=l4 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 680 190 0 0 {name=l5 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 640 130 0 0 {name=l6 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 -130 0 0 {name=l7 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 130 0 0 {name=l8 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 750 0 0 0 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 940 -130 0 0 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 940 130 0 0 {name=l11 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l12 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l14 sig_type=std_logic lab=QB}
