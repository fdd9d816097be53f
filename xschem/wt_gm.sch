v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 pF input coupling, 16 MHz corner
with 10 kohm} -40 85 0 0 0.25 0.25 {}
T {10 kohm gate bias, far above the
50 ohm source} 340 85 0 0 0.25 0.25 {}
T {80 um for gm 12 mS at 1 mA and a
VDSAT of 0.15 to 0.20 V} 700 85 0 0 0.25 0.25 {}
T {matched to M1} 1080 85 0 0 0.25 0.25 {}
T {10 kohm gate bias} 1480 85 0 0 0.25 0.25 {}
T {1 pF input coupling} 1860 85 0 0 0.25 0.25 {}
T {cascode at VDDA, keeps the input
device's gds off tank 1, 80 um for
a VGS of 0.67 V at ss_cold} -60 385 0 0 0.25 0.25 {}
T {matched to M4} 320 385 0 0 0.25 0.25 {}
T {tail 1.8 to 2.8 mA, 120 copies of the
4 um reference MT in wt_dac, whose half
density keeps its VDSAT at 0.12 V at ss_cold} 700 385 0 0 0.25 0.25 {}
T {estimated wire load to tank 1} -40 685 0 0 0.25 0.25 {}
T {estimated wire load to tank 1} 340 685 0 0 0.25 0.25 {}
T {estimated wire load} 720 685 0 0 0.25 0.25 {}
T {estimated wire load} 1100 685 0 0 0.25 0.25 {}
T {estimated wire load} 1480 685 0 0 0.25 0.25 {}
T {wt_gm input transconductor} -460 -200 0 0 0.6 0.6 {}
T {Pins in subcircuit order} -460 -110 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=INP}
N 0 30 0 60 {lab=GP}
N 380 -30 380 -60 {lab=GP}
N 380 30 380 60 {lab=VB}
N 740 0 700 0 {lab=GP}
N 780 -30 780 -60 {lab=DP}
N 780 30 780 60 {lab=S}
N 780 0 870 0 {lab=VSS}
N 1120 0 1080 0 {lab=GN}
N 1160 -30 1160 -60 {lab=DN}
N 1160 30 1160 60 {lab=S}
N 1160 0 1250 0 {lab=VSS}
N 1520 -30 1520 -60 {lab=GN}
N 1520 30 1520 60 {lab=VB}
N 1900 -30 1900 -60 {lab=INN}
N 1900 30 1900 60 {lab=GN}
N -20 300 -60 300 {lab=VDDA}
N 20 270 20 240 {lab=OUTP}
N 20 330 20 360 {lab=DP}
N 20 300 110 300 {lab=VSS}
N 360 300 320 300 {lab=VDDA}
N 400 270 400 240 {lab=OUTN}
N 400 330 400 360 {lab=DN}
N 400 300 490 300 {lab=VSS}
N 740 300 700 300 {lab=NB}
N 780 270 780 240 {lab=S}
N 780 330 780 360 {lab=VSS}
N 780 300 870 300 {lab=VSS}
N 0 570 0 540 {lab=OUTP}
N 0 630 0 660 {lab=VSS}
N 380 570 380 540 {lab=OUTN}
N 380 630 380 660 {lab=VSS}
N 760 570 760 540 {lab=S}
N 760 630 760 660 {lab=VSS}
N 1140 570 1140 540 {lab=DP}
N 1140 630 1140 660 {lab=VSS}
N 1520 570 1520 540 {lab=DN}
N 1520 630 1520 660 {lab=VSS}
C {devices/ipin.sym} -420 -60 0 0 {name=p1 lab=INP sim_pinnumber=1}
C {devices/ipin.sym} -420 -20 0 0 {name=p2 lab=INN sim_pinnumber=2}
C {devices/opin.sym} -420 20 0 0 {name=p3 lab=OUTP sim_pinnumber=3}
C {devices/opin.sym} -420 60 0 0 {name=p4 lab=OUTN sim_pinnumber=4}
C {devices/ipin.sym} -420 100 0 0 {name=p5 lab=NB sim_pinnumber=5}
C {devices/ipin.sym} -420 140 0 0 {name=p6 lab=VB sim_pinnumber=6}
C {devices/iopin.sym} -420 180 0 0 {name=p7 lab=VDDA sim_pinnumber=7}
C {devices/iopin.sym} -420 220 0 0 {name=p8 lab=VSS sim_pinnumber=8}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 60 0 1 {name=l2 sig_type=std_logic lab=GP}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 380 0 0 0 {name=R1
w=0.5u
l=19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l5 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l6 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 780 60 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 870 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M1
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l9 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1160 -60 0 1 {name=l10 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M2
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l13 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l14 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=R2
w=0.5u
l=19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=l15 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l16 sig_type=std_logic lab=GN}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -60 300 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 240 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 360 0 1 {name=l19 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 110 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 240 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 400 360 0 1 {name=l23 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 490 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 0 {name=M5
l=0.13u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 780 240 0 1 {name=l26 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 780 360 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M3
l=0.5u
w=480u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 0 540 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 660 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=Cwire1
m=1
value=10f}
C {devices/lab_pin.sym} 380 540 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 660 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 380 600 0 0 {name=Cwire2
m=1
value=10f}
C {devices/lab_pin.sym} 760 540 0 1 {name=l33 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 760 660 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 760 600 0 0 {name=Cwire3
m=1
value=5f}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l35 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1140 600 0 0 {name=Cwire4
m=1
value=3f}
C {devices/lab_pin.sym} 1520 540 0 1 {name=l37 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1520 600 0 0 {name=Cwire5
m=1
value=3f}
