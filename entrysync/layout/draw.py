from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..layers import LAYERS
from .devices import RAILS
from .fixed import fixed_geometry
from .grid import Grid, Rect, nm
from .place import Placement
from .route import Routing
from .shapes import STACKS, net_boxes

TAP = "entrysync_tap"


class DrawError(Exception):
    pass


class Canvas:
    """A cell being drawn, with the layers by the kit's names."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer: str, r: Rect):
        x0, y0, x1, y1 = r
        if x0 >= x1 or y0 >= y1:
            raise DrawError(f"empty {layer} box {r}")
        self.cell.shapes(self.index[layer]).insert(kdb.Box(x0, y0, x1, y1))

    def text(self, name: str, x: int, y: int, layer: str = "Metal1.text"):
        self.cell.shapes(self.index[layer]).insert(kdb.Text(name, kdb.Trans(x, y)))


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def draw_tap(layout: kdb.Layout, grid: Grid, t) -> kdb.Cell:
    """entrysync_tap, pins and labels included, as every GDS that holds it must carry it."""
    cell = layout.create_cell(TAP)
    c = Canvas(layout, cell)
    w, hgt = grid.site, grid.height
    c.box("prBoundary", (0, 0, w, hgt))
    c.box("Activ", (0, nm(t.p_tie[0]), w, nm(t.p_tie[1])))
    c.box("Activ", (0, nm(t.n_tie[0]), w, nm(t.n_tie[1])))
    cx, half = nm(t.tie_cont_x), grid.cont // 2
    for y in (0, hgt):
        c.box("Cont", (cx - half, y - half, cx + half, y + half))
    for y in (0, hgt):
        c.box("Metal1", (0, y - grid.rail_half, w, y + grid.rail_half))
    ov = nm(t.psd_overhang)
    c.box("pSD", (-ov, nm(t.psd_tie_strip[0]), w + ov, nm(t.psd_tie_strip[1])))
    c.box("pSD", (-ov, nm(t.psd_pmos_band[0]), w + ov, nm(t.psd_pmos_band[1])))
    nw = nm(t.nwell_overhang)
    c.box("NWell", (-nw, nm(t.nwell_y[0]), w + nw, nm(t.nwell_y[1])))
    label_rails(c, grid, w)
    return cell


def label_rails(c: Canvas, grid: Grid, width: int):
    for name, y in (("VSS", 0), ("VDD", grid.height)):
        c.box("Metal1.pin", (0, y - grid.rail_half, width, y + grid.rail_half))
        c.text(name, width // 2, y)


def draw_tap_cell(grid: Grid, t) -> kdb.Layout:
    layout = new_layout()
    draw_tap(layout, grid, t)
    return layout


def draw_slice(cell_name: str, grid: Grid, t, placement: Placement, routing: Routing,
               ports: list[str]) -> kdb.Layout:
    layout = new_layout()
    tap = draw_tap(layout, grid, t)
    top = layout.create_cell(cell_name)
    c = Canvas(layout, top)
    width = routing.width
    for i in range(routing.sites):
        top.insert(kdb.CellInstArray(tap.cell_index(), kdb.Trans(i * grid.site, 0)))
    c.box("prBoundary", (0, 0, width, grid.height))
    _devices(c, grid, placement, routing)
    metal = _nets(c, grid, routing)
    label_rails(c, grid, width)
    for name in ports:
        if name in RAILS:
            continue
        _signal_pin(c, grid, name, routing, metal.get(name, []))
    _check_islands(layout, top, grid)
    return layout


def _devices(c: Canvas, grid: Grid, placement: Placement, routing: Routing):
    fixed = fixed_geometry(placement, routing.activ, grid, routing.offset, routing.width)
    for owner, box in fixed.activ:
        if owner != "tie":
            c.box("Activ", box)
    for stripe in fixed.stripes:
        c.box("GatPoly", stripe.rect)
    half = grid.cont // 2
    for k, t, net in routing.contacts:
        x, y = grid.x(k), grid.tracks[t]
        c.box("Cont", (x - half, y - half, x + half, y + half))


def _nets(c: Canvas, grid: Grid, routing: Routing) -> dict[str, list[Rect]]:
    """Draw every net's GatPoly, gate contacts, Metal1, Via1 and Metal2; return each net's
    Metal1 boxes."""
    cpads = {(k, t) for k, t, _ in routing.contacts}
    out = {}
    for net, r in sorted(routing.nets.items()):
        own = {(e[1], e[2]) for e in r.elements if e[0] == "u1" and (e[1], e[2]) in cpads}
        # stack access points stay empty in the stage itself
        boxes = net_boxes(grid, net, [e for e in r.elements if e[0] not in STACKS], own)
        for layer, box in boxes:
            c.box(layer, box)
        out[net] = [box for layer, box in boxes if layer == "Metal1"]
    return out


def _signal_pin(c: Canvas, grid: Grid, name: str, routing: Routing, boxes: list[Rect]):
    if not boxes:
        raise DrawError(f"pin {name} has no Metal1")
    for b in boxes:
        c.box("Metal1.pin", b)
    runs = routing.access.get(name)
    if not runs:
        raise DrawError(f"pin {name} has no access run")
    t, x0, x1 = runs[0]
    c.text(name, (x0 + x1) // 2 // grid.grid * grid.grid, grid.tracks[t])


def _check_islands(layout: kdb.Layout, top: kdb.Cell, grid: Grid):
    for layer, limit in (("Metal1", grid.m1_area), ("Metal2", grid.m2_area)):
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        for poly in region.each():
            if poly.area() < limit:
                b = poly.bbox()
                raise DrawError(f"{layer} island of {poly.area() / 1e6:.4f} um2 at "
                                f"({b.left / 1000}, {b.bottom / 1000}) um is under the rule's minimum area")


def write_gds(layout: kdb.Layout, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    layout.write(str(path), opt)
