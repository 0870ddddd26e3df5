# Metastability testbench

The bisection testbench measures how fast a flip-flop resolves when data changes at the clock
edge. It finds the data lead time at which the flop is balanced, samples the clock-to-Q delay
ever closer to that point and fits the time constant τ of each latch. `signoff run` calls it at
each corner on the netlists that `signoff` extracts from the layouts, as two [[bench]] commands.

| bench | cell | what it adds |
|---|---|---|
| meta_dffr | entrysync_dffr_x1 | the PDK's sg13g2_dfrbp_1 measured by the same code in the same run, and the f_max of a pair of it |
| meta_sync2r | entrysync_sync2r_x1, at its first stage | the f_max of the crossing and its MTBF curve |

```
.venv/bin/python -m entrysync.meta entrysync_dffr_x1 --kit sg13g2_dfrbp_1
.venv/bin/python -m entrysync.meta entrysync_sync2r_x1
```

The command reads what `signoff` sets for a bench command: SIGNOFF_DIR (one run folder per
transient below it), SIGNOFF_HEADER (models, temperature), SIGNOFF_NETLIST, SIGNOFF_CORNER and
SIGNOFF_VDD. It extracts the PDK flop itself with `signoff extract` into the run folder, and
measures it in a second thread beside the cell, so that both keep a core busy. Each thread runs
one ngspice process at a time.

## The circuit around the flop

Each transient drives the flop from ideal sources with 20 ps linear ramps. RESET_B is released
at 100 ps, CLK rises at 800 ps, and D rises Δ before the clock edge, both measured at 50 %. Q
carries 5 fF. The PDK flop sits in a wrapper subcircuit with the ports D CLK RESET_B Q VDD VSS,
which calls sg13g2_dfrbp_1 by port name from its extracted .subckt line and loads Q_N with 5 fF
as well.

Each latch is watched through two inner nodes by their schematic names. The first node of each
pair is high once D = 1 is stored. A cell of two stages is watched at its first stage, whose
output q1 drives the second stage's D and carries no other load. Before the first run, every
watched net must be found on an element of the extracted netlist, or the testbench stops and
names it.

| cell | master | slave | output watched |
|---|---|---|---|
| entrysync_dffr_x1 | ma, mb | sa, sb | Q |
| entrysync_sync2r_x1 | x1_ma, x1_mb | x1_sa, x1_sb | q1 |
| sg13g2_dfrbp_1 | net4, net6 | net5, net2 | Q |

## When a transient stops

A transient stops as soon as its outcome is decided, with ngspice's `stop when`. D = 1 counts
as stored when the watched output rises above 90 % of VDD. It counts as lost when the watched latch's node
difference falls below −80 % of VDD, a test that is armed 100 ps after the clock edge it waits
for, because the master's write devices are still on at the edge. Q at 50 % decides nothing
near balance, because a metastable slave holds Q close to VDD/2. In a run of entrysync_dffr_x1
at tt, Q reached 0.600 V and fell back to 0 V while the slave resolved low. The sample times are
therefore taken where Q passes 90 % of VDD. The nominal clock-to-Q is still given at 50 %.

Every transient runs with reltol 1e-6, vntol 1e-9 V, abstol 1e-15 A and a time step of at most
0.5 ps. The window after the clock edge is 3 ns at tt and 5 ns at ss.

## Steps of one measurement

| step | transients | what it does |
|---|---|---|
| bracket | 2 | Δ at the stated setup − 50 ps must lose D and at + 50 ps store it |
| master bisection | 27 | halves the bracket to 1e-6 ps; Δ₀ is its storing end |
| nominal | 1 | Δ₀ + 100 ps gives t_cq,nom at 50 % and the nominal time at 90 % |
| master samples | 4 | Δ₀ + 0.1, 0.01, 0.001 and 0.0001 ps |
| slave bracket | 2 | CLK falls t_cq,nom + 2τ_m after rising, and Δ₀ ± 5 ps must straddle the slave's balance |
| slave bisection | 24 | halves that bracket to 1e-6 ps; Δ₀ₛ is its storing end |
| slave samples | 4 | Δ₀ₛ + 0.1 to 0.0001 ps with the same early falling edge |
| reset | 1 | the project's cells only, RESET_B low with D high and CLK at 1 GHz for ten cycles, Q watched at the cell's output |

That is 64 transients for a flop and 65 with the reset run. A transient over that count is an
error. The plan allowed 40. The slave's own bisection adds 26, because the slave balances at a
point of its own (design review R2-1).

The stated setups at which the first bracket is centred are 160 ps at tt and 280 ps at ss for
entrysync_dffr_x1 and entrysync_sync2r_x1, whose first stage is the flop, and 110 ps and 190 ps
for sg13g2_dfrbp_1. They were read from single transients of both flops. The plan centres the
bracket on the Liberty setup instead. That setup lies 41 ps past the flop's balance point at tt
and 62 ps at ss, because a passing point may lengthen clock-to-Q by only 10 %, so a bracket of
± 50 ps around it would miss the balance point at ss.

Each set of four sample times is fitted by least squares to t = a − τ·ln(Δ − Δ₀). The fit must
have a slope of the right sense, and no sample may lie further from the line than 2 % of the
samples' spread. τ_m and τ_s are the two slopes, and τ is the slower. T_w = 2·exp((a − t₉₀)/τ_m),
where t₉₀ is the nominal run's time at 90 %, is the window of data offsets in which Q is later
than nominal.

## Loop gain

A second, independent estimate of the master's τ comes from its small-signal loop gain. With CLK
held high and D low, the loop is opened at the gates of the inverter that drives ma from mb. Those
gates are driven by a new source, and copies of the two devices keep mb's load, their drains held
at the loop's balance voltage. A DC sweep finds the balance, where mb equals the driven gates. An
AC analysis there gives the loop gain from the driven gates back to mb. Its value at 1 MHz is
A₀², and the frequency at which its phase has turned by 90 degrees is that of the single-stage
pole, 1/(2πτ₀). The estimate is τ_loop = τ₀/(A₀ − 1), and tau_agree is τ_loop over the
bisection's τ_m. The specification bounds tau_agree to 0.7 to 1.4. In entrysync_sync2r_x1 the
loop is that of the first stage's master, x1_ma and x1_mb.

## MTBF and f_max

A cell of two stages gets its f_max from entrysync/meta/mtbf.py. With data changing at half the
clock frequency f, the master has t_m = 1/(2f) − t_cq,nom to resolve and the slave
t_s = 1/(2f) − t_su. Every stage after the second gains 1/f − t_cq,nom − t_su at the slower of
τ_m and τ_s, because it must itself produce its output and meet the next stage's setup. MTBF is
exp(t_m/τ_m + t_s/τ_s + (N − 2)(1/f − t_cq,nom − t_su)/max(τ_m, τ_s)) / (T_w·f·f/2), and f_max
is the highest f, bisected to 1e-4 of itself, at which it is still 1,000 years (3.156e10 s).

t_su is the setup of D rising against CLK in the cell's own Liberty at the corner
(build/lib/entrysync_typ_1p20V_25C.lib or entrysync_slow_1p08V_125C.lib), taken at the
testbench's edges. A linear ramp of 20 ps has a 20 to 80 % slew of 12 ps, which lies below the
first index of 18.6 ps, so the table is extended linearly from its first two points on each
axis, as static timing does. The axes are read from the table's template, because the PDK's
Liberty puts the constrained pin first and the project's puts the related pin first.

The testbench also gives the MTBF at six clock rates, from 100 MHz to f_max in equal ratios, as
the log10 of the MTBF in years, for the datasheet's plot.

meta_dffr gives no f_max of its own cell, because a single flop is no synchroniser. It does
give kit_fmax_mhz and the kit's curve, for two sg13g2_dfrbp_1 in series, computed by the same
formula from the one flop's measured τ_m, τ_s, T_w and t_cq,nom and the setup of the PDK's own
Liberty. It prints a line that says so, because no pair of the PDK flop is simulated. The kit's
curve runs from 100 MHz to its own f_max. Its first rate is that of the cell's curve, and its
others are not, because each testbench knows only its own f_max.

## Errors

Each of the following stops the testbench with a message, and `signoff` then has no figure.

- A bracket whose two ends do not store and lose D.
- A bisection transient that is still undecided when its window ends.
- A sample in which Q does not cross VDD/2 and go on to 90 %, one decided in the last 5 % of the
  window, or a slave sample decided before the clock falls.
- A fit with a slope of the wrong sense or a residual over 2 % of the spread.
- A window shorter than t_cq,nom + 16τ.
- An ngspice run that fails, does not converge, or prints a figure that is garbled or missing.
- A PDK flop whose ports are not Q Q_N CLK D RESET_B VDD VSS in some order.
- A loop whose gain at 1 MHz does not exceed 1, a phase that never turns by 90 degrees, or no
  device whose gate is mb and whose drain is ma.
- A watched net that the extracted netlist does not hold.
- A Liberty that is missing or cannot be read, or whose cell, pin, timing group, table, index or
  values are missing, garbled or do not fit, and a time unit other than 1 ns or 1 ps.
- An f_max that is not above 100 MHz, or an MTBF under 1,000 years at 1 MHz.

## Figures

| name | meaning |
|---|---|
| tau_ps | the slower of τ_m and τ_s |
| tau_m_ps, tau_s_ps | master's and slave's time constants |
| tw_ps | T_w |
| tcq_nom_ps | clock-to-Q at 50 % with data 100 ps before Δ₀ |
| delta_m_ps, delta_s_ps | the two balance points, data lead before CLK |
| reset_q_max_pct | highest Q of the reset run, in percent of VDD |
| transients | transients of the cell |
| loop_balance_v, loop_a0, loop_tau0_ps | the loop's balance voltage, A₀ and τ₀ |
| tau_loop_ps, tau_agree | τ_loop, and τ_loop over τ_m |
| tsu_ps | the Liberty setup at the testbench's edges, two-stage cells only |
| fmax_mhz | f_max of the crossing, two-stage cells only |
| curve_mhz_K, curve_log10_years_K | the MTBF curve, K from 1 to 6 |
| kit_* | the same figures of sg13g2_dfrbp_1, with no loop gain, and with tsu_ps, fmax_mhz and the curve of a pair |
| tau_vs_kit | tau_ps over kit_tau_ps |

## Results

### The synchroniser

entrysync_sync2r_x1 is measured at its first stage on the netlist that `signoff` extracts from
its composed layout. The figures below are those that meta_sync2r and meta_dffr printed in the
`signoff run` of `make bench-ci` on commit 5236457, on 2026-12-21, and the `signoff run` of
`make check` on the same tree printed the same figures. t_su is read from
the Liberty built in the same run, with constraints bisected to 1 ps. The PDK pair is two
sg13g2_dfrbp_1 by the formula, from the PDK flop's figures in the same run.

| figure | sync2r_x1 tt | dfrbp_1 pair tt | sync2r_x1 ss | dfrbp_1 pair ss |
|---|---|---|---|---|
| τ_m (ps) | 32.38 | 77.26 | 59.86 | 145.06 |
| τ_s (ps) | 36.26 | 90.90 | 68.41 | 174.73 |
| T_w (ps) | 88.1 | 36.1 | 115.1 | 52.9 |
| t_cq,nom (ps) | 187.3 | 169.3 | 333.2 | 286.3 |
| t_su (ps) | 190.08 | 111.32 | 313.84 | 186.82 |
| Δ₀ (ps) | 156.86 | 109.46 | 265.29 | 187.14 |
| Δ₀ₛ (ps) | 159.03 | 110.48 | 268.29 | 188.91 |
| f_max (MHz) | 565.8 | 286.4 | 314.0 | 155.4 |
| reset_q_max_pct | 0.30 | | 0.44 | |
| τ_loop (ps) | 25.90 | | 48.08 | |
| tau_agree | 0.800 | | 0.803 | |
| transients | 65 | 64 | 65 | 64 |

These figures hold only at the two corners named, tt at 1.2 V and 25 °C and ss at 1.08 V and
125 °C. On slow devices at 1.08 V the time constants grow as the temperature falls, and at
−40 °C the crossing misses 1,000 years at 314 MHz by many decades. The requirements name no
temperature range, and no figure is given at other temperatures.

The synchroniser reaches 1.98 times the f_max of the PDK pair at tt and 2.02 times at ss. Its
first stage resolves as the flop alone does, within 0.7 % in τ_m and 0.6 % in τ_s at both
corners, because it is the same layout with the second stage's D in place of 5 fF. Its T_w is
19 % smaller at tt and 13 % smaller at ss than the flop's. This has not been studied.

The MTBF curves below come from the same runs, as the log10 of the MTBF in years. The PDK pair's
rates end at its own f_max.

| tt rate (MHz) | sync2r_x1 | rate (MHz) | dfrbp_1 pair |
|---|---|---|---|
| 100.0 | 109.01 | 100.0 | 37.76 |
| 141.4 | 71.53 | 123.4 | 27.71 |
| 200.0 | 44.93 | 152.3 | 19.53 |
| 282.9 | 26.04 | 188.0 | 12.87 |
| 400.1 | 12.60 | 232.0 | 7.44 |
| 565.8 | 3.00 | 286.4 | 3.00 |

| ss rate (MHz) | sync2r_x1 | rate (MHz) | dfrbp_1 pair |
|---|---|---|---|
| 100.0 | 50.35 | 100.0 | 13.15 |
| 125.7 | 36.24 | 109.2 | 10.76 |
| 158.0 | 24.97 | 119.3 | 8.57 |
| 198.7 | 15.97 | 130.3 | 6.55 |
| 249.8 | 8.77 | 142.3 | 4.70 |
| 314.0 | 3.00 | 155.4 | 3.00 |

The f_max of sync2r at tt is compared with a hand calculation in tests/test_meta.py, and so is
its MTBF at 400 MHz, which the curve gives as 12.60 at 400.1 MHz. The same test file computes
by hand how doubled time constants move f_max, to 324.5 MHz, and how exchanging τ_m and τ_s
moves the MTBF.

### The flop

entrysync_dffr_x1 is measured on the netlist that `signoff` extracts from its layout of 29
sites, which keeps a stack access point on every pin. The figures below are those that
meta_dffr printed in the `signoff run` of `make bench-ci` on commit b4f37a3, on 2026-12-21. The
PDK flop was extracted by `signoff extract` in the same run.

| figure | dffr_x1 tt | dfrbp_1 tt | dffr_x1 ss | dfrbp_1 ss |
|---|---|---|---|---|
| τ_m (ps) | 32.17 | 77.26 | 59.59 | 145.06 |
| τ_s (ps) | 36.04 | 90.90 | 68.06 | 174.73 |
| T_w (ps) | 109.2 | 36.1 | 131.5 | 52.9 |
| t_cq,nom (ps) | 186.3 | 169.3 | 334.4 | 286.3 |
| Δ₀ (ps) | 155.26 | 109.46 | 262.63 | 187.14 |
| Δ₀ₛ (ps) | 157.38 | 110.48 | 265.41 | 188.91 |
| reset_q_max_pct | 0.29 | | 0.43 | |
| balance of the master's loop (V) | 0.596 | | 0.536 | |
| A₀ | 17.09 | | 15.61 | |
| τ₀ (ps) | 413.4 | | 696.9 | |
| τ_loop (ps) | 25.69 | | 47.69 | |
| tau_agree | 0.798 | | 0.800 | |
| transients | 65 | 64 | 65 | 64 |

tau_vs_kit is 0.396 at tt and 0.390 at ss. Against the layout without stack access points below,
τ_m fell by 8 % at both corners and τ_s rose by 0.3 % at tt and 0.5 % at ss, so the slave stays
the slower latch. The stack access points changed the column order (the RST inverter moved to
the left edge) and the routing of every net. Which change moved τ_m has not been studied.

The figures below were printed by meta_dffr in `signoff run signoff/entrysync.toml` on the tree
of commit 1f89305, on 2026-12-20, for the layout of 29 sites before the stack access points.

| figure | dffr_x1 tt | dfrbp_1 tt | dffr_x1 ss | dfrbp_1 ss |
|---|---|---|---|---|
| τ_m (ps) | 34.91 | 77.26 | 64.56 | 145.06 |
| τ_s (ps) | 35.93 | 90.90 | 67.69 | 174.73 |
| T_w (ps) | 136.3 | 36.1 | 144.6 | 52.9 |
| t_cq,nom (ps) | 182.3 | 169.3 | 338.4 | 286.3 |
| Δ₀ (ps) | 171.85 | 109.46 | 289.20 | 187.14 |
| Δ₀ₛ (ps) | 175.21 | 110.48 | 292.94 | 188.91 |
| reset_q_max_pct | 0.22 | | 0.32 | |
| balance of the master's loop (V) | 0.596 | | 0.536 | |
| A₀ | 17.09 | | 15.61 | |
| τ₀ (ps) | 444.7 | | 750.9 | |
| τ_loop (ps) | 27.63 | | 51.39 | |
| tau_agree | 0.791 | | 0.796 | |
| transients | 65 | 64 | 65 | 64 |

entrysync_dffr_x1 resolves 2.5 times as fast as the PDK flop at tt and 2.6 times at ss, by the
slower of its two latches against the PDK flop's slower one. tau_vs_kit is 0.395 at tt, 1.2 %
inside its stretch limit of 0.4. The slave is now the slower latch at both corners. Its nominal
clock-to-Q is 13.0 ps longer than the PDK flop's at tt and 52.1 ps longer at ss.

The layout measured before the slice's keep-out at its sides was widened (the sources of commit
4d024e9) gave τ_m 33.18 ps and τ_s 33.14 ps at tt, 61.46 ps and 62.38 ps at ss. The wider
keep-out moved the devices and their wiring, and the slave's τ rose by 8 % at both corners. The
part of each parasitic in that rise has not been studied.

Before the flop had a layout, both corners of its schematic were run with the environment that
`signoff` sets, on the tree of commit 507b1c2. The schematic gave τ_m 33.34 ps and τ_s 33.13 ps
at tt, 60.52 ps and 61.24 ps at ss, T_w 140.1 ps and 160.4 ps, and reset_q_max_pct 0.20 % and
0.30 %.

The time constants of sg13g2_dfrbp_1's master agree with the 77 ps at tt and 145 ps at ss that
were measured for it before this testbench existed. This is the second measurement of τ that the
project compares with. Its slave is slower than its master. The slave's fit passes the 2 % test,
but its slope per decade falls from 96 ps to 85 ps across the four samples at tt.

tau_agree lies 13 % above the specification's lower bound at both corners, because the
small-signal loop reads the master faster than the bisection does. The cause of the gap between
the two methods has not been studied.

The reset run's highest Q agrees with the schematic testbench of tests/cases/dffr_schematic,
whose own deck holds RESET_B low with D high and CLK at 1 GHz. Run by `python3 check.py tt` and
`check.py ss` in that folder, it prints clear_max_pct = 0.20 at tt and 0.30 at ss on the
schematic.

entrysync_dffr_x1's T_w is 3.8 times the PDK flop's at tt and 2.7 times at ss on the extracted
netlist. Its balance point Δ₀ lies 62 ps further before the clock than the PDK flop's at tt.
Neither has been studied yet.
