# The drawn mixer's LO leak without mismatch

## 1. Design

The extraction of the drawn mixer (`signoff extract signoff/mixer.toml mixer`) runs the isolation bench without mismatch, as extracted and with groups of its parasitics left out, to find the nets that carry its LO leak.

The runs judged commit 0f4b2f1 with uncommitted changes, and this report was written by `python -m pangem.study leak`.

## 2. LO-to-IF capacitance

Capacitance between the LO and IF nets, summed over each net's pieces, in the quad cell's own extraction (build/extracted/lo_quad.spice) and in the drawn mixer's (build/extracted/mixer.spice).

| Nets | quad cell alone (fF) | drawn mixer (fF) | routes of the mixer (fF) |
|---|---|---|---|
| lo_p, if_p | 1.196 | 1.260 | 0.064 |
| lo_p, if_n | 1.198 | 1.313 | 0.115 |
| lo_n, if_p | 1.196 | 2.195 | 0.999 |
| lo_n, if_n | 1.198 | 2.218 | 1.020 |
| imbalance | 0.000 | -0.031 | -0.031 |

The gate paths of the switches from each LO pin, by nodal analysis of the extracted resistors with each set of gates tied, in the drawn mixer:

| LO pin | to the gates on x1 (ohm) | to the gates on x2 (ohm) | x2 less x1 (ohm) |
|---|---|---|---|
| lo_p | 232.756 | 234.547 | +1.791 |
| lo_n | 234.446 | 232.756 | -1.690 |

and in the quad cell alone, from its own pins:

| LO pin | to the gates on x1 (ohm) | to the gates on x2 (ohm) | x2 less x1 (ohm) |
|---|---|---|---|
| lo_p | 229.613 | 231.404 | +1.791 |
| lo_n | 231.303 | 229.613 | -1.690 |

The capacitors that the extraction puts between lo_p and lo_n, with the nodes it puts them on:

| Capacitor | node | node | fF |
|---|---|---|---|
| Cw174 | lo_n__label8xn0 | lo_p__label7xn18 | 1.9565 |
| Cw179 | lo_n__label8xn19 | lo_p__label7xn30 | 1.9565 |
| Cw184 | lo_n__label8xn36 | lo_p__label7xn51 | 1.9565 |
| Cw189 | lo_n__label8xn77 | lo_p__label7xt13 | 1.9565 |

## 3. Isolation without mismatch at tt

The isolation bench at tt without mismatch (`signoff sim ... --samples 0`), one run a variant, on copies of the extracted netlist each with one group of parasitics left out. The machine has 8 cores, shared with other work, and its one-minute load average read 3.0 to 3.1 at the end of these runs.

| Variant of the extracted mixer | isolation (dB) | leak (mV) |
|---|---|---|
| as extracted | 51.41 | 1.0754 |
| without the capacitors between the LO and IF nets | 52.61 | 0.9370 |
| without those between the LO nets and x1, x2 | 52.29 | 0.9715 |
| without those between the IF nets and x1, x2 | 51.36 | 1.0813 |
| without those between lo_p and lo_n | 62.43 | 0.3024 |
| without any capacitor between two nets other than the rails | 59.66 | 0.4159 |
| with the resistors of lo_p and lo_n shorted | 58.67 | 0.4664 |
| without coupling and with the LO resistors shorted | 72.36 | 0.0964 |
| without any capacitor | 70.65 | 0.1174 |

| One cell extracted, the rest schematic | isolation (dB) | leak (mV) |
|---|---|---|
| the schematic with the extracted lo_quad alone | 64.18 | 0.2473 |
| the schematic with the extracted gm_pair alone | 59.08 | 0.4449 |

The imbalance of the routes, 0.031 fF, was added alone from lo_p to if_p in the schematic. By hand it drives omega dC vlo |Z| across the outputs, with vlo 0.2 V on each LO line and Z the load of 577.8 ohm (the kit's model at the drawn size) in parallel with the bench's 1 pF, at 855 MHz.

| Figure | hand | simulated | ratio |
|---|---|---|---|
| LO leak of the imbalance (mV) | 0.0059 | 0.0052 | 1.130 |

The schematic alone reads 236.0 dB (8.22e-11 mV).

## 4. Results

The entries below missed their bounds or could not run.

- the extracted mixer without mismatch reads 51.41 dB of isolation, below the 55 dB asked
