* wt_core resonator core
.subckt wt_core T1P T1N T2P T2N CS1 CS2 VTUNE B0 B1 B2 BW CW0 CW1 VDDA VSS

* negative-gm pairs, one per tank, identical
XN1 T1P T1N CS1 VSS wt_ngm
XN2 T2P T2N CS2 VSS wt_ngm

* varactors on the bench tuning voltage
XV1 T1P T1N VTUNE VSS wt_var
XV2 T2P T2N VTUNE VSS wt_var

* switched banks, both on one code
XB1 T1P T1N B0 B1 B2 VDDA VSS wt_bank
XB2 T2P T2N B0 B1 B2 VDDA VSS wt_bank

* fixed tank capacitance
* Smaller than with a direct coupling MIM, because every arm of the T-sections below loads its
* tank in the antiphase mode. Tank 2 is 0.4 um narrower because the buffer's gate capacitance
* loads it more than the transconductor's drains load tank 1. 34.2 um is the least that still
* takes tank 2 alone under 2.40 GHz at ff_hot (2.395 GHz, core bench), and it leaves the macro's
* top centre at 2.519 GHz at ss_cold.
XF1P T1P VSS cap_cmim w=34.2u l=34.2u
XF1N T1N VSS cap_cmim w=34.2u l=34.2u
XF2P T2P VSS cap_cmim w=33.8u l=33.8u
XF2N T2N VSS cap_cmim w=33.8u l=33.8u

* Coupling: per side, T-sections from tank 1 to a midpoint and from the midpoint to tank 2.
* Every arm is written tank first, so the MIM's bottom plate (and its substrate capacitance)
* sits on the midpoint. In the antiphase mode each midpoint sits at 0 V; in the in-phase
* (upper) mode it follows its tanks, so its rppd to VSS damps the upper mode alone and is the
* midpoint's DC path.
* A switched section is off when its NMOS shorts its two midpoints together, so that its arms
* are capacitance to ground in the antiphase mode and load both modes alike. The midpoints sit
* at 0 V DC, so the gate needs no more than VDDA. The in-phase current of an off section flows
* through the switch and damps the upper mode by about (w C)^2 Ron, so each switch is sized
* with its arm (W about 0.4 um per fF), and the fixed section's resistor is longer to give back
* that damping. A switched section's resistor is then shorter than the fixed one's, in
* proportion, so that the upper mode's damping follows the coupling in every code.

* A: fixed section, the 40 MHz range's coupling with CW at 0
* Arms of 30 um2 give about 33 MHz of width at CW 0 with BW low (tt). The resistor is 40 um, not
* the 14 um of l x arm area = 435 um um2, because it also gives back the upper-mode damping of the
* off switches.
XAP1 T1P MAP cap_cmim w=5.5u l=5.5u
XAP2 T2P MAP cap_cmim w=5.5u l=5.5u
XRAP MAP VSS VSS rppd w=0.5u l=40u b=0
XAN1 T1N MAN cap_cmim w=5.5u l=5.5u
XAN2 T2N MAN cap_cmim w=5.5u l=5.5u
XRAN MAN VSS VSS rppd w=0.5u l=40u b=0

* B: range section, on under BW high (80 MHz range)
* Arms of 56 um2 take the width from about 40 to 80 MHz. The resistor, 0.65 of the area rule,
* was shortened from 6.2 to 5.0 um on the schematic core until the two modes' loss at code 30
* agreed within 0.02 mS in both ranges. The switch is about 0.4 um per fF of arm.
XBP1 T1P MBP cap_cmim w=7.5u l=7.5u
XBP2 T2P MBP cap_cmim w=7.5u l=7.5u
XRBP MBP VSS VSS rppd w=0.5u l=5.0u b=0
XBN1 T1N MBN cap_cmim w=7.5u l=7.5u
XBN2 T2N MBN cap_cmim w=7.5u l=7.5u
XRBN MBN VSS VSS rppd w=0.5u l=5.0u b=0
XSB MBP SB MBN VSS sg13_lv_nmos w=32u l=0.13u ng=4

* C0: coupling trim LSB, on under CW0 high, in both ranges
* Arms of 10 um2 move the width by about 7 MHz in the 80 MHz range (6 MHz in the 40 MHz range),
* so the four CW codes span the spread of width over corners and channels (CW 0 at ss_cold and
* 2.50 GHz, CW 3 at ff_hot and 2.40 GHz). Resistor at 0.8 of the area rule, as the switched
* sections give the fixed one's extra damping back.
XC0P1 T1P M0P cap_cmim w=3.2u l=3.2u
XC0P2 T2P M0P cap_cmim w=3.2u l=3.2u
XR0P M0P VSS VSS rppd w=0.5u l=34u b=0
XC0N1 T1N M0N cap_cmim w=3.2u l=3.2u
XC0N2 T2N M0N cap_cmim w=3.2u l=3.2u
XR0N M0N VSS VSS rppd w=0.5u l=34u b=0
XS0 M0P S0 M0N VSS sg13_lv_nmos w=6u l=0.13u ng=1

* C1: coupling trim MSB, twice C0's area, on under CW1 high, in both ranges
* Resistor and switch scaled from C0's by the arm area.
XC1P1 T1P M1P cap_cmim w=4.5u l=4.5u
XC1P2 T2P M1P cap_cmim w=4.5u l=4.5u
XR1P M1P VSS VSS rppd w=0.5u l=17u b=0
XC1N1 T1N M1N cap_cmim w=4.5u l=4.5u
XC1N2 T2N M1N cap_cmim w=4.5u l=4.5u
XR1N M1N VSS VSS rppd w=0.5u l=17u b=0
XS1 M1P S1 M1N VSS sg13_lv_nmos w=12u l=0.13u ng=2

* shunt drivers: a high pin turns its section on; the bank's inverter sizes, as each drives
* only gate capacitance
XMNB SB BW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB SB BW VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMN0 S0 CW0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP0 S0 CW0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 S1 CW1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 S1 CW1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends wt_core
