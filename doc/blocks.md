# Tank loading

This file is written by `make blocks` (benches/blocks.py). It gives the admittance per side
that the cascoded transconductor's outputs and the follower's inputs (with its rppd load and
the mixer load) present to tank 1 and tank 2 at 2.44 GHz, with both held at VDDA and biased
by wt_dac, from the schematic.

| Corner | gm tail (mA) | Tail VDS (V) | Input pair VDS (V) | Tank 1 G (mS) | Tank 1 C (fF) | Tank 2 G (mS) | Tank 2 C (fF) |
|---|---|---|---|---|---|---|---|
| tt | 2.169 | 0.301 | 0.222 | 0.0718 | 36.2 | 0.0829 | 82.5 |
| ss_cold | 1.900 | 0.127 | 0.224 | 0.0415 | 35.9 | 0.0592 | 81.2 |
| ff_hot | 2.321 | 0.485 | 0.216 | 0.1080 | 36.5 | 0.1055 | 84.5 |
