* wt_rf analog macro
.subckt wt_rf INP INN OUTP OUTN VTUNE IREF BANK0 BANK1 BANK2
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIASEN MUTE VDDA VSS
XGM INP INN T1P T1N NT VB VDDA VSS wt_gm
XL1 T1P T1N VDDA wt_ind
XL2 T2P T2N VDDA wt_ind
XCORE T1P T1N T2P T2N CS1 CS2 VTUNE BANK0 BANK1 BANK2 VDDA VSS wt_core
XDAC IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIASEN CS1 CS2 NT VB VDDA VSS wt_dac
XBUF T2P T2N OUTP OUTN NT BIASEN MUTE VDDA VSS wt_buf
.ends wt_rf
