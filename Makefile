# cowgm and its signed-off blocks

PYTHON ?= $(or $(shell command -v python3.11 2>/dev/null),python3)
VENV := .venv
BIN := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk

# the blocks, each sized from design/BLOCK.toml, which names its OTA and limits file
BLOCKS := gmc_lpf gmc_lpf_100hz gmc_lpf_10khz
field = $(shell sed -n 's/^$(2) = "\(.*\)"$$/\1/p' design/$(1).toml)
ota = $(call field,$(1),ota)
COWGM := $(BIN)/python -m cowgm
DESIGN := design/gmc_lpf.toml
LIMITS := signoff/gmc_lpf.limits.toml

.PHONY: all setup models views layout benches test open clean unit-capacitance datasheet

all: models views layout

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --editable '.[test]'
	touch $@

# model cards of the sizing corners: the filters size at eight corners, and ptat_bias adds tt
# at -40 and 85 C for its temperature ratio
models: setup build/models/.fitted

build/models/.fitted: $(DESIGN) $(LIMITS) cowgm/fit.py cowgm/spice.py cowgm/corner.py cowgm/model.py cowgm/kit.py | setup
	$(COWGM) fit --design $(DESIGN) --out build/models --runs build/fit
	$(COWGM) fit --process tt --temp -40 --vdd 1.8 --out build/models --runs build/fit
	$(COWGM) fit --process tt --temp 85 --vdd 1.8 --out build/models --runs build/fit
	touch $@

SIZER := build/models/.fitted cowgm/size/__init__.py cowgm/size/filter.py cowgm/card.py cowgm/model.py cowgm/kit.py
SCHEMATIC_WRITER := cowgm/schematic.py cowgm/circuit.py cowgm/sizes.py
NETLIST_WRITER := cowgm/netlist.py cowgm/schematic.py cowgm/circuit.py cowgm/sizes.py
LAYOUT_WRITER := $(wildcard cowgm/layout/*.py) cowgm/circuit.py cowgm/sizes.py cowgm/size/__init__.py cowgm/size/filter.py

# One block's views. The sizing, schematics and netlist are committed, and a rebuild
# must write the same bytes, so each is also written under build/ for the comparison.
define block
$(1)_SIZED := $$(addprefix design/$(1)/,sizing.json prediction.json search.svg)
$(1)_SIZING := design/$(1)/sizing.json
$(1)_SCHEMATICS := $$(foreach cell,$(call ota,$(1)) $(1),$$(cell).sch $$(cell).sym)

$$($(1)_SIZED) &: design/$(1).toml $(call field,$(1),limits) $$(SIZER) | setup
	$$(COWGM) size design/$(1).toml --out design/$(1)

$$(addprefix build/,$$($(1)_SIZED)) &: design/$(1).toml $(call field,$(1),limits) $$(SIZER) | setup
	$$(COWGM) size design/$(1).toml --out build/design/$(1)

$$(addprefix xschem/,$$($(1)_SCHEMATICS)) &: $$($(1)_SIZING) $$(SCHEMATIC_WRITER) | setup
	$$(COWGM) schematic $$($(1)_SIZING) --out xschem

$$(addprefix build/xschem/,$$($(1)_SCHEMATICS)) &: $$($(1)_SIZING) $$(SCHEMATIC_WRITER) | setup
	$$(COWGM) schematic $$($(1)_SIZING) --out build/xschem

netlist/$(1).spice build/netlist/$(1).spice: $$($(1)_SIZING) $$(NETLIST_WRITER) | setup
	$$(COWGM) netlist $$($(1)_SIZING) --out $$@

# the block's netlist takes its OTA's schematic in too
build/schematic/$(1).spice: xschem/$(call ota,$(1)).sch xschem/$(call ota,$(1)).sym

build/gds/$(call ota,$(1)).gds build/gds/$(1).gds &: $$($(1)_SIZING) design/$(1).toml $$(LAYOUT_WRITER) | setup
	$$(COWGM) layout $$($(1)_SIZING)

$(1)-views: setup $$(addprefix build/,$$($(1)_SIZED)) netlist/$(1).spice build/netlist/$(1).spice \
	$$(addprefix build/xschem/,$$($(1)_SCHEMATICS)) $$(foreach cell,$(call ota,$(1)) $(1),build/schematic/$$(cell).spice)
$(1)-layout: setup build/gds/$(call ota,$(1)).gds build/gds/$(1).gds
.PHONY: $(1)-views $(1)-layout
endef
$(foreach name,$(BLOCKS),$(eval $(call block,$(name))))

# ptat_bias: sizing, netlist and schematic from design/ptat_bias.toml, and its layout
PTAT_SIZED := $(addprefix design/ptat_bias/,sizing.json prediction.json)
PTAT_SIZING := design/ptat_bias/sizing.json
PTAT_SCHEMATICS := ptat_bias.sch ptat_bias.sym
BIAS_SIZER := build/models/.fitted cowgm/size/__init__.py cowgm/size/bias.py cowgm/ptat.py cowgm/card.py cowgm/kit.py
BIAS_NETLIST_WRITER := cowgm/bias_netlist.py cowgm/ptat.py cowgm/kit.py cowgm/sizes.py
BIAS_SCHEMATIC_WRITER := cowgm/bias_schematic.py cowgm/schematic.py $(BIAS_NETLIST_WRITER)
BIAS_LAYOUT_WRITER := $(wildcard cowgm/layout/*.py) cowgm/ptat.py cowgm/size/bias.py

$(PTAT_SIZED) &: design/ptat_bias.toml signoff/ptat_bias.limits.toml $(BIAS_SIZER) | setup
	$(COWGM) size design/ptat_bias.toml --out design/ptat_bias

$(addprefix build/,$(PTAT_SIZED)) &: design/ptat_bias.toml signoff/ptat_bias.limits.toml $(BIAS_SIZER) | setup
	$(COWGM) size design/ptat_bias.toml --out build/design/ptat_bias

netlist/ptat_bias.spice build/netlist/ptat_bias.spice: $(PTAT_SIZING) $(BIAS_NETLIST_WRITER) | setup
	$(COWGM) netlist $(PTAT_SIZING) --out $@

$(addprefix xschem/,$(PTAT_SCHEMATICS)) &: $(PTAT_SIZING) $(BIAS_SCHEMATIC_WRITER) | setup
	$(COWGM) schematic $(PTAT_SIZING) --out xschem

$(addprefix build/xschem/,$(PTAT_SCHEMATICS)) &: $(PTAT_SIZING) $(BIAS_SCHEMATIC_WRITER) | setup
	$(COWGM) schematic $(PTAT_SIZING) --out build/xschem

build/gds/ptat_bias.gds: $(PTAT_SIZING) design/ptat_bias.toml signoff/ptat_bias.limits.toml $(BIAS_LAYOUT_WRITER) | setup
	$(COWGM) layout $(PTAT_SIZING)

ptat_bias-views: setup $(addprefix build/,$(PTAT_SIZED)) netlist/ptat_bias.spice build/netlist/ptat_bias.spice \
	$(addprefix xschem/,$(PTAT_SCHEMATICS)) $(addprefix build/xschem/,$(PTAT_SCHEMATICS)) \
	build/schematic/ptat_bias.spice
ptat_bias-layout: setup build/gds/ptat_bias.gds
.PHONY: ptat_bias-views ptat_bias-layout

views: $(addsuffix -views,$(BLOCKS)) ptat_bias-views
layout: $(addsuffix -layout,$(BLOCKS)) ptat_bias-layout

build/schematic/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	xschem/netlist.sh $* build/schematic

# capacitance that extraction adds beside each MIM unit, measured on a small array in build/unitcap
# (not part of all), whose last line is the one to store in the design file's [capacitor] table
unit-capacitance: setup
	$(COWGM) unitcap $(DESIGN) --build build

# the datasheets and their plots from the newest signoff runs; refused when a run is not of this commit
datasheet: setup
	for block in $(BLOCKS) ptat_bias; do $(COWGM) datasheet $$block --out doc || exit 1; done

# every bench at every corner, as signoff's spec check runs them
benches: models views
	for block in $(BLOCKS) ptat_bias; do signoff run signoff/$$block.toml --only spec || exit 1; done

# the tests spread over the cores, each ngspice run on one thread
test: all
	$(BIN)/python -m pytest -q -n auto
	for block in $(BLOCKS) ptat_bias; do signoff run signoff/$$block.toml || exit 1; done

# rows of the pending list; an empty list prints (none) and passes
PENDING ?= signoff/pending

open:
	@echo "Open items ($(PENDING)):"
	@rows=$$(awk '!/^#/ && NF' $(PENDING)) && echo "$${rows:-(none)}"

clean:
	rm -rf build
