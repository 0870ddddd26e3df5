# Characterisation

The characteriser writes the Liberty and Verilog views of the library. It runs ngspice on the
netlist that `signoff extract` writes for each cell, build/extracted/CELL.spice, which is the
netlist that `signoff`'s arcs check simulates again. `make` runs it after the LEF views,
because the cell areas are read from them.

```
.venv/bin/python -m entrysync.char tt entrysync_tap entrysync_inv_x1 entrysync_dffr_x1 entrysync_sync2r_x1 --verilog build/verilog
.venv/bin/python -m entrysync.char ss entrysync_tap entrysync_inv_x1 entrysync_dffr_x1 entrysync_sync2r_x1
```

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt | cornerMOSlv.lib, mos_tt | 1.2 V | 25 °C | build/lib/entrysync_typ_1p20V_25C.lib |
| ss | cornerMOSlv.lib, mos_ss | 1.08 V | 125 °C | build/lib/entrysync_slow_1p08V_125C.lib |

`make views` copies both to lib/ and the Verilog views to verilog/. The [[rebuilt]] check of
`signoff` compares the committed copies with the ones just built.

Each ngspice process runs in a run folder of its own under build/char/CORNER/CELL, on one
thread (`set num_threads=1`), and as many run at once as the process may use cores. The
command prints the count of transients of each cell and the CPU time of its ngspice processes.

## Cells

| cell | kind | in the Liberty |
|---|---|---|
| entrysync_inv_x1 | combinational | delay, slew and energy tables, pin capacitance, leakage |
| entrysync_dffr_x1 | rising-edge flop with an asynchronous active-low clear | the same, and constraint tables, pulse widths and an `ff` group |
| entrysync_sync2r_x1 | two flops of entrysync_dffr_x1 in series | the same as the flop, with an `ff` group for each stage |
| entrysync_tap | physical only | area and power pins |

A sequential cell is described in entrysync/char/cells.py by its pins and by the fields below.

| field | entrysync_dffr_x1 | entrysync_sync2r_x1 | meaning |
|---|---|---|---|
| stages | 1 | 2 | flops in series from D to Q |
| observed | Q | q1 | the net where constraints and pulse widths are judged |
| holding | sa, sb | x2_sa, x2_sb | the latch that holds Q, checked in each leakage state |

The observed net of a cell of more than one stage is the first stage's output, by its
schematic net name, which `signoff extract` keeps. Before it runs ngspice, the characteriser
checks that the extracted netlist has the observed net and both nets of the holding latch. It
refuses a cell of no stage, a cell of one stage that is observed anywhere but at Q, and a cell
of more stages that is observed at Q. Each error names the cell and the net.

## Tables

The inverter's delay, slew and energy tables use the PDK's index grids of sg13g2_stdcell, seven
input slews from 0.0186 ns to 2.5074 ns and seven loads from 0.001 pF to 0.3 pF. An input is a
straight ramp whose time from 20 % to 80 % is the table's slew. Delays are taken between 50 %
points and slews between 20 % and 80 %, as in the PDK's Liberty. One ngspice process runs the
loads of one slew, with `alterparam` and `reset`.

The sequential cells admit input slews up to 0.174 ns. CLK, D and RESET_B declare it as their
max_transition, so that static timing reports a slower edge as a violation. Their tables cover
that range and no more.

| table of a sequential cell | index |
|---|---|
| delay, slew and energy of Q | CLK's or RESET_B's slew 0.0186, 0.0966 and 0.174 ns, by the PDK's seven loads and 0.003 and 0.01 pF |
| energy of CLK and D | the pin's slew 0.0186, 0.0966 and 0.174 ns |
| setup, hold, recovery and removal | CLK's slew by the constrained pin's, both 0.002, 0.0186, 0.0966 and 0.174 ns |
| minimum pulse widths | the pin's slew 0.002, 0.0186, 0.0576, 0.0966 and 0.174 ns |

Q's delay from CLK bends between the PDK's loads of 0.001 and 0.0234 pF, where a Q that drives
one or two gates lies, so the sequential cells' tables add loads of 0.003 and 0.01 pF. The slew
of 0.002 ns stands for the ideal clock edge that static timing assumes before the clock tree is
built. The constraints and pulse widths bend between it and 0.0186 ns, and
"Checks off the grid" below gives what a shorter grid would miss.

For entrysync_inv_x1, one transient per table point raises the input and, once the output has
settled, lowers it again, so it gives the rise and the fall arc.

| figure | definition |
|---|---|
| delay | from the input's 50 % point to the output's 50 % point |
| slew | the output's time between 20 % and 80 % |
| energy | from VDD over the edge's window, less VDD's leakage in the state the window ends in, and less C·VDD² of the load when the output rises |
| leakage | from every source in a DC operating point, the input's gate leakage included, for each input state |
| pin capacitance | the input's charge over VDD, on its rising and on its falling edge, at 0.0966 ns and 0.0234 pF |

Each edge's window of the inverter is twice the full ramp plus 4 ns. The energy of a falling
output can be negative, because charge flows back into VDD through the coupling of the input
and the output to it. Only the sum of the two energies is compared by `signoff`.

## The flop

entrysync_dffr_x1 is characterised by entrysync/char/sequential.py, which runs 13 ngspice
processes for each corner. The Liberty holds the following for it.

| pin | direction | Liberty |
|---|---|---|
| D | input | setup_rising and hold_rising of D rising and falling, internal energy with CLK low and with CLK high |
| CLK | input, clock | min_pulse_width high and low, internal energy of an edge that leaves Q as it is |
| RESET_B | input | recovery_rising, removal_rising, min_pulse_width low |
| Q | output, function "IQ" | rising_edge arc from CLK, clear arc from RESET_B, internal energy of Q's edges |

The `ff` group is clocked on CLK, takes D as its next state and is cleared by "!RESET_B". The
CLK to Q arc is non-unate. The clear arc is positive-unate and has a fall table only.

### Delays, slews, energies and capacitances

One transient per table point gives every delay, slew and energy of the flop and its input
capacitances. It moves one input at a time through 28 windows, each twice the full ramp plus
12 ns long, so that Q settles within 10 % of its level even at 0.3 pF at ss, where its 20 to
80 % rise alone takes 4.9 ns. Windows of 8 ns left Q at 0.972 V of 1.08 V there on the layout
of commit c96b4c4. Every input has the table's slew. The
transient starts with every input low and the clear asserted. The windows that the Liberty
takes are these.

| window | edge | state before it | gives |
|---|---|---|---|
| clear_release | RESET_B rises | CLK low, D low, Q low | rising capacitance of RESET_B |
| data_rise_open | D rises | CLK low | D's rising energy and capacitance with CLK low |
| clock_q_rise | CLK rises | D high, Q low | cell_rise, rise_transition and rise_power of Q |
| clock_fall_idle | CLK falls | D high, Q high | CLK's falling energy and capacitance |
| clock_rise_idle | CLK rises | D high, Q high | CLK's rising energy and capacitance |
| data_fall_shut | D falls | CLK high | D's falling energy with CLK high |
| data_rise_shut | D rises | CLK high | D's rising energy with CLK high |
| clear_clock1_data0 and three more | RESET_B falls | Q high, in each of the four levels of CLK and D | the clear arc, from the slowest of the four |
| data_fall_open | D falls | CLK low | D's falling energy and capacitance with CLK low |
| clock_q_fall | CLK rises | D low, Q high | cell_fall, fall_transition and fall_power of Q |

The other windows bring the flop from one of these states to the next. At the end of every
window Q must lie within 10 % of VDD of the level that the flop's function gives.

The clear's delay, slew and energy are those of the side state whose delay is the longest at
that table point. `signoff` asks the same of a delay whose arc has no `when`. Energies follow
the inverter's definition. CLK's and D's energies do not move Q, and are taken at 0.001 pF
over the input's slew. The capacitances are taken at 0.0966 ns and 0.0234 pF, as for the
inverter, with RESET_B's falling one from the clear with CLK and D low.

### Constraints

Setup and hold of D, rising and falling, and recovery and removal of RESET_B are tables of
4 × 4 entries. Rows are CLK's slew and columns the constrained pin's. Each table runs in one
ngspice process that keeps its circuit and moves the edges with `alterparam` and `reset`. Q
carries 0.001 pF.

Every deck of the sequential cells runs with `.option reltol=1e-4 trtol=1 method=gear`. The
trapezoidal rule stopped with a time step too small at node sa of entrysync_dffr_x1 at ss,
with inputs of 1.263 ns and a load of 0.039 pF, on the layout with its stack access points,
and gear integration passes the same point. The delay runs add `chgtol=1e-16`, because
ngspice's default charge tolerance of 1e-14 C exceeds the charge on Q at 1 fF, so that its time
step never shrinks on Q's fastest edges. On 2026-12-21 the delay run of entrysync_dffr_x1 at
ss, 0.0186 ns and 1 fF gave the fall of Q 45.9 ps from 20 to 80 % with the default, 42.6 ps
with a maximum step of 2 ps and 42.8 ps with `chgtol=1e-16`, at 2.3 times the CPU time of the
default.

A constraint is the least time between the 50 % points of the constrained pin's edge and CLK's
rising edge at which the flop still stores the right value, to 1 ps. A point passes only
when Q has crossed 50 % of VDD by 1.1 times the clock-to-Q that the same slews give with early,
stable inputs, stays past it, and lies within 10 % of VDD of its rail at the end of the run.
This is the rule of the design review's R2-3 ("Design review findings", Cases of the second
review). A Q that must stay low may glitch short of 50 % at the CLK edge and must be within
10 % of VDD from the push-out limit on. The first stage of entrysync_sync2r_x1 drives the
second stage's D, beside CLK's Metal3, and its q1 rose 0.13 V at the CLK edge at tt whenever
RESET_B was released with it or later (removal, CLK slew 0.0186 ns, RESET_B slew 0.0966 ns, on
the layout of this change). Under the earlier rule of a peak below 10 %, such a glitch failed
every point from −50 ps on, and the removal table had no threshold. The run ends four nominal clock-to-Q delays after its last edge, which stands for the
next CLK edge.

| table | constrained edge | Q before | a passing run |
|---|---|---|---|
| setup_rising, rise_constraint | D rises before CLK | low | Q rises |
| setup_rising, fall_constraint | D falls before CLK | high | Q falls |
| hold_rising, rise_constraint | D rises after CLK | high | Q falls |
| hold_rising, fall_constraint | D falls after CLK | low | Q rises |
| recovery_rising, rise_constraint | RESET_B rises before CLK, with D high | low | Q rises |
| removal_rising, rise_constraint | RESET_B rises after CLK, with D high | low | Q stays below 50 % of VDD from the CLK edge to the end, and below 10 % from the push-out limit |

Each table measures its nominal clock-to-Q once for each slew of CLK, with the constrained
edge 1 ns before CLK's for setup and recovery and 1 ns after it for hold. Removal has no
clock-to-Q, because Q does not move in a passing run. Its nominal clock-to-Q, which sets only
the length of the run, is that of a capture with RESET_B released 1 ns before CLK.

Every entry is found by entrysync/char/bisect.py. It runs a seed taken from the entries found
before, then points one, two, four and more steps from it on the side that the seed points to,
until one lies across the constraint, and halves the bracket so found to 1 ps. A search whose
step has doubled twelve times without crossing the constraint stops the build with the cell,
corner, table and slews. The entries are found row by row from the fastest slews.

| entries | seed | first step |
|---|---|---|
| the first | 0 ps | 256 ps |
| the second of the first row and of the first column | the neighbour's value | 8 ps |
| the rest of the first row and column | the line through the two before it | 4 ps |
| the other nine | the plane through the three neighbours found before it | 2 ps |

The resolution is 1 ps because `signoff`'s arcs check allows 2 ps between a constraint and its
simulation. An entry may therefore lie up to 1 ps above the least passing value.

The plan asks for a bracket of ± 8 ps around a neighbour's value whose two ends are checked
first ("entrysync: architecture", Section 8). The search here checks only the ends it comes to
rest against, and widens a bracket that misses instead of stopping. One step along the slews
moves a constraint by up to 60 ps, so a neighbour's value alone is a poor seed, while the plane
through three neighbours lands within a few picoseconds.

### Pulse widths

The minimum widths of a high and a low pulse on CLK and of a low pulse on RESET_B are tables of
five entries, one for each slew of the pin. Each runs in one ngspice process with two instances
of the flop side by side. For CLK, one stores 1 and the other 0, and for RESET_B one has CLK low
and the other CLK high. Both must pass for the width to pass, by the rule of the constraints.
The delay of Q is taken from the pulse's first edge, and for a low pulse on CLK from its last.
The width is the time between the pulse's 50 % points. A pulse narrower than its full ramp is a
clipped triangle, with a crest of 1 ps so that its points stay in order. Each entry is searched
as a constraint is, the first from 257 ps beyond the full ramp with a step of 128 ps, the
second from the first with a step of 8 ps and the rest from the line through the two before
with a step of 4 ps.

### Leakage

The leakage states are "!RESET_B" with every input low, "RESET_B&!Q" with CLK and D low, and
"RESET_B&Q" with CLK low and D high. One transient sets each state in an instance of its own.
An operating point then gives the power of every source, with every node set to its voltage
at the end of the transient by `.nodeset`, because at ss an operating point alone steps gmin
and may let a latch settle either way. The state of Q and of the latch that holds it is
checked. cell_leakage_power is the mean of the three.

### Verilog

The Verilog view describes the flop in an `always` block and gives a `specify` block. Its path
delays are the typical Liberty's cell_rise, cell_fall and clear at 0.0966 ns and 0.0234 pF.
Its $setup, $hold, $recovery and $removal checks are the entries at 0.0966 ns on both axes, and
its $width checks are the three pulse widths at 0.0186 ns. tests/test_char_flop.py reads both files and
checks each figure against the entry it claims, and fails a copy with rise and fall swapped.

## The synchroniser

entrysync_sync2r_x1 is two unchanged flops of entrysync_dffr_x1 in series. X1 takes D to q1
and X2 takes q1 to Q, and both share CLK and RESET_B. RESET_B low clears both stages
asynchronously, and Q takes D on the second rising edge of CLK. The cell is characterised by
the same code as the flop, in 13 ngspice processes for each corner, and the Liberty holds the
same tables for it. This section gives only what differs.

### Sequence

CLK to Q is the arc of the last stage, so the first stage must hold the new value before the
edge that is measured. Each window in which CLK rises and Q moves is therefore preceded by one
more CLK pulse for each stage after the first, with D already at its new level. Such a pulse
moves q1 and leaves Q as it is. The sequence of entrysync_sync2r_x1 has 40 windows, against 28
for the flop, and the named windows keep their names, their edges and the levels of Q around
them. In the four windows of the clear, q1 and Q are both high. Before it writes a deck, the
characteriser checks every window's level of Q against the function of flops in series.

The leakage state "RESET_B&Q" is set with one CLK pulse for each stage, and its transient is
1.6 ns longer for each stage after the first. The level of q1 is not checked.

### Constraints and pulse widths

Setup, hold, recovery and removal are judged at q1 by the rule of the flop, and the nominal
delay that sets the push-out limit is the one from CLK to q1. The minimum pulse widths are
judged at q1 as well, in both instances of their decks, so that only the first stage has to be
brought to a known state before the pulse. Note that the second stage receives the same pulse
as the first and has the same devices, but it drives Q where the first stage drives the second
stage's D. In the Liberty, the constraint tables stay on pins D and RESET_B, related to CLK, as
for the flop.

### Liberty and Verilog

The Liberty describes the cell with one `ff` group for each stage. Both groups are clocked on
CLK and cleared by "!RESET_B", and Q's function is "IQ2".

| group | next_state |
|---|---|
| ff (IQ1, IQ1N) | D |
| ff (IQ2, IQ2N) | IQ1 |

OpenSTA 3.1.0 (`read_liberty` and `report_lib_cell`) and Yosys 0.69 (`read_liberty -lib` and
`read_liberty`) read this form without a warning. From the second, Yosys builds two flops with
an asynchronous clear, the first taking D and the second IQ1. With `equiv_make`,
`equiv_simple` and `equiv_induct`, Yosys proves that model equivalent to the Verilog view.

The Verilog view has two registers, IQ1 and IQ2, which RESET_B clears together. On the rising
edge of CLK, IQ1 takes D and IQ2 takes IQ1. The `specify` block is that of the flop, with the
delays from CLK and RESET_B to Q and the checks of D and RESET_B against CLK.

## Checks off the grid

Static timing reads a table between its index points by linear interpolation and extends its
outer segments past its ends. `python -m entrysync.char.probe` reads an entry of the built
Liberty in the same way and simulates the same figure on the extracted netlist, by the
characteriser's own decks and rules. It takes a constraint, a pulse width or an arc of Q at any
slews and load. A slew past its pin's max_transition or a load past Q's max_capacitance is
refused, because static timing reports it as a violation, and such a point is not simulated.
Any other point holds when the Liberty lies within 5 % or 2 ps of the simulation, the tolerance
of `signoff`'s arcs check. A constraint or pulse width is searched from the Liberty's value to
0.5 ps. The command prints one line a point and exits with 1 when a point misses or a run fails.

```
.venv/bin/python -m entrysync.char.probe --names setup_rise hold_fall --related 0.0576,1.263 --constrained 0.0103
```

| option | meaning | default |
|---|---|---|
| `--cells` | the sequential cells | both |
| `--corners` | tt, ss | both |
| `--names` | setup_rise, setup_fall, hold_rise, hold_fall, recovery, removal, clock_high, clock_low, clear_low, and the arcs cell_rise, rise_transition, cell_fall, fall_transition, clear_fall, clear_transition | the constraints and pulse widths |
| `--related` | slews of CLK, of a pulse's pin or of an arc's input, ns | none |
| `--constrained` | slews of D or RESET_B, ns | none |
| `--loads` | loads on Q of the arcs, pF | none |
| `--liberty` | folder of the Liberty files | build/lib |
| `--runs` | folder of the run folders | build/probe |

A run of the command on the Liberty that this version builds (2026-12-21) took every
constraint of both cells at both corners at CLK and pin slews of 0.001, 0.0103, 0.0186, 0.0576,
0.0966, 0.1353 and 0.174 ns, 1,176 points. All of them hold. The largest error is 7.2 ps on
167.8 ps (4.3 %), 0.87 of the tolerance, for the setup of D falling of entrysync_sync2r_x1 at
tt with CLK at 0.0576 ns and D at 0.0103 ns. The Liberty reads it long. The hold of
entrysync_dffr_x1 at ss is flat between CLK slews of 0.001 and 0.0186 ns and then falls by
about 0.7 ps for each picosecond of slew, which is why the tables start at 0.002 ns.

The pulse widths were taken at 0.001, 0.0103, 0.0186, 0.038, 0.0576, 0.0771, 0.0966, 0.1353 and
0.174 ns, and the high pulse of entrysync_sync2r_x1 at tt also at 0.003 to 0.015 ns. They hold
but for that high pulse between about 0.009 and 0.018 ns, where the Liberty reads it long by up
to 34.5 ps, at 0.0103 ns (189.3 against 154.8 ps). At edges of 0.008 ns and faster, q1 dips
below half swing when CLK falls 195 to 215 ps after it rose, through the coupling of CLK's
Metal3 to the link, so the pulse needs 215 ps at 0.002 ns. At 0.012 ns the dip is gone and
156 ps pass. The miss is on the safe side and stands as
`entrysync-own:liberty:sync2r_clock_high` in signoff/pending.

An arc is simulated by the characteriser's delay run at the one load, with `chgtol=1e-18`. A
run of the command on the same Liberty took the six arcs of Q of both cells at both corners at
input slews of 0.001, 0.0186, 0.0576, 0.0966, 0.1353 and 0.174 ns and loads of 0.001, 0.002,
0.003, 0.0055, 0.01, 0.015, 0.0234, 0.031, 0.039, 0.05, 0.0648, 0.108, 0.18 and 0.3 pF, 2,016
points. All of them hold. The largest error is 5.0 ps on 129.8 ps (3.9 %), 0.77 of the
tolerance, for the rise of Q of entrysync_dffr_x1 at ss from 20 to 80 % at 0.0055 pF, which the
Liberty reads long. Of the delays, the largest is 5.4 ps on 186.7 ps, for CLK to Q rising of
entrysync_dffr_x1 at tt at 0.0055 pF with CLK at 0.001 ns, read short. At the grid's points the
Liberty lies within 0.4 ps of these runs.

tests/test_probe.py runs the probe on the built Liberty in CI at the points that bind. Setup
and recovery of entrysync_dffr_x1 at ss with CLK at 1.263 ns must be refused. The setup of D
falling of entrysync_sync2r_x1 at tt at 0.0576 ns on both pins, the hold of D falling of
entrysync_dffr_x1 at ss at 0.001 ns on both pins and its low pulse on CLK at ss at 0.1353 ns
must hold, and so must the fall of Q of entrysync_dffr_x1 at ss at 0.0186 ns and 0.001 pF, its
CLK to Q rising at ss at 0.0966 ns and 0.0055 pF, and the fall of Q after the clear of
entrysync_sync2r_x1 at ss at 0.0186 ns and 0.001 pF. The high pulse of entrysync_sync2r_x1 at
tt at 0.012 ns is kept as a listed miss.
The same test has OpenSTA 3.1.0 read the setup, recovery and pulse width of entrysync_dffr_x1
at ss at CLK slews of 1.263 and 0.0576 ns and compares them with the probe's reading to 0.1 ps.
At 1.263 ns OpenSTA reads the extended setup, 7.1 ps, and reports CLK's slew as a violation of
its max_transition.

## Errors

A run that ngspice ends with an error, a `.meas` that finds no crossing, an output that does
not reach its rail, a table with a missing or garbled entry and a bracket whose two ends do not
straddle the threshold each stop the build with the cell, corner and point, and for a
constraint with its table and slews. Nothing is written as 0 or interpolated.

## Results

The figures of the inverter below, but for the capacitance of A, are from `make` on commit
e7c6dbe, which added the characteriser, beside the PDK's sg13g2_inv_1 Liberty at the same point, an input slew of
0.0966 ns and a load of 0.0234 pF. Both inverters have the same device widths.

| figure | inv_x1 tt | sg13g2_inv_1 tt | inv_x1 ss | sg13g2_inv_1 ss |
|---|---|---|---|---|
| cell_rise (ps) | 116.0 | 127.4 | 160.5 | 172.2 |
| cell_fall (ps) | 103.5 | 117.9 | 144.7 | 162.2 |
| rise_transition (ps) | 101.9 | 110.2 | 156.5 | 159.3 |
| fall_transition (ps) | 76.8 | 88.9 | 124.7 | 131.6 |
| rise plus fall energy (fJ) | 3.69 | 3.46 | 3.14 | 2.97 |
| capacitance of A (fF) | 3.89 | 2.87 | 3.77 | 2.70 |
| leakage, A low (pW) | 37.5 | 43.5 | 131.9 | 135.3 |
| leakage, A high (pW) | 78.5 | 82.5 | 475.0 | 477.8 |

The capacitance of A is that of the Liberty that commit ccd7940 built (2026-12-20), which the
committed Liberty still holds. The other rows agree with the committed Liberty within 0.4 ps,
0.03 fJ and 0.1 pW.

The energy at the smallest point, 0.0186 ns and 0.001 pF, was checked once against a deck that
integrates the supply current with its own `.meas` lines and windows
(tests/cases/char/inv_energy.sp). It gives 4.038 fJ for the rising and −0.722 fJ for the falling
output at tt, and the Liberty holds 4.038 fJ and −0.719 fJ.

The figures below are from the Liberty that `make` built on commit b4f37a3 (2026-12-21), the
first with entrysync_sync2r_x1 and with the flop's stack access points, beside the PDK's
sg13g2_dfrbp_1 Liberty. Delays are at 0.0966 ns and 0.0234 pF. Constraints are at 0.0186 ns on
both axes, the one point that both grids hold. The synchroniser's constraints are judged at q1.

| figure | dffr_x1 tt | sync2r_x1 tt | sg13g2_dfrbp_1 tt | dffr_x1 ss | sync2r_x1 ss | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|---|---|
| cell_rise, CLK to Q (ps) | 362.0 | 362.3 | 286.6 | 580.6 | 580.8 | 429.1 |
| cell_fall, CLK to Q (ps) | 383.7 | 384.4 | 261.6 | 627.6 | 628.6 | 398.3 |
| clear, RESET_B to Q (ps) | 372.7 | 373.0 | 336.5 | 596.7 | 597.5 | 508.0 |
| setup, D rising (ps) | 196.8 | 189.5 | 112.5 | 325.0 | 312.8 | 188.3 |
| setup, D falling (ps) | 196.0 | 193.5 | 114.9 | 321.8 | 317.2 | 183.4 |
| hold, D rising (ps) | −106.0 | −110.5 | −56.2 | −171.0 | −179.5 | −92.9 |
| hold, D falling (ps) | −84.2 | −99.5 | −31.8 | −131.2 | −156.0 | −46.5 |
| recovery (ps) | 200.0 | 192.5 | 119.8 | 328.8 | 317.2 | 200.5 |
| removal (ps) | −158.0 | −159.8 | −102.7 | −264.5 | −267.5 | −171.2 |
| capacitance of D (fF) | 4.05 | 4.05 | 1.55 | 3.88 | 3.91 | 1.46 |
| capacitance of CLK (fF) | 9.86 | 21.98 | 2.80 | 9.54 | 21.28 | 2.61 |
| capacitance of RESET_B (fF) | 4.61 | 11.10 | 5.13 | 4.42 | 10.70 | 4.78 |
| cell_leakage_power (pW) | 639.6 | 1279.2 | 567.0 | 2731.9 | 5463.9 | 2633.7 |

The synchroniser's clock-to-Q and clear are within 1 ps of the flop's at both corners, because
its second stage drives Q as the flop does. Its CLK and RESET_B reach both stages and carry
twice the flop's capacitance, with the Metal3 wires, and its leakage is twice the flop's. Its
setup and recovery lie up to 12 ps below the flop's, most likely because q1 carries the second stage's D
and the Metal3 link, so that its nominal clock-to-q1, against which the push-out limit is set,
is longer. Against the layout without stack access points (the table below), the flop's setup
of D rising fell by 31.5 ps at tt and 52.3 ps at ss, and its recovery by 33.8 ps and 58.0 ps.
Its balance point Δ₀ moved 16.6 ps nearer the clock edge at tt in the same run (Metastability
testbench, Results). The rest of the change has not been studied.

The figures of the flop below are from the Liberty that `make` built on the sources of commit
1f89305 (2026-12-20), beside the PDK's sg13g2_dfrbp_1 Liberty. Delays are at 0.0966 ns and
0.0234 pF. Constraints are at 0.0186 ns on both axes, the one point that both grids hold, and
pulse widths at 0.0186 ns. The PDK's Liberty does not say how its constraints were defined.

| figure | dffr_x1 tt | sg13g2_dfrbp_1 tt | dffr_x1 ss | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|
| cell_rise, CLK to Q (ps) | 358.7 | 286.6 | 575.2 | 429.1 |
| cell_fall, CLK to Q (ps) | 383.1 | 261.6 | 629.0 | 398.3 |
| clear, RESET_B to Q (ps) | 371.1 | 336.5 | 593.1 | 508.0 |
| setup, D rising (ps) | 228.3 | 112.5 | 377.3 | 188.3 |
| setup, D falling (ps) | 213.8 | 114.9 | 353.3 | 183.4 |
| hold, D rising (ps) | −114.5 | −56.2 | −184.0 | −92.9 |
| hold, D falling (ps) | −82.5 | −31.8 | −129.8 | −46.5 |
| recovery (ps) | 233.8 | 119.8 | 386.8 | 200.5 |
| removal (ps) | −176.5 | −102.7 | −295.5 | −171.2 |
| pulse width, CLK high (ps) | 153.5 | 111.8 | 268.0 | 175.9 |
| pulse width, CLK low (ps) | 196.5 | 131.1 | 323.3 | 214.4 |
| pulse width, RESET_B low (ps) | 135.3 | 111.8 | 229.5 | 169.5 |
| capacitance of D (fF) | 3.81 | 1.55 | 3.66 | 1.46 |
| capacitance of CLK (fF) | 11.20 | 2.80 | 10.99 | 2.61 |
| capacitance of RESET_B (fF) | 5.75 | 5.13 | 5.52 | 4.78 |
| cell_leakage_power (pW) | 639.6 | 567.0 | 2731.9 | 2633.7 |

The flop's clock-to-Q, setup and recovery are 1.25 to 2.03 times the PDK flop's at these
points. Which devices set them has not been studied.

Three figures were checked once against decks of their own in tests/cases/char, which
tests/test_char_flop.py runs on the same netlist at tt. dffr_setup.sp moves D 5 ps either side
of the setup of D rising at 0.0966 ns on both axes. The decks integrate by the trapezoidal rule
and the characteriser by gear, which moved the flop's clock-to-Q 0.2 ps past the push-out
limit with D 2 ps early, so the decks step 5 ps. On the build of commit b4f37a3 the entry is
189.5 ps, and the clock-to-Q is 182.4 ps with D 1 ns early, 1.079 times that with D 5 ps
earlier than the entry and 1.223 times with D 5 ps later. sync2r_setup.sp does the same for
entrysync_sync2r_x1 at q1, whose setup signoff's arcs check does not simulate. Its entry is
187.75 ps, and its clock-to-q1 is 226.0 ps with D 1 ns early, 1.075 times that 5 ps earlier and
1.336 times 5 ps later. The two other decks were printed on the build of commit e497c8a.
dffr_clear.sp gives the clear at 0.0966 ns and 0.0234 pF as 370.2, 368.7, 350.9 and 350.7 ps in
its four side states, against 371.1 ps in the Liberty. dffr_pulse.sp gives a high pulse on CLK
2 ps wider than the entry (153.5 ps) a clock-to-Q within 1.1 times that of a 1 ns pulse for
both levels, while a pulse 2 ps narrower loses the stored 1 and is 1.160 times late with the 0.
Both tests pass on the build of commit b4f37a3.

## Runs and budget

The plan sets about 380 transients for each sequential cell and corner, in at most 20 ngspice
processes ("entrysync: architecture", Section 8). The counts of the build of 2026-12-21 that
"Checks off the grid" probes are below. The searches of the constraints and pulse widths end
after a count that depends on how near each seed lies, so the count differs a little between
tables, cells and corners.

| part | processes | entrysync_dffr_x1 tt / ss | entrysync_sync2r_x1 tt / ss |
|---|---|---|---|
| delays, slews, energies and capacitances | 3 | 27 / 27 | 27 / 27 |
| leakage | 1 | 1 transient and 1 operating point | the same |
| constraint tables | 6 | 470 / 478 | 468 / 471 |
| pulse widths | 3 | 114 / 114 | 126 / 118 |
| all | 13 | 613 / 621 | 623 / 618 |

A constraint table takes four nominal runs and about 4.7 runs an entry. The count is over the
plan's, because the plan counts 36 constraint entries where its six tables hold 96, and
because its pulse widths have five slews each. The excess waits under
`entrysync-own:budget:characterisation` in signoff/pending.

entrysync_inv_x1 takes 51 transients at each corner, 49 table points and two operating
points. The characteriser prints the CPU time of each cell's ngspice processes, and "CPU
budget" gives them for the run of `make bench-ci` on commit 5236457.
