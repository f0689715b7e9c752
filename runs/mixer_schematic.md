# mixer_schematic

`signoff sim signoff/mixer.toml conversion static --schematic` at commit 7b3bfe2, every CI corner.

| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz | FFT floor (dB) |
|---|---|---|---|---|---|---|---|
| tt | 13.21 | 13.210 | 13.212 | 3.131 | 2.606 | 258.6 | -122.4 |
| ss_hot_low | 11.94 | 11.937 | 11.938 | 3.148 | 3.150 | 250.0 | -124.8 |
| ss_cold_low_rchigh | 14.85 | 14.851 | 14.853 | 3.167 | 2.205 | 231.6 | -121.9 |
| ff_cold_high | 14.46 | 14.455 | 14.457 | 3.109 | 2.254 | 263.5 | -118.8 |
| ff_hot_low_rclow | 9.85 | 9.847 | 9.848 | 3.092 | 3.225 | 293.2 | -121.7 |
| sf_hot_low | 11.58 | 11.579 | 11.581 | 3.066 | 3.146 | 253.2 | -124.0 |
| fs_cold_high | 14.46 | 14.458 | 14.459 | 3.216 | 2.247 | 261.5 | -120.8 |

Worst of each row: gain 9.85 dB at ff_hot_low_rclow, noise 3.225 nV/rtHz at ff_hot_low_rclow, bandwidth 231.6 MHz at ss_cold_low_rchigh, supply 3.216 mA at fs_cold_high.
