import re
from pathlib import Path

import pytest

from entrysync.char.cells import COMBINATIONAL, CORNERS, LOADS_PF, SLEWS_NS, SPECIFY_LOAD_PF, SPECIFY_SLEW_NS
from entrysync.char.liberty import write_liberty
from entrysync.char.spice import CharError, read_figures, read_points
from entrysync.char.tables import CellTables, point_figures
from entrysync.char.verilog import write_verilog
from entrysync.ngspice import SpiceError

from char_views import hand_run, table

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "build" / "lib" / "entrysync_typ_1p20V_25C.lib"
INV = COMBINATIONAL["entrysync_inv_x1"]
SPECIFY_POINT = SLEWS_NS.index(SPECIFY_SLEW_NS), LOADS_PF.index(SPECIFY_LOAD_PF)


def specify_delays(verilog: str) -> tuple[float, float]:
    m = re.search(r"\(A => Y\) = \(([^,]+), ([^)]+)\);", verilog)
    if m is None:
        raise ValueError("no specify delay from A to Y")
    return float(m.group(1)), float(m.group(2))


def specify_matches(liberty: str, verilog: str) -> bool:
    rise, fall = specify_delays(verilog)
    i, j = SPECIFY_POINT
    return (rise == pytest.approx(table(liberty, "entrysync_inv_x1", "cell_rise")[i][j], rel=1e-5)
            and fall == pytest.approx(table(liberty, "entrysync_inv_x1", "cell_fall")[i][j], rel=1e-5))


def tables_with(rise: float, fall: float) -> CellTables:
    t = CellTables("entrysync_inv_x1", "tt")
    grid = lambda v: [[v + 0.001 * (i * 7 + j) for j in range(7)] for i in range(7)]  # noqa: E731
    t.cell_rise, t.cell_fall = grid(rise), grid(fall)
    t.rise_transition, t.fall_transition = grid(rise / 2), grid(fall / 2)
    t.rise_energy, t.fall_energy = grid(0.004), grid(-0.0003)
    t.rise_capacitance, t.fall_capacitance = 0.0033, 0.0034
    t.leakage = {"!A": 37.0, "A": 78.0}
    return t


# which edge is which

def test_an_inverting_cell_takes_its_first_edge_as_the_fall():
    p = {"in1": 1e-9, "out1": 1.05e-9, "in2": 5e-9, "out2": 5.08e-9, "hi1": 1.04e-9, "lo1": 1.07e-9,
         "lo2": 5.06e-9, "hi2": 5.12e-9, "y1": 0.0, "y2": 1.2, "supply1": -1e-16, "supply2": -3e-15,
         "input1": -4e-15, "input2": 4e-15}
    out = point_figures(p, INV, 1.2, 0.001, 0.0186, {"A": 50.0, "!A": 40.0}, "case")
    assert out["cell_fall"] == pytest.approx(0.05e-9)
    assert out["cell_rise"] == pytest.approx(0.08e-9)
    assert out["fall_transition"] == pytest.approx(0.03e-9)
    assert out["rise_transition"] == pytest.approx(0.06e-9)


def test_an_output_that_does_not_switch_is_an_error():
    p = {"in1": 1e-9, "out1": 1.05e-9, "in2": 5e-9, "out2": 5.08e-9, "hi1": 1.04e-9, "lo1": 1.07e-9,
         "lo2": 5.06e-9, "hi2": 5.12e-9, "y1": 1.2, "y2": 1.2, "supply1": 0.0, "supply2": 0.0,
         "input1": 0.0, "input2": 0.0}
    with pytest.raises(CharError, match="ends at"):
        point_figures(p, INV, 1.2, 0.001, 0.0186, {"A": 50.0, "!A": 40.0}, "case")


def test_the_table_writer_keeps_rise_and_fall_apart():
    text = write_liberty(CORNERS["tt"], {"entrysync_inv_x1": tables_with(0.1, 0.3)},
                         {"entrysync_inv_x1": 7.2576, "entrysync_tap": 1.8144})
    assert table(text, "entrysync_inv_x1", "cell_rise")[0][0] == pytest.approx(0.1)
    assert table(text, "entrysync_inv_x1", "cell_fall")[0][0] == pytest.approx(0.3)
    assert table(text, "entrysync_inv_x1", "rise_transition")[6][6] == pytest.approx(0.05 + 0.048)
    assert table(text, "entrysync_inv_x1", "fall_power")[0][0] == pytest.approx(-0.0003)


def test_a_short_table_is_an_error():
    t = tables_with(0.1, 0.3)
    t.cell_rise = t.cell_rise[:6]
    with pytest.raises(CharError, match="7 by 7"):
        write_liberty(CORNERS["tt"], {"entrysync_inv_x1": t}, {"entrysync_inv_x1": 7.2576})


# ngspice's output

def log_of(points: list[dict[str, float]]) -> str:
    out = []
    for p in points:
        out.append("point 1e-15")
        out += [f"{k} = {v}" for k, v in p.items()]
    return "\n".join(out) + "\n"


def test_points_are_read_in_order():
    log = log_of([{"a": 1.0, "b": 2.0}, {"a": 3.0, "b": 4.0}])
    assert read_points(log, ["a", "b"], 2, "case") == [{"a": 1.0, "b": 2.0}, {"a": 3.0, "b": 4.0}]


def test_garbled_truncated_or_failed_output_is_an_error():
    good = log_of([{"a": 1.0, "b": 2.0}, {"a": 3.0, "b": 4.0}])
    with pytest.raises(SpiceError, match="garbled"):
        read_points(good.replace("= 3.0", "= 3.0x"), ["a", "b"], 2, "case")
    with pytest.raises(CharError, match="of 2 loads"):
        read_points(good.split("point")[0] + "point" + good.split("point")[1], ["a", "b"], 2, "case")
    with pytest.raises(CharError, match="no b"):
        read_points(good.replace("b = 4.0", ""), ["a", "b"], 2, "case")
    with pytest.raises(CharError, match="reports"):
        read_points(good + "meas tran out2 when v(y)=0.6 cross=2 failed!\n", ["a", "b"], 2, "case")
    with pytest.raises(CharError, match="no high"):
        read_figures("low = 1e-12\n", ["low", "high"], "case")


# the built views

def test_each_specify_delay_is_the_table_entry_it_claims():
    liberty = TYPICAL.read_text()
    verilog = (ROOT / "build" / "verilog" / "entrysync_inv_x1.v").read_text()
    assert specify_matches(liberty, verilog)
    rise, fall = specify_delays(verilog)
    assert rise != fall
    swapped = verilog.replace(f"= ({rise:.6g}, {fall:.6g})", f"= ({fall:.6g}, {rise:.6g})")
    assert swapped != verilog
    assert not specify_matches(liberty, swapped)


def test_the_written_verilog_takes_the_point_it_names():
    t = tables_with(0.1, 0.3)
    text = write_verilog("entrysync_inv_x1", t)
    i, j = SPECIFY_POINT
    assert specify_delays(text) == pytest.approx((t.cell_rise[i][j], t.cell_fall[i][j]))
    assert f"input slew {SPECIFY_SLEW_NS} ns and load {SPECIFY_LOAD_PF} pF" in text


def test_energy_and_leakage_agree_with_a_hand_integration(tmp_path):
    log = hand_run(tmp_path, "inv_energy.sp", ROOT / "build" / "extracted" / "entrysync_inv_x1.spice")
    hand = read_figures(log, ["e_fall", "e_rise", "i_high", "i_low"], "hand deck")
    liberty = TYPICAL.read_text()
    rise = table(liberty, "entrysync_inv_x1", "rise_power")[0][0] * 1e-12
    fall = table(liberty, "entrysync_inv_x1", "fall_power")[0][0] * 1e-12
    assert rise + fall == pytest.approx(hand["e_rise"] + hand["e_fall"], rel=0.05)
    assert rise == pytest.approx(hand["e_rise"], rel=0.05)
    assert fall == pytest.approx(hand["e_fall"], abs=0.1 * abs(hand["e_rise"]))
    body = liberty.split("cell (entrysync_inv_x1)")[1]
    leak_low = float(re.search(r'value : (\S+);\s+when : "!A"', body).group(1))
    assert leak_low == pytest.approx(-hand["i_low"] * 1.2 * 1e12, rel=0.02)
