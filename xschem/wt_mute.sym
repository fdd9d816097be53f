v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 40 -80 40 -80 -60 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 -100 -20 -80 -20 {}
L 4 100 20 80 20 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=P dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=N dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=MUTE dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VDDA dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {P} 75 -46 0 1 0.2 0.2 {}
T {N} 75 -26 0 1 0.2 0.2 {}
T {MUTE} -75 -26 0 0 0.2 0.2 {}
T {VDDA} 75 -6 0 1 0.2 0.2 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.3 0.3 {}
T {@name} -80 45 0 0 0.25 0.25 {}
