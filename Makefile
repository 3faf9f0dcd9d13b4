# lepsizer build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# cells with a schematic in xschem/ and a netlist in build/netlist/
CELLS := opamp bias biquad
LAYOUTS := opamp bias biquad
SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all preflight schematics netlist layout rules signoff study crossings test clean
.DELETE_ON_ERROR:

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

preflight: | $(VENV)/installed
	$(PY) -m lepsizer.kit

# the biquad's sizing simulates the op-amp and bias schematics
build/sizing.json: $(wildcard lepsizer/*.py) $(wildcard data/gmid/*.csv) $(wildcard targets/*.toml) \
		xschem/opamp.sch xschem/opamp.sym xschem/bias.sch xschem/bias.sym | preflight
	$(PY) -m lepsizer.cli size --output $@

# one run writes the copy of every schematic and symbol
$(SCHEMATICS) &: build/sizing.json $(wildcard xschem/*.sch xschem/*.sym) | preflight
	$(PY) -m lepsizer.cli annotate --sizing $< --output build/xschem

# design time only, never in CI: the sized values into the committed schematics
schematics: $(SCHEMATICS)
	for file in build/xschem/*.sch; do cmp -s $$file xschem/$${file##*/} || cp $$file xschem/; done

netlist: $(NETLISTS)

build/netlist/%.spice: build/xschem/%.sch lepsizer/netlist.py lepsizer/kit.py | preflight
	$(PY) -m lepsizer.netlist $< $@

layout: $(GDS)

build/gds/%.gds: build/netlist/%.spice $(wildcard lepsizer/layout/*.py) | preflight
	$(PY) -m lepsizer.layout $* $< $@

# own layout rules and kit-rule margins on every built layout
rules: $(GDS)
	$(PY) -m lepsizer.rules all $(GDS)

signoff: netlist layout rules
	signoff run signoff/biquad.toml

# outside CI: the Monte Carlo study on the extracted netlists of a fresh sign-off run, into build/study/
study: signoff
	$(PY) -m lepsizer.study

# outside CI: each block's shortest benches at the crossings of the specification's ranges, into build/crossings/
crossings: signoff
	$(PY) -m lepsizer.crossings

test: $(VENV)/installed
	$(PY) -m pytest -q

clean:
	rm -rf build
