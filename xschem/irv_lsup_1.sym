v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out sim_pinnumber=2}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDDL dir=inout sim_pinnumber=3}
B 5 17.5 -62.5 22.5 -57.5 {name=VDDH dir=inout sim_pinnumber=4}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=5}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {@symname} 65 42 0 0 0.2 0.2 {}
T {LSUP} 0 -7.5 0 0 0.2 0.2 {hcenter=true}
T {A} -55 -12.5 0 0 0.15 0.15 {layer=7}
T {X} 55 -12.5 0 1 0.15 0.15 {layer=7}
T {VDDL} -20 -37.5 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VDDH} 20 -37.5 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VSS} 0 25 0 0 0.15 0.15 {layer=7 hcenter=true}
