coupled lc tanks with ideal elements
.param bank=0 vtune=0.6 code=0 probe=0
.param cc=66f gloss1=2.9m gloss2=2.9m cfix=2.37p
.param ctank={cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune)}
.param gneg={-code*0.06m}

* Drive and probes, probe 3 driving both tanks in phase
Iin t1n t1p dc 0 ac {probe == 0 ? 1 : 0}
Iprobe1 t1n t1p dc 0 ac {probe == 1 || probe == 3 ? 1 : 0}
Iprobe2 t2n t2p dc 0 ac {probe == 2 || probe == 3 ? 1 : 0}
Rshort1 t1p t1n {probe == 2 ? 1u : 1t}
Rshort2 t2p t2n {probe == 1 ? 1u : 1t}

* Tank 1
L1p t1p 0 1.5n
L1n t1n 0 1.5n
C1p t1p 0 {ctank}
C1n t1n 0 {ctank}
Gloss1p t1p 0 t1p 0 {gloss1}
Gloss1n t1n 0 t1n 0 {gloss1}
Gneg1p t1p 0 t1p 0 {gneg}
Gneg1n t1n 0 t1n 0 {gneg}

* Tank 2
L2p t2p 0 1.5n
L2n t2n 0 1.5n
C2p t2p 0 {ctank}
C2n t2n 0 {ctank}
Gloss2p t2p 0 t2p 0 {gloss2}
Gloss2n t2n 0 t2n 0 {gloss2}
Gneg2p t2p 0 t2p 0 {gneg}
Gneg2n t2n 0 t2n 0 {gneg}

* Coupling and output
Ccp t1p t2p {cc}
Ccn t1n t2n {cc}
Eoutp outp 0 t2p 0 1
Eoutn outn 0 t2n 0 1
.end
