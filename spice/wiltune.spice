* wiltune macro
.subckt wiltune INP INN OUTP OUTN VTUNE IREF BANK0 BANK1 BANK2 BW CW0 CW1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EN CLK READY VDDA VDDD VSS
XSEQ EN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BIASEN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ MUTE READY VDDD VSS wt_seq_io
XRF INP INN OUTP OUTN VTUNE IREF BANK0 BANK1 BANK2 BW CW0 CW1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ BIASEN MUTE VDDA VSS wt_rf
.ends wiltune
