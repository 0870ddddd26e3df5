# CPU budget

Counts bound every search, and CPU time is measured, not limited. `make bench-ci` runs a clean
`make`, then each cell's solve again on its own, the solves of entrysync_dffr_x1 with its own
layout input and the trial inputs of tests/cases/dffr_layout, each corner's characterisation
again on its own, the unit tests and `signoff run`, all on cores 0 and 1 (`taskset -c 0,1`). It
prints the user plus system CPU time of each, children included, and its peak memory. For each
solve of a cell it prints the sites, the placement's bound, breaks and empty gate slots, its
densest cut against its offer, the conflicts and status of each placement step, the rounds of
negotiation, the nets left out at each choice, and the conflicts and status of the last routing
solve. A solve that fails is timed all the same, and its error is printed.

```
make bench-ci
```

## Run of 2026-12-20 on the widened slice

The run below was made by `make bench-ci` on the working tree of commit 108fc48 with the
changes of the widened slice, before they were committed together with this page. The sources
it measured are those of that commit.

| stage | what it ran | CPU | wall | peak memory |
|---|---|---|---|---|
| `make` | CDL of all three cells, solution, GDS, LEF and extraction of entrysync_tap and entrysync_inv_x1, and both corners of the characterisation | 66.1 CPU-s | 41.7 s | 165 MB |
| solve of entrysync_tap | the template alone | 1.1 CPU-s | 1.1 s | 154 MB |
| solve of entrysync_inv_x1 | placement and routing | 1.4 CPU-s | 1.3 s | 165 MB |
| solves of entrysync_dffr_x1 | its layout.toml and the two trial inputs of the stage | 188.0 CPU-s | 187.8 s | 227 MB |
| characterisation at tt | entrysync_inv_x1, 51 transients, and entrysync_tap | 23.3 CPU-s | 13.6 s | 33 MB |
| characterisation at ss | the same | 23.8 CPU-s | 14.4 s | 33 MB |
| `pytest` | 200 unit tests and one listed miss, with several layouts of entrysync_inv_x1, the two latch cases and a few ngspice runs | 52.4 CPU-s | 51.9 s | 202 MB |
| `signoff run` | every check, with meta_dffr on the schematic of entrysync_dffr_x1 and on sg13g2_dfrbp_1 at both corners | 700.5 CPU-s | 393.6 s | 407 MB |

By its own report, `signoff run` spent 374 s in spec, which runs meta_dffr at tt and ss side by
side. This run does not time meta_dffr apart. On commit b669785 its command was run outside
`signoff` with the environment and netlists that `signoff` had set, both corners side by side
under `taskset -c 0,1`. It took 308.5 CPU-s at tt and 415.6 CPU-s at ss, each for 65 transients
of entrysync_dffr_x1, 64 of sg13g2_dfrbp_1 and one loop-gain run.

The peak memory of the characterisation is that of one ngspice process, not of the Python
process that starts them.

entrysync_inv_x1 takes 4 sites. Both placement steps end OPTIMAL with no conflict. The
negotiation settles in its first round, the first choice of the CP-SAT model leaves no net out,
and the final choice ends OPTIMAL with no conflict. Most of its 1.4 CPU-s is Python start-up and
the negotiation.

## The flop

entrysync_dffr_x1 lays out on the widened slice. Its own layout.toml gives 29 sites, the width
of sg13g2_dfrbp_1. The placement meets its bound of one diffusion break and takes the 7 empty gate
slots that its column order asks for, and every cut lies within its offer. The routing solve
takes 68.7 CPU-s and 221 MB. The flop is not yet built by `make`, so its solve is timed apart,
and its figures per step come with its sign-off. The two trial inputs hold CLK and RESET_B on
reserved Metal1 tracks edge to edge, as a stage for sync2r would.

| input | sites | CPU | peak memory | result |
|---|---|---|---|---|
| cells/entrysync_dffr_x1/layout.toml | 29 | 68.7 CPU-s | 221 MB | laid out |
| reserve_high, CLK on 2.10 um and RESET_B on 2.52 um | 29 | 92.3 CPU-s | 227 MB | INFEASIBLE, groups spacing, trees:Q, trees:VSS |
| reserve_low, CLK on 2.10 um and RESET_B on 1.26 um | 29 | 27.0 CPU-s | 176 MB | net Q has no tree inside its window |

On the first template the flop's own input ended INFEASIBLE after 62.1 CPU-s, in the run of
commit 143cdbd that the previous version of this page recorded.

## Against the plan's budget

The plan, Section 15, sets a target for each stage and binds the total. The CPU-minutes below
are those of the run above, but for the testbench, which was timed apart.

| stage | CPU-minutes now | target | state |
|---|---|---|---|
| placer and router | 0.04 | 8 | two cells of twelve; the flop's solve alone takes 1.15 and waits for its place in `make` under entrysync-own:budget:generator |
| characterisation | 0.78 | 35 | entrysync_inv_x1 only in this run; the flop's own run is in "Characterisation", Runs and budget, and its count waits under entrysync-own:budget:characterisation |
| metastability and loop-gain testbenches | 12.1 | 15 | meta_dffr only, timed apart on commit b669785 |
| OpenROAD block | — | 12 | not built |
| `signoff run` without its testbenches | not separable in this run | 30 | 11.7 CPU-minutes with meta_dffr, against 12.1 for meta_dffr alone in the other run |
| total | 13.7 for what CI runs (`make`, the unit tests and `signoff run`), 17.6 with the solves and characterisations run again alone | ≤ 100 | |

CI also creates the venv and installs the Python packages of pyproject.toml, which the run above
does not count.
