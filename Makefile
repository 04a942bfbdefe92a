SYSTEM_PATH := $(PATH)
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := $(shell python3 -c "import tomllib; print(' '.join(sorted(tomllib.load(open('cells/library.toml', 'rb')))))")
GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LEF := build/lef/zipfa_site.lef $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
CORNERS := $(shell python3 -c "import tomllib; print(' '.join(corner['name'] for corner in tomllib.load(open('signoff/zipfa.limits.toml', 'rb'))['corner']))")
LIB := $(CORNERS:%=build/lib/zipfa_%.lib)
TYPICAL := lib/zipfa_typ_1p20V_25C.lib

BLOCK := build/block
FLOW_RESULTS := $(BLOCK)/flow/results/ihp-sg13g2/zipfa_adders/base
ROUTED := $(addprefix $(BLOCK)/6_final.,odb gds v sdc spef)

.PHONY: all gds extract lef lib verilog views block gatesim sta keeper restore test pytest signoff venv clean

all: gds extract lef lib verilog block

gds: $(GDS)
extract: $(EXTRACTED)
lef: $(LEF)
lib: $(LIB)
verilog: $(VERILOG)

$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

build/gds/%.gds: cells/library.toml $(wildcard zipfa/*.py zipfa/pcells/*.py) | $(INSTALLED)
	$(PYTHON) -m zipfa.gds $*

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/zipfa.toml $*

build/lef/zipfa_site.lef: zipfa/lef.py zipfa/template.py | $(INSTALLED)
	@mkdir -p build/lef
	$(PYTHON) -m zipfa.lef --site $@

build/lef/%.lef: build/gds/%.gds zipfa/lef.py cells/library.toml | $(INSTALLED)
	@mkdir -p build/lef
	$(PYTHON) -m zipfa.lef $< $* $@

# one run writes every corner
$(LIB) &: $(EXTRACTED) $(LEF) cells/library.toml signoff/zipfa.limits.toml zipfa/characterise.py zipfa/liberty.py zipfa/spice.py | $(INSTALLED)
	$(PYTHON) -m zipfa.characterise --out build/lib

# specify delays come from the committed typical Liberty, so the model is stable to the byte
build/verilog/%.v: cells/library.toml $(TYPICAL) zipfa/verilog.py zipfa/liberty.py | $(INSTALLED)
	@mkdir -p build/verilog
	$(PYTHON) -m zipfa.verilog --liberty $(TYPICAL) $* $@

# copy the rebuilt views over the committed ones
views: lef lib
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(MAKE) verilog
	cp build/verilog/*.v verilog/

# the flow runs on the system's Python, not on the venv's
block: $(ROUTED)

$(ROUTED) &: block/adders.v block/constraint.sdc block/config.mk $(GDS) $(wildcard lef/*.lef lib/*.lib)
	rm -rf $(BLOCK)/flow
	@mkdir -p $(BLOCK)
	env PATH="$(SYSTEM_PATH)" $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)/flow \
		NUM_CORES=$$(nproc) > $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; exit 1; }
	cp $(addprefix $(FLOW_RESULTS)/6_final.,odb gds v sdc spef) $(BLOCK)/

gatesim: $(ROUTED) | $(INSTALLED)
	$(PYTHON) -m zipfa.block gatesim $(BLOCK)/6_final.v $(VERILOG:build/%=%) --out $(BLOCK)/gatesim

sta: $(ROUTED) | $(INSTALLED)
	rm -rf $(BLOCK)/timing
	env PATH="$(SYSTEM_PATH)" BLOCK_DIR=$(BLOCK) TIMING_DIR=$(BLOCK)/timing ZIPFA_LIB=lib \
		openroad -no_init -exit block/timing.tcl > $(BLOCK)/timing.log 2>&1 || { tail -20 $(BLOCK)/timing.log; exit 1; }
	$(PYTHON) -m zipfa.block timing $(BLOCK)/timing

test: all pytest keeper restore gatesim sta signoff

pytest: | $(INSTALLED)
	$(PYTHON) -m pytest -q

keeper: | $(INSTALLED)
	$(PYTHON) -m zipfa.keeper --out build/keeper

restore: build/extracted/zipfa_fa_multi_1.spice | $(INSTALLED)
	$(PYTHON) -m zipfa.restore --out build/restore --jobs $$(nproc)

signoff:
	cat signoff/pending
	signoff run signoff/zipfa.toml

venv: $(INSTALLED)

clean:
	rm -rf build
