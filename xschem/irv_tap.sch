v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -110 100 -110 {lab=VDDH}
N 100 -110 100 -90 {lab=VDDH}
N 100 -110 160 -110 {lab=VDDH}
N 160 -110 160 -10 {lab=VDDH}
N 100 -10 160 -10 {lab=VDDH}
N 100 -30 100 -10 {lab=VDDH}
N 0 110 100 110 {lab=VSS}
N 100 90 100 110 {lab=VSS}
N 100 110 160 110 {lab=VSS}
N 160 10 160 110 {lab=VSS}
N 100 10 160 10 {lab=VSS}
N 100 10 100 30 {lab=VSS}
C {sg13g2_pr/ntap1.sym} 100 -60 0 0 {name=R1
model=ntap1
spiceprefix=X
w=0.68e-6
l=0.30e-6
}
C {sg13g2_pr/ptap1.sym} 100 60 0 0 {name=R2
model=ptap1
spiceprefix=X
w=0.68e-6
l=0.30e-6
}
C {devices/iopin.sym} 0 -110 0 1 {name=p1 lab=VDDH}
C {devices/iopin.sym} 0 110 0 1 {name=p2 lab=VSS}
