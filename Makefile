# schema-gauge flows: netlists, layout, tests and sign-off
VENV_PYTHON = build/venv/bin/python
PYTHON ?= $(if $(wildcard $(VENV_PYTHON)),$(VENV_PYTHON),python3)
# this tree's gauge ahead of any installed copy (signoff runs faults in a copy of the project)
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = lim_stage

.PHONY: all netlists layout tables views check-layout check-op signoff test

all: netlists layout tables signoff

# generated views land in build/ and are compared with the committed ones by signoff's rebuilt check
netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: tables FORCE
	$(PYTHON) -m gauge netlist $* --out $@

build/layout/%.tcl: tables FORCE
	$(PYTHON) -m gauge layout $* --out $@

layout: $(CELLS:%=build/gds/%.gds)

# device tables at every corner, one ngspice process a corner, all in parallel
CORNERS = tt ss_hot ff_cold sf fs
tables: $(CORNERS:%=build/tables/%.npz)

$(CORNERS:%=build/tables/%.npz) &: gauge/tables.py gauge/spice.py gauge/templates/sweep.spice.j2 gauge/kit.py
	$(PYTHON) -m gauge tables --out build/tables

build/gds/%.gds: build/layout/%.tcl layout/build.tcl
	mkdir -p build/mag build/gds
	CELL=$* TCL=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null > build/mag/$*.magic.log 2>&1 \
		|| { tail -30 build/mag/$*.magic.log; exit 1; }
	test -s $@

# the sizing tool's proof: its predictions against ngspice; misses must stand on signoff/pending
proof: tables
	$(PYTHON) -m gauge proof

# layer check of the built layouts: guard rings, common centroid, dummies (reads build/, builds nothing)
check-layout:
	$(PYTHON) -m gauge.checks.guard $(CELLS)

# mirror sizings against ngspice operating points (reads build/tables, builds nothing)
check-op:
	$(PYTHON) -m pytest -q tests/test_operating_point.py

# copy the regenerated views over the committed ones (after a change of the generators)
views: netlists $(CELLS:%=build/layout/%.tcl)
	cp $(CELLS:%=build/cells/%.spice) cells/
	cp $(CELLS:%=build/layout/%.tcl) layout/

define run_signoff
	signoff lock
	signoff run signoff/lim_amp.toml
	signoff run signoff/wurx.toml
endef

signoff: netlists layout
	$(run_signoff)

test: netlists layout tables
	$(PYTHON) -m pytest -q
	$(MAKE) check-layout
	$(MAKE) proof
	$(run_signoff)

FORCE:
