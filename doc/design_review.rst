Wiltune design review
=====================

The plan was reviewed before design work, again after the first schematic ran at the three
corners, and once more when the built filter met every row. Each finding is kept below with its failing case, how serious it is, what
was done about it, and the test or run that covers it. A covering run named as pending is
not built yet and stands in signoff/pending.

Before the first schematic
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Near critical coupling the -3 dB width is 1.41 k f0 and moves about 0.15 MHz per
       DAC step, so trimming for the nearest 80 MHz drives b = kQ to 0.58 at ff_hot (gain
       under 6 dB) and to 2.4 at ss_cold (two bands at 2.50 GHz).
     - high
     - The trim keeps the highest DAC code whose mid-band dip is at most 0.1 dB, raised from
       below at the pins (python/wiltune/trim.py, finding 24). Cc (70 fF, two 4.7 um MIMs a
       side) sets the width.
     - tests/test_trim.py on two coupled RLC tanks with Cc at 0.9 and 1.1 of nominal; the
       trim bench at every corner; the tune bench at ss_cold.
   * - 2
     - The tuning span had no margin once switch off-capacitance and the MIM share were
       counted: 2.40 GHz missed at ff_hot and 2.50 GHz at ss_cold.
     - high
     - wt_bank's LSB sized at 112 fF (90 fF net of the switch), varactor swing at least 0.20 pF,
       fixed cap_cmim listed in wt_core. Junction areas come from the kit's model, which
       computes them from w, l and ng when none are given.
     - tune bench at every corner. The crossings (make crossings) are not built yet.
   * - 3
     - A bench current source into an opened IREF pin cannot be stopped, so ipd reads
       20 uA or a signed sum hides it.
     - high
     - The bench reference is a kit PMOS mirror with a PMOS enable switch that follows EN
       (benches/macro_tran.inc). The DAC holds its mirror gate line at VSS in power-down.
     - pd bench at every corner, printing VDDA current, IREF current and IREF pin voltage
       apart.
   * - 4
     - Three equally spaced tones put third-order products on every measured bin and move
       the gain by +1.6 to -2.0 dB.
     - medium
     - Two runs, 2.44 GHz with 2.34 GHz and 2.44 GHz with 2.54 GHz, each tone at -52 dBm,
       more than 20 dB under the -30 dBm IIP3 row, read over a 100 ns window that holds a
       whole number of cycles of each tone (benches/main.py).
     - main bench at every corner. `make main-levels` at tt (doc/main_levels.md): the
       neighbour's phase moves the gain by at most 0.002 dB; the levels -62 to -42 dBm
       spread it by 0.252 dB through compression at -42 dBm, a listed miss.
   * - 5
     - RAMP ended on equality, so TRIM lowered from 40 to 34 at CODE 35 ran the code to 63
       and wrapped.
     - medium
     - CODE steps one LSB toward a registered TRIM in RAMP and ON and saturates at 0 and
       63 (rtl/wt_seq.sv).
     - tests/seq/tb_wt_seq_model.sv cases 1 to 6 and 8, the seq bench in `signoff run`.
   * - 6
     - A one-code-at-a-time trim with a fresh ngspice per run puts CI at 20 to 36 minutes
       on 8 workers.
     - medium
     - One shared-library ngspice session per search with the models loaded once
       (python/wiltune/spice.py), and the pins set by altering their sources with no reset
       (finding 31).
     - The whole CI run timed, with its CPU per bench (README, Performance).
   * - 7
     - A pulse into one tank of a coupled pair beats at the mode spacing, so one tank's
       ring ratio passes a growing response and fails a decaying one.
     - medium
     - The ringing is taken from both tanks together, the root of the mean of v1 squared
       plus v2 squared, over windows at least two beat periods long
       (wiltune.measure.ring_ratio).
     - tests/test_ring.py: growing and decaying coupled tanks with the windows shifted in
       2 ns steps over a beat period; the stab bench.
   * - 8
     - Tank 1 carries the transconductor's output conductance and tank 2 the follower's
       slightly negative input conductance, so one code leaves them unequal.
     - medium
     - The DAC's two outputs have different fixed parts (46 um and 30 um mirror devices),
       set so that the net conductances agree within 0.1 mS at tt. Superseded by
       finding 9.
     - trim and stab benches print both tanks' net conductances at every corner.

After the first schematic
-------------------------

The first schematic showed that several of the fixes above hold at tt only. These findings
are answered by the revised plan and are fixed in the design as it stands. Figures below come
from the extracted core (schematic for the other blocks) unless a row says otherwise, and
each names its run. A finding whose row still misses is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 9
     - A fixed current offset balances the tanks at tt only. At ss_cold the net
       conductances at the trim code were 0.12 and 0.32 mS per side.
     - high
     - Fixed. wt_gm is cascoded (0.04 to 0.11 mS per side on tank 1), both DAC outputs
       have the same fixed part, and one 9.5 kohm rppd across the follower inputs cancels
       their negative conductance (tank 2 at 0.06 to 0.10 mS per side). The tanks now agree
       within 0.02 mS per side at every corner. Project rows gnet_margin and gnet_margin_mc
       hold the lesser tank at 0.4 mS per side or more two codes above the trim.
     - trim bench in `signoff run`: 0.87, 0.94 and 0.84 mS at tt, ss_cold and ff_hot, and
       0.82 to 0.91 mS over the 20 seeds at tt; `make blocks` gives the loading of each
       tank (doc/blocks.md); stab prints both tanks at every corner.
   * - 10
     - The flatness test looks only inside the -3 dB band, so a second hump more than
       3 dB down is missed. ss_cold read a 6 MHz band one code short of oscillation, and 8
       of 20 seeds at tt end the same way.
     - high
     - Every local maximum within 20 dB of the peak counts, and two or more humps must
       dip by at most 0.1 dB (wiltune.measure.humps).
     - tests/test_measure.py on known humps in both orders; tests/test_trim_modes.py on
       two coupled tanks with series inductor loss whose humps are 10 dB apart; the bw_mc
       row over 20 seeds.
   * - 11
     - The in-phase mode is less damped than the antiphase mode by about 0.2 mS per side,
       so the passband tilts and a probe of each tank alone overstates the damping.
     - medium
     - The tank probes, the in-phase probe among them, verify the trim two codes above it
       (gnet_margin, finding 24). The trim bench prints the gain at 2.44 GHz (gain_db), at
       the peak (peak_db) and the ripple over the channel +-20 MHz (finding 32).
     - tests/test_trim_modes.py against a model of both modes; stab's pulse ringing.
   * - 12
     - The last re-centre can undo the code search (ff_hot: dip from 0 to 1.43 dB).
     - medium
     - The final setting is checked again after the re-centre, and the search repeats from
       the last code when it fails or its width moved by more than 2%, at most three
       rounds. At ff_hot code 35 fails after the re-centre (dip 1.43 dB) and the second
       round trims at code 34 with no dip.
     - tests/test_trim_modes.py with a centre that moves with the code; trim at ff_hot
       prints the rounds.
   * - 13
     - Code steps kick the tails' shared gate line by up to 3%.
     - medium
     - Fixed. The transconductor and buffer tails and the VB mirror take their gate line
       NT through a 60 kohm rppd from the DAC's line, which with the tails' 3 pF of gate
       makes a 0.2 us low-pass. Project rows tail_ramp and tail_step hold the tails within
       1% of final.
     - wake bench in `signoff run` (README, Results): tail_ramp once within 0.5%, and
       tail_step after TRIM is stepped down one code while ON.
   * - 14
     - Found in a second review of the plan. Capacitance-only extraction hides tank wiring
       resistance. At 2.44 GHz omega C is 43.5 mS per side, so 1 ohm adds 1.9 mS, about 31
       codes, against a net conductance near 1 mS, and every extracted row can pass while
       silicon runs out of codes.
     - high
     - Fixed. layout/wt_core.tcl reports each tank side's series resistance from the drawn
       bars and vias and the kit's sheet and via resistances (0.054 and 0.055 ohm), writes
       them to build/layout/wt_core_wires.spice, and spice/wt_rf.spice adds them at the
       core's tank ports in every bench. Project row code_spare holds 63 less the trim
       code, 2 and the codes that the wiring costs (about 2) at zero or more.
     - `make layout` prints the resistances; the trim bench in `signoff run` prints
       wire_codes and code_spare (README, Results).
   * - 15
     - A 0.1 mS equality rule fails good filters, since the cascode and follower leave
       0.07 mS of imbalance before layout.
     - high
     - The trim asks for 0.4 mS per side at trim plus two in the lesser tank, not equality.
     - tests/test_trim_modes.py with 0.15 mS of imbalance either way.
   * - 16
     - The wiring budget bounds each side, not the difference.
     - high
     - Fixed. The tanks are drawn as mirror images, and the layout script fails the build
       when a side passes 0.25 ohm or the tanks differ by more than 0.05 ohm. They differ by
       0.0007 ohm.
     - `make layout`; trim on the extracted core at tt.
   * - 17
     - Steering the DAC to VDDA in power-down leaks 7.8 uA at ff_hot.
     - high
     - Not taken: the DAC branches stay switched and open in power-down. The first
       schematic still leaked 10.9 uA at ff_hot through the tails at zero VGS. Fixed with a
       switch on BIASEN in series with each buffer tail and each fixed DAC output, and VB
       pulled to VSS (doc/failures.md).
     - pd bench in `signoff run` (README, Results), which prints the VDDA and IREF pin
       currents apart.
   * - 18
     - Re-checks raise a search to about 47 runs.
     - medium
     - The probes left the search (finding 24), which reads one response per code. Later
       rounds start from the last code and from any split already seen. A search takes 33
       to 40 AC runs, about 25 s of one core.
     - The trim bench prints its run count (sweeps).

A later finding, met on the balanced schematic:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 19
     - At the one trim code the inductor's parallel loss falls by about 0.21 mS per side
       from 2.44 to 2.50 GHz, so the tanks run over-coupled at the top of the range. The
       band splits between about 2.48 and 2.52 GHz, and tune_gap misses (16.4 MHz at tt
       with the critical code on the extracted core).
     - high
     - First fixed by a band-edge back-off of 3 or 4 codes from the flat code at 2.44 GHz,
       which left 2.50 GHz split (finding 23). Replaced by a trim at each channel with no
       back-off. The tune bench walks the banks at the 2.50 GHz trim code, the lowest of the
       band, where every lower setting is damped too.
     - tune bench in `signoff run`: tune_low, tune_high and tune_gap (README, Results);
       channel bench at 2.40 and 2.50 GHz.

Findings met with the model and the crossings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 20
     - A model with only the transconductor's and the follower's cubics misses the filter's
       main nonlinearity. The pairs cancel about 80% of the tank loss, so a small fall of
       their conductance with swing moves the net conductance a lot. At tt the model gives
       an IIP3 of +0.8 dBm with linear tanks and -17.2 dBm with the pairs' cubic.
     - high
     - The model adds each tank's compression, 3/4 A3 |V|^2 V, with A3 from a DC sweep of
       the pair on the extracted core. At tt its IIP3 from each level agrees within 0.3 dB
       with the two-tone transient of the extracted core at -36 and -30 dBm (doc/iip3.md).
       At -42 dBm the transient's products sit on a floor about 10 dB above the cubic, not
       explained yet (doc/failures.md).
     - model bench (iip3_linear_tanks_dbm beside iip3_dbm); tests/test_envelope.py
       (IIP3 falls with pair compression); `make iip3`.
   * - 21
     - At fast transistors, 85 C and 1.08 V with worst-case passives the trimmed AC gain at
       2.44 GHz is 5.92 dB, under the 6 dB row (`make crossings`), and main_gain at ss_cold
       has 0.24 dB of margin.
     - high
     - The transconductor tail went from 2.0 to 2.5 mA, which put it in triode at ss_cold.
       It now has its own reference diode and VB branch (finding 27), and the trim at the
       flat code of each channel (finding 23) raises the gain further. The crossing's gain
       stands in signoff/pending (gain_crossing).
     - trim bench at the crossing (`make crossings`); gain and main_gain rows in
       `signoff run`.
   * - 22
     - The mute attenuates the output by only 5.4 dB at 2.44 GHz. Its shunt switches
       (20 um, about 22 ohm) sit behind the follower's output impedance of about 20 ohm,
       and the follower stays biased while muted.
     - low
     - A 10 um pMOS switch (wt_mute) across each tank shorts both tanks while MUTE is
       high, which gives 35.9 to 47.0 dB at 2.44 GHz. The follower stays biased, so the
       unmute leaves the tails alone. Gating the follower tails instead kicked them by
       16.5% at the unmute (doc/failures.md).
     - mute_atten row (trim.mute_db, at least 30 dB); tail_ramp and tail_step rows of the
       wake bench; model bench (mute_db); tests/seq/tb_wt_seq_model.sv checks the muted
       output as MUTE_GAIN times the unmuted one.

Review of the built filter
--------------------------

With every row met on the extracted core, the built filter was read and re-run at ss_cold and tt
from the seat of the circuit, of each figure's measurement, and of the radio that uses it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 23
     - One trim code for the whole band leaves the top channels split: at tt code 31
       centred at 2.497 GHz dips 2.3 dB (flat code there 28), at ss_cold code 23 at
       2.50 GHz dips 2.1 dB.
     - high
     - Each channel is trimmed at its own frequency with no back-off, and the radio keeps a
       TRIM per channel (doc/datasheet.md, Trim procedure).
     - channel bench: project rows channel_bw_2400, channel_bw_2500, channel_gain_2400 and
       channel_gain_2500 at every corner, with the ripple printed.
   * - 24
     - The trim read tank probes that the macro has no pins for, and its bisection tried
       code 46 at tt, about two codes from oscillation.
     - high
     - The trim reads only the response at the pins and raises the code from 0 in steps of
       4, never past the first split and never more than 4 above a flat code
       (wiltune.trim.Trim). The probes verify the trim at the trim code + 2.
     - tests/test_trim.py: the search lands on the known code at three couplings, never
       runs past a split, and fails with its reason on a filter with no flat code and on a
       garbled response; gnet_margin, code_spare and stab rows at trim + 2.
   * - 25
     - AC benches fed an ideal 20 uA and the transients the kit mirror (19.0 uA at
       ss_cold), so the trim was found with another current than the transients saw.
     - high
     - Every bench includes benches/reference.inc, one kit-transistor reference whose
       enable follows EN. The trim bench prints its on-current, and the main bench runs the
       model at its own corner beside its transient.
     - trim.iref_ua, main.model_err_db at every corner; `make drift` (doc/drift.md), on
       which the datasheet's re-trim rule rests.
   * - 26
     - The mute attenuates 4.6 to 5.6 dB at the channel.
     - medium
     - Fixed. Gating the follower tails kicked them by 16.5% at the unmute. A pMOS switch
       across each tank (wt_mute) shorts both tanks while MUTE is high and leaves the
       follower biased (finding 22, doc/failures.md).
     - project row mute_atten (trim.mute_db, at least 30 dB) at every corner.
   * - 27
     - The transconductor tail is in triode at ss_cold (VDS 0.111 V against VDSAT
       0.165 V).
     - medium
     - Fixed. The input pair and cascode are 80 um wide. The tail (480 um) mirrors its own
       reference diode at half the density of the DAC's, through a gate line NG of its own,
       and VB comes from a branch that tracks the input devices' VGS plus the tail's VDSAT
       (wt_dac). Re-sizing wt_gm alone left 13 mV at ff_hot (doc/failures.md).
     - project row gm_headroom (wake.gm_headroom_mv, from the wake transient) at every
       corner.
   * - 28
     - The trimmed width rides on the inductors' mutual coupling (ss_cold 90 MHz at
       kl = 0, 67 and 110 MHz at kl = +-0.005).
     - high
     - Tank 1's ports leave the core on its left edge and tank 2's on its right, so that the
       inductors sit on opposite sides of the macro. wt_ind holds both inductors with kl
       between them (0 by default), and the coupling trim CW[1:0] chooses the coupling for
       the width at every channel (finding 36).
     - `make inductor-coupling` (doc/inductor_coupling.md): trims at kl from -0.005 to
       +0.005 at ss_cold and ff_hot, 2.40 and 2.50 GHz, with and without the coupling trim;
       the datasheet states the span of kl that keeps every row (0 to +0.001, short of the
       plan's +-0.001, listed in signoff/pending as kl_budget).
   * - 29
     - The fast, hot, 1.08 V crossing with worst-case passives gives the least AC gain
       anywhere, with no row.
     - medium
     - Listed in signoff/pending (gain_crossing) with its figure. The locked corners are
       the three of the specification, and a corner added in the project would run every row
       there, so the crossing is run by hand with the trim bench at its own header.
     - `WILTUNE_CORNER=ff_hot_low_wcs python3 benches/trim.py`; `make crossings`.
   * - 30
     - The measurements behind binding figures had no tests: the wake's settle time,
       main's tone amplitude, the noise figure and pd's window average.
     - medium
     - They are product code in python/wiltune (waveform.settle_time, tone_amplitude and
       average, linearity.emf, measure.noise_figure). pd is a plain deck whose windows are
       ngspice's own averages.
     - tests/test_waveform.py, tests/test_linearity.py and tests/test_measure.py with
       known answers, both orders and garbled input.
   * - 31
     - CI took 51 minutes and 235 CPU minutes on 8 cores, past what a 2-core machine
       finishes in 120 minutes.
     - high
     - The trim alters pin sources with no reset, the main bench wakes at a coarse step and
       holds 10 ps once READY is high, pd is a plain deck with no trim, the stab pulse runs
       at 5 ps, and each circuit fault runs on a short bench.
     - .ci/run prints its wall and CPU time and a CPU table by bench (README,
       Performance); doc/main_step.md compares the main bench with the fine-step one.
   * - 32
     - The passband tilts: 1.2 dB over the channel +-20 MHz at tt's trim code and 1.7 dB
       at the flat code, where a flat response falls 0.26 dB.
     - medium
     - Fixed. The tanks are coupled through T-sections whose midpoint rppd to VSS damps the
       upper mode alone, each section with the same arm area times resistor length. An off
       section's midpoints are shorted together by one NMOS, whose in-phase current damps the
       upper mode too, so the switches are sized with their arms and the fixed section's
       resistor is lengthened to give that back (doc/failures.md).
     - Project rows ripple_2440, ripple_2400 and ripple_2500 (at most 1 dB over the channel
       +-20 MHz) and narrow_ripple at every corner; the fault coupling_resistor_slip.
   * - 34
     - The 40 MHz range halves the damping margin: at critical coupling the net
       conductance is about omega Cc, and a wrong-order channel change removes more.
     - high
     - In the 40 MHz range the trim estimates both modes' damping from two pole pairs
       fitted to the pin response, and backs off from the flat code as far as a margin of
       0.2 mS per side at trim + 2 needs. The wrong-order change in that range is recorded,
       and the datasheet gives the rule for it.
     - Project rows narrow_margin (tank and in-phase probes at trim + 2), narrow_stab_gnet
       and narrow_stab_decay at every corner; tests/test_trim_coupling.py for the back-off
       and the pole fit; `make narrow-change` for the wrong-order change.
   * - 36
     - With the coupling fixed, the width grows as f0 cubed across the band, so one
       inductor-coupling budget taken at 2.44 GHz is wrong at the band edges.
     - high
     - The trim sets CW for the width at each channel, and the kl record is taken at 2.40
       and 2.50 GHz.
     - Project rows width_2440, channel_bw_2400 and channel_bw_2500 (72 to 88 MHz) at every
       corner; `make inductor-coupling`.
   * - 37
     - A ground-referred VTUNE detunes as VDDA moves; EN high while VDDD ramps can leave the
       sequencer in a wrong state.
     - medium
     - Datasheet and Pins: derive VTUNE from VDDA or trim again; hold EN low while VDDD
       comes up.
     - None; datasheet rules.
