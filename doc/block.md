# The cdc_demo block

cdc_demo is a small clock-domain crossing that is placed and routed by OpenROAD-flow-scripts
on the ihp-sg13g2 platform. Its purpose is to show that the entrysync row cells route in a real
block beside the PDK's sg13g2_stdcell logic, and to give `signoff` the block that its `routed`
check judges. The configuration is kept in block/, and the flow writes everything under
build/block/, which is never committed.

## The design

Domain A counts in binary and in Gray code on clk_a. Each bit of the Gray count crosses into
domain B through an entrysync_sync2r_x1, whose two resolving stages are cleared by the
synchronised reset of domain B. Domain B decodes the synchronised Gray count back to binary and
counts the steps that it sees. Each domain has a reset synchroniser of two entrysync_dffr_x1,
whose D input is tied high and whose RESET_B is the domain's reset input inverted by an
entrysync_inv_x1. The synchronised reset clears the kit flip-flops of its domain. The counters
and the decoder are synthesised from the PDK's cells.

| port | direction | domain | function |
|---|---|---|---|
| clk_a | input | A | clock of domain A, 5 ns in the SDC |
| rst_a | input | A | reset of domain A, asserted high, asynchronous |
| enable_a | input | A | the counter of domain A counts while it is high |
| count_a[3:0] | output | A | binary count of domain A |
| clk_b | input | B | clock of domain B, 7 ns in the SDC |
| rst_b | input | B | reset of domain B, asserted high, asynchronous |
| pointer_b[3:0] | output | B | the count of domain A, synchronised and decoded |
| count_b[3:0] | output | B | the number of steps of pointer_b, modulo 16 |

The two clocks are declared asynchronous to each other, so the crossing itself is not timed.

The entrysync cells are instantiated by name in block/cdc_demo.v. Synthesis never chooses them,
because they are on the flow's DONT_USE_CELLS list.

| instances | cell | role |
|---|---|---|
| reset_a_inv, reset_b_inv | entrysync_inv_x1 | invert each reset input to RESET_B |
| reset_a_first, reset_a_second, reset_b_first, reset_b_second | entrysync_dffr_x1 | reset synchroniser of each domain |
| cross0 … cross3 | entrysync_sync2r_x1 | the synchroniser of each Gray bit, cross0 and cross1 in adjacent rows |
| TAP_TAPCELL_ROW_* | entrysync_tap | inserted by the tap step, at least one in every row |

## The flow

block/config.mk sets the design for the flow, and the Tcl files beside it are hooks that the
flow sources before or after its steps.

| item | value | note |
|---|---|---|
| die | 93.12 um × 94.50 um | the platform's power ring takes 16.5 um outside the core |
| core | 57.60 um × 56.70 um, 15 rows of 120 CoreSite sites | the platform's TopMetal1 straps need a core at least 53.6 um wide (PDN-0185) |
| power grid | the platform's own | Metal1 rails, TopMetal1 and TopMetal2 straps and ring |
| pins | top and bottom edges | the left and right edges are left clear of the rails' via stacks |
| taps | entrysync_tap, `tapcell -distance 20` | at least one in every row |
| fixed instances | cross0 in ROW_7 from site 23, cross1 in ROW_8 from site 42 | FIRM, clear of the taps |
| fill | sg13g2_fill_1 and sg13g2_fill_2 | the decap cells are left out, because they are reported to break M1.b |
| placement density | 0.70 | |
| seed | OR_SEED = 1 | the only seed of the flow |
| cores | NUM_CORES from the machine | `nproc`, which gives 2 under `taskset -c 0,1` |

The entrysync cells are read from build/, their LEF, GDS and the typical and slow Liberty that
`make` writes. The flow merges the cells' GDS into the block's GDS. Every slice carries
entrysync_tap as a subcell drawn exactly as build/gds/entrysync_tap.gds draws it, so the merge
finds one definition of entrysync_tap. A unit test of the layout holds every slice to that.

Two of the synchronisers are fixed in adjacent rows before global placement, so that the router
meets the Metal3 wires of entrysync_sync2r_x1 in two neighbouring rows at once. Over the cell,
these wires take 3 or 4 of the Metal3 tracks of its row from the block router (the plan,
Section 3). place.tcl places cross0 and cross1 where the flow table gives, in the orientation of
each row, with the status FIRM, which neither the global nor the detailed placer changes. Their
sites are chosen clear of the taps, which tapcell puts at site 41 of the even rows and at
site 83 of the odd rows. The hook fails with an error that names the instance when the instance
or its row is missing, when its sites run past the end of the row, and when another instance
holds its place. cross2 and cross3 are placed by the flow like any other cell.

The inverters and the taps of entrysync are marked dont_touch, so that no repair step removes,
resizes or swaps them. The sequential cells are not marked. A marked instance takes no buffer
before its input pins, and the flow then stops with RSZ-3006, while the nets into CLK, D and
RESET_B of the sequential cells must be buffered wherever their slew would pass the cells'
max_transition of 0.174 ns. No library of the flow holds a cell that the resizer could put in
place of a sequential cell of entrysync, and none of them is a buffer, so no repair step can
resize or remove them unmarked. The mark must be cleared wherever a step must reconnect a pin
of the cell. Note that place.tcl moves marked instances, which the mark allows, because placing
reconnects no pin.

| step | hook | what it does |
|---|---|---|
| before the floorplan | mark.tcl | marks the inverters and the taps |
| after the taps | place.tcl | places cross0 and cross1 in adjacent rows, FIRM |
| before the power grid | unmark.tcl | clears the mark, because the global connections skip a marked instance and its VDD and VSS stay unconnected (ODB-0383) |
| after the power grid | mark.tcl | marks the inverters and the taps again |
| before clock tree synthesis | cts.tcl | clears the mark of every entrysync instance on a clock net, because CTS reconnects its clock pin (ODB-0370) |
| after clock tree synthesis | mark.tcl | marks the inverters and the taps again |
| after the final report | netlist.tcl | writes 6_final_all.v, the final netlist with the tap and fill cells |

The clock trees are built of sg13g2_buf_8 and sg13g2_buf_16 (CTS_BUF_LIST), so that the CLK
pins of the entrysync cells stay within their max_transition. In a run of `make block` on
2026-12-21 with the views of commit cc09018 and the platform's own choice, sg13g2_buf_4 at the
leaves, CLK of the four synchronisers reached 0.22 ns at tt. In `make block` on commit 342adee
the flow's final report lists no pin past its max_transition at tt, the least slack being
0.080 ns. OpenSTA, given the final SPEF and the slow Liberty of the PDK and of entrysync, finds
none at ss, the least slack being 0.04 ns at D of cross3.

An earlier version of the slice kept its Activ only 0.105 um from its edges, so that the
PMOS Activ of entrysync_inv_x1 had 0.175 um of its own pSD, against pSD.c's 0.18 um, where
nothing with a pSD band abutted it. The slice now keeps Activ 0.11 um from its edges (The
entrysync slice template, The grid in x), and the block places the inverter like any cell.

## Running it

```
make block
```

`make block` needs `make` first, and it is run again whenever block/, the cells' views or the
block's Python change. It empties build/block/, writes the black boxes, runs the flow once from
synthesis to the merged GDS, checks the instances of the final netlist and the rows of the
synchronisers, and reads the antenna report. `make check` runs it before the unit tests and
`signoff run`.

| file under build/block/ | contents |
|---|---|
| blackbox.v | a Verilog black box of each row cell that the typical Liberty does not hold yet |
| flow.out | the flow's own output |
| results/ihp-sg13g2/cdc_demo/base/6_final.odb | the routed database, which [routed] of signoff/entrysync.toml names |
| results/ihp-sg13g2/cdc_demo/base/6_final.gds | the merged GDS, which [routed] names |
| results/ihp-sg13g2/cdc_demo/base/6_final_all.v | the final netlist with every cell |
| results/ihp-sg13g2/cdc_demo/base/6_final.def | the final placement, whose rows the instance check reads |
| instances.txt | the result of the instance check |
| antenna/ | the run of the PDK's antenna rules on 6_final.gds |
| antenna.txt | the result of the antenna reader |

A cell that is in the library but not in the typical Liberty comes into the block as a black
box, with the ports and directions of its CDL. The flow then places and routes it from its LEF,
and `signoff` compares its layout with its CDL, but OpenSTA cannot time its paths. Every row
cell is in the typical Liberty today, so blackbox.v is empty and the flow reads the timing of
each cell.

## Checks of the block

The instance check, `python -m entrysync.block check`, reads 6_final_all.v. It fails when a row
cell of signoff/entrysync.toml has no instance in the block, when an entrysync instance of
block/cdc_demo.v is missing from the netlist under its name, when a kit cell stands in its
place, and when another entrysync cell stands in its place. A new row cell therefore fails the
check until the block instantiates it, and the block grows with the library. A netlist that is
missing, empty, truncated or cannot be read fails with an error that names the problem.

The same command reads the rows of entrysync_sync2r_x1 from the final DEF, which is 6_final.def
beside the netlist unless --def names another. It fails when the block places fewer than four
entrysync_sync2r_x1, and when no two of them sit in adjacent rows, counted from the bottom row
of the DEF. Two synchronisers in one row do not count as adjacent. A DEF that is missing, holds
no row, ends inside its components or holds a component that cannot be read fails with an
error that names the problem, and so does a synchroniser that is unplaced or off every row.

The antenna check, `python -m entrysync.antenna`, runs the PDK's run_drc.py with
--antenna_only on the block's GDS and reads the report that it leaves. The exit code of
run_drc.py is not the verdict, because it exits 1 both on violations and on some failures. The
reader passes only a KLayout report database of the expected top cell that exists, parses,
lists the antenna rules (Ant.*) and holds no item. The same reader is meant for the bank macro.

`signoff run signoff/entrysync.toml --only routed` judges the block. It checks that the block
uses every row cell as it is now drawn, and it runs the PDK's DRC and an LVS of the block.
Timing, antennas and density of the block are not part of that check.

## Results

The figures below are those of `make block` in the run of `make bench-ci` on commit b4f37a3
("CPU budget"), with the four entrysync_sync2r_x1 in the crossing.

| item | result |
|---|---|
| instances | 429, of which 27 entrysync cells (4 entrysync_sync2r_x1, 4 entrysync_dffr_x1, 2 entrysync_inv_x1, 17 entrysync_tap), 78 PDK logic cells and 324 fill cells |
| design area | 2145 um², 66 % of the core |
| synchronisers | cross0 in ROW_7 and cross1 in ROW_8 as fixed, cross2 in ROW_10 and cross3 in ROW_13 as the flow placed them |
| detailed router | 26 violations after its first iteration and 0 after its seventh, 2017 um of wire, of which 649 um on Metal3 |
| antenna | no violation |
| timing | worst slack 3.46 ns and no negative slack |
| time | 421.7 s of wall time and 733.7 CPU-s on two cores, of which global routing took 251.3 CPU-s and detailed routing 398.7 CPU-s |

Pin access took 249 CPU-s of global routing and 278 CPU-s of detailed routing, by the
routers' own logs (DRT-0267), against 35.9 and 49.9 CPU-s for the whole of each step with the
crossing of eight entrysync_dffr_x1. CLK and RESET_B of entrysync_sync2r_x1 carry long Metal3
pin shapes, and the flow takes more than the plan estimates for the OpenROAD block (the plan,
Section 15). In the run of `make bench-ci` on commit 5236457, with the same cells, global
routing took 175.4 CPU-s and detailed routing 306.4 CPU-s, and the detailed router ended with 0
violations. "Pin access" below measures the cost of each master.

The figures below are those of the run of `make bench-ci` on commit e497c8a that "CPU budget"
names, with the routed check of the `signoff run` in it. Its CPU time is given there. The
crossing was then made of eight entrysync_dffr_x1.

| item | result |
|---|---|
| instances | 431, of which 31 entrysync cells (12 entrysync_dffr_x1, 2 entrysync_inv_x1, 17 entrysync_tap), 82 PDK logic cells and 318 fill cells |
| design area | 2192 um², 67 % of the core |
| detailed router | 0 violations after its fourth iteration, 2118 um of wire |
| signoff `routed` | uses entrysync_dffr_x1, entrysync_inv_x1 and entrysync_tap as now drawn, DRC no violation, LVS 1258 devices match |
| antenna | no violation of the 31 antenna rules of the PDK's deck |
| timing | worst slack 3.47 ns and no negative slack, on the typical Liberty of both the PDK and entrysync |

OpenSTA times entrysync_dffr_x1 and entrysync_inv_x1 by the Liberty that `make` writes. The
closest asynchronous check in the final report is the recovery of RESET_B at reset_a_first, with
3.91 ns of slack, and the clock-to-Q of reset_a_second into the PDK flops' RESET_B leaves their
removal check 0.68 ns of slack. Paths from one clock domain into the other are not timed.

The first run of the block, before the present configuration, failed the DRC of `routed` at
two places. The router had put a Via1 of the clock net 0.005 um from a Via1 inside an
entrysync_dffr_x1 (V1.b), because the cells' LEF then listed Metal1 and Metal2 but no Via1.
The LEF writer now writes each Via1 with its pin or as an obstruction. An entrysync_inv_x1 stood
at the start of a row with nothing to its left (pSD.c), which the slice's wider keep-out at its
edges now prevents.
That run also placed pins on the left and right edges, and the detailed router took 385 s of
wall time to clear a Metal3 spacing violation beside the power ring.

## Pin access

Before it routes, OpenROAD's detailed router finds access points on every pin of every distinct
placement of a master, that is, for each orientation and each offset of the master against the
routing tracks, and then searches for a pattern of access points that fit together. It does so
in the global route and again in the detailed route. `make pin-access` measures that step on
each row cell with signal pins and on sg13g2_dfrbp_1, with one OpenROAD run a master on one
thread (entrysync/pinaccess.py and block/pin_access.tcl). Each run reads the platform's LEF,
the master's LEF from build/lef, and a placed DEF that holds that master alone, makes the
platform's tracks, sets the routing layers Metal2 to Metal5 and runs `pin_access`. It is a
benchmark, not a check.

```
make pin-access                      # one master after the other
make pin-access PIN_ACCESS_JOBS=2    # two at a time, as make bench-ci runs it
```

The sample DEFs are tests/cases/block/pin_access/MASTER.def.txt, written by `python -m
entrysync.pinaccess sample MASTER` from the committed LEF. A row of 3.78 um meets the
horizontal tracks of 0.48 um at eight offsets, and a site of 0.48 um meets the vertical tracks
of 0.42 um at seven phases. Each DEF therefore holds sixteen rows with one instance each. The
first eight rows alternate N and FS as a block's rows do, and the last eight are turned the
other way, so that both orientations meet each of the eight offsets. The instance of row k
stands k sites from the left modulo 7, so that the seven phases are all met. OpenROAD counts two
instances as one placement when they share the master, the orientation and the offset of their
origin against the tracks of each layer from the lowest pin layer to one above the highest.
The origin of an FS instance is its top edge. In a block whose rows alternate, two rows of one
orientation lie 7.56 um apart, 0.36 um modulo 0.48 um, so each orientation meets only four of
the eight offsets there, and which four depends on the core's origin. The sample holds all
sixteen pairs, and OpenROAD counted 16 distinct placements for each master.

OpenROAD prints the CPU time of the step in whole seconds (DRT-0267). The bench reads it with
the count of distinct placements (DRT-0164) and of pins without an access point. A run that
ends with an error, a log without those lines, a count of placements other than the DEF's or
a pin without an access point stops the bench. A total under 10 CPU-s is reported as under the
resolution of the print, never as a figure. The bench gives each master's CPU time a placement
and a site, and the ratio a site to sg13g2_dfrbp_1's. The plan's bound is twice
sg13g2_dfrbp_1's a site (the plan, Section 7).

### Results

The figures below were printed on 2026-12-21 by `python -m entrysync.pinaccess run`, the
command of `make pin-access`, on the working tree that became commit 719d035, whose LEF views
are those of commit 9758cfb. Each master ran on a core of its own, and other work ran on the
machine's other cores. Repeated runs of the same DEF on this machine spread by 8 % for
sg13g2_dfrbp_1 and up to 25 % for entrysync_dffr_x1 in CPU time, while the count of instructions
that valgrind's cachegrind gave for one entrysync_dffr_x1 was the same in two runs to 1e-7. A
ratio under 1.3 is therefore within that spread.

| master | sites | CPU | a placement | a site | against sg13g2_dfrbp_1 a site |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 29 | 52 CPU-s | 3.25 CPU-s | 0.112 CPU-s | 1 |
| entrysync_inv_x1 | 4 | under 10 CPU-s | | | |
| entrysync_dffr_x1 | 29 | 66 CPU-s | 4.12 CPU-s | 0.142 CPU-s | 1.27 |
| entrysync_sync2r_x1 | 58 | 1379 CPU-s | 86.19 CPU-s | 1.486 CPU-s | 13.3 |

entrysync_dffr_x1 meets the bound. entrysync_sync2r_x1 does not, and stands in signoff/pending
under `entrysync-own:lef:pin_access`.

### The cause

Copies of the synchroniser's LEF, each changed in one way and no longer true to the layout,
were run on the same sample with the same script, to find what drives the cost. They were used
for nothing else. These runs shared their cores with other work, so their times are rougher
than those above.

| copy of the LEF | access points generated | CPU |
|---|---|---|
| as written | 1637 | 1379 CPU-s |
| without the Metal3 and Via2 shapes of CLK and RESET_B | 949 | 212 CPU-s |
| without the obstructions | 1607 | 259 CPU-s |
| without both | 924 | 43 CPU-s |
| with each pin's Metal1 alone, the rest of its metal left out | 1002 | 217 CPU-s |

The Metal3 wires of CLK and RESET_B drive most of the cost. Each is 14.21 um long and crosses
34 of the vertical Metal4 tracks, so the router offers an access point at each crossing. The
pattern search then tries each access point of one pin against each of the next pin's in a
design-rule check of both vias, and the obstructions of the whole cell lie inside that check,
because the two vias may be a cell's width apart. One placement alone, run in the same way,
took 125 CPU-s, of which 3.8 s went to the access points and the rest to the pattern. Without
the Metal3 shapes the synchroniser would cost 0.228 CPU-s a site, 2.04 times sg13g2_dfrbp_1's,
just over the bound.

The plan, Section 7, makes the Metal3 wires of a composed cell pin shapes, and the LEF must
keep every pin's metal as its port. The LEF writer and the composition were therefore left as
they are. What the fix should be is a decision for the plan.
