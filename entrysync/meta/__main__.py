from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

from ..ngspice import SpiceError
from .bench import PLANNED, RESET_RUNS, Bench
from .fit import MetaError
from .loop import agreement, measure_loop
from .spice import Dut, Ngspice, kit_wrapper

# each corner's window after the clock edge, ps
WINDOW_PS = {"tt": 3000.0, "ss": 5000.0}

# the inner nodes by schematic name, and the setup at which the first bracket is centred, ps
FLOPS = {
    "entrysync_dffr_x1": (Dut("entrysync_dffr_x1", ("ma", "mb"), ("sa", "sb")), {"tt": 160.0, "ss": 280.0}),
    "sg13g2_dfrbp_1": (Dut("kit_sg13g2_dfrbp_1", ("x0.net4", "x0.net6"), ("x0.net5", "x0.net2")),
                       {"tt": 110.0, "ss": 190.0}),
}


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise MetaError(f"{name} is not set; signoff sets it for a [[bench]] command")
    return value


def measure(cell: str, netlists: list[Path], folder: Path, header: Path, corner: str, vdd: float,
            reset: bool) -> dict[str, float]:
    dut, setups = FLOPS[cell]
    if corner not in WINDOW_PS or corner not in setups:
        raise MetaError(f"no window or stated setup for {cell} at corner {corner}")
    simulate = Ngspice(folder, header, netlists, dut, vdd, WINDOW_PS[corner])
    bench = Bench(simulate, WINDOW_PS[corner], PLANNED + (RESET_RUNS if reset else 0))
    out = bench.measure(setups[corner], reset)
    for line in bench.log:
        print(f"# {cell} {line}")
    return out


def kit_netlist(config: str, kit: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", config, kit, "--to", str(folder)],
                          capture_output=True, text=True)
    path = folder / f"{kit}.spice"
    if done.returncode != 0 or not path.is_file():
        raise MetaError(f"signoff extract {kit} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m entrysync.meta")
    ap.add_argument("cell", choices=[c for c in FLOPS if not c.startswith("sg13g2_")])
    ap.add_argument("--kit", help="a kit flop measured beside the cell, through the same bench")
    ap.add_argument("--config", default="signoff/entrysync.toml", help="for signoff extract of the kit flop")
    args = ap.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        out = measure(args.cell, [netlist], folder / args.cell, header, corner, vdd, reset=True)
        figures = {k: v for k, v in out.items() if k != "reset_q_max"}
        figures["reset_q_max_pct"] = 100 * out["reset_q_max"] / vdd

        # the master's loop, opened at the gates of the inverter that drives its first node
        dut = FLOPS[args.cell][0]
        loop = measure_loop(folder / args.cell / "loop", header, netlist, dut.subckt, dut.master[1],
                            dut.master[0], vdd)
        figures.update(loop)
        figures["tau_agree"] = agreement(loop["tau_loop_ps"], figures["tau_m_ps"])
        if args.kit:
            if args.kit not in FLOPS:
                raise MetaError(f"no bench entry for the kit flop {args.kit}")
            extracted = kit_netlist(args.config, args.kit, folder / "kit")
            wrapper = folder / "kit" / "wrapper.spice"
            wrapper.write_text(kit_wrapper(extracted.read_text(), args.kit, FLOPS[args.kit][0].subckt))
            kit = measure(args.kit, [extracted, wrapper], folder / args.kit, header, corner, vdd, reset=False)
            figures.update({f"kit_{k}": v for k, v in kit.items()})
            figures["tau_vs_kit"] = figures["tau_ps"] / kit["tau_ps"]
    except (SpiceError, OSError, ValueError) as e:
        print(f"entrysync.meta: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
