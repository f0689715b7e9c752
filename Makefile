# ==================================================================
# Makefile  Layouts, netlists, views and sign-off of PANGEM cells
# ==================================================================

PYTHON  ?= python3
PDK     ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS   := $(shell $(PYTHON) -m pangem cells)
BLOCKS  := mixer
CONFIG  := signoff/mixer.toml
JOBS    ?=
JOBFLAG := $(if $(JOBS),-j $(JOBS))
export JOBS

GDS     := $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
NETLIST := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
LEF     := $(CELLS:%=build/lef/%.lef) $(BLOCKS:%=build/lef/%.lef)
SOURCES := $(wildcard pangem/*.py pangem/primitives/*.py)
MIXER_GDS := build/gds/mixer.gds

# the cell list stands once, in the [library] of signoff/implementation.toml
ifeq ($(CELLS),)
$(error no cell list from signoff/implementation.toml)
endif

.PHONY: all gds netlist lef schematics check pex drc lvs signoff corners results analytic swap mc-cold \
        losweep settling hybrid fill cost extracted mixer-pex leak loss floorplan time-step passives pnp test clean

all: gds netlist lef

gds: $(GDS)
netlist: $(NETLIST)
lef: $(LEF)

build/gds/%.gds: cells/%/params.py $(SOURCES)
	$(PYTHON) -m pangem gds $*

# a block draws the library's cells as its parts
$(BLOCKS:%=build/gds/%.gds): $(CELLS:%=cells/%/params.py)

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/%/params.py $(SOURCES)
	$(PYTHON) -m pangem netlist $*

# the committed schematics and the swap deck are typed out by these scripts
schematics:
	$(PYTHON) cells/schematics.py
	$(PYTHON) benches/make_swap.py

build/lef/%.lef: build/gds/%.gds pangem/tcl/lef.tcl
	@mkdir -p build/lef
	CELL=$* GDS=$< LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) pangem/tcl/lef.tcl > build/lef/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no LEF for $*, see build/lef/$*.log"; exit 1; }

# the gate-resistance invariant reads the extracted netlists
check: pex
	$(PYTHON) -m pangem.checker $(CELLS)

# ------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------

# signoff writes over no netlist of its own making, so an empty or stale one is removed first
pex: all
	@for cell in $(CELLS); do \
	    netlist=build/extracted/$$cell.spice; \
	    if [ ! -s $$netlist ] || [ $$netlist -ot build/gds/$$cell.gds ]; then rm -f $$netlist; fi; \
	done
	signoff extract $(JOBFLAG) $(CONFIG) $(CELLS)

drc: all
	signoff run $(JOBFLAG) $(CONFIG) --only drc

lvs: all
	signoff run $(JOBFLAG) $(CONFIG) --only lvs

signoff: all
	signoff run $(JOBFLAG) $(CONFIG)

corners: all
	signoff run $(JOBFLAG) signoff/mixer_pvt.toml

# ------------------------------------------------------------------
# Studies on the schematic, each leaving its table under runs/
# ------------------------------------------------------------------

results: netlist
	$(PYTHON) -m pangem.study schematic

analytic: netlist
	$(PYTHON) -m pangem.study analytic

swap: netlist
	$(PYTHON) -m pangem.study swap

mc-cold: netlist
	$(PYTHON) -m pangem.study cold

losweep: netlist
	$(PYTHON) -m pangem.study losweep

settling: netlist
	$(PYTHON) -m pangem.study settling

# the extracted transconductor and quad inside the schematic mixer, against the schematic
hybrid: pex
	$(PYTHON) -m pangem.study hybrid

# the fill-in that each net's resistors add, written to runs/substrate_network.md
fill: pex
	$(PYTHON) -m pangem.study fill

# every bench once at tt on the drawn mixer's extracted netlist, written to runs/extracted_cost.md
extracted: pex $(MIXER_GDS)
	$(PYTHON) -m pangem.study extracted

# the drawn mixer's extraction, for the studies that read it
mixer-pex: pex $(MIXER_GDS)
	@if [ ! -s build/extracted/mixer.spice ] || [ build/extracted/mixer.spice -ot $(MIXER_GDS) ]; then \
	    rm -f build/extracted/mixer.spice; fi
	signoff extract $(JOBFLAG) $(CONFIG) mixer

# the drawn mixer's LO leak without mismatch, traced to its nets, written to runs/quad_leak.md
leak: mixer-pex
	$(PYTHON) -m pangem.study leak

# the extraction's gain loss, each parasitic added alone to the schematic, written to runs/gain_loss.md
loss: mixer-pex
	$(PYTHON) -m pangem.study loss

# the mixer's floorplan and layout as pictures, never committed
floorplan: $(MIXER_GDS)
	$(PYTHON) -m pangem.floorplan $(MIXER_GDS) build/doc

# each lever of the CI cost alone and together, written to runs/ci_cost.md
cost: pex
	$(PYTHON) -m pangem.study cost

time-step: pex
	$(PYTHON) -m pangem.study time-step

# the extracted resistor and MiM arrays against the kit's model, written to runs/passives.md
passives: pex
	$(PYTHON) -m pangem.passives --record

# delta-VBE and saturation currents of the extracted pnp arrays, written to runs/pnp.md
pnp: pex
	$(PYTHON) -m pangem.bipolar --record

# The whole run judges the mixer's layout, its LEF and every row on its extracted netlist.
test: pex
	$(PYTHON) -m pytest -q
	$(PYTHON) -m pangem.checker $(CELLS)
	$(PYTHON) -m pangem.passives
	$(PYTHON) -m pangem.bipolar
	signoff run $(JOBFLAG) $(CONFIG)

clean:
	rm -rf build
