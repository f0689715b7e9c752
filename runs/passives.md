# Passive arrays against the kit's model

Run passives at commit 28282b4: `make passives`, the passives bench on the extracted netlists at tt through signoff sim.

| Figure | Cell | Extracted | Hand | Deviation | Limit | Result |
|---|---|---|---|---|---|---|
| load_ohm | load_pair | 581.42 | 577.84 | +0.62% | 5% | met |
| side_a_ohm | degen_array | 10.488 | 10.171 | +3.12% | 5% | met |
| side_b_ohm | degen_array | 10.483 | 10.171 | +3.07% | 5% | met |
| chain_ohm | degen_array | 314.59 | 305.13 | +3.10% | 5% | met |
| bias_ohm | bias_pair | 8967.5 | 8935.4 | +0.36% | 5% | met |
| sense_ohm | sense_pair | 20907 | 20893 | +0.07% | 5% | met |
| small_ohm | res_small | 1499.5 | 1478.3 | +1.43% | 5% | met |
| large_chain_ohm | res_large | 5149.9 | 5136.1 | +0.27% | 5% | met |
| large_parallel_ohm | res_large | 324.5 | 321.01 | +1.09% | 5% | met |
| couple_pf | couple_pair | 7.4461 | 7.2541 | +2.65% | 5% | met |
| decouple_pf | decouple_cap | 0.83759 | 0.81205 | +3.15% | 5% | met |
| small_pf | cap_small | 0.1088 | 0.10609 | +2.55% | 5% | met |
| large_pf | cap_large | 13.231 | 12.896 | +2.60% | 5% | met |
| chain_over_side | degen_array | 314.59 | 314.64 | -0.02% | 1% | met |
