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
`make datasheet-runs` started on Wed Dec 23 00:52 UTC 2026 (about 8 min wall) and `make plots`
at 01:01 UTC, with the 2.5 mA transconductor.

## Figures

| Figure | Shows | Run | Corner | Netlists |
|---|---|---|---|---|
| doc/gain_corners.png | differential gain, OUT over IN at the pins, 2.2 to 2.7 GHz in 1 MHz steps, at the trimmed bank, VTUNE and code | `ac` run of each corner | tt, ss_cold, ff_hot | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/tuning.png | passband centre against VTUNE, 0.1 to 1.1 V in 0.1 V steps, for every bank at the tt trim code 31 | `ac` run at tt | tt | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/bw_code.png | -3 dB bandwidth against DAC code from 0 to 33 (trim code + 2), at the trimmed bank 4 and VTUNE 0.860 V | `ac` run at tt | tt | extracted core, schematic wt_gm, wt_dac and wt_buf |
| doc/wake.png | EN, BIASEN, MUTE, READY, CODE and the tail currents of the transconductor, the buffer and both pairs, from power-down to past a TRIM step from 31 to 30 | `wake` run, the transient of benches/wake.py with more signals saved | tt | extracted core, schematic wt_gm, wt_dac and wt_buf, sequencer RTL |

The centre and the bandwidth are those of python/wiltune/measure.py, the midpoint and the
distance of the -3 dB edges referred to the highest point of the sweep.

## Headline figures

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bank, VTUNE and code after the trim | 4, 0.860 V, 31 | 1, 0.624 V, 23 | 6, 0.963 V, 35 |
| Gain at 2.44 GHz | 8.77 dB | 8.19 dB | 7.81 dB |
| -3 dB bandwidth at the trim | 82.6 MHz | 90.1 MHz | 77.3 MHz |

| Bank at tt, code 31 | Lowest centre | Highest centre |
|---|---|---|
| 0 | 2.549 GHz | 2.677 GHz |
| 1 | 2.484 GHz | 2.628 GHz |
| 2 | 2.443 GHz | 2.576 GHz |
| 3 | 2.407 GHz | 2.511 GHz |
| 4 | 2.371 GHz | 2.469 GHz |
| 5 | 2.337 GHz | 2.431 GHz |
| 6 | 2.304 GHz | 2.393 GHz |
| 7 | 2.274 GHz | 2.360 GHz |

| Figure at tt | Value |
|---|---|
| Bandwidth at code 0 | 120.7 MHz |
| First code with the bandwidth at or under 100 MHz | 13 (100.5 MHz at code 12, 99.3 MHz at code 13) |
| First code with the bandwidth at or under 60 MHz | none up to code 33, where it is 80.4 MHz |
| Wake time, EN to every tail within 2% and the output unmuted | 1.236 us (READY at 1.235 us) |

## Reading the figures

A tuning point whose response does not form one band above the -3 dB level has no centre in the
data, and it is drawn as a cross on the VTUNE axis in its bank's colour. At code 31 this is
bank 1 at 0.7 V, where the band splits in two. Beyond the split only the upper hump stays
above the -3 dB level, so the centre steps up and the band narrows. This happens above
2.50 GHz only, where banks 0 to 2 are 4 to 32 MHz wide, because the trim code is over-coupled
there. Every counted point inside 2.40 to 2.50 GHz is 79.3 to 83.1 MHz wide. The tuning run reads 11 VTUNE
points per bank without the halving of the tune bench, and its overall reach of 2.274 to
2.677 GHz is the same as tune_low and tune_high in the README.

Every code from 0 to 33 gave one band, so no bandwidth point is missing. The bandwidth falls by
about 1 MHz per code near the trim code and stays well above the 60 MHz floor, as expected close
to critical coupling, where the coupling capacitor sets the width.

In the wake-up the sequencer waits two clocks to synchronise EN and 16 clocks for the bias, then
ramps CODE by one step per 25 ns clock to the trim code, and releases MUTE and raises READY one
clock later. The pair tails follow the ramp and are the last currents to settle. The dashed line
marks the wake time and the dotted line the TRIM step.
