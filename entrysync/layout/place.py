from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import capacity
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
          max_span: int | None = None, order: list[str] = (), grid=None, pins=(), rows=None,
          stack_slots=None) -> Placement:
    """Order and flip the columns. Given the grid and the pins, the second step weighs each
    cut's nets against its offer, may spend the width up to max_span on empty gate slots, and
    a placement whose densest cut still exceeds its offer is an error."""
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
    spend = grid is not None and max_span is not None
    if spend:
        m.Add(span >= ncol + breaks)
    else:
        m.Add(span == ncol + breaks)
    slots = max_span if spend else ncol + breaks
    spans, bounds = _net_spans(m, columns, pos)
    density = _density(m, bounds, slots)
    weight = len(bounds) * 2 * ncol + 1
    objective = weight * density + sum(spans)
    if grid is not None:
        excess = _excess(second, columns, grid, pins)
        wide = weight * (len(bounds) + 1)
        objective += wide * (span - ncol - breaks) + wide * (slots + 1) * excess
    m.Minimize(objective)
    for var, value in zip(pos + list(flip.values()), seed):
        m.AddHint(var, value)
    solver = solve(second, f"{cell}: placement, wire length at {breaks} breaks", max_conflicts)
    placed = [Placed(columns[i], solver.Value(pos[i]), bool(solver.Value(flip[i, "n"])),
                     bool(solver.Value(flip[i, "p"]))) for i in range(ncol)]
    placed.sort(key=lambda p: p.pos)
    result = Placement(tuple(placed), solver.Value(span), {})
    report = {"bound": bound, "breaks": breaks, "gap": breaks - bound, "density": solver.Value(density),
              "empty_slots": solver.Value(span) - ncol, "step1": step1, "step2": dict(second.stats)}
    if grid is not None:
        cuts = capacity.cuts(result, grid, pins)
        report["cuts"] = capacity.report(cuts)
        capacity.check(cell, cuts)
        if rows:
            report["stacks"] = capacity.stack_room(cell, capacity.cuts(result, grid, pins, outer=True), grid, rows,
                                                    stack_slots or {})
    return Placement(result.columns, result.span, report)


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
    gm.arcs = brk
    gm.tails = {i - 1: lit for i, j, lit in arcs if j == 0}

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


def _excess(gm: GroupedModel, columns: list[Column], grid, pins):
    """Most nets by which a cut exceeds its offer (0 when none does), for the cut right of each
    column and the cut left of a column after an empty gate slot."""
    m = gm.model
    pos, flip, span = gm.vars
    routed = capacity.routed_nets(columns, pins)
    touch = {n: cols for n, cols in sorted(_net_columns(columns).items()) if n in routed and len(cols) > 1}
    top = 2 * len(columns)
    ends = {}
    for n, cols in touch.items():
        lo, hi = m.NewIntVar(0, top, f"clo_{n}"), m.NewIntVar(0, top, f"chi_{n}")
        m.AddMinEquality(lo, [pos[i] for i in cols])
        m.AddMaxEquality(hi, [pos[i] for i in cols])
        ends[n] = (lo, hi)
    excess = m.NewIntVar(0, len(touch), "excess")

    def both(a, b):
        x = m.NewBoolVar("")
        m.AddBoolAnd([a, b]).OnlyEnforceIf(x)
        m.AddBoolOr([a.Not(), b.Not()]).OnlyEnforceIf(x.Not())
        return x

    broken = {key: both(a, b) for key, (a, b) in gm.arcs.items()}
    shared = {key: both(a, b.Not()) for key, (a, b) in gm.arcs.items()}
    for i, c in enumerate(columns):
        kinds = [k for k in "np" if getattr(c, k) is not None]
        outs = [broken[i, j] for j in range(len(columns)) if (i, j) in broken]
        ins = [broken[h, i] for h in range(len(columns)) if (h, i) in broken]
        for side, gap, cut_right in (("right", _any(m, outs), True), ("left", _any(m, ins), False)):
            free = []
            for combo in itertools.product((0, 1), repeat=len(kinds)):
                flips = {"n": 0, "p": 0, **dict(zip(kinds, combo))}
                lit = _all(m, [flip[i, k] if v else flip[i, k].Not() for k, v in zip(kinds, combo)])
                for empty in ((False, True) if side == "right" else (True,)):
                    value = capacity.side_offer(c, flips, side, empty, grid, routed)
                    if side == "right":
                        lit_e = both(lit, gap if empty else gap.Not())
                    else:
                        lit_e = lit
                    free.append(value * lit_e)
            poly = [shared[i, j] for j, other in enumerate(columns)
                    if cut_right and (i, j) in shared and other.gate == c.gate]
            across = []
            for n, (lo, hi) in ends.items():
                # the net is across when it has a column on each side of the cut
                cut = pos[i] if cut_right else pos[i] - 1
                starts, goes_on, inside = m.NewBoolVar(""), m.NewBoolVar(""), m.NewBoolVar("")
                m.Add(lo <= cut).OnlyEnforceIf(starts)
                m.Add(lo > cut).OnlyEnforceIf(starts.Not())
                m.Add(hi > cut).OnlyEnforceIf(goes_on)
                m.Add(hi <= cut).OnlyEnforceIf(goes_on.Not())
                m.AddBoolOr([starts.Not(), goes_on.Not(), inside])
                own = []
                for k in kinds:
                    dev = getattr(c, k)
                    # the end on this side: s when flipped for the right, d when flipped for the left
                    at_flip = dev.s if cut_right else dev.d
                    at_plain = dev.d if cut_right else dev.s
                    if at_flip == n and at_plain == n:
                        own.append(None)
                    elif at_flip == n:
                        own.append(flip[i, k])
                    elif at_plain == n:
                        own.append(flip[i, k].Not())
                x = m.NewBoolVar("")
                if not any(o is None for o in own):
                    # x counts the net where it crosses and ends on no diffusion at the cut
                    m.AddBoolOr([inside.Not(), x] + own)
                    across.append(x)
            enforce = gm.tails[i].Not() if cut_right else gap
            m.Add(excess >= sum(across) - sum(free) - sum(poly)).OnlyEnforceIf(enforce)
    return excess


def _any(m, lits):
    x = m.NewBoolVar("")
    if lits:
        m.AddMaxEquality(x, lits)
    else:
        m.Add(x == 0)
    return x


def _all(m, lits):
    x = m.NewBoolVar("")
    if lits:
        m.AddMinEquality(x, lits)
    else:
        m.Add(x == 1)
    return x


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
