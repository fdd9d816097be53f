v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit inverter, static load only} -60 85 0 0 0.25 0.25 {}
T {bit inverter} 320 85 0 0 0.25 0.25 {}
T {bit inverter} 700 85 0 0 0.25 0.25 {}
T {bit inverter} 1080 85 0 0 0.25 0.25 {}
T {bit inverter} 1460 85 0 0 0.25 0.25 {}
T {bit inverter} 1840 85 0 0 0.25 0.25 {}
T {LSB 128 fF, 104 fF net of the
switch off-capacitance} -40 385 0 0 0.25 0.25 {}
T {52 kohm bias, reverse-biases the
off switch} 340 385 0 0 0.25 0.25 {}
T {differential switch, on-state Q
near 70} 700 385 0 0 0.25 0.25 {}
T {52 kohm bias} 1100 385 0 0 0.25 0.25 {}
T {LSB, other side} 1480 385 0 0 0.25 0.25 {}
T {bit 1, twice the LSB area} -40 685 0 0 0.25 0.25 {}
T {52 kohm bias} 340 685 0 0 0.25 0.25 {}
T {twice the LSB switch} 700 685 0 0 0.25 0.25 {}
T {52 kohm bias} 1100 685 0 0 0.25 0.25 {}
T {bit 1, other side} 1480 685 0 0 0.25 0.25 {}
T {bit 2, four times the LSB area} -40 985 0 0 0.25 0.25 {}
T {52 kohm bias} 340 985 0 0 0.25 0.25 {}
T {four times the LSB switch} 700 985 0 0 0.25 0.25 {}
T {52 kohm bias} 1100 985 0 0 0.25 0.25 {}
T {bit 2, other side} 1480 985 0 0 0.25 0.25 {}
T {wt_bank three-bit switched capacitor bank} -460 -200 0 0 0.6 0.6 {}
T {Pins in subcircuit order} -460 -110 0 0 0.3 0.3 {}
N -20 0 -60 0 {lab=B0}
N 20 -30 20 -60 {lab=B0B}
N 20 30 20 60 {lab=VSS}
N 20 0 110 0 {lab=VSS}
N 360 0 320 0 {lab=B0}
N 400 -30 400 -60 {lab=VDDA}
N 400 30 400 60 {lab=B0B}
N 400 0 490 0 {lab=VDDA}
N 740 0 700 0 {lab=B1}
N 780 -30 780 -60 {lab=B1B}
N 780 30 780 60 {lab=VSS}
N 780 0 870 0 {lab=VSS}
N 1120 0 1080 0 {lab=B1}
N 1160 -30 1160 -60 {lab=VDDA}
N 1160 30 1160 60 {lab=B1B}
N 1160 0 1250 0 {lab=VDDA}
N 1500 0 1460 0 {lab=B2}
N 1540 -30 1540 -60 {lab=B2B}
N 1540 30 1540 60 {lab=VSS}
N 1540 0 1630 0 {lab=VSS}
N 1880 0 1840 0 {lab=B2}
N 1920 -30 1920 -60 {lab=VDDA}
N 1920 30 1920 60 {lab=B2B}
N 1920 0 2010 0 {lab=VDDA}
N 0 270 0 240 {lab=P}
N 0 330 0 360 {lab=X0P}
N 380 270 380 240 {lab=X0P}
N 380 330 380 360 {lab=B0B}
N 740 300 700 300 {lab=B0}
N 780 270 780 240 {lab=X0P}
N 780 330 780 360 {lab=X0N}
N 780 300 870 300 {lab=VSS}
N 1140 270 1140 240 {lab=X0N}
N 1140 330 1140 360 {lab=B0B}
N 1520 270 1520 240 {lab=N}
N 1520 330 1520 360 {lab=X0N}
N 0 570 0 540 {lab=P}
N 0 630 0 660 {lab=X1P}
N 380 570 380 540 {lab=X1P}
N 380 630 380 660 {lab=B1B}
N 740 600 700 600 {lab=B1}
N 780 570 780 540 {lab=X1P}
N 780 630 780 660 {lab=X1N}
N 780 600 870 600 {lab=VSS}
N 1140 570 1140 540 {lab=X1N}
N 1140 630 1140 660 {lab=B1B}
N 1520 570 1520 540 {lab=N}
N 1520 630 1520 660 {lab=X1N}
N 0 870 0 840 {lab=P}
N 0 930 0 960 {lab=X2P}
N 380 870 380 840 {lab=X2P}
N 380 930 380 960 {lab=B2B}
N 740 900 700 900 {lab=B2}
N 780 870 780 840 {lab=X2P}
N 780 930 780 960 {lab=X2N}
N 780 900 870 900 {lab=VSS}
N 1140 870 1140 840 {lab=X2N}
N 1140 930 1140 960 {lab=B2B}
N 1520 870 1520 840 {lab=N}
N 1520 930 1520 960 {lab=X2N}
C {devices/iopin.sym} -420 -60 0 0 {name=p1 lab=P sim_pinnumber=1}
C {devices/iopin.sym} -420 -20 0 0 {name=p2 lab=N sim_pinnumber=2}
C {devices/ipin.sym} -420 20 0 0 {name=p3 lab=B0 sim_pinnumber=3}
C {devices/ipin.sym} -420 60 0 0 {name=p4 lab=B1 sim_pinnumber=4}
C {devices/ipin.sym} -420 100 0 0 {name=p5 lab=B2 sim_pinnumber=5}
C {devices/iopin.sym} -420 140 0 0 {name=p6 lab=VDDA sim_pinnumber=6}
C {devices/iopin.sym} -420 180 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=B0B}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 60 0 1 {name=l7 sig_type=std_logic lab=B0B}
C {devices/lab_pin.sym} 490 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l10 sig_type=std_logic lab=B1B}
C {devices/lab_pin.sym} 780 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1160 -60 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l15 sig_type=std_logic lab=B1B}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l17 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1540 -60 0 1 {name=l18 sig_type=std_logic lab=B2B}
C {devices/lab_pin.sym} 1540 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l21 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l23 sig_type=std_logic lab=B2B}
C {devices/lab_pin.sym} 2010 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 0 240 0 1 {name=l25 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 360 0 1 {name=l26 sig_type=std_logic lab=X0P}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C0P
model=cap_cmim
w=9.2u
l=9.2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 380 240 0 1 {name=l27 sig_type=std_logic lab=X0P}
C {devices/lab_pin.sym} 380 360 0 1 {name=l28 sig_type=std_logic lab=B0B}
C {sg13g2_pr/rppd.sym} 380 300 0 0 {name=R0P
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 300 0 0 {name=l29 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 780 240 0 1 {name=l30 sig_type=std_logic lab=X0P}
C {devices/lab_pin.sym} 780 360 0 1 {name=l31 sig_type=std_logic lab=X0N}
C {devices/lab_pin.sym} 870 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M0
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l33 sig_type=std_logic lab=X0N}
C {devices/lab_pin.sym} 1140 360 0 1 {name=l34 sig_type=std_logic lab=B0B}
C {sg13g2_pr/rppd.sym} 1140 300 0 0 {name=R0N
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l35 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l36 sig_type=std_logic lab=X0N}
C {sg13g2_pr/cap_cmim.sym} 1520 300 0 0 {name=C0N
model=cap_cmim
w=9.2u
l=9.2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 540 0 1 {name=l37 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 660 0 1 {name=l38 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1P
model=cap_cmim
w=13.1u
l=13.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 380 540 0 1 {name=l39 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 380 660 0 1 {name=l40 sig_type=std_logic lab=B1B}
C {sg13g2_pr/rppd.sym} 380 600 0 0 {name=R1P
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l41 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 780 540 0 1 {name=l42 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 780 660 0 1 {name=l43 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 870 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 600 0 0 {name=M1
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l45 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l46 sig_type=std_logic lab=B1B}
C {sg13g2_pr/rppd.sym} 1140 600 0 0 {name=R1N
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1520 540 0 1 {name=l47 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l48 sig_type=std_logic lab=X1N}
C {sg13g2_pr/cap_cmim.sym} 1520 600 0 0 {name=C1N
model=cap_cmim
w=13.1u
l=13.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 840 0 1 {name=l49 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 0 960 0 1 {name=l50 sig_type=std_logic lab=X2P}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C2P
model=cap_cmim
w=18.5u
l=18.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 380 840 0 1 {name=l51 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 380 960 0 1 {name=l52 sig_type=std_logic lab=B2B}
C {sg13g2_pr/rppd.sym} 380 900 0 0 {name=R2P
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 900 0 0 {name=l53 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 780 840 0 1 {name=l54 sig_type=std_logic lab=X2P}
C {devices/lab_pin.sym} 780 960 0 1 {name=l55 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 870 900 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 900 0 0 {name=M2
l=0.13u
w=160u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 840 0 1 {name=l57 sig_type=std_logic lab=X2N}
C {devices/lab_pin.sym} 1140 960 0 1 {name=l58 sig_type=std_logic lab=B2B}
C {sg13g2_pr/rppd.sym} 1140 900 0 0 {name=R2N
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1520 840 0 1 {name=l59 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l60 sig_type=std_logic lab=X2N}
C {sg13g2_pr/cap_cmim.sym} 1520 900 0 0 {name=C2N
model=cap_cmim
w=18.5u
l=18.5u
m=1
spiceprefix=X}
