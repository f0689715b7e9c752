# lo_sweep

Gain and IIP3 at tt against the LO amplitude, beside Table 1 of "A 900 MHz High Gain Low Noise Figure Down Converter Mixer for Wireless Applications". Commit 6e4c7c1, `make losweep` on the schematic.

| vlo (V) | gain (dB) | reference gain (dB) | IIP3 (dBm) | reference IIP3 (dBm) | IM3 slope |
|---|---|---|---|---|---|
| 0.1 | 9.48 | 7.59 | -1.18 | -3.25 | 2.98 |
| 0.15 | 12.16 | 11.70 | 0.14 | -8.86 | 2.99 |
| 0.2 | 13.25 | 13.04 | 1.42 | -12.29 | 3.00 |
| 0.25 | 13.81 | 13.47 | 2.13 | -23.77 | 3.00 |

From 0.1 to 0.25 V the gain here rises from 9.48 to 13.81 dB, and the reference's rises from 7.59 to 13.47 dB.
IIP3 here rises from -1.18 to 2.13 dBm, and the reference's falls from -3.25 to -23.77 dBm.

Every entry met its bound.
