"""The placer: CP-SAT chooses the order of the gate columns and the flip of every device.

Neighbouring columns share a diffusion when the nets that touch are equal in each row that has
a device on both sides; otherwise a diffusion break (one empty gate slot) lies between them.
Objective, in this order: fewest gate slots (so fewest sites), then least estimated wire length
(the span of each signal net over column positions). Pin-side hints are hard constraints.
"""
from __future__ import annotations

from dataclasses import dataclass

from .devices import Column
from .solve import GroupedModel, solve

RAILS = ("VDD", "VSS")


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
    solve: dict                   # the solver's status and conflict count, for the report


def _neq(flip, value: int):
    """A literal that is true when the flip differs from value."""
    return flip.Not() if value else flip


def place(cell: str, columns: list[Column], hints: dict[str, str], max_conflicts: int,
          max_span: int | None = None) -> Placement:
    ncol = len(columns)
    top = 2 * ncol  # no placement needs more gate slots than this

    def build(dropped: frozenset[str]) -> GroupedModel:
        gm = GroupedModel(dropped)
        m = gm.model
        pos = [m.NewIntVar(0, top - 1, f"pos{i}") for i in range(ncol)]
        flip = {(i, k): m.NewBoolVar(f"flip{k}{i}") for i in range(ncol) for k in "np"}
        span = m.NewIntVar(1, top, "span")
        arcs, brk = [], {}
        for i in range(ncol):
            first, last = m.NewBoolVar(f"first{i}"), m.NewBoolVar(f"last{i}")
            arcs += [(0, i + 1, first), (i + 1, 0, last)]
            m.Add(pos[i] == 0).OnlyEnforceIf(first)
            m.Add(span >= pos[i] + 1)
            for j in range(ncol):
                if i == j:
                    continue
                a, b = m.NewBoolVar(f"arc{i}_{j}"), m.NewBoolVar(f"brk{i}_{j}")
                arcs.append((i + 1, j + 1, a))
                brk[i, j] = (a, b)
                m.Add(pos[j] == pos[i] + 1 + b).OnlyEnforceIf(a)
        if gm.group("order"):
            m.AddCircuit(arcs)
        if gm.group("sharing"):
            for (i, j), (a, b) in brk.items():
                for k in "np":
                    left = getattr(columns[i], k)
                    right = getattr(columns[j], k)
                    if left is None or right is None:
                        continue
                    for fa in (0, 1):
                        for fb in (0, 1):
                            right_net = left.s if fa else left.d
                            left_net = right.d if fb else right.s
                            if right_net != left_net:
                                m.AddBoolOr([a.Not(), b, _neq(flip[i, k], fa), _neq(flip[j, k], fb)])
        if gm.group("width_limit") and max_span is not None:
            m.Add(span <= max_span)
        touch = _net_columns(columns)
        if gm.group("pin_hints"):
            for net, side in sorted(hints.items()):
                cols = touch.get(net)
                if not cols:
                    continue
                ends = [pos[i] for i in cols]
                if side == "left":
                    lo = m.NewIntVar(0, top, f"hint_lo_{net}")
                    m.AddMinEquality(lo, ends)
                    m.Add(2 * lo <= span - 1)
                elif side == "right":
                    hi = m.NewIntVar(0, top, f"hint_hi_{net}")
                    m.AddMaxEquality(hi, ends)
                    m.Add(2 * hi >= span - 1)
        spans = []
        for net, cols in sorted(touch.items()):
            if net in RAILS or len(cols) < 2:
                continue
            lo, hi = m.NewIntVar(0, top, f"lo_{net}"), m.NewIntVar(0, top, f"hi_{net}")
            m.AddMinEquality(lo, [pos[i] for i in cols])
            m.AddMaxEquality(hi, [pos[i] for i in cols])
            spans.append(hi - lo)
        big = top * (len(spans) + 1) + 1
        m.Minimize(big * span + sum(spans))
        gm.vars = (pos, flip, span)
        return gm

    solver, gm = solve(build, f"{cell}: placement", max_conflicts)
    pos, flip, span = gm.vars
    placed = [Placed(columns[i], solver.Value(pos[i]), bool(solver.Value(flip[i, "n"])),
                     bool(solver.Value(flip[i, "p"]))) for i in range(ncol)]
    placed.sort(key=lambda p: p.pos)
    return Placement(tuple(placed), solver.Value(span), dict(gm.stats))


def _net_columns(columns: list[Column]) -> dict[str, list[int]]:
    touch: dict[str, list[int]] = {}
    for i, c in enumerate(columns):
        nets = {c.gate}
        for dev in c.devices():
            nets |= {dev.d, dev.s}
        for net in nets:
            touch.setdefault(net, []).append(i)
    return touch
