# The drawn mixer's LO leak without mismatch

## 1. Design

The extraction of the drawn mixer (`signoff extract signoff/mixer.toml mixer`) runs the isolation bench without mismatch, as extracted and with groups of its parasitics left out, to find the nets that carry its LO leak.

The runs judged commit f515559 with uncommitted changes, and this report was written by `python -m pangem.study leak`.

## 2. LO-to-IF capacitance

Capacitance between the LO and IF nets, summed over each net's pieces, in the quad cell's own extraction (build/extracted/lo_quad.spice) and in the drawn mixer's (build/extracted/mixer.spice).

| Nets | quad cell alone (fF) | drawn mixer (fF) | routes of the mixer (fF) |
|---|---|---|---|
| lo_p, if_p | 1.168 | 1.353 | 0.186 |
| lo_p, if_n | 1.169 | 1.385 | 0.217 |
| lo_n, if_p | 1.223 | 1.760 | 0.538 |
| lo_n, if_n | 1.223 | 1.811 | 0.588 |
| imbalance | 0.000 | 0.019 | 0.019 |

The gate paths of the switches from each LO pin, by nodal analysis of the extracted resistors with each set of gates tied:

| LO pin | to the gates on x1 (ohm) | to the gates on x2 (ohm) | x2 less x1 (ohm) |
|---|---|---|---|
| lo_p | 232.756 | 233.801 | +1.045 |
| lo_n | 233.884 | 232.842 | -1.041 |

## 3. Isolation without mismatch at tt

The isolation bench at tt without mismatch (`signoff sim ... --samples 0`), one run a variant, on copies of the extracted netlist each with one group of parasitics left out. The machine has 8 cores, shared with other work, and its one-minute load average read 7.7 to 8.5 at the end of these runs.

| Variant of the extracted mixer | isolation (dB) | leak (mV) |
|---|---|---|
| as extracted | 45.23 | 2.1894 |
| without the capacitors between the LO and IF nets | 46.45 | 1.9029 |
| without those between the LO nets and x1, x2 | 45.93 | 2.0208 |
| without those between the IF nets and x1, x2 | 46.59 | 1.8725 |
| without any capacitor between two nets other than the rails | 54.66 | 0.7399 |
| with the resistors of lo_p and lo_n shorted | 70.01 | 0.1263 |
| without coupling and with the LO resistors shorted | 71.68 | 0.1042 |
| without any capacitor | 69.55 | 0.1332 |

| One cell extracted, the rest schematic | isolation (dB) | leak (mV) |
|---|---|---|
| the schematic with the extracted lo_quad alone | 47.35 | 1.7161 |
| the schematic with the extracted gm_pair alone | 59.08 | 0.4449 |

The imbalance of the routes, 0.019 fF, was added alone from lo_p to if_p in the schematic. By hand it drives omega dC vlo |Z| across the outputs, with vlo 0.2 V on each LO line and Z the load of 577.8 ohm (the kit's model at the drawn size) in parallel with the bench's 1 pF, at 855 MHz.

| Figure | hand | simulated | ratio |
|---|---|---|---|
| LO leak of the imbalance (mV) | 0.0036 | 0.0032 | 1.130 |

The schematic alone reads 236.0 dB (8.22e-11 mV).

## 4. Results

The entries below missed their bounds or could not run.

- the extracted mixer without mismatch reads 45.23 dB of isolation, below the 55 dB asked
