from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.rules import load_rules
from entrysync.template import load_template

ROOT = Path(__file__).resolve().parent.parent
RULES = load_rules(ROOT / "rules/sg13g2.toml")
TEMPLATE = load_template(ROOT / "template/slice.toml")
NM = 1000


def pin_metal1(ly: kdb.Layout, top: kdb.Cell, m1: kdb.Region, seed: kdb.Region) -> kdb.Region:
    """The Metal1 of a pin's net: the island under its label, and every island that Via1 and
    Metal2 or gate contacts and GatPoly join to it."""
    def layer(ld):
        return kdb.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()
    via, m2, cont, poly = layer((19, 0)), layer((10, 0)), layer((6, 0)), layer((5, 0))
    gate_cont = cont & poly
    mine = m1.interacting(seed)
    while True:
        through_m2 = via.interacting(m2.interacting(via.interacting(mine)))
        through_poly = gate_cont.interacting(poly.interacting(gate_cont.interacting(mine)))
        grown = m1.interacting(through_m2 + through_poly) + mine
        if grown.merged().area() == mine.area():
            return mine
        mine = grown.merged()


def pin_places(gds: Path, cell: str) -> dict[str, list[int]]:
    """Each signal pin's least count of access places over all phases and orientations."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    m1 = kdb.Region(top.begin_shapes_rec(ly.layer(8, 0))).merged()
    width = top.bbox_per_layer(ly.layer(189, 4)).width()
    labels = {}
    for s in top.shapes(ly.layer(8, 25)).each():
        if s.is_text() and s.text_string not in ("VDD", "VSS"):
            labels[s.text_string] = s.text_pos
    hx, hy = (int(v * NM / 2) for v in TEMPLATE.via_m1)
    pitch = int(TEMPLATE.block_m2_pitch * NM)
    space = int(RULES["M1.b"] * NM)

    # count places per pin, on all of its net's Metal1
    result = {}
    for name, pos in labels.items():
        mine = pin_metal1(ly, top, m1, kdb.Region(kdb.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1)))
        others = m1 - mine
        least = None
        for mirror in (False, True):
            for phase in range(0, pitch, 5):
                count = 0
                x = phase
                while x < width:
                    xc = width - x if mirror else x
                    for y in (int(t * NM) for t in TEMPLATE.tracks):
                        line = kdb.Region(kdb.Box(xc - hx, y - 1, xc + hx, y + 1))
                        via = kdb.Region(kdb.Box(xc - hx, y - hy, xc + hx, y + hy))
                        if (line - mine).is_empty() and others.interacting(via.sized(space - 1)).is_empty():
                            count += 1
                    x += pitch
                least = count if least is None else min(least, count)
        result[name] = least
    return result


@pytest.mark.parametrize("cell", ["entrysync_inv_x1"])
def test_every_pin_has_two_places_at_every_phase(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is not built; run make first")
    places = pin_places(gds, cell)
    assert set(places) == {"A", "Y"}
    assert all(n >= TEMPLATE.access_points for n in places.values()), places


def test_a_short_pin_is_caught(tmp_path):
    """A pin of one slot's Metal1 has fewer than two places at some phase."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("short")
    top.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, 1920, 3780))
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(300, 1600, 900, 1760))
    top.shapes(ly.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(600, 1680)))
    path = tmp_path / "short.gds"
    ly.write(str(path))
    assert pin_places(path, "short")["A"] < 2


def test_a_near_neighbour_spoils_places(tmp_path):
    """A long pin with another net's Metal1 just above it has no place."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("crowded")
    top.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, 1920, 3780))
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(100, 1600, 1800, 1760))
    top.shapes(ly.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(600, 1680)))
    path = tmp_path / "long.gds"
    ly.write(str(path))
    assert pin_places(path, "crowded")["A"] >= 2
    far = top.shapes(ly.layer(8, 0)).insert(kdb.Box(100, 1785 + 180, 1800, 2100))  # M1.b above the via's metal1
    ly.write(str(path))
    assert pin_places(path, "crowded")["A"] >= 2
    top.shapes(ly.layer(8, 0)).erase(far)
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(100, 1785 + 175, 1800, 2100))  # one grid step nearer
    ly.write(str(path))
    assert pin_places(path, "crowded")["A"] == 0


def test_islands_of_one_pin_count_together_only_when_joined(tmp_path):
    """Two runs of three slot steps give one place each at every phase; joined through gate
    contacts and GatPoly they are one pin with two, unjoined the labelled run has one."""
    def draw(joined: bool) -> Path:
        ly = kdb.Layout()
        ly.dbu = 0.001
        top = ly.create_cell("split")
        top.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, 1920, 3780))
        for y in (840, 2940):
            top.shapes(ly.layer(8, 0)).insert(kdb.Box(175, y - 80, 1100, y + 80))
        if joined:
            for y in (840, 2940):
                top.shapes(ly.layer(6, 0)).insert(kdb.Box(940, y - 80, 1100, y + 80))
            top.shapes(ly.layer(5, 0)).insert(kdb.Box(870, 690, 1170, 3090))
        top.shapes(ly.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(600, 840)))
        path = tmp_path / f"split_{joined}.gds"
        ly.write(str(path))
        return path

    assert pin_places(draw(True), "split")["A"] >= 2
    assert pin_places(draw(False), "split")["A"] < 2
