# primitives_signoff

`bash .ci/run` on a fresh clone of commit 60d5942, with a copy of shared/ beside it, an empty
HOME, and the run held to two cores by taskset. Wall time 4 min 26 s, exit 0. pytest passed 1497
tests, and 5 listed misses failed as expected (three in test_gate_extracted.py, two in
test_checker_passives.py). The passive arrays' comparison with the kit's model held 14 of 14
figures and the pnp arrays' 4 of 4, as in runs/passives.md and runs/pnp.md.

The layout checker (after `signoff extract` of every cell) printed the lines below, 80 of 80
invariants holding.

| Cell | centroid | dummies | guard_ring | gate_resistance |
|---|---|---|---|---|
| nfet_min | no matched group declared | no dummy asked for by the parameter file | 1 RF gates in a closed p-tap ring on b | no device declared |
| nfet_quad_unit | no matched group declared | 1 of 1 diffusion rows closed by dummies | 8 RF gates in a closed p-tap ring on b | no device declared |
| nfet_large | no matched group declared | 2 of 2 diffusion rows closed by dummies | 48 RF gates in a closed p-tap ring on b | no device declared |
| small_pair | worst A \| B 0.0 nm (limit 5.0 nm) | 1 of 1 diffusion rows closed by dummies | no RF device declared | no device declared |
| gm_pair | worst A+B \| C 0.0 nm (limit 5.0 nm) | 5 of 5 diffusion rows closed by dummies | 72 RF gates in a closed p-tap ring on vss | worst B 16.13 ohm (A 16.11 ohm, limit 20.00 ohm) |
| lo_quad | worst A+D \| B+C 0.0 nm (limit 5.0 nm) | 2 of 2 diffusion rows closed by dummies | 32 RF gates in a closed p-tap ring on vss | no device declared |
| bias_mirror | worst A \| B 0.0 nm (limit 5.0 nm) | 3 of 3 diffusion rows closed by dummies | no RF device declared | no device declared |
| load_pair | no matched group declared | 1 of 1 resistor rows closed by dummies | no RF device declared | no device declared |
| degen_array | worst A+B \| C 0.0 nm (limit 5.0 nm) | 3 of 3 resistor rows closed by dummies | no RF device declared | no device declared |
| bias_pair | no matched group declared | 1 of 1 resistor rows closed by dummies | no RF device declared | no device declared |
| sense_pair | no matched group declared | 1 of 1 resistor rows closed by dummies | no RF device declared | no device declared |
| res_small | worst A \| B 0.0 nm (limit 5.0 nm) | 1 of 1 resistor rows closed by dummies | no RF device declared | no device declared |
| res_large | worst A \| B 0.0 nm (limit 5.0 nm) | 2 of 2 resistor rows closed by dummies | no RF device declared | no device declared |
| couple_pair | worst A \| B 0.0 nm (limit 5.0 nm) | capacitor arrays take no dummies | no RF device declared | no device declared |
| decouple_cap | no matched group declared | capacitor arrays take no dummies | no RF device declared | no device declared |
| cap_small | worst A \| B 0.0 nm (limit 5.0 nm) | capacitor arrays take no dummies | no RF device declared | no device declared |
| cap_large | worst A \| B 0.0 nm (limit 5.0 nm) | capacitor arrays take no dummies | no RF device declared | no device declared |
| pnp_unit | no matched group declared | no dummy asked for by the parameter file | no RF device declared | no device declared |
| pnp_octet | worst A \| B 0.0 nm (limit 5.0 nm) | 16 dummies ring the 9 units | no RF device declared | no device declared |
| pnp_octet_large | worst A \| B 0.0 nm (limit 5.0 nm) | 16 dummies ring the 9 units | no RF device declared | no device declared |

The summary that `signoff run signoff/mixer.toml` printed is given below.

| Check | Result |
|---|---|
| lock | PASS, 3 of 3 |
| drc | PASS, 20 of 20 (KLayout deck and Magic full rules), 17 s |
| lvs | PASS, 20 of 20, 20 s |
| pex | PASS, 20 of 20, 25 s |
| lef | PASS, 60 of 60 |
| faults | PASS, 1 of 1 (guard_ring_opened caught by the layout checker), 56 s |
| spec | OPEN, 8 of 15 items, every failing row on signoff/pending (the mixer has no layout), 113 s |
| rebuilt, goals | N/A, none listed |

Last line: `SIGNOFF OPEN mixer (not signed off): 6 passed; open: spec; not applicable: rebuilt, goals`.

The spec check held the mixer schematic to its rows at the eight CI corners, and to the project's
cold-corner isolation row at ff_cold_high, ss_cold_low_rchigh and fs_cold_high. The worst figures
were conversion_gain 10.101 dB at ff_hot_low_rclow, supply_current 3.219 mA at fs_cold_high, iip3
-3.452 dBm and if_bandwidth 217.811 MHz at ss_hot_low_rchigh, input_noise 3.215 nV/rtHz at
ff_hot_low_rclow, lo_if_isolation 40.545 dB (sample 9 of 30 at tt), lo_if_isolation_cold 39.097 dB
(sample 9 at ff_cold_high, 90 values) and the stretch row input_p1db -8.488 dBm at tt.

The figures of report.json are listed below.

| Cell | area_um2 | wiring_fF |
|---|---|---|
| nfet_min | 8.818 | 0.93 |
| nfet_quad_unit | 51.645 | 14.12 |
| nfet_large | 200.210 | 66.71 |
| small_pair | 38.012 | 9.55 |
| gm_pair | 2261.472 | 329.75 |
| lo_quad | 393.718 | 105.95 |
| bias_mirror | 242.678 | 66.29 |
| load_pair | 94.378 | 7.82 |
| degen_array | 4901.870 | 346.01 |
| bias_pair | 98.673 | 4.99 |
| sense_pair | 174.333 | 4.99 |
| res_small | 77.248 | 7.31 |
| res_large | 1308.905 | 77.69 |
| couple_pair | 11736.022 | 688.28 |
| decouple_cap | 784.264 | 25.55 |
| cap_small | 711.082 | 35.61 |
| cap_large | 17724.302 | 1081.79 |
| pnp_unit | 57.525 | 4.27 |
| pnp_octet | 363.987 | 38.43 |
| pnp_octet_large | 1073.023 | 68.99 |
