v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -220 120 -220 {lab=VDDL}
N 120 -220 160 -220 {lab=VDDL}
N 0 -260 320 -260 {lab=VDDH}
N 320 -260 360 -260 {lab=VDDH}
N 360 -260 480 -260 {lab=VDDH}
N 480 -260 520 -260 {lab=VDDH}
N 520 -260 620 -260 {lab=VDDH}
N 620 -260 660 -260 {lab=VDDH}
N 660 -260 840 -260 {lab=VDDH}
N 840 -260 880 -260 {lab=VDDH}
N 0 220 120 220 {lab=VSS}
N 120 220 160 220 {lab=VSS}
N 160 220 320 220 {lab=VSS}
N 320 220 360 220 {lab=VSS}
N 360 220 480 220 {lab=VSS}
N 480 220 520 220 {lab=VSS}
N 520 220 620 220 {lab=VSS}
N 620 220 660 220 {lab=VSS}
N 660 220 840 220 {lab=VSS}
N 840 220 880 220 {lab=VSS}
N 0 0 80 0 {lab=A}
N 80 -130 80 0 {lab=A}
N 80 0 80 130 {lab=A}
N 120 -220 120 -160 {lab=VDDL}
N 120 -130 160 -130 {lab=VDDL}
N 160 -220 160 -130 {lab=VDDL}
N 120 160 120 220 {lab=VSS}
N 120 130 160 130 {lab=VSS}
N 160 130 160 220 {lab=VSS}
N 120 -100 120 0 {lab=AN}
N 120 0 120 100 {lab=AN}
N 120 0 200 0 {lab=AN}
N 200 0 200 130 {lab=AN}
N 200 130 280 130 {lab=AN}
N 320 -260 320 -160 {lab=VDDH}
N 320 -130 360 -130 {lab=VDDH}
N 360 -260 360 -130 {lab=VDDH}
N 320 160 320 220 {lab=VSS}
N 320 130 360 130 {lab=VSS}
N 360 130 360 220 {lab=VSS}
N 320 -100 320 0 {lab=Q}
N 320 0 320 100 {lab=Q}
N 320 0 380 0 {lab=Q}
N 480 -260 480 -160 {lab=VDDH}
N 480 -130 520 -130 {lab=VDDH}
N 520 -260 520 -130 {lab=VDDH}
N 480 160 480 220 {lab=VSS}
N 480 130 520 130 {lab=VSS}
N 520 130 520 220 {lab=VSS}
N 480 -100 480 0 {lab=QB}
N 480 0 480 100 {lab=QB}
N 480 0 540 0 {lab=QB}
N 540 0 580 0 {lab=QB}
N 620 -260 620 -160 {lab=VDDH}
N 620 -130 660 -130 {lab=VDDH}
N 660 -260 660 -130 {lab=VDDH}
N 620 160 620 220 {lab=VSS}
N 620 130 660 130 {lab=VSS}
N 660 130 660 220 {lab=VSS}
N 620 -100 620 0 {lab=X}
N 620 0 620 100 {lab=X}
N 580 -130 580 0 {lab=QB}
N 580 0 580 130 {lab=QB}
N 620 0 700 0 {lab=X}
N 840 -260 840 -160 {lab=VDDH}
N 840 -130 880 -130 {lab=VDDH}
N 880 -260 880 -130 {lab=VDDH}
N 840 -100 840 -60 {lab=Q}
N 840 160 840 220 {lab=VSS}
N 840 130 880 130 {lab=VSS}
N 880 130 880 220 {lab=VSS}
N 840 60 840 100 {lab=QB}
T {VDDL input} 40 -330 0 0 0.3 0.3 {}
T {VDDH latch} 300 -330 0 0 0.3 0.3 {}
T {output} 560 -330 0 0 0.3 0.3 {}
T {VDDL-off default} 760 -330 0 0 0.3 0.3 {}
T {MPL is off and leaks Q high with VDDL at 0 V,
5.8 >= 2 x 1.27 x 2.25 (MN2 leakage, ss -40 C)} 760 -310 0 0 0.2 0.2 {}
T {MNW is long on purpose:
a short one stopped the latch flipping} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -130 0 0 {name=MPI
l=0.40u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 130 0 0 {name=MNI
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 130 0 0 {name=MN1
l=0.45u
w=2.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 130 0 0 {name=MN2
l=0.45u
w=2.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -130 0 0 {name=MP1
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -130 0 0 {name=MP2
l=0.40u
w=0.30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -130 0 0 {name=MPO
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 130 0 0 {name=MNO
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -130 0 0 {name=MPL
l=0.40u
w=5.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 130 0 0 {name=MNW
l=3.0u
w=0.30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 700 0 0 0 {name=p2 lab=X}
C {devices/iopin.sym} 0 -220 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} 0 -260 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 220 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l1 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l2 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 440 130 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l7 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l8 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 800 130 0 0 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 840 60 0 1 {name=l10 sig_type=std_logic lab=QB}
