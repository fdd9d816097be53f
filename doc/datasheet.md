# Wiltune datasheet

Wiltune is a channel-select bandpass filter for the 2.4 GHz receiver of an IHP SG13G2 radio. You
place it between the LNA and a double-balanced passive mixer. A differential transconductor
drives the first of two capacitively coupled LC tanks, and a source follower reads the second
tank into the mixer. Cross-coupled NMOS pairs across both tanks cancel most of the loss of the
Q = 10 inductors, and a 6-bit current DAC sets how much. The tanks are coupled through switched
T-sections whose midpoint resistors damp the upper mode alone, so that the trimmed passband is
flat. BW selects an 80 MHz or a 40 MHz range, and CW[1:0] trims the coupling, so that the width
holds at every channel and corner. A 3-bit capacitor bank and a MOS varactor per tank place the
passband anywhere from 2.40 to 2.50 GHz. A small sequencer powers the filter up in a fixed order,
so that you can duty-cycle it.

The macro runs from 1.2 V (1.08 to 1.32 V) over -40 to 85 C and draws about 10.5 mW enabled and
under 1 uA disabled. The inductors (two 1.5 nH halves per tank, centre tap to VDDA) sit outside
the drawn resonator core.

![Drawn resonator core, 262 x 105 um](wt_core.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.2 V | analog supply and ground; the inductor centre taps go to VDDA |
| VDDD | supply | 1.2 V | sequencer supply, kept apart from VDDA |
| INP, INN | input | AC-coupled | RF input from the LNA, high impedance (no termination) |
| OUTP, OUTN | output | AC-coupled | to the mixer, designed for 100 ohm in parallel with 0.3 pF on each side |
| VTUNE | input | 0.1 to 1.1 V | varactor tuning voltage; the varactors see VDDA less VTUNE, so derive VTUNE from VDDA, or trim again whenever VDDA has moved since the trim |
| IREF | input | 20 uA sink | reference current; switch it off with EN |
| BANK[2:0] | input | CMOS | capacitor bank code, higher code is lower frequency |
| BW | input | CMOS | bandwidth range, high for the 80 MHz range, low for the 40 MHz range |
| CW[1:0] | input | CMOS | coupling trim inside the range, higher code is wider |
| TRIM[5:0] | input | CMOS | DAC code for the bandwidth, may change while enabled |
| EN | input | CMOS, asynchronous | enable; low is power-down. No power-on reset: hold EN low while VDDD comes up (or drop it once after VDDD is up) before you raise it |
| CLK | input | 40 MHz | sequencer clock |
| READY | output | CMOS | high once the output is unmuted |

## Registers

The sequencer (wt_seq) holds the only state in the macro. You reach it through its pins.

| Register | Width | Reset (EN low) | Function |
|---|---|---|---|
| target | 6 | 0 | copy of TRIM, taken on every CLK rising edge while EN is high |
| CODE | 6 | 0 | DAC code in use; steps one LSB per cycle toward target, up or down, and never wraps |
| state | 2 | OFF | OFF, BIAS, RAMP or ON |
| bias counter | 4 | 0 | counts the 16 cycles of BIAS |
| BIASEN | 1 | 0 | bias enable of the DAC, transconductor and follower tails |
| MUTE | 1 | 1 | mute, shorts both tanks across |
| READY | 1 | 0 | high in ON |

## Power-up and power-down

The sequencer has no power-on reset; only EN low resets it. Hold EN low while VDDD comes up (or
drop it once after VDDD is up) before you raise it.

Set BANK, VTUNE and TRIM from the trim procedure below, start IREF and CLK, then raise EN. Count
CLK rising edges from the first one after EN rises:

| Edge | Event |
|---|---|
| 1, 2 | EN passes the two-flop synchroniser |
| 3 | BIASEN rises, the DAC, transconductor and follower bias start with CODE at 0 |
| 3 to 18 | BIAS: the tail gate line settles through its 0.2 us low-pass |
| 19 | CODE takes its first step |
| 19 + TRIM | CODE equals the registered TRIM, MUTE falls and READY rises |

At 40 MHz, READY rises 0.475 us + TRIM x 25 ns after EN, at most 2.05 us for TRIM 63. With the
2.44 GHz trim codes found at the three corners (30 to 36) the wake-up, from EN until every bias
current is within 2% of its final value and the output is unmuted, takes 1.21 to 1.36 us (README,
Results).

While READY is high you can change TRIM. CODE follows it one LSB per cycle with the output
unmuted, which a calibration loop can use. The tails of the transconductor and follower do not
move by more than 1% while it does.

To power down, drop EN and switch IREF off. EN resets the sequencer asynchronously, so BIASEN,
CODE, MUTE and READY take their OFF values at once, without a clock. You can stop CLK after that.

While MUTE is high, a pMOS switch shorts each tank across its two sides and the output falls by
37.9 to 45.1 dB at 2.44 GHz (README, Results). The follower stays biased, so its tails do not move when MUTE
falls. The shunts also hold both tanks damped while CODE ramps.

## Coupling network and bandwidth ranges

On each side (P and N) the tanks are coupled through four T-sections. Each has a MIM arm from
tank 1 to a midpoint, an equal arm from the midpoint to tank 2, and an rppd from the midpoint to
VSS. In the lower (antiphase) mode both midpoints sit at 0 V, so the resistors carry no current.
In the upper (in-phase) mode each midpoint follows its tanks, so the resistors damp that mode
alone. This makes up for the inductor's parallel loss, which falls as 1/omega squared and so
leaves the upper mode less damped. Every section has the same arm area times resistor length,
so the damping follows the coupling in every code.

| Section | Arms (MIM, each) | Midpoint rppd (w 0.5 um) | On when |
|---|---|---|---|
| A | 5.5 x 5.5 um | 40 um | always |
| B | 7.5 x 7.5 um | 5.0 um | BW high |
| C0 | 3.2 x 3.2 um | 34 um | CW0 high |
| C1 | 4.5 x 4.5 um | 17 um | CW1 high |

A section is switched off by an NMOS that shorts its two midpoints together. Its arms are then
capacitance to ground in both modes, and the varactor re-centres the small shift that this
gives. The in-phase current of an off section flows through its switch, so each switch is sized
with its arm, and section A's resistor is long enough to give back that damping. The switches'
source lines cross the core on Metal4 and add about 6, 14 and 17 ohm to switches B, C1 and C0.
The extraction is capacitance only, so the benches leave that resistance out.

BW low turns section B off and gives the 40 MHz range. CW[1:0] adds C0 and C1 in both ranges.
One CW step moves the width by about 7 MHz in the 80 MHz range and by about 6 MHz, a sixth of
the width, in the 40 MHz range (tt, trim and narrow benches). The width also rides on the mutual coupling kl between the two tanks' inductors, which the DAC
cannot correct. The core brings tank 1's ports out on its left edge and tank 2's on its right, so
place the inductors on opposite sides of the macro, as far apart as the floor plan allows. Over
both band edges at ss_cold and ff_hot, kl from 0 to +0.001 keeps the width at 72 to 88 MHz, the
gain at 6 dB or more and the ripple at 1 dB or less (`make inductor-coupling`, doc/inductor_coupling.md,
extracted core). A positive kl narrows the band. The coupling trim holds each case over a wider
span (for example -0.005 to +0.0025 at ff_hot and 2.50 GHz), but ss_cold at 2.50 GHz already uses
CW 0 and ff_hot at 2.40 GHz CW 3, so no code is left there for a negative or a larger positive kl.
The kit has no inductor model, so check your placement's kl with the inductor's own field
solution.

BW and CW are static inputs. Change them only as part of a channel
change (below), with TRIM lowered first.

## Trim procedure

Trim every channel that the radio uses, once at power-on, and keep one bank, VTUNE and TRIM per
channel. The procedure uses only what a lab or the radio has: a test tone swept across the band
at INP/INN and the output level at OUTP/OUTN, for example the receiver's RSSI. It never reaches
the tank nodes, and it never sets a code that could bring the filter near oscillation. The
order matters. Centre first at TRIM 0, where every setting is heavily damped, then raise TRIM.

1. **Bank.** At TRIM 0, read the passband centre (the midpoint of the two -3 dB edges) at VTUNE
   0.1 V and 1.1 V for each bank code 0 to 7 (16 sweeps). Choose the bank whose range holds the
   channel with the largest margin to both ends. Neighbouring banks overlap.
2. **VTUNE.** At TRIM 0 and that bank, interpolate VTUNE inside its bracket until the centre is
   within 2 MHz of the channel. Keep each step at least a quarter of the bracket inside its
   ends, so that the bracket shrinks. It takes 2 to 6 steps.
3. **TRIM.** Raise TRIM from 0 in steps of 4 while the passband stays flat: one hump, or two
   humps whose dip is at most 0.1 dB, counting every local maximum within 20 dB of the peak. At
   the first code that splits, go back to the last flat code and raise it one code at a time up
   to the split. Keep the highest flat code. No code more than 4 above a flat one is ever set.
4. **Re-centre.** TRIM pulls the centre down by 5 to 7 MHz. Re-centre with VTUNE as in step 2 at
   the kept code, check flatness again, and step the code down while it splits. If the width
   moved by more than 2%, repeat steps 3 and 4 from that code, at most three rounds in all.
5. **Coupling.** Steps 1 to 4 run with the range's BW and CW 2. If the width at the kept code is on
   the wrong side of the range's target (80 MHz, or 40 MHz with BW low), lower TRIM, step CW by one
   toward the target, re-centre from the present VTUNE and climb again from the last flat code.
   Stop once the width crosses the target, comes within a quarter of a step of it, or CW reaches 0
   or 3. Keep the CW whose width is nearest the target. If that width is more than 10% from
   80 MHz (25% from 40 MHz), the search fails and lists the width that each CW gave.
6. **Back-off in the 40 MHz range.** With the smaller coupling the net conductance at the flat code
   is small. Two pole pairs are fitted to the pin response at the kept code and four codes below,
   each mode's net conductance per side is taken from its damping (G = 2 sigma C), and TRIM is
   lowered until the weaker mode keeps 0.2 mS per side two codes above it. The 80 MHz range keeps
   its flat code.

In the 80 MHz range there is no back-off. The flat code falls toward the top of the band,
because the inductor's parallel loss falls with frequency, so every channel gets its own code (at
tt 36 at 2.40 GHz, 33 at 2.44 GHz and 29 at 2.50 GHz, with CW 2, 1 and 0). One search at 2.44 GHz takes 42 to
50 AC sweeps on the bench (251 points from 2.15 to 2.75 GHz, 181 points from 1.6 to 3.4 GHz at
TRIM 0), and the trim bench 19 to 51 s of one core with the extracted core, including the probes
that verify it (the trim bench of the clean-clone CI run in the README, three corners and 20
mismatch samples). Each CW step beyond the first costs 3 to 7 sweeps.

The centre moves with VTUNE by 0.02 to 0.56 GHz/V, steepest near the channel at tt and ss_cold
(0.5 to 0.56 GHz/V) and flattest low on the varactor at ff_hot. Your VTUNE source therefore
needs steps of 3.5 mV or finer to centre within 2 MHz, and 1 mV (0.6 MHz) is a comfortable
choice. Its noise moves the centre by the same slope.

A failed search stops and names why: no bank holds the channel at TRIM 0, a bank splits at TRIM
0, VTUNE does not centre within 12 steps, or no code is flat. A filter that no code flattens is
mistuned (go back to step 1), or its tanks are out of balance, which no common code corrects.

The midpoint resistors keep the trimmed passband flat inside the channel. Over the channel
+-20 MHz the gain varies by 0.2 to 0.45 dB in the 80 MHz range at every channel and corner, and
by about 0.4 dB over the channel +-10 MHz in the 40 MHz range (README, Results). The trim prints
this ripple at every channel that it trims.

### Changing channel

Lower TRIM first, then set the new bank, VTUNE and CW, then raise TRIM to the new channel's code.
CODE follows TRIM one LSB per cycle while READY is high. The tanks lose less toward the top of
the band, so the low channel's code at the high channel's setting is the least damped state that
a channel change can pass through. In the 80 MHz range it stays damped even so (README, Results,
wrong_order), but the right order keeps every intermediate state at or below the destination's own
flat code.

In the 40 MHz range the wrong order is forbidden. With 2.40 GHz's code kept at 2.50 GHz's bank,
VTUNE and CW, the least net conductance per side is -0.037 mS at tt (the filter can oscillate),
0.094 mS at ss_cold and 0.073 mS at ff_hot (`make narrow-change`, extracted core). Change BW only
with TRIM at 0 or with EN low, and trim again in the new range.

### When to trim again

The trim is found with your own reference current and at the die temperature of the moment.
With every setting held after a trim at tt, `make drift` (doc/drift.md) gives:

| Change after the trim | Gain at the channel | Width | Ripple +-20 MHz |
|---|---|---|---|
| none | 10.71 dB | 78.1 MHz | 0.34 dB |
| IREF -5% | -1.40 dB | 78.7 MHz | 0.43 dB |
| IREF +5% | +1.34 dB | 77.1 MHz | 0.38 dB |
| -30 C | +1.82 dB | 76.9 MHz | 0.53 dB |
| +30 C | -2.00 dB | 78.6 MHz | 0.80 dB |

The gain moves about 0.27 dB per percent of IREF and 0.06 to 0.07 dB per degree, while the width
hardly moves. Trim again when the die temperature has moved by more than 30 C since the trim, or
when IREF may have moved by more than 5%, for example after a change of its own trim. Inside
those bounds the gain stays within 2.0 dB of its trimmed value, the ripple within 0.8 dB and the
passband in one piece. A cooler or higher-current filter has more gain and less damping, so trim
at the coldest expected temperature if you trim only once.

The varactors see VDDA less VTUNE, so derive VTUNE from VDDA, or trim again whenever VDDA has
moved since the trim.

## Results

The results of the sign-off run, with the run that made them and their source (model, schematic
or extracted layout), stand in one table in the README (Results). This guide does not repeat
them.

The ranges of the specification that the three corners do not cross (slow and cold with
best-case passives, fast and hot at low supply with worst-case passives, and both process corners
hot at high supply) are run outside CI by `make crossings`, and doc/crossings.md records them on
the design before the coupling network. doc/iip3.md compares the model's IIP3 with a two-tone
transient of the extracted core at tt, also on that design.

## The model

model/wt_filter_model.sv is a SystemVerilog real-number model of the filter for radio-level
simulation. It works on the complex envelope around a carrier (FC, 2.44 GHz by default), with one
complex state per tank:

    CE_k dV_k/dt = I_k - (G_k(CODE) + j S_k (FC - F_k)) V_k - (G12 + j B12) V_other - 3/4 A3_k |V_k|^2 V_k
    I_1 = GM (Vin + 3/4 GM_C3 |Vin|^2 Vin),  I_2 = 0
    Vout = AB (V2 + 3/4 BUF_C3 |V2|^2 V2),   times MUTE_GAIN while MUTE is high

Here S_k = 2 Q_k / (R_k F_k) is the tank's susceptance slope, CE_k = S_k / 2 pi, G_k(CODE) is the
net conductance 1/R_k at the trim code, moved linearly by the DAC code on each side of it, and
B12 = -2 pi FC K sqrt(C1 C2) and G12 couple the tanks. G12 is the real part of the transfer
admittance, the loss of the T-sections' midpoint resistors seen between the tanks (36 uS at tt). The model bench (`signoff sim
signoff/wiltune.toml model --corner tt`) fills its parameters at each corner:

| Parameter | From |
|---|---|
| F_k, Q_k, R_k | AC of each tank's admittance on the trimmed filter with the other tank shorted, a linear fit over 2.39 to 2.49 GHz |
| K, G12 | the imaginary and real parts of the transfer admittance Y21, from tank 1 driven alone |
| G slopes | each tank's conductance at 2.44 GHz at code 0, the trim code and the trim code + 2 |
| GM | AC of the transconductor alone, its drains held at VDDA, times the pin-to-gate ratio of the filter |
| AB, MUTE_GAIN | AC of the follower alone into the mixer load, and the filter's output with MUTE high |
| GM_C3, BUF_C3, A3_k | fifth-order odd least-squares fits of DC sweeps over +-0.2 V (transconductor gates, follower inputs, each tank's pair), the third-order term used |

Input and output are differential peak volts. Levels in dBm are referred to 100 ohm
differential at the input pins (P = V^2 / 200 ohm for a peak V).

## Plots

The plots come from `make datasheet-runs` and `make plots` (scripts/datasheet_runs.py and
scripts/plot_datasheet.py), with the core extracted and the other blocks schematic. doc/plots.md
lists each run.

![Gain against frequency, trimmed at 2.44 GHz at each corner](gain_corners.png)

![Gain against frequency, trimmed at 2.40, 2.44 and 2.50 GHz in both ranges at each corner](channels.png)

![Passband centre against VTUNE for each bank at the tt trim code](tuning.png)

![Bandwidth against the DAC code at tt](bw_code.png)

![Wake-up at tt: controls, CODE and the bias tails](wake.png)

## Figures and sources

Every figure above says whether it comes from the model, the schematic or the extracted layout.
The resonator core is the extracted layout with its tank wiring resistance. The transconductor,
DAC and follower are xschem schematics with estimated wire loads, and the sequencer runs as its
RTL under ngspice's d_cosim with kit output buffers.
