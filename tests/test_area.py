from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.kit import kit_path

ROOT = Path(__file__).resolve().parent.parent
BOUNDARY = (189, 4)
# the locked rows area_dffr and area_sync2r: no larger than one and two of the PDK's sg13g2_dfrbp_1
AREA_DFFR_UM2 = 52.62
AREA_SYNC2R_UM2 = 105.24


class AreaError(Exception):
    pass


def boundary_area(gds: Path, cell: str) -> float:
    """The area of a cell's prBoundary, um2; a cell without one, or with more than one box, fails."""
    if not gds.is_file():
        raise AreaError(f"{gds} is missing")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise AreaError(f"{gds} holds no cell {cell}")
    shapes = list(top.shapes(layout.layer(*BOUNDARY)).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise AreaError(f"{cell} has {len(shapes)} prBoundary shapes, not one box")
    return round(shapes[0].dbox.area(), 6)


def check_area(area_um2: float, limit_um2: float):
    if area_um2 > limit_um2:
        raise AreaError(f"{area_um2} um2 is larger than {limit_um2} um2")


# stands in for signoff's area_dffr, which it judges at the GDS bounding box (wells included)
def test_the_flop_is_no_larger_than_the_kit_flop():
    built = ROOT / "build/gds/entrysync_dffr_x1.gds"
    kit = kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", AreaError)
    ours, theirs = boundary_area(built, "entrysync_dffr_x1"), boundary_area(kit, "sg13g2_dfrbp_1")
    assert ours == theirs == pytest.approx(29 * 0.48 * 3.78)
    check_area(ours, AREA_DFFR_UM2)


# stands in for signoff's area_sync2r, judged at the bounding box as area_dffr is
def test_the_synchroniser_is_no_larger_than_two_kit_flops():
    built = ROOT / "build/gds/entrysync_sync2r_x1.gds"
    kit = kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", AreaError)
    ours, theirs = boundary_area(built, "entrysync_sync2r_x1"), boundary_area(kit, "sg13g2_dfrbp_1")
    assert ours == pytest.approx(2 * theirs) == pytest.approx(58 * 0.48 * 3.78)
    check_area(ours, AREA_SYNC2R_UM2)
    with pytest.raises(AreaError, match="larger than 105.24"):
        check_area(round(59 * 0.48 * 3.78, 6), AREA_SYNC2R_UM2)


def draw_boundary(tmp_path: Path, width_nm: int, boxes: int = 1) -> Path:
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("c")
    for i in range(boxes):
        top.shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(0, 0, width_nm - i, 3780))
    path = tmp_path / f"c_{width_nm}_{boxes}.gds"
    layout.write(str(path))
    return path


def test_an_area_just_past_the_limit_fails(tmp_path):
    # 13.920 um x 3.78 um = 52.6176 um2 passes; 13.925 um gives 52.6365 um2
    check_area(boundary_area(draw_boundary(tmp_path, 13920), "c"), AREA_DFFR_UM2)
    with pytest.raises(AreaError, match="larger than 52.62"):
        check_area(boundary_area(draw_boundary(tmp_path, 13925), "c"), AREA_DFFR_UM2)


def test_a_missing_or_doubled_boundary_fails(tmp_path):
    with pytest.raises(AreaError, match="missing"):
        boundary_area(tmp_path / "none.gds", "c")
    with pytest.raises(AreaError, match="no cell"):
        boundary_area(draw_boundary(tmp_path, 13920), "other")
    with pytest.raises(AreaError, match="2 prBoundary shapes"):
        boundary_area(draw_boundary(tmp_path, 13920, boxes=2), "c")
