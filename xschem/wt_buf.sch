v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower, gm near 25 mS at 2.5 mA} -60 85 0 0 0.25 0.25 {}
T {10 pF output coupling} 340 85 0 0 0.25 0.25 {}
T {mute shunt, about 10 ohm against
the 100 ohm load} 700 85 0 0 0.25 0.25 {}
T {matched to XM1} 1080 85 0 0 0.25 0.25 {}
T {10 pF output coupling} 1480 85 0 0 0.25 0.25 {}
T {mute shunt} 1840 85 0 0 0.25 0.25 {}
T {tail 2.5 mA from the 20 uA
reference} -60 385 0 0 0.25 0.25 {}
T {tail 2.5 mA} 320 385 0 0 0.25 0.25 {}
T {estimated wire load from tank 2} 720 385 0 0 0.25 0.25 {}
T {estimated wire load from tank 2} 1100 385 0 0 0.25 0.25 {}
T {estimated wire load to the pin} 1480 385 0 0 0.25 0.25 {}
T {estimated wire load to the pin} 1860 385 0 0 0.25 0.25 {}
T {wt_buf output follower with mute} -460 -200 0 0 0.6 0.6 {}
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
N -20 300 -60 300 {lab=NB}
N 20 270 20 240 {lab=SP}
N 20 330 20 360 {lab=VSS}
N 20 300 110 300 {lab=VSS}
N 360 300 320 300 {lab=NB}
N 400 270 400 240 {lab=SN}
N 400 330 400 360 {lab=VSS}
N 400 300 490 300 {lab=VSS}
N 760 270 760 240 {lab=INP}
N 760 330 760 360 {lab=VSS}
N 1140 270 1140 240 {lab=INN}
N 1140 330 1140 360 {lab=VSS}
N 1520 270 1520 240 {lab=OUTP}
N 1520 330 1520 360 {lab=VSS}
N 1900 270 1900 240 {lab=OUTN}
N 1900 330 1900 360 {lab=VSS}
C {devices/ipin.sym} -420 -60 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -420 -20 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {devices/opin.sym} -420 20 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {devices/opin.sym} -420 60 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {devices/ipin.sym} -420 100 0 0 {name=p5 lab=NB sim_pinnumber=5}
C {devices/ipin.sym} -420 140 0 0 {name=p6 lab=MUTE sim_pinnumber=6}
C {devices/iopin.sym} -420 180 0 0 {name=p7 lab=VDDA sim_pinnumber=7}
C {devices/iopin.sym} -420 220 0 0 {name=p8 lab=VSS sim_pinnumber=8}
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
C {devices/lab_pin.sym} -60 300 0 0 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 240 0 1 {name=l22 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 360 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3
l=0.5u
w=210u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 400 240 0 1 {name=l26 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 400 360 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 0 {name=M4
l=0.5u
w=210u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 240 0 1 {name=l29 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 760 360 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 760 300 0 0 {name=Cwire1
m=1
value=5f}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l31 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1140 360 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1140 300 0 0 {name=Cwire2
m=1
value=5f}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1520 300 0 0 {name=Cwire3
m=1
value=20f}
C {devices/lab_pin.sym} 1900 240 0 1 {name=l35 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1900 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1900 300 0 0 {name=Cwire4
m=1
value=20f}
