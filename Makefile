PYTHON := .venv/bin/python
VENV := .venv/installed
CELLS := entrysync_tap entrysync_inv_x1 entrysync_dffr_x1
# cells in the Liberty and Verilog views
CHARACTERISED := entrysync_tap entrysync_inv_x1 entrysync_dffr_x1
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

CDL := $(CELLS:%=build/cdl/%.cdl)
SOLUTION := $(CELLS:%=build/layout/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
# cells with devices are characterised on the netlist that signoff extracts
EXTRACTED := build/extracted/entrysync_inv_x1.spice build/extracted/entrysync_dffr_x1.spice
LIBS := build/lib/entrysync_typ_1p20V_25C.lib build/lib/entrysync_slow_1p08V_125C.lib
VERILOG := $(CHARACTERISED:%=build/verilog/%.v)
CHARACTERISER := $(wildcard entrysync/char/*.py) entrysync/ngspice.py
SOLVER := $(filter-out entrysync/layout/draw.py entrysync/ngspice.py,$(wildcard entrysync/*.py entrysync/layout/*.py)) \
	rules/sg13g2.toml template/slice.toml
DRAWER := entrysync/layout/draw.py entrysync/layout/__main__.py entrysync/layout/grid.py \
	entrysync/layers.py rules/sg13g2.toml template/slice.toml

.PHONY: all views check test signoff gds draw clean bench-ci print-cells print-characterised
all: $(VENV) $(CDL) $(SOLUTION) $(GDS) $(LEF) $(LIBS) $(VERILOG)

# venv from the pins of pyproject.toml, made again when that file changes
$(VENV): pyproject.toml
	rm -rf .venv
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir $$(python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

.SECONDEXPANSION:
build/cdl/%.cdl: cells/$$*/$$*.sp cells/$$*/layout.toml entrysync/cdl.py entrysync/netlist.py | $(VENV)
	$(PYTHON) -m entrysync.cdl $* --out $@

build/layout/%.json: build/cdl/%.cdl cells/$$*/layout.toml $(SOLVER) | $(VENV)
	$(PYTHON) -m entrysync.layout solve $* --cdl $< --solution $@

build/gds/%.gds: build/layout/%.json $(DRAWER) | $(VENV)
	$(PYTHON) -m entrysync.layout draw $* --solution $< --out $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl entrysync/views/lef.py | $(VENV)
	$(PYTHON) -m entrysync.views.lef $* --gds $< --cdl build/cdl/$*.cdl --out $@

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	signoff extract signoff/entrysync.toml $* --to build/extracted

# the typical run also writes the Verilog views, whose delays come from its tables
build/lib/entrysync_typ_1p20V_25C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER) | $(VENV)
	$(PYTHON) -m entrysync.char tt $(CHARACTERISED) --verilog build/verilog

build/lib/entrysync_slow_1p08V_125C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER) | $(VENV)
	$(PYTHON) -m entrysync.char ss $(CHARACTERISED)

$(VERILOG): build/lib/entrysync_typ_1p20V_25C.lib
	@test -f $@ || { echo "$@ was not written by the typical characterisation"; exit 1; }

# one cell again, whatever the time stamps say: solve and draw, or draw alone
gds: | $(VENV)
	@test -n "$(CELL)" || { echo "make gds needs CELL=name"; exit 2; }
	$(PYTHON) -m entrysync.cdl $(CELL) --out build/cdl/$(CELL).cdl
	$(PYTHON) -m entrysync.layout solve $(CELL) --cdl build/cdl/$(CELL).cdl
	$(PYTHON) -m entrysync.layout draw $(CELL)

draw: | $(VENV)
	@test -n "$(CELL)" || { echo "make draw needs CELL=name"; exit 2; }
	$(PYTHON) -m entrysync.layout draw $(CELL)

views: all
	mkdir -p lef
	for c in $(CELLS); do cp build/cdl/$$c.cdl cells/$$c/$$c.cdl; cp build/lef/$$c.lef lef/$$c.lef; done
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/entrysync.toml

check: test signoff

print-cells:
	@echo $(CELLS)

print-characterised:
	@echo $(CHARACTERISED)

bench-ci: $(VENV)
	bash tests/bench_ci.sh

clean:
	rm -rf build
