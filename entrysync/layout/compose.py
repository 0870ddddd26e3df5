from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..netlist import NetlistError, read_spice
from .devices import RAILS
from .draw import Canvas, DrawError, label_rails, new_layout
from .grid import Grid, Rect, rect_distance
from .shapes import STACKS, element_box, net_boxes


class ComposeError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str             # instance name in the schematic, such as X1
    cell: str                 # the stage cell
    x: int                    # left edge in the composed cell, nm
    width: int
    binding: dict             # stage pin -> net of the composed cell


@dataclass(frozen=True)
class Stack:
    net: str
    stage: int                # index into the stages, left to right
    pin: str                  # the stage pin it lands on
    kind: str                 # "stack", "stack_up" or "stack_down"
    x: int                    # centre in the composed cell, nm
    t: int                    # track index of its Via1


@dataclass(frozen=True)
class Wire:
    net: str
    row: int                  # track index under the Metal3 row
    x0: int
    x1: int


def stage_instances(cell: str, schematic: Path, root: Path, order) -> tuple[list[str], list[tuple[str, str, dict]]]:
    """The composed cell's ports, and each stage instance of its schematic in the order given:
    its name, its cell and its pins bound to the composed cell's nets."""
    try:
        subckts, _ = read_spice(schematic.read_text(), schematic, root)
    except OSError as e:
        raise ComposeError(f"cannot read the schematic {schematic}: {e.strerror}") from None
    except NetlistError as e:
        raise ComposeError(str(e)) from None
    if cell not in subckts:
        raise ComposeError(f"{schematic}: no .SUBCKT {cell}")
    top = subckts[cell]
    calls = {}
    for e in top.elements:
        if e.letter != "X":
            raise ComposeError(f"{cell}: {e.letter}{e.name} is no stage instance; a cell of several stages holds only stages")
        calls[f"X{e.name}"] = e
    if sorted(calls) != sorted(order):
        raise ComposeError(f"{cell}: [compose] order names {', '.join(order)}, but the schematic's stages are "
                           f"{', '.join(sorted(calls))}")
    out = []
    for name in order:
        e = calls[name]
        stage = subckts.get(e.ref)
        if stage is None or len(stage.ports) != len(e.nodes):
            raise ComposeError(f"{cell}: {name} calls {e.ref}, whose ports do not match its {len(e.nodes)} nodes")
        out.append((name, e.ref, dict(zip(stage.ports, e.nodes))))
    return list(top.ports), out


def plan(cell: str, grid: Grid, instances, solutions: dict[str, dict]) -> tuple[list[Stage], list[Stack], list[Wire]]:
    """Where the stages sit, and the stacks and Metal3 wires of the nets that two or more
    stages share."""
    stages, x = [], 0
    for name, stage_cell, binding in instances:
        solution = solutions[stage_cell]
        if solution.get("physical_only"):
            raise ComposeError(f"{cell}: stage {name} is the physical-only cell {stage_cell}")
        width = solution["routing"]["width"]
        stages.append(Stage(name, stage_cell, x, width, binding))
        x += width

    # nets that span stages
    reach: dict[str, list] = {}
    for i, s in enumerate(stages):
        for pin, net in s.binding.items():
            if net not in RAILS:
                reach.setdefault(net, []).append((i, pin))
    stacks, wires = [], []
    for net, ends in sorted(reach.items()):
        if len(ends) < 2:
            continue
        rows = {grid.rows.get(pin) for _, pin in ends}
        if None in rows or len(rows) != 1:
            raise ComposeError(f"{cell}: net {net} joins stage pins "
                               f"{', '.join(f'{stages[i].instance}.{pin}' for i, pin in ends)}, "
                               f"which have no one Metal3 row")
        row = rows.pop()
        for i, pin in ends:
            kind, k, t = _stack_of(solutions[stages[i].cell], stages[i], pin)
            stacks.append(Stack(net, i, pin, kind, stages[i].x + grid.x(k), t))
        xs = [s.x for s in stacks if s.net == net]
        wires.append(Wire(net, row, min(xs) - grid.metal3_end, max(xs) + grid.metal3_end))
    return stages, stacks, wires


def _stack_of(solution: dict, stage: Stage, pin: str) -> tuple[str, int, int]:
    found = [tuple(e) for e in solution["routing"]["nets"].get(pin, []) if e[0] in STACKS]
    if len(found) != 1:
        raise ComposeError(f"{stage.cell}: pin {pin} has {len(found)} stack access points in its solution, not one")
    return found[0]


def stack_boxes(grid: Grid, stack: Stack) -> list[tuple[str, Rect]]:
    """The Metal1 landing, Via1, Metal2 box and Via2 of a stack, in the composed cell."""
    k = _slot_of(grid, stack.x)
    shift = stack.x - grid.x(k)
    return [(layer, (r[0] + shift, r[1], r[2] + shift, r[3])) for layer, r in element_box(grid, stack.kind, k, stack.t)]


def _slot_of(grid: Grid, x: int) -> int:
    return (x - grid.x0) // grid.h


def wire_box(grid: Grid, wire: Wire) -> Rect:
    half = grid.metal3_half
    y = grid.tracks[wire.row]
    return (wire.x0, y - half, wire.x1, y + half)


def check_plan(cell: str, grid: Grid, stages: list[Stage], stacks: list[Stack], wires: list[Wire],
               solutions: dict[str, dict]):
    """Before drawing: each stack lands on a Metal1 node of its own pin's net with its Via2 on the
    net's row, stacks of different nets keep their spacing, and every Metal3 wire keeps M3.b
    from the others and from the cell's sides."""
    width = sum(s.width for s in stages)
    rows = {w.net: w.row for w in wires}
    for s in stacks:
        stage = stages[s.stage]
        k = _slot_of(grid, s.x - stage.x)
        net_elements = {tuple(e) for e in solutions[stage.cell]["routing"]["nets"].get(s.pin, [])}
        if ("u1", k, s.t) not in net_elements:
            raise ComposeError(f"{cell}: the stack of {s.net} in {stage.instance} is not on a Metal1 node of its pin {s.pin}")
        via2 = next(r for layer, r in stack_boxes(grid, s) if layer == "Via2")
        if (via2[1] + via2[3]) // 2 != grid.tracks[rows[s.net]]:
            raise ComposeError(f"{cell}: the Via2 of {s.net} in {stage.instance} is not on its Metal3 row")
    for i, a in enumerate(stacks):
        for b in stacks[i + 1:]:
            if a.net == b.net:
                continue
            for (la, ra), (lb, rb) in ((p, q) for p in stack_boxes(grid, a) for q in stack_boxes(grid, b)):
                space = {"Metal1": grid.m1_space, "Metal2": grid.m2_space, "Via2": grid.via2_space}.get(la)
                if la == lb and space is not None and rect_distance(ra, rb) < space:
                    raise ComposeError(f"{cell}: the stacks of {a.net} and {b.net} come within {la}'s spacing")
    keep = grid.keep["Metal3"]
    for i, a in enumerate(wires):
        box = wire_box(grid, a)
        if box[0] < keep or box[2] > width - keep:
            raise ComposeError(f"{cell}: the Metal3 wire of {a.net} ends less than {keep} nm inside the cell's sides")
        for b in wires[i + 1:]:
            if rect_distance(box, wire_box(grid, b)) < grid.metal3_space:
                raise ComposeError(f"{cell}: the Metal3 wires of {a.net} and {b.net} come within M3.b")


def compose(cell: str, grid: Grid, ports: list[str], instances, solutions: dict[str, dict]) -> dict:
    """The composed cell's solution: its stages, stacks and wires, as the drawing step reads it."""
    stages, stacks, wires = plan(cell, grid, instances, solutions)
    check_plan(cell, grid, stages, stacks, wires, solutions)
    width = sum(s.width for s in stages)
    return {
        "cell": cell,
        "physical_only": False,
        "composed": True,
        "ports": list(ports),
        "sites": width // grid.site,
        "width_um": width / 1000,
        "stages": [vars(s) for s in stages],
        "stacks": [vars(s) for s in stacks],
        "wires": [vars(w) for w in wires],
    }


def composed_in(solution: dict) -> tuple[list[Stage], list[Stack], list[Wire]]:
    return ([Stage(**s) for s in solution["stages"]], [Stack(**s) for s in solution["stacks"]],
            [Wire(**w) for w in solution["wires"]])


def draw_composed(solution: dict, grid: Grid, template, ports: list[str], stage_gds: dict[str, Path],
                  stage_solutions: dict[str, dict]) -> kdb.Layout:
    """The composed cell: its stage cells exactly as their own GDS draws them, and above them
    only the stacks, the Metal3 wires, the boundary and the labels."""
    stages, stacks, wires = composed_in(solution)
    layout = new_layout()
    options = kdb.LoadLayoutOptions()
    options.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    for name in sorted({s.cell for s in stages}):
        layout.read(str(stage_gds[name]), options)
    top = layout.create_cell(solution["cell"])
    c = Canvas(layout, top)
    for s in stages:
        stage = layout.cell(s.cell)
        if stage is None:
            raise DrawError(f"{stage_gds[s.cell]} holds no cell {s.cell}")
        top.insert(kdb.CellInstArray(stage.cell_index(), kdb.Trans(s.x, 0)))
    width = sum(s.width for s in stages)
    c.box("prBoundary", (0, 0, width, grid.height))

    # stacks and wires
    for stack in stacks:
        for layer, box in stack_boxes(grid, stack):
            c.box(layer, box)
    for wire in wires:
        c.box("Metal3", wire_box(grid, wire))

    # labels
    label_rails(c, grid, width)
    spanning = {w.net: w for w in wires}
    for name in ports:
        if name in RAILS:
            continue
        if name in spanning:
            box = wire_box(grid, spanning[name])
            c.box("Metal3.pin", box)
            c.text(name, (box[0] + box[2]) // 2 // grid.grid * grid.grid, (box[1] + box[3]) // 2, "Metal3.text")
            continue
        _stage_pin(c, grid, name, stages, stage_solutions)
    return layout


def _stage_pin(c: Canvas, grid: Grid, name: str, stages: list[Stage], solutions: dict[str, dict]):
    """Label a port that one stage's pin carries alone, on that pin's Metal1 and access run."""
    owners = [(s, pin) for s in stages for pin, net in s.binding.items() if net == name]
    if len(owners) != 1:
        raise DrawError(f"port {name} is the pin of {len(owners)} stages and of no Metal3 wire")
    stage, pin = owners[0]
    routing = solutions[stage.cell]["routing"]
    elements = [tuple(e) for e in routing["nets"].get(pin, []) if e[0] not in STACKS]
    boxes = [r for layer, r in net_boxes(grid, pin, elements, ()) if layer == "Metal1"]
    runs = routing["access"].get(pin)
    if not boxes or not runs:
        raise DrawError(f"port {name}: pin {pin} of {stage.instance} has no Metal1 or no access run")
    for x0, y0, x1, y1 in boxes:
        c.box("Metal1.pin", (x0 + stage.x, y0, x1 + stage.x, y1))
    t, x0, x1 = runs[0]
    c.text(name, stage.x + (x0 + x1) // 2 // grid.grid * grid.grid, grid.tracks[t])


def load_solutions(names, folder: Path) -> dict[str, dict]:
    out = {}
    for name in sorted(set(names)):
        path = folder / f"{name}.json"
        try:
            out[name] = json.loads(path.read_text())
        except OSError as e:
            raise ComposeError(f"cannot read the stage solution {path}: {e.strerror}") from None
        except json.JSONDecodeError as e:
            raise ComposeError(f"{path} is no solution: {e}") from None
        if out[name].get("cell") != name:
            raise ComposeError(f"{path} holds {out[name].get('cell')!r}, not {name}")
        if out[name].get("physical_only"):
            continue
        routing = out[name].get("routing")
        for key, kind in (("width", int), ("nets", dict)):
            if not isinstance(routing, dict) or not isinstance(routing.get(key), kind):
                raise ComposeError(f"{path} has no routing.{key}; a stage solution needs it")
    return out
