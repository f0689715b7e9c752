# Time step and settling of the transient benches

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic.

Every bench ran on the hybrid and on the schematic at tt, ff_cold_high, ss_cold_low_rchigh, once at the reference of 1/64 of the 905 MHz period (17.27 ps) and 30 bias time constants, and once at each candidate. The step and the settling are set with `signoff sim --at tstep=... --at settle_constants=...`, and every run is checked for the longest step of its records and the settling of its deck. A candidate must agree with the reference within these limits: conversion gain_db (0.02 dB), conversion supply_ma (0.1 %), balanced gain_db (0.02 dB), twotone iip3_dbm (0.1 dB), isolation lo_if_db (0.1 dB), compression p1db_dbm (0.1 dB).

The figures are read again from each run's records by the bench's own post, which accepts windows after 2 time constants or more and judges the drift left after them tone by tone. Every run must leave a drift ratio of at most 1. signoff sim takes no single sample, so isolation ran 2 samples and sample 1 is compared, with the same seed in every run.

The seven levels of a compression reference on the hybrid run past signoff's 30-minute time-out, so those three runs use build/signoff/hybrid_study/time_step.toml, which includes signoff/mixer.toml and sets patience 3. A run that signoff failed is read again only where its post ran. With --missing, only the runs whose record is missing or never reached its post run again, and the rest are read from their records.

The runs judged commit several commits (007a364, 2357f72 with uncommitted changes, 6c05298 with uncommitted changes), and this report was written by `python -m pangem.study time-step --missing`.

## 2. Differences on the hybrid

Each candidate below is the difference of a figure on the hybrid from the reference run at 1/64, 30 tau at the same corner. Gain, IIP3, isolation and P1dB are in dB and the supply current is in percent.

| Corner | bench | figure | reference | limit | 1/16, 2 tau | 1/16, 3 tau | 1/32, 2 tau | 1/32, 3 tau |
|---|---|---|---|---|---|---|---|---|
| tt | conversion | gain_db | 12.779 | 0.02 | -0.004 | -0.005 | +0.000 | -0.000 |
| tt | conversion | supply_ma | 3.129 | 0.1 % | +0.064 % | +0.028 % | +0.064 % | +0.028 % |
| tt | balanced | gain_db | 12.788 | 0.02 | -0.004 | -0.004 | +0.000 | -0.000 |
| tt | twotone | iip3_dbm | 0.899 | 0.1 | -0.033 | -0.005 | -0.035 | -0.011 |
| tt | isolation | lo_if_db | 42.067 | 0.1 | +0.041 | +0.046 | +0.000 | +0.006 |
| tt | compression | p1db_dbm | -8.697 | 0.1 | -0.071 | -0.068 | -0.004 | -0.001 |
| ff_cold_high | conversion | gain_db | 14.406 | 0.02 | +0.012 | +0.011 | +0.000 | +0.000 |
| ff_cold_high | conversion | supply_ma | 3.121 | 0.1 % | +0.098 % | +0.031 % | +0.097 % | +0.031 % |
| ff_cold_high | balanced | gain_db | 14.416 | 0.02 | +0.013 | +0.011 | +0.000 | +0.000 |
| ff_cold_high | twotone | iip3_dbm | 0.635 | 0.1 | -1.171 (over) | -0.960 (over) | -0.013 | -0.044 |
| ff_cold_high | isolation | lo_if_db | 41.287 | 0.1 | +0.057 | +0.071 | -0.004 | +0.007 |
| ff_cold_high | compression | p1db_dbm | -8.653 | 0.1 | -0.143 (over) | -0.141 (over) | -0.002 | -0.004 |
| ss_cold_low_rchigh | conversion | gain_db | 14.499 | 0.02 | -0.003 | -0.003 | -0.000 | -0.001 |
| ss_cold_low_rchigh | conversion | supply_ma | 3.123 | 0.1 % | +0.080 % | +0.034 % | +0.076 % | +0.029 % |
| ss_cold_low_rchigh | balanced | gain_db | 14.505 | 0.02 | -0.005 | -0.005 | -0.000 | -0.001 |
| ss_cold_low_rchigh | twotone | iip3_dbm | -0.598 | 0.1 | -0.276 (over) | -0.258 (over) | -0.023 | -0.003 |
| ss_cold_low_rchigh | isolation | lo_if_db | 41.660 | 0.1 | +0.041 | +0.050 | +0.001 | +0.009 |
| ss_cold_low_rchigh | compression | p1db_dbm | -11.231 | 0.1 | +0.002 | +0.008 | -0.004 | +0.002 |

## 3. Differences on the schematic

Each candidate below is the difference of a figure on the schematic from the reference run at 1/64, 30 tau at the same corner. Gain, IIP3, isolation and P1dB are in dB and the supply current is in percent.

| Corner | bench | figure | reference | limit | 1/16, 2 tau | 1/16, 3 tau | 1/32, 2 tau | 1/32, 3 tau |
|---|---|---|---|---|---|---|---|---|
| tt | conversion | gain_db | 13.042 | 0.02 | -0.031 (over) | -0.033 (over) | +0.001 | +0.000 |
| tt | conversion | supply_ma | 3.140 | 0.1 % | +0.055 % | +0.024 % | +0.051 % | +0.020 % |
| tt | balanced | gain_db | 13.044 | 0.02 | -0.029 (over) | -0.031 (over) | +0.001 | +0.000 |
| tt | twotone | iip3_dbm | 1.214 | 0.1 | fails | +0.127 (over) | -0.019 | -0.002 |
| tt | isolation | lo_if_db | 45.020 | 0.1 | +0.117 (over) | +0.096 | +0.060 | +0.039 |
| tt | compression | p1db_dbm | -8.492 | 0.1 | -0.012 | +0.014 | +0.002 | +0.004 |
| ff_cold_high | conversion | gain_db | 14.612 | 0.02 | -0.065 (over) | -0.068 (over) | +0.002 | +0.001 |
| ff_cold_high | conversion | supply_ma | 3.099 | 0.1 % | +0.088 % | +0.030 % | +0.085 % | +0.027 % |
| ff_cold_high | balanced | gain_db | 14.614 | 0.02 | -0.065 (over) | -0.067 (over) | +0.002 | +0.001 |
| ff_cold_high | twotone | iip3_dbm | 0.866 | 0.1 | fails | +0.193 (over) | +0.009 | +0.003 |
| ff_cold_high | isolation | lo_if_db | 43.684 | 0.1 | +0.125 (over) | +0.083 | +0.079 | +0.043 |
| ff_cold_high | compression | p1db_dbm | -8.353 | 0.1 | +0.177 (over) | +0.161 (over) | -0.010 | -0.005 |
| ss_cold_low_rchigh | conversion | gain_db | 14.761 | 0.02 | -0.055 (over) | -0.054 (over) | +0.000 | -0.000 |
| ss_cold_low_rchigh | conversion | supply_ma | 3.169 | 0.1 % | +0.054 % | +0.014 % | +0.052 % | +0.012 % |
| ss_cold_low_rchigh | balanced | gain_db | 14.763 | 0.02 | -0.056 (over) | -0.055 (over) | +0.000 | -0.000 |
| ss_cold_low_rchigh | twotone | iip3_dbm | -0.466 | 0.1 | -0.413 (over) | -0.128 (over) | -0.007 | +0.006 |
| ss_cold_low_rchigh | isolation | lo_if_db | 44.246 | 0.1 | +0.118 (over) | +0.092 | +0.068 | +0.040 |
| ss_cold_low_rchigh | compression | p1db_dbm | -11.534 | 0.1 | +0.017 | +0.033 | +0.000 | +0.006 |

## 4. Run time

The seconds below are per run (per sample for isolation), one core each, and include runs whose post refused the windows. A run that did not reach its post is marked failed. The machine has 8 cores, shared with other work, and its one-minute load average read 2.0 to 5.4 at the end of these runs.

| Netlist | bench | corner | 1/64, 30 tau | 1/16, 2 tau | 1/16, 3 tau | 1/32, 2 tau | 1/32, 3 tau |
|---|---|---|---|---|---|---|---|
| hybrid | conversion | tt | 505 | 12 | 18 | 24 | 27 |
| hybrid | conversion | ff_cold_high | 586 | 13 | 17 | 22 | 27 |
| hybrid | conversion | ss_cold_low_rchigh | 496 | 13 | 18 | 23 | 30 |
| hybrid | balanced | tt | 492 | 14 | 20 | 31 | 39 |
| hybrid | balanced | ff_cold_high | 491 | 16 | 23 | 31 | 43 |
| hybrid | balanced | ss_cold_low_rchigh | 593 | 14 | 20 | 29 | 39 |
| hybrid | twotone | tt | 1222 | 63 | 71 | 118 | 124 |
| hybrid | twotone | ff_cold_high | 1065 | 70 | 88 | 113 | 109 |
| hybrid | twotone | ss_cold_low_rchigh | 1240 | 56 | 78 | 105 | 131 |
| hybrid | isolation | tt | 398 | 11 | 14 | 18 | 26 |
| hybrid | isolation | ff_cold_high | 395 | 11 | 15 | 18 | 24 |
| hybrid | isolation | ss_cold_low_rchigh | 444 | 12 | 16 | 21 | 28 |
| hybrid | compression | tt | 2317 | 68 | 89 | 111 | 148 |
| hybrid | compression | ff_cold_high | 2907 | 70 | 99 | 105 | 150 |
| hybrid | compression | ss_cold_low_rchigh | 3442 | 78 | 107 | 121 | 166 |
| schematic | conversion | tt | 10 | 1 | 2 | 2 | 2 |
| schematic | conversion | ff_cold_high | 10 | 1 | 1 | 1 | 1 |
| schematic | conversion | ss_cold_low_rchigh | 11 | 1 | 2 | 2 | 2 |
| schematic | balanced | tt | 14 | 2 | 2 | 2 | 3 |
| schematic | balanced | ff_cold_high | 19 | 2 | 2 | 2 | 2 |
| schematic | balanced | ss_cold_low_rchigh | 21 | 3 | 3 | 2 | 3 |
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

Candidates are taken cheapest first, bench by bench, and the first that agrees with the reference in every figure of the bench at every corner is chosen. A choice is provisional where a cheaper candidate did not run in full, and undecided where no candidate that ran in full agrees and some did not run.

| Bench | hybrid | schematic |
|---|---|---|
| conversion | 1/16, 2 tau | 1/32, 2 tau |
| balanced | 1/16, 2 tau | 1/32, 2 tau |
| twotone | 1/32, 2 tau | 1/32, 2 tau |
| isolation | 1/16, 2 tau | 1/16, 3 tau |
| compression | 1/32, 2 tau | 1/32, 2 tau |

## 6. Results

The entries below missed their bounds or could not run.

- hybrid: twotone iip3_dbm at ff_cold_high moves -1.171 at 1/16, 2 tau
- hybrid: twotone iip3_dbm at ff_cold_high moves -0.960 at 1/16, 3 tau
- hybrid: compression p1db_dbm at ff_cold_high moves -0.143 at 1/16, 2 tau
- hybrid: compression p1db_dbm at ff_cold_high moves -0.141 at 1/16, 3 tau
- hybrid: twotone iip3_dbm at ss_cold_low_rchigh moves -0.276 at 1/16, 2 tau
- hybrid: twotone iip3_dbm at ss_cold_low_rchigh moves -0.258 at 1/16, 3 tau
- schematic: twotone in build/signoff/hybrid_study/mixer.twotone.tt.step16.settle2/spec/twotone/tt_settle_constants_2.0_tstep_6.90608e-11: FFT floor at -18.1 dB is not 20 dB below the IM3 products
- schematic: twotone in build/signoff/hybrid_study/mixer.twotone.ff_cold_high.step16.settle2/spec/twotone/ff_cold_high_settle_constants_2.0_tstep_6.90608e-11: FFT floor at -17.4 dB is not 20 dB below the IM3 products
- schematic: conversion gain_db at tt moves -0.031 at 1/16, 2 tau
- schematic: conversion gain_db at tt moves -0.033 at 1/16, 3 tau
- schematic: balanced gain_db at tt moves -0.029 at 1/16, 2 tau
- schematic: balanced gain_db at tt moves -0.031 at 1/16, 3 tau
- schematic: twotone iip3_dbm at tt moves +0.127 at 1/16, 3 tau
- schematic: isolation lo_if_db at tt moves +0.117 at 1/16, 2 tau
- schematic: conversion gain_db at ff_cold_high moves -0.065 at 1/16, 2 tau
- schematic: conversion gain_db at ff_cold_high moves -0.068 at 1/16, 3 tau
- schematic: balanced gain_db at ff_cold_high moves -0.065 at 1/16, 2 tau
- schematic: balanced gain_db at ff_cold_high moves -0.067 at 1/16, 3 tau
- schematic: twotone iip3_dbm at ff_cold_high moves +0.193 at 1/16, 3 tau
- schematic: isolation lo_if_db at ff_cold_high moves +0.125 at 1/16, 2 tau
- schematic: compression p1db_dbm at ff_cold_high moves +0.177 at 1/16, 2 tau
- schematic: compression p1db_dbm at ff_cold_high moves +0.161 at 1/16, 3 tau
- schematic: conversion gain_db at ss_cold_low_rchigh moves -0.055 at 1/16, 2 tau
- schematic: conversion gain_db at ss_cold_low_rchigh moves -0.054 at 1/16, 3 tau
- schematic: balanced gain_db at ss_cold_low_rchigh moves -0.056 at 1/16, 2 tau
- schematic: balanced gain_db at ss_cold_low_rchigh moves -0.055 at 1/16, 3 tau
- schematic: twotone iip3_dbm at ss_cold_low_rchigh moves -0.413 at 1/16, 2 tau
- schematic: twotone iip3_dbm at ss_cold_low_rchigh moves -0.128 at 1/16, 3 tau
- schematic: isolation lo_if_db at ss_cold_low_rchigh moves +0.118 at 1/16, 2 tau
