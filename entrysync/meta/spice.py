from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..ngspice import figure, instance, run, subckt_ports
from .fit import MetaError

TCLK_PS = 800.0
RELEASE_PS = 100.0
SLEW_PS = 20.0
LOAD_F = 5e-15
MAX_STEP_PS = 0.5
# a latch counts as decided once its two nodes are this share of VDD apart, and Q once it is
# this share of VDD high: a metastable slave holds Q near VDD/2, so a crossing of VDD/2 decides
# nothing until Q has gone on to the rail
DECIDED = 0.8
Q_DECIDED = 0.9
# the stop on a latch's difference is armed this long after the clock edge it waits for, once
# the write devices are off
ARM_PS = 100.0
RESET_CYCLES = 10
RESET_PERIOD_PS = 1000.0

BENCH_NETS = {"D": "d", "CLK": "clk", "RESET_B": "reset_b", "Q": "q", "VDD": "vdd", "VSS": "0"}


@dataclass(frozen=True)
class Dut:
    """A flop as the bench drives it: the subcircuit, the inner nodes of both latches of its
    first stage, the first of each pair being high once D = 1 is stored, and the first stage's
    output, a port or an inner net."""
    subckt: str
    master: tuple[str, str]
    slave: tuple[str, str]
    observed: str = "Q"

    @property
    def observed_node(self) -> str:
        return BENCH_NETS.get(self.observed, f"x1.{self.observed}")


@dataclass(frozen=True)
class Transient:
    kind: str                  # "edge" or "reset"
    delta_ps: float = 0.0      # data edge before the clock edge, 50 % points
    tfall_ps: float | None = None  # clock's falling edge after its rising edge; None keeps it high
    latch: str = "master"      # whose decision stops the run when D = 1 is not stored


@dataclass(frozen=True)
class Outcome:
    stop: str | None           # "q", "latch" or None when the window ran out
    tend_ps: float
    tq_ps: float | None        # Q's last rise through VDD/2, after the clock edge
    decided_ps: float | None   # Q's last rise through Q_DECIDED * VDD
    latch_end: float = 0.0     # the latch's node difference at the end, V
    qmax: float | None = None  # reset run: highest Q, V


def _body(netlist: str, subckt: str) -> list[list[str]]:
    lines, inside = [], False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1:2] == [subckt]:
            inside = True
        elif inside and fields[0].lower().startswith(".ends"):
            return lines
        elif inside and fields[0].startswith("+") and lines:
            lines[-1] += [x for x in [fields[0][1:], *fields[1:]] if x]
        elif inside and fields[0][0] not in "*+.":
            lines.append(fields)
    if not inside:
        raise MetaError(f"the netlist holds no .subckt {subckt}")
    raise MetaError(f".subckt {subckt} has no .ends")


def find_net(netlist: str, subckt: str, net: str) -> None:
    """Fails unless the net, a dotted path through instances where it has dots, is on an element
    of the subcircuit."""
    head, _, rest = net.partition(".")
    body = _body(netlist, subckt)
    if rest:
        calls = [f for f in body if f[0].lower() == head.lower() and f[0][0] in "Xx"]
        if not calls:
            raise MetaError(f"{subckt} has no instance {head}, so its net {net} cannot be found")
        model = [x for x in calls[0][1:] if "=" not in x][-1]
        try:
            find_net(netlist, model, rest)
        except MetaError as e:
            raise MetaError(f"{subckt}: {e}") from None
        return
    if not any(net in fields[1:] for fields in body):
        raise MetaError(f"{subckt} has no net {net}; the bench watches it by its schematic name")


def kit_wrapper(netlist: str, kit: str, name: str) -> str:
    """A subcircuit with the bench's ports that calls the kit's flop by port name and loads Q_N
    like Q."""
    ports = subckt_ports(netlist, kit)
    wanted = set(BENCH_NETS) | {"Q_N"}
    if set(ports) != wanted or len(ports) != len(wanted):
        raise MetaError(f"{kit} has ports {' '.join(ports)}; the wrapper maps {' '.join(sorted(wanted))}")
    inner = {p: p for p in BENCH_NETS}
    inner["Q_N"] = "qn"
    return (f".subckt {name} {' '.join(BENCH_NETS)}\n"
            f"x0 {' '.join(inner[p] for p in ports)} {kit}\n"
            f"cqn qn VSS {LOAD_F!r}\n"
            f".ends {name}\n")


class Ngspice:
    """Runs each transient in a run folder of its own, one ngspice thread each."""

    def __init__(self, folder: Path, header: Path, netlists: list[Path], dut: Dut, vdd: float, window_ps: float):
        self.folder, self.header, self.netlists = folder, header, netlists
        self.dut, self.vdd, self.window_ps = dut, vdd, window_ps
        self.count = 0
        text = "\n".join(p.read_text() for p in netlists)
        ports = subckt_ports(text, dut.subckt)
        if sorted(ports) != sorted(BENCH_NETS):
            raise MetaError(f"{dut.subckt} has ports {' '.join(ports)}; the bench drives {' '.join(BENCH_NETS)}")
        self.instance = instance(text, dut.subckt, BENCH_NETS)
        for net in (*dut.master, *dut.slave, dut.observed):
            if net not in BENCH_NETS:
                find_net(text, dut.subckt, net)

    def __call__(self, t: Transient) -> Outcome:
        self.count += 1
        folder = self.folder / f"{self.count:03d}"
        code, log = run(folder, self.deck(t), "bench")
        return read_log(log, t, code, str(folder / "bench.log"), self.dut.observed_node)

    def deck(self, t: Transient) -> str:
        v, s = self.vdd, SLEW_PS * 1e-12
        tclk = TCLK_PS * 1e-12
        lines = [f"meta bench: {self.dut.subckt}, {t.kind} run",
                 f".include {self.header}"]
        lines += [f".include {p}" for p in self.netlists]
        lines += [".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
                  self.instance,
                  f"vdd vdd 0 {v!r}",
                  f"cq q 0 {LOAD_F!r}"]
        if t.kind == "reset":
            period = RESET_PERIOD_PS * 1e-12
            stop = (RESET_CYCLES + 0.5) * period
            lines += ["vreset reset_b 0 0",
                      f"vd d 0 {v!r}",
                      f"vclk clk 0 pulse(0 {v!r} {period / 2!r} {s!r} {s!r} {period / 2 - s!r} {period!r})",
                      ".control",
                      f"tran {MAX_STEP_PS}p {stop!r} 0 {MAX_STEP_PS}p",
                      "meas tran qmax max v(q)",
                      _ends(latch=False),
                      ".endc", ".end", ""]
            return "\n".join(lines)
        release = RELEASE_PS * 1e-12
        tdata = tclk - t.delta_ps * 1e-12
        clock = f"0 0 {tclk - s / 2!r} 0 {tclk + s / 2!r} {v!r}"
        arm = tclk + ARM_PS * 1e-12
        if t.tfall_ps is not None:
            tfall = tclk + t.tfall_ps * 1e-12
            clock += f" {tfall - s / 2!r} {v!r} {tfall + s / 2!r} 0"
            arm = tfall + ARM_PS * 1e-12
        high, low = self.dut.master if t.latch == "master" else self.dut.slave
        stop = tclk + self.window_ps * 1e-12
        q = self.dut.observed_node
        lines += [f"vreset reset_b 0 pwl(0 0 {release!r} 0 {release + s!r} {v!r})",
                  f"vclk clk 0 pwl({clock})",
                  f"vd d 0 pwl(0 0 {tdata - s / 2!r} 0 {tdata + s / 2!r} {v!r})",
                  f"bdiff diff 0 v = v(x1.{high}) - v(x1.{low})",
                  f"barm armed 0 v = time > {arm!r} ? v(diff) : 0",
                  ".control",
                  f"stop when v({q}) > {Q_DECIDED * v!r}",
                  f"stop when v(armed) < {-DECIDED * v!r}",
                  f"tran {MAX_STEP_PS}p {stop!r} 0 {MAX_STEP_PS}p",
                  f"meas tran tq when v({q})={v / 2!r} rise=last from={tclk!r}",
                  f"meas tran tdecided when v({q})={Q_DECIDED * v!r} rise=last from={tclk!r}",
                  _ends(latch=True),
                  ".endc", ".end", ""]
        return "\n".join(lines)


def _ends(latch: bool) -> str:
    lines = ["let last = length(time) - 1", "let tend = time[last]", "print tend"]
    if latch:
        lines += ["let latch_end = v(diff)[last]", "print latch_end"]
    return "\n".join(lines)


FIGURES = ("tend", "latch_end", "tq", "tdecided", "qmax")
STOPPED = re.compile(r"condition met: stop\s+when\s+v\(([\w.]+)\)")


def read_log(text: str, t: Transient, returncode: int, where: str, observed: str = "q") -> Outcome:
    """The outcome of one run from ngspice's log; anything unread is an error."""
    lines = text.splitlines()
    stops = [m.group(1) for line in lines for m in [STOPPED.search(line)] if m]
    trouble = [line for line in lines
               if re.search(r"error|abort|too small|singular|without convergence|interrupted", line, re.IGNORECASE)
               and not line.startswith("Error: measure") and "measure" not in line]
    if stops:
        trouble = [line for line in trouble if "without convergence" not in line and "interrupted" not in line]
    if returncode != 0 or trouble:
        raise MetaError(f"ngspice failed ({returncode}): {trouble[0] if trouble else 'no message'}; see {where}")
    values = dict(f for f in (figure(line, where) for line in lines) if f and f[0] in FIGURES)
    need = ["tend"] + (["qmax"] if t.kind == "reset" else ["latch_end"])
    absent = [n for n in need if n not in values]
    if absent:
        raise MetaError(f"ngspice printed no {', '.join(absent)}; see {where}")
    stop = None
    if stops:
        stop = {observed: "q", "armed": "latch"}.get(stops[-1])
        if stop is None:
            raise MetaError(f"ngspice stopped on an unknown condition v({stops[-1]}); see {where}")
    tclk = TCLK_PS * 1e-12
    tq, decided = values.get("tq"), values.get("tdecided")
    return Outcome(stop, (values["tend"] - tclk) * 1e12, None if tq is None else (tq - tclk) * 1e12,
                   None if decided is None else (decided - tclk) * 1e12,
                   values.get("latch_end", 0.0), values.get("qmax"))
