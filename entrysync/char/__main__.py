from __future__ import annotations

import argparse
import resource
import sys
from collections import Counter
from pathlib import Path

from ..ngspice import SpiceError
from .cells import COMBINATIONAL, CORNERS, PHYSICAL, SEQUENTIAL
from .flop import CLEARS
from .liberty import area_from_lef, library_name, write_liberty
from .sequential import characterise_flop
from .spice import CharError
from .tables import characterise
from .verilog import write_verilog


def children_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m entrysync.char")
    ap.add_argument("corner", choices=sorted(CORNERS))
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", default="build/lib", help="folder of the Liberty file")
    ap.add_argument("--verilog", help="folder for the Verilog views, from this corner's tables")
    ap.add_argument("--runs", default="build/char", help="run folders, one per cell, corner and slew")
    args = ap.parse_args(argv)
    corner = CORNERS[args.corner]
    try:
        tables, areas = {}, {}
        for cell in args.cells:
            if cell not in COMBINATIONAL and cell not in SEQUENTIAL and cell not in PHYSICAL:
                raise CharError(f"{cell}: the characteriser knows no such cell")
            areas[cell] = area_from_lef(Path("build/lef") / f"{cell}.lef")
            if cell in PHYSICAL:
                continue
            netlist = Path("build/extracted") / f"{cell}.spice"
            if not netlist.is_file():
                raise CharError(f"{cell}: {netlist} is missing; signoff extract writes it")
            folder = Path(args.runs) / corner.name / cell
            start = children_cpu_s()
            if cell in COMBINATIONAL:
                tables[cell] = characterise(cell, COMBINATIONAL[cell], corner, netlist.resolve(), folder)
                print(f"{cell} at {corner.name}: {tables[cell].transients} transients, "
                      f"{children_cpu_s() - start:.1f} CPU-s of ngspice")
            else:
                tables[cell] = characterise_flop(cell, SEQUENTIAL[cell], corner, netlist.resolve(), folder)
                print(f"{cell} at {corner.name}: {tables[cell].transients} transients "
                      f"in {tables[cell].processes} ngspice processes, {children_cpu_s() - start:.1f} CPU-s")
                states = Counter(CLEARS[k] for row in tables[cell].clear_state for k in row)
                slowest = ", ".join(f"{state} at {states[state]}" for state in CLEARS if states[state])
                print(f"{cell} at {corner.name}: slowest clear {slowest}")
        out = Path(args.out) / f"{library_name(corner)}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(write_liberty(corner, tables, areas))
        print(f"wrote {out}")
        if args.verilog:
            folder = Path(args.verilog)
            folder.mkdir(parents=True, exist_ok=True)
            for cell in args.cells:
                (folder / f"{cell}.v").write_text(write_verilog(cell, tables.get(cell)))
                print(f"wrote {folder / cell}.v")
    except (SpiceError, OSError, ValueError) as e:
        print(f"entrysync.char: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
