# pukeko-shaper: netlists, layouts and bench decks from the committed sizes, then sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIZES := design/scsr_dac.sizes.json
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
TEMPLATES := $(wildcard pukeko_shaper/templates/*.j2)

.PHONY: all install netlists layout benches size test signoff check clean

all: netlists layout benches

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# netlists
NETLISTS := build/netlist/scsr_core.spice build/bench/core_bench.spice build/netlist/scsr_ctrl.spice build/bench/phases_bench.spice \
	build/netlist/scsr_dac.spice build/bench/pulse_bench.spice

netlists: $(NETLISTS)

$(NETLISTS) &: $(SIZES) pukeko_shaper/netlist.py $(TEMPLATES) $(VENV)/installed
	$(PY) -m pukeko_shaper.netlist $(SIZES) build

# layouts
layout: build/layout/scsr_core.gds build/layout/mim_unit.spice build/layout/scsr_ctrl.gds build/layout/scsr_dac.gds

build/layout/scsr_core.gds: layout/scsr_core.tcl layout/drawing.tcl $(SIZES)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/scsr_core.tcl </dev/null

build/layout/scsr_ctrl.gds: layout/scsr_ctrl.tcl layout/drawing.tcl build/netlist/scsr_ctrl.spice build/layout/scsr_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/scsr_ctrl.tcl </dev/null

build/layout/scsr_dac.gds: layout/scsr_dac.tcl layout/drawing.tcl build/layout/scsr_core.gds build/layout/scsr_ctrl.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/scsr_dac.tcl </dev/null

# one MIM unit as the core draws it, extracted alone for the plane-order overcount
build/layout/mim_unit.spice: layout/mim_unit.tcl layout/scsr_core.tcl layout/drawing.tcl $(SIZES)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mim_unit.tcl </dev/null

# bench decks, written by xschem
benches: build/xschem/core_tb.spice build/xschem/phases_tb.spice build/xschem/pulse_tb.spice

# xschem exits without a netlist where HOME has no .xschem folder
build/xschem/core_tb.spice: xschem/core_tb.sch xschem/scsr_core.sym
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" -o build/xschem xschem/core_tb.sch
	test -s $@

build/xschem/phases_tb.spice: xschem/phases_tb.sch xschem/scsr_ctrl.sym
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" -o build/xschem xschem/phases_tb.sch
	test -s $@

build/xschem/pulse_tb.spice: xschem/pulse_tb.sch xschem/scsr_dac.sym
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" -o build/xschem xschem/pulse_tb.sch
	test -s $@

# the analytic first pass; its result is committed
size: $(VENV)/installed
	$(PY) -m pukeko_shaper.cli size

# each stage prints its wall time
define timed
@start=$$(date +%s); $(2); code=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$code
endef

test: all
	$(call timed,pytest,$(PY) -m pytest -q)

signoff: all
	$(call timed,signoff,signoff run signoff/scsr_dac.toml; code=$$?; echo "signoff/pending:"; cat signoff/pending; (exit $$code))

check:
	$(call timed,netlists,$(MAKE) --no-print-directory netlists)
	$(call timed,layout,$(MAKE) --no-print-directory layout)
	$(call timed,benches,$(MAKE) --no-print-directory benches)
	@$(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
