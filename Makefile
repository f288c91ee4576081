export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif

PYTHON := .venv/bin/python
LCLAYOUT_VENV := .venv-lclayout
CONFIG := signoff/chord_carry.toml

# cells with a layout method, from the one table
CELLS := $(shell python3 -c 'import tomllib; cells = tomllib.load(open("cells/library.toml", "rb"))["cell"]; print(" ".join(name for name, cell in cells.items() if cell["method"] != "none"))')
SOURCES := $(wildcard chord_carry/*.py tech/*.py) cells/library.toml

CORNERS := typ_1p20V_25C slow_1p08V_125C

.PHONY: all layout lef extract kit-netlists characterise lib verilog views test pytest signoff lclayout-trial clean
.SECONDEXPANSION:

all: layout lef lib verilog kit-netlists

layout: $(CELLS:%=build/gds/%.gds)

lef: $(CELLS:%=build/lef/%.lef)

build/gds/%.gds: cells/%.spice $(SOURCES) $$(wildcard cells/$$*.draw.py cells/$$*.place.json) \
		| .venv/ready $$(if $$(wildcard cells/$$*.place.json),$(LCLAYOUT_VENV)/ready)
	$(PYTHON) -m chord_carry.build layout $* --out $@

build/lef/%.lef: build/gds/%.gds | .venv/ready
	$(PYTHON) -m chord_carry.build lef $* --gds $< --out $@

EXTRACTED := $(CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/characterise/$(corner)/%.json))
LIBS := $(CORNERS:%=build/lib/chord_carry_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)

extract: $(EXTRACTED)

characterise: $(RESULTS)

lib: $(LIBS)

verilog: $(MODELS)

build/extracted/%.spice: build/gds/%.gds
	signoff extract $(CONFIG) $*

# the benches' kit cells, extracted before signoff run starts the benches of
# both corners together
kit-netlists: | .venv/ready
	$(MAKE) $$($(PYTHON) -c 'from chord_carry import bench; print(*bench.bench_kit_cells())' \
		| tr ' ' '\n' | sed 's|.*|build/extracted/&.spice|')

build/extracted/sg13g2_%.spice:
	signoff extract $(CONFIG) sg13g2_$*

# one run for every cell and corner, so that the ngspice runs share the cores
$(RESULTS) &: $(EXTRACTED) $(SOURCES) | .venv/ready
	$(PYTHON) -m chord_carry.characterise $(CELLS) --corners $(CORNERS)

$(LIBS) &: $(RESULTS) $(CELLS:%=lef/%.lef) | .venv/ready
	$(PYTHON) -m chord_carry.liberty $(CORNERS)

# the models take their delays from the committed typical Liberty
$(MODELS) &: lib/chord_carry_typ_1p20V_25C.lib $(SOURCES) | .venv/ready
	$(PYTHON) -m chord_carry.verilog

# copies the rebuilt views over the committed ones
views: lef lib
	cp $(CELLS:%=build/lef/%.lef) lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	$(MAKE) verilog
	cp $(MODELS) verilog/

test: pytest signoff

pytest: all | .venv/ready $(LCLAYOUT_VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

lclayout-trial: | .venv/ready $(LCLAYOUT_VENV)/ready
	LCLAYOUT_VENV=$(LCLAYOUT_VENV) $(PYTHON) -m chord_carry.trial

.venv/ready: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	touch $@

# lclayout 0.0.18 needs klayout 0.28; under 0.30 its notch filling stops
$(LCLAYOUT_VENV)/ready:
	python3 -m venv $(LCLAYOUT_VENV)
	$(LCLAYOUT_VENV)/bin/pip install -q lclayout==0.0.18 klayout==0.28.17.post1
	touch $@

clean:
	rm -rf build
