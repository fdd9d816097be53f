# Datasheet plots

The four figures in doc/ show the trimmed filter's response at each corner, its tuning, the
bandwidth against the negative-gm DAC code, and the wake-up. They are simulated with the
resonator core as extracted from the drawn layout, with its tank wiring resistance added at its
ports. The transconductor (wt_gm), the DAC (wt_dac) and the buffer (wt_buf) are xschem
schematics, and in the wake-up run the sequencer is the RTL under ngspice's d_cosim with kit
output buffers. Every run first trims the filter with the search that benches/trim.py runs, so
the bank, VTUNE and code are those of the trim bench.

## Making them

Both commands run outside CI.

| Command | What it does |
|---|---|
| `make datasheet-runs` | runs scripts/datasheet_runs.py after `make build`: four runs, two at a time, one ngspice thread each, leaving CSV files and logs in build/datasheet/ |
| `make plots` | runs scripts/plot_datasheet.py, which checks every CSV file and then redraws the four PNG files at 800 x 500 px |

`make datasheet-runs` prints the progress of each run and ends with the headline figures below.
It exits non-zero when a run fails, and `make plots` exits non-zero on a missing or unreadable
CSV file. The CSV files are build outputs and are not committed. The figures here come from
`make datasheet-runs` and `make plots` run on commit 922ac46 (the design of the clean-clone run
in the README, about 6 min wall for the runs).

## Figures

| Figure | Shows | Run | Corner | Netlists |
|---|---|---|---|---|
| doc/gain_corners.png | differential gain, OUT over IN at the pins, 2.2 to 2.7 GHz in 1 MHz steps, at the trimmed bank, VTUNE and code | `ac` run of each corner | tt, ss_cold, ff_hot | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/tuning.png | passband centre against VTUNE, 0.1 to 1.1 V in 0.1 V steps, for every bank at the tt trim code 33 | `ac` run at tt | tt | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/bw_code.png | -3 dB bandwidth against DAC code from 0 to 33 (trim code + 2), at the trimmed bank 4 and VTUNE 0.860 V | `ac` run at tt | tt | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/wake.png | EN, BIASEN, MUTE, READY, CODE and the tail currents of the transconductor, the buffer and both pairs, from power-down to past a TRIM step from 33 to 32 | `wake` run, the transient of benches/wake.py with more signals saved | tt | extracted core, schematic wt_gm, wt_dac and wt_buf, sequencer RTL |

The centre and the bandwidth are those of python/wiltune/measure.py, the midpoint and the
distance of the -3 dB edges referred to the highest point of the sweep.

## Headline figures

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bank, VTUNE and code after the trim at 2.44 GHz | 3, 0.804 V, 33 | 1, 0.641 V, 29 | 6, 0.991 V, 39 |
| Gain at 2.44 GHz | 11.23 dB | 10.25 dB | 12.32 dB |
| -3 dB bandwidth at the trim | 80.3 MHz | 86.1 MHz | 73.1 MHz |

| Bank at tt, code 33 | Lowest centre | Highest centre |
|---|---|---|
| 0 | 2.539 GHz | 2.665 GHz |
| 1 | 2.474 GHz | 2.617 GHz |
| 2 | 2.433 GHz | 2.566 GHz |
| 3 | 2.398 GHz | 2.489 GHz |
| 4 | 2.362 GHz | 2.459 GHz |
| 5 | 2.329 GHz | 2.421 GHz |
| 6 | 2.296 GHz | 2.384 GHz |
| 7 | 2.267 GHz | 2.351 GHz |

| Figure at tt | Value |
|---|---|
| First code with the bandwidth at or under 100 MHz | 13 |
| First code with the bandwidth at or under 60 MHz | none up to code 35, where it is 77.5 MHz |
| Wake time, EN to every tail within 2% and the output unmuted | 1.286 us (READY at 1.285 us) |

## Reading the figures

A tuning point whose response does not form one band above the -3 dB level has no centre in the
data, and it is drawn as a cross on the VTUNE axis in its bank's colour. The tuning plot is
taken at the 2.44 GHz trim code, which is over-coupled above about 2.48 GHz, so the top banks
show such crosses. A channel there is trimmed at its own lower code (doc/datasheet.md, Trim
procedure), and the tune rows walk the banks at the 2.50 GHz code.

The gain plot shows the tilt of the passband: the upper hump, 20 MHz above the centre, stands
1.5 to 1.8 dB above the lower edge of the channel, because the upper mode is less damped.

Every code from 0 to 35 gave one band, so no bandwidth point is missing. The bandwidth falls by
about 1 MHz per code near the trim code and stays well above the 60 MHz floor, as expected close
to critical coupling, where the coupling capacitor sets the width.

In the wake-up the sequencer waits two clocks to synchronise EN and 16 clocks for the bias, then
ramps CODE by one step per 25 ns clock to the trim code, and releases MUTE and raises READY one
clock later. The pair tails follow the ramp and are the last currents to settle. The dashed line
marks the wake time and the dotted line the TRIM step.
