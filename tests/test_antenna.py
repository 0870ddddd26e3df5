import re
from pathlib import Path

import pytest

from entrysync.cdl import check_cdl
from entrysync.layout.grid import build_grid
from entrysync.rules import load_rules
from entrysync.template import load_template

ROOT = Path(__file__).resolve().parent.parent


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
