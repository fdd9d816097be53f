# Main bench: coarse wake against the fine step

The main bench once held a 10 ps step through the whole transient, 1.2 to 1.4 us of wake-up with
no RF before the tones. It now lets ngspice pick its step through the wake-up, pauses 5 ns after
READY, and resumes with the step held at 10 ps, 15 ns before the tones start (benches/main.py).
This record compares the two on the design of commit 04008a7 (trim code 31, 23 and 35 at tt,
ss_cold and ff_hot, core extracted, other blocks schematic), run once outside CI at every
corner.

| Corner | main_gain, fine | main_gain, coarse wake | main_reject, fine | main_reject, coarse wake | CPU a corner, fine and coarse |
|---|---|---|---|---|---|
| tt | 8.52626 dB | 8.52627 dB | 14.4297 dB | 14.4297 dB | not timed and 6.6 min |
| ss_cold | 6.9736 dB | 6.9737 dB | 12.326 dB | 12.326 dB | 24.8 and 7.0 min |
| ff_hot | 7.8709 dB | 7.8709 dB | 15.625 dB | 15.625 dB | 30.0 and 7.0 min |

Every figure agrees within 0.0001 dB, against an aim of 0.05 dB. The fine runs are
`signoff sim signoff/wiltune.toml main --corner C --samples 0` at commit 04008a7 (at tt, run by
`WILTUNE_CORNER=tt python3 benches/main.py` on that commit, because signoff's 40 minute limit
ran out on a loaded machine), and the coarse runs the same command at commit 1a27e9d. The CPU
times include the trim, which took about 60 s at the first commit and 25 s at the second.
