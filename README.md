# Wiltune

Wiltune is a hard-macro channel-select bandpass filter for a 2.4 GHz receiver on IHP SG13G2.
It sits between the LNA and a double-balanced passive mixer, and its passband is trimmed to
80 MHz and tuned across 2.40 to 2.50 GHz. A differential transconductor drives the first of two
LC tanks, a small capacitor couples it to the second, and a source follower reads the second
tank into the mixer. Each tank inductor has a Q of only 10, so a cross-coupled NMOS pair across
each tank cancels most of its loss. A 6-bit current DAC sets that negative conductance and brings
the tanks to critical coupling, where the passband is flat and the coupling capacitor sets its
width. A 3-bit capacitor bank and a MOS varactor set the centre frequency. A small sequencer
brings the filter up in a fixed order so that the radio can duty-cycle it.

The circuit uses sg13_lv MOS, cap_cmim and rppd at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Leaf
cells are xschem schematics, everything above them is hand-written SPICE, and the sequencer is
synthesisable SystemVerilog. The resonator core (both pairs in one common-centroid row, the
varactors, the banks, the fixed and coupling MIMs) is drawn by a Magic Tcl script and simulated
as extracted in every bench, with its tank wiring resistance added at its ports.

The transconductor is cascoded so that its output conductance does not load tank 1, and one
rppd across the follower inputs cancels the follower's negative input conductance on tank 2, so
the two tanks carry the same loss and one DAC code serves both. The buffer tails take their gate
line NT through a 0.2 us low-pass from the DAC's line, so DAC code steps do not reach them. The
transconductor tail mirrors a reference diode of its own, fed from NT at half the DAC's current
density, which keeps its saturation voltage low at 1.08 V. The transconductor's gate bias VB is
one input-device finger stacked on an rppd and a triode NMOS, so it follows the input devices'
VGS and the tail's saturation voltage over process and temperature.

While MUTE is high, a pMOS switch (wt_mute) shorts each tank across its two sides. Tank 1 has a
switch identical to the one on tank 2, so both tanks carry the same off-capacitance. The
follower stays biased, so the unmute does not disturb the tail gate line. The switches also
hold both tanks well damped while the code ramps.

![Drawn resonator core, 256 x 107 um](doc/wt_core.png)

```
               VDDA         L1 2 x 1.5 nH, Q 10            L2 2 x 1.5 nH, Q 10
                 |            centre tap to VDDA             centre tap to VDDA
  INP  --||--+--[wt_gm]-----T1P/T1N----Cc 70 fF----T2P/T2N-----[wt_buf]--||-- OUTP  mixer,
  INN  --||--+   tail          |                     |          mute    --||-- OUTN  100 ohm || 0.3 pF
             cascode       [wt_mute]             [wt_mute]  <- MUTE
                 |        [wt_core, drawn: wt_ngm, wt_var, wt_bank per tank, fixed MIM, Cc]
                 |             CS1 |   VTUNE  BANK[2:0]  | CS2
                 +--NG, VB----[wt_dac: IREF diode, 6-bit binary mirror, two equal outputs]
                                    ^ CODE[5:0], BIASEN
  EN, CLK 40 MHz, TRIM[5:0] ---> [wt_seq] ---> MUTE, READY
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.2 V | analog supply and ground; the inductor centre taps go to VDDA |
| VDDD | supply | 1.2 V | sequencer supply, kept apart from VDDA |
| INP, INN | input | AC-coupled | RF input from the LNA, no on-chip termination |
| OUTP, OUTN | output | AC-coupled | to the mixer, 100 ohm in parallel with 0.3 pF on each side |
| VTUNE | input | 0.1 to 1.1 V | varactor tuning voltage |
| IREF | input | 20 uA sink | reference current, switched off with EN |
| BANK[2:0] | input | CMOS | capacitor bank code |
| TRIM[5:0] | input | CMOS | negative-gm trim code, may change while enabled |
| EN | input | CMOS, asynchronous | enable; low is power-down |
| CLK | input | 40 MHz | sequencer clock |
| READY | output | CMOS | high once the output is unmuted |

## Results

The figures below come from one `signoff run signoff/wiltune.toml`, run by `.ci/run` (`make
test`) in a clean clone of commit ba9ddb1, which ended SIGNOFF PASS. A second clean-clone run on
commit 64166be gave the same figures to the last digit and SIGNOFF PASS. The resonator core is the
extracted layout with its tank wiring resistance added, wt_gm, wt_dac and wt_buf are xschem
schematics with estimated wire loads, and the sequencer runs as RTL under ngspice's d_cosim with
kit output buffers (signoff's own table calls these rows "met on the schematic", because the
configuration also holds schematic cells). Rows marked model come from the complex-envelope model
(model/wt_filter_model.sv) in Icarus, fed by that corner's block runs on the same netlists.
The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives) and ff_hot
(1.32 V, 85 C, best-case passives). The run leaves its table in build/signoff/wiltune/spec/table.md.

| Row | Limit | tt | ss_cold | ff_hot | Source | Least margin |
|---|---|---|---|---|---|---|
| main_gain_tt, main_gain | at least 6 dB | 8.53 dB | 6.97 dB | 7.87 dB | extracted | 0.97 dB at ss_cold |
| main_reject_tt, main_reject | at least 10 dB | 14.43 dB | 12.33 dB | 15.62 dB | extracted | 2.3 dB |
| tune_low | at most 2.40 GHz | 2.274 GHz | 2.188 GHz | 2.372 GHz | extracted | 28 MHz at ff_hot |
| tune_high | at least 2.50 GHz | 2.677 GHz | 2.530 GHz | 2.729 GHz | extracted | 30 MHz at ss_cold |
| tune_gap | at most 0 MHz | 0 | 0 | 0 | extracted | met |
| bw | 60 to 100 MHz | 82.6 MHz | 90.1 MHz | 77.3 MHz | extracted | 9.9 MHz at ss_cold |
| bw_mc, 20 seeds at tt | 60 to 100 MHz | 82.2 to 84.1 MHz | | | extracted | 15.9 MHz |
| stab_gnet, trim + 2 | above 0 mS | 0.838 mS | 0.944 mS | 0.855 mS | extracted | 0.84 mS |
| stab_decay, trim + 2 | at most 1 | 0.0040 | 0.0020 | 0.0035 | extracted | |
| gain (AC at 2.44 GHz) | at least 6 dB | 8.77 dB | 8.19 dB | 7.81 dB | extracted | 1.8 dB at ff_hot |
| pon | at most 14 mW at tt | 10.77 mW | | | extracted | 3.2 mW |
| ipd | at most 5 uA | 0.18 uA | 0.14 uA | 0.88 uA | extracted | 4.1 uA |
| wake | at most 2.5 us | 1.236 us | 1.100 us | 1.336 us | extracted | 1.16 us |
| iip3 | at least -30 dBm | -17.2 dBm | -17.3 dBm | -15.9 dBm | model | 12.7 dB at ss_cold |
| model_gain (model against transistors) | at most 1 dB at tt | 0.057 dB | | | model and extracted | 0.94 dB |
| nf (stretch) | at most 15 dB | 8.63 dB | 7.49 dB | 10.35 dB | extracted, estimated from .noise | |
| seq_bench, seq_reset | 0 failures, 0 unknown outputs | 0, 0 | | | RTL in Icarus | |
| seq_drc, seq_setup, seq_hold | 0, at least 0 ns, at least 0 ns | 0, 3.43 ns, 0.118 ns | | | routed netlist, slow and fast | |
| gnet_margin (project), 20 seeds at tt too | at least 0.4 mS per side | 0.838 mS | 0.944 mS | 0.855 mS | extracted | seeds 0.803 to 0.918 mS |
| code_spare (project) | at least 0 codes | 27.9 | 36.1 | 23.8 | extracted | |
| tail_ramp, tail_step (project) | at most 1% | 0.54%, 0.04% | 0.50%, 0.76% | 0.51%, 0.05% | extracted | 0.24% at ss_cold |
| model_gain_corners (project) | at least 6 dB | 8.71 dB | 8.15 dB | 7.74 dB | model | 1.7 dB at ff_hot |

The tank mute shunts (wt_mute) came after those runs, and the whole sign-off has not been rerun
on them. `signoff sim` of the trim bench at the three corners, the tune bench at ss_cold and
ff_hot, the wake bench at tt and ss_cold, the pd bench at ff_hot and the model bench at tt gives
the mute row below. The figures of those runs that moved are in the second table, and every other
figure that they give holds to the digits shown above.

| Row | Limit | tt | ss_cold | ff_hot | Source | Least margin |
|---|---|---|---|---|---|---|
| mute_atten (project) | at least 30 dB | 40.5 dB | 34.8 dB | 45.6 dB | extracted | 4.8 dB at ss_cold |

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain (AC at 2.44 GHz) | 8.77 dB | 8.20 dB | 7.80 dB |
| tune_low | | 2.186 GHz | 2.369 GHz |
| tune_high | | 2.530 GHz | 2.725 GHz |
| gnet_margin | 0.837 mS | 0.944 mS | 0.851 mS |
| ipd | | | 0.89 uA |
| model_gain_corners | 8.72 dB | | |

The trim codes are 31, 23 and 35 at tt, ss_cold and ff_hot: the flat codes 34, 26 and 39, less
3, 3 and 4 codes for the tanks' loss drop up to 2.50 GHz. The model's gain is within 0.05 to
0.07 dB of the extracted transistors' at every corner. With linear tanks the model's IIP3 would
be +0.7 to +2.0 dBm, so the pairs' compression sets it. The tank wiring is 0.054 ohm on tank 1
and 0.055 ohm on tank 2 per side, worth about 2 codes. The three planted faults of this
configuration (transconductor tail at a tenth of its width, mute switch on the wrong rail, ramp
that wraps) are each caught, and the drawn core passes `signoff run signoff/wt_core.toml` (DRC,
LVS, its planted layout fault caught, core_tune_gap 0 MHz at every corner) with SIGNOFF PASS.
doc/datasheet.md is the user guide, and doc/failures.md gives the design failures met on the way.

`make iip3` (outside CI, doc/iip3.md) runs the two-tone transient on the extracted core beside
the model. At tt they agree level by level within 0.3 dB at -36 and -30 dBm (-17.2 and -16.4 dBm
from the core). At -42 dBm the core's IM3 products sit on a floor about 10 dB above the cubic, so
no line through all three levels has the slope of 3 that the intercept needs, and the run ends
with that failure. doc/failures.md gives what was tried. `make crossings` (outside CI, doc/crossings.md) runs the trim, tune, stab, pd and wake
benches at the other crossings of the ranges. Every figure holds there, the least AC gain being
6.82 dB at fast transistors, 85 C and 1.08 V with worst-case passives.

A row that is not met stands in signoff/pending with its reason, and `signoff run` then ends
with SIGNOFF OPEN. Only SIGNOFF PASS is signed off.

## Using it

You need the tools below on PATH, and `PDK_ROOT` pointing at a folder that holds ihp-sg13g2.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| xschem | netlists the leaf cells |
| Magic with the kit's sg13g2 device generators | draws and extracts the resonator core |
| KLayout, and PYTHON_EXE with its klayout module | the kit's DRC deck, EXTBlock on the rppd heads, and the core's picture |
| Netgen | LVS of the core, run by signoff |
| ngspice 45 with libngspice and XSPICE d_cosim | every simulation |
| Icarus Verilog 13 | the sequencer test and the co-simulated RTL |
| Yosys with read_slang | a synthesis check of the sequencer |
| OpenROAD and OpenROAD-flow-scripts (FLOW_HOME) | the sequencer through the kit's stock flow on sg13g2_stdcell |
| Python 3 with NumPy, and pytest | benches and product-code tests |
| matplotlib | the datasheet's plots, outside CI only |

| Command | What it does |
|---|---|
| `make` | installs the Python packages it imports, netlists the cells, draws and extracts the core, compiles the sequencer, and trims the filter at 2.44 GHz at tt (`CORNER=ss_cold` or `ff_hot` for the others), printing its figures |
| `make layout` | draws the core (build/layout/wt_core.gds) and prints each tank side's wiring resistance |
| `make crossings` | the trim, tune, stab, pd and wake benches once at each crossing of the ranges, outside CI (doc/crossings.md) |
| `make layout-png` | redraws doc/wt_core.png from the built GDS |
| `make test` | installs the Python packages it imports, runs the product-code tests, the sequencer test and synthesis, then `signoff run` on each configuration in signoff/ (the CI test command) |
| `signoff sim signoff/wiltune.toml BENCH --corner tt` | one bench at one corner |
| `make iip3` | the two-tone IIP3 of the extracted core at tt beside the model's, outside CI (doc/iip3.md) |
| `make seqflow` | the sequencer through the stock OpenROAD flow, printing its DRC count and slacks |
| `make datasheet-runs`, `make plots` | the runs behind the datasheet's plots, then the plots (doc/*.png), outside CI |
| `make main-levels` | the main transient at two tone levels 10 dB apart and two neighbour phases, outside CI (doc/main_levels.md) |
| `make drift` | gain, width and ripple after a tt trim with IREF at -5% and +5% and the temperature 30 C either way, every setting held, outside CI (doc/drift.md) |
| `python3 benches/deck.py benches/pd.sp` | a plain deck of signoff's run by hand at `WILTUNE_CORNER` (tt by default) |
| `.ci/run` | installs what the build uses, runs `make test`, and prints its wall and CPU time with a CPU table by bench |

`signoff run` prints one line per row and ends with its verdict. SIGNOFF OPEN means that all
that failed is listed in signoff/pending. Only SIGNOFF PASS is signed off.

## Performance

| Run | Time |
|---|---|
| One trim search at tt on the extracted core, 50 AC runs in one ngspice session | about 10 s |
| The model bench at one corner: a trim, 70 AC runs, one DC sweep and 8 model runs in Icarus | about 3 min CPU |
| The tune bench at one corner, about 570 AC runs | about 12 min CPU |
| The main bench at one corner, a trim and two 1.5 us transients of the whole macro with its sequencer and the extracted core | about 30 min CPU |
| The seq bench (two Icarus runs) and the seqflow bench (the stock flow and two timing runs) | about 80 s and 60 s |
| `signoff run signoff/wiltune.toml`, its spec group and its three faults | 32.5 min and 13.9 min wall (1949 s and 835 s) |
| The whole of `.ci/run` in a clean clone with an empty HOME | 50.0 and 48.3 min wall (2997 s and 2900 s, two runs) on 8 cores |

CI misses its aim of 30 minutes on 8 cores by 18 to 20 minutes. The spec group alone takes 32.5
minutes, set by the main transients on the extracted core, and the planted circuit faults add
14 minutes, because signoff reruns the model bench and the pd bench at every corner on the
faulted copy.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells wt_gm, wt_ngm, wt_var, wt_bank, wt_dac, wt_buf, wt_mute |
| layout/ | the Magic Tcl script that draws wt_core, and the EXTBlock step |
| spice/ | wt_ind, wt_core, wt_rf, wiltune, and wt_seq_io (the sequencer under d_cosim with kit buffers) |
| rtl/ | the sequencer wt_seq and its co-simulation wrapper |
| model/ | wt_filter_model, the complex-envelope model of the filter |
| flow/ | the stock-flow script for wt_seq, its ORFS configuration and constraints |
| python/wiltune/ | product code: the ngspice session, the trim search, the measurements, the cubic fits and IIP3, and the model's parameters and runs |
| benches/ | one bench per row group: trim, channel, tune, stab, pd (a plain deck), wake, main, noise, model, and core for the drawn core alone; reference.inc, the one bench reference; iip3, drift, main_levels and the crossings outside CI |
| tests/ | product-code tests, the sequencer's testbenches (tests/seq/) and the planted faults (tests/faults/); tests/cases/ holds their decks |
| signoff/ | the configurations (wiltune.toml for the macro, wt_core.toml for the drawn core), the locked limits and the pending list |
| scripts/ | the xschem netlister, the layout picture, the datasheet runs and plots, and the CPU ledger and table of the CI run |
| doc/ | the datasheet (datasheet.md) and its plots, the design review (design_review.rst), design failures (failures.md), the sequencer notes and recorded runs outside CI |
