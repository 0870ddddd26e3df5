# entrysync

entrysync is a library of clock-domain-crossing synchroniser and reset cells for IHP SG13G2, on
its 1.2 V devices. Every cell is a full-custom slice of one fixed height, 3.78 um, which is the
PDK's CoreSite row. Each is laid out from its transistor netlist by the project's own CP-SAT
placer and router and written with klayout.db. Slices stack bit by bit into a synchroniser bank
and sit in rows beside the PDK's sg13g2_stdcell cells. The plan is "entrysync: architecture",
kept beside the project, and the slice is described in "The entrysync slice template".

## Requirements

The IHP SG13G2 PDK must be installed under `$PDK_ROOT`, the folder that holds `ihp-sg13g2`. The
project also needs Python 3.11 or newer with `venv`, and KLayout, Magic, Netgen and ngspice,
which it uses through `signoff`. The demonstration block needs OpenROAD-flow-scripts with its
ihp-sg13g2 platform, whose flow folder `$FLOW_HOME` must name.

**`signoff`** is the sign-off command of the machine, and it is the project's sign-off. The
project builds and `signoff run` judges. Only a run whose last line is **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending.

## Set up, build and check

```
make          # make .venv from pyproject.toml if needed, then build every cell under build/
make block    # place and route the cdc_demo block with OpenROAD-flow-scripts under build/block/
make check    # make, the block, then unit tests, the PDK's KLayout LVS (make klvs) and signoff run side by side
```

`make` creates the virtual environment .venv with the pinned packages of pyproject.toml when it
is missing or older than that file, and then builds the CDL, the layout solution, the GDS and
the LEF of every cell under build/. entrysync_sync2r_x1 is not solved but composed of two
entrysync_dffr_x1 stages, with CLK, RESET_B and the link between the stages on Metal3 over
them (see "The generator", Cells of several stages). It then extracts each cell with devices by `signoff
extract` and characterises it at tt and ss into the Liberty and Verilog views (see
"Characterisation"). `signoff` measures the metastability rows of entrysync_dffr_x1 and
entrysync_sync2r_x1 on their extracted netlists, with the synchroniser's f_max. `make block`
places and routes cdc_demo, a small
clock-domain crossing that uses every row cell beside the PDK's logic, and reads its netlist and
its antenna report (see "The cdc_demo block"). `make check` runs `make` with both corners
of the characterisation side by side, builds the block, and then runs the unit tests, the PDK's
own KLayout LVS on every cell (`make klvs`, see "The entrysync slice template") and `signoff
run` on what was just built, two at a time (`JOBS=1` runs them one by one). Each one's output is
printed whole when it ends. The metastability testbenches, which `signoff run` calls at both
corners, take most of its time (see "Metastability testbench" and "CPU budget").

`make views` copies the built CDL, LEF, Liberty and Verilog over the committed copies
(cells/CELL/CELL.cdl, lef/CELL.lef, lib/ and verilog/). It must be run after a change that
moves them, and the result committed. CI never runs it, so the `rebuilt` check compares two
different files. `make gds CELL=name` solves and draws one cell again, and `make draw
CELL=name` draws it again from its solution alone. `make pin-access` measures the block
router's pin access on each row cell and on sg13g2_dfrbp_1 (see "The cdc_demo block", Pin
access). `make bench-ci` measures the CPU time on two
cores that "CPU budget" records.

CI runs `bash .ci/run`. It installs with apt the system packages that a fresh machine may lack
(python3-venv, make, patch and time), runs `make check` and prints signoff/pending.

## Layout of the repository

| path | contents |
|---|---|
| rules/sg13g2.toml | the rule table, every rule value the generator uses, by the PDK's rule name |
| template/slice.toml | the slice template with height, rails, wells, implants, ties, bands, tracks and pins |
| cells/CELL/ | CELL.sp (schematic source), CELL.cdl (generated, committed) and layout.toml (generator input) |
| block/ | the cdc_demo block for OpenROAD-flow-scripts: Verilog, SDC, config.mk and the flow's Tcl hooks, and pin_access.tcl for the pin-access bench |
| entrysync/ | netlist reader, CDL writer, rule table and template, block.py (the block's instance check and black boxes), antenna.py (the antenna report reader), pinaccess.py (the pin-access bench), with layout/ (placer, router, composition of cells of several stages, writer), views/ (LEF), char/ (characteriser, Liberty and Verilog writers, and the probe that reads the Liberty off its grid) and meta/ (metastability testbench) |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views |
| signoff/ | entrysync.toml (configuration), entrysync.limits.toml (locked specification) and pending |
| tests/ | pytest tests, with cases/ (inputs written here), faults/ (planted bugs) and fixtures/ (files from elsewhere) |
| doc/ | template.md, generator.md, characterisation.md, metastability.md, block.md, budget.md and design_review.rst |
| DEVELOPERS.md | how code, documents and tests are written here |
