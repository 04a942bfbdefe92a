VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := $(shell python3 -c "import tomllib; print(' '.join(sorted(tomllib.load(open('cells/library.toml', 'rb')))))")
GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LEF := build/lef/zipfa_site.lef $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all gds extract lef verilog views test pytest signoff venv clean

all: gds extract lef verilog

gds: $(GDS)
extract: $(EXTRACTED)
lef: $(LEF)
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

build/verilog/%.v: cells/library.toml zipfa/verilog.py | $(INSTALLED)
	@mkdir -p build/verilog
	$(PYTHON) -m zipfa.verilog $* $@

# copy the rebuilt views over the committed ones
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: all pytest signoff

pytest: | $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff:
	cat signoff/pending
	signoff run signoff/zipfa.toml

venv: $(INSTALLED)

clean:
	rm -rf build
