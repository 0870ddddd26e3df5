from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.klvs import KlvsError, check, ports_of, run_deck, verdict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klvs"
INV = "entrysync_inv_x1"


def built(cell: str, kind: str) -> Path:
    path = ROOT / "build" / kind / f"{cell}.{kind}"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")
    return path


@pytest.fixture(scope="module")
def matched(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("klvs")
    return run_deck(INV, built(INV, "gds"), built(INV, "cdl"), folder / INV)


def against(tmp_path: Path, cdl: Path) -> str | None:
    return check(INV, ROOT, built(INV, "gds"), cdl, tmp_path)


def test_the_inverter_matches_with_its_ties_left_out(matched):
    # the slice holds four entrysync_tap instances with eight tie contacts, and the CDL no tie device
    layout = kdb.Layout()
    layout.read(str(built(INV, "gds")))
    cont = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(6, 0)))
    ties = cont.interacting(kdb.Region(kdb.Box(-1000, -220, 10000, 220)) + kdb.Region(kdb.Box(-1000, 3560, 10000, 4000)))
    assert ties.count() == 8
    assert "sg13_lv" in built(INV, "cdl").read_text() and "ptap" not in built(INV, "cdl").read_text()
    assert verdict(matched, INV, ["A", "Y", "VDD", "VSS"], with_logic=True) is None


def test_two_ports_swapped_fail(tmp_path):
    # the deck matches by topology alone, so the swap is caught by the names of the port nets
    assert against(tmp_path, CASES / "swapped_ports.cdl") == "the schematic's port Y lies on the layout net A"


def test_a_wider_device_fails(tmp_path):
    # the deck's rule decks set no tolerance for sg13_lv_nmos and sg13_lv_pmos (custom_devices.lvs
    # gives 5 % to inductors and 1 % to A and P of one class only), so W must agree exactly
    assert against(tmp_path, CASES / "wider.cdl").startswith("the netlists do not match")


def test_a_reference_read_as_empty_fails(tmp_path):
    # subcircuit form, and ports with no device: the deck keeps no circuit of the reference
    for case in ("subckt_form", "no_device"):
        reason = against(tmp_path / case, CASES / f"{case}.cdl")
        assert reason == "the schematic holds no circuit entrysync_inv_x1", case


def test_a_missing_truncated_or_garbled_lvsdb_fails(matched, tmp_path):
    ports = ["A", "Y", "VDD", "VSS"]
    assert verdict(tmp_path / "none.lvsdb", INV, ports, True).startswith("no .lvsdb")
    text = matched.read_text()
    truncated = tmp_path / "truncated.lvsdb"
    truncated.write_text(text[: len(text) // 2])
    assert verdict(truncated, INV, ports, True).startswith("unreadable .lvsdb")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text(text.replace("J(", "J(((", 1))
    assert verdict(garbled, INV, ports, True).startswith("unreadable .lvsdb")
    empty = tmp_path / "empty.lvsdb"
    empty.write_text("")
    assert verdict(empty, INV, ports, True).startswith("no .lvsdb")


def test_a_port_the_schematic_lacks_fails(matched):
    assert verdict(matched, INV, ["A", "Y", "VDD", "VSS", "B"], True) == "the schematic's entrysync_inv_x1 lacks the port(s) B"


def test_a_missing_cdl_or_subcircuit_fails(tmp_path):
    with pytest.raises(KlvsError, match="missing|cannot read"):
        ports_of(tmp_path / "none.cdl", INV)
    with pytest.raises(KlvsError, match="defines no subcircuit entrysync_inv_x1"):
        ports_of(ROOT / "tests/cases/lef/lef_toy_inv.cdl", INV)
