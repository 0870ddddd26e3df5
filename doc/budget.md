# CPU budget

Counts bound every search, and CPU time is measured, not limited. `make bench-ci` runs a clean
`make`, then each cell's solve again on its own, the solve of each cell that does not lay out
yet, the unit tests and `signoff run`, all on cores 0 and 1 (`taskset -c 0,1`). It prints the
user plus system CPU time of each, children included, and its peak memory, and for each solve
the sites, the placement's bound, breaks and density, and the conflicts and status of each
CP-SAT step. A solve that fails is timed all the same, and its error is printed.

```
make bench-ci
```

## Run of commit 1e617b8, 2026-12-20

| stage | what it ran | CPU | wall | peak memory |
|---|---|---|---|---|
| `make` | CDL, solution, GDS and LEF of entrysync_tap and entrysync_inv_x1 | 3.6 CPU-s | 3.2 s | 166 MB |
| solve of entrysync_tap | the template alone | 0.7 CPU-s | 0.6 s | 153 MB |
| solve of entrysync_inv_x1 | placement and routing | 1.0 CPU-s | 0.9 s | 166 MB |
| solves of entrysync_dffr_x1 | its layout.toml and three trial inputs, each ending INFEASIBLE | 77.5 CPU-s | 77.1 s | 289 MB |
| `pytest` | 135 unit tests and one listed miss, two more layouts of entrysync_inv_x1 among them | 12.4 CPU-s | 12.4 s | 211 MB |
| `signoff run` | lock, drc, abutment, lvs, pex, lef, original, rebuilt and faults, with the other checks open | 37.2 CPU-s | 24.6 s | 408 MB |

By its own report, `signoff run` spent 10 s in drc, 13 s in abutment, 1 s in lvs, 1 s in pex
and 11 s in the fault rule_dropped, which solves entrysync_inv_x1 again in the fault's copy.

entrysync_inv_x1 takes 4 sites. Both placement steps end OPTIMAL with no conflict, and the
routing solve ends OPTIMAL after 8 conflicts, because the negotiated routing hands CP-SAT trees
that already fit together. Most of its 1.0 CPU-s is Python start-up and the negotiation.

## The flop

entrysync_dffr_x1 does not lay out yet. Its placement meets its bound of one diffusion break
with no gap, in 0 conflicts for each step, and its density is 5 tracks. The routing then spends
its 30 rounds of negotiation with places still contested, and the routing solve ends
INFEASIBLE. The build reports that as an error, so the flop is not in the generator row below.
`make bench-ci` solves it with its own layout.toml and with the three trial inputs of
tests/cases/dffr_layout/, which put an empty gate slot between its stages and so take 29 sites,
the width of sg13g2_dfrbp_1.

| input | sites | CPU | peak memory | groups named by the INFEASIBLE solve |
|---|---|---|---|---|
| cells/entrysync_dffr_x1/layout.toml | 23 | 29.0 CPU-s | 268 MB | pin_access, spacing, trees:VDD, trees:WRITE0 |
| gaps | 29 | 36.5 CPU-s | 289 MB | pin_access, spacing, trees:WRITE0 |
| gaps_reserve_high, CLK on 2.10 um and RESET_B on 2.52 um | 29 | 6.5 CPU-s | 194 MB | spacing, trees:VDD, trees:sa |
| gaps_reserve_low, CLK on 2.10 um and RESET_B on 1.26 um | 29 | 5.5 CPU-s | 189 MB | pin_access, trees:WRITE0 |

Before commit a07e1cb, which priced nodes in the negotiation and dropped the CP-SAT selection
between rounds, the solve with the flop's own layout.toml took 749 CPU-s and 496 MB (commit
950ee1e, run outside `make bench-ci` with `/usr/bin/time`) and ended INFEASIBLE as well.

## Against the plan's budget

The plan, Section 15, sets a target for each stage and binds the total. The CPU-minutes below
are those of the run above.

| stage | CPU-minutes now | target | state |
|---|---|---|---|
| placer and router | 0.03 | 8 | two cells of twelve; the flop waits under entrysync-own:budget:generator |
| characterisation | — | 35 | not built, pending under entrysync-own:budget:characterisation |
| metastability and loop-gain testbenches | — | 15 | not built |
| OpenROAD block | — | 12 | not built |
| `signoff run` without its testbenches | 0.6 | 30 | |
| total | 2.2, with the unit tests and the flop's failing solves | ≤ 100 | |

CI also creates the venv and installs the Python packages of pyproject.toml, which the run above
does not count.
