Design review findings
======================

Three reviews have read the plan ("entrysync: architecture"). The first, "entrysync: design
review of the plan", was held before any code and accepted fifteen findings, DR-01 to DR-15. A
second review found five cases by reading, called R2-1 to R2-5 here. Nothing was simulated for
it, and all five hold for the plan as written. The third review worked cases through the change
of the generator in the plan, Section 5, which followed a measurement of the first generator on
a 30-transistor flop (placement 576 CPU-s without a proof, routing unfinished after 20
CPU-minutes at 2.9 GB). It gave four findings, DR-16 to DR-19, and one finding that was wrong.
The fourth worked cases through the plan's change of the slice's routing room (the plan,
Sections 3 and 5), after the flop could not be routed on the first template, and gave five
findings, DR-20 to DR-24. The fifth, on the cells of several stages, gave DR-25 to DR-29, and
the sixth, on their composition over Metal3, gave DR-30 to DR-32. The seventh, on CI's cost and
the block router's pin access, gave DR-33 to DR-37. DR-35 to DR-37 concern the cost of the
characterisation and are not in the table yet. Faults that the project's own checks missed and
that were found after the reviews are rows F-1 and on. The plan carries the fixes of every
review but the second. The rules that answer the second review are given below the
table.

Each finding needs a test or a run in this project that shows its fix holds. The table names
that test or run. Where the part concerned is not built yet, the table names the key in
signoff/pending that waits for it.

A finding is rated high when it lets a failing cell or figure pass sign-off, or leaves a cell
failing its function. It is rated medium when it stops a build, a testbench or CI, or breaks a
budget, so that the failure is seen. It is rated low when nothing fails. The generator review
rated its own findings, and those ratings are kept.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 31 14 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-01
     - The first stage of sync2r goes metastable at the CLK edge, but the bisection testbench
       watched Q, which moves only at the next edge. The clock-to-Q delay is then flat in Δ, and
       the fit gives τ near 0, which passes tau ≤ 40 ps and makes f_max unbounded.
     - High, because a cell with any τ passes the tau rows.
     - The testbench observes the first stage's output by its schematic net name, which
       ``signoff extract`` keeps. Constraints of multi-stage cells are judged there too (the
       plan, Sections 8 and 9).
     - For entrysync_dffr_x1 the testbench (entrysync/meta) decides each run by the latch
       nodes ma, mb, sa and sb, named as in the schematic, and by Q, which is the first
       stage's output there. Both corners ran through ``signoff run`` (Metastability
       testbench, Results). sync2r's stage-1 net waits for that cell under
       ``entrysync-own:cell:entrysync_sync2r_x1``.
   * - DR-02
     - entrysync_tap has no device. The cdl writer refused a source with no device and klvs.py
       required one, so an order-1 cell could never be built.
     - Medium, because the build stops and the fault is seen.
     - A physical-only cell is declared in its layout.toml and has exactly VDD and VSS and no
       device. The guard parses every element line, refusing an X line or an unknown letter,
       and requires devices only of cells with logic (the plan, Sections 7 and 12).
     - tests/test_cdl.py builds a physical-only cell and refuses one with a device, one with
       ports other than VDD and VSS, and a cell with logic and no device. ``signoff run``
       reports "0 devices and 2 ports match" for the lvs check of entrysync_tap. Answered.
   * - DR-03
     - ``make`` wrote lef/, lib/ and verilog/ in place, so [[rebuilt]] compared a stale
       committed LEF with itself and always passed. Verilog and CDL had no entry at all.
     - High, because a stale committed view passes sign-off.
     - Every view is built under build/, and ``make views`` copies it over the committed file.
       CDL, LEF, Liberty and Verilog are all [[rebuilt]] pairs (the plan, Sections 2 and 7).
     - In the Makefile, ``make`` writes build/ only and ``make views`` copies.
       signoff/entrysync.toml pairs ``lef/*.lef``, ``cells/*/*.cdl``, ``lib/*.lib`` and
       ``verilog/*.v`` with their copies under build/, and ``signoff run`` on the tree of
       commit 1f89305 reports rebuilt with 11 items passed. Answered.
   * - DR-04
     - The bank's supplies were Metal1 rails only. The platform's pdn.tcl has no macro grid,
       rows are cut around macros and the detailed router does not route supplies, so [routed]
       LVS fails. Repair steps may also remove or resize an instantiated clkbuf_x2.
     - High, because repair may remove entrysync instances and the block then passes without
       the cells it is meant to prove.
     - Metal3 supply straps on the bank, the block's own PDN with a macro grid,
       ``set_dont_touch`` on every entrysync instance, and a test that every entrysync cell is
       in the final netlist (the plan, Section 10).
     - Answered for cdc_demo without the bank. block/mark.tcl marks every entrysync instance,
       the mark is cleared around the power grid and clock tree synthesis, and
       tests/test_block.py reads the final netlist. The bank's straps and the block's own PDN
       wait under ``entrysync-own:block:cdc_demo`` and
       ``entrysync-own:bank:entrysync_sync2r_bank8``.
   * - DR-05
     - ``signoff extract`` keeps the port order of sg13g2_dfrbp_1, Q Q_N CLK D RESET_B VDD VSS.
       The shared testbench line D CLK RESET_B Q VDD VSS then stops ngspice or puts D on Q.
     - Medium, because the testbench stops or the reference figures of the PDK flop go wrong,
       and these gate only a stretch row.
     - A wrapper subcircuit maps the ports by name and loads Q_N like Q. A unit test compares
       its ports with the extracted .subckt line (the plan, Section 9).
     - tests/test_meta.py extracts sg13g2_dfrbp_1 with ``signoff extract`` and checks that
       the wrapper calls it with the ports of its .subckt line and loads Q_N. A flop without
       Q_N is refused. The wrapped flop measures τ_m = 77.26 ps at tt and 145.06 ps at ss.
   * - DR-06
     - In rstsync_x1 with D tied high and CLK running, the master is transparent while CLK is
       low, and D drives its node high against the one small clear device. Q rises during
       reset and ``logic`` fails.
     - High, because the reset cell fails its function.
     - RESET_B gates the data input outside the loop. The clear device is sized against the
       pair's pull-up at ss by a ratio that the schematic states. A testbench case keeps
       RESET_B asserted with D high and CLK at f_max (the plan, Section 6).
     - For entrysync_dffr_x1, the testbench's reset run holds RESET_B low with D high and CLK
       at 1 GHz for ten cycles. On the extracted netlist Q stays below 0.22 % of VDD at tt
       and 0.32 % at ss (row reset_hold_dffr, Metastability testbench, Results). rstsync
       waits under ``entrysync-own:cell:entrysync_rstsync_x1``.
   * - DR-07
     - With Δ₀ known to 1e-6 ps and the last sample at Δ₀ + 1e-6 ps, that sample lies up to
       0.69τ off the line, which is 6 % of the spread against a residual limit of 2 %. The 41
       runs also exceeded the budget of 40.
     - Medium, because the fit fails its residual check and the count breaks its budget, both
       visibly.
     - The bisection runs to 1e-6 ps, samples lie at 1e-1 to 1e-4 ps, offsets are taken from
       the capture-side end, and the search starts from the Liberty setup ± 50 ps. This needs
       38 runs (the plan, Section 9).
     - tests/test_meta.py checks the count of 27 halvings from 100 ps to 1e-6 ps and fails a
       run one transient over the limit. With the slave's own bisection of R2-1 the limit is
       64 transients a flop, 65 with the reset run. Every fit of both flops at both corners
       passed the 2 % check (Metastability testbench, Results).
   * - DR-08
     - Dropping Act.b, the most binding spacing, merges the diffusions of two nets. That is an
       LVS short which DRC does not report, so ``fails = "drc"`` is not met. Cnt.f is in the
       rule values of the PDK but not in the deck that run_drc.py runs.
     - Medium, because the fault check fails visibly and no failing cell passes.
     - The fault drops a rule that the deck of the PDK checks, whose breach cannot join nets,
       and that binds in today's layouts (the plan, Section 12).
     - The [[fault]] rule_dropped (tests/faults/rule_dropped.patch) leaves Cnt.c out of the
       model. Cnt.c is in the table deck of the PDK, its breach removes Activ and so joins no
       nets, and it binds at every diffusion end. ``signoff run`` reports the fault as "caught
       by drc:entrysync_inv_x1/Cnt.c". Answered.
   * - DR-09
     - At 1 GHz the master regenerates alone for only 0.5 ns. After the falling edge the slave
       holds the undecided value and resolves with its own τ, so charging τ_master to
       (N − 1)/f misstates MTBF whenever the slave is slower.
     - High, because f_max is overstated and a slow cell passes its f_max row.
     - τ_s is measured with four more samples at the same Δ₀ and an early falling edge. MTBF
       and f_max use both, and both latches are built for regeneration (the plan, Sections 6
       and 9).
     - The testbench measures τ_s after an early falling edge and prints the slower latch as
       tau_ps. tests/test_meta.py gives τ_m and τ_s in both orders. MTBF and f_max wait for
       sync2r under ``entrysync-own:bench:meta``.
   * - DR-10
     - 720 metastability transients at 7 s and 4,800 characterisation transients at about 1 s
       need 82 to 122 minutes on 2 workers, before DRC, LVS, the simulations of ``signoff``,
       the block and the fault copies.
     - Medium, because CI overruns its 60 minutes and fails visibly.
     - A budget in CPU-minutes per stage totals at most 100 and is measured by
       ``make bench-ci`` under ``taskset -c 0,1``. Transients stop when the observed node
       crosses, and the two-flop crossing of the PDK is computed, not simulated (the plan,
       Section 15).
     - ``make bench-ci`` under ``taskset -c 0,1``, recorded in "CPU budget". Answered so far,
       since the stages built are measured (commit e497c8a, 26.3 CPU-minutes for what CI
       runs, with the flop's layout and characterisation and the block). meta_dffr alone
       takes 9.5 of the 15 CPU-minutes that the plan gives all testbenches.
   * - DR-11
     - entrysync_dffr_x1 at tt needs 54 constraint bisections × 12 runs + 49 + 36 + 4, about
       737 transients against 400. Steps of 1 ps can also differ by a step between machines,
       past the 0.5 ps of [[rebuilt]].
     - Medium, because the budget breaks and [[rebuilt]] fails between machines, both
       visibly.
     - Brackets of ±8 ps seeded from the neighbour, steps of 0.25 ps, and rise and fall from
       one transient give about 380 transients (the plan, Section 8).
     - tests/test_char.py bisects a stub with a known threshold from a ± 8 ps bracket to
       within 0.25 ps in 8 runs and fails a bracket that does not straddle it. One transient
       gives the rise and the fall arc of entrysync_inv_x1, 51 a corner. entrysync_dffr_x1
       takes 675 transients a corner in 17 processes ("Characterisation", Runs and budget).
       Its six tables hold 54 entries, not 36, and a neighbour's value lies up to 58.5 ps
       from the next entry, so only entries seeded from three neighbours get ± 8 ps. Not
       answered, and waits under ``entrysync-own:budget:characterisation``.
   * - DR-12
     - One CP-SAT worker rarely proves an optimum for the ~32 columns and ~28 nets of sync2r,
       so every solve runs to 200,000 conflicts (20 to 100 s by estimate). The cost is paid
       again by each fault copy and by the determinism test.
     - Medium, because the uncounted solves push CI past its budget.
     - A conflict count per cell in its layout.toml, the router seeded with the placement,
       faults that rebuild one cell, and determinism tested on two cells (the plan, Sections 5
       and 15).
     - Each cell's layout.toml states its conflict limits. The fault's build remakes one cell
       (``make gds CELL=entrysync_inv_x1``). tests/test_layout.py draws entrysync_inv_x1
       twice, and solves and draws entrysync_dffr_x1 again in another process with another
       string hash seed, and compares the bytes with the GDS of ``make``. "CPU budget" gives
       the generator's CPU time. Answered for the cells built.
   * - DR-13
     - A listed cell is judged by ``logic``, ``liberty`` and ``arcs`` at every corner, and
       ORFS reads macros through their Liberty, but the bank had neither Verilog nor Liberty.
     - Medium, because the checks of the bank and the block flow stop visibly.
     - Both are written bit-wise from the slice's, with the capacitance of CLK and RESET_B
       from the extracted bank. The CPU time of its arcs check is measured and budgeted (the
       plan, Section 10).
     - Waits for the bank under ``entrysync-own:bank:entrysync_sync2r_bank8``.
   * - DR-14
     - Measured before the review, sg13g2_dfrbp_1 at ss in a 2.9 ns window had every sample
       beyond 1e-3 ps cross at the window's end, and the fit gave τ = 67 ps. In a 5 ns window
       the same flop measures τ = 145 ps.
     - High, because a clipped fit reads τ too small and a slow cell passes.
     - The window is at least t_cq,nom + 16τ. A sample with no crossing, or one in the last
       5 % of the window, fails the testbench (the plan, Section 9).
     - tests/test_meta.py fails a clipped sample, a missing crossing and a window shorter than
       t_cq,nom + 16τ. In a 5 ns window sg13g2_dfrbp_1 measures τ_m = 145.06 ps at ss.
   * - DR-15
     - run_lvs.py, run with the PDK's inv_1 and a CDL in subcircuit form, prints "Netlists
       don't match" and exits 0. This version of the PDK also refuses
       --disable_tap_extraction.
     - High, because a cell that does not match its schematic would pass LVS.
     - klvs.py reads the .lvsdb through klayout.db.LayoutVsSchematic. The missing flag is
       written down plainly, and a test shows that the default leaves ties out of the
       comparison (the plan, Section 12).
     - entrysync/klvs.py takes its verdict from the .lvsdb alone. tests/test_klvs.py
       passes entrysync_inv_x1, whose slice holds eight tie contacts against a CDL with no
       tie device, and fails it against a CDL in subcircuit form, one with no device, one
       with two ports swapped and one with a wider device, and on a missing, empty,
       truncated and garbled .lvsdb. ``make klvs`` in CI passes entrysync_inv_x1 and
       entrysync_dffr_x1, and ``signoff run`` catches the fault lvs_subckt_form. "The
       entrysync slice template", section "The PDK's KLayout LVS", gives the deck's
       behaviour. entrysync_tap, which the deck cannot compare, stands under
       ``entrysync-own:klvs:entrysync_tap``.
   * - R2-1
     - The slave's slope is sampled around the master's balance point Δ₀, but the slave has
       its own. If that lies 0.04 ps from Δ₀, the fit gives τ_s near a sixth of its true
       value.
     - High, because a slow slave passes the tau rows.
     - The testbench must bisect the slave's own balance point and check the slave's fit, as
       the rule below states.
     - Shown on the schematic of entrysync_dffr_x1 by meta_dffr in ``signoff run`` (commit
       507b1c2). At tt the master balances with D 155.1105 ps before CLK and the slave
       158.4217 ps before it, 3.3 ps apart, so the case holds with a wider gap than the review
       assumed. The testbench bisects the slave's own balance point within Δ₀ ± 5 ps and checks
       the slave's fit. tests/test_meta.py shows on a
       flop by formula that samples from Δ₀ read a slave 0.04 ps off at under a third of its
       τ_s, and that the testbench reads it right.
   * - R2-2
     - MTBF credits each stage of sync3r beyond the second with a whole period, although
       stage 2 also loses t_cq,nom + t_su. At 1 GHz the formula gives about 8,700 years where
       the true MTBF is about 8 years.
     - High, because sync3r passes fmax_sync3r with an MTBF under the 1,000-year bar.
     - Each further stage adds 1/f − t_cq,nom − t_su, as the rule below states.
     - entrysync/meta/mtbf.py gives a further stage that time. tests/test_meta.py compares
       the case with a hand calculation in its comments, 8.39 years. No testbench uses the
       formula before sync2r, so the case stays under
       ``entrysync-own:review2:further_stage_time``.
   * - R2-3
     - A constraint point passes when the first stage settles before the next edge, however
       late. The setup then lies near the balance point, where clock-to-Q is about 171 ps
       above nominal. Hold, recovery and removal have the same fault.
     - High, because the Liberty is optimistic and static timing passes a failing path.
     - A point passes only when clock-to-Q stays within 10 % of its nominal value, as the
       rule below states.
     - entrysync/char/constraint.py passes a point only when Q has crossed half its swing by
       1.1 times the nominal clock-to-Q and stays there, and a removal point only when Q stays
       below 10 % of VDD. tests/test_char_flop.py puts Q's edge 0.4 ps either side of the
       limit in ngspice, and compares the setup of entrysync_dffr_x1 with a deck of its own.
       On the netlist of commit 1f89305 that deck finds clock-to-Q 1.094 times nominal with
       D 2 ps earlier than the entry and 1.120 times with D 2 ps later. Answered.
   * - R2-4
     - The testbench measures only the first stage of sync3r and uses its τ for every further
       stage. A stage 2 at 60 ps beside a stage 1 at 40 ps leaves the MTBF at 1 GHz about
       4,000 times lower than computed.
     - High, because sync3r passes with an MTBF far below the computed one.
     - The second stage is bisected as well and its own τ is used in its term, as the rule
       below states.
     - ``entrysync-own:review2:second_stage_tau``
   * - R2-5
     - Without ANTENNAGATEAREA on an input pin, the antenna repair of OpenROAD has no gate
       area to compare a long wire with, and the plan's only antenna run is on the bank alone,
       with no block wiring on its inputs.
     - High, because an antenna breach in the block's wiring is checked by no run.
     - Fixed for the slices, whose LEF now carries the antenna figures. The bank's LEF and the
       PDK's antenna deck on the routed block are still open.
     - tests/test_lef.py and tests/test_antenna.py for the slices. ``make block`` runs the
       PDK's antenna deck on cdc_demo and entrysync/antenna.py reads its report. The bank waits
       under ``entrysync-own:review2:antenna_bank_and_block``.
   * - DR-16
     - sync2r built from two routed 20-site stages needs about 8.6 µm of free Metal1 for CLK
       through both. The gate track holds a contact at every column and nothing reserved
       another, so the composition is INFEASIBLE or leaves stage B's CLK and RESET_B open.
     - High, as the generator review rates it.
     - The stage is entrysync_dffr_x1 drawn for abutment, with CLK and RESET_B edge to edge on
       reserved Metal1 tracks and D and Q at its edges. A unit test checks the path of each
       shared net before any solve. If the flop does not route with the tracks reserved,
       sync2r and sync3r are laid out flat (the plan, Section 5).
     - Overtaken. The two trial inputs with CLK and RESET_B on reserved Metal1 tracks
       (tests/cases/dffr_layout), run by ``make bench-ci``, still fail, and a flat sync2r was
       measured INFEASIBLE (DR-25). The plan now composes the stages unchanged and runs the
       shared nets over them on Metal3 (DR-29 to DR-32). entrysync_sync2r_x1 is built that way
       and passes ``signoff run``'s drc, abutment, lvs, lef and original checks.
   * - DR-17
     - At least seven flop-sized solves in one CI run (dffr, its determinism copy, rstsync_x2
       and the three flops of togsync) at 3 CPU-minutes each give 21 CPU-minutes against a
       row of 8, and the total passes 100.
     - High, as the generator review rates it.
     - The total binds and the rows are estimates. The generator row counts every solve of a
       CI run and is derived again from the measured flop. Drawing is a step of its own, so
       faults that change only geometry redraw without solving (the plan, Section 15).
     - Drawing is a make step of its own (``make draw CELL=...``). ``make bench-ci`` reports
       each cell's solve with its conflicts, CPU time and peak memory, in "CPU budget", and
       times the flop's solves (100.5 CPU-s and 232 MB for its own layout input, which lays
       out in 29 sites, in the run that "CPU budget" records). ``make`` builds the flop, and
       CI's solves take 4.0 CPU-minutes of the generator's 8. Answered for the cells built.
   * - DR-18
     - A window margin one slot too small usually ends UNKNOWN at the count, not INFEASIBLE.
       Naming the group by dropping it rebuilds the whole-grid model, which takes over 20
       CPU-minutes and 2.9 GB.
     - Medium, as the generator review rates it.
     - Each net's window is checked on its own before the solve and fails with the net and
       its margin. INFEASIBLE groups are read from assumption literals in one solve, and
       UNKNOWN with windows names the margin and the count (the plan, Section 5).
     - In tests/test_layout.py a margin of 1 slot stops before the solve and names the pin A of
       entrysync_inv_x1 and the margin. A margin of 2 passes that check but the solve ends
       INFEASIBLE and names the nets whose trees clash, and a margin of 3 routes, so one slot
       more is not always enough. A count of 1 ends UNKNOWN with the margin named, and the groups of an
       INFEASIBLE model come from one solve under assumptions.
   * - DR-19
     - Three inverters on VSS, one of them folded into two fingers, give 4 odd nets unfolded
       (bound 1) but need no break folded. The first step stops at 1 and reports it as met.
     - Medium, as the generator review rates it.
     - The finger count is fixed before placement as the fewest fingers that fit the band, so
       the bound is computed on the folded netlist. The bound is only a stop test (the plan,
       Section 5).
     - tests/test_layout.py compares the computed bound with a hand calculation, written in
       the test's comments, for an inverter chain, for two rows whose bounds differ (in both
       orders), for a column with one device only, and for the three inverters with one
       folded (bound 0 folded, 1 unfolded). It does the same for the flop's bound (1), and
       checks that its placement with the column order of its layout input has the 7 empty
       gate slots that the order asks for, of which one is the break the bound needs.
   * - DR-20
     - The stage is the row cell entrysync_dffr_x1, so its reserved CLK and RESET_B Metal2 ran
       to x = 0 and x = w. ``signoff``'s lef check refuses a signal wire that ends on a row
       cell's side, and two such cells of different domains abutted by the block's placer
       short their clocks and resets with no DRC error.
     - Medium, as the fourth review rates it.
     - The reserved wires end 0.105 µm inside each side, the bridge is drawn only at a
       composition's inner joints, and no signal wire ends on a cell's side (the plan,
       Sections 3 and 5).
     - No wire of a routed cell ends on its side. Every Metal1 and Metal2 shape keeps half of
       its layer's space from both sides, a constraint of the routing model, and the lef
       check of ``signoff run`` ("no inner wire ends on a row cell's side") passes
       entrysync_inv_x1, entrysync_dffr_x1 and entrysync_sync2r_x1. The reserved wires and the
       bridge were given up with the composition over Metal3, whose wires end half of M3.b
       inside the cell's sides (DR-30).
   * - DR-21
     - Vertical Metal2 straps for CLK and RESET_B cross each bit's horizontal CLK and RESET_B
       Metal2, shorting them eight times in entrysync_sync2r_bank8.
     - Medium, as the fourth review rates it.
     - The straps are vertical Metal4 with stacked vias down to each bit's reserved wires, and
       the supply straps horizontal Metal3 along the rails (the plan, Section 10).
     - Not built. Waits under ``entrysync-own:bank:entrysync_sync2r_bank8``.
   * - DR-22
     - In a row that a column leaves empty, a minimum diffusion break puts the neighbours'
       Activ 0.105 µm from the gate slot, so a gate Cont there is 0.025 µm from Activ (Cnt.e
       asks 0.14 µm) and its pad overlaps it. Beside a PMOS of the full band no track of the
       empty row is legal, so a list of heights draws stray gates.
     - Medium, as the fourth review rates it.
     - The places of gate contacts are the rule condition, derived for each placement from
       the drawn Activ and stripes, and only those are offered (the plan, Section 3).
     - In tests/test_room.py, beside a PMOS of the full band a column's empty row offers no
       gate contact, beside one of 0.84 µm only 2.10 µm, and an Activ 5 nm nearer than Cnt.e
       refuses a contact that the same Activ at Cnt.e allows.
   * - DR-23
     - A pad at g + 0.255 µm joined to its stripe by a run of Gat.a leaves notches of one net
       0.04 µm wide, against Gat.b of 0.18 µm, and the tree check covered only Metal1, Metal2
       and Via1.
     - Medium, as the fourth review rates it.
     - Such a run is drawn at the pad's full height, and every tree is checked for Gat.a,
       Gat.b, Gat.d, Gat.e and Cnt.e (the plan, Section 3).
     - tests/test_room.py draws a pad one slot from its stripe into a GDS, reads it back and
       finds no GatPoly space or notch under Gat.b, while the same pad joined by a run of
       Gat.a shows the notches. The tree check refuses GatPoly over Activ off its stripe and a
       piece of 9 slots, and passes one of 8.
   * - DR-24
     - A vertical Metal2 join with its end caps along the wire ends 0.145 µm past its via
       track, 0.175 µm from a horizontal Metal2 on the next track (M2.b asks 0.21 µm), and
       GatPoly between the bands is crossed by every column's own stripe, so the capacity
       count offered blocked tracks.
     - Medium, as the fourth review rates it.
     - An in-cell Via1 carries its Metal2 end caps across the wire, blocked tracks are counted
       from the drawn boxes, GatPoly is offered only between two columns of one gate net, and
       empty gate slots may be spent where a cut needs room (the plan, Sections 3 and 5).
     - tests/test_template.py derives the via's 0.29 × 0.20 µm Metal2 and its 0.22 µm to the
       next track from the rule table. tests/test_room.py compares the offer of a cut at a
       Metal2 join with the count written in its comments (3 tracks of Metal1 and 2 of
       Metal2), names the cut of a toy whose
       6 nets exceed that offer by one, and lets the toy pass with one more gate slot.
       tests/test_layout.py finds every cut of the flop within its offer, the tightest with 4
       nets against 5.
   * - DR-25
     - In the flop's column order RESET_B has gates at positions 0 and 7 only and CLK none
       after 20, so a flat sync2r carries both across every later cut of its first stage. The
       flop's densest cut becomes 5 nets against an offer of 5, and the cut between MN14 and
       MN15 goes from 4 to 6.
     - High, as the fifth review rates it.
     - A seed stage carrying CLK and RESET_B to its right edge, counted before any solve (the
       plan, Section 5, since replaced).
     - Measured, and the fix failed. The flop with CLK and RESET_B carried to its right edge
       ended INFEASIBLE in 32 sites after 292 CPU-s, and a flat sync2r with three more gate
       gaps INFEASIBLE in 60 sites after 764 CPU-s. The plan replaced the flat layout with the
       composition over Metal3 (DR-29 to DR-32).
   * - DR-26
     - OpenSTA's set_max_delay has no -datapath_only, an asynchronous clock group without
       -allow_paths outranks a bound, and a destination period of 7 ns from a 5 ns source lets
       two Gray steps overlap.
     - High, as the fifth review rates it.
     - Asynchronous groups with -allow_paths, hold false between the clocks, and
       ``set_max_delay -ignore_clock_latency`` of the smaller period from the Gray register to
       the first stages' D pins, found by a block test in report_checks (the plan, Section 10).
     - Not built. Waits for the bank under ``entrysync-own:block:cdc_demo``.
   * - DR-27
     - meta_dffr's 65 transients a path cost about 4.7 CPU-minutes for both corners. sync2r and
       rstsync with three paths need about 28 at twice the flop's cost, and the bank's arcs
       check had no row.
     - Medium, as the fifth review rates it.
     - Rows per cell, path and corner at twice the flop's cost until a two-stage transient is
       measured, and a row for the bank's arcs (the plan, Section 15).
     - meta_sync2r runs 65 transients and one loop-gain run a corner, held to that count by
       tests/test_meta.py. Timed apart on commit 5236457 ("CPU budget"), a transient of it cost
       1.90 times one of meta_dffr's flop at tt and 1.87 times at ss, and the rows of the plan,
       Section 15, are derived again from that run. meta_rstsync waits under
       ``entrysync-own:bench:meta`` and the bank's arcs under
       ``entrysync-own:bank:entrysync_sync2r_bank8``.
   * - DR-28
     - A flop-size cell with one path costs about 13.4 CPU-minutes, the three order-5 cells
       about 68 against 13 left, and at 1.55 busy cores 100 CPU-minutes take about 64 minutes
       of wall time.
     - High, as the fifth review rates it.
     - CI's wall time binds. The central cells bring side-by-side runs and a 1 ps constraint
       step, each measured, and what stays over is written in signoff/pending (the plan,
       Section 15).
     - ``make bench-ci`` on commit 5236457 ("CPU budget"). CI's stages, with both corners of
       the characterisation side by side and the constraints bisected to 1 ps, took 49.0
       minutes and 92.0 CPU-minutes on 2 cores with 1.88 cores busy, meta_sync2r included,
       against 59.6 minutes and 102.9 CPU-minutes with 1.72 busy on commit b4f37a3 without it.
       The projection with rstsync and the bank, about 81 minutes, stands under
       ``entrysync-own:budget:central_cells``.
   * - DR-29
     - M2.d asks 0.144 µm², but the landing kept clear was 0.29 × 0.20 µm and only M2.b from
       the cell's other Metal2, so a 0.20 × 0.72 µm pad overlaps a wire 0.21 µm away, eight
       times in the bank. The rule table had no Via2, Metal3, Via3 or Metal4 rule.
     - Medium, as the fifth review rates it.
     - Each stack access point keeps a Metal2 box of M2.d area clear of the cell's Metal2 by
       M2.b, the router and the capacity count include it, and the rule table gains the upper
       rules (the plan, Sections 3 and 10).
     - The rule table holds V2.a, V2.b, V2.c, V2.c1 and M3.a to M3.d, compared with the PDK's
       values by tests/test_rules.py. The box is 0.20 × 0.72 µm from M2.a and M2.d
       (entrysync.layout.grid). In tests/test_compose.py another net's Metal2 just inside M2.b
       of the box is refused and just outside kept, and the capacity count of a stack just past
       its cut's offer stops the build. ``signoff run``'s drc passes the composed
       entrysync_sync2r_x1. Via3 and Metal4 wait for the bank under
       ``entrysync-own:bank:entrysync_sync2r_bank8``.
   * - DR-30
     - CLK, RESET_B and the link cross the joint of two stages and need three rows 0.41 µm
       apart, but every pin of the present flop touches the track at 1.68 µm, so boxes grown
       from there leave room for two rows, and stages solved apart may put CLK's Via2 where no
       horizontal wire joins them.
     - High, as the sixth review rates it.
     - Three fixed Metal3 rows in the template (RESET_B 1.26, the link 1.68, CLK 2.10 µm), the
       same in every stage cell, with each stack's Via2 on its net's row as a hard constraint
       of the stage router, the flop solved again with them (the plan, Sections 3 and 5).
     - template/slice.toml holds the rows. entrysync_dffr_x1 is solved with a stack access
       point on each pin, given in its layout.toml and held by the router, in 29 sites.
       tests/test_compose.py checks before drawing that each stack lands on a Metal1 node of
       its pin's net with its Via2 on the net's row, that wires on one row just M3.b apart pass
       and 5 nm closer fail, and that two built entrysync_sync2r_x1 abutted keep their Metal3
       apart. tests/test_stage.py finds each pin's stack in the built flop's solution.
   * - DR-31
     - Q is a Metal1 bar 0.16 µm wide and D two 0.16 µm pieces, so a 0.19 µm Via1 on either
       overhangs by 0.015 µm against V1.c and V1.c1, twice in every sync2r, and nothing kept a
       via_m1 pad's extra width clear by M1.b.
     - Medium, as the sixth review rates it.
     - The stack access point also keeps a Metal1 landing of via_m1 (0.29 × 0.21 µm) clear of
       other nets by M1.b, and the composition draws it with the Via1 (the plan, Sections 3
       and 5).
     - The stack's landing is a shape of the pin's net in the router's model. In
       tests/test_compose.py another net's Metal1 just inside M1.b of the landing is refused
       and just outside kept. ``signoff run``'s drc passes the composed cell, and its lvs and
       the PDK's KLayout LVS (``make klvs``) match it.
   * - DR-32
     - The platform lays Metal3 tracks every 0.48 µm from the die origin, so a row holds 7 or
       8 of them, and three wires block 3 or 4. The plan's fallback on violations was the flat
       layout, measured INFEASIBLE.
     - Medium, as the sixth review rates it.
     - The cost is stated as 3 or 4 of 7 or 8 tracks and measured in cdc_demo with composed
       cells in adjacent rows, and violations it causes stay pending with their count (the
       plan, Sections 3 and 5).
     - cdc_demo places four entrysync_sync2r_x1, two in adjacent rows ("The cdc_demo block"),
       and the routed check of ``signoff run`` judges it.
   * - DR-33
     - OpenROAD prints one CPU time for the whole pin-access step in whole seconds, so one DEF
       of every master gives no figure for any one of them, an inverter's bound lies under the
       print's resolution, and a test that fails a master just over the bound gates CI on
       seconds.
     - High, as the seventh review rates it.
     - One OpenROAD run a master, a total under 10 CPU-s reported as under the resolution, and
       the bound a benchmark target of ``make bench-ci``, not a test (the plan, Section 7).
     - ``make pin-access`` (entrysync/pinaccess.py) runs each master alone on one thread and
       is a stage of ``make bench-ci``. tests/test_pin_access.py reads a whole log, and fails
       one with the run's error, one cut short, one whose count of placements differs from the
       DEF's and one with a pin that has no access point. It reports a total of 9 CPU-s as
       under the resolution and 10 CPU-s as a figure, and checks the means a placement and a
       site of two masters of unequal width by hand, in both orders.
   * - DR-34
     - A row of 3.78 µm meets the Metal3 tracks of 0.48 µm at eight offsets and rows alternate
       their orientation, so seven phases in one row sample one orientation and one offset, and
       a synchroniser could meet the bound there and still cost 60 CPU-s in the next row.
     - High, as the seventh review rates it.
     - The sample covers both orientations, the eight Metal3 offsets and the seven Metal2
       phases, and a test reads the DEF to hold it to that (the plan, Section 7).
     - Each sample DEF in tests/cases/block/pin_access holds sixteen rows, the last eight
       turned the other way, so that each orientation meets each of the eight offsets, and
       their instances step through the seven phases. tests/test_pin_access.py reads each
       committed DEF and finds the sixteen pairs of orientation and offset and the seven
       phases, and writes each DEF again from its master's LEF to compare. OpenROAD counted 16
       distinct placements in each run of ``make pin-access``.
   * - F-1
     - Static timing extended 3 × 3 constraint tables past 0.174 ns, 513 ps optimistic at 1.263 ns.
     - High
     - Inputs admit up to 0.174 ns, constraint tables of 4 × 4 start at 0.002 ns and pulse widths follow the slew.
     - tests/test_probe.py.
   * - F-2
     - Delay runs integrated Q's 42 ps edges coarsely, and CLK to Q bends between 1 and 23.4 fF, so static timing read it up to 26 ps short.
     - High
     - Delay runs take chgtol=1e-16, and the tables add 0.003 and 0.01 pF.
     - tests/test_probe.py.
   * - Wrong
     - The finding held that two 29-site stages, 58 × 1.8144 = 105.24 µm², exceed the
       area_sync2r limit of 105.2 µm².
     - Low, because nothing fails. The locked limit is 105.24 µm², so such a cell passes.
     - None to the design. The plan had rounded the limit in its text and now gives the
       locked figure.
     - The locked row area_sync2r, judged by ``signoff run`` once sync2r is laid out. It
       waits under ``entrysync:spec:area_sync2r``.

Cases of the second review
--------------------------

Three of the second review's cases, R2-2 to R2-4, concern parts that are not built yet, the
synchronisers whose testbenches use MTBF and f_max, the flop's constraint tables and sync3r. The rule that each
part must keep is given below, and the case stands on signoff/pending under the key in the
table. No simulation was run for them, because no such part exists. Each will be shown by the
shortest run that exposes it when its part is built. R2-1 is answered by the testbench of
entrysync_dffr_x1 and its unit tests. Every case was read against the plan and, where a part
exists, against what the project has built.

**R2-1, the slave's balance point.** Step 5 of the bisection testbench (the plan, Section 9)
samples the slave's
slope at Δ₀ + 10⁻ᵏ ps. With CLK falling 2τ_m after the nominal clock-to-Q, the master is still
undecided only within about (T_w/2)·e⁻² of Δ₀, some 2.4 ps for T_w = 36 ps. The slave's own
balance point is moved by its trip-point offset and by clock coupling. When it lies 0.04 ps
from Δ₀, the four samples sit 0.14, 0.05, 0.041 and 0.0401 ps from it, and a fit against
ln(Δ − Δ₀) gives a slope near a sixth of the true τ_s. Step 5 names no residual check, and
tau_agree bounds only the master. The testbench must therefore, with the early CLK fall
applied, bisect the slave's own balance point Δ₀ₛ to the same resolution, sample from the
capture side of Δ₀ₛ, and apply the 2 % residual check to the slave's fit as to the master's.
The testbench brackets the slave's point within Δ₀ ± 5 ps. The bracket and its bisection add
26 transients, so the plan's limit of 40 a corner rises to 64 a flop, by count.

**R2-2, the time of a further stage.** Stage 2 of sync3r must produce its output and meet the
setup of stage 3, so it loses t_cq,nom + t_su as stage 1 does. With τ = 40 ps,
t_cq,nom = 169 ps, t_su = 109 ps and T_w = 36 ps at 1 GHz, the plan's formula allows
331 + 391 + 1,000 = 1,722 ps and an MTBF near 8,700 years. The true resolving time is 1,444 ps
and the MTBF near 8 years, under the 1,000-year bar. Each further stage must add
1/f − t_cq,nom − t_su, not 1/f. The hand calculation in the unit tests would use the same
formula and agree with the error, so it must use the corrected formula and include this 1 GHz
point, whose two answers differ by a factor of about e^(278/40) ≈ 1,000.

**R2-3, constraints taken at the edge of metastability.** Bisected to 0.25 ps, the setup lies
about 0.25 ps from the balance point. There clock-to-Q is longer than nominal by
τ·ln((T_w/2)/0.25 ps), about 171 ps for τ = 40 ps and T_w = 36 ps, while static timing uses the
nominal delay for the next path. The characteriser must pass a constraint point only when the
value is right and the clock-to-Q of the first stage is at most 10 % above its value with
early, stable inputs. This holds for setup, hold, recovery and removal alike.

**R2-4, the second stage of sync3r.** When a cell is laid out flat, the latch nodes of stage 2
can carry more wire than those of stage 1. A stage 2 at 60 ps beside a stage 1 at 40 ps
leaves the MTBF at 1 GHz about e^8.3 (4,000 times) lower than computed, and no row looks at
stage 2. For sync3r, and for any cell whose MTBF credits a further stage, the testbench must run
the bisection on the second stage as well, driving its input directly in the extracted netlist,
and must use that stage's own τ in its term of MTBF(f).

**R2-5, antenna figures.** The LEF writer (entrysync/views/lef.py) writes ANTENNAMODEL OXIDE1
and ANTENNAGATEAREA for each input pin and ANTENNADIFFAREA for each output pin, from the gate and
diffusion areas that the pin's net reaches through Cont in the GDS. tests/test_lef.py checks
both against a hand calculation on a drawn cell and catches the two swapped. tests/test_antenna.py
checks the figures of entrysync_inv_x1 against its schematic, (0.74 + 1.12) um × 0.13 um =
0.2418 um² of gate on A. The same figures in the bank's LEF are still open, and so is the PDK's
antenna deck (run_drc.py --antenna_only) on the bank. On the routed block it runs in
``make block``.
