v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 37.5 -2.5 42.5 2.5 {name=L_HI dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDH dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {@symname} 25 20 0 0 0.2 0.2 {}
T {1} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {L_HI} 35 -12.5 0 1 0.15 0.15 {layer=7}
T {VDDH} -5 -40 0 1 0.15 0.15 {layer=7}
T {VSS} -5 30 0 1 0.15 0.15 {layer=7}
