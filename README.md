# entrysync

Clock-domain-crossing synchroniser and reset cells for IHP SG13G2 (1.2 V devices). Every cell
is a full-custom slice of one fixed height (3.78 um, the kit's CoreSite row), laid out from its
transistor netlist by the project's own CP-SAT placer and router and written with klayout.db.
Slices stack bit by bit into a synchroniser bank and sit in rows beside the kit's sg13g2_stdcell
cells. The plan is the architecture document (kept beside the project); the slice template is
described in docs/template.md.

## What it needs

- The IHP SG13G2 kit under `$PDK_ROOT` (the folder that holds `ihp-sg13g2`).
- Python 3.11 with `venv`, KLayout, Magic, Netgen, ngspice (used through `signoff`).
- **`signoff`**, the machine's sign-off command. It is the project's sign-off: the project
  builds, `signoff run` judges. Only a run whose last line is **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending).

## Set up, build, check

```
python3 -m venv .venv && .venv/bin/pip install ortools==9.15.6755 klayout==0.30.12 numpy pytest
make          # build CDL, GDS and LEF of every cell under build/
make check    # unit tests, then: signoff run signoff/entrysync.toml
```

`make views` copies the built CDL and LEF over the committed copies (cells/CELL/CELL.cdl,
lef/CELL.lef); run it after a change that moves them, and commit the result. CI never runs it,
so the `rebuilt` check compares two different files. `make gds CELL=name` remakes one cell.
`make bench-ci` measures CPU time on two cores for docs/budget.md.

CI runs `bash .ci/run`, which installs the Python packages into `.venv`, runs `make check` and
prints signoff/pending.

## Layout of the repository

| path | holds |
|---|---|
| rules/sg13g2.toml | the rule table: every rule value the generator uses, by the kit's rule name |
| template/slice.toml | the slice template: height, rails, wells, implants, ties, bands, tracks, pins |
| cells/CELL/ | CELL.sp (schematic source), CELL.cdl (generated, committed), layout.toml (generator input) |
| entrysync/ | netlist reader, CDL writer, rule table, template; layout/ (placer, router, writer); views/ (LEF) |
| lef/ | committed LEF views |
| signoff/ | entrysync.toml (configuration), entrysync.limits.toml (locked specification), pending |
| tests/ | pytest tests; cases/ (inputs written here), faults/ (planted bugs), fixtures/ |
| docs/ | template.md, review.md, budget.md |
