v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower, 2.5 mA} -60 85 0 0 0.25 0.25 {}
T {10 pF output coupling} 340 85 0 0 0.25 0.25 {}
T {mute shunt on the mixer side} 700 85 0 0 0.25 0.25 {}
T {matched to M1} 1080 85 0 0 0.25 0.25 {}
T {10 pF output coupling} 1480 85 0 0 0.25 0.25 {}
T {mute shunt} 1840 85 0 0 0.25 0.25 {}
T {tail switch, open in power-down so
the off tail does not leak when hot} -60 385 0 0 0.25 0.25 {}
T {tail 2.5 mA} 320 385 0 0 0.25 0.25 {}
T {tail switch} 700 385 0 0 0.25 0.25 {}
T {tail 2.5 mA} 1080 385 0 0 0.25 0.25 {}
T {9.5 kohm load that cancels the follower's
negative input conductance on tank 2} 1480 385 0 0 0.25 0.25 {}
T {estimated wire load} -40 685 0 0 0.25 0.25 {}
T {estimated wire load} 340 685 0 0 0.25 0.25 {}
T {estimated wire load} 720 685 0 0 0.25 0.25 {}
T {estimated wire load} 1100 685 0 0 0.25 0.25 {}
T {wt_buf output buffer with mute} -460 -200 0 0 0.6 0.6 {}
T {Pins in subcircuit order} -460 -110 0 0 0.3 0.3 {}
N -20 0 -60 0 {lab=INP}
N 20 -30 20 -60 {lab=VDDA}
N 20 30 20 60 {lab=SP}
N 20 0 110 0 {lab=VSS}
N 380 -30 380 -60 {lab=SP}
N 380 30 380 60 {lab=OUTP}
N 740 0 700 0 {lab=MUTE}
N 780 -30 780 -60 {lab=OUTP}
N 780 30 780 60 {lab=VSS}
N 780 0 870 0 {lab=VSS}
N 1120 0 1080 0 {lab=INN}
N 1160 -30 1160 -60 {lab=VDDA}
N 1160 30 1160 60 {lab=SN}
N 1160 0 1250 0 {lab=VSS}
N 1520 -30 1520 -60 {lab=SN}
N 1520 30 1520 60 {lab=OUTN}
N 1880 0 1840 0 {lab=MUTE}
N 1920 -30 1920 -60 {lab=OUTN}
N 1920 30 1920 60 {lab=VSS}
N 1920 0 2010 0 {lab=VSS}
N -20 300 -60 300 {lab=BIASEN}
N 20 270 20 240 {lab=SP}
N 20 330 20 360 {lab=TP}
N 20 300 110 300 {lab=VSS}
N 360 300 320 300 {lab=NB}
N 400 270 400 240 {lab=TP}
N 400 330 400 360 {lab=VSS}
N 400 300 490 300 {lab=VSS}
N 740 300 700 300 {lab=BIASEN}
N 780 270 780 240 {lab=SN}
N 780 330 780 360 {lab=TN}
N 780 300 870 300 {lab=VSS}
N 1120 300 1080 300 {lab=NB}
N 1160 270 1160 240 {lab=TN}
N 1160 330 1160 360 {lab=VSS}
N 1160 300 1250 300 {lab=VSS}
N 1520 270 1520 240 {lab=INP}
N 1520 330 1520 360 {lab=INN}
N 0 570 0 540 {lab=INP}
N 0 630 0 660 {lab=VSS}
N 380 570 380 540 {lab=INN}
N 380 630 380 660 {lab=VSS}
N 760 570 760 540 {lab=OUTP}
N 760 630 760 660 {lab=VSS}
N 1140 570 1140 540 {lab=OUTN}
N 1140 630 1140 660 {lab=VSS}
C {devices/ipin.sym} -420 -60 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -420 -20 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {devices/opin.sym} -420 20 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {devices/opin.sym} -420 60 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {devices/ipin.sym} -420 100 0 0 {name=p5 lab=NB sim_pinnumber=5}
C {devices/ipin.sym} -420 140 0 0 {name=p6 lab=BIASEN sim_pinnumber=6}
C {devices/ipin.sym} -420 180 0 0 {name=p7 lab=MUTE sim_pinnumber=7}
C {devices/iopin.sym} -420 220 0 0 {name=p8 lab=VDDA sim_pinnumber=8}
C {devices/iopin.sym} -420 260 0 0 {name=p9 lab=VSS sim_pinnumber=9}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 110 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l5 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 380 60 0 1 {name=l6 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=C1
model=cap_cmim
w=82u
l=82u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l8 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M5
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1160 -60 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l13 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M2
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l15 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l16 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1520 0 0 0 {name=C2
model=cap_cmim
w=82u
l=82u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l17 sig_type=std_logic lab=MUTE}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2010 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M6
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -60 300 0 0 {name=l21 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 20 240 0 1 {name=l22 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 360 0 1 {name=l23 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 110 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 400 240 0 1 {name=l26 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 400 360 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 0 {name=M3
l=0.5u
w=210u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 0 {name=l29 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 780 240 0 1 {name=l30 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 780 360 0 1 {name=l31 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 870 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M8
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l33 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l34 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=M4
l=0.5u
w=210u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l37 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l38 sig_type=std_logic lab=INN}
C {sg13g2_pr/rppd.sym} 1520 300 0 0 {name=R1
w=0.5u
l=16u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 540 0 1 {name=l39 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 660 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=Cwire1
m=1
value=5f}
C {devices/lab_pin.sym} 380 540 0 1 {name=l41 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 380 660 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 380 600 0 0 {name=Cwire2
m=1
value=5f}
C {devices/lab_pin.sym} 760 540 0 1 {name=l43 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 760 660 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 760 600 0 0 {name=Cwire3
m=1
value=20f}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1140 600 0 0 {name=Cwire4
m=1
value=20f}
