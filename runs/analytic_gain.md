# analytic_gain

Analytic gain and largest load against the FFT gain. Commit 43a65d6, `make analytic` on the schematic.

The layout's source path, 1.169 ohm a side in the extraction of gm_pair, counts with the degeneration in the analytic gain of the layout. The window holds the schematic's FFT gain to the analytic gain without it.

| Corner | RL (ohm) | RLmax (ohm) | RL below RLmax | analytic gain (dB) | with the source path (dB) | FFT gain (dB) | gap (dB) | window -5 to +0.5 dB |
|---|---|---|---|---|---|---|---|---|
| tt | 577 | 840 | yes | 16.17 | 15.98 | 13.05 | -3.11 | pass |
| ss_hot_low | 595 | 695 | yes | 15.03 | 14.87 | | | |
| ss_cold_low_rchigh | 638 | 765 | yes | 17.82 | 17.61 | | | |
| ff_cold_high | 571 | 975 | yes | 17.14 | 16.93 | | | |
| ff_hot_low_rclow | 520 | 682 | yes | 14.08 | 13.91 | | | |
| sf_hot_low | 599 | 682 | yes | 15.08 | 14.92 | | | |
| fs_cold_high | 567 | 974 | yes | 17.13 | 16.92 | | | |
| ss_hot_low_rchigh | 674 | 701 | yes | 15.98 | 15.83 | | | |

Over the 63 distinct points of the full-corner set the least margin of RLmax over RL is 4.0%, at ss_hot_low_rchigh temp=125.0 vdd=1.62 (RL 674 ohm, RLmax 701 ohm).

Every entry met its bound.
