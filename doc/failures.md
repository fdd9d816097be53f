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
