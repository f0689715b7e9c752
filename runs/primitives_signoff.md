# primitives_signoff

`bash .ci/run` on a fresh clone of commit f18abcb, with an empty HOME, on an 8-core machine.
Wall time 16 s. pytest passed 23 of 23 tests.

The lines below are the summary that `signoff run signoff/mixer.toml` printed.

| Check | Result |
|---|---|
| lock | PASS, 3 of 3 |
| drc | PASS, 3 of 3 (KLayout deck and Magic full rules) |
| lvs | PASS, 3 of 3 |
| pex | PASS, 3 of 3 |
| lef | PASS, 9 of 9 |
| spec | OPEN, every failing row on signoff/pending (no mixer bench yet) |
| rebuilt, goals, faults | N/A, none listed |

Last line: `SIGNOFF OPEN mixer (not signed off): 5 passed; open: spec; not applicable: rebuilt, goals, faults`.

The figures of report.json are listed below.

| Cell | area_um2 | wiring_fF |
|---|---|---|
| nfet_min | 8.8179 | 0.93 |
| nfet_quad_unit | 51.546 | 12.68 |
| nfet_large | 199.7826 | 63.14 |
