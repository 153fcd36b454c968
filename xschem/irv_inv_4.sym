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
L 4 30 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 -20 -20 20 0 {}
L 4 20 0 -20 20 {}
L 4 -20 20 -20 -20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDH dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
A 4 25 0 5 180 360 {}
T {@name} 10 -30 0 0 0.2 0.2 {}
T {@symname} 10 20 0 0 0.2 0.2 {}
T {A} -35 -12.5 0 0 0.15 0.15 {layer=7}
T {Y} 35 -12.5 0 1 0.15 0.15 {layer=7}
T {VDDH} -5 -40 0 1 0.15 0.15 {layer=7}
T {VSS} -5 30 0 1 0.15 0.15 {layer=7}
T {4x} -15 -5 0 0 0.15 0.15 {layer=7}
