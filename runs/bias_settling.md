# bias_settling

Bias time constant from the formula against the fitted drift at every CI corner, and the two-tone bench after 3 and 30 time constants. Commit 6e4c7c1, `make settling` on the schematic.

| Corner | (Rb + 2 Zref)(Cc + Cgg) (ns) | fitted drift (ns) | difference (%) |
|---|---|---|---|
| tt | 100.4 | 99.5 | +0.88 |
| ss_hot_low | 107.5 | 106.5 | +0.94 |
| ss_cold_low_rchigh | 115.4 | 114.6 | +0.74 |
| ff_cold_high | 97.1 | 96.4 | +0.75 |
| ff_hot_low_rclow | 88.4 | 88.1 | +0.39 |
| sf_hot_low | 108.4 | 107.5 | +0.84 |
| fs_cold_high | 95.9 | 95.2 | +0.84 |
| ss_hot_low_rchigh | 131.1 | 130.3 | +0.65 |

| Corner | settling (tau) | IM3 slope | IIP3 (dBm) |
|---|---|---|---|
| ff_cold_high | 3 | 2.994 | 0.184 |
| ff_cold_high | 30 | 2.995 | 0.184 |
| fs_cold_high | 3 | 2.994 | 0.919 |
| fs_cold_high | 30 | 2.994 | 0.920 |

Every entry met its bound.
