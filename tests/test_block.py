import re
from pathlib import Path

import pytest

from entrysync.block import (BlockError, check, check_synchronisers, instantiated, main, placed_rows, read_netlist,
                             row_cells, write_blackboxes)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["entrysync_inv_x1", "entrysync_tap", "entrysync_dffr_x1", "entrysync_sync2r_x1"]
FINAL = ROOT / "build/block/results/ihp-sg13g2/cdc_demo/base/6_final_all.v"
PLACED = ROOT / "build/block/results/ihp-sg13g2/cdc_demo/base/6_final.def"


def edited(tmp_path: Path, old: str, new: str = "", case: str = "every_cell.v") -> Path:
    """A case with one piece of text changed, written as a case of its own."""
    text = (CASES / case).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def faults(netlist: Path) -> list[str]:
    return check(read_netlist(netlist), instantiated(CASES / "rtl.v"), CELLS)


# the block itself

def test_the_final_netlist_holds_every_row_cell_as_instantiated():
    if not FINAL.is_file():
        pytest.fail(f"{FINAL} is not built; run make block first")
    config = ROOT / "signoff/entrysync.toml"
    assert check(read_netlist(FINAL), instantiated(ROOT / "block/cdc_demo.v"), row_cells(config)) == []


def test_the_final_placement_holds_two_synchronisers_in_adjacent_rows():
    if not PLACED.is_file():
        pytest.fail(f"{PLACED} is not built; run make block first")
    assert check_synchronisers(placed_rows(PLACED, "entrysync_sync2r_x1")) == []


def test_the_row_cells_are_those_of_the_sign_off_configuration():
    assert row_cells(ROOT / "signoff/entrysync.toml") == ["entrysync_inv_x1", "entrysync_tap", "entrysync_dffr_x1",
                                                         "entrysync_sync2r_x1"]


# the check on written netlists

def test_a_netlist_with_every_cell_passes():
    assert faults(CASES / "every_cell.v") == []


def test_a_missing_inverter_fails(tmp_path):
    netlist = edited(tmp_path, " entrysync_inv_x1 reset_inv (.A(rst),\n    .Y(rst_n));\n")
    assert faults(netlist) == ["no instance of the row cell entrysync_inv_x1",
                                       "reset_inv (entrysync_inv_x1) is missing: removed or renamed"]


def test_a_kit_inverter_in_its_place_fails(tmp_path):
    netlist = edited(tmp_path, " entrysync_inv_x1 reset_inv ", " sg13g2_inv_1 reset_inv ")
    assert faults(netlist) == ["no instance of the row cell entrysync_inv_x1",
                                        "the kit cell sg13g2_inv_1 stands where reset_inv was instantiated as entrysync_inv_x1"]


def test_a_renamed_inverter_fails(tmp_path):
    netlist = edited(tmp_path, " reset_inv (", " reset_inv_0 (")
    assert faults(netlist) == ["reset_inv (entrysync_inv_x1) is missing: removed or renamed"]


def test_a_resized_flop_fails(tmp_path):
    netlist = edited(tmp_path, " entrysync_dffr_x1 second ", " entrysync_dffr_x2 second ")
    assert faults(netlist) == ["second, instantiated as entrysync_dffr_x1, is now entrysync_dffr_x2: resized"]


def test_a_missing_synchroniser_fails(tmp_path):
    netlist = edited(tmp_path, " entrysync_sync2r_x1 cross (", " entrysync_dffr_x1 cross (")
    assert faults(netlist) == ["no instance of the row cell entrysync_sync2r_x1",
                               "cross, instantiated as entrysync_sync2r_x1, is now entrysync_dffr_x1: resized"]


def test_a_block_without_a_tap_fails(tmp_path):
    netlist = edited(tmp_path, " entrysync_tap TAP_TAPCELL_ROW_0_0 ();\n")
    assert faults(netlist) == ["no instance of the row cell entrysync_tap"]


def test_escaped_names_and_comments_are_read():
    instances = read_netlist(CASES / "every_cell.v")
    assert instances["count[0]$_DFF_PN0_"] == "sg13g2_dfrbpq_1"
    assert instantiated(CASES / "rtl.v") == {"reset_inv": "entrysync_inv_x1", "first": "entrysync_dffr_x1",
                                              "second": "entrysync_dffr_x1", "cross": "entrysync_sync2r_x1"}


def test_a_missing_empty_truncated_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="no netlist .*absent.v"):
        read_netlist(CASES / "absent.v")
    with pytest.raises(BlockError, match="holds 0 modules, not one"):
        read_netlist(CASES / "empty.v")
    with pytest.raises(BlockError, match="holds 0 modules, not one"):
        text = (CASES / "every_cell.v").read_text()
        (tmp_path / "truncated.v").write_text(text[:text.index("_n));\n sg13g2_buf_2")])
        read_netlist(tmp_path / "truncated.v")
    with pytest.raises(BlockError, match=r"cannot read the statement 'entrysync_inv_x1 reset_inv \(\.A\(rst\)"):
        read_netlist(CASES / "garbled.v")


def test_a_configuration_without_cells_fails(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(BlockError, match="lists no \\[library\\] cells"):
        row_cells(config)


def test_a_block_row_cell_is_left_out(tmp_path):
    config = tmp_path / "bank.toml"
    config.write_text('[library]\ncells = ["a_slice", "a_bank"]\n[[cell]]\nname = "a_bank"\nrow = false\n')
    assert row_cells(config) == ["a_slice"]


# the rows of the synchronisers

def rows(path: Path) -> dict[str, int]:
    return placed_rows(path, "entrysync_sync2r_x1")


def test_four_synchronisers_with_two_in_adjacent_rows_pass():
    assert rows(CASES / "placed.def.txt") == {"cross0": 2, "cross1": 3, "cross2": 6, "cross3": 0}
    assert check_synchronisers(rows(CASES / "placed.def.txt")) == []


def test_three_synchronisers_fail(tmp_path):
    placement = edited(tmp_path, "    - cross2 entrysync_sync2r_x1 + PLACED ( 37920 41580 ) N ;\n",
                       case="placed.def.txt")
    assert check_synchronisers(rows(placement)) == ["the block places 3 entrysync_sync2r_x1, fewer than 4"]


def test_synchronisers_two_rows_apart_or_in_one_row_fail(tmp_path):
    apart = edited(tmp_path, "( 37920 30240 ) FS", "( 37920 34020 ) N", case="placed.def.txt")
    assert check_synchronisers(rows(apart)) == ["no two entrysync_sync2r_x1 sit in adjacent rows (rows 0, 2, 4, 6)"]
    together = edited(tmp_path, "( 37920 30240 ) FS", "( 57920 26460 ) N", case="placed.def.txt")
    assert check_synchronisers(rows(together)) == ["no two entrysync_sync2r_x1 sit in adjacent rows (rows 0, 2, 6)"]


def test_a_missing_truncated_or_garbled_placement_fails(tmp_path):
    with pytest.raises(BlockError, match="no DEF file .*absent.def"):
        rows(CASES / "absent.def")
    with pytest.raises(BlockError, match="holds no ROW"):
        text = (CASES / "placed.def.txt").read_text()
        (tmp_path / "rowless.def").write_text(re.sub(r"^ROW .*\n", "", text, flags=re.M))
        rows(tmp_path / "rowless.def")
    with pytest.raises(BlockError, match="holds no COMPONENTS section that ends"):
        (tmp_path / "truncated.def").write_text(text[:text.index("    - cross2")])
        rows(tmp_path / "truncated.def")
    with pytest.raises(BlockError, match="cannot read the component '- cross1'"):
        rows(edited(tmp_path, "- cross1 entrysync_sync2r_x1 + FIXED ( 37920 30240 ) FS", "- cross1",
                    case="placed.def.txt"))
    with pytest.raises(BlockError, match=r"cross2 \(entrysync_sync2r_x1\) is not placed"):
        rows(edited(tmp_path, "+ PLACED ( 37920 41580 ) N", "+ UNPLACED", case="placed.def.txt"))
    with pytest.raises(BlockError, match=r"cross2 \(entrysync_sync2r_x1\) at y = 41590 stands on no row"):
        rows(edited(tmp_path, "( 37920 41580 )", "( 37920 41590 )", case="placed.def.txt"))


def test_the_check_reads_the_def_beside_the_netlist(tmp_path, capsys):
    config = tmp_path / "toy.toml"
    config.write_text(f"[library]\ncells = {CELLS}\n")
    netlist = tmp_path / "6_final_all.v"
    netlist.write_text((CASES / "every_cell.v").read_text())
    arguments = ["check", str(netlist), "--rtl", str(CASES / "rtl.v"), "--config", str(config)]
    assert main(arguments) == 1
    assert f"no DEF file {tmp_path / '6_final.def'}" in capsys.readouterr().err
    (tmp_path / "6_final.def").write_text((CASES / "placed.def.txt").read_text())
    assert main(arguments) == 0
    assert "4 entrysync_sync2r_x1 in rows 0, 2, 3, 6" in capsys.readouterr().out


# black boxes of the cells without Liberty

def test_only_a_cell_missing_from_the_liberty_gets_a_black_box(tmp_path):
    liberty = tmp_path / "typ.lib"
    liberty.write_text("library (typ) {\n  cell (entrysync_inv_x1) {\n  }\n}\n")
    text = write_blackboxes(["entrysync_inv_x1", "entrysync_dffr_x1"], liberty, ROOT / "cells/entrysync_dffr_x1")
    assert text == ("(* blackbox *)\nmodule entrysync_dffr_x1 (input D, input CLK, input RESET_B, output Q);\n"
                    "endmodule\n")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(BlockError, match="no Liberty file"):
        write_blackboxes(["entrysync_dffr_x1"], tmp_path / "absent.lib", ROOT / "cells/entrysync_dffr_x1")
