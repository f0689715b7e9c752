# Hybrid mixer at tt

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic.

Every bench ran at tt on both netlists with `signoff sim --schematic -j 1`, the hybrid through `-D netlist=mixer_hybrid`. The isolation row holds 30 mismatch samples, and signoff sim takes no single sample, so isolation ran 2 samples and sample 1 (seed 1) is compared here.

The runs judged commit 60d5942, and this report was written by `python -m pangem.study hybrid`.

## 2. Figures at tt

Every figure below comes from one run of its bench at tt on each netlist.

| Figure | schematic | hybrid | difference |
|---|---|---|---|
| gain_db | 13.043 | 12.779 | -0.264 |
| supply_ma | 3.141 | 3.130 | -0.012 |
| iip3_dbm | 1.212 | 0.888 | -0.324 |
| noise_nv | 2.578 | 2.708 | +0.130 |
| bw_mhz | 253.870 | 241.850 | -12.020 |
| lo_if_db (sample 1) | 45.059 | 42.073 | -2.986 |
| p1db_dbm | -8.488 | -8.698 | -0.210 |

## 3. Checks against the schematic

The hybrid is held to the schematic by two checks.

| Check | limit | found | result |
|---|---|---|---|
| supply current | 2% | -0.369% | pass |
| conversion gain | 0.3 dB | -0.264 dB | pass |

## 4. Gate resistance noise

The extracted gate paths of M1 and M2 add their thermal noise in series with each gate. That noise reaches the inner gate through the same Cc and Cgg divider as the RF input, so it is referred to rf_p unscaled as sqrt(4kT (Rga + Rgb)), and dividing it by Cc/(Cc + Cgg) as well would count that divider twice. The divider from rf_p to the gate pin with the gate lifted is Rb against Cc, within 0.5% of unity at 45 MHz. The gate path resistors' own share of the hybrid's noise analysis at 45 MHz must lie within 20% of the hand figure.

| Quantity | value | against the hand figure | result |
|---|---|---|---|
| Rga, gate path of A (ohm) | 16.11 | | |
| Rgb, gate path of B (ohm) | 16.13 | | |
| sqrt(4kT (Rga + Rgb)) at 27 C (nV/rtHz) | 0.731 | | |
| 972 gate path resistors in the hybrid's noise list (nV/rtHz) | 0.736 | +0.7% | pass |

The hybrid adds more noise than its gate paths, because its source, drain and quad paths are extracted too and its gain differs. The figures below explain the total and are not judged.

| Quantity | value |
|---|---|
| source paths of A and B in the noise list (nV/rtHz) | 0.265 |
| all 3230 extracted resistors in the noise list (nV/rtHz) | 0.788 |
| noise_nv of the hybrid over the schematic, sqrt(h^2 - s^2) (nV/rtHz) | 0.829 |
| gain from rf_p to the IF at 45 MHz, schematic and hybrid (dB) | 19.05 and 18.72 |

## 5. Source paths

The source paths of the extracted transconductor are listed below.

| Path | resistance (ohm) |
|---|---|
| sa, A | 1.178 |
| sb, B | 1.161 |
| sr, C | 34.92 |
| sr / mean(sa, sb), drawn at 30 | 29.87 |

## 6. Run time

Each run used one core, with up to four runs at once. Isolation is given per sample. The machine has 8 cores, shared with other work, and its one-minute load average read 3.5 to 4.1 at the end of these runs.

| Bench | schematic (s) | hybrid (s) | ratio |
|---|---|---|---|
| conversion | 2.4 | 68.0 | 28.8 |
| twotone | 3.6 | 116.2 | 32.4 |
| static | 1.0 | 5.8 | 5.7 |
| isolation | 1.3 | 27.1 | 20.8 |
| compression | 5.7 | 159.0 | 28.1 |

## 7. Results

Every entry met its bound.
