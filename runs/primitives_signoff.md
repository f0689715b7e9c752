# primitives_signoff

`bash .ci/run` on a fresh clone of commit 4fed2d6, with a copy of shared/ beside it, an empty
HOME, and the run held to two cores by taskset. Wall time 77 s. pytest passed 350 of 350 tests.

The layout checker (`make check`) printed the lines below, 21 of 21 invariants holding.

| Cell | centroid | dummies | guard_ring |
|---|---|---|---|
| nfet_min | no matched group declared | no dummy asked for by the parameter file | 1 RF gates in a closed p-tap ring on b |
| nfet_quad_unit | no matched group declared | 1 of 1 diffusion rows closed by dummies | 8 RF gates in a closed p-tap ring on b |
| nfet_large | no matched group declared | 2 of 2 diffusion rows closed by dummies | 48 RF gates in a closed p-tap ring on b |
| small_pair | worst A \| B 0.0 nm (limit 5.0 nm) | 1 of 1 diffusion rows closed by dummies | no RF device declared |
| gm_pair | worst A \| B 0.0 nm (limit 5.0 nm) | 4 of 4 diffusion rows closed by dummies | 120 RF gates in a closed p-tap ring on vss |
| lo_quad | worst C \| D 0.0 nm (limit 5.0 nm) | 2 of 2 diffusion rows closed by dummies | 64 RF gates in a closed p-tap ring on vss |
| bias_mirror | worst A \| B 0.0 nm (limit 5.0 nm) | 3 of 3 diffusion rows closed by dummies | no RF device declared |

The summary that `signoff run signoff/mixer.toml` printed is given below.

| Check | Result |
|---|---|
| lock | PASS, 3 of 3 |
| drc | PASS, 7 of 7 (KLayout deck and Magic full rules) |
| lvs | PASS, 7 of 7 |
| pex | PASS, 7 of 7 |
| lef | PASS, 21 of 21 |
| faults | PASS, 1 of 1 (guard_ring_opened caught by the layout checker) |
| spec | OPEN, 5 of 11 items, every failing row on signoff/pending (the mixer has no layout, and no two-tone or isolation bench) |
| rebuilt, goals | N/A, none listed |

Last line: `SIGNOFF OPEN mixer (not signed off): 6 passed; open: spec; not applicable: rebuilt, goals`.

The spec check held the mixer schematic to its rows at the eight CI corners. The worst figures
were conversion_gain 9.839 dB at ff_hot_low_rclow, supply_current 3.227 mA at fs_cold_high,
input_noise 3.217 nV/rtHz at ff_hot_low_rclow and if_bandwidth 220.935 MHz at
ss_hot_low_rchigh.

The figures of report.json are listed below.

| Cell | area_um2 | wiring_fF |
|---|---|---|
| nfet_min | 8.818 | 0.93 |
| nfet_quad_unit | 51.546 | 12.68 |
| nfet_large | 199.783 | 63.14 |
| small_pair | 38.012 | 9.08 |
| gm_pair | 827.387 | 227.98 |
| lo_quad | 361.706 | 110.81 |
| bias_mirror | 235.058 | 60.47 |
