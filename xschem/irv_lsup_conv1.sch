v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -220 120 -220 {lab=VDDL}
N 120 -220 160 -220 {lab=VDDL}
N 0 -260 500 -260 {lab=VDDH}
N 500 -260 540 -260 {lab=VDDH}
N 540 -260 660 -260 {lab=VDDH}
N 660 -260 700 -260 {lab=VDDH}
N 700 -260 940 -260 {lab=VDDH}
N 940 -260 980 -260 {lab=VDDH}
N 0 220 120 220 {lab=VSS}
N 120 220 160 220 {lab=VSS}
N 160 220 400 220 {lab=VSS}
N 400 220 500 220 {lab=VSS}
N 500 220 540 220 {lab=VSS}
N 540 220 660 220 {lab=VSS}
N 660 220 700 220 {lab=VSS}
N 700 220 840 220 {lab=VSS}
N 840 220 940 220 {lab=VSS}
N 940 220 980 220 {lab=VSS}
N 0 0 80 0 {lab=A}
N 80 -130 80 0 {lab=A}
N 80 0 80 130 {lab=A}
N 120 -220 120 -160 {lab=VDDL}
N 120 -130 160 -130 {lab=VDDL}
N 160 -220 160 -130 {lab=VDDL}
N 120 160 120 220 {lab=VSS}
N 120 130 160 130 {lab=VSS}
N 160 130 160 220 {lab=VSS}
N 120 -100 120 0 {lab=V01}
N 120 0 120 100 {lab=V01}
N 120 0 200 0 {lab=V01}
N 360 130 400 130 {lab=VSS}
N 400 130 400 220 {lab=VSS}
N 360 0 360 100 {lab=V02}
N 360 160 360 190 {lab=A}
N 500 -260 500 -160 {lab=VDDH}
N 500 -130 540 -130 {lab=VDDH}
N 540 -260 540 -130 {lab=VDDH}
N 500 160 500 220 {lab=VSS}
N 500 130 540 130 {lab=VSS}
N 540 130 540 220 {lab=VSS}
N 500 -100 500 0 {lab=V02}
N 500 0 500 100 {lab=V02}
N 360 0 430 0 {lab=V02}
N 430 0 500 0 {lab=V02}
N 660 -260 660 -160 {lab=VDDH}
N 660 -130 700 -130 {lab=VDDH}
N 700 -260 700 -130 {lab=VDDH}
N 660 160 660 220 {lab=VSS}
N 660 130 700 130 {lab=VSS}
N 700 130 700 220 {lab=VSS}
N 660 -100 660 0 {lab=V03}
N 660 0 660 100 {lab=V03}
N 800 130 840 130 {lab=VSS}
N 840 130 840 220 {lab=VSS}
N 800 0 800 100 {lab=V03}
N 800 160 800 190 {lab=V01}
N 660 0 730 0 {lab=V03}
N 730 0 800 0 {lab=V03}
N 800 0 900 0 {lab=V03}
N 940 -260 940 -160 {lab=VDDH}
N 940 -130 980 -130 {lab=VDDH}
N 980 -260 980 -130 {lab=VDDH}
N 940 160 940 220 {lab=VSS}
N 940 130 980 130 {lab=VSS}
N 980 130 980 220 {lab=VSS}
N 940 -100 940 0 {lab=X}
N 940 0 940 100 {lab=X}
N 900 -130 900 0 {lab=V03}
N 900 0 900 130 {lab=V03}
N 940 0 1020 0 {lab=X}
T {VDDL input} 40 -330 0 0 0.3 0.3 {}
T {VDDH latch} 320 -330 0 0 0.3 0.3 {}
T {output} 880 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -130 0 0 {name=P1
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 130 0 0 {name=N1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 130 0 0 {name=N2
l=0.45u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 130 0 0 {name=N3
l=0.45u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 130 0 0 {name=N5
l=0.45u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 130 0 0 {name=N6
l=0.45u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -130 0 0 {name=P2
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -130 0 0 {name=P3
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -130 0 0 {name=P4
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 130 0 0 {name=N4
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 1020 0 0 0 {name=p2 lab=X}
C {devices/iopin.sym} 0 -220 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} 0 -260 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 220 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 200 0 0 1 {name=l1 sig_type=std_logic lab=V01}
C {devices/lab_pin.sym} 360 190 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 130 0 0 {name=l3 sig_type=std_logic lab=V01}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l4 sig_type=std_logic lab=V03}
C {devices/lab_pin.sym} 460 130 0 0 {name=l5 sig_type=std_logic lab=V01}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=V02}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l7 sig_type=std_logic lab=V02}
C {devices/lab_pin.sym} 620 130 0 0 {name=l8 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 800 190 0 0 {name=l9 sig_type=std_logic lab=V01}
C {devices/lab_pin.sym} 760 130 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 730 0 0 0 {name=l11 sig_type=std_logic lab=V03}
