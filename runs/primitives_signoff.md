# primitives_signoff

`bash .ci/run` on a fresh clone of commit 8b4b7e3, with a copy of shared/ beside it, an empty
HOME, and the run held to two cores by taskset. Wall time 3 min 27 s, exit 0. pytest passed 1053
tests, and 5 listed misses failed as expected (three in test_gate_extracted.py, two in
test_checker_passives.py). The passive arrays' comparison with the kit's model (`python -m
pangem.passives`) held 14 of 14 figures, as in runs/passives.md.

The layout checker (after `signoff extract` of every cell) printed the lines below, 68 of 68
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

The summary that `signoff run signoff/mixer.toml` printed is given below.

| Check | Result |
|---|---|
| lock | PASS, 3 of 3 |
| drc | PASS, 17 of 17 (KLayout deck and Magic full rules), 19 s |
| lvs | PASS, 17 of 17, 19 s |
| pex | PASS, 17 of 17, 28 s |
| lef | PASS, 51 of 51 |
| faults | PASS, 1 of 1 (guard_ring_opened caught by the layout checker), 52 s |
| spec | OPEN, 7 of 13 items, every failing row on signoff/pending (the mixer has no layout), 72 s |
| rebuilt, goals | N/A, none listed |

Last line: `SIGNOFF OPEN mixer (not signed off): 6 passed; open: spec; not applicable: rebuilt, goals`.

The spec check held the mixer schematic, with its 0.51 um degeneration unit, to its rows at the
eight CI corners. The worst figures were conversion_gain 10.101 dB, supply_current 3.219 mA, iip3
-3.452 dBm, input_noise 3.215 nV/rtHz, if_bandwidth 221.303 MHz, lo_if_isolation
40.545 dB (30 samples at tt) and the stretch row input_p1db -8.519 dBm at tt.

The figures of report.json are listed below.

| Cell | area_um2 | wiring_fF |
|---|---|---|
| nfet_min | 8.818 | 0.93 |
| nfet_quad_unit | 51.546 | 12.68 |
| nfet_large | 199.783 | 63.14 |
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
