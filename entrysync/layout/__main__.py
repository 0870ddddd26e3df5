"""python -m entrysync.layout CELL: lay out one cell from its CDL and layout.toml.

Reads build/cdl/CELL.cdl, cells/CELL/layout.toml, rules/sg13g2.toml and template/slice.toml;
writes build/gds/CELL.gds and a short report of the solve, build/layout/CELL.json.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from ..cdl import CdlError, check_cdl
from ..netlist import NetlistError
from ..rules import RuleTableError, load_rules
from ..template import TemplateError, load_template
from .config import ConfigError, load_config
from .devices import DeviceError, devices_from_cdl, pair_columns
from .draw import DrawError, draw_slice, draw_tap_cell, write_gds
from .grid import build_grid
from .place import place
from .route import RouteError, route
from .solve import SolveError

ERRORS = (CdlError, NetlistError, RuleTableError, TemplateError, ConfigError, DeviceError,
          DrawError, RouteError, SolveError, OSError)


def max_span_for(sites: int, grid) -> int:
    """The most gate slots whose devices fit in this many sites."""
    span = 0
    while True:
        right = grid.x(2 * (span + 1)) + grid.cont // 2 + grid.act_enc + grid.keep["Activ"]
        if math.ceil(right / grid.site) > sites:
            return span
        span += 1


def layout_cell(cell: str, root: Path, cdl: Path) -> tuple[object, dict]:
    rules = load_rules(root / "rules" / "sg13g2.toml")
    template = load_template(root / "template" / "slice.toml")
    grid = build_grid(rules, template)
    config = load_config(root / "cells" / cell / "layout.toml")
    if config.physical_only:
        if config.sites != 1:
            raise ConfigError(f"{cell}: a physical-only cell is one site wide here")
        return draw_tap_cell(grid, template), {"cell": cell, "sites": 1, "physical_only": True}
    flat = check_cdl(cdl.read_text(), physical_only=False, source=str(cdl))
    mos = [vars(m) for m in flat.mos()]
    devices = devices_from_cdl(cell, mos, grid)
    columns = pair_columns(devices)
    max_span = None if config.max_span is None else max_span_for(config.max_span, grid)
    placement = place(cell, columns, config.hints, config.place_conflicts, max_span)
    routing = route(cell, placement, grid, dict(flat.pininfo), config.hints,
                    config.route_conflicts, config.spare_sites)
    layout = draw_slice(cell, grid, template, placement, routing, list(flat.ports))
    report = {
        "cell": cell,
        "sites": routing.sites,
        "width_um": routing.width / 1000,
        "columns": [{"gate": p.column.gate, "pos": p.pos,
                     "n": p.column.n.name if p.column.n else None,
                     "p": p.column.p.name if p.column.p else None,
                     "flip_n": p.flip_n, "flip_p": p.flip_p} for p in placement.columns],
        "offset_slots": routing.offset,
        "contacts": len(routing.contacts),
        "vias": sum(len(r.vias) for r in routing.nets.values()),
        "place_solve": placement.solve,
        "route_solve": routing.solve,
    }
    return layout, report


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m entrysync.layout", description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--cdl", help="default build/cdl/CELL.cdl")
    ap.add_argument("--out", help="default build/gds/CELL.gds")
    args = ap.parse_args(argv)
    root = Path.cwd()
    cdl = Path(args.cdl or f"build/cdl/{args.cell}.cdl")
    out = Path(args.out or f"build/gds/{args.cell}.gds")
    try:
        layout, report = layout_cell(args.cell, root, cdl)
        write_gds(layout, out)
    except ERRORS as e:
        print(f"entrysync.layout: error: {e}", file=sys.stderr)
        return 1
    rep = out.parent.parent / "layout" / f"{args.cell}.json"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    print(f"wrote {out} ({report['sites']} sites)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
