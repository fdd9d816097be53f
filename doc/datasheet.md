# Wiltune datasheet

Wiltune is a channel-select bandpass filter for the 2.4 GHz receiver of an IHP SG13G2 radio. You
place it between the LNA and a double-balanced passive mixer. A differential transconductor
drives the first of two capacitively coupled LC tanks, and a source follower reads the second
tank into the mixer. Cross-coupled NMOS pairs across both tanks cancel most of the loss of the
Q = 10 inductors, and a 6-bit current DAC sets how much. With the DAC trimmed, the passband is
about 80 MHz wide with a single hump. A 3-bit capacitor bank and a MOS varactor per tank place it anywhere
from 2.40 to 2.50 GHz. A small sequencer powers the filter up in a fixed order, so that you can
duty-cycle it.

The macro runs from 1.2 V (1.08 to 1.32 V) over -40 to 85 C and draws about 11 mW enabled and
under 1 uA disabled. The inductors (two 1.5 nH halves per tank, centre tap to VDDA) sit outside
the drawn resonator core.

![Drawn resonator core, 256 x 107 um](wt_core.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.2 V | analog supply and ground; the inductor centre taps go to VDDA |
| VDDD | supply | 1.2 V | sequencer supply, kept apart from VDDA |
| INP, INN | input | AC-coupled | RF input from the LNA, high impedance (no termination) |
| OUTP, OUTN | output | AC-coupled | to the mixer, designed for 100 ohm in parallel with 0.3 pF on each side |
| VTUNE | input | 0.1 to 1.1 V | varactor tuning voltage |
| IREF | input | 20 uA sink | reference current; switch it off with EN |
| BANK[2:0] | input | CMOS | capacitor bank code, higher code is lower frequency |
| TRIM[5:0] | input | CMOS | DAC code for the bandwidth, may change while enabled |
| EN | input | CMOS, asynchronous | enable; low is power-down |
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
trim codes found at the three corners (23 to 35) the wake-up, from EN until every bias current is
within 2% of its final value and the output is unmuted, takes 1.10 to 1.34 us (Results).

While READY is high you can change TRIM. CODE follows it one LSB per cycle with the output
unmuted, which a calibration loop can use. The tails of the transconductor and follower do not
move by more than 1% while it does.

To power down, drop EN and switch IREF off. EN resets the sequencer asynchronously, so BIASEN,
CODE, MUTE and READY take their OFF values at once, without a clock. You can stop CLK after that.

While MUTE is high, a pMOS switch shorts each tank across its two sides and the output falls by
34.8 to 45.6 dB at 2.44 GHz. The follower stays biased, so its tails do not move when MUTE
falls. The shunts also hold both tanks damped while CODE ramps.

## Trim procedure

Trim each part once at power-on, or whenever the temperature has moved by more than about 30 C.
You need a test tone at the channel centre (2.44 GHz in the examples) and a way to read the
output level, for example the receiver's RSSI. The order matters: centre first, at TRIM 0 where
both tanks are heavily damped and every setting is stable, then the bandwidth.

1. **Bank.** At TRIM 0, read the passband centre at VTUNE 0.1 V and 1.1 V for each bank code 0
   to 7 (16 sweeps). Choose the bank whose range holds the channel with the largest margin to
   both ends. A bank covers about 85 to 145 MHz at the trim code and neighbouring banks overlap.
2. **VTUNE.** At TRIM 0 and that bank, interpolate VTUNE inside its bracket until the centre,
   the midpoint of the two -3 dB edges, is within 2 MHz of the channel. It takes 2 to 5 steps.
   Keep each step at least a quarter of the bracket inside its ends, so that the bracket shrinks.
3. **TRIM.** Bisect TRIM from 0 to 61 for the highest code at which the passband is flat: one
   hump, or two humps whose dip is at most 0.1 dB, counting every local maximum within 20 dB of
   the peak. It takes about six sweeps. A hump more than 3 dB down counts as a second hump,
   because a narrow band with a hidden second mode is a filter close to oscillation.
4. **Damping check.** Two codes above that code, both tanks must still be damped. The search
   reads each tank's net conductance at its resonance with the other tank shorted, and the upper
   mode with both tanks driven in phase, and each must stay at least 0.4 mS per side. These
   probes reach the tank nodes, so they belong to the bench, and the macro has no pins for them.
   The codes that the bench finds at each corner (Results) are where a search on silicon should
   land.
5. **Re-centre.** The code moves the centre slightly. Re-centre with VTUNE (step 2 at the trim
   code), and repeat steps 3 to 5 from the last code at most three times if the re-centre moved
   the width by more than 2%.
6. **Band-edge back-off.** Step TRIM down by 3 or 4 codes from the flat code. The inductor's
   loss falls toward 2.50 GHz, so a code that is flat at 2.44 GHz is over-coupled at the top of
   the band. The bench reads the back-off from the tanks' loss at 2.44 and 2.50 GHz at TRIM 0.

One search takes 50 to 59 AC sweeps on the bench (501 points from 2.15 to 2.75 GHz, 301 points
from 1.6 to 3.4 GHz at TRIM 0) and about 10 s of simulator time on the extracted core. The trim
codes found are 23 to 35 at the three corners, so at least 26 codes remain above the trim code
+ 2 at every corner, and 23.8 once the tank wiring is paid for again as margin (code_spare).

A failed search stops and names why, with the tanks' conductances and the humps it saw:
no bank holds the channel at TRIM 0, VTUNE does not centre the bank within 12 steps, no code is
flat and damped, or the back-off code is not flat. A filter that no code flattens is either
mistuned (go back to step 1) or has a tank out of balance with the other, which no common code
corrects.

## Results

The figures come from the clean-clone `signoff run signoff/wiltune.toml` of commit ba9ddb1
(`.ci/run`), which ended SIGNOFF PASS. Extracted means the resonator core as extracted from the
drawn layout, with the other blocks schematic. Model means model/wt_filter_model.sv, fed by that
corner's block runs. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case
passives) and ff_hot (1.32 V, 85 C, best-case passives).

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Gain at 2.44 GHz, transient of the whole macro woken by its sequencer | at least 6 dB | 8.53 dB | 6.97 dB | 7.87 dB | extracted |
| Rejection 100 MHz off, transient | at least 10 dB | 14.4 dB | 12.3 dB | 15.6 dB | extracted |
| Gain at 2.44 GHz, AC | at least 6 dB | 8.77 dB | 8.19 dB | 7.81 dB | extracted |
| -3 dB bandwidth, trimmed at 2.44 GHz | 60 to 100 MHz | 82.6 MHz | 90.1 MHz | 77.3 MHz | extracted |
| Bandwidth over 20 mismatch seeds | 60 to 100 MHz | 82.2 to 84.1 MHz | | | extracted |
| Lowest centre reached at the trim code | at most 2.40 GHz | 2.274 GHz | 2.188 GHz | 2.372 GHz | extracted |
| Highest centre reached at the trim code | at least 2.50 GHz | 2.677 GHz | 2.530 GHz | 2.729 GHz | extracted |
| Untuned stretch of 2.40 to 2.50 GHz | 0 MHz | 0 | 0 | 0 | extracted |
| Net conductance at trim + 2, lesser tank, per side | above 0 (0.4 mS own margin) | 0.838 mS | 0.944 mS | 0.855 mS | extracted |
| Ringing ratio after a pulse at trim + 2 | at most 1 | 0.0040 | 0.0020 | 0.0035 | extracted |
| Trim code (bank, VTUNE) | | 31 (4, 0.860 V) | 23 (1, 0.624 V) | 35 (6, 0.963 V) | extracted |
| Enabled power | at most 14 mW at tt | 10.77 mW | | | extracted |
| Power-down current | at most 5 uA | 0.18 uA | 0.14 uA | 0.88 uA | extracted |
| Wake-up time | at most 2.5 us | 1.236 us | 1.100 us | 1.336 us | extracted, sequencer RTL |
| IIP3, referred to 100 ohm differential | at least -30 dBm | -17.2 dBm | -17.3 dBm | -15.9 dBm | model |
| Model gain at 2.44 GHz | | 8.71 dB | 8.15 dB | 7.74 dB | model |
| Model against transistors, gain | at most 1 dB at tt | 0.057 dB | 0.046 dB | 0.069 dB | model and extracted |
| Noise figure, 100 ohm differential source | at most 15 dB (stretch) | 8.6 dB | 7.5 dB | 10.4 dB | extracted, .noise |
| Mute attenuation at 2.44 GHz (trim.mute_db, added after that run) | at least 30 dB | 40.5 dB | 34.8 dB | 45.6 dB | extracted, AC |
| Sequencer: failed checks, unknown outputs | 0, 0 | 0, 0 | | | RTL in Icarus |
| Sequencer through the stock flow: violations, setup and hold slack | 0, at least 0 | 0, 3.43 ns, 0.118 ns | | | routed netlist, slow and fast corners, 5% derate |

The ranges of the specification that the three corners do not cross (slow and cold with
best-case passives, fast and hot at low supply with worst-case passives, and both process corners
hot at high supply) are run outside CI by `make crossings`, and doc/crossings.md records them.
doc/iip3.md compares the model's IIP3 with a two-tone transient of the extracted core at tt.

## The model

model/wt_filter_model.sv is a SystemVerilog real-number model of the filter for radio-level
simulation. It works on the complex envelope around a carrier (FC, 2.44 GHz by default), with one
complex state per tank:

    CE_k dV_k/dt = I_k - (G_k(CODE) + j S_k (FC - F_k)) V_k - j B12 V_other - 3/4 A3_k |V_k|^2 V_k
    I_1 = GM (Vin + 3/4 GM_C3 |Vin|^2 Vin),  I_2 = 0
    Vout = AB (V2 + 3/4 BUF_C3 |V2|^2 V2),   times MUTE_GAIN while MUTE is high

Here S_k = 2 Q_k / (R_k F_k) is the tank's susceptance slope, CE_k = S_k / 2 pi, G_k(CODE) is the
net conductance 1/R_k at the trim code, moved linearly by the DAC code on each side of it, and
B12 = -2 pi FC K sqrt(C1 C2) couples the tanks. The model bench (`signoff sim
signoff/wiltune.toml model --corner tt`) fills its parameters at each corner:

| Parameter | From |
|---|---|
| F_k, Q_k, R_k | AC of each tank's admittance on the trimmed filter with the other tank shorted, a linear fit over 2.39 to 2.49 GHz |
| K | the transfer admittance, from tank 1 driven alone |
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

![Passband centre against VTUNE for each bank at the tt trim code](tuning.png)

![Bandwidth against the DAC code at tt](bw_code.png)

![Wake-up at tt: controls, CODE and the bias tails](wake.png)

## Figures and sources

Every figure above says whether it comes from the model, the schematic or the extracted layout.
The resonator core is the extracted layout with its tank wiring resistance. The transconductor,
DAC and follower are xschem schematics with estimated wire loads, and the sequencer runs as its
RTL under ngspice's d_cosim with kit output buffers.
