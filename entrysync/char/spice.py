from __future__ import annotations

import re
from pathlib import Path

from ..kit import kit_path
from ..ngspice import SpiceError, figure, instance, run
from .cells import LOADS_PF, Combinational, Corner

START_NS = 0.2
SETTLE_NS = 4.0
# a straight ramp whose 20 to 80 % time is the table's slew
RAMP_SHARE = 0.6
LOW, HIGH = 0.2, 0.8
# an output counts as settled within this share of VDD from its rail
SETTLED = 0.1


class CharError(SpiceError):
    pass


# a line of ngspice's output that tells of a failed run
TROUBLE = re.compile(r"\berror\b|failed|aborted|too small|singular|no convergence", re.IGNORECASE)


def models(corner: Corner) -> str:
    lib = kit_path("libs.tech/ngspice/models/cornerMOSlv.lib", CharError)
    return f".lib {lib} {corner.library}\n.temp {corner.temp}\n"


def edges(slew_ns: float) -> tuple[float, float, float, float]:
    """The ramp, the two edges and the end of a transient, ns."""
    ramp = slew_ns / RAMP_SHARE
    half = 2 * ramp + SETTLE_NS
    return ramp, START_NS, START_NS + half, START_NS + 2 * half


def table_deck(cell: str, c: Combinational, corner: Corner, netlist: Path, slew_ns: float) -> str:
    """One ngspice run over every load at one input slew: the input rises, then falls."""
    v = corner.vdd
    ramp, t1, t2, stop = edges(slew_ns)
    nets = {c.input: "a", c.output: "y", "VDD": "vdd", "VSS": "0"}
    text = netlist.read_text()
    lines = [f"characterisation of {cell} at {corner.name}, input slew {slew_ns} ns",
             models(corner).rstrip(), f".include {netlist}",
             ".option reltol=1e-4",
             ".param cload=1e-15",
             instance(text, cell, nets),
             f"vdd vdd 0 {v}",
             f"va a 0 pwl(0 0 {t1}n 0 {t1 + ramp}n {v} {t2}n {v} {t2 + ramp}n 0)",
             "cl y 0 {cload}",
             ".control",
             f"foreach load {' '.join(f'{x}p' for x in LOADS_PF)}",
             "alterparam cload = $load",
             "reset",
             f"tran 1p {stop}n 0 1p",
             "echo point $load",
             f"meas tran in1 when v(a)={v / 2} rise=1",
             f"meas tran in2 when v(a)={v / 2} fall=1",
             f"meas tran out1 when v(y)={v / 2} cross=1",
             f"meas tran out2 when v(y)={v / 2} cross=2",
             f"meas tran hi1 when v(y)={HIGH * v} cross=1",
             f"meas tran lo1 when v(y)={LOW * v} cross=1",
             f"meas tran lo2 when v(y)={LOW * v} cross=2",
             f"meas tran hi2 when v(y)={HIGH * v} cross=2",
             f"meas tran y1 find v(y) at={t2 - 0.01}n",
             f"meas tran y2 find v(y) at={stop - 0.01}n",
             f"meas tran supply1 integ i(vdd) from={t1}n to={t2}n",
             f"meas tran supply2 integ i(vdd) from={t2}n to={stop}n",
             f"meas tran input1 integ i(va) from={t1}n to={t2}n",
             f"meas tran input2 integ i(va) from={t2}n to={stop}n",
             "print in1 in2 out1 out2 hi1 lo1 lo2 hi2 y1 y2 supply1 supply2 input1 input2",
             "end",
             ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell: str, c: Combinational, corner: Corner, netlist: Path) -> str:
    v = corner.vdd
    nets = {c.input: "a", c.output: "y", "VDD": "vdd", "VSS": "0"}
    lines = [f"leakage of {cell} at {corner.name}",
             models(corner).rstrip(), f".include {netlist}",
             instance(netlist.read_text(), cell, nets),
             f"vdd vdd 0 {v}",
             "va a 0 0",
             ".control",
             "op",
             "let low = -i(vdd)",
             "print low",
             f"alter va dc={v}",
             "op",
             "let high = -i(vdd)",
             "let gate = -i(va)",
             "print high gate",
             ".endc", ".end", ""]
    return "\n".join(lines)


POINT = re.compile(r"^point\s+(\S+)\s*$")


def simulate(folder: Path, deck: str, where: str) -> str:
    code, log = run(folder, deck)
    if code != 0:
        raise CharError(f"{where}: ngspice exited with {code}; see {folder / 'deck.log'}")
    return log


def read_points(log: str, names: list[str], loads: int, where: str) -> list[dict[str, float]]:
    """The printed figures of each load, in order; a missing, failed or garbled figure is an error."""
    points: list[dict[str, float]] = []
    for line in log.splitlines():
        line = line.strip()
        if POINT.match(line):
            points.append({})
            continue
        if TROUBLE.search(line):
            raise CharError(f"{where}, load {len(points)}: ngspice reports {line!r}")
        found = figure(line, f"{where}, load {len(points) - 1}")
        if found and points and found[0] in names:
            points[-1][found[0]] = found[1]
    if len(points) != loads:
        raise CharError(f"{where}: {len(points)} of {loads} loads were printed")
    for i, p in enumerate(points):
        absent = [n for n in names if n not in p]
        if absent:
            raise CharError(f"{where}, load {i}: no {', '.join(absent)}")
    return points


def read_figures(log: str, names: list[str], where: str) -> dict[str, float]:
    out = dict(f for f in (figure(line, where) for line in log.splitlines()) if f and f[0] in names)
    absent = [n for n in names if n not in out]
    if absent:
        raise CharError(f"{where}: no {', '.join(absent)}")
    return out
