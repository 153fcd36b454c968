v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 20 0 40 0 {}
L 4 10 25 10 60 {}
L 4 -10 -35 -10 -60 {}
L 4 -10 35 -10 60 {}
L 4 -20 -40 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 40 {}
L 4 -20 40 -20 -40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A0 dir=in sim_pinnumber=1}
B 5 -42.5 17.5 -37.5 22.5 {name=A1 dir=in sim_pinnumber=2}
B 5 7.5 57.5 12.5 62.5 {name=S dir=in sim_pinnumber=3}
B 5 37.5 -2.5 42.5 2.5 {name=X dir=out sim_pinnumber=4}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VDDH dir=inout sim_pinnumber=5}
B 5 -12.5 57.5 -7.5 62.5 {name=VSS dir=inout sim_pinnumber=6}
T {@name} 25 -40 0 0 0.2 0.2 {}
T {@symname} 25 30 0 0 0.2 0.2 {}
T {0} -15 -27.5 0 0 0.15 0.15 {}
T {1} -15 12.5 0 0 0.15 0.15 {}
T {A0} -35 -32.5 0 0 0.15 0.15 {layer=7}
T {A1} -35 7.5 0 0 0.15 0.15 {layer=7}
T {X} 35 -12.5 0 1 0.15 0.15 {layer=7}
T {S} 15 45 0 0 0.15 0.15 {layer=7}
T {VDDH} -15 -60 0 1 0.15 0.15 {layer=7}
T {VSS} -15 50 0 1 0.15 0.15 {layer=7}
