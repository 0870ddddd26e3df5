# CPU budget

Counts bound every search, and CPU time is measured, not limited. `make bench-ci` runs a clean
`make`, then each cell's solve again on its own, the solve of each cell that does not lay out
yet, each corner's characterisation again on its own, the unit tests and `signoff run`, all on
cores 0 and 1 (`taskset -c 0,1`). It prints the
user plus system CPU time of each, children included, and its peak memory, and for each solve
the sites, the placement's bound, breaks and density, and the conflicts and status of each
CP-SAT step. A solve that fails is timed all the same, and its error is printed.

```
make bench-ci
```

## Run of commit 143cdbd, 2026-12-20

| stage | what it ran | CPU | wall | peak memory |
|---|---|---|---|---|
| `make` | CDL of all three cells, solution, GDS, LEF and extraction of entrysync_tap and entrysync_inv_x1, and both corners of the characterisation | 85.3 CPU-s | 53.6 s | 166 MB |
| solve of entrysync_tap | the template alone | 1.3 CPU-s | 1.2 s | 153 MB |
| solve of entrysync_inv_x1 | placement and routing | 1.8 CPU-s | 1.7 s | 166 MB |
| solves of entrysync_dffr_x1 | its layout.toml and three trial inputs, each ending INFEASIBLE | 168.8 CPU-s | 168.4 s | 288 MB |
| characterisation at tt | entrysync_inv_x1, 51 transients, and entrysync_tap | 39.5 CPU-s | 23.2 s | 33 MB |
| characterisation at ss | the same | 42.1 CPU-s | 24.4 s | 33 MB |
| `pytest` | 178 unit tests and one listed miss, with three more layouts of entrysync_inv_x1 and a few ngspice runs | 41.9 CPU-s | 41.3 s | 210 MB |
| `signoff run` | every check, with meta_dffr on the schematic of entrysync_dffr_x1 and on sg13g2_dfrbp_1 at both corners | 815.2 CPU-s | 468.0 s | 402 MB |

By its own report, `signoff run` spent 448 s in spec, which runs meta_dffr at tt and ss side by
side. The checks that ran beside it on the second core took 318 s to 343 s each. This run does
not time meta_dffr apart. On commit b669785 its command was run outside `signoff` with the
environment and netlists that `signoff` had set, both corners side by side under
`taskset -c 0,1`. It took 308.5 CPU-s at tt and 415.6 CPU-s at ss, each for 65 transients of
entrysync_dffr_x1, 64 of sg13g2_dfrbp_1 and one loop-gain run.

The peak memory of the characterisation is that of one ngspice process, not of the Python
process that starts them.

entrysync_inv_x1 takes 4 sites. Both placement steps end OPTIMAL with no conflict, and the
routing solve ends OPTIMAL after 8 conflicts, because the negotiated routing hands CP-SAT trees
that already fit together. Most of its 1.8 CPU-s is Python start-up and the negotiation.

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
| cells/entrysync_dffr_x1/layout.toml | 23 | 62.1 CPU-s | 269 MB | pin_access, spacing, trees:VDD, trees:WRITE0 |
| gaps | 29 | 79.3 CPU-s | 288 MB | pin_access, spacing, trees:WRITE0 |
| gaps_reserve_high, CLK on 2.10 um and RESET_B on 2.52 um | 29 | 13.7 CPU-s | 195 MB | spacing, trees:VDD, trees:sa |
| gaps_reserve_low, CLK on 2.10 um and RESET_B on 1.26 um | 29 | 13.7 CPU-s | 190 MB | pin_access, trees:WRITE0 |

The same four solves took 29.0, 36.5, 6.5 and 5.5 CPU-s in the run of commit 1e617b8 with the
same generator. The cause of the difference between the two runs was not looked into.

Before commit a07e1cb, which priced nodes in the negotiation and dropped the CP-SAT selection
between rounds, the solve with the flop's own layout.toml took 749 CPU-s and 496 MB (commit
950ee1e, run outside `make bench-ci` with `/usr/bin/time`) and ended INFEASIBLE as well.

## Against the plan's budget

The plan, Section 15, sets a target for each stage and binds the total. The CPU-minutes below
are those of the run above, but for the testbench, which was timed apart.

| stage | CPU-minutes now | target | state |
|---|---|---|---|
| placer and router | 0.05 | 8 | two cells of twelve; the flop waits under entrysync-own:budget:generator |
| characterisation | 1.36 | 35 | entrysync_inv_x1 only; the flop waits under entrysync-own:budget:characterisation |
| metastability and loop-gain testbenches | 12.1 | 15 | meta_dffr only, timed apart on commit b669785 |
| OpenROAD block | — | 12 | not built |
| `signoff run` without its testbenches | 1.5 | 30 | 13.6 CPU-minutes with meta_dffr, less its 12.1 from the other run |
| total | 15.7 for what CI runs (`make`, the unit tests and `signoff run`), 19.9 with the solves and characterisations run again alone | ≤ 100 | |

CI also creates the venv and installs the Python packages of pyproject.toml, which the run above
does not count.
