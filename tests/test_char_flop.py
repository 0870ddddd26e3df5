import re
from dataclasses import replace
from pathlib import Path

import pytest

from entrysync.char import constraint as constraint_module
from entrysync.char import flop as flop_module
from entrysync.char.bisect import least_passing
from entrysync.char.cells import (CONSTRAINT_SLEWS_NS, CORNERS, FLOP_LOADS_PF, FLOP_SLEWS_NS, LOADS_PF, PULSE_SLEWS_NS,
                                  SEQUENTIAL, SLEWS_NS, SPECIFY_LOAD_PF, SPECIFY_PULSE_SLEW_NS, SPECIFY_SLEW_NS,
                                  Sequential)
from entrysync.char.__main__ import main
from entrysync.char.constraint import (KINDS, PULSES, ConstraintTable, PulseWidth, constraint_deck, constraint_sources,
                                       limit_time, observed_node, passes, pulse_end, pulse_passes, ramp_s,
                                       read_point, seed, timing)
from entrysync.char.flop import (CLEARS, SEQUENCE, check_cell, leakage_deck, leakage_figures, leakage_ns,
                                 leakage_states, point_figures, schedule, sequence, window_ns)
from entrysync.char.liberty import states, write_liberty
from entrysync.char.sequential import FlopTables
from entrysync.char.spice import CharError
from entrysync.char.verilog import write_verilog
from entrysync.ngspice import Session, SpiceError
from entrysync.ngspice import figure as read_figure

from char_views import block, cell_body, hand_run, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = ROOT / "build" / "lib" / "entrysync_typ_1p20V_25C.lib"
VERILOG = ROOT / "build" / "verilog" / "entrysync_dffr_x1.v"
NETLIST = ROOT / "build" / "extracted" / "entrysync_dffr_x1.spice"
FLOP = "entrysync_dffr_x1"
DFFR = SEQUENTIAL[FLOP]
SYNC = "entrysync_sync2r_x1"
SYNC2R = SEQUENTIAL[SYNC]
KIND = {k.name: k for k in KINDS}
VDD = 1.2


def timing_group(text: str, pin: str, related: str, timing_type: str, cell: str = FLOP) -> str:
    body = block(cell_body(text, cell), f"pin ({pin})")
    for part in body.split("timing () {")[1:]:
        if f'related_pin : "{related}";' in part and f"timing_type : {timing_type};" in part:
            return block("timing () {" + part, "timing ()")
    raise ValueError(f"no {timing_type} timing of {pin} to {related}")


def entry(text: str, pin: str, related: str, timing_type: str, table: str, cell: str = FLOP) -> list[list[float]]:
    return values(block(timing_group(text, pin, related, timing_type, cell), f"{table} ("))


# Verilog, read as the file holds it

SPECIFY = {
    "clock_rise": r"\(posedge CLK => \(Q \+: D\)\) = \(([^,]+), [^)]+\);",
    "clock_fall": r"\(posedge CLK => \(Q \+: D\)\) = \([^,]+, ([^)]+)\);",
    "clear": r"\(negedge RESET_B => \(Q \+: 1'b0\)\) = \(([^)]+)\);",
    "setup_rise": r"\$setup\(posedge D, posedge CLK, ([^)]+)\);",
    "setup_fall": r"\$setup\(negedge D, posedge CLK, ([^)]+)\);",
    "hold_rise": r"\$hold\(posedge CLK, posedge D, ([^)]+)\);",
    "hold_fall": r"\$hold\(posedge CLK, negedge D, ([^)]+)\);",
    "recovery": r"\$recovery\(posedge RESET_B, posedge CLK, ([^)]+)\);",
    "removal": r"\$removal\(posedge RESET_B, posedge CLK, ([^)]+)\);",
    "clock_high": r"\$width\(posedge CLK, ([^)]+)\);",
    "clock_low": r"\$width\(negedge CLK, ([^)]+)\);",
    "clear_low": r"\$width\(negedge RESET_B, ([^)]+)\);",
}


def specify_values(verilog: str) -> dict[str, float]:
    out = {}
    for name, pattern in SPECIFY.items():
        m = re.search(pattern, verilog)
        if m is None:
            raise ValueError(f"the specify block has no {name}")
        out[name] = float(m.group(1))
    return out


# the specify block's entries, as indices into the flop's grids
DELAY_POINT = FLOP_SLEWS_NS.index(SPECIFY_SLEW_NS), FLOP_LOADS_PF.index(SPECIFY_LOAD_PF)
CHECK_POINT = CONSTRAINT_SLEWS_NS.index(SPECIFY_SLEW_NS)
PULSE_POINT = PULSE_SLEWS_NS.index(SPECIFY_PULSE_SLEW_NS)


def claimed(liberty: str, cell: str = FLOP) -> dict[str, float]:
    """Each specify figure's entry in the Liberty: delays at the specify point, checks at its slew
    on both axes, pulse widths at theirs."""
    i, j = DELAY_POINT
    k = m = CHECK_POINT
    n = PULSE_POINT
    rising = timing_group(liberty, "Q", "CLK", "rising_edge", cell)
    return {
        "clock_rise": values(block(rising, "cell_rise ("))[i][j],
        "clock_fall": values(block(rising, "cell_fall ("))[i][j],
        "clear": values(block(timing_group(liberty, "Q", "RESET_B", "clear", cell), "cell_fall ("))[i][j],
        "setup_rise": entry(liberty, "D", "CLK", "setup_rising", "rise_constraint", cell)[k][m],
        "setup_fall": entry(liberty, "D", "CLK", "setup_rising", "fall_constraint", cell)[k][m],
        "hold_rise": entry(liberty, "D", "CLK", "hold_rising", "rise_constraint", cell)[k][m],
        "hold_fall": entry(liberty, "D", "CLK", "hold_rising", "fall_constraint", cell)[k][m],
        "recovery": entry(liberty, "RESET_B", "CLK", "recovery_rising", "rise_constraint", cell)[k][m],
        "removal": entry(liberty, "RESET_B", "CLK", "removal_rising", "rise_constraint", cell)[k][m],
        "clock_high": entry(liberty, "CLK", "CLK", "min_pulse_width", "rise_constraint", cell)[0][n],
        "clock_low": entry(liberty, "CLK", "CLK", "min_pulse_width", "fall_constraint", cell)[0][n],
        "clear_low": entry(liberty, "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", cell)[0][n],
    }


def mismatches(liberty: str, verilog: str, cell: str = FLOP) -> list[str]:
    stated, wanted = specify_values(verilog), claimed(liberty, cell)
    return [name for name in SPECIFY if stated[name] != pytest.approx(wanted[name], rel=1e-5, abs=1e-9)]


# tables made up for the writers

def grid(base: float, rows: int = len(FLOP_SLEWS_NS), columns: int = len(FLOP_LOADS_PF)) -> list[list[float]]:
    return [[base + 0.001 * (i * columns + j) for j in range(columns)] for i in range(rows)]


def flop_tables() -> FlopTables:
    slews, size = len(FLOP_SLEWS_NS), len(CONSTRAINT_SLEWS_NS)
    t = FlopTables(FLOP, "tt")
    t.cell_rise, t.cell_fall = grid(0.3), grid(0.4)
    t.rise_transition, t.fall_transition = grid(0.05), grid(0.03)
    t.clear_fall, t.clear_transition = grid(0.5), grid(0.02)
    t.rise_energy, t.fall_energy, t.clear_energy = grid(0.03), grid(0.027), grid(0.088)
    t.clock_energy = {"rise": [0.001] * slews, "fall": [0.002] * slews}
    t.data_energy = {"!CLK&RESET_B": {"rise": [0.04] * slews, "fall": [0.05] * slews},
                     "CLK&RESET_B": {"rise": [0.003] * slews, "fall": [0.004] * slews}}
    t.capacitance = {"data": (0.0037, 0.0038), "clock": (0.0115, 0.0114), "clear": (0.0056, 0.0057)}
    t.leakage = {"!RESET_B": 579.0, "RESET_B&!Q": 652.0, "RESET_B&Q": 687.0}
    for n, kind in enumerate(KINDS):
        t.constraints[kind.name] = [[0.1 * (n + 1) + 0.01 * i + 0.001 * j for j in range(size)] for i in range(size)]
    t.pulses = {name: [base + 0.002 * k for k in range(len(PULSE_SLEWS_NS))]
                for name, base in (("clock_high", 0.14), ("clock_low", 0.19), ("clear_low", 0.13))}
    return t


def written() -> tuple[str, str]:
    t = flop_tables()
    return write_liberty(CORNERS["tt"], {FLOP: t}, {FLOP: 52.6176}), write_verilog(FLOP, t)


# the push-out limit

def test_a_point_passes_only_with_q_past_half_swing_at_the_push_out_limit():
    early = {"qlimit": 0.601, "qlow": 0.601, "qhigh": 1.2, "qpeak": 1.2, "qend": 1.2}
    assert passes(early, 0, 1, VDD)
    assert not passes(dict(early, qlimit=0.599), 0, 1, VDD)
    falling = {"qlimit": 0.599, "qlow": 0.0, "qhigh": 0.599, "qpeak": 1.2, "qend": 0.0}
    assert passes(falling, 1, 0, VDD)
    assert not passes(dict(falling, qlimit=0.601), 1, 0, VDD)
    assert limit_time(3e-9, 100e-12) == pytest.approx(3e-9 + 110e-12)


def test_a_point_that_does_not_settle_or_falls_back_fails():
    good = {"qlimit": 0.7, "qlow": 0.65, "qhigh": 1.2, "qpeak": 1.2, "qend": 1.2}
    assert not passes(dict(good, qend=1.07), 0, 1, VDD)
    assert passes(dict(good, qend=1.09), 0, 1, VDD)
    assert not passes(dict(good, qlow=0.59), 0, 1, VDD)


def test_a_q_that_must_stand_low_may_glitch_short_of_half_swing_and_must_settle():
    still = {"qlimit": 0.0, "qlow": 0.0, "qhigh": 0.119, "qpeak": 0.599, "qend": 0.0}
    assert passes(still, 0, 0, VDD)
    assert not passes(dict(still, qpeak=0.601), 0, 0, VDD)
    assert not passes(dict(still, qhigh=0.121), 0, 0, VDD)


def fake_flop(folder: Path, delay_ps: float) -> Path:
    text = (CASES / "fake_flop.spice").read_text().replace("td=100p", f"td={delay_ps}p")
    path = folder / "fake_flop.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("delay_ps, stores", [(109.6, True), (110.4, False)])
def test_a_q_edge_just_before_or_just_after_the_limit_passes_or_fails_in_ngspice(tmp_path, delay_ps, stores):
    cell = Sequential("D", "CLK", "RESET_B", "Q", "Q", ("sa", "sb"))
    netlist = fake_flop(tmp_path, delay_ps)
    table = ConstraintTable("fake_flop", cell, KIND["setup_rise"], CORNERS["tt"], netlist, tmp_path / "run")
    ramp = ramp_s(SLEWS_NS[0])
    with Session(tmp_path / "run", constraint_deck("fake_flop", cell, KIND["setup_rise"], CORNERS["tt"], netlist)) as s:
        assert table.nominal(s, ramp) == pytest.approx(delay_ps * 1e-12, abs=0.05e-12)
        assert table.point(s, 50.0, ramp, ramp, 100e-12, "fake") is stores


# the resolution and the bracket

def test_the_search_stops_at_the_resolution_and_not_before():
    # the seed fails and one step up passes; 8 ps then takes three halvings to 1 ps, 8.01 ps four
    value, runs = least_passing(lambda x: x >= 1.1, 0.0, 8.0, "stub")
    assert runs == 5 and 1.1 <= value <= 1.1 + 1.0
    value, runs = least_passing(lambda x: x >= 1.1, 0.0, 8.01, "stub")
    assert runs == 6 and 1.1 <= value <= 1.1 + 1.0


def test_a_threshold_just_inside_or_just_past_the_first_step():
    value, runs = least_passing(lambda x: x >= 8.0, 0.0, 8.0, "stub")
    assert value == 8.0 and runs == 5
    # 8 ps fails, so the step doubles to 16 ps, and 8 to 16 ps is halved
    value, runs = least_passing(lambda x: x >= 8.01, 0.0, 8.0, "stub")
    assert 8.01 <= value <= 9.01 and runs == 6
    # the seed and -8 ps pass, so the search goes down to -16 ps
    value, runs = least_passing(lambda x: x >= -8.5, 0.0, 8.0, "stub")
    assert -8.5 <= value <= -7.5 and runs == 6


def test_a_threshold_past_every_widening_or_below_the_floor_is_an_error():
    # twelve doublings of 8 ps reach 32,768 ps above the seed
    value, _ = least_passing(lambda x: x >= 32000.0, 0.0, 8.0, "stub")
    assert 32000.0 <= value <= 32001.0
    with pytest.raises(CharError, match="stub: no threshold between 0 and 32768 ps"):
        least_passing(lambda x: x >= 33000.0, 0.0, 8.0, "stub")
    with pytest.raises(CharError, match="stub: no threshold between -32768 and 0 ps"):
        least_passing(lambda x: x >= -33000.0, 0.0, 8.0, "stub")
    with pytest.raises(CharError, match="stub: 2 ps passes, and nothing shorter can be run"):
        least_passing(lambda x: x >= 1.0, 20.0, 8.0, "stub", floor_ps=2.0)


def test_each_entry_takes_its_seed_and_step_from_the_entries_found_before_it():
    assert seed({}, 0, 0) == (0.0, 256.0)
    assert seed({(0, 0): 200.0}, 0, 1) == (200.0, 8.0)
    assert seed({(0, 0): 200.0}, 1, 0) == (200.0, 8.0)
    # the line through the two before it in its row or column, at the grid's slews
    slews = (0.0, 0.1, 0.3)
    assert seed({(0, 0): 200.0, (0, 1): 210.0}, 0, 2, slews) == (pytest.approx(230.0), 4.0)
    assert seed({(0, 0): 200.0, (1, 0): 190.0}, 2, 0, slews) == (pytest.approx(170.0), 4.0)
    found = {(0, 0): 200.0, (0, 1): 230.0, (1, 0): 170.0}
    assert seed(found, 1, 1) == (200.0, 2.0)


def test_each_pulse_width_takes_its_seed_from_the_widths_before_it(monkeypatch, tmp_path):
    monkeypatch.setattr(constraint_module, "Session", StubSession)
    monkeypatch.setattr(constraint_module, "pulse_deck", lambda *args: "")
    run = PulseWidth(FLOP, DFFR, PULSES[0], CORNERS["tt"], tmp_path, tmp_path, (0.0, 0.1, 0.3))
    calls = []
    widths = {0.0: 150.0, 0.1: 160.0, 0.3: 200.0}
    monkeypatch.setattr(run, "width", lambda session, slew, seed_ps, step: calls.append((slew, seed_ps, step))
                        or widths[slew])
    assert run.run() == [150.0, 160.0, 200.0]
    # none for the first, the one before for the second, the line through two for the rest
    assert calls == [(0.0, None, 128.0), (0.1, 150.0, 8.0), (0.3, pytest.approx(180.0), 4.0)]


def test_the_first_pulse_width_is_sought_from_257_ps_beyond_its_ramp(monkeypatch, tmp_path):
    run = PulseWidth(FLOP, DFFR, PULSES[0], CORNERS["tt"], tmp_path, tmp_path)
    tried = []
    monkeypatch.setattr(run, "nominal", lambda session, ramp: [200e-12, 200e-12])
    monkeypatch.setattr(run, "point", lambda session, width, ramp, nominals: tried.append(width) or width >= 100.0)
    assert 100.0 <= run.width(None, 0.0186, None, 128.0) <= 101.0
    assert tried[0] == pytest.approx(ramp_s(0.0186) * 1e12 + 257.0)


class StubSession:
    def __init__(self, *args):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def test_a_bracket_that_does_not_straddle_names_cell_arc_corner_and_point(monkeypatch, tmp_path):
    monkeypatch.setattr(constraint_module, "Session", StubSession)
    monkeypatch.setattr(constraint_module, "constraint_deck", lambda *args: "")
    table = ConstraintTable(FLOP, DFFR, KIND["hold_fall"], CORNERS["ss"], tmp_path / "none", tmp_path)
    monkeypatch.setattr(table, "nominal", lambda session, ramp: 200e-12)
    # the first entry lies at 40 ps, the next one 40,000 ps further: past every doubling of its step
    monkeypatch.setattr(table, "point", lambda session, x, related, constrained, nominal, where:
                        x >= (40.0 if constrained == ramp_s(CONSTRAINT_SLEWS_NS[0]) else 40040.0))
    with pytest.raises(CharError) as error:
        table.run()
    text = str(error.value)
    assert all(word in text for word in (FLOP, "at ss", "hold_fall", "CLK slew 0.002 ns", "D slew 0.0186 ns",
                                         "no threshold between"))


# which is the greater or the worse

def test_the_end_of_the_edges_is_the_later_of_the_clock_and_the_constrained_pin():
    slow_clock = timing(KIND["setup_rise"], 10e-12, 400e-12, 30e-12)
    assert slow_clock.end_of_edges == pytest.approx(slow_clock.clock + 200e-12)
    slow_data = timing(KIND["hold_rise"], 10e-12, 30e-12, 400e-12)
    assert slow_data.end_of_edges == pytest.approx(slow_data.constrained + 200e-12)


def test_a_pulse_run_lasts_for_the_slower_instance():
    assert pulse_end(100e-12, 31e-12, [100e-12, 300e-12]) == pulse_end(100e-12, 31e-12, [300e-12, 100e-12])
    assert pulse_end(100e-12, 31e-12, [100e-12, 300e-12]) > pulse_end(100e-12, 31e-12, [100e-12, 200e-12])


@pytest.mark.parametrize("failing", [1, 2])
def test_a_pulse_passes_only_when_both_instances_store(failing):
    stored = {"qlimit": 0.7, "qlow": 0.7, "qhigh": 1.2, "qpeak": 1.2, "qend": 1.2}
    cleared = {"qlimit": 0.5, "qlow": 0.0, "qhigh": 0.5, "qpeak": 1.2, "qend": 0.0}
    pulse = {p.name: p for p in PULSES}["clock_high"]
    figures = {f"{name}1": value for name, value in stored.items()} | {f"{name}2": value for name, value in cleared.items()}
    assert pulse_passes(figures, pulse, VDD)
    figures[f"qend{failing}"] = 0.6
    assert not pulse_passes(figures, pulse, VDD)


def sequence_point(clears: dict[str, float], vdd: float = VDD) -> dict[str, float]:
    """A transient through SEQUENCE with Q at its rail after each window, edges 100 ps after each
    input's 50 % point and the given clear delays."""
    p = {}
    slew = SLEWS_NS[0]
    ramp = slew / 0.6
    for k, (w, start, _, q_before) in enumerate(schedule(slew, 1)):
        p[f"q{k}"], p[f"e{k}"], p[f"c{k}"] = w.q * vdd, -1e-14, -4e-15 if w.level else 4e-15
        if w.q != q_before:
            delay = clears.get(w.name, 100e-12)
            p[f"t{k}"] = (start + ramp / 2) * 1e-9 + delay
            p[f"a{k}"], p[f"b{k}"] = p[f"t{k}"] - 20e-12, p[f"t{k}"] + 20e-12
    return p


LEAK = {"!RESET_B": 500.0, "RESET_B&!Q": 600.0, "RESET_B&Q": 700.0}


@pytest.mark.parametrize("slowest", CLEARS)
def test_the_clear_takes_its_slowest_side_state(slowest):
    delays = {name: 150e-12 + 10e-12 * k for k, name in enumerate(CLEARS)}
    top = max(delays, key=delays.get)
    delays[slowest], delays[top] = delays[top], delays[slowest]
    out = point_figures(sequence_point(delays), VDD, LOADS_PF[0], SLEWS_NS[0], LEAK, 1, "case")
    assert out["clear.delay"] == pytest.approx(max(delays.values()))
    assert CLEARS[int(out["clear.state"])] == slowest


def test_the_windows_follow_the_flop_function():
    levels, q = {"data": 0, "clock": 0, "clear": 0}, 0
    for w in SEQUENCE:
        rising_clock = w.pin == "clock" and w.level == 1
        levels[w.pin] = w.level
        if not levels["clear"]:
            q = 0
        elif rising_clock:
            q = levels["data"]
        assert w.q == q, w


def stage_levels(windows: tuple, stages: int) -> list[list[int]]:
    """Each stage's level after each window, by the function of flops in series."""
    levels, held, out = {"data": 0, "clock": 0, "clear": 0}, [0] * stages, []
    for w in windows:
        levels[w.pin] = w.level
        if not levels["clear"]:
            held = [0] * stages
        elif w.pin == "clock" and w.level:
            held = [levels["data"]] + held[:-1]
        out.append(held)
    return out


@pytest.mark.parametrize("stages", [1, 2, 3])
def test_the_windows_follow_the_function_of_flops_in_series(stages):
    windows = sequence(stages)
    assert [w.q for w in windows] == [held[-1] for held in stage_levels(windows, stages)]
    assert [w.name for w in windows if w.name] == [w.name for w in SEQUENCE if w.name]
    assert (windows == SEQUENCE) is (stages == 1)


def test_the_two_stage_sequence_moves_q_only_on_the_second_edge():
    windows = sequence(2)
    held = stage_levels(windows, 2)
    rises = [k for k, w in enumerate(windows) if w.pin == "clock" and w.level]
    moving = [k for k in rises if windows[k].q != windows[k - 1].q]
    assert {"clock_q_rise", "clock_q_fall"} <= {windows[k].name for k in moving}
    for k in moving:
        before = max(r for r in rises if r < k)
        assert windows[before].q == windows[before - 1].q
        assert held[before][0] == windows[k].q
        assert all(w.pin == "clock" for w in windows[before:k])
    assert len(windows) == len(SEQUENCE) + 2 * len(moving)


def test_a_sequence_that_does_not_follow_its_stages_is_an_error(monkeypatch):
    assert len(schedule(SLEWS_NS[0], 1)) == len(SEQUENCE)
    monkeypatch.setattr(flop_module, "sequence", lambda stages: SEQUENCE)
    with pytest.raises(CharError, match=r"window 2 \(clock_q_rise\) leaves Q at 1, where 2 stages give 0"):
        schedule(SLEWS_NS[0], 2)


def test_the_leakage_state_with_q_high_clocks_every_stage():
    assert leakage_states(1)[2][1] == ((0.1, "clear", 1), (0.4, "data", 1), (0.8, "clock", 1), (1.6, "clock", 0))
    for stages in (1, 2, 3):
        when, edges, q = leakage_states(stages)[2]
        rises = [start for start, pin, level in edges if pin == "clock" and level]
        data = [start for start, pin, level in edges if pin == "data"]
        assert when == "RESET_B&Q" and q == 1
        assert len(rises) == stages and min(rises) > max(data)
        assert leakage_ns(stages) > max(start for start, _, _ in edges) + 8.0


def test_a_two_stage_cell_is_judged_at_its_first_stage_in_every_deck(tmp_path):
    assert observed_node(DFFR) == "q" and observed_node(SYNC2R) == "x1.q1"
    pulse = PULSES[0]
    assert PulseWidth(SYNC, SYNC2R, pulse, CORNERS["tt"], tmp_path, tmp_path).nodes == {1: "x1.q1", 2: "x2.q1"}
    assert PulseWidth(FLOP, DFFR, pulse, CORNERS["tt"], tmp_path, tmp_path).nodes == {1: "q1", 2: "q2"}


def test_a_window_whose_q_does_not_settle_is_an_error():
    p = sequence_point({})
    p["q3"] = 0.5
    with pytest.raises(CharError, match="Q ends window 3"):
        point_figures(p, VDD, LOADS_PF[0], SLEWS_NS[0], LEAK, 1, "case")


def test_a_leakage_state_that_the_operating_point_lost_is_an_error():
    p = {"supply1": -4e-10, "inputs1": 0.0, "q1": 0.0, "high1": 0.0, "low1": 1.2,
         "supply2": -5e-10, "inputs2": -1e-12, "q2": 0.0, "high2": 0.0, "low2": 1.2,
         "supply3": -5.5e-10, "inputs3": -1e-12, "q3": 1.2, "high3": 1.2, "low3": 0.0}
    every, supply = leakage_figures(p, VDD, "case")
    assert supply["RESET_B&Q"] == pytest.approx(5.5e-10 * 1.2e12)
    assert every["RESET_B&Q"] == pytest.approx((5.5e-10 + 1e-12) * 1.2e12)
    with pytest.raises(CharError, match="state RESET_B&Q has Q at 0.000 V"):
        leakage_figures(dict(p, q3=0.0, high3=0.0, low3=1.2), VDD, "case")
    with pytest.raises(CharError, match="state RESET_B&!Q has Q at 0.000 V and its latch 1.200 V apart"):
        leakage_figures(dict(p, high2=1.2, low2=0.0), VDD, "case")


# missing and garbled inputs

def test_a_flop_without_its_extracted_netlist_is_an_error(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / f"{FLOP}.lef").write_text("MACRO entrysync_dffr_x1\n  SIZE 13.92 BY 3.78 ;\n")
    assert main(["tt", FLOP, "--out", str(tmp_path / "lib")]) == 1
    assert f"build/extracted/{FLOP}.spice is missing" in capsys.readouterr().err


SYNC_LINES = [f".subckt {SYNC} D CLK RESET_B Q VDD VSS",
              "* q1 x2_sa x2_sb",
              "Xx1_mn17 q1 x1_sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
              "Xx2_mn10 x2_sa x2_sb VSS VSS sg13_lv_nmos",
              "+ w=0.96u l=0.13u",
              "Cw0 q1 VSS 1.2e-16",
              ".ends"]


def test_a_cell_of_no_stage_or_without_its_judged_net_is_refused(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join(SYNC_LINES) + "\n")
    check_cell(SYNC, SYNC2R, netlist)
    check_cell(SYNC, replace(SYNC2R, stages=1, observed="Q"), netlist)
    with pytest.raises(CharError, match=f"{SYNC}: 0 stages; a sequential cell has at least one"):
        check_cell(SYNC, replace(SYNC2R, stages=0), netlist)
    with pytest.raises(CharError, match="0 stages"):
        sequence(0)
    with pytest.raises(CharError, match=f"{SYNC}: a cell of one stage is judged at its output Q, not at q1"):
        check_cell(SYNC, replace(SYNC2R, stages=1), netlist)
    with pytest.raises(CharError, match=f"{SYNC}: a cell of 2 stages is judged at its first stage's output"):
        check_cell(SYNC, replace(SYNC2R, observed="Q"), netlist)

    # a net named only in a comment or a parameter does not count
    netlist.write_text("\n".join(SYNC_LINES).replace("Cw0 q1", "Cw0 q1x").replace("mn17 q1", "mn17 l=q1") + "\n")
    judged = f"{SYNC}: the net q1, where the constraints are judged, is not in {netlist}"
    with pytest.raises(CharError, match=re.escape(judged)):
        check_cell(SYNC, SYNC2R, netlist)
    netlist.write_text("\n".join(SYNC_LINES).replace("x2_sa x2_sb VSS", "x2_sa x2_sbb VSS") + "\n")
    with pytest.raises(CharError, match="the net x2_sb, of the latch that holds Q, is not in"):
        check_cell(SYNC, SYNC2R, netlist)
    netlist.write_text("\n".join(SYNC_LINES).replace(SYNC, FLOP) + "\n")
    with pytest.raises(CharError, match=re.escape(f"{netlist} holds no .subckt {SYNC}")):
        check_cell(SYNC, SYNC2R, netlist)


def test_node_voltages_that_do_not_read_are_an_error(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(f".subckt {FLOP} D CLK RESET_B Q VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="wrnodev wrote no node voltage"):
        leakage_deck(FLOP, DFFR, CORNERS["tt"], netlist, "* Intermediate Transient Solution\nv(x1.sa) 0.0\n")



def test_a_missing_or_garbled_figure_of_a_point_is_an_error():
    text = "qlimit = 0.7\nqlow = 0.7\nqhigh = 1.2\nqpeak = 1.2\nqend = 1.2\n"
    names = ["qlimit", "qlow", "qhigh", "qpeak", "qend"]
    assert read_point(text, names, "case")["qend"] == 1.2
    with pytest.raises(CharError, match="no qend"):
        read_point(text.replace("qend = 1.2\n", ""), names, "case")
    with pytest.raises(SpiceError, match="garbled"):
        read_point(text.replace("qend = 1.2", "qend = 1.2v"), names, "case")
    with pytest.raises(CharError, match="reports"):
        read_point(text + "Error: measure  qend  when(WHEN) : out of interval\n", names, "case")


def test_an_ngspice_that_ends_early_is_an_error(tmp_path):
    with Session(tmp_path, "empty deck\nv1 a 0 1\nr1 a 0 1k\n.end\n") as session:
        with pytest.raises(SpiceError, match="ended"):
            session.command(["quit"])


# the writers

def test_the_liberty_holds_the_flop_with_rise_and_fall_apart():
    liberty, _ = written()
    body = cell_body(liberty, FLOP)
    ff = block(body, "ff (IQ, IQN)")
    assert 'clocked_on : "CLK";' in ff and 'next_state : "D";' in ff and 'clear : "!RESET_B";' in ff
    assert 'function : "IQ";' in block(body, "pin (Q)")
    clear = timing_group(liberty, "Q", "RESET_B", "clear")
    assert "timing_sense : positive_unate;" in clear and "cell_rise" not in clear
    assert values(block(clear, "cell_fall ("))[0][0] == pytest.approx(0.5)
    rising = timing_group(liberty, "Q", "CLK", "rising_edge")
    assert values(block(rising, "cell_rise ("))[0][0] == pytest.approx(0.3)
    assert values(block(rising, "cell_fall ("))[0][0] == pytest.approx(0.4)
    assert entry(liberty, "D", "CLK", "setup_rising", "rise_constraint")[2][1] == pytest.approx(0.121)
    assert entry(liberty, "D", "CLK", "setup_rising", "fall_constraint")[2][1] == pytest.approx(0.221)
    assert entry(liberty, "D", "CLK", "hold_rising", "rise_constraint")[0][0] == pytest.approx(0.3)
    assert entry(liberty, "RESET_B", "CLK", "removal_rising", "rise_constraint")[1][2] == pytest.approx(0.612)
    assert entry(liberty, "CLK", "CLK", "min_pulse_width", "fall_constraint")[0][1] == pytest.approx(0.192)
    index = block(timing_group(liberty, "D", "CLK", "setup_rising"), "rise_constraint (").split("index_1")[1]
    assert index.startswith(' ("0.002, 0.0186, 0.0966, 0.174")')
    pulse = block(timing_group(liberty, "CLK", "CLK", "min_pulse_width"), "fall_constraint (").split("index_1")[1]
    assert pulse.startswith(' ("0.002, 0.0186, 0.0576, 0.0966, 0.174")')


def sync_tables() -> FlopTables:
    t = flop_tables()
    t.cell = SYNC
    return t


def test_the_liberty_of_a_two_stage_cell_has_both_ff_groups_and_q_is_the_second():
    text = write_liberty(CORNERS["tt"], {SYNC: sync_tables(), FLOP: flop_tables()}, {SYNC: 55.44, FLOP: 52.6176})
    body = cell_body(text, SYNC)
    first, second = block(body, "ff (IQ1, IQ1N)"), block(body, "ff (IQ2, IQ2N)")
    for group in (first, second):
        assert 'clocked_on : "CLK";' in group and 'clear : "!RESET_B";' in group
    assert 'next_state : "D";' in first and 'next_state : "IQ1";' in second
    assert body.count("ff (") == 2
    assert 'function : "IQ2";' in block(body, "pin (Q)")
    assert "timing_type : setup_rising;" in block(body, "pin (D)")
    assert "timing_type : recovery_rising;" in block(body, "pin (RESET_B)")
    flop = cell_body(text, FLOP)
    assert flop.count("ff (") == 1 and 'function : "IQ";' in block(flop, "pin (Q)")
    with pytest.raises(CharError, match=f"{FLOP}: 0 stages"):
        states(FLOP, replace(DFFR, stages=0))


def test_the_verilog_of_a_two_stage_cell_is_two_registers_in_series():
    text = write_verilog(SYNC, sync_tables())
    assert "reg IQ1, IQ2;" in text and "buf (Q, IQ2);" in text
    assert re.search(r"always @\(posedge CLK or negedge RESET_B\)\s+if \(!RESET_B\) begin\s+IQ1 <= 1'b0;\s+"
                     r"IQ2 <= 1'b0;\s+end else begin\s+IQ1 <= D;\s+IQ2 <= IQ1;\s+end", text)
    flop = write_verilog(FLOP, flop_tables())
    assert "reg IQ;" in flop and "IQ <= D;" in flop and "IQ1" not in flop
    assert specify_values(text) == specify_values(flop)


def test_a_constraint_table_with_a_missing_or_short_entry_is_an_error():
    t = flop_tables()
    t.constraints["recovery"][1][2] = None
    with pytest.raises(CharError, match="recovery|rise_constraint"):
        write_liberty(CORNERS["tt"], {FLOP: t}, {FLOP: 52.6176})
    t = flop_tables()
    t.constraints["hold_fall"] = t.constraints["hold_fall"][:2]
    with pytest.raises(CharError, match="not 4 by 4"):
        write_liberty(CORNERS["tt"], {FLOP: t}, {FLOP: 52.6176})
    t = flop_tables()
    del t.pulses["clear_low"]
    with pytest.raises(CharError, match="no clear_low"):
        write_liberty(CORNERS["tt"], {FLOP: t}, {FLOP: 52.6176})


def test_the_written_verilog_takes_the_entries_it_names():
    liberty, verilog = written()
    assert mismatches(liberty, verilog) == []
    assert f"CLK slew {SPECIFY_SLEW_NS} ns and constrained slew {SPECIFY_SLEW_NS} ns" in verilog
    assert f"pulse widths at slew {SPECIFY_PULSE_SLEW_NS} ns" in verilog


def swapped(verilog: str, first: str, second: str) -> str:
    a, b = (re.search(SPECIFY[name], verilog) for name in (first, second))
    out = verilog[:a.start(1)] + b.group(1) + verilog[a.end(1):]
    b = re.search(SPECIFY[second], out)
    return out[:b.start(1)] + a.group(1) + out[b.end(1):]


@pytest.mark.parametrize("first, second", [("clock_rise", "clock_fall"), ("setup_rise", "setup_fall"),
                                           ("hold_rise", "hold_fall"), ("clock_high", "clock_low"),
                                           ("recovery", "removal")])
def test_a_verilog_with_two_figures_swapped_fails(first, second):
    liberty, verilog = written()
    assert mismatches(liberty, swapped(verilog, first, second)) == [first, second]


# the built views

@pytest.fixture
def built_views():
    missing = [str(p) for p in (TYPICAL, VERILOG, NETLIST) if not p.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make first")


built = pytest.mark.usefixtures("built_views")


@built
def test_each_specify_figure_of_the_flop_is_the_entry_it_claims():
    liberty, verilog = TYPICAL.read_text(), VERILOG.read_text()
    assert mismatches(liberty, verilog) == []
    rise, fall = (specify_values(verilog)[name] for name in ("clock_rise", "clock_fall"))
    assert rise != fall
    assert mismatches(liberty, swapped(verilog, "clock_rise", "clock_fall")) == ["clock_rise", "clock_fall"]
    assert mismatches(liberty, swapped(verilog, "setup_rise", "setup_fall")) == ["setup_rise", "setup_fall"]


@built
def test_each_specify_figure_of_the_synchroniser_is_the_entry_it_claims():
    liberty = TYPICAL.read_text()
    verilog = (ROOT / "build" / "verilog" / f"{SYNC}.v").read_text()
    assert mismatches(liberty, verilog, SYNC) == []
    assert mismatches(liberty, VERILOG.read_text(), SYNC) != []


# second simulations by decks of their own

def printed(log: str) -> dict[str, float]:
    return dict(f for f in (read_figure(line, "hand deck") for line in log.splitlines()) if f)


def setup_agrees(tmp_path, cell: str, deck: str, netlist: Path):
    """The Liberty's setup of D rising, 5 ps early, stores within the push-out limit, and 5 ps
    late does not; the decks integrate by the trapezoidal rule, the characteriser by gear."""
    setup = entry(TYPICAL.read_text(), "D", "CLK", "setup_rising", "rise_constraint", cell)[CHECK_POINT][CHECK_POINT]
    out = printed(hand_run(tmp_path, deck, netlist, f".param setup={setup}n\n"))
    nominal, early = out["cq0"] - 5e-9, out["cq2"] - 5e-9
    assert out["end0"] > 1.08 and out["end2"] > 1.08
    assert early <= 1.1 * nominal
    late = out.get("cq1", float("inf")) - 5e-9 if out["end1"] > 0.6 else float("inf")
    assert late > 1.1 * nominal


@built
def test_the_setup_of_d_rising_agrees_with_a_deck_of_its_own(tmp_path):
    setup_agrees(tmp_path, FLOP, "dffr_setup.sp", NETLIST)


# signoff's arcs check finds no input sequence for a constraint of the synchroniser, judged at q1
@built
def test_the_synchronisers_setup_of_d_rising_agrees_with_a_deck_of_its_own(tmp_path):
    setup_agrees(tmp_path, SYNC, "sync2r_setup.sp", ROOT / "build" / "extracted" / f"{SYNC}.spice")


@built
def test_the_clear_delay_is_the_slowest_side_state_of_a_deck_of_its_own(tmp_path):
    i, j = DELAY_POINT
    table = values(block(timing_group(TYPICAL.read_text(), "Q", "RESET_B", "clear"), "cell_fall ("))[i][j] * 1e-9
    out = printed(hand_run(tmp_path, "dffr_clear.sp", NETLIST))
    states = [out[f"clear{k}"] for k in range(1, 5)]
    assert table == pytest.approx(max(states), rel=0.01)


@built
def test_the_clock_high_pulse_agrees_with_a_deck_of_its_own(tmp_path):
    width = entry(TYPICAL.read_text(), "CLK", "CLK", "min_pulse_width", "rise_constraint")[0][PULSE_POINT]
    out = printed(hand_run(tmp_path, "dffr_pulse.sp", NETLIST, f".param width={width}n\n"))

    def stores(pair: str, level: int) -> bool:
        ends = out[f"end{pair}{level}"]
        delay = out.get(f"t{pair}{level}", float("inf")) - 5e-9
        return abs(ends - 1.2 * level) < 0.12 and delay <= 1.1 * (out[f"tn{level}"] - 5e-9)

    assert stores("a", 1) and stores("a", 0)
    assert not (stores("b", 1) and stores("b", 0))


def test_every_pulse_and_kind_has_its_place_in_the_views():
    assert {p.table for p in PULSES} == {"rise_constraint", "fall_constraint"}
    assert {k.timing_type for k in KINDS} == {"setup_rising", "hold_rising", "recovery_rising", "removal_rising"}
    sources = constraint_sources(KIND["setup_fall"])
    assert sources["clock"][1:5] == [("0.8n", 0), (f"0.8n+{ramp_s(SLEWS_NS[0])!r}", 1),
                                     ("1.6n", 1), (f"1.6n+{ramp_s(SLEWS_NS[0])!r}", 0)]
    assert sources["data"][-2:] == [("tk-rc/2", 1), ("tk+rc/2", 0)]
    assert window_ns(SLEWS_NS[0]) > 2 * SLEWS_NS[0] / 0.6
