from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

from ..cdl import CdlError, check_cdl
from ..netlist import NetlistError
from ..rules import RuleTableError, load_rules
from ..template import TemplateError, load_template
from .capacity import CapacityError
from .compose import ComposeError, compose, draw_composed, load_solutions, stage_instances
from .config import ConfigError, load_config
from .devices import RAILS, Column, Device, DeviceError, devices_from_cdl, pair_columns
from .draw import DrawError, draw_slice, draw_tap_cell, write_gds
from .grid import build_grid, nm
from .place import PlaceError, Placed, Placement, place
from .route import NetRoute, RouteError, RouteSettings, Routing, route
from .shapes import STACKS
from .solve import SolveError

ERRORS = (CdlError, NetlistError, ComposeError, RuleTableError, TemplateError, ConfigError, DeviceError, PlaceError,
          CapacityError, DrawError, RouteError, SolveError, OSError, KeyError, ValueError, TypeError)


def max_span_for(sites: int, grid) -> int:
    """The most gate slots whose devices fit in this many sites."""
    span = 0
    while True:
        right = grid.x(2 * (span + 1)) + grid.cont // 2 + grid.act_enc + grid.keep["Activ"]
        if math.ceil(right / grid.site) > sites:
            return span
        span += 1


def stack_of(grid, pin: str, slot: int, y_um: float) -> tuple[str, int, int]:
    """The stack element of a stage pin whose Via1 lies at this slot and track."""
    y = nm(y_um)
    if y not in grid.tracks:
        raise ConfigError(f"[stacks] {pin}: {y_um} um is no Metal1 track")
    up = grid.rows[pin] - grid.tracks.index(y)
    kind = next((kind for kind, rise in STACKS.items() if rise == up), None)
    if kind is None:
        raise ConfigError(f"[stacks] {pin}: a Via1 at {y_um} um is more than one track from its Metal3 row")
    return kind, slot, grid.tracks.index(y)


def _setup(root: Path):
    rules = load_rules(root / "rules" / "sg13g2.toml")
    template = load_template(root / "template" / "slice.toml")
    return build_grid(rules, template), template, rules


def solve_cell(cell: str, root: Path, cdl: Path, config_path: Path | None = None, times: dict | None = None,
               stages: Path | None = None) -> dict:
    """Place and route one cell, or compose a cell of several stages from the solutions in
    `stages`; the solution, as the drawing step reads it. The CPU seconds of each step go into
    times, where given."""
    grid, _, rules = _setup(root)
    config = load_config(config_path or root / "cells" / cell / "layout.toml")
    if config.cell != cell:
        raise ConfigError(f"{config_path} is the layout input of {config.cell}, not of {cell}")
    if config.compose:
        clock = time.process_time()
        ports, instances = stage_instances(cell, root / "cells" / cell / f"{cell}.sp", root, config.compose)
        solutions = load_solutions([i[1] for i in instances], stages or root / "build" / "layout")
        solution = compose(cell, grid, ports, instances, solutions)
        if times is not None:
            times["composition"] = time.process_time() - clock
        return solution
    if config.physical_only:
        if config.sites != 1:
            raise ConfigError(f"{cell}: a physical-only cell is one site wide here")
        return {"cell": cell, "physical_only": True, "sites": 1}
    flat = check_cdl(cdl.read_text(), physical_only=False, source=str(cdl))
    devices = devices_from_cdl(cell, [vars(m) for m in flat.mos()], grid)
    columns = pair_columns(devices)
    max_span = None if config.max_sites is None else max_span_for(config.max_sites, grid)
    pins = [p for p in flat.ports if p not in RAILS]
    rows = {}
    if config.stage:
        missing = [p for p in pins if p not in grid.rows]
        if missing:
            raise ConfigError(f"{cell}: the template gives no Metal3 row for stage pin(s) {' '.join(missing)}")
        rows = {p: grid.rows[p] for p in pins}
    unknown = sorted(set(config.stacks) - set(rows))
    if unknown:
        raise ConfigError(f"{cell}: [stacks] names {' '.join(unknown)}, which is no stage pin")
    stacks = {p: stack_of(grid, p, k, y) for p, (k, y) in config.stacks.items()}
    clock = time.process_time()
    placement = place(cell, columns, config.hints, config.place_conflicts, max_span, config.order,
                      grid=grid, pins=pins, rows=rows,
                      stack_slots={p: (kind, k - config.offset, t) for p, (kind, k, t) in stacks.items()})
    placing = time.process_time() - clock
    settings = RouteSettings(config.route_conflicts, config.spare_sites, config.margin,
                             {n: nm(y) for n, y in config.reserve.items()}, config.rounds, config.offset,
                             config.choices, rows, stacks)
    routing = route(cell, placement, grid, rules, dict(flat.pininfo), config.hints, settings)
    if times is not None:
        times.update({"placement": placing, **routing.times})
    return {
        "cell": cell,
        "physical_only": False,
        "ports": list(flat.ports),
        "sites": routing.sites,
        "width_um": routing.width / 1000,
        "placement": {"span": placement.span, "solve": placement.solve,
                      "columns": [_placed_out(p) for p in placement.columns]},
        "routing": _routing_out(routing),
    }


def _device_out(d: Device | None):
    return None if d is None else [d.name, d.kind, d.d, d.g, d.s, d.w, d.l]


def _placed_out(p: Placed) -> dict:
    return {"gate": p.column.gate, "pos": p.pos, "flip_n": p.flip_n, "flip_p": p.flip_p,
            "n": _device_out(p.column.n), "p": _device_out(p.column.p)}


def _routing_out(r: Routing) -> dict:
    nets = {n: sorted(list(e) for e in nr.elements) for n, nr in sorted(r.nets.items())}
    counts: dict = {}
    for nr in r.nets.values():
        for e in nr.elements:
            counts[e[0]] = counts.get(e[0], 0) + 1
    return {"offset": r.offset, "sites": r.sites, "width": r.width,
            "contacts": [list(c) for c in r.contacts],
            "nets": nets, "access": {n: [list(a) for a in v] for n, v in sorted(r.access.items())},
            "activ": {n: list(v) for n, v in sorted(r.activ.items())}, "solve": r.solve,
            "contact_count": len(r.contacts), "element_counts": dict(sorted(counts.items()))}


def _device_in(v) -> Device | None:
    return None if v is None else Device(*v)


def solution_in(d: dict) -> tuple[Placement, Routing]:
    pl = d["placement"]
    placed = tuple(Placed(Column(c["gate"], _device_in(c["n"]), _device_in(c["p"])), c["pos"],
                          c["flip_n"], c["flip_p"]) for c in pl["columns"])
    r = d["routing"]
    nets = {n: NetRoute({tuple(e) for e in v}) for n, v in r["nets"].items()}
    routing = Routing(r["offset"], r["sites"], r["width"], [tuple(c) for c in r["contacts"]], nets,
                      {n: [tuple(a) for a in v] for n, v in r["access"].items()},
                      {n: tuple(v) for n, v in r["activ"].items()}, r["solve"])
    return Placement(placed, pl["span"], pl["solve"]), routing


def draw_cell(solution: dict, root: Path, solutions: Path | None = None, layouts: Path | None = None):
    """The layout of a solution; a composed cell reads its stages' solutions from `solutions`
    and their GDS from `layouts` (build/layout and build/gds when not given)."""
    grid, template, _ = _setup(root)
    if solution["physical_only"]:
        return draw_tap_cell(grid, template)
    if solution.get("composed"):
        names = sorted({s["cell"] for s in solution["stages"]})
        gds = {n: (layouts or root / "build" / "gds") / f"{n}.gds" for n in names}
        return draw_composed(solution, grid, template, solution["ports"], gds,
                             load_solutions(names, solutions or root / "build" / "layout"))
    placement, routing = solution_in(solution)
    return draw_slice(solution["cell"], grid, template, placement, routing, solution["ports"])


def layout_cell(cell: str, root: Path, cdl: Path):
    """Solve and draw in one call (tests)."""
    solution = solve_cell(cell, root, cdl)
    return draw_cell(json.loads(json.dumps(solution)), root), solution


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m entrysync.layout")
    ap.add_argument("step", choices=("solve", "draw"))
    ap.add_argument("cell")
    ap.add_argument("--cdl", help="default build/cdl/CELL.cdl")
    ap.add_argument("--config", help="solve only; default cells/CELL/layout.toml")
    ap.add_argument("--solution", help="default build/layout/CELL.json")
    ap.add_argument("--out", help="default build/gds/CELL.gds")
    args = ap.parse_args(argv)
    root = Path.cwd()
    solution_path = Path(args.solution or f"build/layout/{args.cell}.json")
    try:
        if args.step == "solve":
            cdl = Path(args.cdl or f"build/cdl/{args.cell}.cdl")
            times: dict = {}
            solution = solve_cell(args.cell, root, cdl, Path(args.config) if args.config else None, times,
                                  solution_path.parent)
            solution_path.parent.mkdir(parents=True, exist_ok=True)
            solution_path.write_text(json.dumps(solution, indent=1, sort_keys=True) + "\n")
            for step, seconds in times.items():
                print(f"step {step}: {seconds:.1f} CPU-s")
            print(f"wrote {solution_path} ({solution['sites']} sites)")
        else:
            out = Path(args.out or f"build/gds/{args.cell}.gds")
            solution = json.loads(solution_path.read_text())
            if solution.get("cell") != args.cell:
                raise ValueError(f"{solution_path} holds {solution.get('cell')!r}, not {args.cell}")
            write_gds(draw_cell(solution, root, solution_path.parent, out.parent), out)
            print(f"wrote {out}")
    except ERRORS as e:
        print(f"entrysync.layout: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
