# CI cost of the extracted mixer

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic. The passives and wiring of the future mixer layout are not in it, so its runs will cost more than these.

Each lever is measured alone and all together, in one batch of runs beside the schematic in the same bench form. The step lever runs each bench at its own step from design.BENCH_TIMING and the settling lever at its own number of bias time constants, both chosen in runs/time_step.md, against 1/32 of the 905 MHz period and 3 time constants without them. No redrawing of the substrate ties was kept as a lever (the primitives datasheet, Section 2), so every variant runs the hybrid of the cells as drawn.

The runs judged commit 6c05298 with uncommitted changes, and this report was written by `python -m pangem.study cost --recorded`.

## 2. Run time of each bench

Each entry is the median of 3 runs at tt, one core a run, in seconds a run (a sample for isolation), with the hybrid's ratio to the schematic run in the same bench form. The machine has 8 cores, shared with other work, and its one-minute load average read 3.8 to 5.1 at the end of these runs.

| Bench | lever | timing | schematic (s) | hybrid (s) | ratio |
|---|---|---|---|---|---|
| conversion | none | 1/32, 3 tau | 2.7 | 32.7 | 11.9 |
| conversion | step | 1/16, 3 tau | 2.6 | 22.6 | 8.8 |
| conversion | settling | 1/32, 2 tau | 2.3 | 35.1 | 15.4 |
| conversion | all | 1/16, 2 tau | 2.1 | 17.9 | 8.7 |
| balanced | none | 1/32, 3 tau | 2.7 | 35.3 | 13.0 |
| balanced | step | 1/16, 3 tau | 2.3 | 19.7 | 8.5 |
| balanced | settling | 1/32, 2 tau | 2.4 | 30.3 | 12.5 |
| balanced | all | 1/16, 2 tau | 2.3 | 15.8 | 6.9 |
| twotone | none | 1/32, 3 tau | 6.6 | 179.6 | 27.1 |
| twotone | step | 1/32, 3 tau | 6.6 | 179.6 | 27.1 |
| twotone | settling | 1/32, 2 tau | 4.9 | 170.1 | 34.7 |
| twotone | all | 1/32, 2 tau | 4.9 | 170.1 | 34.7 |
| isolation | none | 1/32, 3 tau | 2.3 | 33.7 | 14.5 |
| isolation | step | 1/16, 3 tau | 2.0 | 19.6 | 9.7 |
| isolation | settling | 1/32, 2 tau | 1.9 | 26.1 | 13.7 |
| isolation | all | 1/16, 2 tau | 1.6 | 15.9 | 9.8 |
| compression | none | 1/32, 3 tau | 10.2 | 196.6 | 19.4 |
| compression | step | 1/32, 3 tau | 10.2 | 196.6 | 19.4 |
| compression | settling | 1/32, 2 tau | 8.1 | 152.2 | 18.7 |
| compression | all | 1/32, 2 tau | 8.1 | 152.2 | 18.7 |
| static | none | ac and noise | 1.6 | 7.3 | 4.7 |
| static | step | ac and noise | 1.6 | 7.3 | 4.7 |
| static | settling | ac and noise | 1.6 | 7.3 | 4.7 |
| static | all | ac and noise | 1.6 | 7.3 | 4.7 |

## 3. Figures of each lever

The figures below come from the first run of each bench on the hybrid, each given as its difference from the run with no lever (isolation is sample 1).

| Figure | none | step | settling | all |
|---|---|---|---|---|
| conversion gain_db | 12.779 | -0.005 | +0.001 | -0.004 |
| conversion supply_ma | 3.129 | +0.000 | +0.001 | +0.001 |
| balanced gain_db | 12.787 | -0.004 | +0.001 | -0.003 |
| twotone iip3_dbm | 0.888 | +0.000 | -0.024 | -0.024 |
| isolation lo_if_db | 42.073 | +0.040 | -0.006 | +0.034 |
| compression p1db_dbm | -8.698 | +0.000 | -0.002 | -0.002 |
| static noise_nv | 2.708 | +0.000 | +0.000 | +0.000 |
| static bw_mhz | 241.850 | +0.000 | +0.000 | +0.000 |

## 4. Projected minutes

One CI sign-off runs each bench as counted below, over 8 corners, the isolation samples at tt and again at ff_cold_high, ss_cold_low_rchigh, fs_cold_high for the row lo_if_isolation_cold. The faults load halved and quad swapped rerun conversion at every corner and balanced at tt, and every corner is taken to cost as much as tt. The projection divides the simulation seconds by 2 cores and adds 116 s for the rest of CI.

| Bench | runs |
|---|---|
| conversion | 16 |
| balanced | 2 |
| twotone | 8 |
| static | 8 |
| isolation | 120 |
| compression | 1 |

| Lever | schematic (min) | hybrid (min) | factor | budget (min) | target (min) |
|---|---|---|---|---|---|
| none | 5.3 | 54.7 | 1.00 | 45 | 22 |
| step | 5.0 | 39.0 | 1.40 | 45 | 22 |
| settling | 4.7 | 46.4 | 1.18 | 45 | 22 |
| all | 4.4 | 33.6 | 1.63 | 45 | 22 |

## 5. Results

The entries below missed their bounds or could not run.

- one CI run on the hybrid with every lever would take 33.6 minutes, over the target of 22
