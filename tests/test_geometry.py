import copy
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.layout.devices import Device, activ_range
from entrysync.layout.draw import DrawError, _check_islands
from entrysync.layout.grid import build_grid
from entrysync.rules import load_rules, parse_table
from entrysync.template import derive_bands, load_template

ROOT = Path(__file__).resolve().parent.parent
RAW = tomllib.loads((ROOT / "rules/sg13g2.toml").read_text())
T = load_template(ROOT / "template/slice.toml")


def table_with(**values):
    d = copy.deepcopy(RAW)
    for name, v in values.items():
        d["rule"][name.replace("_", ".", 1)]["value"] = v
    return parse_table(d)


def test_nmos_band_bottom_follows_whichever_rule_binds():
    assert derive_bands(T, table_with()).nmos[0] == pytest.approx(0.48)        # pSD.j binds
    assert derive_bands(T, table_with(Act_b=0.40)).nmos[0] == pytest.approx(0.55)  # Act.b binds


def test_pmos_band_top_follows_whichever_rule_binds():
    assert derive_bands(T, table_with()).pmos[1] == pytest.approx(3.30)        # pSD.i binds
    assert derive_bands(T, table_with(Act_b=0.40)).pmos[1] == pytest.approx(3.23)  # Act.b binds


def test_pitch_follows_whichever_rule_binds():
    assert build_grid(table_with(), T).pitch == 510                             # Gat.a + 2 Cnt.f + Cnt.a
    assert build_grid(table_with(Gat_b=0.26), T).pitch == 560                   # two gate pads and Gat.b


@pytest.fixture(scope="module")
def grid():
    return build_grid(load_rules(ROOT / "rules/sg13g2.toml"), T)


def test_activ_reaches_the_most_contact_windows_then_the_gate_track(grid):
    # 0.74 um reaches both NMOS windows only 0.01 um below the band top, so reach beats nearness
    assert activ_range(Device("N", "n", "Y", "A", "X", 740, 130), grid) == (690, 1430)
    # 0.50 um reaches one window either way, so it goes to the band top, nearest the gate track
    assert activ_range(Device("N", "n", "Y", "A", "X", 500, 130), grid) == (940, 1440)


def test_activ_on_a_supply_goes_to_its_rail(grid):
    # a window is the Cont and Cnt.c on each side, 0.69 to 0.99 um and 1.11 to 1.41 um for NMOS
    assert activ_range(Device("N", "n", "Y", "A", "VSS", 740, 130), grid) == (670, 1410)
    assert activ_range(Device("N", "n", "Y", "A", "VSS", 500, 130), grid) == (490, 990)
    # pmos reaches both of its windows up to the band top
    assert activ_range(Device("P", "p", "Y", "A", "VDD", 1120, 130), grid) == (2180, 3300)
    assert activ_range(Device("P", "p", "VDD", "A", "Y", 1120, 130), grid) == (2180, 3300)


def island(area_nm2_side: tuple[int, int]):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    w, h = area_nm2_side
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, w, h))
    return ly, top


def test_a_metal1_island_just_under_m1d_is_refused(grid):
    ly, top = island((160, 562))      # 0.08992 um2, under 0.09
    with pytest.raises(DrawError, match="Metal1 island"):
        _check_islands(ly, top, grid)
    ly, top = island((160, 563))      # 0.09008 um2
    _check_islands(ly, top, grid)


def test_first_slot_follows_whichever_rule_binds():
    # pSD.c less the pSD past the edge, 0.18 - 0.07 = 0.11 um, against half of Act.b, 0.105 um,
    # then half a contact's Activ, 0.15 um
    assert build_grid(table_with(), T).x0 == 260
    assert build_grid(table_with(Act_b=0.24), T).x0 == 270                      # Act.b binds
    assert build_grid(table_with(pSD_c=0.20), T).x0 == 280                      # pSD.c binds
