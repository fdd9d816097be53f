* wt_rf in its pulse bench
* The stab bench sets bank, vtune and code with alterparam and reset.
.param bank=0 vtune=0.6 code=0 iref_ua=20 bw=1 cw=2
.param t_pulse=20n w_pulse=1n i_pulse=0.5m t_edge=100p

* bit levels from the codes
.param bank0v={vdd*(bank-2*floor(bank/2))} bank1v={vdd*(floor(bank/2)-2*floor(bank/4))} bank2v={vdd*floor(bank/4)}
.param code0v={vdd*(code-2*floor(code/2))} code1v={vdd*(floor(code/2)-2*floor(code/4))}
.param code2v={vdd*(floor(code/4)-2*floor(code/8))} code3v={vdd*(floor(code/8)-2*floor(code/16))}
.param code4v={vdd*(floor(code/16)-2*floor(code/32))} code5v={vdd*floor(code/32)}

XRF INP INN OUTP OUTN VTUNE IREF BANK0 BANK1 BANK2 BW CW0 CW1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIASEN MUTE VDDA 0 wt_rf

* supply and reference as in the AC bench, so the bias matches the trim
VDDA VDDA 0 {vdd}
VENB ENBS 0 0
.include reference.inc

* static controls through source resistance
VVTUNE VTS 0 {vtune}
RVTUNE VTS VTUNE 1k
VBANK0 BK0 0 {bank0v}
RBANK0 BK0 BANK0 1k
VBANK1 BK1 0 {bank1v}
RBANK1 BK1 BANK1 1k
VBANK2 BK2 0 {bank2v}
RBANK2 BK2 BANK2 1k
VBW BWS 0 {bw*vdd}
RBW BWS BW 1k
VCW0 CWS0 0 {vdd*(cw-2*floor(cw/2))}
RCW0 CWS0 CW0 1k
VCW1 CWS1 0 {vdd*floor(cw/2)}
RCW1 CWS1 CW1 1k
VCODE0 CD0 0 {code0v}
RCODE0 CD0 CODE0 1k
VCODE1 CD1 0 {code1v}
RCODE1 CD1 CODE1 1k
VCODE2 CD2 0 {code2v}
RCODE2 CD2 CODE2 1k
VCODE3 CD3 0 {code3v}
RCODE3 CD3 CODE3 1k
VCODE4 CD4 0 {code4v}
RCODE4 CD4 CODE4 1k
VCODE5 CD5 0 {code5v}
RCODE5 CD5 CODE5 1k
VBIASEN BES 0 {vdd}
RBIASEN BES BIASEN 1k
VMUTE MTS 0 0
RMUTE MTS MUTE 1k

* 100 ohm differential source at rest
RSP INP 0 50
RSN INN 0 50

* mixer load
RLP OUTP 0 100
CLP OUTP 0 0.3p
RLN OUTN 0 100
CLN OUTN 0 0.3p

* current pulse across tank 1
IKICK XRF.T1N XRF.T1P dc 0 pulse(0 {i_pulse} {t_pulse} {t_edge} {t_edge} {w_pulse-t_edge} 1)

.save v(xrf.t1p) v(xrf.t1n) v(xrf.t2p) v(xrf.t2n) v(outp) v(outn)
