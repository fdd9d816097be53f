* Blocks of wt_rf apart, for the model's gains and DC-sweep fits
* One source VD drives every block at once: 1 V in AC, swept in DC. Each block is
* driven differentially around its own operating point by E sources.
.param bank=0 vtune=0.6 code=0 iref_ua=20 bw=1 cw=2

* bit levels from the codes
.param bank0v={vdd*(bank-2*floor(bank/2))} bank1v={vdd*(floor(bank/2)-2*floor(bank/4))} bank2v={vdd*floor(bank/4)}
.param code0v={vdd*(code-2*floor(code/2))} code1v={vdd*(floor(code/2)-2*floor(code/4))}
.param code2v={vdd*(floor(code/4)-2*floor(code/8))} code3v={vdd*(floor(code/8)-2*floor(code/16))}
.param code4v={vdd*(floor(code/16)-2*floor(code/32))} code5v={vdd*floor(code/32)}

* supply, reference and controls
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
VMUTE MUTE 0 0
VD VD 0 dc 0 ac 1

XDAC IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIASEN CS1 CS2 NT NG VB VDDA 0 wt_dac

* transconductor: gates driven around VB, drains held at the tank's DC level
XGM INP INN GOP GON NG VB VDDA 0 wt_gm
RINP INP 0 50
RINN INN 0 50
EGP XGM.GP VB VD 0 0.5
EGN XGM.GN VB VD 0 -0.5
VGOP GOP VDDA 0
VGON GON VDDA 0

* follower into the mixer load, for its gain
XBUF BIP BIN OUTP OUTN NT BIASEN MUTE VDDA 0 wt_buf
EBP BIP VDDA VD 0 0.5
EBN BIN VDDA VD 0 -0.5
RLP OUTP 0 100
CLP OUTP 0 0.3p
RLN OUTN 0 100
CLN OUTN 0 0.3p

* second follower for the DC sweep: the mixer load sits behind the output capacitors, so
* its differential part, 200 ohm between the sources, is put there
XBUFD DIP DIN DOP DON NT BIASEN MUTE VDDA 0 wt_buf
EDP DIP VDDA VD 0 0.5
EDN DIN VDDA VD 0 -0.5
RDL XBUFD.SP XBUFD.SN 200
RDOP DOP 0 100
RDON DON 0 100

* core: both tanks driven around the supply, where the inductors hold them
XCORE K1P K1N K2P K2N CS1 CS2 VTUNE BANK0 BANK1 BANK2 BW CW0 CW1 VDDA 0 wt_core
EK1P K1P VDDA VD 0 0.5
EK1N K1N VDDA VD 0 -0.5
EK2P K2P VDDA VD 0 0.5
EK2N K2N VDDA VD 0 -0.5
