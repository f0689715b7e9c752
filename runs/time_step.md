# Time step and settling of the transient benches

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic.

Every bench ran on the hybrid and on the schematic at tt, ff_cold_high, ss_cold_low_rchigh, once at the reference of 1/64 of the 905 MHz period (17.27 ps) and 30 bias time constants, and once at each candidate. The step and the settling are set with `signoff sim --at tstep=... --at settle_constants=...`, and every run is checked for the longest step of its records and the settling of its deck. A candidate must agree with the reference within these limits: gain_db (0.02 dB), supply_ma (0.1 %), iip3_dbm (0.1 dB), lo_if_db (0.1 dB), p1db_dbm (0.1 dB).

The figures are read again from each run's records by the bench's own post, which accepts windows after 2 time constants or more and judges the drift left after them tone by tone. Every run must leave a drift ratio of at most 1. signoff sim takes no single sample, so isolation ran 2 samples and sample 1 is compared, with the same seed in every run.

The seven levels of a compression reference on the hybrid run past signoff's 30-minute time-out, so those three runs use build/signoff/hybrid_study/time_step.toml, which includes signoff/mixer.toml and sets patience 3. A run that signoff failed is read again only where its post ran.

The runs judged commit several commits (007a364, 2357f72 with uncommitted changes), and this report was written by `python -m pangem.study time-step --recorded`.

## 2. Differences on the hybrid

Each candidate below is the difference of a figure on the hybrid from the reference run at 1/64, 30 tau at the same corner. Gain, IIP3, isolation and P1dB are in dB and the supply current is in percent.

| Corner | figure | reference | limit | 1/16, 2 tau | 1/16, 3 tau | 1/32, 2 tau | 1/32, 3 tau |
|---|---|---|---|---|---|---|---|
| tt | gain_db | 12.779 | 0.02 | -0.004 | -0.005 | +0.000 | -0.000 |
| tt | supply_ma | 3.129 | 0.1 % | +0.064 % | +0.028 % | +0.064 % | +0.028 % |
| tt | iip3_dbm | 0.899 | 0.1 | -0.033 | -0.005 | -0.035 | -0.011 |
| tt | lo_if_db | 42.067 | 0.1 | +0.041 | +0.046 | +0.000 | +0.006 |
| tt | p1db_dbm | -8.697 | 0.1 | -0.071 | -0.068 | -0.004 | -0.001 |
| ff_cold_high | gain_db | 14.406 | 0.02 | +0.012 | +0.011 | +0.000 | +0.000 |
| ff_cold_high | supply_ma | 3.121 | 0.1 % | +0.098 % | +0.031 % | +0.097 % | +0.031 % |
| ff_cold_high | iip3_dbm | 0.635 | 0.1 | -1.171 (over) | -0.960 (over) | -0.013 | -0.044 |
| ff_cold_high | lo_if_db | 41.287 | 0.1 | +0.057 | +0.071 | -0.004 | +0.007 |
| ff_cold_high | p1db_dbm | not run | 0.1 | not run | not run | not run | not run |
| ss_cold_low_rchigh | gain_db | 14.499 | 0.02 | -0.003 | -0.003 | -0.000 | -0.001 |
| ss_cold_low_rchigh | supply_ma | 3.123 | 0.1 % | +0.080 % | +0.034 % | +0.076 % | +0.029 % |
| ss_cold_low_rchigh | iip3_dbm | -0.598 | 0.1 | -0.276 (over) | -0.258 (over) | -0.023 | -0.003 |
| ss_cold_low_rchigh | lo_if_db | 41.660 | 0.1 | +0.041 | +0.050 | +0.001 | +0.009 |
| ss_cold_low_rchigh | p1db_dbm | not run | 0.1 | not run | not run | not run | not run |

## 3. Differences on the schematic

Each candidate below is the difference of a figure on the schematic from the reference run at 1/64, 30 tau at the same corner. Gain, IIP3, isolation and P1dB are in dB and the supply current is in percent.

| Corner | figure | reference | limit | 1/16, 2 tau | 1/16, 3 tau | 1/32, 2 tau | 1/32, 3 tau |
|---|---|---|---|---|---|---|---|
| tt | gain_db | 13.042 | 0.02 | -0.031 (over) | -0.033 (over) | +0.001 | +0.000 |
| tt | supply_ma | 3.140 | 0.1 % | +0.055 % | +0.024 % | +0.051 % | +0.020 % |
| tt | iip3_dbm | 1.214 | 0.1 | fails | +0.127 (over) | -0.019 | -0.002 |
| tt | lo_if_db | 45.020 | 0.1 | +0.117 (over) | +0.096 | +0.060 | +0.039 |
| tt | p1db_dbm | -8.492 | 0.1 | -0.012 | +0.014 | +0.002 | +0.004 |
| ff_cold_high | gain_db | 14.612 | 0.02 | -0.065 (over) | -0.068 (over) | +0.002 | +0.001 |
| ff_cold_high | supply_ma | 3.099 | 0.1 % | +0.088 % | +0.030 % | +0.085 % | +0.027 % |
| ff_cold_high | iip3_dbm | 0.866 | 0.1 | fails | +0.193 (over) | +0.009 | +0.003 |
| ff_cold_high | lo_if_db | 43.684 | 0.1 | +0.125 (over) | +0.083 | +0.079 | +0.043 |
| ff_cold_high | p1db_dbm | -8.353 | 0.1 | +0.177 (over) | +0.161 (over) | -0.010 | -0.005 |
| ss_cold_low_rchigh | gain_db | 14.761 | 0.02 | -0.055 (over) | -0.054 (over) | +0.000 | -0.000 |
| ss_cold_low_rchigh | supply_ma | 3.169 | 0.1 % | +0.054 % | +0.014 % | +0.052 % | +0.012 % |
| ss_cold_low_rchigh | iip3_dbm | -0.466 | 0.1 | -0.413 (over) | -0.128 (over) | -0.007 | +0.006 |
| ss_cold_low_rchigh | lo_if_db | 44.246 | 0.1 | +0.118 (over) | +0.092 | +0.068 | +0.040 |
| ss_cold_low_rchigh | p1db_dbm | -11.534 | 0.1 | +0.017 | +0.033 | +0.000 | +0.006 |

## 4. Run time

The seconds below are per run (per sample for isolation), one core each, and include runs whose post refused the windows. A run that did not reach its post is marked failed. The machine has 8 cores, shared with other work, and its one-minute load average read 3.9 to 4.5 at the end of these runs.

| Netlist | bench | corner | 1/64, 30 tau | 1/16, 2 tau | 1/16, 3 tau | 1/32, 2 tau | 1/32, 3 tau |
|---|---|---|---|---|---|---|---|
| hybrid | conversion | tt | 505 | 12 | 18 | 24 | 27 |
| hybrid | conversion | ff_cold_high | 586 | 13 | 17 | 22 | 27 |
| hybrid | conversion | ss_cold_low_rchigh | 496 | 13 | 18 | 23 | 30 |
| hybrid | twotone | tt | 1222 | 63 | 71 | 118 | 124 |
| hybrid | twotone | ff_cold_high | 1065 | 70 | 88 | 113 | 109 |
| hybrid | twotone | ss_cold_low_rchigh | 1240 | 56 | 78 | 105 | 131 |
| hybrid | isolation | tt | 398 | 11 | 14 | 18 | 26 |
| hybrid | isolation | ff_cold_high | 395 | 11 | 15 | 18 | 24 |
| hybrid | isolation | ss_cold_low_rchigh | 444 | 12 | 16 | 21 | 28 |
| hybrid | compression | tt | 2317 | 68 | 89 | 111 | 148 |
| hybrid | compression | ff_cold_high | failed | 70 | 99 | 105 | 150 |
| hybrid | compression | ss_cold_low_rchigh | failed | 78 | 107 | 121 | 166 |
| schematic | conversion | tt | 10 | 1 | 2 | 2 | 2 |
| schematic | conversion | ff_cold_high | 10 | 1 | 1 | 1 | 1 |
| schematic | conversion | ss_cold_low_rchigh | 11 | 1 | 2 | 2 | 2 |
| schematic | twotone | tt | 21 | 3 | 3 | 3 | 3 |
| schematic | twotone | ff_cold_high | 21 | 3 | 3 | 3 | 3 |
| schematic | twotone | ss_cold_low_rchigh | 23 | 3 | 3 | 3 | 3 |
| schematic | isolation | tt | 10 | 1 | 1 | 1 | 1 |
| schematic | isolation | ff_cold_high | 10 | 1 | 1 | 1 | 1 |
| schematic | isolation | ss_cold_low_rchigh | 12 | 1 | 1 | 1 | 1 |
| schematic | compression | tt | 66 | 4 | 5 | 4 | 5 |
| schematic | compression | ff_cold_high | 66 | 4 | 6 | 4 | 5 |
| schematic | compression | ss_cold_low_rchigh | 75 | 4 | 6 | 4 | 6 |

## 5. Choice

Candidates are taken cheapest first, and the first that agrees with the reference in every figure at every corner is chosen.

On the hybrid, the candidates stand as follows: 1/16, 2 tau differs, 1/16, 3 tau differs, 1/32, 2 tau open, 1/32, 3 tau open.
No candidate that ran in full agrees everywhere, and 1/32, 2 tau and 1/32, 3 tau did not run in full, so the choice is undecided.

On the schematic, the candidates stand as follows: 1/16, 2 tau differs, 1/16, 3 tau differs, 1/32, 2 tau agrees, 1/32, 3 tau agrees.
The schematic supports a step of 1/32 of the 905 MHz period (34.53 ps) and 2 time constants of settling.

## 6. Results

The entries below missed their bounds or could not run.

- hybrid: compression at ff_cold_high did not finish: signoff sim compression on mixer_hybrid at ff_cold_high failed (exit 1): 1 of 1 runs gave no value: at ff_cold_high settle_constants=30.0 tstep=1.72652e-11, ngspice: exit code -15; see build/signoff/hybrid_study/mixer_hybrid.compression.ff_cold_high.step64.settle30/spec/compression/ff_cold_high_settle_constants_30.0_tstep_1.72652e-11/run.log Not a sign-off. Schematic of mixer; runs in build/signoff/hybrid_study/mixer_hybrid.compression.ff_cold_high.step64.settle30/spec
- hybrid: compression at ss_cold_low_rchigh did not finish: signoff sim compression on mixer_hybrid at ss_cold_low_rchigh failed (exit 1): ue: at ss_cold_low_rchigh settle_constants=30.0 tstep=1.72652e-11, ngspice: exit code -9; see build/signoff/hybrid_study/mixer_hybrid.compression.ss_cold_low_rchigh.step64.settle30/spec/compression/ss_cold_low_rchigh_settle_constants_30.0_tstep_1.72652e-11/run.log Not a sign-off. Schematic of mixer; runs in build/signoff/hybrid_study/mixer_hybrid.compression.ss_cold_low_rchigh.step64.settle30/spec
- hybrid: iip3_dbm at ff_cold_high moves -1.171 at 1/16, 2 tau
- hybrid: iip3_dbm at ff_cold_high moves -0.960 at 1/16, 3 tau
- hybrid: iip3_dbm at ss_cold_low_rchigh moves -0.276 at 1/16, 2 tau
- hybrid: iip3_dbm at ss_cold_low_rchigh moves -0.258 at 1/16, 3 tau
- hybrid: the choice is undecided, because some runs are missing
- schematic: twotone in build/signoff/hybrid_study/mixer.twotone.tt.step16.settle2/spec/twotone/tt_settle_constants_2.0_tstep_6.90608e-11: FFT floor at -18.1 dB is not 20 dB below the IM3 products
- schematic: twotone in build/signoff/hybrid_study/mixer.twotone.ff_cold_high.step16.settle2/spec/twotone/ff_cold_high_settle_constants_2.0_tstep_6.90608e-11: FFT floor at -17.4 dB is not 20 dB below the IM3 products
- schematic: gain_db at tt moves -0.031 at 1/16, 2 tau
- schematic: gain_db at tt moves -0.033 at 1/16, 3 tau
- schematic: iip3_dbm at tt moves +0.127 at 1/16, 3 tau
- schematic: lo_if_db at tt moves +0.117 at 1/16, 2 tau
- schematic: gain_db at ff_cold_high moves -0.065 at 1/16, 2 tau
- schematic: gain_db at ff_cold_high moves -0.068 at 1/16, 3 tau
- schematic: iip3_dbm at ff_cold_high moves +0.193 at 1/16, 3 tau
- schematic: lo_if_db at ff_cold_high moves +0.125 at 1/16, 2 tau
- schematic: p1db_dbm at ff_cold_high moves +0.177 at 1/16, 2 tau
- schematic: p1db_dbm at ff_cold_high moves +0.161 at 1/16, 3 tau
- schematic: gain_db at ss_cold_low_rchigh moves -0.055 at 1/16, 2 tau
- schematic: gain_db at ss_cold_low_rchigh moves -0.054 at 1/16, 3 tau
- schematic: iip3_dbm at ss_cold_low_rchigh moves -0.413 at 1/16, 2 tau
- schematic: iip3_dbm at ss_cold_low_rchigh moves -0.128 at 1/16, 3 tau
- schematic: lo_if_db at ss_cold_low_rchigh moves +0.118 at 1/16, 2 tau
