# LAPSE: the eight-NAND2 comparator from sizing to layout, and the double-tail's schematic

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# designs/xschemrc finds the kit's own xschemrc through PDK, which a new shell may lack
PDK ?= sky130A
export PDK
DESIGN := designs/nand2_comparator
TOP := nand2_comparator
SPEC := specs/$(TOP).yaml
CELLS := nand2_i01 nand2_i23 nand2_i45 nand2_i67
VIEWS := $(foreach cell,$(CELLS) $(TOP),$(DESIGN)/$(cell).sch $(DESIGN)/$(cell).sym)
COLUMN := cim_column
COLUMN_DESIGN := designs/$(COLUMN)
COLUMN_VIEWS := $(COLUMN_DESIGN)/$(COLUMN).sch $(COLUMN_DESIGN)/$(COLUMN).sym
DOUBLE_TAIL := double_tail
DOUBLE_TAIL_DESIGN := designs/$(DOUBLE_TAIL)
DOUBLE_TAIL_VIEWS := $(DOUBLE_TAIL_DESIGN)/$(DOUBLE_TAIL).sch $(DOUBLE_TAIL_DESIGN)/$(DOUBLE_TAIL).sym
TOPOLOGIES := $(wildcard lapse/topologies/*.py)

.PHONY: all venv size schematics netlist views layout test prediction model model-double-tail layout-factor characterise signoff clean

all: venv size schematics netlist layout

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

# Sizing on the equation model, refined on ngspice; it writes sizing.json, the
# schematics, symbols and benches of each comparator, and build/size/report.md (the
# double-tail's in build/size/double_tail)
size: venv
	$(PYTHON) -m lapse.cli size $(SPEC)
	$(PYTHON) -m lapse.cli size specs/$(DOUBLE_TAIL).yaml --work build/size/$(DOUBLE_TAIL)

# Schematics and symbols from the sizing
schematics: $(VIEWS) $(COLUMN_VIEWS) $(DOUBLE_TAIL_VIEWS)

$(VIEWS) &: $(DESIGN)/sizing.json lapse/render.py $(TOPOLOGIES) lapse/design.py $(wildcard templates/*.j2) $(VENV)/.installed
	$(PYTHON) -m lapse.render $(DESIGN)/sizing.json

$(DOUBLE_TAIL_VIEWS) &: $(DOUBLE_TAIL_DESIGN)/sizing.json lapse/render.py $(TOPOLOGIES) lapse/design.py $(wildcard templates/*.j2) $(VENV)/.installed
	$(PYTHON) -m lapse.render $(DOUBLE_TAIL_DESIGN)/sizing.json

$(COLUMN_VIEWS) &: $(COLUMN_DESIGN)/column.json lapse/render.py lapse/design.py templates/cim_column.sch.j2 templates/block.sym.j2 $(VENV)/.installed
	$(PYTHON) -m lapse.render --column $(COLUMN_DESIGN)/column.json

# xschem needs its user folder, which an empty HOME lacks. The path comments are
# dropped so that the netlist does not depend on where the clone sits.
netlist: build/netlist/$(TOP).spice build/netlist/$(COLUMN).spice build/netlist/$(DOUBLE_TAIL).spice

define xschem_netlist
	mkdir -p $(HOME)/.xschem build/xschem
	xschem --rcfile designs/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1' \
		-o build/xschem $<
	test -s build/xschem/$(notdir $@)
	mkdir -p build/netlist
	sed -e '/^\*\* s[cy][hm]_path:/d' build/xschem/$(notdir $@) > $@
endef

build/netlist/$(TOP).spice: $(DESIGN)/$(TOP).sch $(VIEWS) designs/xschemrc
	$(xschem_netlist)

build/netlist/$(COLUMN).spice: $(COLUMN_DESIGN)/$(COLUMN).sch $(COLUMN_VIEWS) designs/xschemrc
	$(xschem_netlist)

# The double-tail has no sign-off yet, so its committed netlist is written here, where
# CI's diff check sees it.
build/netlist/$(DOUBLE_TAIL).spice: $(DOUBLE_TAIL_DESIGN)/$(DOUBLE_TAIL).sch $(DOUBLE_TAIL_VIEWS) designs/xschemrc
	$(xschem_netlist)
	cp $@ $(DOUBLE_TAIL_DESIGN)/$(DOUBLE_TAIL).spice

# Committed copies of the netlists, which sign-off compares with the rebuilt ones
views: netlist
	cp build/netlist/$(TOP).spice $(DESIGN)/$(TOP).spice
	cp build/netlist/$(COLUMN).spice $(COLUMN_DESIGN)/$(COLUMN).spice

# Magic layout and GDS
layout: build/layout/$(TOP).gds build/layout/cim_column.gds

build/layout/$(TOP).gds: $(DESIGN)/sizing.json $(filter-out layout/cim_column.tcl,$(wildcard layout/*.tcl))
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(TOP).tcl </dev/null
	test -s $@

# The comparator's generator empties build/layout, so the column is drawn after it
build/layout/cim_column.gds: designs/cim_column/column.json layout/cim_column.tcl layout/draw.tcl \
		layout/sizing.tcl \
		| build/layout/$(TOP).gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cim_column.tcl </dev/null
	test -s $@

test: venv
	$(PYTHON) -m pytest -q tests

# Equation model: its test against ngspice, and its figures at every locked corner
prediction: venv
	$(PYTHON) -m pytest -q tests/test_prediction.py tests/test_prediction_double_tail.py

model: venv
	$(PYTHON) -m lapse.cli model $(SPEC) $(DESIGN)/sizing.json

model-double-tail: venv
	$(PYTHON) -m lapse.cli model specs/$(DOUBLE_TAIL).yaml $(DOUBLE_TAIL_DESIGN)/sizing.json

# Sign-off over schematic figures, from the last sign-off run of the committed sizing
layout-factor: venv
	$(PYTHON) -m lapse.cli layout-factor $(SPEC) $(DESIGN)/sizing.json \
		build/signoff/$(TOP)/spec/values.csv --out $(DESIGN)/layout_factor.json \
		--origin "the sign-off run in build/signoff/$(TOP)"

# Device constants of the model, from single-device ngspice runs (about 2 minutes)
characterise: venv
	$(PYTHON) -m lapse.kit.characterise lapse/kit/sky130_devices.json

signoff: all
	signoff run signoff/$(TOP).toml
	signoff run signoff/$(DOUBLE_TAIL).toml

clean:
	rm -rf build
