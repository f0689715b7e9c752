# mixer_schematic

The mixer's rows on the schematic at every CI corner, with the design review's schematic targets (gain 8.6 dB, noise 3.5 nV/rtHz, bandwidth 100 MHz, isolation 38 dB). Commit 53d6bcd, `make results` on the schematic.

| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz | iip3_dbm | IM3 slope | p1db_dbm | FFT floor (dB) | IM3 floor (dB) | RF at the pin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.25 | 13.254 | 13.256 | 3.140 | 2.589 | 258.3 | 1.42 | 3.00 | -8.37 | -106.2 | -40.5 | 3.135 |
| ss_hot_low | 11.95 | 11.948 | 11.948 | 3.155 | 3.135 | 249.6 | 0.67 | 3.05 | -10.11 | -111.8 | -43.9 | 3.136 |
| ss_cold_low_rchigh | 14.90 | 14.905 | 14.906 | 3.175 | 2.187 | 231.2 | -0.41 | 3.08 | -11.54 | -112.1 | -44.5 | 3.135 |
| ff_cold_high | 14.50 | 14.500 | 14.502 | 3.119 | 2.240 | 263.4 | 0.18 | 2.99 | -9.25 | -109.8 | -46.4 | 3.135 |
| ff_hot_low_rclow | 9.83 | 9.832 | 9.834 | 3.100 | 3.217 | 293.4 | 0.42 | 3.00 | -9.22 | -111.0 | -47.8 | 3.132 |
| sf_hot_low | 11.58 | 11.581 | 11.582 | 3.072 | 3.134 | 253.1 | 0.81 | 3.08 | -10.50 | -113.0 | -44.2 | 3.135 |
| fs_cold_high | 14.51 | 14.506 | 14.508 | 3.228 | 2.231 | 261.1 | 0.92 | 2.99 | -8.48 | -103.3 | -40.6 | 3.135 |
| ss_hot_low_rchigh | 12.28 | 12.280 | 12.279 | 3.146 | 3.071 | 220.9 | -2.74 | 3.12 | -13.09 | -104.4 | -37.6 | 3.134 |

Worst of each row: gain 9.83 dB at ff_hot_low_rclow, noise 3.217 nV/rtHz at ff_hot_low_rclow, bandwidth 220.9 MHz at ss_hot_low_rchigh, supply 3.228 mA at fs_cold_high, IIP3 -2.74 dBm at ss_hot_low_rchigh, P1dB -13.09 dBm at ss_hot_low_rchigh.

LO-to-IF isolation at tt, worst of 30 samples: 40.50 dB (sample 9). Input P1dB at tt: -8.37 dBm, 9.78 dB below IIP3 there.

Every entry met its bound.
