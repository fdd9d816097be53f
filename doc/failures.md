# Design failures

Each failure met while building the first schematic is kept here with its cause and its fix.
A failure without a fix yet is also listed in signoff/pending. Every figure below is from the
schematic. Unless a section names another command, it comes from `signoff run
signoff/wiltune.toml` (run by `make test`).

## Main transient stopped at the first code step

The main bench (`signoff sim signoff/wiltune.toml main --corner tt`, then its deck run by hand
in ngspice with each change below) stopped with "timestep too small" (trouble at the IREF
reference branch) at 480.27 ns, the instant that the sequencer's first code step leaves d_cosim, with the step capped
at 6 ps. The same deck with gear integration, and with 0.2 pF added on the IREF pin, stopped at
the same instant. With a 10 ps or 40 ps cap it ran through. The cause is the simulator's handling
of an XSPICE event that falls between two closely spaced analog points, not the circuit, because
the same wake-up runs through at a coarser step. Fix: the main bench caps the step at 10 ps,
which still gives 41 points a cycle at 2.44 GHz and more than the 20 a cycle that the tone
measurement asks for.

## Trimmed band one code short of oscillation

The trim at ss_cold ends at code 33 with a 5.9 MHz band, tank 1 at 0.06 mS per side, and code 34
unstable. Over 20 mismatch seeds at tt, 8 trims end the same way (0.77 to 73.6 MHz). Two causes
add up. The fixed DAC offset between the two tanks balances them at tt only, because a current
offset and the transconductor's output conductance move differently with process and
temperature. The flatness test looks only inside the -3 dB band, so once the lower hump falls
more than 3 dB below the upper one, the search reads one narrow band with no dip and keeps
climbing. Planned fix: a cascoded transconductor with identical tanks and DAC outputs, and a
trim that counts every hump within 20 dB of the peak and checks both modes two codes higher
(design review findings 9 to 11). Pending: bw_mc, tune_gap, tune_high.

## Passband splits above 2.475 GHz at the trim code

At the one code trimmed at 2.44 GHz, the inductor's parallel loss falls as 1/omega squared, so
the tanks' net conductance falls with frequency (0.77 mS per side at 2.44 GHz, 0.53 mS at
2.52 GHz at tt) and the band splits in two from about 2.475 to 2.52 GHz. The tune bench counts a
split band as not centred, so tune_gap misses at every corner. Fix: the same as above, with the
code trimmed to critical coupling of the less damped mode. Pending: tune_gap.

## Power-down leakage at ff_hot

With EN low, VDDA draws 10.9 uA at ff_hot against the 5 uA row (0.36 uA at tt). The mirror gate
line is held at VSS, but the wide NMOS tails (wt_gm 200 um, wt_buf 2 x 210 um) and the DAC's
fixed outputs leak about 16 nA per um at zero VGS and 85 C with most of VDDA across them. Fix
not made yet: a series off device in each tail, or longer tails, so that the leaking device
sees a negative VGS or a lower DIBL. Pending: ipd.

## Drawn core tunes low at ss_cold

The extracted core holds about 95 fF of wiring on each tank side (36 fF to VSS, 17 fF to VTUNE,
the rest to the pair sources, the control lines and the other tank) where the schematic had
estimated 13 fF. With its lumped inductors and the code-0 bias, tank 1 then reaches at most
2.447 GHz at ss_cold (bank 0, VTUNE 1.1 V), so core_tune_gap reads 52.6 MHz there and 0 MHz at tt
and ff_hot. The layout also adds 6.3 fF between T1P and T2P, about 10% on top of Cc. Fix not made
yet: about 6% less fixed MIM area per side (36.8 um to about 35.7 um), which moves every
resonance up by about 2.2% and leaves ff_hot's lowest resonance near 2.39 GHz, or less wiring
under the tank bars. Pending: core_tune_gap.

## Magic layout slips found by the sign-off

Magic writes the rppd resistors without EXTBlock, so LVS saw no resistors: layout/add_extblock.py
copies the pSD of each resistor head to EXTBlock (111/0) after the GDS is written. The inverter
sources reached VSS only through the substrate, which LVS refuses: a Metal4 strap now joins each
inverter tap to the VSS bus on the top edge. A straight gate line at the nMOS contact height
passed 0.095 um from the pMOS drain Metal1 (M1.b), so the line now steps up to the pMOS contact
height between the two devices.
