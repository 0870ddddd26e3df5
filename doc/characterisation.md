# Characterisation

The characteriser writes the Liberty and Verilog views of the library. It runs ngspice in batch
mode on the netlist that `signoff extract` writes for each cell, build/extracted/CELL.spice, which
is the netlist that `signoff`'s arcs check simulates again. `make` runs it after the LEF views,
because the cell areas are read from them.

```
.venv/bin/python -m entrysync.char tt entrysync_tap entrysync_inv_x1 --verilog build/verilog
.venv/bin/python -m entrysync.char ss entrysync_tap entrysync_inv_x1
```

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt | cornerMOSlv.lib, mos_tt | 1.2 V | 25 °C | build/lib/entrysync_typ_1p20V_25C.lib |
| ss | cornerMOSlv.lib, mos_ss | 1.08 V | 125 °C | build/lib/entrysync_slow_1p08V_125C.lib |

`make views` copies both to lib/ and the Verilog views to verilog/. The [[rebuilt]] check of
`signoff` compares the committed copies with the ones just built.

## Cells

entrysync_inv_x1 is characterised in full. entrysync_tap has an area, its power pins and no
logic. entrysync_dffr_x1 is not in the Liberty yet, because it has no layout and so no extracted
netlist. Its constraint tables will be bisected by `entrysync.char.bisect`, which halves a
bracket of ± 8 ps around a neighbour's value to 0.25 ps in 8 runs, after checking that one end
passes and the other fails.

## Tables

Delay, slew and energy tables use the PDK's index grids of sg13g2_stdcell, seven input slews
from 0.0186 ns to 2.5074 ns and seven loads from 0.001 pF to 0.3 pF. The input is a straight
ramp whose time from 20 % to 80 % is the table's slew. One transient per table point raises the
input and, once the output has settled, lowers it again, so it gives the rise and the fall arc.
One ngspice process runs the seven loads of one slew, with `alterparam` and `reset`, and the
seven processes of a cell run in parallel, one thread each.

| figure | definition |
|---|---|
| delay | from the input's 50 % point to the output's 50 % point |
| slew | the output's time between 20 % and 80 % |
| energy | from VDD over the edge's window, less VDD's leakage in the state the window ends in, and less C·VDD² of the load when the output rises |
| leakage | from every source in a DC operating point, the input's gate leakage included, for each input state |
| pin capacitance | the input's charge over VDD, on its rising and on its falling edge, at 0.0966 ns and 0.0234 pF |

Each edge's window is twice the full ramp plus 4 ns. The energy of the falling output can be
negative, because charge flows back into VDD through the coupling of the input and the output
to it. Only the sum of the two energies is compared by `signoff`.

The Verilog view of a cell gives its function as a primitive gate and a `specify` path whose rise
and fall delays are the typical corner's cell_rise and cell_fall at 0.0966 ns and 0.0234 pF. A
unit test reads both files and checks each delay against that entry.

## Errors

A run that ngspice ends with an error, a `.meas` that finds no crossing, an output that does not
reach its rail, a table with a missing or garbled entry and a bracket whose two ends do not
straddle the threshold each stop the build with the cell, corner and point. Nothing is written
as 0 or interpolated.

## Results

The figures below are from `make` on commit e7c6dbe, which added the characteriser, beside the
PDK's sg13g2_inv_1 Liberty at the same point, an input slew of 0.0966 ns and a load of 0.0234 pF.
Both inverters have the same device widths.

| figure | inv_x1 tt | sg13g2_inv_1 tt | inv_x1 ss | sg13g2_inv_1 ss |
|---|---|---|---|---|
| cell_rise (ps) | 116.0 | 127.4 | 160.5 | 172.2 |
| cell_fall (ps) | 103.5 | 117.9 | 144.7 | 162.2 |
| rise_transition (ps) | 101.9 | 110.2 | 156.5 | 159.3 |
| fall_transition (ps) | 76.8 | 88.9 | 124.7 | 131.6 |
| rise plus fall energy (fJ) | 3.69 | 3.46 | 3.14 | 2.97 |
| capacitance of A (fF) | 3.36 | 2.87 | 3.24 | 2.70 |
| leakage, A low (pW) | 37.5 | 43.5 | 131.9 | 135.3 |
| leakage, A high (pW) | 78.5 | 82.5 | 475.0 | 477.8 |

The energy at the smallest point, 0.0186 ns and 0.001 pF, was checked once against a deck that
integrates the supply current with its own `.meas` lines and windows
(tests/cases/char/inv_energy.sp). It gives 4.038 fJ for the rising and −0.722 fJ for the falling
output at tt, and the Liberty holds 4.038 fJ and −0.719 fJ.

Each corner takes 51 transients for entrysync_inv_x1, 49 table points and two operating points.
In `make bench-ci` on commit 143cdbd they took 39.5 CPU-s at tt and 42.1 CPU-s at ss ("CPU
budget").
