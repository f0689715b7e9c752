# mixer_schematic

The mixer's rows on the schematic at every CI corner, with the design review's schematic targets (gain 8.6 dB, noise 3.5 nV/rtHz, bandwidth 100 MHz). Commit 7eaf841, `make results` on the schematic.

| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz | FFT floor (dB) |
|---|---|---|---|---|---|---|---|
| tt | 13.26 | 13.264 | 13.266 | 3.139 | 2.589 | 258.9 | -122.4 |
| ss_hot_low | 11.96 | 11.960 | 11.961 | 3.155 | 3.135 | 250.4 | -124.9 |
| ss_cold_low_rchigh | 14.91 | 14.915 | 14.917 | 3.175 | 2.187 | 232.0 | -121.9 |
| ff_cold_high | 14.51 | 14.509 | 14.511 | 3.118 | 2.240 | 264.0 | -118.9 |
| ff_hot_low_rclow | 9.85 | 9.847 | 9.848 | 3.100 | 3.217 | 294.0 | -121.9 |
| sf_hot_low | 11.59 | 11.594 | 11.595 | 3.072 | 3.134 | 253.7 | -124.0 |
| fs_cold_high | 14.52 | 14.515 | 14.517 | 3.227 | 2.231 | 261.9 | -120.8 |
| ss_hot_low_rchigh | 12.29 | 12.295 | 12.294 | 3.146 | 3.071 | 221.6 | -125.0 |

Worst of each row: gain 9.85 dB at ff_hot_low_rclow, noise 3.217 nV/rtHz at ff_hot_low_rclow, bandwidth 221.6 MHz at ss_hot_low_rchigh, supply 3.227 mA at fs_cold_high.

Every entry met its bound.
