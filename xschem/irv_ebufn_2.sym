v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 -10 15 -10 40 {}
L 4 10 10 10 40 {}
L 4 -20 -20 20 0 {}
L 4 20 0 -20 20 {}
L 4 -20 20 -20 -20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in sim_pinnumber=1}
B 5 7.5 37.5 12.5 42.5 {name=TE_B dir=in sim_pinnumber=2}
B 5 37.5 -2.5 42.5 2.5 {name=Z dir=out sim_pinnumber=3}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDH dir=inout sim_pinnumber=4}
B 5 -12.5 37.5 -7.5 42.5 {name=VSS dir=inout sim_pinnumber=5}
A 4 10 7.5 2.5 0 360 {}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@symname} 25 20 0 0 0.2 0.2 {}
T {A} -35 -12.5 0 0 0.15 0.15 {layer=7}
T {Z} 35 -12.5 0 1 0.15 0.15 {layer=7}
T {VDDH} -5 -40 0 1 0.15 0.15 {layer=7}
T {VSS} -15 30 0 1 0.15 0.15 {layer=7}
T {TE_B} 15 30 0 0 0.15 0.15 {layer=7}
