from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .cells import LOADS_PF, Combinational, Corner

PDK = "ihp-sg13g2"
START_NS = 0.2
SETTLE_NS = 4.0
# a straight ramp whose 20 to 80 % time is the table's slew
RAMP_SHARE = 0.6
LOW, HIGH = 0.2, 0.8


class CharError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(root)


def models(corner: Corner) -> str:
    lib = pdk_root() / PDK / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f".lib {lib} {corner.library}\n.temp {corner.temp}\n"


def subckt_ports(netlist: str, cell: str) -> list[str]:
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CharError(f"{cell}: the extracted netlist holds no .subckt {cell}")


def instance(netlist: str, cell: str, nets: dict[str, str]) -> str:
    ports = subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise CharError(f"{cell}: the characteriser does not drive port(s) {' '.join(missing)}")
    return f"x1 {' '.join(nets[p] for p in ports)} {cell}"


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


# a figure, and what a .meas may print after it (at=, from= to=)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+\w+=.*)?$")
POINT = re.compile(r"^point\s+(\S+)\s*$")


def run(folder: Path, deck: str, where: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=PDK)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0:
        raise CharError(f"{where}: ngspice exited with {done.returncode}; see {folder / 'deck.log'}")
    return log


def read_points(log: str, names: list[str], loads: int, where: str) -> list[dict[str, float]]:
    """The printed figures of each load, in order; a missing, failed or garbled figure is an error."""
    points: list[dict[str, float]] = []
    for line in log.splitlines():
        line = line.strip()
        if POINT.match(line):
            points.append({})
            continue
        if re.search(r"\berror\b|failed|aborted|too small|singular|no convergence", line, re.IGNORECASE):
            raise CharError(f"{where}, load {len(points)}: ngspice reports {line!r}")
        m = FIGURE.match(line)
        if m and points and m.group(1).lower() in names:
            try:
                points[-1][m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise CharError(f"{where}, load {len(points) - 1}: garbled figure {line!r}") from None
    if len(points) != loads:
        raise CharError(f"{where}: {len(points)} of {loads} loads were printed")
    for i, p in enumerate(points):
        absent = [n for n in names if n not in p]
        if absent:
            raise CharError(f"{where}, load {i}: no {', '.join(absent)}")
    return points


def read_figures(log: str, names: list[str], where: str) -> dict[str, float]:
    out: dict[str, float] = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m and m.group(1).lower() in names:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise CharError(f"{where}: garbled figure {line.strip()!r}") from None
    absent = [n for n in names if n not in out]
    if absent:
        raise CharError(f"{where}: no {', '.join(absent)}")
    return out
