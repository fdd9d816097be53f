* wt_core resonator core
.subckt wt_core T1P T1N T2P T2N CS1 CS2 VTUNE B0 B1 B2 VDDA VSS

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
* Tank 2 is 0.4 um narrower because the buffer's gate capacitance loads it more than the transconductor's drains load tank 1.
XF1P T1P VSS cap_cmim w=34.6u l=34.6u
XF1N T1N VSS cap_cmim w=34.6u l=34.6u
XF2P T2P VSS cap_cmim w=34.2u l=34.2u
XF2N T2N VSS cap_cmim w=34.2u l=34.2u

* coupling, two units a side
XCC1 T1P T2P cap_cmim w=4.7u l=4.7u
XCC2 T1P T2P cap_cmim w=4.7u l=4.7u
XCC3 T1N T2N cap_cmim w=4.7u l=4.7u
XCC4 T1N T2N cap_cmim w=4.7u l=4.7u
.ends wt_core
