* wt_ind lumped tank inductors, both tanks, with their mutual coupling
* Each inductor is two 1.5 nH halves to its centre tap, each with 2.30 ohm series loss:
* Q = 2 pi 2.44 GHz 1.5 nH / 2.30 ohm = 10. The inductors sit outside the drawn core, and the
* kit has no inductor model, so they are ideal L with their loss.
* kl is the coupling coefficient between the two tanks' inductors, half to half (0 when they
* sit on opposite sides of the macro). A positive kl drives tank 2 in phase with tank 1, against
* the capacitive coupling, and narrows the band.
.subckt wt_ind P1 N1 P2 N2 CT kl=0
L1 P1 M1P 1.5n
R1 M1P CT 2.30
L2 N1 M1N 1.5n
R2 M1N CT 2.30
L3 P2 M2P 1.5n
R3 M2P CT 2.30
L4 N2 M2N 1.5n
R4 M2N CT 2.30
KP L1 L3 {kl}
KN L2 L4 {kl}
.ends wt_ind
