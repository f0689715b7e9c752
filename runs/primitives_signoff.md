# primitives_signoff

`bash .ci/run` on a fresh clone of commit e6d355b, with an empty HOME, held to two cores by
taskset. Wall time 55 s. pytest passed 79 of 79 tests.

The layout checker (`make check`) printed the lines below.

| Cell | centroid | dummies | guard_ring |
|---|---|---|---|
| nfet_min | no matched group declared | no dummy asked for | 1 RF gate in a closed ring on b |
| nfet_quad_unit | no matched group declared | 1 of 1 rows closed | 8 RF gates in a closed ring on b |
| nfet_large | no matched group declared | 2 of 2 rows closed | 48 RF gates in a closed ring on b |
| small_pair | worst A, B 0.0 nm | 1 of 1 rows closed | no RF device declared |
| gm_pair | worst A, B 0.0 nm | 4 of 4 rows closed | 120 RF gates in a closed ring on vss |
| lo_quad | worst C, D 0.0 nm | 2 of 2 rows closed | 64 RF gates in a closed ring on vss |
| bias_mirror | worst A, B 0.0 nm | 3 of 3 rows closed | no RF device declared |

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

The spec check held the mixer schematic to its rows at the seven CI corners. The worst figures
were conversion_gain 9.847 dB, supply_current 3.227 mA, input_noise 3.217 nV/rtHz and
if_bandwidth 231.955 MHz.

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
