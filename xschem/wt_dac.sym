v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 100 -80 100 -80 -80 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=IREF dir=inout}
T {IREF} 75 -66 0 1 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CODE0 dir=in}
T {CODE0} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CODE1 dir=in}
T {CODE1} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE2 dir=in}
T {CODE2} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CODE3 dir=in}
T {CODE3} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE4 dir=in}
T {CODE4} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CODE5 dir=in}
T {CODE5} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BIASEN dir=in}
T {BIASEN} -75 54 0 0 0.2 0.2 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=CS1 dir=out}
T {CS1} 75 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CS2 dir=out}
T {CS2} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=NT dir=out}
T {NT} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=NG dir=out}
T {NG} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VB dir=out}
T {VB} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VDDA dir=inout}
T {VDDA} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 74 0 1 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.3 0.3 {}
T {@name} -80 105 0 0 0.25 0.25 {}
