# The drawn mixer at tt and its CI cost

## 1. Design

The mixer of pangem/mixer_layout.py (build/gds/mixer.gds) is extracted by signoff with R and C, and every bench runs on that netlist through `signoff sim -D mixer_layout=...` beside the schematic, each at the step and settling of design.BENCH_TIMING.

The runs judged commit several commits (e7806c8, e7806c8 with uncommitted changes), and this report was written by `python -m pangem.study extracted`.

## 2. Figures and run time at tt

Each bench ran once at tt, one core a run (a sample for isolation, sample 1 for its figure). The machine has 8 cores, shared with other work, and its one-minute load average read 0.7 to 3.9 at the end of these runs.

| Bench | figure | schematic | extracted | difference | schematic (s) | extracted (s) | ratio |
|---|---|---|---|---|---|---|---|
| conversion | gain_db | 13.011 | 12.485 | -0.526 | 2.0 | 70.8 | 35.2 |
| conversion | supply_ma | 3.142 | 3.134 | -0.008 |  |  |  |
| balanced | gain_db | 13.016 | 12.507 | -0.509 | 1.8 | 71.4 | 39.1 |
| twotone | iip3_dbm | 1.195 | 1.008 | -0.188 | 3.5 | 646.6 | 184.8 |
| isolation | lo_if_db | 45.137 | 44.470 | -0.667 | 1.5 | 67.5 | 46.3 |
| compression | p1db_dbm | -8.491 | -8.544 | -0.054 | 6.7 | 722.0 | 108.0 |
| static | noise_nv | 2.578 | 2.827 | +0.249 | 1.5 | 52.2 | 34.5 |
| static | bw_mhz | 253.870 | 237.100 | -16.770 |  |  |  |

## 3. Projected minutes

The count of runs is that of runs/ci_cost.md (155 runs over 8 corners), every corner taken to cost as much as tt, on 2 cores, with 116 s for the rest of CI.

| Netlist | minutes of .ci/run | budget (min) | limit (min) |
|---|---|---|---|
| extracted | 132.7 | 45 | 60 |
| schematic | 4.1 | 45 | 60 |

## 4. Results

The entries below missed their bounds or could not run.

- one CI run on the extracted netlist would take 132.7 minutes, over the 45-minute budget
