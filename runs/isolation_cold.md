# isolation_cold

LO-to-IF isolation of the same 30 seeds at tt and at the cold CI corners (design review case R2-1). Commit 6e4c7c1, `make mc-cold` on the schematic.

| Corner | samples | worst (dB) | worst sample | 95% reach (dB) | below the limit |
|---|---|---|---|---|---|
| tt | 30 | 40.50 | 9 | 42.04 | 0 |
| ff_cold_high | 30 | 39.14 | 9 | 40.72 | 0 |
| ss_cold_low_rchigh | 30 | 39.77 | 9 | 41.26 | 0 |
| fs_cold_high | 30 | 39.31 | 9 | 40.86 | 0 |

Hand estimate of the worst tt sample (9): dI 20.94 uA, RL 585 ohm, |H_IF(855 MHz)| 0.2856, so 39.07 dB against 40.50 dB from the bench (-1.44 dB).

Every entry met its bound.
