from __future__ import annotations

from dataclasses import dataclass

# the PDK's index grids of sg13g2_stdcell, ns and pF, which the inverter's tables take
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# a sequential cell's inputs admit slews up to its last delay slew, which is their max_transition
FLOP_SLEWS_NS = SLEWS_NS[:3]
# add two loads between the PDK's first two, where Q's delay bends
FLOP_LOADS_PF = tuple(sorted(LOADS_PF + (0.003, 0.01)))
# start the constraints and pulse widths at 2 ps, an ideal clock edge, because the hold bends
# below 18.6 ps
CONSTRAINT_SLEWS_NS = (0.002,) + FLOP_SLEWS_NS
PULSE_SLEWS_NS = (0.002, 0.0186, 0.0576, 0.0966, 0.174)

# the table point whose delays and capacitances the views take, ns and pF; the Verilog timing
# checks take the constraints at the same slew on both axes and the pulse widths at their own
SPECIFY_SLEW_NS = 0.0966
SPECIFY_LOAD_PF = 0.0234
SPECIFY_PULSE_SLEW_NS = 0.0186


@dataclass(frozen=True)
class Corner:
    name: str
    library: str        # PDK's corner name in cornerMOSlv.lib
    vdd: float
    temp: float
    suffix: str         # Liberty file name, as the PDK names its corners


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 25.0, "typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
}


@dataclass(frozen=True)
class Combinational:
    """A cell with one input and one output."""
    input: str
    output: str
    function: str       # Liberty's expression
    primitive: str      # the Verilog gate that gives the function
    sense: str          # Liberty's timing_sense


COMBINATIONAL = {
    "entrysync_inv_x1": Combinational("A", "Y", "!A", "not", "negative_unate"),
}

PHYSICAL = ("entrysync_tap",)


@dataclass(frozen=True)
class Sequential:
    """Rising-edge flops in series with an asynchronous active-low clear and one output."""
    data: str
    clock: str
    clear: str
    output: str
    observed: str       # the first stage's output, by its schematic net name, where constraints are judged
    holding: tuple      # the latch that holds Q, by schematic net names, the first high when Q is 1
    stages: int = 1     # flops from the data pin to the output


SEQUENTIAL = {
    "entrysync_dffr_x1": Sequential("D", "CLK", "RESET_B", "Q", "Q", ("sa", "sb")),
    "entrysync_sync2r_x1": Sequential("D", "CLK", "RESET_B", "Q", "q1", ("x2_sa", "x2_sb"), stages=2),
}
