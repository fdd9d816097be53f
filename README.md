# Wiltune

Wiltune is a hard-macro channel-select bandpass filter for a 2.4 GHz receiver on IHP SG13G2.
It sits between the LNA and a double-balanced passive mixer, and its passband is trimmed to
80 MHz (or 40 MHz with BW low) and tuned across 2.40 to 2.50 GHz. A differential transconductor
drives the first of two LC tanks, a network of switched capacitive T-sections couples it to the
second, and a source follower reads the second tank into the mixer. Each tank inductor has a Q of
only 10, so a cross-coupled NMOS pair across each tank cancels most of its loss. A 6-bit current
DAC sets that negative conductance and brings the tanks to critical coupling, where the passband
is flat and the coupling sets its width. The T-sections' midpoint resistors damp the upper mode
alone, which keeps the passband flat, and CW[1:0] trims the coupling so that the width holds at
every channel and corner. A 3-bit capacitor bank and a MOS varactor set the centre frequency. A
small sequencer brings the filter up in a fixed order so that the radio can duty-cycle it.

The circuit uses sg13_lv MOS, cap_cmim and rppd at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Leaf
cells are xschem schematics, everything above them is hand-written SPICE, and the sequencer is
synthesisable SystemVerilog. The resonator core (both pairs in one common-centroid row, the
varactors, the banks, the fixed MIMs and the coupling network) is drawn by a Magic Tcl script and
simulated as extracted in every bench, with its tank wiring resistance added at its ports. Tank 1's
ports leave on the left edge and tank 2's on the right, so that the inductors sit on opposite sides
of the macro, and their mutual coupling kl is recorded by `make inductor-coupling`.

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
  INP  --||--+--[wt_gm]-----T1P/T1N---T-sections---T2P/T2N-----[wt_buf]--||-- OUTP  mixer,
  INN  --||--+   tail          |                     |          mute    --||-- OUTN  100 ohm || 0.3 pF
             cascode       [wt_mute]             [wt_mute]  <- MUTE
                 |        [wt_core, drawn: wt_ngm, wt_var, wt_bank per tank, fixed MIM, T-sections]
                 |             CS1 |   VTUNE  BANK[2:0]  BW  CW[1:0]  | CS2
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
| BW | input | CMOS | bandwidth range, high for 80 MHz, low for 40 MHz |
| CW[1:0] | input | CMOS | coupling trim inside the range |
| TRIM[5:0] | input | CMOS | negative-gm trim code, may change while enabled |
| EN | input | CMOS, asynchronous | enable; low is power-down |
| CLK | input | 40 MHz | sequencer clock |
| READY | output | CMOS | high once the output is unmuted |

## Results

The table below comes from one `signoff run signoff/wiltune.toml`, run by `.ci/run` (`make
test`) in a clean clone of commit 6f4caf9 with an empty HOME, which ended SIGNOFF PASS. It is written into this file
by `python3 scripts/results_table.py build/signoff/wiltune/spec/values.csv README.md` from that
run's values.csv, so edit the run, not the table. The resonator core is the extracted layout with
its tank wiring resistance added, and wt_gm, wt_dac, wt_buf and wt_mute are xschem schematics with
estimated wire loads (signoff's own table calls these rows "met on the schematic", because the
configuration also holds schematic cells). The sequencer runs as RTL under ngspice's d_cosim with
kit output buffers. Rows marked model come from the complex-envelope model
(model/wt_filter_model.sv) in Icarus, fed by that corner's block runs on the same netlists. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives) and ff_hot (1.32 V,
85 C, best-case passives). Rows from the specification come first, then the project's own.

<!-- results: written by scripts/results_table.py from a run's values.csv -->

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| main_gain_tt | at least 6 dB | 11.43 |  |  | extracted core |
| main_gain | at least 6 dB | 11.43 | 10.43 | 12.57 | extracted core |
| main_reject_tt | at least 10 dB | 15.49 |  |  | extracted core |
| main_reject | at least 10 dB | 15.49 | 13.84 | 16.96 | extracted core |
| tune_low | at most 2.4 GHz | 2.267 | 2.182 | 2.363 | extracted core |
| tune_high | at least 2.5 GHz | 2.664 | 2.534 | 2.738 | extracted core |
| tune_gap | at most 0 MHz | 0 | 0 | 0 | extracted core |
| bw | at least 60 and at most 100 MHz | 80.32 | 86.13 | 73.11 | extracted core |
| bw_mc | at least 60 and at most 100 MHz | 79.03 to 80.71 over 20 samples |  |  | extracted core |
| stab_gnet | at least 0 mS | 0.7149 | 0.7473 | 0.6551 | extracted core |
| stab_decay | at most 1 | 0.008651 | 0.007441 | 0.01265 | extracted core |
| gain | at least 6 dB | 11.23 | 10.25 | 12.32 | extracted core |
| pon | at most 14 mW | 10.5 |  |  | extracted core |
| ipd | at most 5 uA | 0.1846 | 0.1453 | 1.048 | extracted core |
| wake | at most 2.5 us | 1.286 | 1.186 | 1.436 | extracted core |
| iip3 | at least -30 dBm | -19.44 | -19.35 | -20.32 | model |
| model_gain | at most 1 dB | 0.1157 |  |  | model |
| nf | at most 15 dB (stretch) | 7.284 | 6.753 | 7.909 | extracted core |
| seq_bench | at most 0 | 0 |  |  | RTL in Icarus |
| seq_reset | at most 0 | 0 |  |  | RTL in Icarus |
| seq_drc | at most 0 | 0 |  |  | routed netlist |
| seq_setup | at least 0 ns | 3.43 |  |  | routed netlist |
| seq_hold | at least 0 ns | 0.1179 |  |  | routed netlist |
| tail_ramp | at most 1 % | 0.9068 | 0.5 | 0.6194 | extracted core |
| tail_step | at most 1 % | 0.04914 | 0.1094 | 0.06262 | extracted core |
| gnet_margin | at least 0.4 mS | 0.7149 | 0.7473 | 0.6551 | extracted core |
| gnet_margin_mc | at least 0.4 mS | 0.6559 to 0.7394 over 20 samples |  |  | extracted core |
| gm_headroom | at least 50 mV | 91.24 | 64.06 | 118.3 | extracted core |
| code_spare | at least 0 codes | 25.89 | 29.9 | 19.75 | extracted core |
| mute_atten | at least 30 dB | 41.08 | 35.86 | 47 | extracted core |
| model_gain_corners | at least 6 dB | 11.11 | 10.17 | 12.15 | model |
| channel_bw_2400 | at least 60 and at most 100 MHz | 75.18 | 82.19 | 69.14 | extracted core |
| channel_bw_2500 | at least 60 and at most 100 MHz | 85.3 | 93.9 | 78.02 | extracted core |
| channel_gain_2400 | at least 6 dB | 11.75 | 10.35 | 12.6 | extracted core |
| channel_gain_2500 | at least 6 dB | 11.37 | 9.723 | 12.29 | extracted core |
| wrong_order | at least 0 mS | 0.2521 | 0.2967 | 0.2338 | extracted core |

<!-- end of results -->

Every bench feeds IREF from one kit-transistor reference (benches/reference.inc), so the trim is
found with the current that the transients see. Each channel is trimmed at its own frequency
from the pins alone (doc/datasheet.md, Trim procedure): the rows bw, bw_mc and gain at 2.44 GHz,
the channel rows at 2.40 and 2.50 GHz. The tank probes verify each trim at its code + 2
(gnet_margin, code_spare, stab rows), and wrong_order reads the damping with the 2.40 GHz code
left in place at the 2.50 GHz setting. The tune rows walk the banks at the 2.50 GHz trim code,
the lowest of the band. The passband keeps 1.5 to 1.7 dB of ripple over the channel +-20 MHz
(trim.ripple_db, channel.ripple_*: 1.48 to 1.78 dB), because the upper mode is less damped than
the lower.

The trim codes at 2.40, 2.44 and 2.50 GHz are 38, 33 and 29 at tt, 33, 29 and 23 at ss_cold, and
43, 39 and 34 at ff_hot. The least margins are tail_ramp at tt (0.91% against 1%), tune_high at
ss_cold (34 MHz) and tune_low at ff_hot (37 MHz), mute_atten at ss_cold (5.9 dB) and gm_headroom
at ss_cold (14 mV). The main bench also runs the model at its own corner: the model's
small-signal gain is 0.26 to 0.42 dB under the transient's (main.model_err_db), and 0.12 dB from
the AC gain at tt (model_gain). The three planted faults of this configuration (the
transconductor tail drawn at a tenth of its width, caught by model_gain_corners; the output
shunt's source on VDDA, caught by ipd; a ramp that wraps, caught by seq_bench) are each caught,
and the drawn core passes `signoff run signoff/wt_core.toml` (DRC, LVS, its planted layout fault
caught, core_tune_gap 0 MHz at every corner) with SIGNOFF PASS. doc/datasheet.md is the user
guide, and doc/failures.md gives the design failures met on the way.

Records outside CI, each a make target whose run writes its file:

| Record | Run | State |
|---|---|---|
| doc/main_step.md | the main bench with the coarse wake against the old fine step, every corner | within 0.0001 dB, on the design before this stage |
| doc/drift.md | `make drift`: gain, width and ripple after a tt trim with IREF at +-5% and the temperature 30 C either way | this design, tt |
| doc/crossings.md | `make crossings`: trim, tune, stab, pd and wake at the other crossings of the ranges | this design; every figure holds but tail_ramp at ss_cold_bcs (1.54%), listed in signoff/pending |
| doc/iip3.md | `make iip3`: two-tone IIP3 of the extracted core beside the model | on the design before this stage; ends with a failure, listed in signoff/pending |
| doc/main_levels.md | `make main-levels`: the main transient at three tone levels and two phases | on the first schematic; listed in signoff/pending |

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

The clean-clone `.ci/run` of commit 6f4caf9, with an empty HOME on 8 cores, took 1450 s (24.2
min) of wall time and 6590 s (109.8 min) of CPU time, all that it started counted. It prints the
table below itself (scripts/cpu_table.py, from the CPU that each bench prints and a ledger of
each `signoff run`). A 2-core machine needs about 55 minutes of wall time for the same CPU.

| Part of the CI run | CPU minutes |
|---|---|
| wiltune: spec/wake, the wake-up transient at 3 corners | 18.3 |
| wiltune: spec/main, two tone transients and the model at 3 corners | 21.9 |
| wiltune: spec/tune, the bank walk at 3 corners | 17.6 |
| wiltune: spec/trim, 3 corners and 20 mismatch samples | 10.6 |
| wiltune: spec/stab, probes, the wrong-order change and the pulse at 3 corners | 9.0 |
| wiltune: spec/pd, plain deck at 3 corners (wall time) | 5.3 |
| wiltune: spec/channel, 2.40 and 2.50 GHz at 3 corners | 2.0 |
| wiltune: spec/model | 1.8 |
| wiltune: spec/noise | 1.1 |
| wiltune: spec/seq | 1.1 |
| wiltune: spec/seqflow | 0.9 |
| wiltune: faults/mute_switch_rail, pd at 3 corners (wall time) | 8.8 |
| wiltune: faults/gm_tail_width, model at 3 corners | 2.4 |
| wiltune: faults/seq_ramp_wrap, seq | 1.8 |
| signoff-wiltune: its own work, less the plain decks' wait for a core | 0.3 |
| wt_core: spec/core | 4.8 |
| signoff-wt_core: its own work | 0.4 |
| installs, build, unit tests, sequencer test and synthesis | 1.7 |
| total | 109.8 |

ngspice prints no CPU time for a plain deck, so the pd rows give its one thread's wall time,
which is more than its CPU time when the machine is loaded. The spec group took 893 s, the
faults 341 s and the core's configuration about 2 minutes. One trim search takes 35 to 43 AC
runs and about 25 s of one core.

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
