# entrysync: build every view under build/, copy built views over the committed ones, check.
#   make            build CDL, GDS and LEF of every cell under build/
#   make views      copy built CDL and LEF over the committed copies (run by a developer, then commit)
#   make check      unit tests, then `signoff run signoff/entrysync.toml`, whole, on what was just built
#   make gds CELL=X remake one cell's CDL and GDS (the faults' build step)
#   make bench-ci   CPU time of `make` and of `signoff run` under taskset -c 0,1 (docs/budget.md)

PYTHON ?= .venv/bin/python
CELLS  := entrysync_tap entrysync_inv_x1
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

CDL := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
GENERATOR := $(wildcard entrysync/*.py entrysync/layout/*.py) rules/sg13g2.toml template/slice.toml

.PHONY: all views check test signoff gds clean bench-ci
all: $(CDL) $(GDS) $(LEF)

.SECONDEXPANSION:
build/cdl/%.cdl: cells/$$*/$$*.sp cells/$$*/layout.toml entrysync/cdl.py entrysync/netlist.py
	$(PYTHON) -m entrysync.cdl $* --out $@

build/gds/%.gds: build/cdl/%.cdl cells/$$*/layout.toml $(GENERATOR)
	$(PYTHON) -m entrysync.layout $* --cdl $< --out $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl entrysync/views/lef.py
	$(PYTHON) -m entrysync.views.lef $* --gds $< --cdl build/cdl/$*.cdl --out $@

gds:
	@test -n "$(CELL)" || { echo "make gds needs CELL=name"; exit 2; }
	$(PYTHON) -m entrysync.cdl $(CELL) --out build/cdl/$(CELL).cdl
	$(PYTHON) -m entrysync.layout $(CELL) --cdl build/cdl/$(CELL).cdl --out build/gds/$(CELL).gds

views: all
	mkdir -p lef
	for c in $(CELLS); do cp build/cdl/$$c.cdl cells/$$c/$$c.cdl; cp build/lef/$$c.lef lef/$$c.lef; done

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/entrysync.toml

check: all test signoff

bench-ci:
	bash tests/bench_ci.sh

clean:
	rm -rf build
