* Bench reference for every bench, AC and transient
* A kit PMOS mirror, as the radio's, sources iref_ua into IREF while ENBS is low. Its
* output current moves with the corner, so the trim is found with the current that
* the transients see.
VREFS REFS 0 {vdd}
IREFB REFD 0 {iref_ua*1e-6}
XMRD REFD REFD REFS REFS sg13_lv_pmos w=4u l=2u ng=1
XMRO REFO REFD REFS REFS sg13_lv_pmos w=4u l=2u ng=1
XMRS IREFM ENBR REFO REFS sg13_lv_pmos w=2u l=0.13u ng=1
VIREF IREFM IREF 0
RENB ENBS ENBR 50
