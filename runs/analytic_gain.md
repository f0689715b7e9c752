# analytic_gain

Analytic gain and largest load against the FFT gain. Commit 460e87a, `make analytic` on the schematic.

| Corner | RL (ohm) | RLmax (ohm) | RL below RLmax | analytic gain (dB) | FFT gain (dB) | gap (dB) | window -5 to +0.5 dB |
|---|---|---|---|---|---|---|---|
| tt | 577 | 842 | yes | 16.01 | 13.21 | -2.80 | pass |
| ss_hot_low | 595 | 707 | yes | 14.91 | | | |
| ss_cold_low_rchigh | 638 | 764 | yes | 17.62 | | | |
| ff_cold_high | 571 | 962 | yes | 16.99 | | | |
| ff_hot_low_rclow | 520 | 686 | yes | 13.98 | | | |
| sf_hot_low | 599 | 692 | yes | 14.98 | | | |
| fs_cold_high | 567 | 972 | yes | 16.96 | | | |

Over the 63 points of the full-corner set the least margin of RLmax over RL is 5.5%, at ss_rchigh temp=125.0 vdd=1.62 (RL 674 ohm, RLmax 711 ohm).

Every entry met its bound.
