v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 80 0 {lab=A}
N 80 -100 80 0 {lab=A}
N 80 0 80 100 {lab=A}
N 120 -70 120 0 {lab=Y}
N 120 0 120 70 {lab=Y}
N 120 0 220 0 {lab=Y}
N 0 -160 120 -160 {lab=VDDH}
N 120 -160 120 -130 {lab=VDDH}
N 120 -160 160 -160 {lab=VDDH}
N 160 -160 160 -100 {lab=VDDH}
N 120 -100 160 -100 {lab=VDDH}
N 0 160 120 160 {lab=VSS}
N 120 130 120 160 {lab=VSS}
N 120 160 160 160 {lab=VSS}
N 160 100 160 160 {lab=VSS}
N 120 100 160 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M2
l=0.40u
w=8.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1
l=0.45u
w=3.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 220 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 0 -160 0 1 {name=p3 lab=VDDH}
C {devices/iopin.sym} 0 160 0 1 {name=p4 lab=VSS}
