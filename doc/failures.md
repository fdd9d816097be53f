# Design failures

Each failure met while building the filter is kept here with its cause and its fix.
A failure without a fix yet is also listed in signoff/pending. The figures of the sections up to
"Mismatch samples stopped on a singular matrix" come from the first schematic, before the core
was drawn. From "Drawn core tunes low at ss_cold" on, the resonator core is the extracted layout
and the other blocks are schematic. Unless a section names another command, a figure comes from
`signoff run signoff/wiltune.toml` (run by `make test`).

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

The first trim at ss_cold ended at code 33 with a 5.9 MHz band, tank 1 at 0.06 mS per side, and
code 34 unstable. Over 20 mismatch seeds at tt, 8 trims ended the same way (0.77 to 73.6 MHz).
Two causes added up. The fixed DAC offset between the two tanks balanced them at tt only, because
a current offset and the transconductor's output conductance move differently with process and
temperature. The flatness test looked only inside the -3 dB band, so once the lower hump fell
more than 3 dB below the upper one, the search read one narrow band with no dip and kept
climbing. Fix: the transconductor is cascoded (0.04 to 0.11 mS per side on tank 1 over the
corners), both DAC outputs have the same fixed part, and one 9.5 kohm rppd across the follower
inputs cancels their negative conductance (tank 2 loading 0.06 to 0.10 mS per side). The trim
now counts every hump within 20 dB of the peak and checks both tanks and the in-phase mode two
codes higher. On the extracted core the 20 seeds at tt trim to 78.8 to 80.5 MHz with at least
0.67 mS per side two codes up (`signoff sim signoff/wiltune.toml trim --corner tt -j 4`).

## Passband splits above 2.475 GHz at the trim code

At the one code trimmed at 2.44 GHz, the inductor's parallel loss falls as 1/omega squared, so
the tanks' net conductance falls with frequency, by about 0.21 mS per side from 2.44 to
2.50 GHz. The tanks then run over-coupled at the top of the range and the band splits in two,
so tune_gap missed at every corner: 23.5, 19.9 and 14.5 MHz on the first schematic, and still
22.9, 10.6 and 6.0 MHz with the tanks balanced and the new trim (tune bench run by hand at each
corner, schematic), and 16.4 MHz at tt on the extracted core. Fix: the trim backs the flat code
off by the codes that the loss drop up to 2.50 GHz is worth (3 or 4), read at code 0 from one
point of each tank probe at 2.44 and at 2.50 GHz. tune_gap is then 0 MHz at every corner in
`signoff run`, at the cost of about 1.1 dB of gain at 2.44 GHz.

## Power-down leakage at ff_hot

With EN low, VDDA drew 10.9 uA at ff_hot against the 5 uA row (0.36 uA at tt). The mirror gate
line was held at VSS, but the wide NMOS tails (wt_gm 200 um, wt_buf 2 x 210 um) and the DAC's
fixed outputs leaked about 16 nA per um at zero VGS and 85 C with most of VDDA across them. The
transconductor's gates sat at VDDA in power-down, because the VB resistor pulled them up once
its mirror was off. Fix: VB gets a PMOS header and an NMOS pull-down, so the input pair is off,
and a switch on BIASEN sits in series with each buffer tail and each fixed DAC output. The pd
bench on the schematic at ff_hot now reads 0.87 uA, of which the buffer draws 0.40 uA and the DAC
0.02 uA.

## Transconductor tail in triode at ss_cold

At ss_cold the first transconductor carried 1.06 mA of its 2.0 mA, because VB sat 0.4 V under
VDDA and the input VGS rose to 0.64 V, which left 46 mV across the tail. Fix: with the cascode
added, VB sits about 0.2 V under VDDA (RB shortened to 16 um), which keeps 0.13 V on the tail
and about 0.2 V on the input devices at every corner. The tail now carries 1.9, 2.17 and
2.32 mA at ss_cold, tt and ff_hot (block operating point run by hand).

## Re-centre splits the band at ff_hot

With the balanced tanks, the code search at ff_hot ran at the code 0 VTUNE, where the band sat
8 MHz low. Re-centring moved it up, the tanks became over-coupled there, and the band split in
two while the re-centre stepped VTUNE, which stopped the search with a measurement error
(`signoff sim signoff/wiltune.toml trim --corner ff_hot --samples 0`). Fix: the re-centre now
steps the code down by two and tries again when the band splits on the way, and the next round
searches the code from there. ff_hot then trims at code 36 in two rounds.

## Mismatch samples stopped on a singular matrix

Three of 20 mismatch samples at tt stopped in their first AC sweep. ngspice reported a singular
matrix at the operating point (once at the rppd midpoint of the follower load, later at the
transconductor gates), then solved it by gmin stepping, and the session treated the warning as
a failure. Fix: the follower load is one rppd with no midpoint, and the session accepts a
singular matrix that a completed gmin or source stepping follows (tests/test_spice.py).

## Drawn core tunes low at ss_cold

The extracted core holds about 95 fF of wiring on each tank side (36 fF to VSS, 17 fF to VTUNE,
the rest to the pair sources, the control lines and the other tank) where the schematic had
estimated 13 fF. With its lumped inductors and the code-0 bias, tank 1 then reached at most
2.447 GHz at ss_cold, so core_tune_gap read 52.6 MHz there. The layout also adds 6.3 fF between
T1P and T2P, about 10% on top of Cc. Fix: the fixed MIMs went from 36.8 and 36.4 um to 34.6 and
34.2 um, the bank MIMs grew by 15% in area (LSB 9.2 um) to widen the span, and Cc went back to
4.7 um after a 5.0 um trial gave 88 MHz on the extracted core. The core alone now reaches 2.19 to
2.57 GHz at ss_cold and 2.38 to 2.78 GHz at ff_hot (`signoff sim signoff/wt_core.toml core`).
An odd finger count on the widened bank switches then failed LVS, because the script draws each
switch as two equal halves, so the switches use even counts (40, 80 and 160 um).

## Magic layout slips found by the sign-off

Magic writes the rppd resistors without EXTBlock, so LVS saw no resistors: layout/add_extblock.py
copies the pSD of each resistor head to EXTBlock (111/0) after the GDS is written. The inverter
sources reached VSS only through the substrate, which LVS refuses: a Metal4 strap now joins each
inverter tap to the VSS bus on the top edge. A straight gate line at the nMOS contact height
passed 0.095 um from the pMOS drain Metal1 (M1.b), so the line now steps up to the pMOS contact
height between the two devices.

## Gain under 6 dB at fast, hot and low supply

`make crossings` (doc/crossings.md) trimmed the filter at fast transistors, 85 C and 1.08 V with
worst-case passives to 5.92 dB at 2.44 GHz, under the 6 dB gain row, while every other figure
at every crossing held. The transconductor's gm falls when hot at low supply, and the band-edge
back-off of the trim costs about 1.1 dB everywhere. Fix: the transconductor tail went from 2.0
to 2.5 mA (M3 from 200 to 250 um), and the trim at that crossing now gives 6.82 dB
(`WILTUNE_CORNER=ff_hot_low_wcs python3 benches/trim.py`). The tail keeps 0.11 V across it at
ss_cold, 0.02 V less than before, and the TRIM step while ON moves the tails by 0.76% there
(wake bench), under the 1% row. A second `make crossings` with the 2.5 mA transconductor holds
every figure at every crossing, with 6.82 dB of AC gain at that crossing.

## IIP3 levels too close to the intercept

The first `make iip3`, with the 2.0 mA transconductor, drove the extracted core with two tones
at -36 and -30 dBm at the pins (referred to 100 ohm differential). The larger IM3 product rose by 15.9 dB for the 6 dB step, a
slope of 2.65, so the intercept check refused it. Taken one level at a time the intercept was
-16.1 and -15.5 dBm, against -16.1 dBm from the model at the same trim. At -30 dBm the tones are
only 14 dB under the intercept, where higher-order terms of the pairs' compression already count.
The levels then moved 6 dB lower, to -42 and -36 dBm at the pins, on the 2.5 mA
transconductor, and the slope fell to 1.25. A third run at -42, -36 and -30 dBm (doc/iip3.md,
generated by it) shows why. At -36 and -30 dBm the extracted core and the model agree level by
level within 0.3 dB (-17.24 against -16.98 dBm, -16.36 against -16.19 dBm), but at -42 dBm the
core's IM3 products stay about 10 dB above the model's cubic (-73.1 against -83.1 dBm), so the
line through all three levels has a slope of 1.93 and `make iip3` refuses it. The products near
-73 dBm at -42 dBm are not window leakage: a Hann window over the same 200 ns gives them to within
0.1%. The products at the fifth-order places (2.415 and 2.465 GHz) hardly change between -42 and
-36 dBm, which points to a floor that does not come from the tones. Two reruns with a smaller
time step (4 ps with reltol 1e-5, and 2.5 ps) stopped with "timestep too small" at the IREF
source during the wake-up, so numerical error of the transient is not ruled out. Not fixed: the
IIP3 row is the model's, at -17.2 dBm at tt, and the transistor cross-check holds where the
products stand above that floor.

## CI past its budget

A clean-clone `.ci/run` took 51 minutes on 8 cores and 235 CPU minutes, more than a 2-core
machine finishes inside CI's 120 minutes. Three costs set it. Every trim step changed its
settings by alterparam and a reset, and the reset parses the deck and the kit's models again,
0.73 s a time against 0.5 s for the AC run itself. The main bench held a 10 ps step through the
whole wake-up, 1.2 us of it with no RF. The pd bench trimmed the filter before a power-down in
which EN low forces code 0 anyway. Fix: the trim alters the pin sources and never resets (one
search at tt from 62 to 25 s of CPU, with the same figures to the last digit). The main bench
wakes at the step that ngspice's error control picks, pauses 5 ns after READY and resumes with
its step held at 10 ps, because ngspice reads its step limit again on a resume once
nostepsizelimit is unset. pd is a plain deck with no trim. main falls from about 30 to 7 CPU
minutes a corner, and doc/main_step.md compares it with the old bench.

## Stale pin settings after the tune walk

The tune bench failed at its first bank with "Im(Y) crosses zero more than once" on tank 1
(`signoff sim signoff/wiltune.toml tune --corner tt --samples 0`, first clean-clone run of the
faster CI). The trim now sets the pins by altering their sources, which the session applies
again after every reset, and the tune walk still set bank, VTUNE and code by alterparam and a
reset. After each reset the trim's last source values came back over the walk's parameters,
so the walk read the trimmed setting at every point, with its probes in the wrong state. Fix:
the walk drives the same pin sources, and the record of what each source holds lives in the
session, so that two searches on one session never skip a change that the other made.

## One code for the band split its top channels

With one code trimmed at 2.44 GHz and backed off 3 or 4 codes for the band edge, the filter
retuned to 2.50 GHz split by 2.3 dB at tt (code 31, flat code there 28), and the trim read each
tank through probes that the macro has no pins for. Fix: the trim takes the channel as its input
and reads only the pins. It raises the code from 0 in steps of 4 and never past the first split,
keeps the highest flat code, and has no back-off, so every channel keeps its own code (at tt 37,
34 and 28 at 2.40, 2.44 and 2.50 GHz). The probes now only verify the trim (stab bench and the
gnet_margin and code_spare rows, at the trim code + 2). The flat code costs ripple: 1.5 to 1.7 dB
over the channel +-20 MHz, which the trim prints.

## Mute by the follower tails kicks the tails at unmute

The shunt mute on the mixer side of the output capacitors gives only 4.6 to 5.6 dB at 2.44 GHz
(trim.mute_db), because the follower stays biased and drives the shunt from about 20 ohm. A
buffer that opened each follower tail while muted reached 36.8 dB at tt and 35.7 dB at ss_cold
with 40 um shunts, for 0.17 dB of gain. A dump leg (a copy of M1 and of the tail switch) took the
tail current while muted, so that the tail node and the tail current held their values. The
wake bench on that schematic then read tail_ramp 16.5% at tt (buffer tails 16.5%,
transconductor tail 9.2%), all of it at the instant that MUTE falls.

The cause is the follower's source. With the tail open it floats up to about 70 mV under VDDA,
0.6 V above its biased level. At unmute the 10 pF output capacitor discharges through the tail
switch, which runs saturated as a follower of its own gate for 1 to 2 ns and lifts the tail node
by 30 to 90 mV. The buffer tails move with it, and their gate-drain charge kicks the 60 kohm
tail gate line that the transconductor tail shares. In a 60 ns transient of the AC deck with
MUTE stepped low, a tail switch without the dump leg let the tail node fall to VSS while muted,
and the transconductor tail then dipped by 42%. Feeding the buffer tail gates from the line
through their own 100 kohm kept the transconductor tail within 0.1%, but the buffer tails still
moved by 13%. `signoff sim signoff/wiltune.toml wake --corner tt` showed it on the tail-gated
schematic, which was not kept.

Fix: the follower stays biased and the mute shorts the tanks instead. A new leaf, wt_mute, is a
pMOS switch across one tank with its own inverter from MUTE, and wt_rf places one on each tank so
that both tanks carry the same off-capacitance. The tank nodes sit at VDDA, so the switch must be
a pMOS. Its width sets the attenuation through the square of its on-resistance, because both
tanks are shorted. At 6 and 8 um, trim.mute_db read 27.5 and 31.6 dB at ss_cold. The switch was
kept at 10 um (5 fingers, so that source and drain have equal junction areas), about 200 ohm
across the tank at tt and 3.2 fF across it while off.

| Corner | mute_db | AC gain | Trim code | tune_low, tune_high | tail_ramp, tail_step |
|---|---|---|---|---|---|
| tt | 40.5 dB | 8.77 dB | 31 | | 0.54%, 0.04% |
| ss_cold | 34.8 dB | 8.20 dB | 23 | 2.186, 2.530 GHz | 0.50%, 0.76% |
| ff_hot | 45.6 dB | 7.80 dB | 35 | 2.369, 2.725 GHz | |

The figures come from `signoff sim signoff/wiltune.toml trim --corner tt --samples 0` and the
same for the tune and wake benches at the corners shown. The tail figures are those from before
the mute was added, to the digits shown, gnet_margin reads 0.837, 0.944 and 0.851 mS, and the pd
bench reads 0.89 uA at ff_hot.

## Transconductor devices below their saturation voltage

The wake bench reads VDS less VDSAT (the PSP model's vdss) of every wt_gm device just before the
TRIM step, and project row gm_headroom asks for 50 mV on each. With the 2.5 mA transconductor
(40 um input and cascode devices, 250 um tail) the block operating point put the tail 54 mV under
its VDSAT at ss_cold, where it carried 2.27 mA, and the input devices 7 and 37 mV under theirs at
tt and ff_hot. At 1.08 V the cascode's VGS leaves 0.335 V at ss_cold for the input device and
the tail, whose VDSATs add up to 0.36 V. The tail's VDSAT (0.165 V at ss_cold, 0.22 V at ff_hot)
is set by the current density of the DAC's reference diode, which it mirrors, so widening the tail
alone does not lower it. Input and cascode devices of 160 and 200 um with a 1.4 mA tail gave every
device more than 60 mV at every corner in the block operating point. The wide input devices then
loaded tank 1 with 0.19 to 0.25 mS per side, 0.24 mS more than tank 2 at tt, and the trimmed gain
at 2.44 GHz fell to 6.79 dB at tt and 6.37 dB at ff_hot.

Fix, in part: the input pair and the cascode are 80 um wide and the tail 180 um (1.8 mA). Every
device is now above its VDSAT at every corner, and the trimmed gain at 2.44 GHz rose to 9.25,
9.07 and 8.54 dB at tt, ss_cold and ff_hot. The least margins are 40.3, 32.8 (the tail) and
13.0 mV (the input devices) at tt, ss_cold and ff_hot (`signoff sim signoff/wiltune.toml wake
--corner ff_hot`), so gm_headroom is listed in signoff/pending. A fixed VB drop under VDDA cannot
serve both ends, because ss_cold needs VB higher for the tail and ff_hot needs it lower for the
input devices. Meeting the row without
loading tank 1 needs a gate line of lower current density for the tail and a VB that follows the
input devices' VGS.

Fix: the tail mirrors a reference of its own, and VB is built from replicas. In wt_dac, MB copies
20 uA from the filtered line NT into a PMOS diode, whose copies feed MT and the VB branch. MT is
a 4 um diode at half the current density of MR, and the tail M3 is 120 copies of it (480 um), so
the tail's VDSAT falls by about 35 mV (0.124 V at ss_cold) and it carries 1.80, 2.32 and 2.76 mA
at ss_cold, tt and ff_hot. The VB branch carries 25 uA through one 2 um finger of the input device,
an 11 um rppd and a 1 by 1 um NMOS in triode with its gate at VB. The finger follows the input
devices' VGS, and the two lower parts give the tail 0.19 V at ss_cold and 0.31 V at ff_hot,
because the triode part rises with heat and slow NMOS as the tail's VDSAT does while the rppd does
not. A triode part alone rose too fast with heat and left the input devices 20 mV at fast
transistors, 85 C and 1.08 V (block operating point). The transconductor tail's gate left NT, so a
0.75 pF MIM on NT keeps the low-pass and the line's stiffness as before. Without it, and with RT
lengthened to hold the time constant instead, kicks from the buffer tails' drains moved the buffer
tails by 0.91% in the ramp at tt.

The least margins are now 91.2, 64.0 and 118.2 mV at tt, ss_cold and ff_hot (`signoff sim
signoff/wiltune.toml wake --corner tt`, and the same at the other corners), and the block
operating point gives 55, 111 and 53 mV at the crossings ff_hot_low_wcs, ss_hot_high and
ss_cold_bcs. The trimmed gain at 2.44 GHz rose to 10.49, 9.13 and 10.77 dB (`signoff sim
signoff/wiltune.toml trim`), and the block operating point loads tank 1 with 0.095, 0.064 and
0.122 mS per side against 0.108, 0.064 and 0.154 mS before. The bias branches add 26 uA, and pon
at tt rose from 9.96 to 10.39 mW with the larger tail current.

## Off coupling sections damped the upper mode

The first coupling network shunted each midpoint of an off section to VSS through its own NMOS
(8, 4 and 2 um for sections B, C1 and C0). On the schematic core at tt (`python3 benches/trim.py`
with the coupling code held) the 80 MHz range trimmed to 78 to 105 MHz, but the 40 MHz range,
with section B off, found its flat code only at 45 to 53 and a width of 2.4 to 24 MHz, against
about 28 to 56 MHz from its coupling. The in-phase and antiphase probes at code 30 showed why:
the upper mode carried 0.12 to 0.18 mS (differential) more loss than the lower one with B off,
and 0.01 to 0.05 mS with B on. Both tanks drive an off section's midpoints in phase in the upper
mode, so its arm current flows through the switch and damps that mode by about (omega C)^2 Ron,
which for section B's 85 fF arms and a 70 ohm switch is about 0.2 mS per side.

Fix: one NMOS shorts an off section's two midpoints together, which carries the same current
through a single device at a quarter of the loss for the same total width. The switches are
sized with their arms (32, 12 and 6 um), and the fixed section's resistor is lengthened from
14.4 to 40 um so that the damping that the off switches add is taken from it, while the switched
sections' resistors are shortened in proportion. The mode loss difference at code 30 is now
-0.01 to +0.001 mS in every range and code, and the 40 MHz range trims to 30 to 53 MHz over CW on
the schematic core.

## Fixed MIMs left tank 2 above 2.40 GHz at ff_hot

With the fixed MIMs shrunk to 33.8 and 33.4 um for the coupling arms, the drawn core's own tuning
(`signoff run signoff/wt_core.toml`, bench core) left tank 2 at 2.4099 GHz at bank 7 and the top
of VTUNE at ff_hot, a core_tune_gap of 9.9 MHz. Tank 2 is 0.4 um smaller than tank 1, because the
follower's gate capacitance loads it in the macro, and the core bench has no follower.

Fix: both fixed MIMs grew by 0.4 um (34.2 and 33.8 um). Tank 2 now reaches 2.3947 GHz at ff_hot,
and the macro's tuning keeps 2.617 GHz at the top at tt (`python3 benches/tune.py`).

## A stronger coupling fault stops the trim

The planted fault coupling_resistor_slip enters the range section's resistors at 1.5 um instead
of 5.0 um. At 1.0 um and 0.8 um the ripple at 2.44 GHz reached 1.7 and 2.2 dB at tt, but at
ff_hot the trim then found no flat setting or no coupling code within 72 to 88 MHz, and a bench
that stops is no catch. At 1.5 um the trim bench gives 1.01, 0.76 and 1.36 dB at tt, ss_cold and
ff_hot on the extracted core, so the row fails at two corners and every corner gives a value.
