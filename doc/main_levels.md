# Main transient at three tone levels and two phases

The main bench measures the gain at 2.44 GHz with one neighbour tone 100 MHz away, each tone at
-52 dBm from the 100 ohm differential source. This run checks that no intermodulation product
lands on the measured tone and that -52 dBm is small enough to read the small-signal gain. It
repeats the 2.44 plus 2.34 GHz run at -62, -52 and -42 dBm per tone, each with the neighbour's
phase at 0 and 90 degrees, and asks that every gain agrees within 0.2 dB.

Command: `make main-levels` (benches/main_levels.py), schematic, tt, trim code 28, bank 4,
VTUNE 0.856 V. It took 16 minutes of one core for six transients.

| Tone level | Gain at 2.44 GHz, neighbour at 0 deg | at 90 deg | Phase spread | Shift from -52 dBm | Rejection at 0 deg |
|---|---|---|---|---|---|
| -62 dBm | 10.457 dB | 10.456 dB | 0.001 dB | +0.019 dB | 16.79 dB |
| -52 dBm | 10.439 dB | 10.437 dB | 0.002 dB | 0 | 16.77 dB |
| -42 dBm | 10.207 dB | 10.205 dB | 0.001 dB | -0.232 dB | 16.78 dB |

The run fails its 0.2 dB check, with a spread of 0.252 dB, and the miss is listed in
signoff/pending (main_levels). The phase of the neighbour moves the gain by at most 0.002 dB, so
no third-order product falls on the measured tone. The spread comes from the -42 dBm level
alone, where the filter compresses. For a cubic, two equal tones at amplitude A lower each
tone's gain by 3 (A/A_IIP3) squared, so a 0.232 dB drop at -42 dBm puts the transistor-level
IIP3 near -21.5 dBm, about 20 dB above -42 dBm. This is an estimate from one point and not the
IIP3 row, which is judged on the model. At the bench's own -52 dBm, the gain is 0.019 dB under
its -62 dBm value, so the main figures read the small-signal gain.
