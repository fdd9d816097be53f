v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter, minimum length, it only
drives the 10 um switch gate} -60 85 0 0 0.25 0.25 {}
T {inverter, twice the nMOS width
for equal edges} 320 85 0 0 0.25 0.25 {}
T {switch, on while MUTE is high. 10 um
gives 200 ohm across the tank at tt and
35 dB of mute at ss_cold, for 3.2 fF
across the tank while off. An odd
finger count gives source and drain equal
junction areas, so P and N load alike} 700 85 0 0 0.25 0.25 {}
T {estimated wire load} -40 285 0 0 0.25 0.25 {}
T {estimated wire load} 340 285 0 0 0.25 0.25 {}
T {wt_mute differential tank shunt} -460 -200 0 0 0.6 0.6 {}
T {Pins in subcircuit order} -460 -110 0 0 0.3 0.3 {}
N -20 0 -60 0 {lab=MUTE}
N 20 -30 20 -60 {lab=MUTEB}
N 20 30 20 60 {lab=VSS}
N 20 0 110 0 {lab=VSS}
N 360 0 320 0 {lab=MUTE}
N 400 -30 400 -60 {lab=VDDA}
N 400 30 400 60 {lab=MUTEB}
N 400 0 490 0 {lab=VDDA}
N 740 0 700 0 {lab=MUTEB}
N 780 -30 780 -60 {lab=N}
N 780 30 780 60 {lab=P}
N 780 0 870 0 {lab=VDDA}
N 0 370 0 340 {lab=P}
N 0 430 0 460 {lab=VSS}
N 380 370 380 340 {lab=N}
N 380 430 380 460 {lab=VSS}
C {devices/iopin.sym} -420 -60 0 0 {name=p1 lab=P sim_pinnumber=1}
C {devices/iopin.sym} -420 -20 0 0 {name=p2 lab=N sim_pinnumber=2}
C {devices/ipin.sym} -420 20 0 0 {name=p3 lab=MUTE sim_pinnumber=3}
C {devices/iopin.sym} -420 60 0 0 {name=p4 lab=VDDA sim_pinnumber=4}
C {devices/iopin.sym} -420 100 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=MUTEB}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 60 0 1 {name=l7 sig_type=std_logic lab=MUTEB}
C {devices/lab_pin.sym} 490 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=MUTEB}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l10 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 780 60 0 1 {name=l11 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 870 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MS
l=0.13u
w=10u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 0 340 0 1 {name=l13 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=Cwire1
m=1
value=2f}
C {devices/lab_pin.sym} 380 340 0 1 {name=l15 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 380 460 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 380 400 0 0 {name=Cwire2
m=1
value=2f}
