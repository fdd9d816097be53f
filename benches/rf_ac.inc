* wt_rf in its AC bench
* The trim search sets bank, vtune, code, probe and mute by altering the sources below, with no reset.
.param bank=0 vtune=0.6 code=0 probe=0 mute=0 iref_ua=20 bw=1 cw=2 kl=0

* bit levels from the codes
.param bank0v={vdd*(bank-2*floor(bank/2))} bank1v={vdd*(floor(bank/2)-2*floor(bank/4))} bank2v={vdd*floor(bank/4)}
.param code0v={vdd*(code-2*floor(code/2))} code1v={vdd*(floor(code/2)-2*floor(code/4))}
.param code2v={vdd*(floor(code/4)-2*floor(code/8))} code3v={vdd*(floor(code/8)-2*floor(code/16))}
.param code4v={vdd*(floor(code/16)-2*floor(code/32))} code5v={vdd*floor(code/32)}

XRF INP INN OUTP OUTN VTUNE IREF BANK0 BANK1 BANK2 BW CW0 CW1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIASEN MUTE VDDA 0 wt_rf kl={kl}

* supply, reference and static controls
VDDA VDDA 0 {vdd}
VENB ENBS 0 0
.include reference.inc
VTUNE VTUNE 0 {vtune}
VBANK0 BANK0 0 {bank0v}
VBANK1 BANK1 0 {bank1v}
VBANK2 BANK2 0 {bank2v}
VBW BW 0 {bw*vdd}
VCW0 CW0 0 {vdd*(cw-2*floor(cw/2))}
VCW1 CW1 0 {vdd*floor(cw/2)}
VCODE0 CODE0 0 {code0v}
VCODE1 CODE1 0 {code1v}
VCODE2 CODE2 0 {code2v}
VCODE3 CODE3 0 {code3v}
VCODE4 CODE4 0 {code4v}
VCODE5 CODE5 0 {code5v}
VBIASEN BIASEN 0 {vdd}
VMUTE MUTE 0 {mute*vdd}

* 100 ohm differential source, 1 V differential
VSP SP 0 dc 0 ac {probe==0 ? 0.5 : 0}
VSN SN 0 dc 0 ac {probe==0 ? -0.5 : 0}
RSP SP INP 50
RSN SN INN 50

* mixer load
RLP OUTP 0 100
CLP OUTP 0 0.3p
RLN OUTN 0 100
CLN OUTN 0 0.3p

* tank probes: the other tank shorted, so Cc adds only capacitance to the probed one
CSH2 XRF.T2P XRF.T2N {probe==1 ? 1n : 1e-21}
CSH1 XRF.T1P XRF.T1N {probe==2 ? 1n : 1e-21}
IPR1 XRF.T1N XRF.T1P dc 0 ac {probe==1 || probe==3 || probe==4 ? 1 : 0}
IPR2 XRF.T2N XRF.T2P dc 0 ac {probe==2 || probe==3 ? 1 : 0}

* coupling probe (probe 4): tank 1 driven alone and nothing shorted, for the model's Y21

* in-phase probe (probe 3): both tanks driven with 1 A in phase and neither shorted
* Its admittance is 2 A over the sum of the two tank voltages, 2/(V1 + V2). Matched tanks
* then carry no current in Cc, so this is one tank's admittance at the upper mode. Its real
* part has the sign of the power that both tanks absorb, and goes negative as that mode grows.
