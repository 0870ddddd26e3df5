PYTHON := .venv/bin/python
VENV := .venv/installed
CELLS := entrysync_tap entrysync_inv_x1 entrysync_dffr_x1 entrysync_sync2r_x1
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

CDL := $(CELLS:%=build/cdl/%.cdl)
SOLUTION := $(CELLS:%=build/layout/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
# cells with devices are characterised on the netlist that signoff extracts
EXTRACTED := build/extracted/entrysync_inv_x1.spice build/extracted/entrysync_dffr_x1.spice \
	build/extracted/entrysync_sync2r_x1.spice
LIBS := build/lib/entrysync_typ_1p20V_25C.lib build/lib/entrysync_slow_1p08V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
# the probe reads the views and is no part of what builds them
CHARACTERISER := $(filter-out entrysync/char/probe.py,$(wildcard entrysync/char/*.py)) entrysync/ngspice.py entrysync/kit.py
SOLVER := $(filter-out entrysync/layout/draw.py entrysync/layout/compose.py entrysync/ngspice.py entrysync/klvs.py \
	entrysync/block.py entrysync/antenna.py,$(wildcard entrysync/*.py entrysync/layout/*.py)) \
	rules/sg13g2.toml template/slice.toml
DRAWER := entrysync/layout/draw.py entrysync/layout/compose.py entrysync/layout/__main__.py entrysync/layout/grid.py \
	entrysync/layers.py rules/sg13g2.toml template/slice.toml

.PHONY: all views check test klvs signoff block gds draw clean bench-ci print-cells pin-access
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

# a cell of several stages reads its stages' schematic, solution and GDS
build/cdl/entrysync_sync2r_x1.cdl: cells/entrysync_dffr_x1/entrysync_dffr_x1.sp
build/layout/entrysync_sync2r_x1.json: build/layout/entrysync_dffr_x1.json entrysync/layout/compose.py
build/gds/entrysync_sync2r_x1.gds: build/gds/entrysync_dffr_x1.gds

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	signoff extract signoff/entrysync.toml $* --to build/extracted

# the typical run also writes the Verilog views, whose delays come from its tables
build/lib/entrysync_typ_1p20V_25C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER) | $(VENV)
	$(PYTHON) -m entrysync.char tt $(CELLS) --verilog build/verilog

build/lib/entrysync_slow_1p08V_125C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER) | $(VENV)
	$(PYTHON) -m entrysync.char ss $(CELLS)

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

test: all block
	$(PYTHON) -m pytest -q

signoff: all block
	signoff run signoff/entrysync.toml

# the cdc_demo block: one flow run from a clean folder, with the seed of block/config.mk and
# every core that the machine gives; a cell with no Liberty yet comes in as a black box, and
# TMPDIR stays short, because yosys-abc hangs under a long one
BLOCK_RESULTS := build/block/results/ihp-sg13g2/cdc_demo/base
BLOCK_GDS := $(BLOCK_RESULTS)/6_final.gds
block: build/block/instances.txt build/block/antenna.txt

$(BLOCK_GDS): $(wildcard block/*) $(CDL) $(GDS) $(LEF) $(LIBS) entrysync/block.py | $(VENV)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder"; exit 1; }
	rm -rf build/block
	$(PYTHON) -m entrysync.block blackbox $(CELLS) --out build/block/blackbox.v
	cd build/block && TMPDIR=/tmp ENTRYSYNC_CELLS="$(CELLS)" $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block > flow.out 2>&1 \
	  || { tail -30 flow.out; echo "the flow failed; see build/block/flow.out"; exit 1; }
	tail -24 build/block/flow.out

build/block/instances.txt: $(BLOCK_GDS) signoff/entrysync.toml entrysync/block.py | $(VENV)
	$(PYTHON) -m entrysync.block check $(BLOCK_RESULTS)/6_final_all.v > $@.tmp
	mv $@.tmp $@
	cat $@

build/block/antenna.txt: $(BLOCK_GDS) entrysync/antenna.py | $(VENV)
	$(PYTHON) -m entrysync.antenna $(BLOCK_GDS) --top cdc_demo --runs build/block/antenna > $@.tmp
	mv $@.tmp $@
	cat $@

# the PDK's KLayout LVS on every cell with a layout; a listed miss must keep failing
# entrysync_tap: the deck keeps no circuit of a cell with no device (signoff/pending)
KLVS_MISSES := entrysync_tap
klvs: all
	@for c in $(filter-out $(KLVS_MISSES),$(CELLS)); do $(PYTHON) -m entrysync.klvs $$c || exit 1; done
	@for c in $(KLVS_MISSES); do \
	  if $(PYTHON) -m entrysync.klvs $$c 2>/dev/null; then echo "$$c matches now: take it off KLVS_MISSES and signoff/pending"; exit 1; \
	  else echo "$$c: a listed miss (signoff/pending)"; fi; done

# both corners of the characterisation side by side, then the block, then the unit tests, the
# PDK's LVS and signoff side by side, each one's output kept together; JOBS=1 runs one at a time
JOBS ?= 2
check:
	$(MAKE) -j$(JOBS) all
	$(MAKE) block
	$(MAKE) -j$(JOBS) --output-sync=target test klvs signoff

print-cells:
	@echo $(CELLS)

# the block router's pin access on each row cell with signal pins and on the PDK's flop, one
# openroad run a master on one thread; a benchmark, not a check
PIN_ACCESS_MASTERS := entrysync_inv_x1 entrysync_dffr_x1 entrysync_sync2r_x1 sg13g2_dfrbp_1
PIN_ACCESS_JOBS ?= 1
pin-access: $(LEF) | $(VENV)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder"; exit 1; }
	$(PYTHON) -m entrysync.pinaccess run $(PIN_ACCESS_MASTERS) --jobs $(PIN_ACCESS_JOBS)

# the venv is made again inside, because CI's install is one of the stages it times
bench-ci:
	bash tests/bench_ci.sh

clean:
	rm -rf build
