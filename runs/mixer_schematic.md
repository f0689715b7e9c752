# mixer_schematic

The mixer's rows on the schematic at every CI corner, with the design review's schematic targets (gain 8.6 dB, noise 3.5 nV/rtHz, bandwidth 100 MHz, isolation 38 dB). Commit 9b2f190, `make results` on the schematic.

| Corner | gain_db | single-ended (dB) | balanced (dB) | supply_ma | noise_nv | bw_mhz | iip3_dbm | IM3 slope | p1db_dbm | FFT floor (dB) | IM3 floor (dB) | RF at the pin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.05 | 13.053 | 13.055 | 3.141 | 2.577 | 258.3 | 1.21 | 3.00 | -8.53 | -107.7 | -41.6 | 3.135 |
| ss_hot_low | 11.73 | 11.734 | 11.735 | 3.166 | 3.129 | 249.4 | 0.28 | 3.06 | -10.50 | -114.9 | -47.2 | 3.135 |
| ss_cold_low_rchigh | 14.77 | 14.773 | 14.775 | 3.170 | 2.170 | 231.4 | -0.47 | 3.07 | -11.57 | -112.3 | -44.5 | 3.135 |
| ff_cold_high | 14.62 | 14.624 | 14.626 | 3.101 | 2.227 | 263.3 | 0.86 | 2.98 | -8.37 | -85.2 | -39.6 | 3.135 |
| ff_hot_low_rclow | 10.11 | 10.109 | 10.111 | 3.112 | 3.214 | 291.3 | 0.98 | 3.00 | -9.01 | -113.1 | -47.0 | 3.133 |
| sf_hot_low | 11.32 | 11.316 | 11.317 | 3.084 | 3.131 | 252.9 | 0.02 | 3.09 | -11.12 | -116.5 | -47.1 | 3.134 |
| fs_cold_high | 14.42 | 14.419 | 14.421 | 3.219 | 2.216 | 261.2 | 0.86 | 2.99 | -8.51 | -102.3 | -39.9 | 3.135 |
| ss_hot_low_rchigh | 11.96 | 11.966 | 11.965 | 3.156 | 3.066 | 221.3 | -3.46 | 3.11 | -13.67 | -103.1 | -37.1 | 3.133 |

Worst of each row: gain 10.11 dB at ff_hot_low_rclow, noise 3.214 nV/rtHz at ff_hot_low_rclow, bandwidth 221.3 MHz at ss_hot_low_rchigh, supply 3.219 mA at fs_cold_high, IIP3 -3.46 dBm at ss_hot_low_rchigh, P1dB -13.67 dBm at ss_hot_low_rchigh.

LO-to-IF isolation at tt, worst of 30 samples: 40.53 dB (sample 9). Input P1dB at tt: -8.53 dBm, 9.73 dB below IIP3 there.

Every entry met its bound.
