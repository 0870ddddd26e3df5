from __future__ import annotations

import klayout.db as kdb

from .devices import RAILS
from .grid import Grid, Rect


def element_box(grid: Grid, kind: str, k: int, t: int, net: str = "") -> list[tuple[str, Rect]]:
    """The boxes that one routing element draws, by layer."""
    x, y = grid.x(k), grid.tracks
    w, w2 = grid.m1_half, grid.m2_half
    if kind == "u1":
        return [("Metal1", (x - w, y[t] - w, x + w, y[t] + w))]
    if kind == "cpad":
        return [("Metal1", (x - grid.cont_pad[0], y[t] - grid.cont_pad[1], x + grid.cont_pad[0], y[t] + grid.cont_pad[1]))]
    if kind == "h1":
        return [("Metal1", (x, y[t] - w, grid.x(k + 1), y[t] + w))]
    if kind == "v1":
        return [("Metal1", (x - w, y[t], x + w, y[t + 1]))]
    if kind == "rail":
        return [("Metal1", (x - w, 0, x + w, y[0]) if net == "VSS" else (x - w, y[-1], x + w, grid.height))]
    if kind == "via":
        v = grid.via // 2
        return [("Metal1", (x - grid.via_pad1[0], y[t] - grid.via_pad1[1], x + grid.via_pad1[0], y[t] + grid.via_pad1[1])),
                ("Via1", (x - v, y[t] - v, x + v, y[t] + v)),
                ("Metal2", (x - grid.via_pad2[0], y[t] - grid.via_pad2[1], x + grid.via_pad2[0], y[t] + grid.via_pad2[1]))]
    if kind == "u2":
        return [("Metal2", (x - w2, y[t] - w2, x + w2, y[t] + w2))]
    if kind == "v2":
        return [("Metal2", (x - w2, y[t], x + w2, y[t + 1]))]
    raise ValueError(f"no element kind {kind}")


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
    width, space and notch, and least area, of Metal1 and Metal2, and Via1 space."""

    def __init__(self, grid: Grid, rules):
        self.grid = grid
        nm = 1000
        self.limits = {
            "Metal1": (round(rules["M1.a"] * nm), round(rules["M1.b"] * nm), rules["M1.d"] * nm * nm),
            "Metal2": (round(rules["M2.a"] * nm), round(rules["M2.b"] * nm), rules["M2.d"] * nm * nm),
        }
        self.via_space = round(rules["V1.b"] * nm)

    def flaws(self, net: str, elements, cpads) -> list[str]:
        return [text for text, _ in self.markers(net, elements, cpads)]

    def markers(self, net: str, elements, cpads) -> list[tuple[str, Rect]]:
        """Each flaw with the box around the place where it is found."""
        layers: dict[str, kdb.Region] = {"Metal1": kdb.Region(), "Metal2": kdb.Region(), "Via1": kdb.Region()}
        for layer, (x0, y0, x1, y1) in net_boxes(self.grid, net, elements, cpads):
            layers[layer].insert(kdb.Box(x0, y0, x1, y1))
        if net in RAILS:
            y = 0 if net == "VSS" else self.grid.height
            half = self.grid.rail_half
            layers["Metal1"].insert(kdb.Box(-10 * half, y - half, self.grid.x(10 ** 4), y + half))
        out = []
        for layer in ("Metal1", "Metal2"):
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
        return out


def _box(b: kdb.Box) -> Rect:
    return (b.left, b.bottom, b.right, b.top)
