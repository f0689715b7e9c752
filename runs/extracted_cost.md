# The drawn mixer at tt and its CI cost

## 1. Design

The mixer of pangem/mixer_layout.py (build/gds/mixer.gds) is extracted by signoff with R and C, and every bench runs on that netlist through `signoff sim -D mixer_layout=...` beside the schematic, each at the step and settling of design.BENCH_TIMING.

The runs judged commit several commits (64991a5 with uncommitted changes, fc4ce72, fc4ce72 with uncommitted changes), and this report was written by `python -m pangem.study extracted`.

## 2. Figures and run time at tt

Each bench ran once at tt, one core a run (a sample for isolation, sample 1 for its figure). The machine has 8 cores, shared with other work, and its one-minute load average read 3.2 to 5.5 at the end of these runs.

| Bench | figure | schematic | extracted | difference | schematic (s) | extracted (s) | ratio |
|---|---|---|---|---|---|---|---|
| conversion | gain_db | 13.011 | 12.485 | -0.526 | 1.7 | 85.0 | 49.8 |
| conversion | supply_ma | 3.142 | 3.134 | -0.008 |  |  |  |
| balanced | gain_db | 13.016 | 12.507 | -0.509 | 2.2 | 74.0 | 34.3 |
| twotone | iip3_dbm | 1.195 | 1.008 | -0.188 | 5.4 | 597.9 | 110.4 |
| isolation | lo_if_db | 45.137 | 44.470 | -0.667 | 1.2 | 77.3 | 66.6 |
| compression | p1db_dbm | -8.491 | -8.544 | -0.054 | 6.6 | 700.3 | 105.5 |
| static | noise_nv | 2.578 | 2.827 | +0.249 | 1.5 | 51.0 | 35.0 |
| static | bw_mhz | 253.870 | 237.100 | -16.770 |  |  |  |

## 3. Projected minutes

The count of runs is that of runs/ci_cost.md (155 runs over 8 corners), every corner taken to cost as much as tt, on 2 cores, with 116 s for the rest of CI.

| Netlist | minutes of .ci/run | budget (min) | limit (min) |
|---|---|---|---|
| extracted | 140.9 | 45 | 60 |
| schematic | 3.9 | 45 | 60 |

## 4. Results

The entries below missed their bounds or could not run.

- one CI run on the extracted netlist would take 140.9 minutes, over the 45-minute budget
