from pathlib import Path

import pytest

from entrysync.block import BlockError, check, instantiated, read_netlist, row_cells, write_blackboxes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["entrysync_inv_x1", "entrysync_tap", "entrysync_dffr_x1"]
FINAL = ROOT / "build/block/results/ihp-sg13g2/cdc_demo/base/6_final_all.v"


def edited(tmp_path: Path, old: str, new: str = "") -> Path:
    """every_cell.v with one piece of text changed, written as a case of its own."""
    text = (CASES / "every_cell.v").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "case.v"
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


def test_the_row_cells_are_those_of_the_sign_off_configuration():
    assert row_cells(ROOT / "signoff/entrysync.toml") == CELLS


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


def test_a_block_without_a_tap_fails(tmp_path):
    netlist = edited(tmp_path, " entrysync_tap TAP_TAPCELL_ROW_0_0 ();\n")
    assert faults(netlist) == ["no instance of the row cell entrysync_tap"]


def test_escaped_names_and_comments_are_read():
    instances = read_netlist(CASES / "every_cell.v")
    assert instances["count[0]$_DFF_PN0_"] == "sg13g2_dfrbpq_1"
    assert instantiated(CASES / "rtl.v") == {"reset_inv": "entrysync_inv_x1", "first": "entrysync_dffr_x1",
                                              "second": "entrysync_dffr_x1"}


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
