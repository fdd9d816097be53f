ringing of coupled lc tanks with ideal elements
* gnet is the net conductance per side, negative for a growing ring
.param gnet=0.05m ctank=2.77p cc=66f

* Tank 1 starts charged, tank 2 starts empty
L1p t1p 0 1.5n
L1n t1n 0 1.5n
C1p t1p 0 {ctank}
C1n t1n 0 {ctank}
G1p t1p 0 t1p 0 {gnet}
G1n t1n 0 t1n 0 {gnet}

L2p t2p 0 1.5n
L2n t2n 0 1.5n
C2p t2p 0 {ctank}
C2n t2n 0 {ctank}
G2p t2p 0 t2p 0 {gnet}
G2n t2n 0 t2n 0 {gnet}

Ccp t1p t2p {cc}
Ccn t1n t2n {cc}
.ic v(t1p)=10m v(t1n)=-10m v(t2p)=0 v(t2n)=0
.end
