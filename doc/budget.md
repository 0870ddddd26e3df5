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

## Run of commit 3b3efc2, 2026-12-20

The run below was made by `make bench-ci` on commit 3b3efc2, with the unit tests of
tests/test_room.py that the next commit adds.

| stage | what it ran | CPU | wall | peak memory |
|---|---|---|---|---|
| `make` | CDL, solution, GDS, LEF and extraction of all three cells, and both corners of the characterisation of entrysync_tap and entrysync_inv_x1 | 117.7 CPU-s | 109.9 s | 218 MB |
| solve of entrysync_tap | the template alone | 1.1 CPU-s | 1.1 s | 153 MB |
| solve of entrysync_inv_x1 | placement and routing | 1.4 CPU-s | 1.4 s | 165 MB |
| solve of entrysync_dffr_x1 | placement and routing | 71.8 CPU-s | 80.0 s | 218 MB |
| trial solves of entrysync_dffr_x1 | the two trial inputs of the stage | 126.7 CPU-s | 129.3 s | 227 MB |
| characterisation at tt | entrysync_inv_x1, 51 transients, and entrysync_tap | 33.8 CPU-s | 25.7 s | 33 MB |
| characterisation at ss | the same | 31.8 CPU-s | 18.2 s | 33 MB |
| `pytest` | 210 unit tests and one listed miss, with a second layout of entrysync_dffr_x1, several of entrysync_inv_x1, the latch and chain cases and a few ngspice runs | 123.1 CPU-s | 122.8 s | 217 MB |
| `signoff run` | every check, with meta_dffr on the extracted entrysync_dffr_x1 and on sg13g2_dfrbp_1 at both corners | 807.8 CPU-s | 684.3 s | 411 MB |

The run of `signoff run` ended SIGNOFF FAIL on the row area_dffr, which was not yet on the
pending list (it stands there now under a 'tool:' reason), so the benchmark stopped after it.
By its own report it spent 666 s in spec, which runs meta_dffr at tt and ss side by side. On
commit b669785 meta_dffr was run outside `signoff` with the environment and netlists that
`signoff` had set, both corners side by side under `taskset -c 0,1`. It took 308.5 CPU-s at tt
and 415.6 CPU-s at ss, each for 65 transients of entrysync_dffr_x1, 64 of sg13g2_dfrbp_1 and
one loop-gain run. It has not been timed apart on the extracted flop.

The peak memory of the characterisation is that of one ngspice process, not of the Python
process that starts them.

entrysync_inv_x1 takes 4 sites. Both placement steps end OPTIMAL with no conflict. The
negotiation settles in its first round, the first choice of the CP-SAT model leaves no net out,
and the final choice ends OPTIMAL with no conflict. Most of its 1.4 CPU-s is Python start-up.

## The flop

entrysync_dffr_x1 takes 29 sites, the width of sg13g2_dfrbp_1. The solve prints each step's CPU
time.

| step | CPU | counts |
|---|---|---|
| placement | 0.3 CPU-s | both steps OPTIMAL in 0 conflicts; bound 1, 7 empty gate slots as its order asks; densest cut 4 nets against an offer of 5 |
| negotiation | 46.7 CPU-s | 30 rounds |
| choices | 22.0 CPU-s | three choices, leaving out 1, 1 and 0 nets |
| final choice | 1.6 CPU-s | OPTIMAL in 0 conflicts |
| whole solve | 71.8 CPU-s, 218 MB | against the plan's target of 3 CPU-minutes and 2 GB |

The two trial inputs hold CLK and RESET_B on reserved Metal1 tracks edge to edge, as a stage for
sync2r would. Neither routes in 29 sites, and the flop cannot take more sites within area_dffr.

| input | sites | CPU | peak memory | result |
|---|---|---|---|---|
| reserve_high, CLK on 2.10 um and RESET_B on 2.52 um | 29 | 100.5 CPU-s | 227 MB | INFEASIBLE, groups spacing, trees:Q, trees:VSS |
| reserve_low, CLK on 2.10 um and RESET_B on 1.26 um | 29 | 26.2 CPU-s | 174 MB | net Q has no tree inside its window |

On the first template the flop's own input ended INFEASIBLE after 62.1 CPU-s, in the run of
commit 143cdbd.

## Against the plan's budget

The plan, Section 15, sets a target for each stage and binds the total. The CPU-minutes below
are those of the run above, but for the testbench, which was timed apart.

| stage | CPU-minutes now | target | state |
|---|---|---|---|
| placer and router | 3.3 | 8 | three cells of twelve: the solves in `make` (74.3 CPU-s), the layouts of the unit tests, among them the flop's second layout for the determinism test (about 123 CPU-s by pytest's durations), and the fault's build of entrysync_inv_x1 |
| characterisation | 1.1 | 35 | entrysync_inv_x1 only; the flop waits under entrysync-own:budget:characterisation |
| metastability and loop-gain testbenches | 12.1 | 15 | meta_dffr only, timed apart on the schematic on commit b669785 |
| OpenROAD block | — | 12 | not built |
| `signoff run` without its testbenches | about 1.4 | 30 | 13.5 CPU-minutes with meta_dffr, less its 12.1 from the other run |
| total | 17.5 for what CI runs (`make`, the unit tests and `signoff run`), 21.9 with the solves and characterisations run again alone | ≤ 100 | |

CI also creates the venv and installs the Python packages of pyproject.toml, which the run above
does not count.
