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

![Drawn resonator core, 262 x 105 um](doc/wt_core.png)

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
| VTUNE | input | 0.1 to 1.1 V | varactor tuning voltage; the varactors see VDDA less VTUNE, so derive VTUNE from VDDA, or trim again whenever VDDA has moved since the trim |
| IREF | input | 20 uA sink | reference current, switched off with EN |
| BANK[2:0] | input | CMOS | capacitor bank code |
| BW | input | CMOS | bandwidth range, high for 80 MHz, low for 40 MHz |
| CW[1:0] | input | CMOS | coupling trim inside the range |
| TRIM[5:0] | input | CMOS | negative-gm trim code, may change while enabled |
| EN | input | CMOS, asynchronous | enable; low is power-down. No power-on reset: hold EN low while VDDD comes up (or drop it once after VDDD is up) before you raise it |
| CLK | input | 40 MHz | sequencer clock |
| READY | output | CMOS | high once the output is unmuted |

## Results

The table below comes from one `signoff run signoff/wiltune.toml`, run by `.ci/run` (`make
test`) in a clean clone of commit b3afb32 with an empty HOME, which ended SIGNOFF PASS. It is written into this file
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
| main_gain_tt | at least 6 dB | 10.73 |  |  | extracted core |
| main_gain | at least 6 dB | 10.73 | 10.36 | 10.18 | extracted core |
| main_reject_tt | at least 10 dB | 16.54 |  |  | extracted core |
| main_reject | at least 10 dB | 16.54 | 16.66 | 15.17 | extracted core |
| tune_low | at most 2.4 GHz | 2.259 | 2.174 | 2.358 | extracted core |
| tune_high | at least 2.5 GHz | 2.617 | 2.519 | 2.624 | extracted core |
| tune_gap | at most 0 MHz | 0 | 0 | 0 | extracted core |
| bw | at least 60 and at most 100 MHz | 78.04 | 78.47 | 82.86 | extracted core |
| bw_mc | at least 60 and at most 100 MHz | 77.59 to 78.37 over 20 samples |  |  | extracted core |
| stab_gnet | at least 0 mS | 0.7908 | 0.7538 | 0.8826 | extracted core |
| stab_decay | at most 1 | 0.003179 | 0.004126 | 0.001698 | extracted core |
| gain | at least 6 dB | 10.71 | 10.37 | 10.18 | extracted core |
| pon | at most 14 mW | 10.5 |  |  | extracted core |
| ipd | at most 5 uA | 0.1849 | 0.1453 | 1.059 | extracted core |
| wake | at most 2.5 us | 1.286 | 1.211 | 1.361 | extracted core |
| iip3 | at least -30 dBm | -19.57 | -20.21 | -17.93 | model |
| model_gain | at most 1 dB | 0.1224 |  |  | model |
| nf | at most 15 dB (stretch) | 7.743 | 7.107 | 8.386 | extracted core |
| seq_bench | at most 0 | 0 |  |  | RTL in Icarus |
| seq_reset | at most 0 | 0 |  |  | RTL in Icarus |
| seq_drc | at most 0 | 0 |  |  | routed netlist |
| seq_setup | at least 0 ns | 3.43 |  |  | routed netlist |
| seq_hold | at least 0 ns | 0.1179 |  |  | routed netlist |
| tail_ramp | at most 1 % | 0.907 | 0.5798 | 0.6213 | extracted core |
| tail_step | at most 1 % | 0.04914 | 0.06968 | 0.0802 | extracted core |
| gnet_margin | at least 0.4 mS | 0.7908 | 0.7538 | 0.8826 | extracted core |
| gnet_margin_mc | at least 0.4 mS | 0.7393 to 0.8317 over 20 samples |  |  | extracted core |
| gm_headroom | at least 50 mV | 91.24 | 63.96 | 118.2 | extracted core |
| code_spare | at least 0 codes | 25.75 | 28.74 | 22.65 | extracted core |
| mute_atten | at least 30 dB | 41.92 | 37.89 | 45.1 | extracted core |
| model_gain_corners | at least 6 dB | 10.59 | 10.29 | 10.02 | model |
| channel_bw_2400 | at least 72 and at most 88 MHz | 81 | 81.6 | 78.9 | extracted core |
| channel_bw_2500 | at least 72 and at most 88 MHz | 76.84 | 84.71 | 81.84 | extracted core |
| channel_gain_2400 | at least 6 dB | 10.28 | 9.853 | 10.48 | extracted core |
| channel_gain_2500 | at least 6 dB | 10.98 | 9.799 | 11.1 | extracted core |
| wrong_order | at least 0 mS | 0.503 | 0.4625 | 0.5323 | extracted core |
| width_2440 | at least 72 and at most 88 MHz | 78.04 | 78.47 | 82.86 | extracted core |
| ripple_2440 | at most 1 dB | 0.3497 | 0.3657 | 0.2286 | extracted core |
| ripple_2400 | at most 1 dB | 0.3038 | 0.3899 | 0.2273 | extracted core |
| ripple_2500 | at most 1 dB | 0.373 | 0.3343 | 0.1708 | extracted core |
| narrow_width | at least 30 and at most 50 MHz | 39.19 | 37.1 | 40.84 | extracted core |
| narrow_gain | at least 6 dB | 16.17 | 15.81 | 16.63 | extracted core |
| narrow_ripple | at most 1 dB | 0.4119 | 0.4392 | 0.3935 | extracted core |
| narrow_margin | at least 0.2 mS | 0.3639 | 0.3357 | 0.3623 | extracted core |
| narrow_stab_gnet | at least 0 mS | 0.3639 | 0.3357 | 0.3623 | extracted core |
| narrow_stab_decay | at most 1 | 0.006829 | 0.007578 | 0.008715 | extracted core |

<!-- end of results -->

Every bench feeds IREF from one kit-transistor reference (benches/reference.inc), so the trim is
found with the current that the transients see. Each channel is trimmed at its own frequency
from the pins alone (doc/datasheet.md, Trim procedure), coupling code first and then the DAC
code: the rows bw, bw_mc, width_2440, ripple_2440 and gain at 2.44 GHz, the channel rows at 2.40
and 2.50 GHz, and the narrow rows in the 40 MHz range at 2.44 GHz. The tank probes verify each
trim at its code + 2 (gnet_margin, code_spare, stab and narrow_margin rows), and wrong_order reads
the damping in the 80 MHz range with the 2.40 GHz code left in place at the 2.50 GHz setting. The
tune rows walk the banks at the 2.50 GHz trim code, the lowest of the band.

In the 80 MHz range the trim codes at 2.40, 2.44 and 2.50 GHz are 36, 33 and 29 at tt (CW 2, 1
and 0), 33, 30 and 24 at ss_cold (CW 1, 0 and 0), and 40, 36 and 33 at ff_hot (CW 3, 3 and 2). In
the 40 MHz range at 2.44 GHz they are 41, 38 and 46 (CW 1, 0 and 2). There the pin estimate of the
margin at trim + 2 is 0.35 to 0.37 mS against 0.34 to 0.36 mS from the probes, so the trim keeps
its flat code at every corner and the back-off, which the product-code tests cover, is not taken.
The least margins are tail_ramp at tt (0.91% against 1%), tune_high at ss_cold (19 MHz),
channel_bw_2500 at ss_cold (84.7 MHz against 88 MHz), the CW code itself (ff_hot uses CW 3 at
2.40 and 2.44 GHz, ss_cold CW 0 at 2.44 and 2.50 GHz), and gm_headroom at ss_cold (14 mV). The
main bench also runs the model at its own corner: the model's small-signal gain is 0.07 to 0.16
dB from the transient's (main.model_err_db), and 0.12 dB from the AC gain at tt (model_gain). The
four planted faults of this configuration (the transconductor tail drawn at a tenth of its width,
caught by model_gain_corners; the output shunt's source on VDDA, caught by ipd; a ramp that wraps,
caught by seq_bench; the range section's midpoint resistors entered at 1.5 um instead of 5.0 um,
caught by ripple_2440) are each caught, and the drawn core passes `signoff run
signoff/wt_core.toml` (DRC, LVS, its planted layout fault caught, core_tune_gap 0 MHz at every
corner) with SIGNOFF PASS. doc/datasheet.md is the user guide, and doc/failures.md gives the
design failures met on the way.

Records outside CI, each a make target whose run writes its file:

| Record | Run | State |
|---|---|---|
| doc/main_step.md | the main bench with the coarse wake against the old fine step, every corner | within 0.0001 dB, on the design before this stage |
| doc/drift.md | `make drift`: gain, width and ripple after a tt trim with IREF at +-5% and the temperature 30 C either way | on the design before the coupling network, tt |
| doc/crossings.md | `make crossings`: trim, tune, stab, pd and wake at the other crossings of the ranges | on the design before the coupling network, where every figure held but tail_ramp at ss_cold_bcs (1.54%). On this design the wake bench alone was run there (`WILTUNE_CORNER=ss_cold_bcs python3 benches/wake.py`): tail_ramp 0.59%, gm_headroom 52.6 mV, trimmed to CW 3 and code 31; the other crossings are not rerun |
| doc/iip3.md | `make iip3`: two-tone IIP3 of the extracted core beside the model | on the design before this stage; ends with a failure, listed in signoff/pending |
| doc/main_levels.md | `make main-levels`: the main transient at three tone levels and two phases | on the first schematic; listed in signoff/pending |
| doc/inductor_coupling.md | `make inductor-coupling`: trims against the inductors' mutual coupling kl at ss_cold and ff_hot, 2.40 and 2.50 GHz, with and without the coupling trim | this design |
| datasheet, Changing channel | `make narrow-change`: the band edges and the wrong-order change in the 40 MHz range at every corner | this design; the wrong order leaves -0.037 mS at tt, so the datasheet forbids it |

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
| `make inductor-coupling` | trims at kl from -0.005 to +0.005 at ss_cold and ff_hot, 2.40 and 2.50 GHz, with and without the coupling trim, outside CI (doc/inductor_coupling.md) |
| `make narrow-change` | the band edges and the wrong-order channel change in the 40 MHz range at every corner, outside CI |
| `make drift` | gain, width and ripple after a tt trim with IREF at -5% and +5% and the temperature 30 C either way, every setting held, outside CI (doc/drift.md) |
| `python3 benches/deck.py benches/pd.sp` | a plain deck of signoff's run by hand at `WILTUNE_CORNER` (tt by default) |
| `.ci/run` | installs what the build uses, runs `make test`, and prints its wall and CPU time with a CPU table by bench |

`signoff run` prints one line per row and ends with its verdict. SIGNOFF OPEN means that all
that failed is listed in signoff/pending. Only SIGNOFF PASS is signed off.

## Performance

The clean-clone `.ci/run` of commit b3afb32, with an empty HOME on 8 cores, took 1252 s (20.9
min) of wall time and 6548 s (109.1 min) of CPU time, all that it started counted. Other runs
at the lowest priority shared the machine with it, so the wall time is an upper bound. A second clean-clone
run, of commit 433bbee, gave the same values.csv and SIGNOFF PASS on both configurations in 1535 s and
7392 s (123.2 min) of CPU, with other simulations loading the machine harder than in the first run. A third, of commit a2b0740
(comments and text only since), again gave the same values.csv and SIGNOFF PASS on both
configurations, in 1347 s and 7038 s (117.3 min) of CPU with nothing else running. It prints
the table below itself (scripts/cpu_table.py, from the CPU that each bench prints and a ledger of
each `signoff run`). A 2-core machine needs about 55 minutes of wall time for the same CPU.

| Part of the CI run | CPU minutes |
|---|---|
| wiltune: spec/main, two tone transients and the model at 3 corners | 24.0 |
| wiltune: spec/wake, the wake-up transient at 3 corners | 16.7 |
| wiltune: spec/tune, the bank walk at 3 corners | 14.1 |
| wiltune: spec/trim, 3 corners and 20 mismatch samples | 12.1 |
| wiltune: spec/stab, probes and the pulse at 3 corners | 7.7 |
| wiltune: spec/narrow, the 40 MHz range's trim, probes and pulse at 3 corners | 6.5 |
| wiltune: spec/pd, plain deck at 3 corners (wall time) | 5.5 |
| wiltune: spec/channel, 2.40 and 2.50 GHz and the channel change at 3 corners | 2.2 |
| wiltune: spec/model | 1.8 |
| wiltune: spec/noise | 1.1 |
| wiltune: spec/seq | 0.9 |
| wiltune: spec/seqflow | 0.9 |
| wiltune: faults/mute_switch_rail, pd at 3 corners (wall time) | 5.5 |
| wiltune: faults/gm_tail_width, model at 3 corners | 1.6 |
| wiltune: faults/coupling_resistor_slip, trim at 3 corners | 1.3 |
| wiltune: faults/seq_ramp_wrap, seq | 1.2 |
| signoff-wiltune: its own work, less the plain decks' wait for a core | 0.2 |
| wt_core: spec/core | 4.0 |
| signoff-wt_core: its own work | 0.4 |
| installs, build, unit tests, sequencer test and synthesis | 1.4 |
| total | 109.1 |

ngspice prints no CPU time for a plain deck, so the pd rows give its one thread's wall time,
which is more than its CPU time when the machine is loaded. The spec group took 848 s, the
faults 221 s and the core's configuration about 2 minutes. The trim's AC sweeps take 251 points
and the tune walk's 301, which give the same codes and figures as 501 and 601 points on the
schematic core at every corner. One trim search at 2.44 GHz takes 42 to 50 AC runs in this run's trim bench.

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
| benches/ | one bench per row group: trim, channel, narrow, tune, stab, pd (a plain deck), wake, main, noise, model, and core for the drawn core alone; reference.inc, the one bench reference; iip3, drift, main_levels, inductor_coupling and the crossings outside CI |
| tests/ | product-code tests, the sequencer's testbenches (tests/seq/) and the planted faults (tests/faults/); tests/cases/ holds their decks |
| signoff/ | the configurations (wiltune.toml for the macro, wt_core.toml for the drawn core), the locked limits and the pending list |
| scripts/ | the xschem netlister, the layout picture, the datasheet runs and plots, and the CPU ledger and table of the CI run |
| doc/ | the datasheet (datasheet.md) and its plots, the design review (design_review.rst), design failures (failures.md), the sequencer notes and recorded runs outside CI |
