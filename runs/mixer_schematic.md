# mixer_schematic

The mixer's rows on the schematic at every CI corner, with the design review's schematic targets (gain 8.6 dB, noise 3.5 nV/rtHz, bandwidth 100 MHz). Commit 6a12af3, `make results` on the schematic.

| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz | FFT floor (dB) | RF at the pin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 13.26 | 13.261 | 13.262 | 3.139 | 2.589 | 258.3 | -121.8 | 3.133 |
| ss_hot_low | 11.95 | 11.954 | 11.955 | 3.155 | 3.135 | 249.6 | -124.3 | 3.133 |
| ss_cold_low_rchigh | 14.91 | 14.911 | 14.913 | 3.175 | 2.187 | 231.2 | -121.7 | 3.133 |
| ff_cold_high | 14.51 | 14.507 | 14.509 | 3.118 | 2.240 | 263.4 | -118.8 | 3.132 |
| ff_hot_low_rclow | 9.84 | 9.839 | 9.841 | 3.100 | 3.217 | 293.4 | -121.0 | 3.130 |
| sf_hot_low | 11.59 | 11.588 | 11.589 | 3.072 | 3.134 | 253.1 | -123.1 | 3.133 |
| fs_cold_high | 14.51 | 14.512 | 14.514 | 3.227 | 2.231 | 261.1 | -120.6 | 3.133 |
| ss_hot_low_rchigh | 12.29 | 12.288 | 12.287 | 3.146 | 3.071 | 220.9 | -124.4 | 3.132 |

Worst of each row: gain 9.84 dB at ff_hot_low_rclow, noise 3.217 nV/rtHz at ff_hot_low_rclow, bandwidth 220.9 MHz at ss_hot_low_rchigh, supply 3.227 mA at fs_cold_high.

Every entry met its bound.
