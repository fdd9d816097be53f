coupled lc tanks with series inductor loss
* Each inductor half has its loss in series (Q 10 at 2.44 GHz), so its
* parallel loss falls as 1/omega^2 and the upper mode is the less damped.
.param bank=0 vtune=0.6 code=0 probe=0
.param cc=66f rloss=2.3 gfix1=1.45m gfix2=1.45m step=0.06m cfix=2.37p
.param ctank={cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune)}

* Drive and probes, probe 3 driving both tanks in phase
Iin t1n t1p dc 0 ac {probe == 0 ? 1 : 0}
Iprobe1 t1n t1p dc 0 ac {probe == 1 || probe == 3 ? 1 : 0}
Iprobe2 t2n t2p dc 0 ac {probe == 2 || probe == 3 ? 1 : 0}
Rshort1 t1p t1n {probe == 2 ? 1u : 1t}
Rshort2 t2p t2n {probe == 1 ? 1u : 1t}

* Tank 1
L1p t1p m1p 1.5n
R1p m1p 0 {rloss}
L1n t1n m1n 1.5n
R1n m1n 0 {rloss}
C1p t1p 0 {ctank}
C1n t1n 0 {ctank}
Gneg1p t1p 0 t1p 0 {-gfix1 - code*step}
Gneg1n t1n 0 t1n 0 {-gfix1 - code*step}

* Tank 2
L2p t2p m2p 1.5n
R2p m2p 0 {rloss}
L2n t2n m2n 1.5n
R2n m2n 0 {rloss}
C2p t2p 0 {ctank}
C2n t2n 0 {ctank}
Gneg2p t2p 0 t2p 0 {-gfix2 - code*step}
Gneg2n t2n 0 t2n 0 {-gfix2 - code*step}

* Coupling and output
Ccp t1p t2p {cc}
Ccn t1n t2n {cc}
Eoutp outp 0 t2p 0 1
Eoutn outn 0 t2n 0 1
.end
