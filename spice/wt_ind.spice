* wt_ind lumped tank inductor
* Two 1.5 nH halves to the centre tap, each with 2.30 ohm series loss: Q = 2 pi 2.44 GHz 1.5 nH / 2.30 ohm = 10.
* The inductor sits outside the drawn core, and the kit has no inductor model, so it is ideal L with its loss.
.subckt wt_ind P N CT
L1 P MP 1.5n
R1 MP CT 2.30
L2 N MN 1.5n
R2 MN CT 2.30
.ends wt_ind
