coupled lc tanks with a switched coupling
.param bank=0 vtune=0.6 code=0 probe=0 bw=1 cw=2
.param wide=66f narrow=33f wide_step=0.1 narrow_step=0.25
.param gloss=2.9m gmid=0 step=0.06m cfix=2.37p lscale=1
.param cc={(bw == 1 ? wide*(1 + wide_step*(cw - 2)) : narrow*(1 + narrow_step*(cw - 2)))/lscale}
.param ctank={(cfix + (7 - bank)*85f + 0.2p*(1.1 - vtune))/lscale}
.param lside={1.5n*lscale}
.param gneg={-code*step}

* Drive and probes, probe 3 driving both tanks in phase
Iin t1n t1p dc 0 ac {probe == 0 ? 1 : 0}
Iprobe1 t1n t1p dc 0 ac {probe == 1 || probe == 3 ? 1 : 0}
Iprobe2 t2n t2p dc 0 ac {probe == 2 || probe == 3 ? 1 : 0}
Rshort1 t1p t1n {probe == 2 ? 1u : 1t}
Rshort2 t2p t2n {probe == 1 ? 1u : 1t}

* Tank 1
L1p t1p 0 {lside}
L1n t1n 0 {lside}
C1p t1p 0 {ctank}
C1n t1n 0 {ctank}
Gloss1p t1p 0 t1p 0 {gloss}
Gloss1n t1n 0 t1n 0 {gloss}
Gneg1p t1p 0 t1p 0 {gneg}
Gneg1n t1n 0 t1n 0 {gneg}

* Tank 2
L2p t2p 0 {lside}
L2n t2n 0 {lside}
C2p t2p 0 {ctank}
C2n t2n 0 {ctank}
Gloss2p t2p 0 t2p 0 {gloss}
Gloss2n t2n 0 t2n 0 {gloss}
Gneg2p t2p 0 t2p 0 {gneg}
Gneg2n t2n 0 t2n 0 {gneg}

* Coupling, whose conductance damps the lower mode alone, and output
Ccp t1p t2p {cc}
Ccn t1n t2n {cc}
Gmidp t1p t2p t1p t2p {gmid}
Gmidn t1n t2n t1n t2n {gmid}
Eoutp outp 0 t2p 0 1
Eoutn outn 0 t2n 0 1
.end
