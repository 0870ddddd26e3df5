from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..ngspice import Session, instance
from .bisect import LINE_STEP_PS, PLANE_STEP_PS, RESOLUTION_PS, least_passing
from .cells import CONSTRAINT_SLEWS_NS, LOADS_PF, PULSE_SLEWS_NS, SLEWS_NS, Corner, Sequential
from .flop import NETS, OPTIONS, ports
from .spice import RAMP_SHARE, SETTLED, TROUBLE, CharError, models, read_figures

# clock-to-Q may exceed its value with early, stable inputs by this share
PUSHOUT = 0.1
# a run ends this many nominal clock-to-Q after its last edge, which stands for the next CLK edge
HORIZON = 4
EARLY_NS = 1.0
QUICK_SLEW_NS = SLEWS_NS[0]
PRESET_NS = (0.1, 0.4, 0.8, 1.6, 2.2)
TEST_NS = 3.0
MAX_STEP = "50p"
# the first step of a search from one neighbour's value, and from no neighbour at all
NEIGHBOUR_STEP_PS = 8.0
FIRST_STEP_PS = 256.0
PULSE_FIRST_STEP_PS = 128.0


@dataclass(frozen=True)
class Kind:
    """A constraint table, with Q before the clock edge and after a passing run."""
    name: str
    timing_type: str
    pin: str
    edge: int
    after: bool
    q_before: int
    q_after: int


KINDS = (
    Kind("setup_rise", "setup_rising", "data", 1, False, 0, 1),
    Kind("setup_fall", "setup_rising", "data", 0, False, 1, 0),
    Kind("hold_rise", "hold_rising", "data", 1, True, 1, 0),
    Kind("hold_fall", "hold_rising", "data", 0, True, 0, 1),
    Kind("recovery", "recovery_rising", "clear", 1, False, 0, 1),
    Kind("removal", "removal_rising", "clear", 1, True, 0, 0),
)


@dataclass(frozen=True)
class Pulse:
    """A minimum pulse width, with the Liberty table that holds it."""
    name: str
    pin: str
    level: int
    table: str


PULSES = (
    Pulse("clock_high", "clock", 1, "rise_constraint"),
    Pulse("clock_low", "clock", 0, "fall_constraint"),
    Pulse("clear_low", "clear", 0, "fall_constraint"),
)

FIGURES = ["qlimit", "qlow", "qhigh", "qpeak", "qend"]


def ramp_s(slew_ns: float) -> float:
    return slew_ns / RAMP_SHARE * 1e-9


def quick_edge(start_ns: float, old: int, new: int) -> list[tuple[str, int]]:
    return [(f"{start_ns}n", old), (f"{start_ns}n+{ramp_s(QUICK_SLEW_NS)!r}", new)]


def constraint_sources(kind: Kind) -> dict[str, list[tuple[str, int]]]:
    """Each input's PWL points as (time expression, level), in the deck's parameters."""
    clear, data, clock = [("0", 0)], [("0", 0)], [("0", 0)]
    if kind.pin == "data":
        before = 1 - kind.edge
        clear += quick_edge(PRESET_NS[0], 0, 1)
        if kind.q_before:
            data += quick_edge(PRESET_NS[1], 0, 1)
            clock += quick_edge(PRESET_NS[2], 0, 1) + quick_edge(PRESET_NS[3], 1, 0)
            if before == 0:
                data += quick_edge(PRESET_NS[4], 1, 0)
        elif before == 1:
            data += quick_edge(PRESET_NS[1], 0, 1)
        data += [("tk-rc/2", before), ("tk+rc/2", kind.edge)]
    else:
        data += quick_edge(PRESET_NS[1], 0, 1)
        clear += [("tk-rc/2", 0), ("tk+rc/2", 1)]
    clock += [("tc-rr/2", 0), ("tc+rr/2", 1)]
    return {"data": data, "clock": clock, "clear": clear}


def pwl(points: list[tuple[str, int | str]], vdd: float) -> str:
    """The source of PWL points whose levels are 0, 1 or an expression of the share of VDD."""
    def level(share: int | str) -> str:
        return f"{{{vdd:g}*({share})}}" if isinstance(share, str) else f"{share * vdd:g}"

    return "pwl(" + " ".join(f"{{{t}}} {level(share)}" for t, share in points) + ")"


def observed_node(cell: Sequential, label: str = "x1", output: str = "q") -> str:
    """The node of the net where an instance is judged, by its label and the net on its output."""
    return output if cell.observed == cell.output else f"{label}.{cell.observed.lower()}"


def constraint_deck(name: str, cell: Sequential, kind: Kind, corner: Corner, netlist: Path) -> str:
    v = corner.vdd
    lines = [f"{kind.name} of {name} at {corner.name}",
             models(corner).rstrip(), f".include {netlist}", OPTIONS,
             ".param tc=4n tk=3n rr=30p rc=30p",
             instance(netlist.read_text(), name, ports(cell)),
             f"vdd vdd 0 {v}",
             f"cq q 0 {LOADS_PF[0]}p"]
    lines += [f"v{NETS[pin]} {NETS[pin]} 0 {pwl(points, v)}" for pin, points in constraint_sources(kind).items()]
    return "\n".join(lines + [".end", ""])


@dataclass(frozen=True)
class Timing:
    """The 50 % points of a run's edges and the end of the later one, s."""
    clock: float
    constrained: float
    end_of_edges: float


def timing(kind: Kind, offset_s: float, related_ramp: float, constrained_ramp: float) -> Timing:
    clock = TEST_NS * 1e-9 + abs(offset_s) + related_ramp + constrained_ramp
    constrained = clock + offset_s if kind.after else clock - offset_s
    return Timing(clock, constrained, max(clock + related_ramp / 2, constrained + constrained_ramp / 2))


def run_lines(params: dict[str, float], end: float) -> list[str]:
    return [*(f"alterparam {k}={v!r}" for k, v in params.items()), "reset", f"tran 1p {end!r} 0 {MAX_STEP}"]


def nominal_lines(node: str, start: float, end: float, vdd: float) -> list[str]:
    return ["echo point",
            f"meas tran tq when v({node})={vdd / 2:g} cross=last from={start!r}",
            f"meas tran qend find v({node}) at={end - 1e-12!r}",
            "print tq qend", "destroy all"]


def point_measures(node: str, edge: float, limit: float, end: float, suffix: str = "") -> list[str]:
    names = [f"{name}{suffix}" for name in FIGURES]
    return [f"meas tran {names[0]} find v({node}) at={limit!r}",
            f"meas tran {names[1]} min v({node}) from={limit!r} to={end!r}",
            f"meas tran {names[2]} max v({node}) from={limit!r} to={end!r}",
            f"meas tran {names[3]} max v({node}) from={edge!r} to={end!r}",
            f"meas tran {names[4]} find v({node}) at={end - 1e-12!r}",
            "print " + " ".join(names)]


def read_point(text: str, names: list[str], where: str) -> dict[str, float]:
    """The figures of one point; a missing figure or an error line of ngspice is an error."""
    for line in text.splitlines():
        line = line.strip()
        # prompt lines of pipe mode are not output
        if TROUBLE.search(line) and not (line.startswith("ngspice") and "->" in line):
            raise CharError(f"{where}: ngspice reports {line!r}")
    return read_figures(text, names, where)


def passes(p: dict[str, float], q_before: int, q_after: int, vdd: float) -> bool:
    """Whether Q has passed half swing at the push-out limit, stays there and settles; a Q that
    must stand low may glitch, from its neighbours' coupling, but never to half swing."""
    if q_after == q_before:
        if q_after == 0:
            return p["qpeak"] < vdd / 2 and p["qhigh"] <= SETTLED * vdd
        return p["qlow"] >= (1 - SETTLED) * vdd
    if q_after:
        return p["qlimit"] >= vdd / 2 and p["qlow"] >= vdd / 2 and p["qend"] >= (1 - SETTLED) * vdd
    return p["qlimit"] <= vdd / 2 and p["qhigh"] <= vdd / 2 and p["qend"] <= SETTLED * vdd


def limit_time(edge: float, nominal: float) -> float:
    return edge + (1 + PUSHOUT) * nominal


def line(x: tuple[float, float], y: tuple[float, float], at: float) -> float:
    """The line through (x[0], y[0]) and (x[1], y[1]) at another x."""
    return y[1] + (y[1] - y[0]) * (at - x[1]) / (x[1] - x[0])


def seed(found: dict[tuple[int, int], float], i: int, j: int,
         slews: tuple[float, ...] = CONSTRAINT_SLEWS_NS) -> tuple[float, float]:
    """The seed and first step of entry (i, j), ps: the plane through three neighbours, the line
    through two before it in its row or column, or one neighbour's value."""
    if (i - 1, j) in found and (i, j - 1) in found and (i - 1, j - 1) in found:
        return found[i - 1, j] + found[i, j - 1] - found[i - 1, j - 1], PLANE_STEP_PS
    if (i - 1, j) in found and (i - 2, j) in found:
        return line((slews[i - 2], slews[i - 1]), (found[i - 2, j], found[i - 1, j]), slews[i]), LINE_STEP_PS
    if (i, j - 1) in found and (i, j - 2) in found:
        return line((slews[j - 2], slews[j - 1]), (found[i, j - 2], found[i, j - 1]), slews[j]), LINE_STEP_PS
    if (i - 1, j) in found:
        return found[i - 1, j], NEIGHBOUR_STEP_PS
    if (i, j - 1) in found:
        return found[i, j - 1], NEIGHBOUR_STEP_PS
    return 0.0, FIRST_STEP_PS


class ConstraintTable:
    """One constraint table of one cell at one corner, run in one ngspice session."""

    def __init__(self, name: str, cell: Sequential, kind: Kind, corner: Corner, netlist: Path, folder: Path):
        self.name, self.cell, self.kind, self.corner = name, cell, kind, corner
        self.folder, self.netlist = folder, netlist
        self.node = observed_node(cell)
        self.transients = 0
        self.where = f"{name} at {corner.name}, {kind.name}"

    def nominal(self, session: Session, related_ramp: float) -> float:
        """Clock-to-Q with early, stable inputs; for removal, that of a capture."""
        kind = self.kind
        offset = EARLY_NS * 1e-9 * (-1 if kind.name == "removal" else 1)
        t = timing(kind, offset, related_ramp, ramp_s(QUICK_SLEW_NS))
        end = t.end_of_edges + EARLY_NS * 1e-9
        where = f"{self.where}, nominal at CLK ramp {related_ramp * 1e12:.4g} ps"
        self.transients += 1
        text = session.command(run_lines({"tc": t.clock, "tk": t.constrained, "rr": related_ramp,
                                          "rc": ramp_s(QUICK_SLEW_NS)}, end)
                               + nominal_lines(self.node, t.clock, end, self.corner.vdd))
        p = read_point(text, ["tq", "qend"], where)
        want = 1 if kind.name == "removal" else kind.q_after
        if abs(p["qend"] - want * self.corner.vdd) > SETTLED * self.corner.vdd:
            raise CharError(f"{where}: Q ends at {p['qend']:.3f} V with early, stable inputs")
        if not p["tq"] > t.clock:
            raise CharError(f"{where}: clock-to-Q of {p['tq'] - t.clock!r} s is not positive")
        return p["tq"] - t.clock

    def point(self, session: Session, offset_ps: float, related_ramp: float, constrained_ramp: float,
              nominal: float, where: str) -> bool:
        t = timing(self.kind, offset_ps * 1e-12, related_ramp, constrained_ramp)
        end = t.end_of_edges + HORIZON * nominal
        self.transients += 1
        limit = limit_time(t.clock, nominal)
        text = session.command(run_lines({"tc": t.clock, "tk": t.constrained, "rr": related_ramp,
                                          "rc": constrained_ramp}, end)
                               + ["echo point"] + point_measures(self.node, t.clock - related_ramp / 2, limit, end)
                               + ["destroy all"])
        p = read_point(text, FIGURES, f"{where}, {offset_ps:g} ps")
        return passes(p, self.kind.q_before, self.kind.q_after, self.corner.vdd)

    def entry(self, session: Session, related_ramp: float, constrained_ramp: float, nominal: float,
              start_ps: float, step_ps: float, where: str, resolution_ps: float = RESOLUTION_PS) -> float:
        """The least passing constraint at two ramps, ps, searched from a seed."""
        value, _ = least_passing(lambda x: self.point(session, x, related_ramp, constrained_ramp, nominal, where),
                                 start_ps, step_ps, where, resolution_ps=resolution_ps)
        return value

    def run(self) -> tuple[list[list[float]], list[float]]:
        """The table, ps, and the nominal clock-to-Q of each row, s."""
        deck = constraint_deck(self.name, self.cell, self.kind, self.corner, self.netlist)
        found: dict[tuple[int, int], float] = {}
        nominals = []
        pin = self.cell.data if self.kind.pin == "data" else self.cell.clear
        with Session(self.folder, deck) as session:
            for i, related in enumerate(CONSTRAINT_SLEWS_NS):
                related_ramp = ramp_s(related)
                nominal = self.nominal(session, related_ramp)
                nominals.append(nominal)
                for j, constrained in enumerate(CONSTRAINT_SLEWS_NS):
                    where = f"{self.where}, {self.cell.clock} slew {related} ns, {pin} slew {constrained} ns"
                    found[i, j] = self.entry(session, related_ramp, ramp_s(constrained), nominal,
                                             *seed(found, i, j), where)
        size = len(CONSTRAINT_SLEWS_NS)
        missing = [(i, j) for i in range(size) for j in range(size) if (i, j) not in found]
        if missing:
            raise CharError(f"{self.where}: no entry at {missing}")
        return [[found[i, j] for j in range(size)] for i in range(size)], nominals


# draw a pulse narrower than its ramp as a clipped triangle with a crest this long, so that its
# points stay in order and its 50 % points stay w apart
CREST_PS = 1.0


def pulse_sources(pulse: Pulse) -> list[dict[str, list[tuple[str, int | str]]]]:
    """The inputs of two instances, which store 1 and 0, or for the clear have CLK low and high."""
    rise = f"min(r,(w+r-{CREST_PS}p)/2)"
    crest = f"{rise}/r" if pulse.level else f"1-{rise}/r"
    first = [("tp-r/2", 1 - pulse.level), (f"tp-r/2+{rise}", crest)]
    second = [(f"tp+w+r/2-{rise}", crest), ("tp+w+r/2", 1 - pulse.level)]
    released = [("0", 0)] + quick_edge(PRESET_NS[0], 0, 1)
    preset = [("0", 0)] + quick_edge(PRESET_NS[2], 0, 1) + quick_edge(PRESET_NS[3], 1, 0)
    if pulse.name == "clock_high":
        return [{"clear": released, "data": [("0", 0)] + quick_edge(PRESET_NS[1], 0, 1),
                 "clock": [("0", 0)] + first + second},
                {"clear": released,
                 "data": [("0", 0)] + quick_edge(PRESET_NS[1], 0, 1) + quick_edge(PRESET_NS[4], 1, 0),
                 "clock": preset + first + second}]
    if pulse.name == "clock_low":
        clock = [("0", 0)] + quick_edge(PRESET_NS[2], 0, 1) + first + second
        return [{"clear": released, "data": [("0", 0)] + quick_edge(PRESET_NS[3], 0, 1), "clock": clock},
                {"clear": released,
                 "data": [("0", 0)] + quick_edge(PRESET_NS[1], 0, 1) + quick_edge(PRESET_NS[3], 1, 0),
                 "clock": clock}]
    data = [("0", 0)] + quick_edge(PRESET_NS[1], 0, 1)
    clear = released + first + second
    return [{"clear": clear, "data": data, "clock": preset},
            {"clear": clear, "data": data, "clock": [("0", 0)] + quick_edge(PRESET_NS[2], 0, 1)}]


# Q of each instance before and after a passing pulse
PULSE_Q = {"clock_high": ((0, 1), (1, 0)), "clock_low": ((0, 1), (1, 0)), "clear_low": ((1, 0), (1, 0))}


def pulse_deck(name: str, cell: Sequential, pulse: Pulse, corner: Corner, netlist: Path) -> str:
    v = corner.vdd
    text = netlist.read_text()
    lines = [f"{pulse.name} pulse of {name} at {corner.name}",
             models(corner).rstrip(), f".include {netlist}", OPTIONS,
             f".param tp={TEST_NS}n w=1n r={ramp_s(PULSE_SLEWS_NS[0])!r}",
             f"vdd vdd 0 {v}"]
    for k, inputs in enumerate(pulse_sources(pulse), 1):
        nets = {port: f"{net}{k}" if net != "vdd" and net != "0" else net for port, net in ports(cell).items()}
        lines.append(instance(text, name, nets, f"x{k}"))
        lines.append(f"cq{k} q{k} 0 {LOADS_PF[0]}p")
        lines += [f"v{NETS[pin]}{k} {NETS[pin]}{k} 0 {pwl(points, v)}" for pin, points in inputs.items()]
    return "\n".join(lines + [".end", ""])


def pulse_passes(p: dict[str, float], pulse: Pulse, vdd: float) -> bool:
    """Whether both instances pass, from figures named with their instance's number."""
    return all(passes({name: p[f"{name}{k}"] for name in FIGURES}, before, after, vdd)
               for k, (before, after) in enumerate(PULSE_Q[pulse.name], 1))


def pulse_end(width: float, ramp: float, nominals: list[float]) -> float:
    """The end of a pulse run, s, at the slower instance's horizon."""
    return TEST_NS * 1e-9 + width + ramp + HORIZON * max(nominals)


class PulseWidth:
    """One minimum pulse width of one cell at one corner over its slews, run in one ngspice session."""

    def __init__(self, name: str, cell: Sequential, pulse: Pulse, corner: Corner, netlist: Path, folder: Path,
                 slews: tuple[float, ...] = PULSE_SLEWS_NS):
        self.name, self.cell, self.pulse, self.corner = name, cell, pulse, corner
        self.folder, self.netlist, self.slews = folder, netlist, slews
        self.nodes = {k: observed_node(cell, f"x{k}", f"q{k}") for k in (1, 2)}
        self.transients = 0
        self.where = f"{name} at {corner.name}, {pulse.name} pulse"

    def edge(self, width: float) -> float:
        """The edge that Q's delay is taken from, s."""
        start = TEST_NS * 1e-9
        return start + width if self.pulse.name == "clock_low" else start

    def nominal(self, session: Session, ramp: float) -> list[float]:
        width = EARLY_NS * 2e-9
        end = TEST_NS * 1e-9 + width + ramp + EARLY_NS * 1e-9
        self.transients += 1
        lines = run_lines({"w": width, "r": ramp}, end) + ["echo point"]
        for k, node in self.nodes.items():
            lines += [f"meas tran tq{k} when v({node})={self.corner.vdd / 2:g} cross=last from={self.edge(width)!r}",
                      f"meas tran qend{k} find v({node}) at={end - 1e-12!r}"]
        text = session.command(lines + ["print tq1 qend1 tq2 qend2", "destroy all"])
        where = f"{self.where}, ramp {ramp * 1e12:.4g} ps, nominal"
        p = read_point(text, ["tq1", "qend1", "tq2", "qend2"], where)
        out = []
        for k, (_, after) in enumerate(PULSE_Q[self.pulse.name], 1):
            if abs(p[f"qend{k}"] - after * self.corner.vdd) > SETTLED * self.corner.vdd:
                raise CharError(f"{where}: Q of instance {k} ends at {p[f'qend{k}']:.3f} V after a long pulse")
            out.append(p[f"tq{k}"] - self.edge(width))
        return out

    def point(self, session: Session, width_ps: float, ramp: float, nominals: list[float]) -> bool:
        width = width_ps * 1e-12
        end = pulse_end(width, ramp, nominals)
        lines = run_lines({"w": width, "r": ramp}, end) + ["echo point"]
        for k, nominal in enumerate(nominals, 1):
            lines += point_measures(self.nodes[k], TEST_NS * 1e-9 - ramp / 2,
                                    limit_time(self.edge(width), nominal), end, str(k))
        self.transients += 1
        text = session.command(lines + ["destroy all"])
        where = f"{self.where}, ramp {ramp * 1e12:.4g} ps, {width_ps:g} ps"
        p = read_point(text, [f"{name}{k}" for k in (1, 2) for name in FIGURES], where)
        return pulse_passes(p, self.pulse, self.corner.vdd)

    def width(self, session: Session, slew_ns: float, seed_ps: float | None, step_ps: float,
              resolution_ps: float = RESOLUTION_PS) -> float:
        """The least width at which both instances pass at one slew, ps, searched from a seed, or
        for None from 257 ps beyond the full ramp."""
        ramp = ramp_s(slew_ns)
        nominals = self.nominal(session, ramp)
        start = ramp * 1e12 + 2 * PULSE_FIRST_STEP_PS + RESOLUTION_PS if seed_ps is None else seed_ps
        # run no pulse as narrow as its crest, which never reaches half swing
        value, _ = least_passing(lambda w: self.point(session, w, ramp, nominals), start, step_ps,
                                 f"{self.where}, slew {slew_ns} ns", CREST_PS + resolution_ps, resolution_ps)
        return value

    def run(self) -> list[float]:
        """The least width at which both instances pass, ps, at each slew."""
        deck = pulse_deck(self.name, self.cell, self.pulse, self.corner, self.netlist)
        found: list[float] = []
        with Session(self.folder, deck) as session:
            for k, slew in enumerate(self.slews):
                # a column of one, seeded as a constraint table's first column is
                before = {(m, 0): value for m, value in enumerate(found)}
                seed_ps, step = seed(before, k, 0, self.slews) if found else (None, PULSE_FIRST_STEP_PS)
                found.append(self.width(session, slew, seed_ps, step))
        return found
