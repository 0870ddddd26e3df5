from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..ngspice import Session
from .cells import FLOP_LOADS_PF, FLOP_SLEWS_NS, SPECIFY_LOAD_PF, SPECIFY_SLEW_NS, Corner, Sequential
from .constraint import KINDS, PULSES, ConstraintTable, PulseWidth, read_point
from .flop import (MAX_STEP, check_cell, delay_deck, leakage_deck, leakage_figures, leakage_lines, leakage_ns,
                   point_figures)
from .spice import CharError, read_points, simulate
from .tables import Tables

CLOCK_IDLE = {"rise": "clock_rise_idle", "fall": "clock_fall_idle"}
DATA_WINDOWS = {"!CLK&RESET_B": {"rise": "data_rise_open", "fall": "data_fall_open"},
                "CLK&RESET_B": {"rise": "data_rise_shut", "fall": "data_fall_shut"}}
CHARGES = {"data": ("data_rise_open", "data_fall_open"), "clock": ("clock_rise_idle", "clock_fall_idle"),
           "clear": ("clear_release", "clear_clock0_data0")}


@dataclass
class FlopTables(Tables):
    """A flop, with CLK to Q as its output arcs, and its clear, constraints and pulse widths."""
    clear_fall: list = field(default_factory=list)
    clear_transition: list = field(default_factory=list)
    clear_state: list = field(default_factory=list)      # index into CLEARS of each point's slowest
    clear_energy: list = field(default_factory=list)
    clock_energy: dict = field(default_factory=dict)     # "rise" or "fall" -> one per slew
    data_energy: dict = field(default_factory=dict)      # when -> "rise" or "fall" -> one per slew
    capacitance: dict = field(default_factory=dict)      # pin role -> (rise, fall)
    constraints: dict = field(default_factory=dict)      # kind name -> rows
    nominal: dict = field(default_factory=dict)          # kind name -> clock-to-Q of each row, ns
    pulses: dict = field(default_factory=dict)           # pulse name -> one per pulse slew, ns
    processes: int = 0


def leakage(name: str, cell: Sequential, corner: Corner, netlist: Path, folder: Path
            ) -> tuple[dict[str, float], dict[str, float]]:
    """Each state's leakage from every source and from VDD alone, pW."""
    where = f"{name} at {corner.name}, leakage"

    # set the states, then seed an operating point with their node voltages
    with Session(folder, leakage_deck(name, cell, corner, netlist)) as session:
        settle = f"tran 1p {leakage_ns(cell.stages):g}n 0 {MAX_STEP}"
        read_point(session.command([settle, "wrnodev nodes.txt"]), [], where)
        nodes = folder / "nodes.txt"
        if not nodes.is_file():
            raise CharError(f"{where}: ngspice wrote no {nodes}")
        (folder / "point.sp").write_text(leakage_deck(name, cell, corner, netlist, nodes.read_text()))
        lines, names = leakage_lines(cell)
        figures = read_point(session.command(["source point.sp", "op", *lines]), names, where)
    return leakage_figures(figures, corner.vdd, where)


def characterise_flop(name: str, cell: Sequential, corner: Corner, netlist: Path, folder: Path,
                      workers: int | None = None) -> FlopTables:
    where = f"{name} at {corner.name}"
    check_cell(name, cell, netlist)

    # leakage first, since the energies take VDD's off
    every, supply = leakage(name, cell, corner, netlist, folder / "leakage")

    def one_slew(i: int) -> list[dict[str, float]]:
        slew = FLOP_SLEWS_NS[i]
        arc = f"{where}, CLK and RESET_B slew {slew} ns"
        deck, names = delay_deck(name, cell, corner, netlist, slew)
        text = simulate(folder / "delay" / f"slew{i}", deck, arc)
        points = read_points(text, names, len(FLOP_LOADS_PF), arc)
        return [point_figures(p, corner.vdd, load, slew, supply, cell.stages, f"{arc}, load {load} pF")
                for load, p in zip(FLOP_LOADS_PF, points)]

    # one ngspice process a table, a pulse and a slew, the longest first
    tables = [ConstraintTable(name, cell, kind, corner, netlist, folder / kind.name) for kind in KINDS]
    pulses = [PulseWidth(name, cell, pulse, corner, netlist, folder / f"pulse_{pulse.name}") for pulse in PULSES]
    jobs = [*(table.run for table in tables), *(pulse.run for pulse in pulses),
            *(lambda i=i: one_slew(i) for i in range(len(FLOP_SLEWS_NS)))]
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(job) for job in jobs]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    found, held = results[:len(tables)], results[len(tables):len(tables) + len(pulses)]
    rows = results[-len(FLOP_SLEWS_NS):]

    # Liberty's units
    t = FlopTables(name, corner.name, leakage=every)
    t.processes = 1 + len(jobs)
    t.transients = (len(FLOP_SLEWS_NS) * len(FLOP_LOADS_PF) + 2 + sum(table.transients for table in tables)
                    + sum(pulse.transients for pulse in pulses))
    columns = {"cell_rise": "clock_q_rise.delay", "rise_transition": "clock_q_rise.slew",
               "cell_fall": "clock_q_fall.delay", "fall_transition": "clock_q_fall.slew",
               "clear_fall": "clear.delay", "clear_transition": "clear.slew",
               "rise_energy": "clock_q_rise.energy", "fall_energy": "clock_q_fall.energy",
               "clear_energy": "clear.energy"}
    for attribute, key in columns.items():
        scale = 1e12 if key.endswith("energy") else 1e9
        setattr(t, attribute, [[p[key] * scale for p in row] for row in rows])
    t.clear_state = [[int(p["clear.state"]) for p in row] for row in rows]

    def lightest(window: str) -> list[float]:
        return [row[0][f"{window}.energy"] * 1e12 for row in rows]

    t.clock_energy = {edge: lightest(window) for edge, window in CLOCK_IDLE.items()}
    t.data_energy = {when: {edge: lightest(window) for edge, window in windows.items()}
                     for when, windows in DATA_WINDOWS.items()}
    i, j = FLOP_SLEWS_NS.index(SPECIFY_SLEW_NS), FLOP_LOADS_PF.index(SPECIFY_LOAD_PF)
    t.capacitance = {role: tuple(rows[i][j][f"{window}.capacitance"] * 1e12 for window in pair)
                     for role, pair in CHARGES.items()}
    for role, (rise, fall) in t.capacitance.items():
        if not rise > 0 or not fall > 0:
            raise CharError(f"{where}: the capacitance of {role} ({rise!r}, {fall!r} pF) is not positive")
    for kind, (values, nominals) in zip(KINDS, found):
        t.constraints[kind.name] = [[value * 1e-3 for value in row] for row in values]
        t.nominal[kind.name] = [value * 1e9 for value in nominals]
    for pulse, values in zip(PULSES, held):
        t.pulses[pulse.name] = [value * 1e-3 for value in values]
    return t

