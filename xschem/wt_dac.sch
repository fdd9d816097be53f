v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -60 85 0 0 0.25 0.25 {}
T {enable inverter} 320 85 0 0 0.25 0.25 {}
T {reference diode, 20 uA, long L for
matching} 700 85 0 0 0.25 0.25 {}
T {gate-line pass switch, open in
power-down} 1080 85 0 0 0.25 0.25 {}
T {holds the gate line at VSS in
power-down} 1460 85 0 0 0.25 0.25 {}
T {tail line low-pass, 54 kohm with the
tails' 2.6 pF, so code steps stay off
every tail} -40 385 0 0 0.25 0.25 {}
T {0.75 pF in place of the transconductor
tail's gate, which now sits on NG: holds
the line as stiff against kicks from
the buffer tails' drains as before} 1840 385 0 0 0.25 0.25 {}
T {holds PB at VDDA in power-down,
so every PMOS mirror is off} 320 385 0 0 0.25 0.25 {}
T {PMOS diode for NG and VB, 1 um long
so its copies match with little VSD
(0.21 V under VB at ss_cold)} 700 385 0 0 0.25 0.25 {}
T {20 uA from the filtered tail line,
so VB and NG follow NT} 1080 385 0 0 0.25 0.25 {}
T {holds VB at VSS in power-down, so
the transconductor is off} 1460 385 0 0 0.25 0.25 {}
T {fixed-part switch, open in
power-down} -60 685 0 0 0.25 0.25 {}
T {bit switch} 320 685 0 0 0.25 0.25 {}
T {bit switch} 700 685 0 0 0.25 0.25 {}
T {bit switch} 1080 685 0 0 0.25 0.25 {}
T {bit switch} 1460 685 0 0 0.25 0.25 {}
T {bit switch} 1840 685 0 0 0.25 0.25 {}
T {bit switch} 2220 685 0 0 0.25 0.25 {}
T {fixed part I0, the same for both
tanks} -60 985 0 0 0.25 0.25 {}
T {LSB 15 uA} 320 985 0 0 0.25 0.25 {}
T {30 uA} 700 985 0 0 0.25 0.25 {}
T {60 uA} 1080 985 0 0 0.25 0.25 {}
T {120 uA} 1460 985 0 0 0.25 0.25 {}
T {240 uA} 1840 985 0 0 0.25 0.25 {}
T {480 uA} 2220 985 0 0 0.25 0.25 {}
T {fixed-part switch, open in
power-down} -60 1285 0 0 0.25 0.25 {}
T {bit switch} 320 1285 0 0 0.25 0.25 {}
T {bit switch} 700 1285 0 0 0.25 0.25 {}
T {bit switch} 1080 1285 0 0 0.25 0.25 {}
T {bit switch} 1460 1285 0 0 0.25 0.25 {}
T {bit switch} 1840 1285 0 0 0.25 0.25 {}
T {bit switch} 2220 1285 0 0 0.25 0.25 {}
T {fixed part I0, the same for both
tanks} -60 1585 0 0 0.25 0.25 {}
T {LSB 15 uA} 320 1585 0 0 0.25 0.25 {}
T {30 uA} 700 1585 0 0 0.25 0.25 {}
T {60 uA} 1080 1585 0 0 0.25 0.25 {}
T {120 uA} 1460 1585 0 0 0.25 0.25 {}
T {240 uA} 1840 1585 0 0 0.25 0.25 {}
T {480 uA} 2220 1585 0 0 0.25 0.25 {}
T {estimated wire load to the pair} -40 1885 0 0 0.25 0.25 {}
T {estimated wire load to the pair} 340 1885 0 0 0.25 0.25 {}
T {estimated gate-line wire load} 720 1885 0 0 0.25 0.25 {}
T {estimated gate-line wire load} 1100 1885 0 0 0.25 0.25 {}
T {20 uA into MT} -60 2185 0 0 0.25 0.25 {}
T {transconductor tail reference, 20 uA
in one 4 um finger: half the density of
MR, so the tail's VDSAT is 35 mV lower} 320 2185 0 0 0.25 0.25 {}
T {holds NG at VSS in power-down, so
the wide tail does not leak when hot} 700 2185 0 0 0.25 0.25 {}
T {25 uA into the VB replica} 1080 2185 0 0 0.25 0.25 {}
T {one finger of the input device M1
near its current density, so VB follows
the input VGS over process and heat} 1460 2185 0 0 0.25 0.25 {}
T {5.8 kohm, the part of the tail's VDS
that stays flat with heat} 1860 2185 0 0 0.25 0.25 {}
T {triode part of the tail's VDS, gate
at VB: rises with heat and slow NMOS
as the tail's VDSAT does} 2220 2185 0 0 0.25 0.25 {}
T {wt_dac bias and Q-tuning current DAC} -460 -200 0 0 0.6 0.6 {}
T {Pins in subcircuit order} -460 -110 0 0 0.3 0.3 {}
N -20 0 -60 0 {lab=BIASEN}
N 20 -30 20 -60 {lab=BIASENB}
N 20 30 20 60 {lab=VSS}
N 20 0 110 0 {lab=VSS}
N 360 0 320 0 {lab=BIASEN}
N 400 -30 400 -60 {lab=VDDA}
N 400 30 400 60 {lab=BIASENB}
N 400 0 490 0 {lab=VDDA}
N 740 0 700 0 {lab=IREF}
N 780 -30 780 -60 {lab=IREF}
N 780 30 780 60 {lab=VSS}
N 780 0 870 0 {lab=VSS}
N 1120 0 1080 0 {lab=BIASEN}
N 1160 -30 1160 -60 {lab=IREF}
N 1160 30 1160 60 {lab=NB}
N 1160 0 1250 0 {lab=VSS}
N 1500 0 1460 0 {lab=BIASENB}
N 1540 -30 1540 -60 {lab=NB}
N 1540 30 1540 60 {lab=VSS}
N 1540 0 1630 0 {lab=VSS}
N 0 270 0 240 {lab=NB}
N 0 330 0 360 {lab=NT}
N 360 300 320 300 {lab=BIASEN}
N 400 270 400 240 {lab=VDDA}
N 400 330 400 360 {lab=PB}
N 400 300 490 300 {lab=VDDA}
N 740 300 700 300 {lab=PB}
N 780 270 780 240 {lab=VDDA}
N 780 330 780 360 {lab=PB}
N 780 300 870 300 {lab=VDDA}
N 1120 300 1080 300 {lab=NT}
N 1160 270 1160 240 {lab=PB}
N 1160 330 1160 360 {lab=VSS}
N 1160 300 1250 300 {lab=VSS}
N 1500 300 1460 300 {lab=BIASENB}
N 1540 270 1540 240 {lab=VB}
N 1540 330 1540 360 {lab=VSS}
N 1540 300 1630 300 {lab=VSS}
N -20 600 -60 600 {lab=BIASEN}
N 20 570 20 540 {lab=CS1}
N 20 630 20 660 {lab=F1}
N 20 600 110 600 {lab=VSS}
N 360 600 320 600 {lab=CODE0}
N 400 570 400 540 {lab=CS1}
N 400 630 400 660 {lab=A10}
N 400 600 490 600 {lab=VSS}
N 740 600 700 600 {lab=CODE1}
N 780 570 780 540 {lab=CS1}
N 780 630 780 660 {lab=A11}
N 780 600 870 600 {lab=VSS}
N 1120 600 1080 600 {lab=CODE2}
N 1160 570 1160 540 {lab=CS1}
N 1160 630 1160 660 {lab=A12}
N 1160 600 1250 600 {lab=VSS}
N 1500 600 1460 600 {lab=CODE3}
N 1540 570 1540 540 {lab=CS1}
N 1540 630 1540 660 {lab=A13}
N 1540 600 1630 600 {lab=VSS}
N 1880 600 1840 600 {lab=CODE4}
N 1920 570 1920 540 {lab=CS1}
N 1920 630 1920 660 {lab=A14}
N 1920 600 2010 600 {lab=VSS}
N 2260 600 2220 600 {lab=CODE5}
N 2300 570 2300 540 {lab=CS1}
N 2300 630 2300 660 {lab=A15}
N 2300 600 2390 600 {lab=VSS}
N -20 900 -60 900 {lab=NB}
N 20 870 20 840 {lab=F1}
N 20 930 20 960 {lab=VSS}
N 20 900 110 900 {lab=VSS}
N 360 900 320 900 {lab=NB}
N 400 870 400 840 {lab=A10}
N 400 930 400 960 {lab=VSS}
N 400 900 490 900 {lab=VSS}
N 740 900 700 900 {lab=NB}
N 780 870 780 840 {lab=A11}
N 780 930 780 960 {lab=VSS}
N 780 900 870 900 {lab=VSS}
N 1120 900 1080 900 {lab=NB}
N 1160 870 1160 840 {lab=A12}
N 1160 930 1160 960 {lab=VSS}
N 1160 900 1250 900 {lab=VSS}
N 1500 900 1460 900 {lab=NB}
N 1540 870 1540 840 {lab=A13}
N 1540 930 1540 960 {lab=VSS}
N 1540 900 1630 900 {lab=VSS}
N 1880 900 1840 900 {lab=NB}
N 1920 870 1920 840 {lab=A14}
N 1920 930 1920 960 {lab=VSS}
N 1920 900 2010 900 {lab=VSS}
N 2260 900 2220 900 {lab=NB}
N 2300 870 2300 840 {lab=A15}
N 2300 930 2300 960 {lab=VSS}
N 2300 900 2390 900 {lab=VSS}
N -20 1200 -60 1200 {lab=BIASEN}
N 20 1170 20 1140 {lab=CS2}
N 20 1230 20 1260 {lab=F2}
N 20 1200 110 1200 {lab=VSS}
N 360 1200 320 1200 {lab=CODE0}
N 400 1170 400 1140 {lab=CS2}
N 400 1230 400 1260 {lab=A20}
N 400 1200 490 1200 {lab=VSS}
N 740 1200 700 1200 {lab=CODE1}
N 780 1170 780 1140 {lab=CS2}
N 780 1230 780 1260 {lab=A21}
N 780 1200 870 1200 {lab=VSS}
N 1120 1200 1080 1200 {lab=CODE2}
N 1160 1170 1160 1140 {lab=CS2}
N 1160 1230 1160 1260 {lab=A22}
N 1160 1200 1250 1200 {lab=VSS}
N 1500 1200 1460 1200 {lab=CODE3}
N 1540 1170 1540 1140 {lab=CS2}
N 1540 1230 1540 1260 {lab=A23}
N 1540 1200 1630 1200 {lab=VSS}
N 1880 1200 1840 1200 {lab=CODE4}
N 1920 1170 1920 1140 {lab=CS2}
N 1920 1230 1920 1260 {lab=A24}
N 1920 1200 2010 1200 {lab=VSS}
N 2260 1200 2220 1200 {lab=CODE5}
N 2300 1170 2300 1140 {lab=CS2}
N 2300 1230 2300 1260 {lab=A25}
N 2300 1200 2390 1200 {lab=VSS}
N -20 1500 -60 1500 {lab=NB}
N 20 1470 20 1440 {lab=F2}
N 20 1530 20 1560 {lab=VSS}
N 20 1500 110 1500 {lab=VSS}
N 360 1500 320 1500 {lab=NB}
N 400 1470 400 1440 {lab=A20}
N 400 1530 400 1560 {lab=VSS}
N 400 1500 490 1500 {lab=VSS}
N 740 1500 700 1500 {lab=NB}
N 780 1470 780 1440 {lab=A21}
N 780 1530 780 1560 {lab=VSS}
N 780 1500 870 1500 {lab=VSS}
N 1120 1500 1080 1500 {lab=NB}
N 1160 1470 1160 1440 {lab=A22}
N 1160 1530 1160 1560 {lab=VSS}
N 1160 1500 1250 1500 {lab=VSS}
N 1500 1500 1460 1500 {lab=NB}
N 1540 1470 1540 1440 {lab=A23}
N 1540 1530 1540 1560 {lab=VSS}
N 1540 1500 1630 1500 {lab=VSS}
N 1880 1500 1840 1500 {lab=NB}
N 1920 1470 1920 1440 {lab=A24}
N 1920 1530 1920 1560 {lab=VSS}
N 1920 1500 2010 1500 {lab=VSS}
N 2260 1500 2220 1500 {lab=NB}
N 2300 1470 2300 1440 {lab=A25}
N 2300 1530 2300 1560 {lab=VSS}
N 2300 1500 2390 1500 {lab=VSS}
N 0 1770 0 1740 {lab=CS1}
N 0 1830 0 1860 {lab=VSS}
N 380 1770 380 1740 {lab=CS2}
N 380 1830 380 1860 {lab=VSS}
N 760 1770 760 1740 {lab=NT}
N 760 1830 760 1860 {lab=VSS}
N 1140 1770 1140 1740 {lab=NG}
N 1140 1830 1140 1860 {lab=VSS}
N -20 2100 -60 2100 {lab=PB}
N 20 2070 20 2040 {lab=VDDA}
N 20 2130 20 2160 {lab=NG}
N 20 2100 110 2100 {lab=VDDA}
N 360 2100 320 2100 {lab=NG}
N 400 2070 400 2040 {lab=NG}
N 400 2130 400 2160 {lab=VSS}
N 400 2100 490 2100 {lab=VSS}
N 740 2100 700 2100 {lab=BIASENB}
N 780 2070 780 2040 {lab=NG}
N 780 2130 780 2160 {lab=VSS}
N 780 2100 870 2100 {lab=VSS}
N 1120 2100 1080 2100 {lab=PB}
N 1160 2070 1160 2040 {lab=VDDA}
N 1160 2130 1160 2160 {lab=VB}
N 1160 2100 1250 2100 {lab=VDDA}
N 1500 2100 1460 2100 {lab=VB}
N 1540 2070 1540 2040 {lab=VB}
N 1540 2130 1540 2160 {lab=X}
N 1540 2100 1630 2100 {lab=VSS}
N 1900 2070 1900 2040 {lab=X}
N 1900 2130 1900 2160 {lab=Y}
N 2260 2100 2220 2100 {lab=VB}
N 2300 2070 2300 2040 {lab=Y}
N 2300 2130 2300 2160 {lab=VSS}
N 2300 2100 2390 2100 {lab=VSS}
N 1900 270 1900 240 {lab=NT}
N 1900 330 1900 360 {lab=VSS}
C {devices/iopin.sym} -420 -60 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {devices/ipin.sym} -420 -20 0 0 {name=p2 lab=CODE0 sim_pinnumber=2}
C {devices/ipin.sym} -420 20 0 0 {name=p3 lab=CODE1 sim_pinnumber=3}
C {devices/ipin.sym} -420 60 0 0 {name=p4 lab=CODE2 sim_pinnumber=4}
C {devices/ipin.sym} -420 100 0 0 {name=p5 lab=CODE3 sim_pinnumber=5}
C {devices/ipin.sym} -420 140 0 0 {name=p6 lab=CODE4 sim_pinnumber=6}
C {devices/ipin.sym} -420 180 0 0 {name=p7 lab=CODE5 sim_pinnumber=7}
C {devices/ipin.sym} -420 220 0 0 {name=p8 lab=BIASEN sim_pinnumber=8}
C {devices/opin.sym} -420 260 0 0 {name=p9 lab=CS1 sim_pinnumber=9}
C {devices/opin.sym} -420 300 0 0 {name=p10 lab=CS2 sim_pinnumber=10}
C {devices/opin.sym} -420 340 0 0 {name=p11 lab=NT sim_pinnumber=11}
C {devices/opin.sym} -420 380 0 0 {name=p12 lab=NG sim_pinnumber=12}
C {devices/opin.sym} -420 420 0 0 {name=p13 lab=VB sim_pinnumber=13}
C {devices/iopin.sym} -420 460 0 0 {name=p14 lab=VDDA sim_pinnumber=14}
C {devices/iopin.sym} -420 500 0 0 {name=p15 lab=VSS sim_pinnumber=15}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=BIASENB}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 60 0 1 {name=l7 sig_type=std_logic lab=BIASENB}
C {devices/lab_pin.sym} 490 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=MP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MR
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 1160 -60 0 1 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l15 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=MP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l17 sig_type=std_logic lab=BIASENB}
C {devices/lab_pin.sym} 1540 -60 0 1 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1540 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=MD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 0 240 0 1 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 0 360 0 1 {name=l22 sig_type=std_logic lab=NT}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RT
w=0.5u
l=104u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l23 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 400 240 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 360 0 1 {name=l25 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 490 300 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 300 0 0 {name=MU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 0 {name=l27 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 780 240 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 360 0 1 {name=l155 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 870 300 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 300 0 0 {name=MQ
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l29 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l30 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1250 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=MB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l33 sig_type=std_logic lab=BIASENB}
C {devices/lab_pin.sym} 1540 240 0 1 {name=l34 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1540 360 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 300 0 0 {name=MV
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -60 600 0 0 {name=l37 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 20 540 0 1 {name=l38 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 20 660 0 1 {name=l39 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 110 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=SF1
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 600 0 0 {name=l41 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 400 540 0 1 {name=l42 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 400 660 0 1 {name=l43 sig_type=std_logic lab=A10}
C {devices/lab_pin.sym} 490 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 600 0 0 {name=S10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 600 0 0 {name=l45 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 780 540 0 1 {name=l46 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 780 660 0 1 {name=l47 sig_type=std_logic lab=A11}
C {devices/lab_pin.sym} 870 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 600 0 0 {name=S11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l49 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 1160 540 0 1 {name=l50 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 1160 660 0 1 {name=l51 sig_type=std_logic lab=A12}
C {devices/lab_pin.sym} 1250 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 600 0 0 {name=S12
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l53 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1540 540 0 1 {name=l54 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 1540 660 0 1 {name=l55 sig_type=std_logic lab=A13}
C {devices/lab_pin.sym} 1630 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 600 0 0 {name=S13
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l57 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1920 540 0 1 {name=l58 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 1920 660 0 1 {name=l59 sig_type=std_logic lab=A14}
C {devices/lab_pin.sym} 2010 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=S14
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l61 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2300 540 0 1 {name=l62 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 2300 660 0 1 {name=l63 sig_type=std_logic lab=A15}
C {devices/lab_pin.sym} 2390 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 600 0 0 {name=S15
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -60 900 0 0 {name=l65 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 840 0 1 {name=l66 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 20 960 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 900 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MF1
l=0.5u
w=30u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 900 0 0 {name=l69 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 400 840 0 1 {name=l70 sig_type=std_logic lab=A10}
C {devices/lab_pin.sym} 400 960 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 900 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 900 0 0 {name=A10
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 900 0 0 {name=l73 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 780 840 0 1 {name=l74 sig_type=std_logic lab=A11}
C {devices/lab_pin.sym} 780 960 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 900 0 0 {name=A11
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l77 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1160 840 0 1 {name=l78 sig_type=std_logic lab=A12}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1250 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 900 0 0 {name=A12
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l81 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1540 840 0 1 {name=l82 sig_type=std_logic lab=A13}
C {devices/lab_pin.sym} 1540 960 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 900 0 0 {name=A13
l=0.5u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l85 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1920 840 0 1 {name=l86 sig_type=std_logic lab=A14}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2010 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=A14
l=0.5u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l89 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2300 840 0 1 {name=l90 sig_type=std_logic lab=A15}
C {devices/lab_pin.sym} 2300 960 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2390 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 900 0 0 {name=A15
l=0.5u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l93 sig_type=std_logic lab=BIASEN}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l94 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l95 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 110 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=SF2
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l97 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 400 1140 0 1 {name=l98 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 400 1260 0 1 {name=l99 sig_type=std_logic lab=A20}
C {devices/lab_pin.sym} 490 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1200 0 0 {name=S20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l101 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 780 1140 0 1 {name=l102 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 780 1260 0 1 {name=l103 sig_type=std_logic lab=A21}
C {devices/lab_pin.sym} 870 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1200 0 0 {name=S21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l105 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 1160 1140 0 1 {name=l106 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 1160 1260 0 1 {name=l107 sig_type=std_logic lab=A22}
C {devices/lab_pin.sym} 1250 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1200 0 0 {name=S22
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l109 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1540 1140 0 1 {name=l110 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 1540 1260 0 1 {name=l111 sig_type=std_logic lab=A23}
C {devices/lab_pin.sym} 1630 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1200 0 0 {name=S23
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l113 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1920 1140 0 1 {name=l114 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 1920 1260 0 1 {name=l115 sig_type=std_logic lab=A24}
C {devices/lab_pin.sym} 2010 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1200 0 0 {name=S24
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l117 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2300 1140 0 1 {name=l118 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 2300 1260 0 1 {name=l119 sig_type=std_logic lab=A25}
C {devices/lab_pin.sym} 2390 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1200 0 0 {name=S25
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -60 1500 0 0 {name=l121 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l122 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 1500 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MF2
l=0.5u
w=30u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l125 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 400 1440 0 1 {name=l126 sig_type=std_logic lab=A20}
C {devices/lab_pin.sym} 400 1560 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 1500 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1500 0 0 {name=A20
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l129 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 780 1440 0 1 {name=l130 sig_type=std_logic lab=A21}
C {devices/lab_pin.sym} 780 1560 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 1500 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1500 0 0 {name=A21
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l133 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1160 1440 0 1 {name=l134 sig_type=std_logic lab=A22}
C {devices/lab_pin.sym} 1160 1560 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1250 1500 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1500 0 0 {name=A22
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l137 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1540 1440 0 1 {name=l138 sig_type=std_logic lab=A23}
C {devices/lab_pin.sym} 1540 1560 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 1500 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1500 0 0 {name=A23
l=0.5u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l141 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1920 1440 0 1 {name=l142 sig_type=std_logic lab=A24}
C {devices/lab_pin.sym} 1920 1560 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2010 1500 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1500 0 0 {name=A24
l=0.5u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l145 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2300 1440 0 1 {name=l146 sig_type=std_logic lab=A25}
C {devices/lab_pin.sym} 2300 1560 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2390 1500 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1500 0 0 {name=A25
l=0.5u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 0 1740 0 1 {name=l149 sig_type=std_logic lab=CS1}
C {devices/lab_pin.sym} 0 1860 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1800 0 0 {name=Cwire1
m=1
value=10f}
C {devices/lab_pin.sym} 380 1740 0 1 {name=l151 sig_type=std_logic lab=CS2}
C {devices/lab_pin.sym} 380 1860 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 380 1800 0 0 {name=Cwire2
m=1
value=10f}
C {devices/lab_pin.sym} 760 1740 0 1 {name=l153 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 760 1860 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 760 1800 0 0 {name=Cwire3
m=1
value=20f}
C {devices/lab_pin.sym} -60 2100 0 0 {name=l157 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l158 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l159 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 110 2100 0 1 {name=l160 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MQT
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l161 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 400 2040 0 1 {name=l162 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 400 2160 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 2100 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2100 0 0 {name=MT
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l165 sig_type=std_logic lab=BIASENB}
C {devices/lab_pin.sym} 780 2040 0 1 {name=l166 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 780 2160 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 2100 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2100 0 0 {name=MDT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 2100 0 0 {name=l169 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1160 2040 0 1 {name=l170 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 2160 0 1 {name=l171 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1250 2100 0 1 {name=l172 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2100 0 0 {name=MQV
l=1u
w=10u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 2100 0 0 {name=l173 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1540 2040 0 1 {name=l174 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1540 2160 0 1 {name=l175 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1630 2100 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2100 0 0 {name=MVR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 2040 0 1 {name=l177 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1900 2160 0 1 {name=l178 sig_type=std_logic lab=Y}
C {sg13g2_pr/rppd.sym} 1900 2100 0 0 {name=RX
w=0.5u
l=11u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2220 2100 0 0 {name=l179 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2300 2040 0 1 {name=l180 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2300 2160 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2390 2100 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2100 0 0 {name=MX
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1740 0 1 {name=l200 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1140 1860 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1140 1800 0 0 {name=Cwire4
m=1
value=20f}
C {devices/lab_pin.sym} 1900 240 0 1 {name=l202 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 1900 360 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 300 0 0 {name=CT
model=cap_cmim
w=22.5u
l=22.5u
m=1
spiceprefix=X}
