v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 80 0 {lab=A}
N 80 -100 80 0 {lab=A}
N 80 0 80 100 {lab=A}
N 120 -70 120 0 {lab=AN}
N 120 0 120 70 {lab=AN}
N 120 0 380 0 {lab=AN}
N 380 -100 380 0 {lab=AN}
N 380 0 380 100 {lab=AN}
N 420 -70 420 0 {lab=X}
N 420 0 420 70 {lab=X}
N 420 0 520 0 {lab=X}
N 0 -160 120 -160 {lab=VDDH}
N 120 -160 120 -130 {lab=VDDH}
N 120 -160 160 -160 {lab=VDDH}
N 160 -160 160 -100 {lab=VDDH}
N 120 -100 160 -100 {lab=VDDH}
N 160 -160 420 -160 {lab=VDDH}
N 420 -160 420 -130 {lab=VDDH}
N 420 -160 460 -160 {lab=VDDH}
N 460 -160 460 -100 {lab=VDDH}
N 420 -100 460 -100 {lab=VDDH}
N 0 160 120 160 {lab=VSS}
N 120 130 120 160 {lab=VSS}
N 120 160 160 160 {lab=VSS}
N 160 100 160 160 {lab=VSS}
N 120 100 160 100 {lab=VSS}
N 160 160 420 160 {lab=VSS}
N 420 130 420 160 {lab=VSS}
N 420 160 460 160 {lab=VSS}
N 460 100 460 160 {lab=VSS}
N 420 100 460 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M2
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1
l=0.45u
w=0.90u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M4
l=0.40u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M3
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 520 0 0 0 {name=p2 lab=X}
C {devices/iopin.sym} 0 -160 0 1 {name=p3 lab=VDDH}
C {devices/iopin.sym} 0 160 0 1 {name=p4 lab=VSS}
C {devices/lab_wire.sym} 250 0 0 0 {name=l1 sig_type=std_logic lab=AN}
T {input stage} 40 -220 0 0 0.3 0.3 {}
T {output stage, 2x} 340 -220 0 0 0.3 0.3 {}
