from __future__ import annotations

from dataclasses import dataclass

from .devices import RAILS, Column
from .solve import GroupedModel, solve


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    column: Column
    pos: int            # gate slot index among the cell's gate slots
    flip_n: bool        # False: source on the left
    flip_p: bool

    def ends(self, kind: str) -> tuple[str, str] | None:
        dev = self.column.n if kind == "n" else self.column.p
        if dev is None:
            return None
        flip = self.flip_n if kind == "n" else self.flip_p
        return (dev.d, dev.s) if flip else (dev.s, dev.d)


@dataclass(frozen=True)
class Placement:
    columns: tuple[Placed, ...]   # in order of position
    span: int                     # gate slots, empty ones included
    solve: dict                   # bound, breaks, and status and conflicts of each step


def break_bound(columns: list[Column]) -> int:
    """Least number of diffusion breaks that any order and flip of these columns needs.

    In each row, a connected diffusion graph with 2k odd nets needs at least k strips (one
    when k is 0). Strips are parted by a break or by a column with no device in that row.
    """
    bound = 0
    for kind in "np":
        devices = [getattr(c, kind) for c in columns if getattr(c, kind) is not None]
        others = sum(1 for c in columns if getattr(c, kind) is None)
        strips = _trail_count(devices)
        bound = max(bound, strips - 1 - others)
    return bound


def _trail_count(devices) -> int:
    parent: dict[str, str] = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    degree: dict[str, int] = {}
    for d in devices:
        for net in (d.s, d.d):
            degree[net] = degree.get(net, 0) + 1
        parent[find(d.s)] = find(d.d)
    odd: dict[str, int] = {}
    for net, deg in degree.items():
        root = find(net)
        odd[root] = odd.get(root, 0) + deg % 2
    return sum(max(1, n // 2) for n in odd.values())


def _neq(flip, value: int):
    """A literal that is true when the flip differs from value."""
    return flip.Not() if value else flip


def place(cell: str, columns: list[Column], hints: dict[str, str], max_conflicts: int,
          max_span: int | None = None, order: list[str] = ()) -> Placement:
    ncol = len(columns)
    bound = break_bound(columns)
    chain = _chain(cell, columns, order)

    first = _model(columns, hints, max_span, chain)
    pos, flip, span = first.vars
    first.model.Minimize(span - ncol)
    solver = solve(first, f"{cell}: placement, breaks", max_conflicts, stop_at=bound)
    breaks = solver.Value(span) - ncol
    seed = [solver.Value(v) for v in pos + list(flip.values())]
    step1 = dict(first.stats)

    second = _model(columns, hints, max_span, chain)
    pos, flip, span = second.vars
    m = second.model
    m.Add(span == ncol + breaks)
    spans, bounds = _net_spans(m, columns, pos)
    density = _density(m, bounds, ncol + breaks)
    m.Minimize((len(bounds) * 2 * ncol + 1) * density + sum(spans))
    for var, value in zip(pos + list(flip.values()), seed):
        m.AddHint(var, value)
    solver = solve(second, f"{cell}: placement, wire length at {breaks} breaks", max_conflicts)
    placed = [Placed(columns[i], solver.Value(pos[i]), bool(solver.Value(flip[i, "n"])),
                     bool(solver.Value(flip[i, "p"]))) for i in range(ncol)]
    placed.sort(key=lambda p: p.pos)
    report = {"bound": bound, "breaks": breaks, "gap": breaks - bound, "density": solver.Value(density),
              "step1": step1, "step2": dict(second.stats)}
    return Placement(tuple(placed), solver.Value(span), report)


def _chain(cell: str, columns: list[Column], order) -> list[int]:
    """Column indices in the order that the cell's layout.toml asks, by device name."""
    where = {}
    for i, c in enumerate(columns):
        for d in c.devices():
            where[d.name] = i
            where[d.name.split("_f")[0]] = where.get(d.name.split("_f")[0], i)
    chain = []
    for name in order:
        if name == "|":
            if not chain or chain[-1] == "|":
                raise PlaceError(f"{cell}: a gap in the column order must stand between two columns")
            chain.append("|")
            continue
        if name not in where:
            raise PlaceError(f"{cell}: the column order names {name}, which is no device of the cell")
        if where[name] in [c for c in chain if c != "|"]:
            raise PlaceError(f"{cell}: the column order names the column of {name} twice")
        chain.append(where[name])
    if chain and chain[-1] == "|":
        raise PlaceError(f"{cell}: a gap in the column order must stand between two columns")
    return chain


def _model(columns: list[Column], hints: dict[str, str], max_span: int | None, chain=()) -> GroupedModel:
    ncol = len(columns)
    top = 2 * ncol
    gm = GroupedModel()
    m = gm.model
    pos = [m.NewIntVar(0, top - 1, f"pos{i}") for i in range(ncol)]
    flip = {(i, k): m.NewBoolVar(f"flip{k}{i}") for i in range(ncol) for k in "np"}
    span = m.NewIntVar(1, top, "span")
    arcs, brk = [], {}
    for i in range(ncol):
        head, tail = m.NewBoolVar(f"first{i}"), m.NewBoolVar(f"last{i}")
        arcs += [(0, i + 1, head), (i + 1, 0, tail)]
        m.Add(pos[i] == 0).OnlyEnforceIf(head)
        m.Add(span >= pos[i] + 1)
        for j in range(ncol):
            if i == j:
                continue
            a, b = m.NewBoolVar(f"arc{i}_{j}"), m.NewBoolVar(f"brk{i}_{j}")
            arcs.append((i + 1, j + 1, a))
            brk[i, j] = (a, b)
            m.Add(pos[j] == pos[i] + 1 + b).OnlyEnforceIf(a)
    m.AddCircuit(arcs)

    sharing = gm.group("sharing")
    for (i, j), (a, b) in brk.items():
        for k in "np":
            left, right = getattr(columns[i], k), getattr(columns[j], k)
            if left is None or right is None:
                continue
            for fa in (0, 1):
                for fb in (0, 1):
                    right_net = left.s if fa else left.d
                    left_net = right.d if fb else right.s
                    if right_net != left_net:
                        m.AddBoolOr([a.Not(), b, _neq(flip[i, k], fa), _neq(flip[j, k], fb)]
                                    ).OnlyEnforceIf(sharing)

    if max_span is not None:
        m.Add(span <= max_span).OnlyEnforceIf(gm.group("width_limit"))
    columns_only = [c for c in chain if c != "|"]
    gaps = {chain[i - 1] for i, c in enumerate(chain) if c == "|"}
    for a, b in zip(columns_only, columns_only[1:]):
        m.Add(pos[b] >= pos[a] + (2 if a in gaps else 1)).OnlyEnforceIf(gm.group("column_order"))

    touch = _net_columns(columns)
    for net, side in sorted(hints.items()):
        cols = touch.get(net)
        if not cols:
            continue
        ends = [pos[i] for i in cols]
        edge = m.NewIntVar(0, top, f"hint_{net}")
        if side == "left":
            m.AddMinEquality(edge, ends)
            m.Add(2 * edge <= span - 1).OnlyEnforceIf(gm.group("pin_hints"))
        else:
            m.AddMaxEquality(edge, ends)
            m.Add(2 * edge >= span - 1).OnlyEnforceIf(gm.group("pin_hints"))
    gm.vars = (pos, flip, span)
    return gm


def _density(m, bounds, slots: int):
    """Most nets that cross one cut between gate slots: the horizontal tracks the router needs."""
    density = m.NewIntVar(0, len(bounds), "density")
    for cut in range(slots - 1):
        crossing = []
        for lo, hi in bounds:
            left, right, both = m.NewBoolVar(""), m.NewBoolVar(""), m.NewBoolVar("")
            m.Add(lo <= cut).OnlyEnforceIf(left)
            m.Add(lo > cut).OnlyEnforceIf(left.Not())
            m.Add(hi > cut).OnlyEnforceIf(right)
            m.Add(hi <= cut).OnlyEnforceIf(right.Not())
            m.AddBoolOr([left.Not(), right.Not(), both])
            crossing.append(both)
        m.Add(density >= sum(crossing))
    return density


def _net_spans(m, columns: list[Column], pos):
    top = 2 * len(columns)
    spans, bounds = [], []
    for net, cols in sorted(_net_columns(columns).items()):
        if net in RAILS or len(cols) < 2:
            continue
        lo, hi = m.NewIntVar(0, top, f"lo_{net}"), m.NewIntVar(0, top, f"hi_{net}")
        m.AddMinEquality(lo, [pos[i] for i in cols])
        m.AddMaxEquality(hi, [pos[i] for i in cols])
        spans.append(hi - lo)
        bounds.append((lo, hi))
    return spans, bounds


def _net_columns(columns: list[Column]) -> dict[str, list[int]]:
    touch: dict[str, list[int]] = {}
    for i, c in enumerate(columns):
        nets = {c.gate}
        for dev in c.devices():
            nets |= {dev.d, dev.s}
        for net in sorted(nets):
            touch.setdefault(net, []).append(i)
    return touch
