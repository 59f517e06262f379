# cowgm and its signed-off blocks

PYTHON ?= $(or $(shell command -v python3.11 2>/dev/null),python3)
VENV := .venv
BIN := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk

CELLS := gmc_ota
COWGM := $(BIN)/python -m cowgm
LIMITS := signoff/gmc_lpf.limits.toml

.PHONY: all setup models views layout test clean

all: models views layout

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --editable '.[test]'
	touch $@

# model cards of the specification's corners
models: setup build/models/.fitted

build/models/.fitted: $(LIMITS) cowgm/fit.py cowgm/spice.py cowgm/corner.py cowgm/model.py | setup
	$(COWGM) fit --limits $(LIMITS) --out build/models --runs build/fit
	touch $@

# generated schematics are committed; the rebuilt copies in build/ are compared with them
views: setup $(foreach cell,$(CELLS),build/schematic/$(cell).spice build/xschem/$(cell).sch build/xschem/$(cell).sym)

xschem/gmc_ota.sch xschem/gmc_ota.sym &: design/gmc_ota.toml cowgm/schematic.py cowgm/circuit.py | setup
	$(COWGM) schematic design/gmc_ota.toml --out xschem

build/xschem/%.sch build/xschem/%.sym &: design/%.toml cowgm/schematic.py cowgm/circuit.py | setup
	$(COWGM) schematic $< --out build/xschem

build/schematic/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	xschem/netlist.sh $* build/schematic

layout: setup $(foreach cell,$(CELLS),build/gds/$(cell).gds)

build/gds/%.gds: design/%.toml cowgm/layout.py cowgm/circuit.py cowgm/sizes.py | setup
	$(COWGM) layout $<

test: all
	$(BIN)/python -m pytest -q
	signoff run signoff/gmc_lpf.toml

clean:
	rm -rf build
