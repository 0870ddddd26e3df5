from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells import LOADS_PF, SLEWS_NS, SPECIFY_LOAD_PF, SPECIFY_SLEW_NS, Combinational, Corner
from .spice import SETTLED, CharError, edges, leakage_deck, read_figures, read_points, simulate, table_deck

POINT_NAMES = ["in1", "in2", "out1", "out2", "hi1", "lo1", "lo2", "hi2", "y1", "y2",
               "supply1", "supply2", "input1", "input2"]


@dataclass
class Tables:
    """The output arcs of one cell at one corner, in Liberty's units: ns, pF, pJ and pW. Rows
    are slews, columns loads."""
    cell: str
    corner: str
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_energy: list = field(default_factory=list)
    fall_energy: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)   # Liberty when-expression -> pW
    transients: int = 0


@dataclass
class CellTables(Tables):
    """A combinational cell, with its one input's capacitance."""
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0


def point_figures(p: dict[str, float], c: Combinational, vdd: float, load_pf: float, slew_ns: float,
                  leak_pw: dict[str, float], where: str) -> dict[str, float]:
    """Delays, slews, energies and input capacitances of one transient with the input rising first."""
    inverting = c.sense == "negative_unate"
    first_end, second_end = p["y1"], p["y2"]
    want_first, want_second = (0.0, vdd) if inverting else (vdd, 0.0)
    if abs(first_end - want_first) > SETTLED * vdd or abs(second_end - want_second) > SETTLED * vdd:
        raise CharError(f"{where}: the output ends at {first_end:.3f} V and {second_end:.3f} V, "
                        f"not at {want_first} V and {want_second} V")
    _, t1, t2, stop = edges(slew_ns)
    d1, d2 = p["out1"] - p["in1"], p["out2"] - p["in2"]
    s1, s2 = abs(p["lo1"] - p["hi1"]), abs(p["hi2"] - p["lo2"])
    load_f = load_pf * 1e-12
    # leakage of the state that each window ends in is taken off its energy
    state1, state2 = c.input, f"!{c.input}"
    e1 = -vdd * p["supply1"] - leak_pw[state1] * 1e-12 * (t2 - t1) * 1e-9
    e2 = -vdd * p["supply2"] - leak_pw[state2] * 1e-12 * (stop - t2) * 1e-9
    if inverting:
        e2 -= load_f * vdd * vdd
    else:
        e1 -= load_f * vdd * vdd
    out = {"c_rise": -p["input1"] / vdd, "c_fall": p["input2"] / vdd}
    if inverting:
        named = {"cell_fall": d1, "fall_transition": s1, "fall_energy": e1,
                 "cell_rise": d2, "rise_transition": s2, "rise_energy": e2}
    else:
        named = {"cell_rise": d1, "rise_transition": s1, "rise_energy": e1,
                 "cell_fall": d2, "fall_transition": s2, "fall_energy": e2}
    for name, value in named.items():
        if not value > 0 and not name.endswith("energy"):
            raise CharError(f"{where}: {name} of {value!r} s is not positive")
    out.update(named)
    return out


def characterise(cell: str, c: Combinational, corner: Corner, netlist: Path, folder: Path,
                 workers: int | None = None) -> CellTables:
    where = f"{cell} at {corner.name}"
    log = simulate(folder / "leakage", leakage_deck(cell, c, corner, netlist), f"{where}, leakage")
    leak = read_figures(log, ["low", "high", "gate"], f"{where}, leakage")
    # Liberty's leakage counts every source, the input's gate leakage too; the energies are
    # taken from VDD alone, so only VDD's leakage comes off them
    supply_pw = {f"!{c.input}": leak["low"] * corner.vdd * 1e12, c.input: leak["high"] * corner.vdd * 1e12}
    leak_pw = dict(supply_pw)
    leak_pw[c.input] += leak["gate"] * corner.vdd * 1e12
    if any(not v > 0 for v in supply_pw.values()):
        raise CharError(f"{where}: leakage {leak_pw} is not positive")

    def one_slew(i: int):
        slew = SLEWS_NS[i]
        arc = f"{where}, input slew {slew} ns"
        text = simulate(folder / f"slew{i}", table_deck(cell, c, corner, netlist, slew), arc)
        points = read_points(text, POINT_NAMES, len(LOADS_PF), arc)
        return [point_figures(p, c, corner.vdd, LOADS_PF[j], slew, supply_pw, f"{arc}, load {LOADS_PF[j]} pF")
                for j, p in enumerate(points)]

    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        rows = list(pool.map(one_slew, range(len(SLEWS_NS))))
    t = CellTables(cell, corner.name, leakage=leak_pw, transients=len(SLEWS_NS) * len(LOADS_PF) + 2)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
        scale = 1e12 if name.endswith("energy") else 1e9
        setattr(t, name, [[p[name] * scale for p in row] for row in rows])
    i, j = SLEWS_NS.index(SPECIFY_SLEW_NS), LOADS_PF.index(SPECIFY_LOAD_PF)
    t.rise_capacitance = rows[i][j]["c_rise"] * 1e12
    t.fall_capacitance = rows[i][j]["c_fall"] * 1e12
    return t
