# Time step of the transient benches

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic.

The benches take their longest time step from the bench parameter tstep. The coarser step is set with `signoff sim --at tstep=...`, and signoff writes that value after the bench parameters, where it takes effect. The coarser step is allowed only where conversion gain (0.02 dB), IIP3 (0.2 dB) and isolation (0.2 dB) agree at all three corners. signoff sim takes no single sample, so isolation ran 2 samples at each step and sample 1 (seed 1 at both) is compared.

The runs judged commit b8fa4a7 with uncommitted changes, and this report was written by `python -m pangem.study time-step --recorded`.

## 2. Figures at both steps

Each pair below ran on the hybrid at tstep 17.27 ps (1/64 of a 905 MHz period) and at 34.53 ps (1/32). The step is the longest one of the run's record, and isolation is sample 1 at both. Seconds are per run, one core each. The machine has 8 cores, shared with other work, and its one-minute load average read 2.0 to 3.8 at the end of the 3 of 18 runs that recorded it.

| Corner | figure | 1/64 | 1/32 | difference | limit | agree | 1/64 (s) | 1/32 (s) |
|---|---|---|---|---|---|---|---|---|
| tt | gain_db | 12.790 | 12.789 | -0.001 | 0.02 | yes | 265.4 | 150.7 |
| tt | iip3_dbm | 0.892 | 0.882 | -0.011 | 0.2 | yes | 515.5 | 292.1 |
| tt | lo_if_db | 42.056 | 42.067 | +0.011 | 0.2 | yes | 90.0 | 55.0 |
| ff_cold_high | gain_db | 14.418 | 14.417 | -0.001 | 0.02 | yes | 270.4 | 146.3 |
| ff_cold_high | iip3_dbm | 0.627 | 0.584 | -0.043 | 0.2 | yes | 506.1 | 315.4 |
| ff_cold_high | lo_if_db | 41.273 | 41.286 | +0.013 | 0.2 | yes | 113.5 | 55.8 |
| ss_cold_low_rchigh | gain_db | 14.511 | 14.510 | -0.001 | 0.02 | yes | 294.5 | 176.9 |
| ss_cold_low_rchigh | iip3_dbm | -0.601 | -0.610 | -0.009 | 0.2 | yes | 589.9 | 330.1 |
| ss_cold_low_rchigh | lo_if_db | 41.647 | 41.661 | +0.014 | 0.2 | yes | 104.6 | 61.6 |

## 3. Verdict

The coarser step agrees in every pair, so it is allowed for conversion, twotone and isolation. Compression, drift and swap were not run at it and keep the present step.

## 4. Results

Every entry met its bound.
