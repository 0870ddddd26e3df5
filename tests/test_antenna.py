import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.antenna import AntennaError, run_deck, violations
from entrysync.cdl import check_cdl
from entrysync.layout.grid import build_grid
from entrysync.rules import load_rules
from entrysync.template import load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"
FIXTURE = ROOT / "tests" / "fixtures" / "antenna" / "cdc_demo_antenna.lyrdb"


def pin_figure(lef: str, pin: str, keyword: str) -> float:
    block = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", lef, re.S)
    assert block, f"no PIN {pin}"
    found = re.search(rf"{keyword} ([0-9.]+) LAYER Metal1", block.group(1))
    assert found, f"no {keyword} on {pin}"
    return float(found.group(1))


def test_inv_x1_antenna_figures_match_the_schematic():
    r = load_rules(ROOT / "rules/sg13g2.toml")
    lef = (ROOT / "lef/entrysync_inv_x1.lef").read_text()
    flat = check_cdl((ROOT / "cells/entrysync_inv_x1/entrysync_inv_x1.cdl").read_text(), False)
    widths = sum(m.w_um for m in flat.mos())

    # gate on A
    assert pin_figure(lef, "A", "ANTENNAGATEAREA") == pytest.approx(widths * r["Gat.a"], abs=1e-4)

    # unshared drains on Y
    half_slot = build_grid(r, load_template(ROOT / "template/slice.toml")).h / 1000
    drain = half_slot + r["Cnt.a"] / 2 + r["Cnt.c"] - r["Gat.a"] / 2
    assert drain == pytest.approx(0.34)
    assert pin_figure(lef, "Y", "ANTENNADIFFAREA") == pytest.approx(widths * drain, abs=1e-4)

    # input reaches no diffusion, output no gate
    with pytest.raises(AssertionError):
        pin_figure(lef, "A", "ANTENNADIFFAREA")
    with pytest.raises(AssertionError):
        pin_figure(lef, "Y", "ANTENNAGATEAREA")


# the reader of the kit's antenna reports

def test_a_report_with_no_violation_passes():
    assert violations(FIXTURE, "cdc_demo") == Counter()


def test_a_report_with_one_violation_fails():
    assert violations(CASES / "one_violation.lyrdb", "cdc_demo") == Counter({"Ant.b_Metal2": 1})


def test_a_missing_empty_or_garbled_report_fails():
    cases = {"absent.lyrdb": "no antenna report",
             "empty.lyrdb": "is empty",
             "truncated.lyrdb": "cannot parse the antenna report",
             "not_a_report.lyrdb": "is no KLayout report database",
             "other_deck.lyrdb": "lists no antenna rule, so no antenna check ran",
             "no_items.lyrdb": "has no <items> section",
             "unknown_rule.lyrdb": "holds an item under 'M2.a', which is no rule of the report"}
    for case, message in cases.items():
        with pytest.raises(AntennaError, match=re.escape(message)):
            violations(CASES / case, "cdc_demo")


def test_a_report_of_another_top_cell_fails():
    with pytest.raises(AntennaError, match="checked the top cell cdc_demo, not nokit_top"):
        violations(FIXTURE, "nokit_top")


def draw_gate(path: Path, plate_um: float) -> Path:
    """A gate whose GatPoly runs on to a square plate on field oxide."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for layer, box in (((1, 0), (0.0, 0.0, 1.0, 0.5)), ((5, 0), (0.435, -0.2, 0.565, 0.7)),
                       ((5, 0), (0.0, 0.7, plate_um, 0.7 + plate_um))):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def test_the_kit_deck_finds_a_gate_on_a_large_plate(tmp_path):
    # 25 um2 of GatPoly on field over a 0.065 um2 gate, against Ant.a's ratio of 200
    report = run_deck(draw_gate(tmp_path / "plate.gds", 5.0), "probe", tmp_path / "large")
    assert set(violations(report, "probe")) == {"Ant.a"}

    # 1 um2 is within the ratio
    report = run_deck(draw_gate(tmp_path / "small.gds", 1.0), "probe", tmp_path / "small")
    assert violations(report, "probe") == Counter()
