# hop cell library

PYTHON := .venv/bin/python
HDL := .venv-hdl/bin/python
PYTHON311 ?= python3.11
SIGNOFF := signoff
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CELLS := hop_tap hop_fill_1 hop_fill_2 hop_fill_4 hop_tiehi hop_tielo hop_lscls_1 hop_lscmls_1 hop_clkinvl_2 hop_clkbuf_8
CORNERS := typ slow cold
KIND_hop_tap := tap
KIND_hop_fill_1 := fill
KIND_hop_fill_2 := fill
KIND_hop_fill_4 := fill
KIND_hop_tiehi := tiehi
KIND_hop_tielo := tielo
KIND_hop_array := block

SPICE := $(CELLS:%=build/views/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/hop_site.lef
ARRAY := build/gds/hop_array.gds build/views/spice/hop_array.spice build/views/lef/hop_array.lef
GENERATOR := $(filter-out hoplib/array.py,$(wildcard hoplib/*.py tech/*.py))
LIB := $(CORNERS:%=build/views/lib/hop_%.lib)
VERILOG := $(CELLS:%=build/views/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
VENV := .venv/installed.txt
VENV_HDL := .venv-hdl/installed.txt

.PHONY: all layout lib environments routes views test unit signoff search-fixture search-table clean
.DELETE_ON_ERROR:

all: layout lib

layout: $(SPICE) $(GDS) $(LEF) $(ARRAY)

lib: $(LIB) $(VERILOG)

environments: $(VENV) $(VENV_HDL)

# Python environments, installed again when their requirements change
$(VENV): requirements.txt
$(VENV_HDL): requirements-hdl.txt
$(VENV) $(VENV_HDL):
	@command -v $(PYTHON311) >/dev/null || { echo "error: $(PYTHON311) is not on PATH" >&2; exit 1; }
	@[ -x $(@D)/bin/python ] || $(PYTHON311) -m venv $(@D)
	$(@D)/bin/pip install -q -r $<
	$(@D)/bin/pip freeze > $@

# Schematics
build/views/spice/%.spice: cells/%/schematic.py hoplib/schematic.py hoplib/shifter.py hoplib/netlist.py $(VENV_HDL)
	@mkdir -p $(@D)
	$(HDL) cells/$*/schematic.py $@

# Layouts, from the committed routes where they match the inputs
build/gds/%.gds: cells/%/stick.txt cells/%/routes.txt build/views/spice/%.spice $(GENERATOR) $(VENV)
	@mkdir -p $(@D)
	$(PYTHON) -m hoplib.layout cells/$*/stick.txt build/views/spice/$*.spice $@ \
		--routes cells/$*/routes.txt --write-routes build/routes/$*.txt

# Abutment array, layout and schematic from one cell list
build/gds/hop_array.gds build/views/spice/hop_array.spice &: cells/hop_array/cells.txt hoplib/array.py $(GDS) $(SPICE) $(VENV)
	@mkdir -p build/gds build/views/spice
	$(PYTHON) -m hoplib.array cells/hop_array/cells.txt --library "$(CELLS)" \
		--gds build/gds/hop_array.gds --spice build/views/spice/hop_array.spice

# Abstracts
build/views/lef/%.lef: build/gds/%.gds build/views/spice/%.spice hoplib/lef.py $(VENV)
	@mkdir -p $(@D)
	$(PYTHON) -m hoplib.lef --cell $* --kind $(or $(KIND_$*),core) --gds $< --spice build/views/spice/$*.spice --out $@

build/views/lef/hop_site.lef: hoplib/lef.py tech/template.py $(VENV)
	@mkdir -p $(@D)
	$(PYTHON) -m hoplib.lef --site $@

# Extracted netlists, which characterisation simulates as signoff does
$(EXTRACTED) &: $(GDS) $(SPICE)
	$(SIGNOFF) extract signoff/hop.toml $(CELLS)

# Liberty at every corner, from one characterisation run over a pool of every core
$(LIB) &: $(EXTRACTED) $(CELLS:%=cells/%/liberty.toml) $(CELLS:%=build/views/lef/%.lef) hoplib/characterise.py hoplib/liberty.py hoplib/bench.py hoplib/extracted.py hoplib/specification.py hoplib/access.py hoplib/kit.py signoff/hop.limits.toml $(VENV)
	@mkdir -p build/views/lib
	$(PYTHON) -m hoplib.characterise $(CELLS)

# Verilog models with delays from the Liberty
$(VERILOG) &: $(LIB) $(CELLS:%=cells/%/function.v) hoplib/verilog.py hoplib/specification.py signoff/hop.limits.toml $(VENV)
	$(PYTHON) -m hoplib.verilog $(CELLS)

# Copy the routes just used over the committed ones
routes: layout
	for cell in $(CELLS); do cp build/routes/$$cell.txt cells/$$cell/routes.txt; done

# Copy the built views over the committed ones
views: all
	mkdir -p views/spice views/lef views/lib views/verilog
	cp build/views/spice/*.spice views/spice/
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/

# Extracted chain figures that tests/test_stage.py holds the search bench to
search-fixture: layout
	$(PYTHON) study/search_vs_chain.py --fixture

# Search bench beside the extracted chain at the gated points
search-table: layout
	$(PYTHON) study/search_vs_chain.py

unit: $(VENV) $(VENV_HDL)
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run signoff/hop.toml

# Each stage prints its own wall and CPU time; the CPU time counts every process that the stage waited for
STAGE = /usr/bin/time -f "stage $(1): %e s wall, %U s user and %S s system CPU on $$(nproc) cores"

test:
	@$(call STAGE,environments) $(MAKE) --no-print-directory environments
	@$(call STAGE,build) $(MAKE) --no-print-directory -j$$(nproc) layout
	@$(call STAGE,characterisation) $(MAKE) --no-print-directory lib
	@$(call STAGE,unit tests) $(MAKE) --no-print-directory unit
	@$(call STAGE,signoff) $(SIGNOFF) run signoff/hop.toml

clean:
	rm -rf build
