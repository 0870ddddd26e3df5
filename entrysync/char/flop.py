from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..ngspice import instance
from .cells import FLOP_LOADS_PF, SLEWS_NS, Corner, Sequential
from .spice import HIGH, LOW, RAMP_SHARE, SETTLED, CharError, models

NETS = {"data": "d", "clock": "clk", "clear": "reset_b"}
START_NS = 0.2
# a window lasts twice the full ramp and this, so that Q settles at 0.3 pF at ss, where its
# 20 to 80 % rise alone takes 4.9 ns
SETTLE_NS = 12.0
# integrate by gear, because the trapezoidal rule stopped with a time step too small at the
# flop's slave node sa at ss with 1.263 ns inputs
OPTIONS = ".option reltol=1e-4 trtol=1 method=gear"
# tighten the charge tolerance of the delay runs, because ngspice's default of 1e-14 C exceeds
# the charge on Q at 1 fF and its step then never shrinks on Q's fastest edges
DELAY_OPTIONS = OPTIONS + " chgtol=1e-16"
MAX_STEP = "200p"


@dataclass(frozen=True)
class Window:
    """An input's edge, with its new level and Q's after it."""
    pin: str
    level: int
    q: int
    name: str = ""


# every input starts low, with the clear asserted
SEQUENCE = (
    Window("clear", 1, 0, "clear_release"),
    Window("data", 1, 0, "data_rise_open"),
    Window("clock", 1, 1, "clock_q_rise"),
    Window("clock", 0, 1, "clock_fall_idle"),
    Window("clock", 1, 1, "clock_rise_idle"),
    Window("data", 0, 1, "data_fall_shut"),
    Window("clear", 0, 0, "clear_clock1_data0"),
    Window("clear", 1, 0),
    Window("data", 1, 0, "data_rise_shut"),
    Window("clock", 0, 0),
    Window("clock", 1, 1),
    Window("clear", 0, 0, "clear_clock1_data1"),
    Window("clear", 1, 0),
    Window("clock", 0, 0),
    Window("clock", 1, 1),
    Window("clock", 0, 1),
    Window("clear", 0, 0, "clear_clock0_data1"),
    Window("clear", 1, 0),
    Window("clock", 1, 1),
    Window("clock", 0, 1),
    Window("data", 0, 1, "data_fall_open"),
    Window("clear", 0, 0, "clear_clock0_data0"),
    Window("clear", 1, 0),
    Window("data", 1, 0),
    Window("clock", 1, 1),
    Window("clock", 0, 1),
    Window("data", 0, 1),
    Window("clock", 1, 0, "clock_q_fall"),
)
CLEARS = tuple(w.name for w in SEQUENCE if w.name.startswith("clear_clock"))


def sequence(stages: int) -> tuple[Window, ...]:
    """SEQUENCE for flops in series, with stages - 1 CLK pulses before each CLK edge that moves Q."""
    if stages < 1:
        raise CharError(f"a sequence of {stages} stages; a sequential cell has at least one")
    out, q = [], 0
    for w in SEQUENCE:
        # load the stages before the last, so that the window's own edge moves Q
        if w.pin == "clock" and w.level and w.q != q:
            out += [Window("clock", 1, q), Window("clock", 0, q)] * (stages - 1)
        out.append(w)
        q = w.q
    return tuple(out)


def window_ns(slew_ns: float) -> float:
    return 2 * slew_ns / RAMP_SHARE + SETTLE_NS


def schedule(slew_ns: float, stages: int) -> list[tuple[Window, float, dict[str, int], int]]:
    """Each window with its start, ns, and the input levels and Q before it."""
    levels = {"data": 0, "clock": 0, "clear": 0}
    held = [0] * stages
    q, out = 0, []
    for k, w in enumerate(sequence(stages)):
        out.append((w, START_NS + k * window_ns(slew_ns), dict(levels), q))
        if levels[w.pin] == w.level:
            raise CharError(f"window {k} moves {w.pin} to the level it already has")
        levels[w.pin] = w.level

        # each stage's level, to check Q
        if not levels["clear"]:
            held = [0] * stages
        elif w.pin == "clock" and w.level:
            held = [levels["data"]] + held[:-1]
        if w.q != held[-1]:
            raise CharError(f"window {k} ({w.name or w.pin}) leaves Q at {w.q}, where {stages} stages give {held[-1]}")
        q = w.q
    return out


def sources(vdd: float, slew_ns: float, stages: int) -> list[str]:
    ramp = slew_ns / RAMP_SHARE
    points = {pin: [(0.0, 0)] for pin in NETS}
    for w, start, levels, _ in schedule(slew_ns, stages):
        points[w.pin] += [(start, levels[w.pin]), (start + ramp, w.level)]
    return [f"v{NETS[pin]} {NETS[pin]} 0 pwl(" + " ".join(f"{t:.6g}n {level * vdd:g}" for t, level in p) + ")"
            for pin, p in points.items()]


# nodes of an element line by its first letter; a subcircuit call has all but its last field
NODE_COUNT = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2}


def netlist_nets(netlist: Path, name: str) -> set[str]:
    """The nets of subcircuit name, in lower case."""
    joined: list[str] = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    nets, inside = None, False
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, nets = True, {field.lower() for field in fields[2:] if "=" not in field}
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            nets.update(nodes[:-1] if keyword[0] == "x" else nodes[:NODE_COUNT.get(keyword[0], 0)])
    if nets is None:
        raise CharError(f"{name}: {netlist} holds no .subckt {name}")
    return nets


def check_cell(name: str, cell: Sequential, netlist: Path) -> None:
    """Refuse a cell of no stage, or one whose netlist lacks the nets that it is judged or held at."""
    if cell.stages < 1:
        raise CharError(f"{name}: {cell.stages} stages; a sequential cell has at least one")
    if cell.stages == 1 and cell.observed != cell.output:
        raise CharError(f"{name}: a cell of one stage is judged at its output {cell.output}, not at {cell.observed}")
    if cell.stages > 1 and cell.observed == cell.output:
        raise CharError(f"{name}: a cell of {cell.stages} stages is judged at its first stage's output, "
                        f"not at its output {cell.output}")
    nets = netlist_nets(netlist, name)
    roles = [(cell.observed, "where the constraints are judged")] + [(net, "of the latch that holds Q")
                                                                     for net in cell.holding]
    for net, role in roles:
        if net.lower() not in nets:
            raise CharError(f"{name}: the net {net}, {role}, is not in {netlist}")


def ports(cell: Sequential) -> dict[str, str]:
    return {cell.data: "d", cell.clock: "clk", cell.clear: "reset_b", cell.output: "q", "VDD": "vdd", "VSS": "0"}


def delay_deck(name: str, cell: Sequential, corner: Corner, netlist: Path, slew_ns: float,
               loads: tuple[float, ...] = FLOP_LOADS_PF, options: str = DELAY_OPTIONS) -> tuple[str, list[str]]:
    """One ngspice run over the loads at one input slew, and the names of its figures."""
    v = corner.vdd
    ramp, width = slew_ns / RAMP_SHARE, window_ns(slew_ns)
    plan = schedule(slew_ns, cell.stages)
    stop = START_NS + len(plan) * width
    measures, names = [], []
    for k, (w, start, _, q_before) in enumerate(plan):
        end = start + width
        span = f"from={start:.6g}n to={end:.6g}n"
        names += [f"q{k}", f"e{k}", f"c{k}"]
        measures += [f"meas tran q{k} find v(q) at={end - 0.001:.6g}n",
                     f"meas tran e{k} integ i(vdd) {span}",
                     f"meas tran c{k} integ i(v{NETS[w.pin]}) {span}"]
        if w.q != q_before:
            way = "rise" if w.q else "fall"
            first, second = (LOW, HIGH) if w.q else (HIGH, LOW)
            names += [f"t{k}", f"a{k}", f"b{k}"]
            measures += [f"meas tran t{k} when v(q)={v / 2:g} {way}=1 {span}",
                         f"meas tran a{k} when v(q)={first * v:g} {way}=1 {span}",
                         f"meas tran b{k} when v(q)={second * v:g} {way}=1 {span}"]
    lines = [f"characterisation of {name} at {corner.name}, input slew {slew_ns} ns",
             models(corner).rstrip(), f".include {netlist}", options,
             ".param cload=1e-15",
             instance(netlist.read_text(), name, ports(cell)),
             f"vdd vdd 0 {v}", *sources(v, slew_ns, cell.stages),
             "cl q 0 {cload}",
             ".control",
             f"foreach load {' '.join(f'{x}p' for x in loads)}",
             "alterparam cload = $load",
             "reset",
             f"tran 1p {stop:.6g}n 0 {MAX_STEP}",
             "echo point $load",
             *measures,
             "print " + " ".join(names),
             "destroy all",
             "end",
             ".endc", ".end", ""]
    return "\n".join(lines), names


LEAKAGE_NS = 10.0
# the CLK pulses that store a level in each stage, this far apart
STORE_NS = 1.6


def leakage_states(stages: int) -> tuple:
    """Liberty's when, the quick edges (ns, input, level) that set the state from power-up, and Q."""
    pulses = tuple(edge for k in range(stages)
                   for edge in ((0.8 + STORE_NS * k, "clock", 1), (STORE_NS * (k + 1), "clock", 0)))
    return (("!RESET_B", (), 0),
            ("RESET_B&!Q", ((0.1, "clear", 1),), 0),
            ("RESET_B&Q", ((0.1, "clear", 1), (0.4, "data", 1)) + pulses, 1))


def leakage_ns(stages: int) -> float:
    return LEAKAGE_NS + STORE_NS * (stages - 1)


LEAKAGE_STATES = leakage_states(1)
NODE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


def leakage_deck(name: str, cell: Sequential, corner: Corner, netlist: Path, nodes: str | None = None) -> str:
    """An instance in each state: a transient that sets them, or with nodes an operating point."""
    v = corner.vdd
    text = netlist.read_text()
    ramp = SLEWS_NS[0] / RAMP_SHARE
    lines = [f"leakage of {name} at {corner.name}", models(corner).rstrip(), f".include {netlist}"]
    for k, (_, edges, _) in enumerate(leakage_states(cell.stages), 1):
        nets = {port: f"{net}{k}" if net != "0" else net for port, net in ports(cell).items()}
        lines.append(instance(text, name, nets, f"x{k}"))
        lines.append(f"vdd{k} vdd{k} 0 {v}")
        for pin in NETS:
            points, level = ["0 0"], 0
            for start, moved, new in edges:
                if moved == pin:
                    points += [f"{start:g}n {level * v:g}", f"{start + ramp:.6g}n {new * v:g}"]
                    level = new
            source = f"pwl({' '.join(points)})" if nodes is None else f"{level * v:g}"
            lines.append(f"v{NETS[pin]}{k} {NETS[pin]}{k} 0 {source}")
    # seed every node from the end of the transient: at ss the operating point otherwise steps
    # gmin and lets a latch settle either way
    if nodes is not None:
        found = [m.groups() for m in map(NODE.match, nodes.splitlines()) if m]
        if not found:
            raise CharError(f"{name} at {corner.name}, leakage: wrnodev wrote no node voltage")
        lines += [f".nodeset v({node})={value}" for node, value in found]
    return "\n".join(lines + [".end", ""])


def leakage_lines(cell: Sequential) -> tuple[list[str], list[str]]:
    """Commands that print each state's currents and the levels of Q and its latch."""
    high, low = cell.holding
    lines, names = [], []
    for k, (_, edges, _) in enumerate(leakage_states(cell.stages), 1):
        final = {pin: 0 for pin in NETS}
        final.update({pin: level for _, pin, level in edges})
        drawn = [f"i(v{NETS[pin]}{k})" for pin, level in final.items() if level]
        lines += [f"let supply{k} = i(vdd{k})", f"let inputs{k} = {' + '.join(drawn) or '0'}",
                  f"let q{k} = v(q{k})", f"let high{k} = v(x{k}.{high})", f"let low{k} = v(x{k}.{low})"]
        names += [f"supply{k}", f"inputs{k}", f"q{k}", f"high{k}", f"low{k}"]
    return lines + ["print " + " ".join(names)], names


def leakage_figures(p: dict[str, float], vdd: float, where: str) -> tuple[dict[str, float], dict[str, float]]:
    """Each state's leakage from every source and from VDD alone, pW."""
    every, supply = {}, {}
    for k, (when, _, q) in enumerate(LEAKAGE_STATES, 1):
        apart = p[f"high{k}"] - p[f"low{k}"]
        if abs(p[f"q{k}"] - q * vdd) > SETTLED * vdd or apart * (1 if q else -1) < (1 - 2 * SETTLED) * vdd:
            raise CharError(f"{where}: state {when} has Q at {p[f'q{k}']:.3f} V and its latch {apart:.3f} V apart, "
                            f"not Q at {q * vdd:g} V")
        supply[when] = -p[f"supply{k}"] * vdd * 1e12
        every[when] = supply[when] - p[f"inputs{k}"] * vdd * 1e12
        if not supply[when] > 0:
            raise CharError(f"{where}: leakage of {supply[when]!r} pW from VDD in state {when} is not positive")
    return every, supply


def leakage_state(clear: int, q: int) -> str:
    return "!RESET_B" if not clear else "RESET_B&Q" if q else "RESET_B&!Q"


def point_figures(p: dict[str, float], vdd: float, load_pf: float, slew_ns: float,
                  supply_pw: dict[str, float], stages: int, where: str) -> dict[str, float]:
    """Delay, slew (s), energy (J) and input charge over swing (F) of each named window."""
    ramp, width = slew_ns / RAMP_SHARE, window_ns(slew_ns)
    out, named = {}, {}
    for k, (w, start, levels, q_before) in enumerate(schedule(slew_ns, stages)):
        if abs(p[f"q{k}"] - w.q * vdd) > SETTLED * vdd:
            raise CharError(f"{where}: Q ends window {k} ({w.name or w.pin}) at {p[f'q{k}']:.3f} V, "
                            f"not at {w.q * vdd:g} V")
        after = dict(levels, **{w.pin: w.level})
        leak = supply_pw[leakage_state(after["clear"], w.q)] * 1e-12
        energy = -vdd * p[f"e{k}"] - leak * width * 1e-9
        if w.q > q_before:
            energy -= load_pf * 1e-12 * vdd * vdd
        charge = p[f"c{k}"] / vdd * (-1 if w.level else 1)
        record = {"energy": energy, "capacitance": charge}
        if w.q != q_before:
            record["delay"] = p[f"t{k}"] - (start + ramp / 2) * 1e-9
            record["slew"] = abs(p[f"b{k}"] - p[f"a{k}"])
            for kind in ("delay", "slew"):
                if not record[kind] > 0:
                    raise CharError(f"{where}: {kind} of window {k} ({w.name or w.pin}) of {record[kind]!r} s "
                                    "is not positive")
        if w.name:
            named[w.name] = record
    # the clear's slowest side state
    slowest = max(CLEARS, key=lambda name: named[name]["delay"])
    for name, record in named.items():
        for kind, value in record.items():
            out[f"{name}.{kind}"] = value
    for kind, value in named[slowest].items():
        out[f"clear.{kind}"] = value
    out["clear.state"] = CLEARS.index(slowest)
    return out
