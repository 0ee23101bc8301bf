# schema-gauge flows: netlists, layout, tests and sign-off
# the project's own venv, made by the first make that needs it; the stamp's name follows
# pyproject.toml's contents, so a changed dependency list makes a new one and a copy of the
# tree with its build (signoff's faults) finds its venv in place whatever the file times
BASE_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
VENV_STAMP = $(VENV)/.installed-$(shell cksum < pyproject.toml | cut -d' ' -f1)
# this tree's gauge ahead of any installed copy (signoff runs faults in a copy of the project)
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# every generated schematic; the cells with a layout so far
CELLS = lim_stage s1_stage offset_loop lim_bias lim_amp
LAYOUT_CELLS = lim_stage s1_stage offset_loop lim_bias lim_amp

.PHONY: all venv netlists schematics layout tables views check-layout check-op predict proof signoff test

# a recipe that fails leaves no target behind
.DELETE_ON_ERROR:

all: netlists layout tables signoff

venv: $(VENV_STAMP)

$(VENV_STAMP):
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# generated views land in build/ and are compared with the committed ones by signoff's rebuilt check
netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: tables FORCE
	rm -f $@
	$(PYTHON) -m gauge netlist $* --out $@

# the committed schematics regenerated in place, from build/tables (a fault's build: a patched
# template or sizing shows up in the cell that signoff simulates)
schematics: | $(VENV_STAMP)
	for cell in $(CELLS); do $(PYTHON) -m gauge netlist $$cell --out cells/$$cell.spice || exit 1; done

# a layout script that cannot be written takes the views built from the old one with it
build/layout/%.tcl: tables FORCE
	rm -f $@ build/gds/$*.gds build/mag/$*.mag
	$(PYTHON) -m gauge layout $* --out $@

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# device tables at every corner, one ngspice process a corner, all in parallel
CORNERS = tt ss_hot ff_cold sf fs
tables: $(CORNERS:%=build/tables/%.npz)

$(CORNERS:%=build/tables/%.npz) &: gauge/tables.py gauge/spice.py gauge/templates/sweep.spice.j2 gauge/kit.py | $(VENV_STAMP)
	$(PYTHON) -m gauge tables --out build/tables

# a failed build must leave no view that a later check could judge: the old ones go first,
# and layout/build.tcl removes what it wrote when it fails
build/gds/%.gds: build/layout/%.tcl layout/build.tcl
	rm -f $@ build/mag/$*.mag
	mkdir -p build/mag build/gds
	CELL=$* TCL=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null > build/mag/$*.magic.log 2>&1 \
		|| { tail -30 build/mag/$*.magic.log; rm -f $@ build/mag/$*.mag; exit 1; }
	test -s $@ && test -s build/mag/$*.mag

# lim_amp's top cell places its parts' built views (build/mag)
build/gds/lim_amp.gds: build/gds/lim_stage.gds build/gds/s1_stage.gds build/gds/offset_loop.gds build/gds/lim_bias.gds

# lim_amp's predicted figures at every corner (the document compares them with the benches)
predict: tables | $(VENV_STAMP)
	$(PYTHON) -m gauge predict

# lim_amp's hand-calculation and leakage runs (the lim_amp page's figures): the decks of doc/runs/lim_amp
# on the committed cells, three ngspice processes at a time, into build/lim_amp_hand
lim-amp-hand: tables | $(VENV_STAMP)
	$(PYTHON) doc/runs/lim_amp/run.py --out build/lim_amp_hand

# the sizing tool's proof: its predictions against ngspice; misses must stand on signoff/pending
proof: tables | $(VENV_STAMP)
	$(PYTHON) -m gauge proof

# layer check of the built layouts: guard rings, common centroid, dummies (reads build/, builds nothing)
check-layout: | $(VENV_STAMP)
	$(PYTHON) -m gauge.checks.guard $(LAYOUT_CELLS)

# mirror sizings against ngspice operating points (reads build/tables, builds nothing)
check-op: | $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests/test_operating_point.py

# copy the regenerated views over the committed ones (after a change of the generators)
views: netlists $(LAYOUT_CELLS:%=build/layout/%.tcl)
	cp $(CELLS:%=build/cells/%.spice) cells/
	cp $(LAYOUT_CELLS:%=build/layout/%.tcl) layout/

define run_signoff
	signoff lock
	signoff run signoff/lim_amp.toml
	signoff run signoff/wurx.toml
endef

signoff: netlists layout | $(VENV_STAMP)
	$(run_signoff)

test: netlists layout tables | $(VENV_STAMP)
	$(PYTHON) -m pytest -q
	$(MAKE) check-layout
	$(MAKE) proof
	$(run_signoff)

FORCE:
