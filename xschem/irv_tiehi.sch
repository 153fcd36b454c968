v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -100 80 -100 {lab=LOW}
N 40 -100 40 40 {lab=LOW}
N 40 40 40 100 {lab=LOW}
N 40 100 80 100 {lab=LOW}
N 40 40 120 40 {lab=LOW}
N 120 40 120 70 {lab=LOW}
N 120 -70 120 -40 {lab=L_HI}
N 120 -40 220 -40 {lab=L_HI}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MPO
l=0.40u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MND
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/opin.sym} 220 -40 0 0 {name=p1 lab=L_HI}
C {devices/iopin.sym} 0 -160 0 1 {name=p2 lab=VDDH}
C {devices/iopin.sym} 0 160 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 40 40 0 0 {name=l1 sig_type=std_logic lab=LOW}
