v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 4.5 mS at 0.375 mA, short L
for low Cgs} -60 85 0 0 0.25 0.25 {}
T {matched to XM1} 320 85 0 0 0.25 0.25 {}
T {wt_ngm cross-coupled negative-gm pair} -460 -200 0 0 0.6 0.6 {}
T {Pins in subcircuit order} -460 -110 0 0 0.3 0.3 {}
N -20 0 -60 0 {lab=N}
N 20 -30 20 -60 {lab=P}
N 20 30 20 60 {lab=CS}
N 20 0 110 0 {lab=VSS}
N 360 0 320 0 {lab=P}
N 400 -30 400 -60 {lab=N}
N 400 30 400 60 {lab=CS}
N 400 0 490 0 {lab=VSS}
C {devices/iopin.sym} -420 -60 0 0 {name=p1 lab=P sim_pinnumber=1}
C {devices/iopin.sym} -420 -20 0 0 {name=p2 lab=N sim_pinnumber=2}
C {devices/iopin.sym} -420 20 0 0 {name=p3 lab=CS sim_pinnumber=3}
C {devices/iopin.sym} -420 60 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 110 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l6 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 400 60 0 1 {name=l7 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 490 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=M2
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
