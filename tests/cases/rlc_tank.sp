parallel rlc tank with q 20
* R = Q / (2 pi f0 C) with f0 = 1 / (2 pi sqrt(L C))
.param lval=1.5n cval=2.84p q=20
.param rval={q*sqrt(lval/cval)}

Iin 0 tank dc 0 ac 1
Rtank tank 0 {rval}
Ltank tank 0 {lval}
Ctank tank 0 {cval}
.end
