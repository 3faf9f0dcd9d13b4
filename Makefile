# lepsizer build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := opamp
LAYOUTS := opamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all preflight netlist layout signoff test clean
.DELETE_ON_ERROR:

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

preflight: | $(VENV)/installed
	$(PY) -m lepsizer.kit

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym lepsizer/netlist.py lepsizer/kit.py | preflight
	$(PY) -m lepsizer.netlist $< $@

layout: $(GDS)

build/gds/%.gds: build/netlist/%.spice $(wildcard lepsizer/layout/*.py) | preflight
	$(PY) -m lepsizer.layout $* $< $@

signoff: netlist layout
	signoff run signoff/biquad.toml

test: $(VENV)/installed
	$(PY) -m pytest -q

clean:
	rm -rf build
