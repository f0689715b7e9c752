# CI cost of the extracted mixer

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic. The passives and wiring of the future mixer layout are not in it, so its runs will cost more than these.

Run times are those of the hybrid study at tt, one core a run, and the other corners are taken to cost the same. The gain faults (load halved and quad swapped) rerun conversion at every corner. The rest of CI (install, build, pytest, checker and the drawn checks) took 43 s on the last clean `.ci/run` and was not timed again here.

The runs judged commit 60d5942, and this report was written by `python -m pangem.study hybrid`.

## 2. Runs and run time

One CI sign-off runs each bench as counted below, over 8 corners, with the isolation samples at tt and again at ff_cold_high, ss_cold_low_rchigh, fs_cold_high for the row lo_if_isolation_cold. The machine has 8 cores, shared with other work, and its one-minute load average read 3.5 to 4.1 at the end of these runs.

| Bench | runs | schematic (s a run) | hybrid (s a run) | ratio | hybrid (s in all) |
|---|---|---|---|---|---|
| conversion | 24 | 2.4 | 68.0 | 28.8 | 1632 |
| twotone | 8 | 3.6 | 116.2 | 32.4 | 930 |
| static | 8 | 1.0 | 5.8 | 5.7 | 47 |
| isolation | 120 | 1.3 | 27.1 | 20.8 | 3254 |
| compression | 1 | 5.7 | 159.0 | 28.1 | 159 |

## 3. Projected minutes

The projection divides the simulation seconds by 2 cores and adds 43 s for the rest of CI.

| Netlist | minutes of .ci/run | budget (min) | result |
|---|---|---|---|
| schematic | 2.8 | 45 | within |
| hybrid | 50.9 | 45 | over |

With every bench at its measured cost against conversion, the budget allows a conversion run of 60 s on the hybrid, which measured 68 s.

## 4. Results

The entries below missed their bounds or could not run.

- one CI run on the hybrid would take 50.9 minutes, over 45
