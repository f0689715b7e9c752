# Fill-in of the extracted networks

## 1. Design

The hybrid mixer is the schematic mixer with M1, M2 and MREF replaced by one instance of the extracted gm_pair and M3 to M6 by one instance of the extracted lo_quad, both with R and C parasitics (`python -m pangem.hybrid`, written to build/netlist/mixer_hybrid.spice). The loads, degeneration, coupling, bias and wiring of the mixer remain schematic.

Magic's netlist is shorted here only to find which nets carry the fill-in. No shorted copy is simulated for a figure.

The runs judged commit 6c05298 with uncommitted changes, and this report was written by `python -m pangem.study fill`.

## 2. Fill-in by net

Each case shorts the resistors of one net in a copy of the extracted subcircuits and runs the conversion bench at tt once. Equations and fill-ins are ngspice's own (`rusage all`), and the transient seconds are its analysis time on one core.

| Case | resistors shorted | equations | fill-ins | fill-ins against none | transient (s) |
|---|---|---|---|---|---|
| none | 0 | 1251 | 17005 | +0.0% | 11.21 |
| dr in gm_pair | 8 | 1246 | 17158 | +0.9% | 10.96 |
| sr in gm_pair | 10 | 1245 | 17151 | +0.9% | 12.30 |
| gr in gm_pair | 1 | 1250 | 16574 | -2.5% | 9.26 |
| da in gm_pair | 88 | 1205 | 15161 | -10.8% | 8.69 |
| db in gm_pair | 82 | 1205 | 14809 | -12.9% | 12.31 |
| sa in gm_pair | 109 | 1191 | 15081 | -11.3% | 8.94 |
| ga in gm_pair | 510 | 1188 | 14002 | -17.7% | 8.20 |
| sb in gm_pair | 106 | 1193 | 15251 | -10.3% | 10.00 |
| gb in gm_pair | 462 | 1200 | 14206 | -16.5% | 10.39 |
| vss in gm_pair | 809 | 1183 | 9317 | -45.2% | 9.19 |
| if_n in lo_quad | 33 | 1229 | 16437 | -3.3% | 9.35 |
| if_p in lo_quad | 33 | 1229 | 16527 | -2.8% | 8.97 |
| x2 in lo_quad | 47 | 1224 | 15836 | -6.9% | 8.58 |
| x1 in lo_quad | 44 | 1224 | 15774 | -7.2% | 7.74 |
| lo_n in lo_quad | 99 | 1227 | 15935 | -6.3% | 9.34 |
| lo_p in lo_quad | 89 | 1227 | 15935 | -6.3% | 11.22 |
| vss in lo_quad | 700 | 1189 | 13967 | -17.9% | 9.20 |
| vss in both | 1509 | 1121 | 6523 | -61.6% | 6.99 |
| every resistor | 3230 | 639 | 625 | -96.3% | 3.45 |

## 3. Results

Every entry met its bound.
