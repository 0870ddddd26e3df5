from __future__ import annotations

import argparse
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..meta.fit import MetaError
from ..meta.liberty import arc_ps, max_capacitance_pf, max_transition_ps, table_ps
from ..ngspice import Session, SpiceError
from .cells import CORNERS, SEQUENTIAL, Corner, Sequential
from .constraint import KINDS, PULSES, ConstraintTable, PulseWidth, constraint_deck, pulse_deck, ramp_s
from .flop import delay_deck, point_figures
from .liberty import library_name
from .spice import CharError, read_points, simulate

# static timing may read a figure this share or this time away from ngspice, whichever is larger
SHARE = 0.05
ABSOLUTE_PS = 2.0
RESOLUTION_PS = 0.5
# admit a slew or load this share above its limit, which printing may round
ADMIT_EPSILON = 1e-9
# the reference runs of the arcs: the characteriser's sequence, its truncation error held to a
# charge far below that of a femtofarad node
ARC_OPTIONS = ".option reltol=1e-4 trtol=1 method=gear chgtol=1e-18"

KIND = {kind.name: kind for kind in KINDS}
PULSE = {pulse.name: pulse for pulse in PULSES}


@dataclass(frozen=True)
class Arc:
    """An output table, with the window and figure of the characteriser's sequence that give it."""
    window: str
    figure: str
    pin: str
    timing_type: str
    table: str


ARCS = {
    "cell_rise": Arc("clock_q_rise", "delay", "clock", "rising_edge", "cell_rise"),
    "rise_transition": Arc("clock_q_rise", "slew", "clock", "rising_edge", "rise_transition"),
    "cell_fall": Arc("clock_q_fall", "delay", "clock", "rising_edge", "cell_fall"),
    "fall_transition": Arc("clock_q_fall", "slew", "clock", "rising_edge", "fall_transition"),
    "clear_fall": Arc("clear", "delay", "clear", "clear", "cell_fall"),
    "clear_transition": Arc("clear", "slew", "clear", "clear", "fall_transition"),
}


@dataclass(frozen=True)
class Point:
    """A constraint at CLK's and the constrained pin's slews, a pulse width at its pin's slew, or
    an arc of Q at its input's slew and Q's load."""
    cell: str
    corner: str
    name: str
    related_ns: float
    constrained_ns: float = 0.0
    load_pf: float = 0.0

    def label(self) -> str:
        if self.name in ARCS:
            return f"{self.cell} at {self.corner}, {self.name}, slew {self.related_ns:g} ns, load {self.load_pf:g} pF"
        if self.name in PULSE:
            return f"{self.cell} at {self.corner}, {self.name}, slew {self.related_ns:g} ns"
        return f"{self.cell} at {self.corner}, {self.name}, slews {self.related_ns:g} and {self.constrained_ns:g} ns"


@dataclass
class Finding:
    point: Point
    liberty_ps: float
    refused: str = ""
    simulated_ps: float | None = None
    runs: int = 0
    error: str = ""

    @property
    def holds(self) -> bool:
        """Whether static timing refuses the point or reads the simulated value within tolerance."""
        if self.error:
            return False
        if self.refused:
            return True
        if self.simulated_ps is None:
            return False
        return abs(self.liberty_ps - self.simulated_ps) <= tolerance_ps(self.simulated_ps)


def tolerance_ps(value_ps: float) -> float:
    return max(ABSOLUTE_PS, SHARE * abs(value_ps))


def pin_of(cell: Sequential, role: str) -> str:
    return {"data": cell.data, "clock": cell.clock, "clear": cell.clear}[role]


def check_point(point: Point) -> Sequential:
    if point.cell not in SEQUENTIAL:
        raise CharError(f"{point.label()}: no such sequential cell")
    if point.corner not in CORNERS:
        raise CharError(f"{point.label()}: no such corner")
    if point.name not in KIND and point.name not in PULSE and point.name not in ARCS:
        raise CharError(f"{point.label()}: no such constraint, pulse width or arc")
    return SEQUENTIAL[point.cell]


def slews(point: Point, cell: Sequential) -> list[tuple[str, float]]:
    """Each input pin whose slew the point sets, with that slew in ps."""
    if point.name in ARCS:
        return [(pin_of(cell, ARCS[point.name].pin), point.related_ns * 1e3)]
    if point.name in PULSE:
        return [(pin_of(cell, PULSE[point.name].pin), point.related_ns * 1e3)]
    return [(cell.clock, point.related_ns * 1e3), (pin_of(cell, KIND[point.name].pin), point.constrained_ns * 1e3)]


def liberty_entry(point: Point, cell: Sequential, text: str, where: str) -> float:
    """The entry as static timing reads it at the point, ps."""
    if point.name in ARCS:
        arc = ARCS[point.name]
        return arc_ps(text, where, point.cell, cell.output, pin_of(cell, arc.pin), arc.timing_type, arc.table,
                      point.related_ns * 1e3, point.load_pf)
    if point.name in PULSE:
        pulse = PULSE[point.name]
        pin = pin_of(cell, pulse.pin)
        return table_ps(text, where, point.cell, pin, pin, "min_pulse_width", pulse.table,
                        point.related_ns * 1e3, point.related_ns * 1e3)
    kind = KIND[point.name]
    table = "rise_constraint" if kind.edge else "fall_constraint"
    return table_ps(text, where, point.cell, pin_of(cell, kind.pin), cell.clock, kind.timing_type, table,
                    point.related_ns * 1e3, point.constrained_ns * 1e3)


def refusal(point: Point, cell: Sequential, text: str, where: str) -> str:
    """The pin and limit that refuse the point's slew or load, or '' where all are admitted."""
    for pin, slew_ps in slews(point, cell):
        limit = max_transition_ps(text, where, point.cell, pin)
        if limit is not None and slew_ps > limit * (1 + ADMIT_EPSILON):
            return f"{pin} max_transition {limit / 1e3:g} ns"
    if point.name in ARCS:
        limit = max_capacitance_pf(text, where, point.cell, cell.output)
        if limit is not None and point.load_pf > limit * (1 + ADMIT_EPSILON):
            return f"{cell.output} max_capacitance {limit:g} pF"
    return ""


def simulate_threshold(point: Point, cell: Sequential, corner: Corner, netlist: Path, folder: Path,
                       seed_ps: float) -> tuple[float, int]:
    """The least passing constraint or pulse width by the characteriser's rule, ps, and the count of
    transients."""
    step = tolerance_ps(seed_ps) + RESOLUTION_PS
    if point.name in PULSE:
        run = PulseWidth(point.cell, cell, PULSE[point.name], corner, netlist, folder)
        with Session(folder, pulse_deck(point.cell, cell, run.pulse, corner, netlist)) as session:
            value = run.width(session, point.related_ns, seed_ps, step, RESOLUTION_PS)
        return value, run.transients
    table = ConstraintTable(point.cell, cell, KIND[point.name], corner, netlist, folder)
    related = ramp_s(point.related_ns)
    with Session(folder, constraint_deck(point.cell, cell, table.kind, corner, netlist)) as session:
        value = table.entry(session, related, ramp_s(point.constrained_ns), table.nominal(session, related),
                            seed_ps, step, point.label(), RESOLUTION_PS)
    return value, table.transients


def simulate_arcs(cell_name: str, cell: Sequential, corner: Corner, netlist: Path, folder: Path,
                  slew_ns: float, load_pf: float) -> dict[str, float]:
    """Every arc of Q from one run of the characteriser's sequence at one slew and load, ps."""
    where = f"{cell_name} at {corner.name}, arcs at slew {slew_ns:g} ns, load {load_pf:g} pF"
    deck, names = delay_deck(cell_name, cell, corner, netlist, slew_ns, (load_pf,), ARC_OPTIONS)
    p = read_points(simulate(folder, deck, where), names, 1, where)[0]
    no_leakage = {"!RESET_B": 0.0, "RESET_B&Q": 0.0, "RESET_B&!Q": 0.0}
    figures = point_figures(p, corner.vdd, load_pf, slew_ns, no_leakage, cell.stages, where)
    return {name: figures[f"{arc.window}.{arc.figure}"] * 1e12 for name, arc in ARCS.items()}


def entries(points: list[Point], text: str, where: str) -> list[Finding]:
    """Each point's Liberty entry and refusal, before anything is simulated."""
    out = []
    for point in points:
        cell = check_point(point)
        try:
            out.append(Finding(point, liberty_entry(point, cell, text, where), refusal(point, cell, text, where)))
        except MetaError as e:
            raise CharError(str(e)) from None
    return out


def probe(points: list[Point], text: str, netlist: Path, folder: Path, where: str) -> list[Finding]:
    """What static timing reads at each point against ngspice; a refused point is not simulated. The
    points must be one constraint or pulse width, or arcs of one cell, corner, slew and load."""
    findings = entries(points, text, where)
    wanted = [f for f in findings if not f.refused]
    if not wanted:
        return findings
    first = wanted[0].point
    cell, corner = SEQUENTIAL[first.cell], CORNERS[first.corner]
    try:
        if first.name in ARCS:
            if any(f.point.name not in ARCS or f.point.related_ns != first.related_ns
                   or f.point.load_pf != first.load_pf or f.point.cell != first.cell
                   or f.point.corner != first.corner for f in wanted):
                raise CharError(f"{first.label()}: arcs probed together must share cell, corner, slew and load")
            figures = simulate_arcs(first.cell, cell, corner, netlist, folder, first.related_ns, first.load_pf)
            for finding in wanted:
                finding.simulated_ps, finding.runs = figures[finding.point.name], 1
        else:
            if len(wanted) > 1:
                raise CharError(f"{first.label()}: a constraint or pulse width is probed alone")
            wanted[0].simulated_ps, wanted[0].runs = simulate_threshold(first, cell, corner, netlist, folder,
                                                                        wanted[0].liberty_ps)
    except SpiceError as e:
        for finding in wanted:
            finding.error = str(e)
    return findings


def report(finding: Finding) -> str:
    p = finding.point
    second = p.load_pf if p.name in ARCS else p.constrained_ns if p.name in KIND else p.related_ns
    head = f"{p.cell:20} {p.corner:3} {p.name:16} {p.related_ns:8.4f} {second:8.4f} {finding.liberty_ps:9.1f}"
    if finding.error:
        return f"{head}         -  ERROR {finding.error}"
    if finding.refused:
        return f"{head}         -  refused by {finding.refused}"
    error = finding.liberty_ps - finding.simulated_ps
    verdict = "holds" if finding.holds else "MISS"
    return f"{head} {finding.simulated_ps:9.1f} {error:+8.1f} {verdict} ({finding.runs} runs)"


def numbers(text: str) -> list[float]:
    try:
        return [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None


def groups(cells: list[str], corners: list[str], names: list[str], related: list[float],
           constrained: list[float], loads: list[float]) -> list[list[Point]]:
    """The points to run, those that share one simulation together."""
    out = []
    for cell, corner in itertools.product(cells, corners):
        arcs = [name for name in names if name in ARCS]
        for slew, load in itertools.product(related, loads):
            if arcs:
                out.append([Point(cell, corner, name, slew, load_pf=load) for name in arcs])
        for name in names:
            if name in PULSE:
                out += [[Point(cell, corner, name, slew)] for slew in related]
            elif name not in ARCS:
                out += [[Point(cell, corner, name, r, c)] for r, c in itertools.product(related, constrained)]
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m entrysync.char.probe")
    ap.add_argument("--cells", nargs="+", default=sorted(SEQUENTIAL))
    ap.add_argument("--corners", nargs="+", default=sorted(CORNERS))
    ap.add_argument("--names", nargs="+", default=[*KIND, *PULSE],
                    help=f"constraints, pulse widths and arcs: {', '.join([*KIND, *PULSE, *ARCS])}")
    ap.add_argument("--related", type=numbers, required=True,
                    help="slews of CLK, of a pulse's pin or of an arc's input, ns, comma-separated")
    ap.add_argument("--constrained", type=numbers, default=[], help="the constrained pin's slews, ns")
    ap.add_argument("--loads", type=numbers, default=[], help="Q's loads of the arcs, pF")
    ap.add_argument("--liberty", default="build/lib", help="folder of the Liberty files")
    ap.add_argument("--runs", default="build/probe", help="run folders, one per simulation")
    args = ap.parse_args(argv)
    jobs = groups(args.cells, args.corners, args.names, args.related, args.constrained, args.loads)
    texts: dict[Path, str] = {}

    def one(k: int) -> list[Finding]:
        first = jobs[k][0]
        check_point(first)
        liberty = Path(args.liberty) / f"{library_name(CORNERS[first.corner])}.lib"
        netlist = Path("build/extracted") / f"{first.cell}.spice"
        for path in (liberty, netlist):
            if not path.is_file():
                raise CharError(f"{first.label()}: {path} is missing")
        text = texts.setdefault(liberty, liberty.read_text())
        return probe(jobs[k], text, netlist.resolve(), Path(args.runs) / f"run{k}", str(liberty))

    try:
        if not jobs:
            raise CharError("no point to probe: give slews, and loads for the arcs")
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            findings = [f for found in pool.map(one, range(len(jobs))) for f in found]
    except (SpiceError, OSError) as e:
        print(f"entrysync.char.probe: error: {e}", file=sys.stderr)
        return 1
    print(f"{'cell':20} {'corner':3} {'name':16} {'slew ns':>8} {'2nd':>8} {'Liberty':>9} {'ngspice':>9} {'error':>8}")
    for finding in findings:
        print(report(finding))
    misses = sum(not f.holds for f in findings)
    print(f"{len(findings)} points, {misses} outside {SHARE:.0%} or {ABSOLUTE_PS:g} ps")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
