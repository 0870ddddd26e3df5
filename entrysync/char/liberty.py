from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .cells import (COMBINATIONAL, CONSTRAINT_SLEWS_NS, FLOP_LOADS_PF, FLOP_SLEWS_NS, LOADS_PF, PHYSICAL,
                    PULSE_SLEWS_NS, SEQUENTIAL, SLEWS_NS, Corner, Sequential)
from .constraint import KINDS, PULSES
from .sequential import FlopTables
from .spice import CharError
from .tables import CellTables

GENERATOR = "python -m entrysync.char"


def _number(x: float) -> str:
    return f"{x:.6g}"


def _index(values) -> str:
    return '"' + ", ".join(_number(v) for v in values) + '"'


@dataclass(frozen=True)
class Template:
    """A table template, named by its kind and the length of each index."""
    group: str
    kind: str
    variables: tuple[str, ...]
    indices: tuple[tuple[float, ...], ...]

    @property
    def name(self) -> str:
        return f"{self.kind}_{'x'.join(str(len(index)) for index in self.indices)}"

    def lines(self) -> list[str]:
        out = [f"  {self.group} ({self.name}) {{"]
        out += [f"    variable_{n} : {variable};" for n, variable in enumerate(self.variables, 1)]
        out += [f"    index_{n} ({_index(index)});" for n, index in enumerate(self.indices, 1)]
        return out + ["  }"]


SLEW, LOAD, POWER_SLEW = "input_net_transition", "total_output_net_capacitance", "input_transition_time"
CELL_DELAY = Template("lu_table_template", "delay", (SLEW, LOAD), (SLEWS_NS, LOADS_PF))
CELL_ENERGY = Template("power_lut_template", "energy", (POWER_SLEW, LOAD), (SLEWS_NS, LOADS_PF))
FLOP_DELAY = Template("lu_table_template", "delay", (SLEW, LOAD), (FLOP_SLEWS_NS, FLOP_LOADS_PF))
FLOP_ENERGY = Template("power_lut_template", "energy", (POWER_SLEW, LOAD), (FLOP_SLEWS_NS, FLOP_LOADS_PF))
INPUT_ENERGY = Template("power_lut_template", "energy", (POWER_SLEW,), (FLOP_SLEWS_NS,))
CONSTRAINT = Template("lu_table_template", "constraint", ("related_pin_transition", "constrained_pin_transition"),
                      (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))
PULSE = Template("lu_table_template", "pulse", ("constrained_pin_transition",), (PULSE_SLEWS_NS,))
TEMPLATES = (CELL_DELAY, FLOP_DELAY, CELL_ENERGY, FLOP_ENERGY, INPUT_ENERGY, CONSTRAINT, PULSE)


def _table(kind: str, template: Template, rows: list[list[float]], pad: str) -> list[str]:
    """A table of rows over the first index and columns over the second; a table of one index is
    one row."""
    indices = template.indices
    shape = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]))
    if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
        raise CharError(f"the {kind} table is not {shape[0]} by {shape[1]}")
    if any(not isinstance(v, (int, float)) or v != v for r in rows for v in r):
        raise CharError(f"the {kind} table has an entry that is no number")
    out = [f"{pad}{kind} ({template.name}) {{"]
    out += [f"{pad}  index_{n} ({_index(index)});" for n, index in enumerate(indices, 1)]
    out.append(f"{pad}  values ( \\")
    for i, row in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        out.append(f'{pad}    "{", ".join(_number(v) for v in row)}"{end}')
    out += [f"{pad}  );", f"{pad}}}"]
    return out


PIN = ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]


def _leakage(leak: dict[str, float]) -> list[str]:
    lines = [f"    cell_leakage_power : {_number(sum(leak.values()) / len(leak))};"]
    for when in sorted(leak):
        lines += ["    leakage_power () {", f"      value : {_number(leak[when])};", f'      when : "{when}";', "    }"]
    return lines


def _input(pin: str, rise: float, fall: float, max_transition: float, clock: bool = False) -> list[str]:
    return ([f"    pin ({pin}) {{", "      direction : input;"] + ["      clock : true;"] * clock + PIN
            + [f"      capacitance : {_number(0.5 * (rise + fall))};",
               f"      rise_capacitance : {_number(rise)};",
               f"      fall_capacitance : {_number(fall)};",
               f"      max_transition : {_number(max_transition)};"])


def _constraint(related: str, timing_type: str, tables: dict[str, list[list[float]]], pad: str = "      ") -> list[str]:
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{related}";', f"{pad}  timing_type : {timing_type};"]
    for kind, rows in tables.items():
        lines += _table(kind, CONSTRAINT, rows, pad + "  ")
    return lines + [f"{pad}}}"]


def _pulse(related: str, tables: dict[str, list[float]], pad: str = "      ") -> list[str]:
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{related}";', f"{pad}  timing_type : min_pulse_width;"]
    for kind, values in tables.items():
        lines += _table(kind, PULSE, [values], pad + "  ")
    return lines + [f"{pad}}}"]


def _power(when: str | None, related: str | None, tables: dict[str, list], template: Template,
           pad: str = "      ") -> list[str]:
    lines = [f"{pad}internal_power () {{"]
    lines += [f'{pad}  when : "{when}";'] * bool(when) + [f'{pad}  related_pin : "{related}";'] * bool(related)
    for kind, rows in tables.items():
        lines += _table(kind, template, [rows] if len(template.indices) == 1 else rows, pad + "  ")
    return lines + [f"{pad}}}"]


def states(cell: str, c: Sequential) -> list[str]:
    """The state of each stage, first stage first, as the ff groups and the Verilog name it."""
    if c.stages < 1:
        raise CharError(f"{cell}: {c.stages} stages; a sequential cell has at least one")
    return ["IQ"] if c.stages == 1 else [f"IQ{k}" for k in range(1, c.stages + 1)]


def _flop(cell: str, t: FlopTables, pg: list[str]) -> list[str]:
    c = SEQUENTIAL[cell]
    kinds = {k.name: k for k in KINDS}
    pulses = {p.name: p for p in PULSES}
    missing = [k for k in kinds if k not in t.constraints] + [p for p in pulses if p not in t.pulses]
    if missing:
        raise CharError(f"{cell}: no {', '.join(missing)} at {t.corner}")
    lines = _leakage(t.leakage) + pg

    # one ff group a stage, each taking the one before it
    names = states(cell, c)
    for state, before in zip(names, [c.data] + names[:-1]):
        lines += [f"    ff ({state}, {state}N) {{",
                  f'      clocked_on : "{c.clock}";',
                  f'      next_state : "{before}";',
                  f'      clear : "!{c.clear}";',
                  "    }"]
    limit = FLOP_SLEWS_NS[-1]
    lines += _input(c.data, *t.capacitance["data"], limit)
    lines += ["      nextstate_type : data;"]
    for timing_type in ("setup_rising", "hold_rising"):
        lines += _constraint(c.clock, timing_type, {f"{k.name.split('_')[1]}_constraint": t.constraints[k.name]
                                                    for k in KINDS if k.timing_type == timing_type})
    for when, edges in t.data_energy.items():
        lines += _power(when.replace("CLK", c.clock).replace("RESET_B", c.clear), None,
                        {f"{edge}_power": values for edge, values in edges.items()}, INPUT_ENERGY)
    lines += ["    }"]
    lines += _input(c.clock, *t.capacitance["clock"], limit, clock=True)
    lines += _pulse(c.clock, {pulses[name].table: t.pulses[name] for name in ("clock_high", "clock_low")})
    lines += _power(f"{c.clear}&{c.data}&{c.output}", None,
                    {f"{edge}_power": values for edge, values in t.clock_energy.items()}, INPUT_ENERGY)
    lines += ["    }"]
    lines += _input(c.clear, *t.capacitance["clear"], limit)
    for name in ("recovery", "removal"):
        lines += _constraint(c.clock, kinds[name].timing_type, {"rise_constraint": t.constraints[name]})
    lines += _pulse(c.clear, {pulses["clear_low"].table: t.pulses["clear_low"]})
    lines += ["    }"]
    lines += [f"    pin ({c.output}) {{", "      direction : output;"] + PIN
    lines += [f'      function : "{names[-1]}";', f"      max_capacitance : {_number(FLOP_LOADS_PF[-1])};",
              "      timing () {", f'        related_pin : "{c.clock}";',
              "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += _table(kind, FLOP_DELAY, getattr(t, kind), "        ")
    lines += ["      }", "      timing () {", f'        related_pin : "{c.clear}";',
              "        timing_sense : positive_unate;", "        timing_type : clear;"]
    lines += _table("cell_fall", FLOP_DELAY, t.clear_fall, "        ")
    lines += _table("fall_transition", FLOP_DELAY, t.clear_transition, "        ")
    lines += ["      }"]
    lines += _power(None, c.clock, {"rise_power": t.rise_energy, "fall_power": t.fall_energy}, FLOP_ENERGY)
    lines += _power(None, c.clear, {"fall_power": t.clear_energy}, FLOP_ENERGY)
    return lines + ["    }"]


def area_from_lef(lef: Path) -> float:
    for line in lef.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == "SIZE" and fields[2] == "BY":
            return round(float(fields[1]) * float(fields[3]), 6)
    raise CharError(f"{lef} has no SIZE line")


def library_name(corner: Corner) -> str:
    return f"entrysync_{corner.suffix}"


def write_liberty(corner: Corner, tables: dict[str, CellTables | FlopTables], areas: dict[str, float]) -> str:
    name = library_name(corner)
    lines = [f"/* {name}: generated by {GENERATOR} from the netlists that signoff extract writes;",
             "   do not edit, run the characteriser again */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;",
             f"  nom_temperature : {_number(corner.temp)};",
             f"  nom_voltage : {_number(corner.vdd)};",
             f"  operating_conditions ({corner.suffix}) {{",
             "    process : 1;",
             f"    temperature : {_number(corner.temp)};",
             f"    voltage : {_number(corner.vdd)};",
             "  }",
             f"  default_operating_conditions : {corner.suffix};",
             f"  voltage_map (VDD, {_number(corner.vdd)});",
             "  voltage_map (VSS, 0);"]
    named: dict[str, Template] = {}
    for template in TEMPLATES:
        if named.setdefault(template.name, template) != template:
            raise CharError(f"two templates are named {template.name}")
    for template in named.values():
        lines += template.lines()
    pg = ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for cell in sorted(areas):
        lines += [f"  cell ({cell}) {{", f"    area : {_number(areas[cell])};"]
        if cell in PHYSICAL:
            lines += ["    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
            lines += pg + ["  }"]
            continue
        if cell in SEQUENTIAL and cell in tables:
            lines += _flop(cell, tables[cell], pg) + ["  }"]
            continue
        if cell not in COMBINATIONAL or cell not in tables:
            raise CharError(f"{cell}: no characterised tables at {corner.name}")
        c, t = COMBINATIONAL[cell], tables[cell]
        lines += _leakage(t.leakage) + pg
        lines += _input(c.input, t.rise_capacitance, t.fall_capacitance, SLEWS_NS[-1]) + ["    }"]
        lines += [f"    pin ({c.output}) {{", "      direction : output;"] + PIN
        lines += [f'      function : "{c.function}";', f"      max_capacitance : {_number(LOADS_PF[-1])};",
                  "      timing () {", f'        related_pin : "{c.input}";',
                  f"        timing_sense : {c.sense};", "        timing_type : combinational;"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(kind, CELL_DELAY, getattr(t, kind), "        ")
        lines += ["      }"]
        lines += _power(None, c.input, {"rise_power": t.rise_energy, "fall_power": t.fall_energy}, CELL_ENERGY)
        lines += ["    }", "  }"]
    lines += ["}", ""]
    return "\n".join(lines)
