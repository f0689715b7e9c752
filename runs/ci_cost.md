# CI cost of the extracted mixer

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic. The passives and wiring of the future mixer layout are not in it, so its runs will cost more than these.

Run times are those of the hybrid study at tt, one core a run, and the other corners are taken to cost the same. The gain faults (load halved and quad swapped) rerun conversion at every corner. The rest of CI (install, build, pytest, checker and the drawn checks) took 43 s on the last clean `.ci/run` and was not timed again here.

The runs judged commit 1e9f918, and this report was written by `python -m pangem.study hybrid`.

## 2. Runs and run time

One CI sign-off runs each bench as counted below, over 8 corners. The machine has 8 cores, shared with other work, and its one-minute load average read 2.0 to 3.6 at the end of these runs.

| Bench | runs | schematic (s a run) | hybrid (s a run) | ratio | hybrid (s in all) |
|---|---|---|---|---|---|
| conversion | 24 | 3.9 | 135.7 | 34.6 | 3257 |
| twotone | 8 | 6.6 | 249.1 | 38.0 | 1993 |
| static | 8 | 1.5 | 9.3 | 6.3 | 74 |
| isolation | 30 | 2.2 | 46.2 | 21.2 | 1385 |
| compression | 1 | 9.5 | 261.6 | 27.4 | 262 |

## 3. Projected minutes

The projection divides the simulation seconds by 2 cores and adds 43 s for the rest of CI.

| Netlist | minutes of .ci/run | budget (min) | result |
|---|---|---|---|
| schematic | 2.7 | 45 | within |
| hybrid | 58.8 | 45 | over |

With every bench at its measured cost against conversion, the budget allows a conversion run of 103 s on the hybrid, which measured 136 s.

## 4. Results

The entries below missed their bounds or could not run.

- one CI run on the hybrid would take 58.8 minutes, over 45
