pin sources named as in the macro's ac bench
.param vdd=1.2

* static pins, each into a load
VBANK0 bank0 0 0
VBANK1 bank1 0 0
VBANK2 bank2 0 0
VCODE0 code0 0 0
VCODE1 code1 0 0
VCODE2 code2 0 0
VCODE3 code3 0 0
VCODE4 code4 0 0
VCODE5 code5 0 0
VTUNE vtune 0 0.6
VMUTE mute 0 0
RBANK bank0 bank1 1k
RCODE code0 code5 1k
RTUNE vtune mute 1k

* drive and probes across two resistive tanks
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac -0.5
RSP sp t1p 50
RSN sn t1n 50
R1 t1p t1n 100
R2 t2p t2n 100
RC1 t1p t2p 1meg
RC2 t1n t2n 1meg
CSH1 t1p t1n 1e-21
CSH2 t2p t2n 1e-21
IPR1 t1n t1p dc 0 ac 0
IPR2 t2n t2p dc 0 ac 0
.end
