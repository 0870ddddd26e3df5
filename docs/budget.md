# CPU budget

Counts bound every search; CPU time is measured, not limited. `make bench-ci` runs a clean
`make`, the unit tests and `signoff run` on cores 0 and 1 (`taskset -c 0,1`) and prints the
user plus system CPU time of each, children included:

```
make bench-ci
```

## Run of commit ccdd6db, 2026-12-19

| stage | what it ran | CPU | wall |
|---|---|---|---|
| `make` | CDL, GDS and LEF of entrysync_tap and entrysync_inv_x1 | 32.4 CPU-s | 32.1 s |
| `pytest` | 111 unit tests, one of them a second layout of entrysync_inv_x1 | 31.0 CPU-s | 30.9 s |
| `signoff run` | lock, drc, abutment, lvs, pex, lef, original, rebuilt, faults (the others open) | 92.2 CPU-s | 67.2 s |

Inside `signoff run`, by its own report: drc 20 s, abutment 22 s, lvs 1 s, pex 1 s, and the
fault rule_dropped 44 s, most of it the re-layout of entrysync_inv_x1 in the fault's copy.

Nearly all of `make` is the router on entrysync_inv_x1: one CP-SAT worker, proved optimal
within its limit of 200,000 conflicts (3,482 used, as build/layout/entrysync_inv_x1.json reports). The placement of its one column and
the drawing of entrysync_tap take under a second.

## Against the plan's budget (architecture, Section 15)

| stage | CPU-minutes now | target | state |
|---|---|---|---|
| placer + router | 0.5 | 8 | two cells of twelve; entrysync_dffr_x1 and sync2r are far larger models |
| characterisation | — | 35 | not built (signoff/pending: entrysync-own:budget:characterisation) |
| metastability + loop-gain benches | — | 15 | not built |
| OpenROAD block | — | 12 | not built |
| `signoff run` without its benches | 1.5 | 30 | |
| total | 2.6 (with the unit tests) | ≤ 100 | |

CI adds the installation of the Python packages (ortools, klayout, numpy, pytest) into a venv.
