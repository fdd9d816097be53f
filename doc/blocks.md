# Tank loading

This file is written by `make blocks` (benches/blocks.py). It gives the admittance per side
that the cascoded transconductor's outputs and the follower's inputs (with its rppd load and
the mixer load) present to tank 1 and tank 2 at 2.44 GHz, with both held at VDDA and biased
by wt_dac, from the schematic.

| Corner | gm tail (mA) | Tail VDS (V) | Input pair VDS (V) | Tank 1 G (mS) | Tank 1 C (fF) | Tank 2 G (mS) | Tank 2 C (fF) |
|---|---|---|---|---|---|---|---|
| tt | 2.678 | 0.278 | 0.223 | 0.0839 | 36.1 | 0.0829 | 82.5 |
| ss_cold | 2.268 | 0.111 | 0.225 | 0.0476 | 35.9 | 0.0592 | 81.2 |
| ff_hot | 2.873 | 0.459 | 0.218 | 0.1265 | 36.4 | 0.1055 | 84.5 |
