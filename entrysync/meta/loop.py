from __future__ import annotations

import math
import re
from pathlib import Path

from ..ngspice import figure, instance, run
from .fit import MetaError
from .spice import BENCH_NETS

# the low frequency at which the loop's DC gain is read, and the sweep, Hz
LOW_HZ = 1e6
SWEEP = "dec 50 1e6 1e13"


def open_loop(netlist: str, subckt: str, gate: str, drain: str) -> str:
    """The subcircuit, renamed with _open and two more ports INJ and DUMMY, with the loop opened
    at the gates of the devices whose gate is `gate` and whose drain (or source) is `drain`.
    Those gates move to INJ, and copies of the devices keep `gate`'s load, with DUMMY where the
    copies' drain was."""
    out, inside, moved = [], False, 0
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1:2] == [subckt]:
            inside = True
            out.append(" ".join([fields[0], f"{subckt}_open"] + fields[2:] + ["INJ", "DUMMY"]))
            continue
        if inside and fields and fields[0].lower().startswith(".ends"):
            inside = False
            out.append(f".ends {subckt}_open")
            continue
        if inside and fields and fields[0][0] in "Xx" and len(fields) >= 6 and "lv_" in fields[5]:
            d, g, s = fields[1:4]
            if g == gate and drain in (d, s):
                moved += 1
                out.append(" ".join([fields[0], d, "INJ", s] + fields[4:]))
                copy = ["DUMMY" if n == drain else n for n in (d, g, s)]
                out.append(" ".join([fields[0] + "_load"] + copy + fields[4:]))
                continue
        out.append(line)
    if moved == 0:
        raise MetaError(f"{subckt}: no device has its gate on {gate} and its drain on {drain}")
    return "\n".join(out) + "\n"


def loop_tau(a0_squared: float, f90_hz: float) -> tuple[float, float, float]:
    """A₀, τ₀ and τ_loop = τ₀ / (A₀ − 1), from the loop's DC gain A₀² and the frequency at which
    its two poles have turned the phase by 90 degrees."""
    if not a0_squared > 1:
        raise MetaError(f"the loop gain of {a0_squared!r} at {LOW_HZ:g} Hz does not exceed 1")
    if not f90_hz > 0:
        raise MetaError(f"the phase crossing at {f90_hz!r} Hz is not a frequency")
    a0 = math.sqrt(a0_squared)
    tau0 = 1 / (2 * math.pi * f90_hz)
    return a0, tau0, tau0 / (a0 - 1)


def loop_deck(header: Path, opened: Path, subckt: str, gate: str, vdd: float) -> str:
    """The loop runs from INJ through both inverters back to `gate`, whose devices now load it alone."""
    held = {"D": "0", "CLK": f"{vdd!r}", "RESET_B": f"{vdd!r}"}
    call = instance(opened.read_text(), f"{subckt}_open", dict(BENCH_NETS, INJ="inj", DUMMY="dummy"))
    return "\n".join([
        f"loop gain of {subckt}, master latch opened, CLK held high",
        f".include {header}",
        f".include {opened}",
        call,
        f"vdd vdd 0 {vdd!r}",
        *[f"v{p.lower()} {BENCH_NETS[p]} 0 {value}" for p, value in held.items()],
        "vinj inj 0 dc 0 ac 1",
        "vdummy dummy 0 dc 0",
        ".control",
        f"dc vinj 0 {vdd!r} 0.1m",
        f"let through = v(x1.{gate}) - v(inj)",
        "meas dc balance when through=0",
        "alter vinj dc = $&balance",
        "alter vdummy dc = $&balance",
        f"ac {SWEEP}",
        f"let gain = mag(v(x1.{gate}))",
        f"let phase = cph(v(x1.{gate}))",
        f"meas ac a0_squared find gain at={LOW_HZ:g}",
        f"meas ac f90 when phase={-math.pi / 2!r}",
        "print a0_squared f90",
        ".endc", ".end", ""])


def measure_loop(folder: Path, header: Path, netlist: Path, subckt: str, gate: str, drain: str,
                 vdd: float) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    opened = folder / "open.spice"
    opened.write_text(open_loop(netlist.read_text(), subckt, gate, drain))
    code, log = run(folder, loop_deck(header, opened, subckt, gate, vdd), "loop")
    return read_loop(log, code, str(folder / "loop.log"))


LOOP_FIGURES = ("balance", "a0_squared", "f90")


def read_loop(log: str, returncode: int, where: str) -> dict[str, float]:
    trouble = [line for line in log.splitlines()
               if re.search(r"error|abort|singular|no convergence|failed", line, re.IGNORECASE)]
    if returncode != 0 or trouble:
        raise MetaError(f"loop-gain run failed ({returncode}): {trouble[0] if trouble else 'no message'}; see {where}")
    values = dict(f for f in (figure(line, where) for line in log.splitlines()) if f and f[0] in LOOP_FIGURES)
    absent = [n for n in LOOP_FIGURES if n not in values]
    if absent:
        raise MetaError(f"the loop-gain run printed no {', '.join(absent)}; see {where}")
    a0, tau0, tau = loop_tau(values["a0_squared"], values["f90"])
    return {"loop_balance_v": values["balance"], "loop_a0": a0, "loop_tau0_ps": tau0 * 1e12,
            "tau_loop_ps": tau * 1e12}


def agreement(tau_loop_ps: float, tau_m_ps: float) -> float:
    """The loop-gain estimate over the bisection's; both are the master's."""
    if not tau_m_ps > 0:
        raise MetaError(f"tau_m of {tau_m_ps!r} ps is not positive")
    return tau_loop_ps / tau_m_ps
