# CPU budget

Counts bound every search, and CPU time is measured, not limited. `make bench-ci` runs a clean
`make`, then `make block`, then each cell's solve again on its own, the solves of
entrysync_dffr_x1 with its own layout input and the trial inputs of tests/cases/dffr_layout,
each corner's characterisation again on its own, the unit tests and `signoff run`, all on cores
0 and 1 (`taskset -c 0,1`). It prints the user plus system CPU time of each, children included,
and its peak memory. For the block it prints each flow step that took a CPU-second or more and
the detailed router's last count of violations. For each solve of a cell it prints the sites,
the placement's bound, breaks and empty gate slots, its densest cut against its offer, the
conflicts and status of each placement step, the rounds of negotiation, the nets left out at
each choice, and the conflicts and status of the last routing solve. A solve that fails is
timed all the same, and its error is printed.

```
make bench-ci
```

## Run of commit ae98424, 2026-12-20

The run below was made by `make bench-ci` on commit ae98424.

| stage | what it ran | CPU | wall | peak memory |
|---|---|---|---|---|
| `make` | CDL, solution, GDS, LEF and extraction of all three cells, and both corners of the characterisation of entrysync_tap and entrysync_inv_x1 | 127.5 CPU-s | 102.7 s | 221 MB |
| `make block` | the flow of cdc_demo from synthesis to the merged GDS, the instance check and the PDK's antenna rules | 170.8 CPU-s | 198.0 s | 586 MB |
| solve of entrysync_tap | the template alone | 0.8 CPU-s | 0.9 s | 153 MB |
| solve of entrysync_inv_x1 | placement and routing | 0.9 CPU-s | 0.9 s | 165 MB |
| solve of entrysync_dffr_x1 | placement and routing | 50.7 CPU-s | 54.7 s | 216 MB |
| trial solves of entrysync_dffr_x1 | the two trial inputs of the stage | 111.9 CPU-s | 126.8 s | 227 MB |
| characterisation at tt | entrysync_inv_x1, 51 transients, and entrysync_tap | 23.7 CPU-s | 20.1 s | 35 MB |
| characterisation at ss | the same | 22.3 CPU-s | 13.4 s | 35 MB |
| `pytest` | 239 unit tests and two listed misses, with a second layout of entrysync_dffr_x1, several of entrysync_inv_x1, the latch and chain cases, a few ngspice runs and two runs of the PDK's antenna rules | 146.4 CPU-s | 145.9 s | 400 MB |
| `signoff run` | every check, with meta_dffr on the extracted entrysync_dffr_x1 and on sg13g2_dfrbp_1 at both corners, and the routed check of cdc_demo | 736.2 CPU-s | 421.5 s | 412 MB |

The run of `signoff run` ended SIGNOFF OPEN, and its routed check passed. By its own report it
spent 398 s in spec, which runs meta_dffr at tt and ss side by side. On commit b669785
meta_dffr was run outside `signoff` with the environment and netlists that `signoff` had set,
both corners side by side under `taskset -c 0,1`. It took 308.5 CPU-s at tt and 415.6 CPU-s at
ss, each for 65 transients of entrysync_dffr_x1, 64 of sg13g2_dfrbp_1 and one loop-gain run. It
has not been timed apart on the extracted flop.

The peak memory of the characterisation is that of one ngspice process, not of the Python
process that starts them. Note that the wall times depend on what else ran on cores 0 and 1,
which `taskset` does not reserve.

entrysync_inv_x1 takes 4 sites. Both placement steps end OPTIMAL with no conflict. The
negotiation settles in its first round, the first choice of the CP-SAT model leaves no net out,
and the final choice ends OPTIMAL with no conflict. Most of its 0.9 CPU-s is Python start-up.

## The block

The flow of cdc_demo ran on two cores (NUM_CORES from `nproc` under `taskset -c 0,1`). The
steps below took a CPU-second or more, by the flow's own logs. The other steps, synthesis,
floorplan, power grid, global and detailed placement and fill among them, took under a
CPU-second each.

| step | CPU |
|---|---|
| clock tree synthesis (4_1_cts) | 4.6 CPU-s |
| global route (5_1_grt), most of it the pin access of the row cells | 55.4 CPU-s |
| detailed route (5_2_route), ending with 0 violations | 60.5 CPU-s |
| GDS merge (6_1_merge) | 2.7 CPU-s |
| final report with extraction (6_report) | 1.7 CPU-s |
| `make block` whole | 170.8 CPU-s, against the plan's target of 12 CPU-minutes |

The rest of `make block`'s time goes to KLayout's technology files, the instance check and the
antenna run. "The cdc_demo block" gives the block's size and results.

## The flop

entrysync_dffr_x1 takes 29 sites, the width of sg13g2_dfrbp_1. The solve prints each step's CPU
time.

| step | CPU | counts |
|---|---|---|
| placement | 0.2 CPU-s | both steps OPTIMAL in 0 conflicts; bound 1, 7 empty gate slots as its order asks; densest cut 4 nets against an offer of 5 |
| negotiation | 32.2 CPU-s | 30 rounds |
| choices | 16.4 CPU-s | three choices, leaving out 1, 1 and 0 nets |
| final choice | 1.0 CPU-s | OPTIMAL in 0 conflicts |
| whole solve | 50.7 CPU-s, 216 MB | against the plan's target of 3 CPU-minutes and 2 GB |

The two trial inputs hold CLK and RESET_B on reserved Metal1 tracks edge to edge, as a stage for
sync2r would. Neither routes in 29 sites, and the flop cannot take more sites within area_dffr.

| input | sites | CPU | peak memory | result |
|---|---|---|---|---|
| reserve_high, CLK on 2.10 um and RESET_B on 2.52 um | 29 | 89.2 CPU-s | 227 MB | INFEASIBLE, groups spacing, trees:Q, trees:VSS |
| reserve_low, CLK on 2.10 um and RESET_B on 1.26 um | 29 | 22.7 CPU-s | 176 MB | net Q has no tree inside its window |

On the first template the flop's own input ended INFEASIBLE after 62.1 CPU-s, in the run of
commit 143cdbd.

## Against the plan's budget

The plan, Section 15, sets a target for each stage and binds the total. The CPU-minutes below
are those of the run above, but for the testbench, which was timed apart, and for the layouts
inside the unit tests, which pytest's durations gave on the same commit.

| stage | CPU-minutes now | target | state |
|---|---|---|---|
| placer and router | 2.5 | 8 | three cells of twelve: the solves in `make` (52.4 CPU-s), the layouts of the unit tests, among them the flop's second layout for the determinism test (about 98 s by pytest's durations), and the fault's build of entrysync_inv_x1 |
| characterisation | 0.8 | 35 | entrysync_inv_x1 only in this run; the flop's own run is in "Characterisation", Runs and budget, and its count waits under entrysync-own:budget:characterisation |
| metastability and loop-gain testbenches | 12.1 | 15 | meta_dffr only, timed apart on the schematic on commit b669785 |
| OpenROAD block | 2.8 | 12 | cdc_demo with entrysync_inv_x1, entrysync_dffr_x1 and entrysync_tap |
| `signoff run` without its testbenches | not split | 30 | 12.3 CPU-minutes with meta_dffr and the routed check; less the 12.1 of the testbench timed apart it would be 0.2, but that figure is of another commit and the schematic, so the rest is not split |
| total | 19.7 for what CI runs (`make`, `make block`, the unit tests and `signoff run`), 23.2 with the solves and characterisations run again alone | ≤ 100 | |

CI also creates the venv and installs the Python packages of pyproject.toml, which the run above
does not count.
