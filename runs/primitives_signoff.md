# primitives_signoff

`bash .ci/run` on a fresh clone of commit 01e02ac, with a copy of shared/ beside it, an empty
HOME, and the run held to two cores by taskset. Wall time 2 min 19 s. pytest passed 704 tests, and
3 listed misses failed as expected (test_gate_extracted.py).

The layout checker (`make check`, after `signoff extract` of every cell) printed the lines below,
28 of 28 invariants holding.

| Cell | centroid | dummies | guard_ring | gate_resistance |
|---|---|---|---|---|
| nfet_min | no matched group declared | no dummy asked for by the parameter file | 1 RF gates in a closed p-tap ring on b | no device declared |
| nfet_quad_unit | no matched group declared | 1 of 1 diffusion rows closed by dummies | 8 RF gates in a closed p-tap ring on b | no device declared |
| nfet_large | no matched group declared | 2 of 2 diffusion rows closed by dummies | 48 RF gates in a closed p-tap ring on b | no device declared |
| small_pair | worst A \| B 0.0 nm (limit 5.0 nm) | 1 of 1 diffusion rows closed by dummies | no RF device declared | no device declared |
| gm_pair | worst A+B \| C 0.0 nm (limit 5.0 nm) | 5 of 5 diffusion rows closed by dummies | 72 RF gates in a closed p-tap ring on vss | worst B 16.13 ohm (A 16.11 ohm, limit 20.00 ohm) |
| lo_quad | worst A+D \| B+C 0.0 nm (limit 5.0 nm) | 2 of 2 diffusion rows closed by dummies | 32 RF gates in a closed p-tap ring on vss | no device declared |
| bias_mirror | worst A \| B 0.0 nm (limit 5.0 nm) | 3 of 3 diffusion rows closed by dummies | no RF device declared | no device declared |

The summary that `signoff run signoff/mixer.toml` printed is given below.

| Check | Result |
|---|---|
| lock | PASS, 3 of 3 |
| drc | PASS, 7 of 7 (KLayout deck and Magic full rules), 9 s |
| lvs | PASS, 7 of 7, 9 s |
| pex | PASS, 7 of 7, 12 s |
| lef | PASS, 21 of 21 |
| faults | PASS, 1 of 1 (guard_ring_opened caught by the layout checker), 28 s |
| spec | OPEN, 7 of 13 items, every failing row on signoff/pending (the mixer has no layout), 67 s |
| rebuilt, goals | N/A, none listed |

Last line: `SIGNOFF OPEN mixer (not signed off): 6 passed; open: spec; not applicable: rebuilt, goals`.

The spec check held the mixer schematic to its rows at the eight CI corners. The worst figures
were conversion_gain 10.109 dB, supply_current 3.219 mA, iip3 -3.464 dBm, input_noise
3.214 nV/rtHz, if_bandwidth 221.315 MHz, lo_if_isolation 40.531 dB (30 samples at tt) and the
stretch row input_p1db -8.528 dBm at tt.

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
