# Datasheet plots

The five figures in doc/ show the trimmed filter's response at each corner, its response trimmed
at each channel in both bandwidth ranges, its tuning, the bandwidth against the negative-gm DAC
code, and the wake-up. They are simulated with the
resonator core as extracted from the drawn layout, with its tank wiring resistance added at its
ports. The transconductor (wt_gm), the DAC (wt_dac) and the buffer (wt_buf) are xschem
schematics, and in the wake-up run the sequencer is the RTL under ngspice's d_cosim with kit
output buffers. Every run first trims the filter with the search that benches/trim.py runs, so
the bank, VTUNE and code are those of the trim bench.

## Making them

Both commands run outside CI.

| Command | What it does |
|---|---|
| `make datasheet-runs` | runs scripts/datasheet_runs.py after `make build`: seven runs, four at a time, one ngspice thread each, leaving CSV files and logs in build/datasheet/ |
| `make plots` | runs scripts/plot_datasheet.py, which checks every CSV file and then redraws the five PNG files (800 x 500 px, and 750 x 450 px for the six panels of doc/channels.png) |

`make datasheet-runs` prints the progress of each run and ends with the headline figures below.
It exits non-zero when a run fails, and `make plots` exits non-zero on a missing or unreadable
CSV file. The CSV files are build outputs and are not committed. The figures here come from
`make datasheet-runs` and `make plots` run on commit b3afb32 (the design of the clean-clone run
in the README, about 15 min wall for the runs, at low priority beside that run).

## Figures

| Figure | Shows | Run | Corner | Netlists |
|---|---|---|---|---|
| doc/gain_corners.png | differential gain, OUT over IN at the pins, 2.2 to 2.7 GHz in 1 MHz steps, at the trimmed bank, VTUNE and code | `ac` run of each corner | tt, ss_cold, ff_hot | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/channels.png | differential gain, OUT over IN, 2.2 to 2.7 GHz in 1 MHz steps, each curve trimmed at its own channel (2.40, 2.44, 2.50 GHz), coupling code included, in the 80 MHz range (top) and the 40 MHz range (bottom) | `channels` run of each corner | tt, ss_cold, ff_hot | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/tuning.png | passband centre against VTUNE, 0.1 to 1.1 V in 0.1 V steps, for every bank at the tt trim code 33 (CW 1) | `ac` run at tt | tt | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/bw_code.png | -3 dB bandwidth against DAC code from 0 to 35 (trim code + 2), at the trimmed bank 3 and VTUNE 0.820 V, CW 1 | `ac` run at tt | tt | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/wake.png | EN, BIASEN, MUTE, READY, CODE and the tail currents of the transconductor, the buffer and both pairs, from power-down to past a TRIM step from 33 to 32 | `wake` run, the transient of benches/wake.py with more signals saved | tt | extracted core, schematic wt_gm, wt_dac and wt_buf, sequencer RTL |

The centre and the bandwidth are those of python/wiltune/measure.py, the midpoint and the
distance of the -3 dB edges referred to the highest point of the sweep.

## Headline figures

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bank, VTUNE, code and CW after the trim at 2.44 GHz | 3, 0.820 V, 33, 1 | 1, 0.661 V, 30, 0 | 6, 0.998 V, 36, 3 |
| Gain at 2.44 GHz | 10.71 dB | 10.37 dB | 10.18 dB |
| -3 dB bandwidth at the trim | 78.0 MHz | 78.5 MHz | 82.9 MHz |
| 80 MHz range, width at 2.40 / 2.44 / 2.50 GHz | 81.0 / 78.0 / 76.8 MHz | 81.6 / 78.5 / 84.7 MHz | 78.9 / 82.9 / 81.8 MHz |
| 40 MHz range, width at 2.40 / 2.44 / 2.50 GHz | 37.0 / 39.2 / 41.9 MHz | 41.5 / 37.1 / 40.2 MHz | 39.0 / 40.8 / 37.8 MHz |
| 40 MHz range, gain at 2.40 / 2.44 / 2.50 GHz | 17.0 / 16.2 / 16.5 dB | 14.8 / 15.8 / 15.6 dB | 16.2 / 16.6 / 17.0 dB |

| Bank at tt, code 33 | Lowest centre | Highest centre |
|---|---|---|
| 0 | 2.504 GHz | 2.526 GHz |
| 1 | 2.464 GHz | 2.510 GHz |
| 2 | 2.424 GHz | 2.529 GHz |
| 3 | 2.390 GHz | 2.490 GHz |
| 4 | 2.354 GHz | 2.450 GHz |
| 5 | 2.322 GHz | 2.413 GHz |
| 6 | 2.289 GHz | 2.376 GHz |
| 7 | 2.260 GHz | 2.344 GHz |

| Figure at tt | Value |
|---|---|
| First code with the bandwidth at or under 100 MHz | 10 |
| First code with the bandwidth at or under 60 MHz | none up to code 35, where it is 77.2 MHz |
| Wake time, EN to every tail within 2% and the output unmuted | 1.286 us (READY at 1.285 us) |

## Reading the figures

A tuning point whose response does not form one band above the -3 dB level has no centre in the
data, and it is drawn as a cross on the VTUNE axis in its bank's colour. The tuning plot is
taken at the 2.44 GHz trim code, which is over-coupled above about 2.51 GHz, so banks 0 and 1
show such crosses. A channel there is trimmed at its own lower code (doc/datasheet.md, Trim
procedure), and the tune rows walk the banks at the 2.50 GHz code.

The gain plots show a flat passband: the midpoint resistors of the coupling network damp the
upper mode as much as the inductor's loss damps the lower one, so the gain varies by 0.2 to
0.45 dB over the channel +-20 MHz in the 80 MHz range (README, Results). The 40 MHz range has
about 6 dB more gain, and its curves are printed here over the same span. Its ripple row is read
over the channel +-10 MHz.

Every code from 0 to 35 gave one band, so no bandwidth point is missing. The bandwidth falls by
about 1 MHz per code near the trim code and stays well above the 60 MHz floor, as expected close
to critical coupling, where the coupling capacitor sets the width.

In the wake-up the sequencer waits two clocks to synchronise EN and 16 clocks for the bias, then
ramps CODE by one step per 25 ns clock to the trim code, and releases MUTE and raises READY one
clock later. The pair tails follow the ramp and are the last currents to settle. The dashed line
marks the wake time and the dotted line the TRIM step.
