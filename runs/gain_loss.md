# The extracted mixer's gain loss by cause

## 1. Design

Each parasitic that the extraction of the drawn mixer adds is put alone into the schematic, to find what the extraction costs the conversion gain.

The runs judged commit f515559 with uncommitted changes, and this report was written by `python -m pangem.study loss`.

## 2. Gain at tt

The conversion bench at tt, one run a variant: the schematic, the schematic with each parasitic of the extraction added alone and all together, and the extraction itself. The path resistances come from nodal analysis of the extraction's resistors between the device terminals at the two ends, each end tied (pangem/network.py), and the capacitances sum every capacitor on a net's pieces. The machine has 8 cores, shared with other work, and its one-minute load average read 8.5 to 8.6 at the end of these runs.

| Added to the schematic | value | gain (dB) | against the schematic (dB) |
|---|---|---|---|
| wiring capacitance of if_p and if_n, to vss | 49.92 and 49.46 fF | 12.998 | -0.013 |
| gate resistance of M1 and M2, from the coupling capacitor | 26.482 and 24.854 ohm | 12.975 | -0.036 |
| source path of M1 and M2 to the degeneration | 1.752 and 1.649 ohm | 12.633 | -0.378 |
| return path of the degeneration to the vss pin | 0.486 ohm | 13.008 | -0.003 |
| drain route of M1 and M2 to the quad | 3.589 and 3.648 ohm | 12.977 | -0.034 |
| load route from the quad to RL1 and RL2 | 7.249 and 7.203 ohm | 13.087 | +0.076 |
| every one of them together | | 12.630 | -0.381 |
| nothing (the schematic) | | 13.011 | +0.000 |
| the drawn mixer's extraction | | 12.506 | -0.505 |

The parasitics added one at a time sum to -0.388 dB against the extraction's -0.505 dB, a gap of -0.117 dB.

By hand, the return runs along the vss spine on met3 (53.57 by 4.00 um, fed evenly by the units and tapped at its middle) and then on the met4 strap (6 um wide, 42.98 um to the edge on the mean of the two sides), at 47 mohm/sq, the resistor rows' own tracks left out.

| Figure | hand | extracted | ratio |
|---|---|---|---|
| return path of the degeneration (ohm) | 0.389 | 0.486 | 1.25 |

## 3. Results

Every entry met its bound.
