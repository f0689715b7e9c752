# The extracted mixer's gain loss by cause

## 1. Design

Each parasitic that the extraction of the drawn mixer adds is put alone into the schematic, to find what the extraction costs the conversion gain.

The runs judged commit 25f6c68 with uncommitted changes, and this report was written by `python -m pangem.study loss`.

## 2. Gain at tt

The conversion bench at tt, one run a variant: the schematic, the schematic with each parasitic of the extraction added alone and all together, and the extraction itself. The path resistances come from nodal analysis of the extraction's resistors between the device terminals at the two ends, each end tied (pangem/network.py), and the capacitances sum every capacitor on a net's pieces. The machine has 8 cores, shared with other work, and its one-minute load average read 2.6 to 3.0 at the end of these runs.

| Added to the schematic | value | gain (dB) | against the schematic (dB) |
|---|---|---|---|
| wiring capacitance of if_p and if_n, to vss | 48.19 and 49.38 fF | 13.001 | -0.010 |
| gate resistance of M1 and M2, from the coupling capacitor | 26.482 and 24.854 ohm | 12.975 | -0.036 |
| source path of M1 and M2 to the degeneration | 1.752 and 1.649 ohm | 12.633 | -0.378 |
| return path of the degeneration to the vss pin | 0.486 ohm | 13.008 | -0.003 |
| drain route of M1 and M2 to the quad | 3.485 and 3.485 ohm | 12.979 | -0.032 |
| load route from the quad to RL1 and RL2 | 7.308 and 7.263 ohm | 13.088 | +0.077 |
| every one of them together | | 12.633 | -0.378 |
| nothing (the schematic) | | 13.011 | +0.000 |
| the drawn mixer's extraction | | 12.529 | -0.482 |

The parasitics added one at a time sum to -0.382 dB against the extraction's -0.482 dB, a gap of -0.100 dB.

The static bench on the same variants gives the noise at 45 MHz and the IF bandwidth:

| Added to the schematic | noise (nV/rtHz) | against the schematic | bandwidth (MHz) | against the schematic |
|---|---|---|---|---|
| wiring capacitance of if_p and if_n, to vss | 2.5780 | -0.0001 | 243.26 | -10.61 |
| gate resistance of M1 and M2, from the coupling capacitor | 2.7387 | +0.1606 | 253.20 | -0.67 |
| source path of M1 and M2 to the degeneration | 2.6186 | +0.0405 | 253.60 | -0.27 |
| return path of the degeneration to the vss pin | 2.5777 | -0.0004 | 253.89 | +0.02 |
| drain route of M1 and M2 to the quad | 2.5788 | +0.0007 | 253.91 | +0.04 |
| load route from the quad to RL1 and RL2 | 2.5775 | -0.0006 | 250.78 | -3.09 |
| every one of them together | 2.7769 | +0.1988 | 239.48 | -14.39 |
| nothing (the schematic) | 2.5781 | +0.0000 | 253.87 | +0.00 |
| the drawn mixer's extraction | 2.8286 | +0.2505 | 237.20 | -16.67 |

The parasitics one at a time sum to +0.2007 nV/rtHz and -14.58 MHz against the extraction's +0.2505 nV/rtHz and -16.67 MHz; no bound is set on these.

Each side's bias current is the supply less the mean of its IF output over the last IF period, over its load: 577.8 ohm from the kit's model at the drawn size, with the load route added on the extraction. The last two lines check the sides, with the bias source, against the supply current that the bench measures (sum, supply and difference in the three columns).

| Side | schematic (mA) | extracted (mA) | difference (%) |
|---|---|---|---|
| if_p, M1 | 1.5428 | 1.5357 | -0.46 |
| if_n, M2 | 1.5427 | 1.5336 | -0.59 |
| the schematic's sides and the 50 uA bias against its supply current | 3.1355 | 3.1421 | -0.21 |
| the extraction's sides and the 50 uA bias against its supply current | 3.1193 | 3.1334 | -0.45 |

By hand, the return runs along the vss spine on met3 (53.57 by 4.00 um, fed evenly by the units and tapped at its middle) and then on the met4 strap (6 um wide, 44.49 um to the edge on the mean of the two sides), at 47 mohm/sq, the resistor rows' own tracks left out.

| Figure | hand | extracted | ratio |
|---|---|---|---|
| return path of the degeneration (ohm) | 0.401 | 0.486 | 1.21 |

## 3. Results

Every entry met its bound.
