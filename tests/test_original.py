from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.kit import kit_path

ROOT = Path(__file__).resolve().parent.parent
LAYERS = [(1, 0), (5, 0), (8, 0)]   # activ, gatpoly, metal1


def kit_gds() -> Path:
    return kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", FileNotFoundError)


def signature(layout: kdb.Layout, cell: kdb.Cell, trans: kdb.Trans) -> tuple:
    regions = []
    for ld in LAYERS:
        index = layout.find_layer(*ld)
        r = kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()
        regions.append(r.transformed(trans))
    box = kdb.Box()
    for r in regions:
        box += r.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    return tuple(sorted(str(p) for p in r.transformed(shift).each()) for r in regions)


def same_as(a_layout, a_cell, b_layout, b_cell) -> bool:
    target = signature(a_layout, a_cell, kdb.Trans())
    return any(signature(b_layout, b_cell, kdb.Trans(rot, mirror, 0, 0)) == target
               for rot in range(4) for mirror in (False, True))


def kit_cells_of_size(width: int, height: int) -> list[tuple[kdb.Layout, kdb.Cell]]:
    kit = kdb.Layout()
    kit.read(str(kit_gds()))
    bound = kit.find_layer(189, 4)
    found = []
    for cell in kit.each_cell():
        b = cell.bbox_per_layer(bound) if bound is not None else kdb.Box()
        if not b.empty() and (b.width(), b.height()) == (width, height):
            found.append((kit, cell))
    return found


def test_tap_differs_from_every_kit_cell_of_its_size():
    gds = ROOT / "build/gds/entrysync_tap.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is not built; run make first")
    ours = kdb.Layout()
    ours.read(str(gds))
    tap = ours.cell("entrysync_tap")
    size = tap.bbox_per_layer(ours.find_layer(189, 4))
    kit_cells = kit_cells_of_size(size.width(), size.height())
    assert "sg13g2_fill_1" in [cell.name for _, cell in kit_cells]
    for kit, cell in kit_cells:
        assert not same_as(ours, tap, kit, cell), f"entrysync_tap equals {cell.name}"


def test_the_comparison_finds_a_cell_equal_to_itself_turned():
    kit, fill = next((k, c) for k, c in kit_cells_of_size(480, 3780) if c.name == "sg13g2_fill_1")
    turned = kdb.Layout()
    turned.dbu = kit.dbu
    copy = turned.create_cell("turned")
    for ld in LAYERS:
        region = kdb.Region(fill.begin_shapes_rec(kit.find_layer(*ld)))
        copy.shapes(turned.layer(*ld)).insert(region.transformed(kdb.Trans(2, True, 5000, 7000)))
    assert same_as(turned, copy, kit, fill)
    copy.shapes(turned.layer(5, 0)).insert(kdb.Box(0, 0, 130, 130))
    assert not same_as(turned, copy, kit, fill)
