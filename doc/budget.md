# CPU budget

Counts bound every search, and CPU time is measured, not limited. `make bench-ci` first runs the
stages of CI as .ci/run runs them, on cores 0 and 1 (`taskset -c 0,1`). These are the install
of the venv, `make -j2 all` with both corners of the characterisation side by side, `make
block`, and the unit tests, the PDK's KLayout LVS and `signoff run` side by side. It then runs
each cell's solve again on its own, the pin-access bench with two masters at a time (`make
pin-access`, see "The cdc_demo block"), and the solves of entrysync_dffr_x1 with the trial
inputs of tests/cases/dffr_layout. It prints the user plus system CPU time of each stage, children
included, its wall time, the cores it kept busy and its peak memory, and the sum over CI's
stages. For the characterisation it prints each cell's transients and their CPU time, and for
the block each flow step that took a CPU-second or more and the detailed router's last count of
violations. For each solve of a cell it prints the sites, the placement's bound, breaks and
empty gate slots, its densest cut against its offer, the conflicts and status of each placement
step, the rounds of negotiation, the nets left out at each choice, and the conflicts and status
of the last routing solve. A solve that fails is timed all the same, and its error is printed.

```
make bench-ci
```

## Characterisation of commit cc09018, 2026-12-21

The characterisation alone was timed on the product code of commit cc09018, whose sequential
cells have 4 × 4 constraint tables, pulse widths at five slews and delay runs with
`chgtol=1e-16`, beside that of commit da3111e. Both ran at the same time on the same
extracted netlists, each with both corners side by side on two cores of its own (`taskset -c
4,5` and `taskset -c 6,7`, `python -m entrysync.char tt` and `ss` as `make -j2` starts them).
The figures are user plus system CPU time, children included.

| commit | transients of dffr_x1 tt / ss | transients of sync2r_x1 tt / ss | CPU | wall |
|---|---|---|---|---|
| da3111e | 561 / 561 | 561 / 561 | 1301.8 CPU-s | 661.3 s |
| cc09018 | 613 / 621 | 623 / 618 | 1594.1 CPU-s | 801.7 s |

The characterisation therefore takes 140 s more of CI's wall time on 2 cores.

The whole of `bash .ci/run` was then timed twice on clean clones beside a copy of shared/, one
after the other, under `taskset -c 0,1` on the same machine, with an empty HOME. On commit
342adee it took 29.4 minutes and 56.0 CPU-minutes and ran 413 unit tests with 2 listed misses.
On commit da3111e it took 26.4 minutes and 49.9 CPU-minutes. Note that this machine ran the
stages faster than the one that made the runs below, where `make -j2 all` alone took 23.0
minutes on commit 5236457. In an earlier
pair of runs of the same kind, the code of commit 0ed5015, with the new tables but the PDK's
loads and ngspice's default charge tolerance, took 675.1 s against 727.9 s for da3111e.

## Run of commit 5236457, 2026-12-21

The run below was made by `make bench-ci` on commit 5236457, the first with meta_sync2r and with
constraints bisected to 1 ps. Its first four stages are CI's, in CI's order.

| stage | what it ran | CPU | wall | busy cores | peak memory |
|---|---|---|---|---|---|
| install | the venv with the packages of pyproject.toml | 28.6 CPU-s | 29.3 s | 0.98 | 112 MB |
| `make -j2 all` | CDL, solutions, GDS, LEF and extraction of all four cells, and both corners of the characterisation side by side | 2554.1 CPU-s | 1378.2 s | 1.85 | 220 MB |
| `make block` | the flow of cdc_demo with four entrysync_sync2r_x1, the instance check and the PDK's antenna rules | 548.8 CPU-s | 318.4 s | 1.72 | 691 MB |
| `make -j2 test klvs signoff` | 367 unit tests and one listed miss, the PDK's KLayout LVS of three cells and the listed miss, and `signoff run` with meta_dffr and meta_sync2r at both corners, side by side | 2387.6 CPU-s | 1214.8 s | 1.97 | 445 MB |
| CI's stages | the four above | 5519.2 CPU-s | 2940.7 s | 1.88 | |
| solve of entrysync_tap | the template alone | 1.3 CPU-s | 1.2 s | | 154 MB |
| solve of entrysync_inv_x1 | placement and routing | 1.5 CPU-s | 1.4 s | | 166 MB |
| solve of entrysync_dffr_x1 | placement and routing with its four stack access points | 140.3 CPU-s | 140.2 s | | 217 MB |
| solve of entrysync_sync2r_x1 | the composition of two stages | 1.2 CPU-s | 1.1 s | | 153 MB |
| trial solve reserve_high | INFEASIBLE, as before | 141.6 CPU-s | 141.5 s | | 220 MB |
| trial solve reserve_low | no tree for Q, as before | 43.9 CPU-s | 43.8 s | | 177 MB |

CI's stages took 49.0 minutes of wall time and 92.0 CPU-minutes, with 1.88 cores busy. The run of
commit b4f37a3 below took 102.9 CPU-minutes in the same stages, run one after the other in 59.6
minutes with 1.72 cores busy, and without meta_sync2r, whose two corners alone take 13.7
CPU-minutes (below). The 1 ps step took each flop's characterisation from 675 to 561 transients
a corner. The characterisation printed its own CPU time for each cell.

| cell | tt | ss | CPU-s a transient |
|---|---|---|---|
| entrysync_inv_x1, 51 transients | 40.5 CPU-s | 40.7 CPU-s | 0.79 and 0.80 |
| entrysync_dffr_x1, 561 transients | 389.8 CPU-s | 370.3 CPU-s | 0.69 and 0.66 |
| entrysync_sync2r_x1, 561 transients | 774.9 CPU-s | 743.3 CPU-s | 1.38 and 1.32 |

The characterisation took 2359.5 CPU-s in all, 39.3 CPU-minutes against 51.5 in the run of
b4f37a3. A transient of the flop and the synchroniser costs 1.02 CPU-s on average, and one of
the synchroniser twice one of the flop.

The solve of entrysync_dffr_x1 took 140.3 CPU-s here, against 204.1 CPU-s in the run of
b4f37a3 with the same solver and inputs and the same solution. Inside `make -j2 all`, beside the
solves of the other cells, its steps printed 165 CPU-s. The spread between runs has not been
studied.

The metastability testbenches were timed apart on the same commit, each on cores of its own, with
the environment and netlists that `signoff run` had set. meta_dffr took two cores, one for the
cell and one for the PDK flop. The other cores of the machine ran other work at the time.

| testbench | transients | tt | ss |
|---|---|---|---|
| meta_dffr without the PDK flop | 65 and one loop-gain run | 183.4 CPU-s | 254.0 CPU-s |
| meta_dffr with the PDK flop | 65 and 64, and one loop-gain run | 342.8 CPU-s | 479.1 CPU-s |
| meta_sync2r | 65 and one loop-gain run | 348.3 CPU-s | 474.1 CPU-s |

A transient of the testbench on the extracted entrysync_sync2r_x1 costs 1.90 times one on
entrysync_dffr_x1 at tt and 1.87 times at ss, close to the factor of 2 that the plan, Section 15,
takes from the device count. Both testbenches together take 27.4 CPU-minutes. meta_dffr with the
PDK flop took 13.7 of them, against 9.5 timed alone on commit e497c8a. That rise has not been
studied.

## Run of commit b4f37a3, 2026-12-21

The run below was made by `make bench-ci` on commit b4f37a3, the first with
entrysync_sync2r_x1. tests/solve_report.py of that commit could not read a composed solution and
stopped the run after the solves. It was mended in commit 0e40947, and the stages from the
solve of entrysync_sync2r_x1 on were run by the same lines of tests/bench_ci.sh on that commit,
in the same folder and on the same day, after make's outputs. Its product code is that of
b4f37a3.

| stage | what it ran | CPU | wall | peak memory |
|---|---|---|---|---|
| `make` | CDL, solutions, GDS, LEF and extraction of all four cells, and both corners of the characterisation, one after the other | 3408.5 CPU-s | 1880.3 s | 221 MB |
| `make block` | the flow of cdc_demo with four entrysync_sync2r_x1, the instance check and the PDK's antenna rules | 733.7 CPU-s | 421.7 s | 682 MB |
| solve of entrysync_tap | the template alone | 1.7 CPU-s | 1.8 s | 154 MB |
| solve of entrysync_inv_x1 | placement and routing | 1.8 CPU-s | 1.6 s | 166 MB |
| solve of entrysync_dffr_x1 | placement and routing with its four stack access points | 204.1 CPU-s | 204.5 s | 222 MB |
| solve of entrysync_sync2r_x1 | the composition of two stages | 1.6 CPU-s | 1.5 s | 154 MB |
| trial solve reserve_high | entrysync_dffr_x1 with CLK and RESET_B on reserved tracks | 190.0 CPU-s | 190.3 s | 215 MB |
| trial solve reserve_low | the same on other tracks | 64.3 CPU-s | 64.4 s | 177 MB |
| characterisation at tt | 51 transients of entrysync_inv_x1, 675 of entrysync_dffr_x1 and 675 of entrysync_sync2r_x1, each flop in 17 ngspice processes | 1623.9 CPU-s | 847.0 s | 43 MB |
| characterisation at ss | the same | 1466.2 CPU-s | 782.8 s | 42 MB |
| `pytest` | 351 unit tests and one listed miss | 440.5 CPU-s | 442.0 s | 396 MB |
| `make klvs` | the PDK's KLayout LVS of three cells and the listed miss | 34.5 CPU-s | 34.5 s | 397 MB |
| `signoff run` | every check, with meta_dffr at both corners and the routed check of cdc_demo | 1556.9 CPU-s | 799.1 s | 448 MB |

The stages that CI runs took 102.9 CPU-minutes. The characterisation took 51.5 of them, against
7.2 on commit e497c8a. Run alone on cores of their own of the same machine, on the same
netlists and the same day, the characterisation at tt took 472.8 CPU-s for entrysync_dffr_x1
and 1137.1 CPU-s for entrysync_sync2r_x1, 2.4 times the flop. The flop's own 472.8 CPU-s are
2.1 times the 223.9 CPU-s of inverter and flop on commit e497c8a. Gear integration explains
about 11 % of it, because the same run by the trapezoidal rule took 425.1 CPU-s. The rest has
not been studied.

The solve of entrysync_dffr_x1 negotiates for 141.1 CPU-s and makes six choices in 59.1 CPU-s,
the last of which leaves no net out, and its final choice ends OPTIMAL in 0 conflicts. It takes
204.1 CPU-s against 100.5 CPU-s before the stack access points, and against the plan's target of
3 CPU-minutes and 2 GB. The composition of entrysync_sync2r_x1 takes no measurable CPU time.

In cdc_demo, global routing took 251.3 CPU-s and detailed routing 398.7 CPU-s, against 35.9 and
49.9 CPU-s with the crossing of eight entrysync_dffr_x1. Pin access took 249 and 278 CPU-s of
them, by the routers' logs ("The cdc_demo block"). The detailed router ended
with 0 violations.

`bash .ci/run` on a clean clone of commit b4f37a3 under `taskset -c 2,3`, with `make check`
running its stages one after the other, took 3652.9 s of wall time and 103.6 CPU-minutes, just
over the 60 minutes that CI may take on 2 cores, and passed. Commit 0e40947 runs both corners of
the characterisation and then the unit tests, `make klvs` and `signoff run` side by side, two
at a time.

## Run of commit e497c8a, 2026-12-20

The run below was made by `make bench-ci` on commit e497c8a. That version of tests/bench_ci.sh
did not run `make klvs` yet, and wrote the solves run again alone over make's own solutions.
The PDK's KLayout LVS was timed by its own output after the run.

| stage | what it ran | CPU | wall | peak memory |
|---|---|---|---|---|
| `make` | CDL, solution, GDS, LEF and extraction of all three cells, and both corners of the characterisation of all three | 591.4 CPU-s | 358.6 s | 231 MB |
| `make block` | the flow of cdc_demo from synthesis to the merged GDS, the instance check and the PDK's antenna rules | 132.9 CPU-s | 91.6 s | 605 MB |
| solve of entrysync_tap | the template alone | 0.7 CPU-s | 0.7 s | 153 MB |
| solve of entrysync_inv_x1 | placement and routing | 0.9 CPU-s | 0.8 s | 165 MB |
| solve of entrysync_dffr_x1 | placement and routing | 100.5 CPU-s | 100.4 s | 232 MB |
| trial solve reserve_high | entrysync_dffr_x1 with CLK and RESET_B on reserved tracks | 81.2 CPU-s | 81.1 s | 223 MB |
| trial solve reserve_low | the same on other tracks | 22.3 CPU-s | 22.2 s | 176 MB |
| characterisation at tt | 51 transients of entrysync_inv_x1, 675 of entrysync_dffr_x1 in 17 ngspice processes, and entrysync_tap | 223.9 CPU-s | 116.7 s | 35 MB |
| characterisation at ss | the same | 209.6 CPU-s | 108.9 s | 34 MB |
| `pytest` | 278 unit tests and one listed miss, with a second layout of entrysync_dffr_x1, several of entrysync_inv_x1, the latch and chain cases, ngspice runs of the hand decks and two runs of the PDK's antenna rules | 188.1 CPU-s | 187.6 s | 401 MB |
| `signoff run` | every check, with meta_dffr on the extracted entrysync_dffr_x1 and on sg13g2_dfrbp_1 at both corners, and the routed check of cdc_demo | 649.3 CPU-s | 362.9 s | 413 MB |

The run of `signoff run` ended SIGNOFF OPEN, and its routed check passed. `make klvs` printed
5.2 CPU-s for entrysync_inv_x1 and 4.7 CPU-s for entrysync_dffr_x1 on the same commit, and the
listed miss entrysync_tap took 5.1 CPU-s by `/usr/bin/time`.

meta_dffr was then run alone on the same commit, outside `signoff` with the environment and
netlists that `signoff` had set, both corners side by side under `taskset -c 0,1`. It took
251.7 CPU-s at tt and 317.3 CPU-s at ss, each for 65 transients of entrysync_dffr_x1, 64 of
sg13g2_dfrbp_1 and one loop-gain run, and printed the same figures as inside `signoff run`.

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
| clock tree synthesis (4_1_cts) | 2.9 CPU-s |
| global route (5_1_grt), most of it the pin access of the row cells | 35.9 CPU-s |
| detailed route (5_2_route), ending with 0 violations | 49.9 CPU-s |
| GDS merge (6_1_merge) | 2.6 CPU-s |
| final report with extraction (6_report) | 1.7 CPU-s |
| `make block` whole | 132.9 CPU-s, against the plan's target of 12 CPU-minutes |

The rest of `make block`'s time goes to KLayout's technology files, the instance check and the
antenna run. "The cdc_demo block" gives the block's size and results.

## The flop

entrysync_dffr_x1 takes 29 sites, the width of sg13g2_dfrbp_1. The solve prints each step's CPU
time.

| step | CPU | counts |
|---|---|---|
| placement | 0.2 CPU-s | both steps OPTIMAL in 0 conflicts; bound 1, 7 empty gate slots as its order asks; densest cut at slot 24, 4 nets against an offer of 5 |
| negotiation | 40.6 CPU-s | 40 rounds |
| choices | 57.7 CPU-s | eight choices, each leaving out 1 net |
| final choice | 1.0 CPU-s | OPTIMAL in 3 conflicts |
| whole solve | 100.5 CPU-s, 232 MB | against the plan's target of 3 CPU-minutes and 2 GB |

Every one of the eight choices left one net out, and the final solve over all nets found the
routing all the same. The flop's margin is therefore narrow, and a change of its layout input
may end INFEASIBLE.

The two trial inputs hold CLK and RESET_B on reserved Metal1 tracks edge to edge, as a stage for
sync2r would. Neither routes in 29 sites, and the flop cannot take more sites within area_dffr.

| input | sites | result |
|---|---|---|
| reserve_high, CLK on 2.10 um and RESET_B on 2.52 um | 29 | INFEASIBLE, groups spacing, trees:Q, trees:VSS |
| reserve_low, CLK on 2.10 um and RESET_B on 1.26 um | 29 | net Q has no tree inside its window |

## Against the plan's budget

The plan, Section 15, sets a target for each stage and binds CI's wall time to 60 minutes on 2
cores. The CPU-minutes below are those of the run of commit 5236457 above. The testbenches are
taken from their timing apart, and the row of the unit tests, the PDK's LVS and `signoff run`
without them is the rest of that stage's 2387.6 CPU-s.

| stage | CPU-minutes now | the plan's estimate with the central cells | the central cells and the bank at today's cost of a transient |
|---|---|---|---|
| install | 0.5 | none | 0.5 |
| placer and router | 2.8 in `make`, and about 2.3 for the flop's second layout, which is counted with the unit tests | 8 | 5.2, with one flop-size solve for rstsync's stage |
| characterisation | 39.3 | 35 | 64.6, with rstsync at sync2r's 25.3 |
| metastability and loop-gain testbenches | 27.4 | 38 | 54.8, with meta_rstsync's two paths at meta_sync2r's 13.7 each |
| OpenROAD block | 9.1 | 5 | 9.1 |
| bank arcs | none | 3 | 3, not measured |
| unit tests, `make klvs` and `signoff run` without the testbenches | 12.4 | 14 | 15.4, with 3 more for rstsync's checks, not measured |
| total | 92.0 for what CI runs, in 49.0 minutes | about 103 | about 153 |

At the 1.88 busy cores of the run above, 153 CPU-minutes take about 81 minutes on 2 cores, over
the 60 that CI may take. That projection stands in signoff/pending under
`entrysync-own:budget:central_cells`. The plan's estimate took a transient of the testbench on
sync2r at twice the flop's cost, as measured, but took the flop's cost from commit e497c8a,
where a transient of the characterisation cost 0.30 CPU-s against 0.68 now.

CI also pays for the installation of system packages with apt on a fresh machine, which the
run above does not count.
