# analytic_gain

Analytic gain and largest load against the FFT gain. Commit 6e4c7c1, `make analytic` on the schematic.

| Corner | RL (ohm) | RLmax (ohm) | RL below RLmax | analytic gain (dB) | FFT gain (dB) | gap (dB) | window -5 to +0.5 dB |
|---|---|---|---|---|---|---|---|
| tt | 577 | 839 | yes | 16.10 | 13.25 | -2.84 | pass |
| ss_hot_low | 595 | 704 | yes | 14.98 | | | |
| ss_cold_low_rchigh | 638 | 762 | yes | 17.72 | | | |
| ff_cold_high | 571 | 958 | yes | 17.08 | | | |
| ff_hot_low_rclow | 520 | 684 | yes | 14.03 | | | |
| sf_hot_low | 599 | 690 | yes | 15.04 | | | |
| fs_cold_high | 567 | 968 | yes | 17.05 | | | |
| ss_hot_low_rchigh | 674 | 709 | yes | 15.93 | | | |

Over the 63 distinct points of the full-corner set the least margin of RLmax over RL is 5.2%, at ss_hot_low_rchigh temp=125.0 vdd=1.62 (RL 674 ohm, RLmax 709 ohm).

Every entry met its bound.
