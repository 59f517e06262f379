# cowgm and its signed-off blocks

PYTHON ?= $(or $(shell command -v python3.11 2>/dev/null),python3)
VENV := .venv
BIN := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk

CELLS := gmc_ota gmc_lpf
SIZING := design/gmc_lpf/sizing.json
COWGM := $(BIN)/python -m cowgm
LIMITS := signoff/gmc_lpf.limits.toml
DESIGN := design/gmc_lpf.toml

.PHONY: all setup models views layout benches test open clean unit-capacitance datasheet

all: models views layout

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --editable '.[test]'
	touch $@

# model cards of the sizing corners: the specification's and the design file's own
models: setup build/models/.fitted

build/models/.fitted: $(DESIGN) $(LIMITS) cowgm/fit.py cowgm/spice.py cowgm/corner.py cowgm/model.py | setup
	$(COWGM) fit --design $(DESIGN) --out build/models --runs build/fit
	touch $@

# the sizing is committed, and a rebuild must write the same bytes
SIZED := $(addprefix design/gmc_lpf/,sizing.json prediction.json search.svg)
SIZER := $(DESIGN) $(LIMITS) build/models/.fitted cowgm/size.py cowgm/card.py cowgm/model.py cowgm/kit.py

$(SIZED) &: $(SIZER) | setup
	$(COWGM) size $(DESIGN) --out design/gmc_lpf

$(addprefix build/,$(SIZED)) &: $(SIZER) | setup
	$(COWGM) size $(DESIGN) --out build/design/gmc_lpf

# generated schematics and netlist are committed; the rebuilt copies in build/ are compared with them
SCHEMATICS := $(foreach cell,$(CELLS),$(cell).sch $(cell).sym)
SCHEMATIC_WRITER := $(SIZING) cowgm/schematic.py cowgm/circuit.py cowgm/sizes.py
NETLIST_WRITER := $(SIZING) cowgm/netlist.py cowgm/schematic.py cowgm/circuit.py cowgm/sizes.py

views: setup $(addprefix build/,$(SIZED)) netlist/gmc_lpf.spice build/netlist/gmc_lpf.spice \
	$(addprefix build/xschem/,$(SCHEMATICS)) $(foreach cell,$(CELLS),build/schematic/$(cell).spice)

$(addprefix xschem/,$(SCHEMATICS)) &: $(SCHEMATIC_WRITER) | setup
	$(COWGM) schematic $(SIZING) --out xschem

$(addprefix build/xschem/,$(SCHEMATICS)) &: $(SCHEMATIC_WRITER) | setup
	$(COWGM) schematic $(SIZING) --out build/xschem

netlist/gmc_lpf.spice build/netlist/gmc_lpf.spice: $(NETLIST_WRITER) | setup
	$(COWGM) netlist $(SIZING) --out $@

build/schematic/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	xschem/netlist.sh $* build/schematic

# gmc_lpf's netlist takes gmc_ota's schematic in too
build/schematic/gmc_lpf.spice: xschem/gmc_ota.sch xschem/gmc_ota.sym

layout: setup build/gds/gmc_ota.gds build/gds/gmc_lpf.gds

build/gds/gmc_ota.gds build/gds/gmc_lpf.gds &: $(SIZING) $(DESIGN) $(wildcard cowgm/layout/*.py) cowgm/circuit.py \
		cowgm/sizes.py cowgm/size.py | setup
	$(COWGM) layout $(SIZING)

# capacitance that extraction adds beside each MIM unit, measured on a small array in build/unitcap
# (not part of all), whose last line is the one to store in the design file's [capacitor] table
unit-capacitance: setup
	$(COWGM) unitcap $(DESIGN) --build build

# the datasheet and its plots from the newest signoff run; refused when the run is not of this commit
datasheet: setup
	$(COWGM) datasheet gmc_lpf --out doc

# every bench at every corner, as signoff's spec check runs them
benches: models views
	signoff run signoff/gmc_lpf.toml --only spec

test: all
	$(BIN)/python -m pytest -q
	signoff run signoff/gmc_lpf.toml

# rows of the pending list; an empty list prints (none) and passes
PENDING ?= signoff/pending

open:
	@echo "Open items ($(PENDING)):"
	@rows=$$(awk '!/^#/ && NF' $(PENDING)) && echo "$${rows:-(none)}"

clean:
	rm -rf build
