# PANGEM

PANGEM is a Python library of SKY130 layout primitives drawn with klayout.db, and the blocks built
from them. The first block is a double-balanced Gilbert down-conversion mixer (RF 900 MHz, LO
855 MHz, IF 45 MHz, 1.8 V). The primitives drawn so far are the nfet_01v8 unit, the p-tap guard
ring, the matched nfet array, the res_high_po array, the cap_mim_m3_1 array and the pnp_05v5 array,
in twenty-one cells that pass signoff's DRC, LVS, extraction and LEF checks. Ten of them hold the
mixer's resistors and capacitors at its sizes, or one small and one large size of each passive
array, and three hold pnp_05v5 units for the bias cells of the next release. The mixer exists as
a schematic with its conversion, two-tone, static, isolation and compression benches, and as a
layout that `pangem/mixer_layout.py` draws from the library cells (`python -m pangem gds mixer`).
CI judges every row on the layout's extracted netlist, and `signoff run signoff/mixer.toml` ends
`SIGNOFF PASS`. The release is not cut while signoff/pending holds rows.

## Set-up

The package is installed first, with pytest, by `pip install -e ".[test]"`. The editable install
leaves build/ to the flow, where a plain install would write its own build/lib into it. The tools
below must be on PATH, with `PDK_ROOT` pointing at the SKY130 kit (sky130A).

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification rows |
| xschem | schematic netlists, with the kit's xschemrc |
| Magic | LEF abstracts (`make lef`), and inside signoff |
| KLayout (Python module klayout) | drawing every layout |
| ngspice, netgen | inside signoff |

Then two commands do all the set-up, from the project's root.

| Command | Does |
|---|---|
| `make` | builds the GDS, schematic netlist and LEF of every cell, and the mixer's schematic netlist, under build/ |
| `make test` | builds and extracts every cell (`signoff extract`), then runs pytest, the layout checker, the passive and pnp arrays' comparisons with the kit's model, and `signoff run signoff/mixer.toml`, which judges the drawn mixer's DRC, LVS, LEF and every row on its extracted netlist |

`signoff` and the studies use every core unless `JOBS=N` is given to make, as in `make test JOBS=2`.
`make check` runs the layout checker alone, and builds and extracts every cell first, because the
gate-resistance invariant reads the extracted netlists. An extracted netlist that is empty or older
than its GDS is removed before the extraction, since signoff writes over no file of its own making.

Other targets are `make results`, `make analytic`, `make swap`, `make mc-cold`, `make losweep` and
`make settling` (studies of the mixer schematic, each leaving its table under runs/), `make hybrid`,
`make time-step`, `make fill` and `make cost` (the extracted transconductor and quad inside the
schematic mixer: against the schematic, the step and settling of each bench, the fill-in of each
net, and the CI cost with each lever), `make extracted` (every bench once at tt on the drawn mixer's
extraction, with its CI cost), `make leak` and `make loss` (the drawn mixer's LO leak without
mismatch traced to its nets, and its gain loss with each parasitic added alone to the schematic,
both on the extraction that `make mixer-pex` writes to build/extracted/mixer.spice), `make floorplan` (pictures of the mixer's floorplan and layout in
build/doc), `make corners` (`signoff run signoff/mixer_pvt.toml`, every corner of
the specification), `make schematics` (types out the committed schematics and the swap deck from
their scripts), `make passives` and `make pnp` (the extracted resistor, MiM and pnp arrays against
the kit's model, written to runs/passives.md and runs/pnp.md), and `make drc`, `make lvs` and
`make pex`, which call signoff. `make pex` writes the R+C extraction of every cell to
build/extracted/. The list of cells stands once, under `[library]` in
signoff/implementation.toml, and `python -m pangem cells` prints it. Adding a cell is described in
the primitives datasheet (doc/primitives.rst, Section 7.1).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN`
means that everything that failed stands on the pending list, signoff/pending, which `.ci/run`
prints at its end.

## Layout of the repository

| Folder | Contents |
|---|---|
| pangem/ | the Python package: technology values, primitives, cell assembly, layout checker, analysis and studies |
| cells/CELL/ | the parameter file and xschem schematic of each cell, the schematics typed out by cells/schematics.py |
| benches/ | ngspice decks that signoff runs |
| signoff/ | configurations, the locked limits and the pending list |
| spec/ | the locked limits of the layout invariants |
| tests/ | pytest, with its own inputs in tests/cases/ |
| doc/ | the datasheets of the primitives and the mixer, and the design review table |
| runs/ | short reports of named runs, each with the commit that it judged |
