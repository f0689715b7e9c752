# primitives_signoff

`bash .ci/run` on a fresh clone of commit 81b126b, with an empty HOME, held to two cores by
taskset. Wall time 29 s. pytest passed 53 of 53 tests.

The layout checker (`make check`) printed the lines below.

| Cell | centroid | dummies | guard_ring |
|---|---|---|---|
| nfet_min | no matched group declared | no dummy asked for | 1 RF gate in a closed ring on b |
| nfet_quad_unit | no matched group declared | 1 of 1 rows closed | 8 RF gates in a closed ring on b |
| nfet_large | no matched group declared | 2 of 2 rows closed | 48 RF gates in a closed ring on b |
| small_pair | worst A, B 0.0 nm | 1 of 1 rows closed | no RF device declared |
| gm_pair | worst A, B 0.0 nm | 6 of 6 rows closed | 80 RF gates in a closed ring on vss |
| lo_quad | worst A+D, B+C 0.0 nm | 2 of 2 rows closed | 32 RF gates in a closed ring on vss |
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
| spec | OPEN, every failing row on signoff/pending (no mixer bench yet) |
| rebuilt, goals | N/A, none listed |

Last line: `SIGNOFF OPEN mixer (not signed off): 6 passed; open: spec; not applicable: rebuilt, goals`.

The figures of report.json are listed below.

| Cell | area_um2 | wiring_fF |
|---|---|---|
| nfet_min | 8.818 | 0.93 |
| nfet_quad_unit | 51.546 | 12.68 |
| nfet_large | 199.783 | 63.14 |
| small_pair | 38.012 | 9.08 |
| gm_pair | 623.932 | 160.80 |
| lo_quad | 202.422 | 58.98 |
| bias_mirror | 235.058 | 60.47 |
