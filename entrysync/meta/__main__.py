from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..char.cells import CORNERS
from ..kit import kit_path
from ..ngspice import SpiceError
from .bench import PLANNED, RESET_RUNS, Bench
from .fit import MetaError
from .liberty import table_ps
from .loop import agreement, measure_loop
from .mtbf import crossing
from .spice import SLEW_PS, Dut, Ngspice, kit_wrapper

# each corner's window after the clock edge, ps
WINDOW_PS = {"tt": 3000.0, "ss": 5000.0}

# the bench's linear edges, 0 to 100 %, as the Liberty's 20 to 80 % slew
LIBERTY_SLEW_PS = 0.6 * SLEW_PS

OWN_LIBERTY = "build/lib/entrysync_{suffix}.lib"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{suffix}.lib"


@dataclass(frozen=True)
class Flop:
    """A cell as the bench measures it, with the lead at which its first bracket is centred for
    each corner, ps, and the flops in series of the crossing that its f_max describes."""
    dut: Dut
    setups: dict[str, float]
    stages: int


# centre the brackets on leads read from single transients, not on the Liberty setup, which
# lies 40 to 60 ps past the balance point because it allows a 10 % longer clock-to-Q
FLOPS = {
    "entrysync_dffr_x1": Flop(Dut("entrysync_dffr_x1", ("ma", "mb"), ("sa", "sb")), {"tt": 160.0, "ss": 280.0}, 1),
    "entrysync_sync2r_x1": Flop(Dut("entrysync_sync2r_x1", ("x1_ma", "x1_mb"), ("x1_sa", "x1_sb"), "q1"),
                                {"tt": 160.0, "ss": 280.0}, 2),
    "sg13g2_dfrbp_1": Flop(Dut("kit_sg13g2_dfrbp_1", ("x0.net4", "x0.net6"), ("x0.net5", "x0.net2")),
                           {"tt": 110.0, "ss": 190.0}, 1),
}


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise MetaError(f"{name} is not set; signoff sets it for a [[bench]] command")
    return value


def measure(cell: str, netlists: list[Path], folder: Path, header: Path, corner: str, vdd: float,
            reset: bool) -> tuple[dict[str, float], list[str]]:
    flop = FLOPS[cell]
    if corner not in WINDOW_PS or corner not in flop.setups:
        raise MetaError(f"no window or stated setup for {cell} at corner {corner}")
    simulate = Ngspice(folder, header, netlists, flop.dut, vdd, WINDOW_PS[corner])
    bench = Bench(simulate, WINDOW_PS[corner], PLANNED + (RESET_RUNS if reset else 0))
    out = bench.measure(flop.setups[corner], reset)
    return out, [f"# {cell} {line}" for line in bench.log]


def setup_ps(liberty: Path, cell: str) -> float:
    """The Liberty setup of D rising against CLK at the bench's slews."""
    try:
        text = liberty.read_text()
    except OSError as e:
        raise MetaError(f"the Liberty {liberty} cannot be read: {e.strerror}") from None
    return table_ps(text, str(liberty), cell, "D", "CLK", "setup_rising", "rise_constraint",
                    LIBERTY_SLEW_PS, LIBERTY_SLEW_PS)


def pair(figures: dict[str, float], tsu: float) -> dict[str, float]:
    return crossing(2, figures["tau_m_ps"], figures["tau_s_ps"], figures["tw_ps"], figures["tcq_nom_ps"], tsu)


def kit_netlist(config: str, kit: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    # keep signoff's own logs in the run folder too, because both corners extract at once
    done = subprocess.run(["signoff", "extract", config, kit, "--to", str(folder), "--out", str(folder / "extract")],
                          capture_output=True, text=True)
    path = folder / f"{kit}.spice"
    if done.returncode != 0 or not path.is_file():
        raise MetaError(f"signoff extract {kit} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return path


def own(cell: str, folder: Path, header: Path, netlist: Path, corner: str, vdd: float,
        liberty: Path) -> tuple[dict[str, float], list[str]]:
    tsu = setup_ps(liberty, cell) if FLOPS[cell].stages == 2 else None
    out, log = measure(cell, [netlist], folder / cell, header, corner, vdd, reset=True)
    figures = {k: v for k, v in out.items() if k != "reset_q_max"}
    figures["reset_q_max_pct"] = 100 * out["reset_q_max"] / vdd

    # the first master's loop, opened at the gates of the inverter that drives its first node
    dut = FLOPS[cell].dut
    loop = measure_loop(folder / cell / "loop", header, netlist, dut.subckt, dut.master[1], dut.master[0], vdd)
    figures.update(loop)
    figures["tau_agree"] = agreement(loop["tau_loop_ps"], figures["tau_m_ps"])
    if tsu is not None:
        figures.update(pair(figures, tsu))
    return figures, log


def kit(name: str, config: str, folder: Path, header: Path, corner: str, vdd: float) -> tuple[dict[str, float], list[str]]:
    if name not in FLOPS:
        raise MetaError(f"no bench entry for the kit flop {name}")
    liberty = kit_path(KIT_LIBERTY.format(suffix=CORNERS[corner].suffix), MetaError)
    tsu = setup_ps(liberty, name)
    extracted = kit_netlist(config, name, folder / "kit")
    wrapper = folder / "kit" / "wrapper.spice"
    wrapper.write_text(kit_wrapper(extracted.read_text(), name, FLOPS[name].dut.subckt))
    out, log = measure(name, [extracted, wrapper], folder / name, header, corner, vdd, reset=False)
    out.update(pair(out, tsu))
    log.append(f"# kit_fmax_mhz and kit_curve_* are those of two {name} in series, computed from the one flop's "
               "figures by the MTBF formula; no pair was simulated")
    return {f"kit_{k}": v for k, v in out.items()}, log


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m entrysync.meta")
    ap.add_argument("cell", choices=[c for c in FLOPS if not c.startswith("sg13g2_")])
    ap.add_argument("--kit", help="a kit flop measured beside the cell, through the same bench")
    ap.add_argument("--config", default="signoff/entrysync.toml", help="for signoff extract of the kit flop")
    ap.add_argument("--liberty", default=OWN_LIBERTY, help="the cell's Liberty, {suffix} naming the corner")
    args = ap.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        if corner not in CORNERS:
            raise MetaError(f"no Liberty corner {corner}")
        liberty = Path(args.liberty.format(suffix=CORNERS[corner].suffix))

        # the cell and the kit flop side by side, each in one thread of ngspice runs
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(own, args.cell, folder, header, netlist, corner, vdd, liberty)]
            if args.kit:
                jobs.append(pool.submit(kit, args.kit, args.config, folder, header, corner, vdd))
            results = [job.result() for job in jobs]
        figures: dict[str, float] = {}
        for out, log in results:
            for line in log:
                print(line)
            figures.update(out)
        if args.kit:
            figures["tau_vs_kit"] = figures["tau_ps"] / figures["kit_tau_ps"]
    except (SpiceError, OSError, ValueError) as e:
        print(f"entrysync.meta: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"entrysync.meta: error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
