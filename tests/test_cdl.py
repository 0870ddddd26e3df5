import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from entrysync.cdl import CdlError, build_cdl, check_cdl
from entrysync.netlist import NetlistError, flatten, parse_si, parse_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cdl"


def cell_paths(folder: Path) -> tuple[Path, Path]:
    return folder / f"{folder.name}.sp", folder / "layout.toml"


def case_text(name: str) -> str:
    return (CASES / name).read_text()


# real cells

def test_inverter_builds_and_passes_the_guard():
    text = build_cdl(*cell_paths(ROOT / "cells" / "entrysync_inv_x1"))
    assert text.splitlines()[3:] == [
        ".SUBCKT entrysync_inv_x1 A Y VDD VSS",
        "*.PININFO A:I Y:O VDD:B VSS:B",
        "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u",
        "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u",
        ".ENDS",
    ]
    assert "python -m entrysync.cdl entrysync_inv_x1" in text
    assert "cells/entrysync_inv_x1/entrysync_inv_x1.sp" in text
    assert "Do not edit" in text
    assert len(check_cdl(text, physical_only=False).mos()) == 2


def test_tap_builds_and_passes_the_guard():
    text = build_cdl(*cell_paths(ROOT / "cells" / "entrysync_tap"))
    assert text.splitlines()[3:] == [".SUBCKT entrysync_tap VDD VSS", "*.PININFO VDD:B VSS:B", ".ENDS"]
    assert check_cdl(text, physical_only=True).elements == []


def test_same_input_gives_the_same_bytes():
    for folder in (ROOT / "cells" / "entrysync_inv_x1", CASES / "hier"):
        assert build_cdl(*cell_paths(folder)).encode() == build_cdl(*cell_paths(folder)).encode()


def test_command_line_writes_the_cdl(tmp_path):
    out = tmp_path / "cdl" / "entrysync_inv_x1.cdl"
    run = subprocess.run([sys.executable, "-m", "entrysync.cdl", "entrysync_inv_x1", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == build_cdl(*cell_paths(ROOT / "cells" / "entrysync_inv_x1"))


def test_command_line_error_is_one_line():
    run = subprocess.run([sys.executable, "-m", "entrysync.cdl", "nokit_inv"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1
    assert "nokit_inv" in run.stderr


# guard

@pytest.mark.parametrize("case, physical_only, message", [
    ("x_call.cdl", False, r"X1: an X line"),
    ("r_element.cdl", False, r"element letter R"),
    ("no_device.cdl", False, r"holds no M device"),
    ("physical_device.cdl", True, r"physical-only but holds 1 device"),
    ("physical_ports.cdl", True, r"ports must be exactly VDD VSS, not A VDD VSS"),
    ("unknown_model.cdl", False, r"model nokit_lv_nmos is not one of"),
    ("nopininfo.cdl", False, r"no \*\.PININFO direction for port\(s\) Y"),
    ("bad_number.cdl", False, r":4: MN0: w: '0.7o4u' is not a number"),
])
def test_guard_refuses(case, physical_only, message):
    with pytest.raises(CdlError, match=message):
        check_cdl(case_text(case), physical_only=physical_only)


def test_missing_pininfo_direction_fails_the_build():
    with pytest.raises(CdlError, match=r"nopininfo\.sp: nopininfo: no \*\.PININFO direction for port\(s\) Y"):
        build_cdl(*cell_paths(CASES / "nopininfo"))


def test_undefined_subcircuit_stays_an_x_line_and_fails_the_build():
    folder = CASES / "undefined_sub"
    sp = cell_paths(folder)[0]
    flat = flatten(parse_spice(sp.read_text()), "undefined_sub")
    assert [(e.letter, e.name, e.ref) for e in flat.elements] == [("X", "1", "nosuch_inv")]
    with pytest.raises(CdlError, match=r"X1: an X line"):
        build_cdl(*cell_paths(folder))


# reader

@pytest.mark.parametrize("case, message", [
    ("few_fields.sp", r"few_fields\.sp:5: MN0 has too few fields"),
    ("unterminated.sp", r"unterminated\.sp:2: \.SUBCKT unterminated has no \.ENDS"),
    ("duplicate.sp", r"duplicate\.sp:5: subcircuit duplicate is defined twice"),
    ("outside.sp", r"outside\.sp:2: element line outside a \.SUBCKT"),
])
def test_reader_refuses(case, message):
    with pytest.raises(NetlistError, match=message):
        parse_spice(case_text(case), case)


@pytest.mark.parametrize("case, top, message", [
    ("loop.sp", "loop", r"recursion loop loop -> inner -> loop"),
    ("port_count.sp", "port_count", r":9: X1: 3 nodes for inv, which has 4 ports"),
])
def test_flatten_refuses(case, top, message):
    with pytest.raises(NetlistError, match=message):
        flatten(parse_spice(case_text(case), case), top)


def test_reader_keeps_pininfo_and_fields():
    sub = parse_spice((ROOT / "cells" / "entrysync_inv_x1" / "entrysync_inv_x1.sp").read_text())
    inv = sub["entrysync_inv_x1"]
    assert inv.ports == ["A", "Y", "VDD", "VSS"]
    assert inv.pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    mn0 = inv.elements[0]
    assert (mn0.letter, mn0.name, mn0.nodes, mn0.ref) == ("M", "N0", ["Y", "A", "VSS", "VSS"], "sg13_lv_nmos")
    assert mn0.params == {"w": "0.74u", "l": "0.13u"}


def test_two_level_hierarchy_flattens_with_expected_names():
    flat = flatten(parse_spice(case_text("hier/hier.sp")), "hier")
    assert flat.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert [(d.name, d.nets, d.m) for d in flat.mos()] == [
        ("x1_xa_mn0", ("x1_q", "A", "x1_xa_s", "VSS"), 1),
        ("x1_xa_mn1", ("x1_xa_s", "B", "VSS", "VSS"), 1),
        ("x1_xa_mp0", ("x1_q", "A", "VDD", "VDD"), 1),
        ("x1_xa_mp1", ("x1_q", "B", "VDD", "VDD"), 1),
        ("x1_mn0", ("Y", "x1_q", "VSS", "VSS"), 2),
        ("x1_mp0", ("Y", "x1_q", "VDD", "VDD"), 1),
    ]


def test_hierarchy_builds_one_flat_subcircuit():
    lines = build_cdl(*cell_paths(CASES / "hier")).splitlines()
    assert lines[3:5] == [".SUBCKT hier A B Y VDD VSS", "*.PININFO A:I B:I Y:O VDD:B VSS:B"]
    assert lines[5] == "Mx1_xa_mn0 x1_q A x1_xa_s VSS sg13_lv_nmos m=1 w=0.74u l=0.13u"
    assert lines[9] == "Mx1_mn0 Y x1_q VSS VSS sg13_lv_nmos m=2 w=0.74u l=0.13u"
    assert lines[-1] == ".ENDS"
    assert not any(line.startswith("X") for line in lines)


# numbers

@pytest.mark.parametrize("text", ["0.74u", "740n", "7.4e-7", "740.00n", "0.00074m", "740N"])
def test_si_forms_of_740_nm(text):
    assert parse_si(text) == Decimal("7.4e-7")


def test_si_scale_factors_and_plain_metres():
    assert parse_si("2MEG") == Decimal("2e6")
    assert parse_si("1m") == Decimal("1e-3")  # m is milli in spice
    assert parse_si("0.13") == Decimal("0.13")


def test_si_just_past_a_boundary_is_not_rounded():
    assert parse_si("0.7399u") != parse_si("0.74u")
    text = case_text("hier/hier.sp").replace("w=740.00n", "w=0.7399u")
    flat = flatten(parse_spice(text), "hier")
    assert flat.mos()[0].w_um == pytest.approx(0.7399, abs=1e-12)
    assert flat.mos()[0].w_um != 0.74


@pytest.mark.parametrize("text", ["0.74uu", "abc", "u", "1e", "0.74um", "", "1.2.3n"])
def test_si_garbled_number_fails(text):
    with pytest.raises(NetlistError, match="is not a number"):
        parse_si(text)
