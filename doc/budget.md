# CPU budget

Counts bound every search, and CPU time is measured, not limited. `make bench-ci` runs a clean
`make`, the unit tests and `signoff run` on cores 0 and 1 (`taskset -c 0,1`) and prints the user
plus system CPU time of each, children included.

```
make bench-ci
```

## Run of commit ccdd6db, 2026-12-19

| stage | what it ran | CPU | wall |
|---|---|---|---|
| `make` | CDL, GDS and LEF of entrysync_tap and entrysync_inv_x1 | 32.4 CPU-s | 32.1 s |
| `pytest` | 111 unit tests, one of them a second layout of entrysync_inv_x1 | 31.0 CPU-s | 30.9 s |
| `signoff run` | lock, drc, abutment, lvs, pex, lef, original, rebuilt and faults, with the other checks open | 92.2 CPU-s | 67.2 s |

By its own report, `signoff run` spent 20 s in drc, 22 s in abutment, 1 s in lvs, 1 s in pex
and 44 s in the fault rule_dropped, most of it the new layout of entrysync_inv_x1 in the
fault's copy.

Nearly all of `make` is the router on entrysync_inv_x1. It runs one CP-SAT worker and proved
its result optimal within its limit of 200,000 conflicts, using 3,482, as
build/layout/entrysync_inv_x1.json reports. The placement of its one column and the drawing of
entrysync_tap take under a second.

## Against the plan's budget

The plan, Section 15, sets a target for each stage and binds the total. The CPU-minutes below
are those of the run above.

| stage | CPU-minutes now | target | state |
|---|---|---|---|
| placer and router | 0.5 | 8 | two cells of twelve, while entrysync_dffr_x1 and sync2r are far larger models |
| characterisation | — | 35 | not built, pending under entrysync-own:budget:characterisation |
| metastability and loop-gain testbenches | — | 15 | not built |
| OpenROAD block | — | 12 | not built |
| `signoff run` without its testbenches | 1.5 | 30 | |
| total | 2.6, with the unit tests | ≤ 100 | |

CI also installs the Python packages (ortools, klayout, numpy and pytest) into a venv, which
the run above does not count.
