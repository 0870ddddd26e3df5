import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from entrysync.cdl import CdlError, build_cdl, check_cdl
from entrysync.netlist import NetlistError, flatten, parse_si, parse_spice, read_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cdl"
INCLUDE_ERRORS = CASES / "include_errors"


def cell_paths(folder: Path) -> tuple[Path, Path]:
    return folder / f"{folder.name}.sp", folder / "layout.toml"


def case_text(name: str) -> str:
    return (CASES / name).read_text()


def read_case(path: Path, root: Path = ROOT):
    return read_spice(path.read_text(), path, root)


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


def test_sync2r_reads_the_flop_and_flattens_to_58_devices():
    text = build_cdl(*cell_paths(ROOT / "cells" / "entrysync_sync2r_x1"))
    lines = text.splitlines()
    assert lines[1] == ("* from cells/entrysync_sync2r_x1/entrysync_sync2r_x1.sp, "
                        "cells/entrysync_dffr_x1/entrysync_dffr_x1.sp and "
                        "cells/entrysync_sync2r_x1/layout.toml.")
    assert lines[3:5] == [".SUBCKT entrysync_sync2r_x1 D CLK RESET_B Q VDD VSS",
                          "*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B"]
    assert not any(line.startswith("X") for line in lines)
    devices = {d.name: d for d in check_cdl(text, physical_only=False).mos()}
    assert len(devices) == 58
    assert sum(name.startswith("x1_") for name in devices) == 29
    assert sum(name.startswith("x2_") for name in devices) == 29
    assert {"q1", "x1_ma", "x2_ma"} <= {net for d in devices.values() for net in d.nets}

    # q1 runs from the first stage's output to the second stage's data input
    assert devices["x1_mn17"].d == "q1" and devices["x1_mp10"].d == "q1"
    assert devices["x2_mn1"].g == "q1" and devices["x2_mp1"].g == "q1"
    assert devices["x2_mn17"].d == "Q"


def test_sync2r_bytes_do_not_depend_on_the_folder(monkeypatch):
    expected = build_cdl(*cell_paths(ROOT / "cells" / "entrysync_sync2r_x1"))
    monkeypatch.chdir(ROOT / "cells" / "entrysync_dffr_x1")
    relative = Path("..") / "entrysync_sync2r_x1"
    assert build_cdl(*cell_paths(relative)) == expected


# include

def test_include_reads_nested_files_relative_to_the_including_file():
    subckts, sources = read_case(CASES / "include" / "include.sp")
    assert sorted(subckts) == ["include", "inv", "nand"]
    assert sources == ["tests/cases/cdl/include/include.sp", "tests/cases/cdl/include/parts/nand.sp",
                       "tests/cases/cdl/include/parts/inv.sp"]
    assert subckts["inv"].source == "tests/cases/cdl/include/parts/inv.sp"


def test_include_builds_one_flat_subcircuit_naming_every_source():
    lines = build_cdl(*cell_paths(CASES / "include")).splitlines()
    assert lines[1] == ("* from tests/cases/cdl/include/include.sp, tests/cases/cdl/include/parts/nand.sp, "
                        "tests/cases/cdl/include/parts/inv.sp and tests/cases/cdl/include/layout.toml.")
    assert lines[3:] == [
        ".SUBCKT include A B Y VDD VSS",
        "*.PININFO A:I B:I Y:O VDD:B VSS:B",
        "Mx1_mn0 n A x1_s VSS sg13_lv_nmos m=1 w=0.74u l=0.13u",
        "Mx1_mn1 x1_s B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u",
        "Mx1_mp0 n A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u",
        "Mx1_mp1 n B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u",
        "Mx2_mn0 Y n VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u",
        "Mx2_mp0 Y n VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u",
        ".ENDS",
    ]


@pytest.mark.parametrize("case, message", [
    ("missing.sp", r"include_errors/missing\.sp:2: cannot read the included file nosuch\.sp "
                   r"\(tests/cases/cdl/include_errors/nosuch\.sp\): No such file"),
    ("loop.sp", r"include_errors/loop_back\.sp:2: include loop tests/cases/cdl/include_errors/loop\.sp -> "
                r"tests/cases/cdl/include_errors/loop_back\.sp -> tests/cases/cdl/include_errors/loop\.sp$"),
    ("defined_here_first.sp", r"include/parts/inv\.sp:2: subcircuit inv is defined twice "
                              r"\(first at tests/cases/cdl/include_errors/defined_here_first\.sp:2\)"),
    ("defined_included_first.sp", r"include_errors/defined_included_first\.sp:3: subcircuit inv is defined "
                                  r"twice \(first at tests/cases/cdl/include/parts/inv\.sp:2\)"),
    ("included_twice.sp", r"included_twice\.sp:3: \.\./include/parts/inv\.sp is included a second time "
                          r"\(first at tests/cases/cdl/include_errors/included_twice\.sp:2\)"),
    ("no_path.sp", r"no_path\.sp:2: \.include without a path"),
    ("extra_fields.sp", r"extra_fields\.sp:2: \.include takes one path; found 2 fields"),
    ("inside.sp", r"inside\.sp:4: \.include inside \.SUBCKT inside"),
])
def test_include_refuses(case, message):
    with pytest.raises(NetlistError, match=message):
        read_case(INCLUDE_ERRORS / case)


def test_include_outside_the_root_fails():
    message = r"outside\.sp:2: included file \.\./include/parts/inv\.sp is outside "
    with pytest.raises(NetlistError, match=message):
        read_case(INCLUDE_ERRORS / "outside.sp", root=INCLUDE_ERRORS)


def test_included_device_is_reported_at_its_own_file_and_line():
    subckts, _ = read_case(INCLUDE_ERRORS / "bad_number.sp")
    message = r"include_errors/bad_inv\.sp:4: Mx1_mn0: w: '0\.7o4u' is not a number"
    with pytest.raises(NetlistError, match=message):
        flatten(subckts, "bad_number").mos()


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
    ("include.cdl", False, r":2: \.include is not supported"),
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
