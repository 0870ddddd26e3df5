from __future__ import annotations

import klayout.db as kdb

from .devices import RAILS
from .grid import Grid, Rect

# routing elements by layer: Metal1, Metal2 and Via1, GatPoly, and the gate contacts, each
# a Cont on a GatPoly pad under a Metal1 pad, over its node ("gc") or one slot right or left
# of the gate's own stripe ("gjr", "gjl"), joined to it at the pad's full height; "a1" is a
# Metal1 pad of the least area (M1.d) for a node that only a contact and a via reach
METAL = ("u1", "h1", "v1", "u2", "h2", "v2", "via", "rail", "a1")
POLY = ("up", "hp", "vp")
GATE_CONTACTS = ("gc", "gjr", "gjl")
# a stage pin's stack access point at a Metal1 node: the Metal1 landing and Via1 there, a Metal2
# box along the slot and the Via2 on the pin's Metal3 row, which is the node's track or the
# next one up or down; the stage leaves it empty and a cell of several stages draws it
STACKS = {"stack": 0, "stack_up": 1, "stack_down": -1}
KINDS = METAL + POLY + GATE_CONTACTS + tuple(STACKS)


def _square(x: int, y: int, half_x: int, half_y: int) -> Rect:
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def element_box(grid: Grid, kind: str, k: int, t: int, net: str = "") -> list[tuple[str, Rect]]:
    """The boxes that one routing element draws, by layer."""
    x, y = grid.x(k), grid.tracks
    w, w2, wp = grid.m1_half, grid.m2_half, grid.gate_l // 2
    if kind == "u1":
        return [("Metal1", _square(x, y[t], w, w))]
    if kind == "cpad":
        return [("Metal1", _square(x, y[t], *grid.cont_pad))]
    if kind == "h1":
        return [("Metal1", (x, y[t] - w, grid.x(k + 1), y[t] + w))]
    if kind == "a1":
        return [("Metal1", _square(x, y[t], *grid.area_pad))]
    if kind == "v1":
        return [("Metal1", (x - w, y[t], x + w, y[t + 1]))]
    if kind == "rail":
        return [("Metal1", (x - w, 0, x + w, y[0]) if net == "VSS" else (x - w, y[-1], x + w, grid.height))]
    if kind == "via":
        v = grid.via // 2
        return [("Metal1", _square(x, y[t], *grid.via_pad1)),
                ("Via1", _square(x, y[t], v, v)),
                ("Metal2", _square(x, y[t], *grid.via_pad2))]
    if kind == "u2":
        return [("Metal2", _square(x, y[t], w2, w2))]
    if kind == "h2":
        return [("Metal2", (x, y[t] - w2, grid.x(k + 1), y[t] + w2))]
    if kind == "v2":
        return [("Metal2", (x - w2, y[t], x + w2, y[t + 1]))]
    if kind == "up":
        return [("GatPoly", _square(x, y[t], wp, wp))]
    if kind == "hp":
        return [("GatPoly", (x, y[t] - wp, grid.x(k + 1), y[t] + wp))]
    if kind == "vp":
        return [("GatPoly", (x - wp, y[t], x + wp, y[t + 1]))]
    if kind in STACKS:
        row = y[t] + STACKS[kind] * (y[1] - y[0])
        v, v2 = grid.via // 2, grid.via2 // 2
        middle = (y[t] + row) // 2
        return [("Metal1", _square(x, y[t], *grid.via_pad1)),
                ("Via1", _square(x, y[t], v, v)),
                ("Metal2", _square(x, middle, *grid.stack_m2)),
                ("Via2", _square(x, row, v2, v2))]
    if kind in GATE_CONTACTS:
        px, c, pad = grid.x(pad_slot(kind, k)), grid.cont // 2, grid.poly_pad
        out = [("GatPoly", _square(px, y[t], pad, pad))]
        if kind != "gc":
            out.append(("GatPoly", (min(x, px), y[t] - pad, max(x, px), y[t] + pad)))
        return out + [("Cont", _square(px, y[t], c, c)), ("Metal1", _square(px, y[t], *grid.cont_pad))]
    raise ValueError(f"no element kind {kind}")


def pad_slot(kind: str, k: int) -> int:
    """The slot of a gate contact's Cont."""
    return {"gc": k, "gjr": k + 1, "gjl": k - 1}[kind]


def net_boxes(grid: Grid, net: str, elements, cpads) -> list[tuple[str, Rect]]:
    """Every box of one net: its elements, and a contact pad at each contacted node."""
    out = []
    for e in sorted(elements):
        kind = e[0]
        k, t = (e[1], 0) if kind == "rail" else (e[1], e[2])
        out += element_box(grid, kind, k, t, net)
    for k, t in sorted(cpads):
        out += element_box(grid, "cpad", k, t, net)
    return out


class NetCheck:
    """The rules one net must keep on its own, checked on its drawn boxes with klayout.db:
    width, space and notch, and least area, of Metal1, Metal2 and GatPoly, Via1 and Cont
    space, GatPoly to Activ (Gat.d) and gate Cont to Activ (Cnt.e), and the widest GatPoly
    piece. The placement's Activ and stripes come in as `fixed`."""

    def __init__(self, grid: Grid, rules, fixed=None):
        self.grid = grid
        nm = 1000
        self.limits = {
            "Metal1": (round(rules["M1.a"] * nm), round(rules["M1.b"] * nm), rules["M1.d"] * nm * nm),
            "Metal2": (round(rules["M2.a"] * nm), round(rules["M2.b"] * nm), rules["M2.d"] * nm * nm),
            "GatPoly": (round(rules["Gat.a"] * nm), round(rules["Gat.b"] * nm), rules["Gat.e"] * nm * nm),
        }
        self.via_space = round(rules["V1.b"] * nm)
        self.cont_space = round(rules["Cnt.b"] * nm)
        self.fixed = fixed
        self.activ = kdb.Region()
        if fixed is not None:
            for _, (x0, y0, x1, y1) in fixed.activ:
                self.activ.insert(kdb.Box(x0, y0, x1, y1))
        self.activ.merge()

    def flaws(self, net: str, elements, cpads) -> list[str]:
        return [text for text, _ in self.markers(net, elements, cpads)]

    def markers(self, net: str, elements, cpads) -> list[tuple[str, Rect]]:
        """Each flaw with the box around the place where it is found."""
        g = self.grid
        layers = {name: kdb.Region() for name in ("Metal1", "Metal2", "Via1", "Via2", "GatPoly", "Cont")}
        for layer, (x0, y0, x1, y1) in net_boxes(g, net, elements, cpads):
            layers[layer].insert(kdb.Box(x0, y0, x1, y1))
        routed_poly = layers["GatPoly"].merged()
        gate_conts = layers["Cont"].merged()
        for k, t in cpads:
            layers["Cont"].insert(kdb.Box(*_square(g.x(k), g.tracks[t], g.cont // 2, g.cont // 2)))
        stripes = kdb.Region()
        if self.fixed is not None:
            for s in self.fixed.stripes_of(net):
                stripes.insert(kdb.Box(*s.rect))
        if not routed_poly.is_empty():
            layers["GatPoly"] += stripes
        if net in RAILS:
            y = 0 if net == "VSS" else g.height
            half = g.rail_half
            layers["Metal1"].insert(kdb.Box(-10 * half, y - half, g.x(10 ** 4), y + half))
        out = []
        for layer in ("Metal1", "Metal2", "GatPoly"):
            region = layers[layer].merged()
            width, space, area = self.limits[layer]
            for pair in region.width_check(width).each():
                out.append((f"{layer} narrower than {width} nm", _box(pair.bbox())))
            for pair in region.space_check(space).each():
                out.append((f"{layer} space or notch under {space} nm", _box(pair.bbox())))
            for poly in region.each():
                if poly.area() < area:
                    out.append((f"{layer} island of {poly.area()} nm2", _box(poly.bbox())))
        for pair in layers["Via1"].merged().space_check(self.via_space).each():
            out.append((f"Via1 space under {self.via_space} nm", _box(pair.bbox())))
        for pair in layers["Cont"].merged().space_check(self.cont_space).each():
            out.append((f"Cont space under {self.cont_space} nm", _box(pair.bbox())))

        # GatPoly off the stripes keeps Gat.d from Activ, a gate Cont keeps Cnt.e
        off_stripes = routed_poly - stripes
        for text, region, space in (("GatPoly", off_stripes, g.gat_d), ("gate Cont", gate_conts, g.cont_to_activ)):
            for poly in (region & self.activ).each():
                out.append((f"{text} over Activ", _box(poly.bbox())))
            for pair in region.separation_check(self.activ, space).each():
                out.append((f"{text} under {space} nm from Activ", _box(pair.bbox())))

        # each piece of GatPoly spans at most poly_span slots
        for poly in layers["GatPoly"].merged().each():
            b = poly.bbox()
            slots = _slots_spanned(g, b.left, b.right)
            if slots > g.poly_span and not (routed_poly & kdb.Region(poly)).is_empty():
                out.append((f"GatPoly spans {slots} slots", _box(b)))
        return out


def _slots_spanned(grid: Grid, left: int, right: int) -> int:
    """How many slot steps lie between the outermost slots that a GatPoly piece reaches."""
    first = -(-(left - grid.x0) // grid.h)
    last = (right - grid.x0) // grid.h
    return max(0, last - first)


def _box(b: kdb.Box) -> Rect:
    return (b.left, b.bottom, b.right, b.top)
