from __future__ import annotations

from dataclasses import dataclass

from .grid import Grid, Rect


@dataclass(frozen=True)
class Stripe:
    gate: int                 # column index in placement order
    net: str
    slot: int                 # slot of the cell, offset included
    rect: Rect
    tracks: tuple[int, ...]   # track indices whose GatPoly node lies on the stripe


@dataclass(frozen=True)
class Fixed:
    """What a placement draws before any routing: Activ and the gate stripes."""
    activ: tuple[tuple[str, Rect], ...]   # device name, or "tie", and its box
    stripes: tuple[Stripe, ...]

    def stripes_of(self, net: str) -> list[Stripe]:
        return [s for s in self.stripes if s.net == net]


def fixed_geometry(placement, activ: dict, grid: Grid, offset: int, width: int) -> Fixed:
    x = grid.x
    act_half = grid.cont // 2 + grid.act_enc
    retract = grid.h - grid.gate_l // 2 - grid.gat_d
    at_slot: dict[tuple[str, int], list] = {}
    for p in placement.columns:
        g = offset + 2 * p.pos + 1
        for kind in "np":
            dev = getattr(p.column, kind)
            if dev is not None:
                at_slot.setdefault((kind, g - 1), []).append(dev)
                at_slot.setdefault((kind, g + 1), []).append(dev)

    # stop short of a neighbour's gate where this Activ is not inside the neighbour's
    def reach(dev, kind, slot):
        others = [d for d in at_slot[(kind, slot)] if d is not dev]
        if not others:
            return act_half
        mine, theirs = activ[dev.name], activ[others[0].name]
        inside = theirs[0] <= mine[0] and mine[1] <= theirs[1]
        return act_half if inside else retract

    boxes, stripes = [], []
    for i, p in enumerate(placement.columns):
        g = offset + 2 * p.pos + 1
        lo = hi = None
        for kind in "np":
            dev = getattr(p.column, kind)
            if dev is None:
                continue
            yb, yt = activ[dev.name]
            boxes.append((dev.name, (x(g - 1) - reach(dev, kind, g - 1), yb, x(g + 1) + reach(dev, kind, g + 1), yt)))
            lo = yb - grid.endcap if lo is None else min(lo, yb - grid.endcap)
            hi = yt + grid.endcap if hi is None else max(hi, yt + grid.endcap)
        half = grid.gate_l // 2
        on = tuple(t for t, y in enumerate(grid.tracks) if lo <= y - half and y + half <= hi)
        stripes.append(Stripe(i, p.column.gate, g, (x(g) - half, lo, x(g) + half, hi), on))

    # the ties under the rails, taken as wide as the rails
    boxes += [("tie", (0, -grid.rail_half, width, grid.rail_half)),
              ("tie", (0, grid.height - grid.rail_half, width, grid.height + grid.rail_half))]
    return Fixed(tuple(boxes), tuple(stripes))


def subtract(box: Rect, holes) -> list[Rect]:
    """The parts of a box outside every hole."""
    parts = [box]
    for h in holes:
        out = []
        for r in parts:
            if h[0] >= r[2] or h[2] <= r[0] or h[1] >= r[3] or h[3] <= r[1]:
                out.append(r)
                continue
            if r[0] < h[0]:
                out.append((r[0], r[1], h[0], r[3]))
            if h[2] < r[2]:
                out.append((h[2], r[1], r[2], r[3]))
            x0, x1 = max(r[0], h[0]), min(r[2], h[2])
            if r[1] < h[1]:
                out.append((x0, r[1], x1, h[1]))
            if h[3] < r[3]:
                out.append((x0, h[3], x1, r[3]))
        parts = out
    return parts
