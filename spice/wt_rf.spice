* wt_rf analog macro
.subckt wt_rf INP INN OUTP OUTN VTUNE IREF BANK0 BANK1 BANK2 BW CW0 CW1
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIASEN MUTE VDDA VSS kl=0
XGM INP INN T1P T1N NG VB VDDA VSS wt_gm
XL T1P T1N T2P T2N VDDA wt_ind kl={kl}
XCORE K1P K1N K2P K2N CS1 CS2 VTUNE BANK0 BANK1 BANK2 BW CW0 CW1 VDDA VSS wt_core
* Tank wiring of the drawn core, which its extraction leaves out
RW1P T1P K1P {rw_t1p}
RW1N T1N K1N {rw_t1n}
RW2P T2P K2P {rw_t2p}
RW2N T2N K2N {rw_t2n}
XDAC IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIASEN CS1 CS2 NT NG VB VDDA VSS wt_dac
XBUF T2P T2N OUTP OUTN NT BIASEN MUTE VDDA VSS wt_buf

* mute shunts, one across each tank so that both carry the same off-capacitance
XMUTE1 T1P T1N MUTE VDDA VSS wt_mute
XMUTE2 T2P T2N MUTE VDDA VSS wt_mute
.ends wt_rf
