from __future__ import annotations

from dataclasses import dataclass

# the PDK's index grids of sg13g2_stdcell, ns and pF
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# the table point whose delays the Verilog specify block takes, as indices into the grids
SPECIFY_POINT = (1, 1)

# constraint tables, related pin by constrained pin, as indices into SLEWS_NS; the Verilog
# timing checks take the entry at the specify point's slew on both axes
CONSTRAINT_SLEWS = (0, 1, 2)
SPECIFY_CONSTRAINT = (1, 1)

# minimum pulse widths, at this index into SLEWS_NS
PULSE_SLEW = 0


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
