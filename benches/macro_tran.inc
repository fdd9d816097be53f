* wiltune in its transient bench
* The bench script sets every parameter below with .param lines ahead of this file.

* bit levels from the codes
.param bank0v={vdd*(bank-2*floor(bank/2))} bank1v={vdd*(floor(bank/2)-2*floor(bank/4))} bank2v={vdd*floor(bank/4)}
.param trim0v={vdd*(trim-2*floor(trim/2))} trim1v={vdd*(floor(trim/2)-2*floor(trim/4))}
.param trim2v={vdd*(floor(trim/4)-2*floor(trim/8))} trim3v={vdd*(floor(trim/8)-2*floor(trim/16))}
.param trim4v={vdd*(floor(trim/16)-2*floor(trim/32))} trim5v={vdd*floor(trim/32)}
.param next0v={vdd*(trim_next-2*floor(trim_next/2))} next1v={vdd*(floor(trim_next/2)-2*floor(trim_next/4))}
.param next2v={vdd*(floor(trim_next/4)-2*floor(trim_next/8))} next3v={vdd*(floor(trim_next/8)-2*floor(trim_next/16))}
.param next4v={vdd*(floor(trim_next/16)-2*floor(trim_next/32))} next5v={vdd*floor(trim_next/32)}

XWT INP INN OUTP OUTN VTUNE IREF BANK0 BANK1 BANK2 BW CW0 CW1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ EN CLK READY VDDA VDDD 0 wiltune

* supplies, apart so that each is counted
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* enable and 40 MHz clock, 100 ps edges through 50 ohm
VEN ENS 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_off} {vdd} {t_off+100p} 0)
REN ENS EN 50
VENB ENBS 0 pwl(0 {vdd} {t_en} {vdd} {t_en+100p} 0 {t_off} 0 {t_off+100p} {vdd})
VCLK CLKS 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
RCLK CLKS CLK 50

* bench reference, on while EN is high
.include reference.inc

* static controls through source resistance, TRIM moving to trim_next at t_step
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
VTRIM0 TR0 0 pwl(0 {trim0v} {t_step} {trim0v} {t_step+100p} {next0v})
RTRIM0 TR0 TRIM0 1k
VTRIM1 TR1 0 pwl(0 {trim1v} {t_step} {trim1v} {t_step+100p} {next1v})
RTRIM1 TR1 TRIM1 1k
VTRIM2 TR2 0 pwl(0 {trim2v} {t_step} {trim2v} {t_step+100p} {next2v})
RTRIM2 TR2 TRIM2 1k
VTRIM3 TR3 0 pwl(0 {trim3v} {t_step} {trim3v} {t_step+100p} {next3v})
RTRIM3 TR3 TRIM3 1k
VTRIM4 TR4 0 pwl(0 {trim4v} {t_step} {trim4v} {t_step+100p} {next4v})
RTRIM4 TR4 TRIM4 1k
VTRIM5 TR5 0 pwl(0 {trim5v} {t_step} {trim5v} {t_step+100p} {next5v})
RTRIM5 TR5 TRIM5 1k
CREADY READY 0 20f

* two tones from a 100 ohm differential source, from t_rf on
VSP1 SP SP2 dc 0 sin(0 {a1/2} {f1} {t_rf})
VSP2 SP2 0 dc 0 sin(0 {a2/2} {f2} {t_rf} 0 {phase2})
VSN1 SN SN2 dc 0 sin(0 {-a1/2} {f1} {t_rf})
VSN2 SN2 0 dc 0 sin(0 {-a2/2} {f2} {t_rf} 0 {phase2})
RSP SP INP 50
RSN SN INN 50

* mixer load
RLP OUTP 0 100
CLP OUTP 0 0.3p
RLN OUTN 0 100
CLN OUTN 0 0.3p
