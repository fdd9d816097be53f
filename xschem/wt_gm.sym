v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
T {INP} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
T {INN} -75 -16 0 0 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUTP dir=out}
T {OUTP} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTN dir=out}
T {OUTN} 75 -16 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=NB dir=in}
T {NB} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VB dir=in}
T {VB} -75 24 0 0 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VDDA dir=inout}
T {VDDA} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
T {VSS} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.3 0.3 {}
T {@name} -80 55 0 0 0.25 0.25 {}
