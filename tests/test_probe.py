import re
import subprocess
from pathlib import Path

import pytest

from entrysync.char import probe as probe_module
from entrysync.char.probe import Finding, Point, entries, groups, main, probe, report
from entrysync.char.spice import CharError

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests" / "cases" / "char" / "probe.lib").read_text()
BUILT = ROOT / "build" / "lib"
SLOW = BUILT / "entrysync_slow_1p08V_125C.lib"
TYPICAL = BUILT / "entrysync_typ_1p20V_25C.lib"
FLOP = "entrysync_dffr_x1"
SYNC = "entrysync_sync2r_x1"


def found(simulated: float, liberty: float, **fields) -> Finding:
    return Finding(Point(FLOP, "ss", "setup_rise", 0.1, 0.1), liberty, simulated_ps=simulated, **fields)


# the tolerance

def test_a_reading_just_inside_or_just_past_five_percent():
    assert found(300.0, 315.0).holds and found(300.0, 285.0).holds
    assert not found(300.0, 315.1).holds and not found(300.0, 284.9).holds


def test_a_reading_just_inside_or_just_past_two_ps():
    assert found(20.0, 22.0).holds and found(-30.0, -32.0).holds
    assert not found(20.0, 22.1).holds and not found(-30.0, -27.9).holds


def test_a_refused_point_holds_and_an_unsimulated_or_failed_one_does_not():
    assert Finding(Point(FLOP, "ss", "setup_rise", 1.263, 0.0966), 9.0, "CLK max_transition 0.174 ns").holds
    assert not Finding(Point(FLOP, "ss", "setup_rise", 0.1, 0.1), 9.0).holds
    assert not found(300.0, 300.0, error="ngspice ended").holds


# what static timing reads and refuses

def entry(name: str, related: float, constrained: float = 0.0, load: float = 0.0) -> Finding:
    return entries([Point(FLOP, "ss", name, related, constrained, load)], CASE, "probe.lib")[0]


def test_a_constraint_is_read_on_each_pin_s_own_axis_and_extended():
    # CLK at 60 ps lies halfway down the first column: (0.20 + 0.10) / 2; D at 60 ps halfway along
    # the first row: (0.20 + 0.24) / 2; CLK at 180 ps lies a whole step past the last row
    assert entry("setup_rise", 0.06, 0.02).liberty_ps == pytest.approx(150.0)
    assert entry("setup_rise", 0.02, 0.06).liberty_ps == pytest.approx(220.0)
    assert entry("setup_rise", 0.174, 0.02).liberty_ps == pytest.approx(7.5)
    assert entry("setup_fall", 0.02, 0.02).liberty_ps == pytest.approx(300.0)
    assert entry("recovery", 0.1, 0.1).liberty_ps == pytest.approx(200.0)


def test_a_pulse_width_is_read_at_its_pin_s_slew():
    assert entry("clock_high", 0.06).liberty_ps == pytest.approx(200.0)
    assert entry("clock_high", 0.0).liberty_ps == pytest.approx(125.0)
    assert entry("clock_low", 0.06).liberty_ps == pytest.approx(200.0)


def test_an_arc_is_read_at_the_input_s_slew_and_the_load_in_either_order():
    # the slew moves cell_rise by 0.1 ns across its index, the load by 0.2 ns across its own
    assert entry("cell_rise", 0.06, load=0.001).liberty_ps == pytest.approx(150.0)
    assert entry("cell_rise", 0.02, load=0.011).liberty_ps == pytest.approx(200.0)
    assert entry("rise_transition", 0.06, load=0.031).liberty_ps == pytest.approx(200.0)


def test_a_slew_or_load_past_its_limit_is_refused_and_one_at_it_is_read():
    assert entry("setup_rise", 0.174, 0.0966).refused == ""
    assert entry("setup_rise", 0.1741, 0.0966).refused == "CLK max_transition 0.174 ns"
    assert entry("setup_rise", 0.1, 0.3).refused == ""
    assert entry("setup_rise", 0.1, 0.3001).refused == "D max_transition 0.3 ns"
    assert entry("clock_low", 0.1741).refused == "CLK max_transition 0.174 ns"
    assert entry("cell_rise", 0.1, load=0.3).refused == ""
    assert entry("cell_rise", 0.1, load=0.3001).refused == "Q max_capacitance 0.3 pF"


def test_a_pin_without_a_limit_takes_the_library_s_default_or_admits_any_slew():
    assert entry("recovery", 0.1, 2.5).refused == ""
    text = CASE.replace('time_unit : "1ns";', 'time_unit : "1ns";\n  default_max_transition : 0.5;')
    point = Point(FLOP, "ss", "recovery", 0.1, 0.51)
    assert entries([point], text, "probe.lib")[0].refused == "RESET_B max_transition 0.5 ns"


def test_a_missing_or_garbled_entry_names_what_is_wrong():
    with pytest.raises(CharError, match="entrysync_dffr_x1 pin RESET_B has no removal_rising against CLK"):
        entry("removal", 0.1, 0.1)
    with pytest.raises(CharError, match="entrysync_dffr_x1 pin RESET_B has no min_pulse_width against RESET_B"):
        entry("clear_low", 0.1)
    with pytest.raises(CharError, match="setup_rising has no fall_constraint"):
        entries([Point(FLOP, "ss", "setup_fall", 0.1, 0.1)], CASE.replace("fall_constraint (constraint_2x2) {\n"
                                                                          "          values (\"0.30", "x (constraint_2x2) {\n"
                                                                          "          values (\"0.30"), "probe.lib")
    with pytest.raises(CharError, match="garbled max_transition"):
        entries([Point(FLOP, "ss", "setup_rise", 0.1, 0.1)], CASE.replace("max_transition : 0.174", "max_transition : x"),
                "probe.lib")
    with pytest.raises(CharError, match="capacitive_load_unit"):
        entries([Point(FLOP, "ss", "cell_rise", 0.1, load_pf=0.01)], CASE.replace("(1,pf)", "(1,ff)"), "probe.lib")
    with pytest.raises(CharError, match="no such"):
        entries([Point(FLOP, "ss", "nokit_constraint", 0.1, 0.1)], CASE, "probe.lib")
    with pytest.raises(CharError, match="no such corner"):
        entries([Point(FLOP, "ff", "setup_rise", 0.1, 0.1)], CASE, "probe.lib")


def test_a_refused_point_is_not_simulated(tmp_path):
    point = Point(FLOP, "ss", "setup_rise", 1.263, 0.0966)
    findings = probe([point], CASE, tmp_path / "absent.spice", tmp_path, "probe.lib")
    assert findings[0].refused and findings[0].runs == 0 and not any(tmp_path.iterdir())
    assert "refused by CLK max_transition 0.174 ns" in report(findings[0])


def test_points_share_a_run_only_where_they_share_one_simulation():
    jobs = groups([FLOP], ["ss"], ["setup_rise", "clock_high", "cell_rise", "fall_transition"],
                  [0.02, 0.1], [0.05], [0.001, 0.01])
    arcs = [job for job in jobs if job[0].name in ("cell_rise", "fall_transition")]
    assert len(arcs) == 4 and all(len(job) == 2 for job in arcs)
    assert sorted((p.related_ns, p.constrained_ns) for job in jobs for p in job if p.name == "setup_rise") == [
        (0.02, 0.05), (0.1, 0.05)]
    assert sorted(p.related_ns for job in jobs for p in job if p.name == "clock_high") == [0.02, 0.1]


def test_a_failed_run_is_a_miss_that_names_its_error(monkeypatch, tmp_path):
    def failing(*args):
        raise CharError("ngspice exited with 1")

    monkeypatch.setattr(probe_module, "simulate_threshold", failing)
    findings = probe([Point(FLOP, "ss", "setup_rise", 0.1, 0.1)], CASE, tmp_path / "absent.spice", tmp_path, "case")
    assert not findings[0].holds and "ERROR ngspice exited with 1" in report(findings[0])


def test_the_command_fails_on_a_missing_liberty(tmp_path, capsys):
    code = main(["--cells", FLOP, "--corners", "ss", "--names", "setup_rise", "--related", "0.1",
                 "--constrained", "0.1", "--liberty", str(tmp_path), "--runs", str(tmp_path / "runs")])
    assert code == 1
    assert "entrysync_slow_1p08V_125C.lib is missing" in capsys.readouterr().err


def test_the_command_fails_with_nothing_to_probe(tmp_path, capsys):
    code = main(["--names", "cell_rise", "--related", "0.1", "--liberty", str(tmp_path)])
    assert code == 1 and "no point to probe" in capsys.readouterr().err


# the built Liberty against ngspice at slews off its grid

@pytest.fixture
def built_views():
    missing = [str(p) for p in (SLOW, TYPICAL) if not p.is_file()]
    missing += [str(ROOT / "build" / "extracted" / f"{cell}.spice") for cell in (FLOP, SYNC)
                if not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make first")


def probed(tmp_path: Path, point: Point) -> Finding:
    liberty = SLOW if point.corner == "ss" else TYPICAL
    netlist = ROOT / "build" / "extracted" / f"{point.cell}.spice"
    return probe([point], liberty.read_text(), netlist, tmp_path, str(liberty))[0]


# setup and recovery of the flop at ss with CLK at 1.263 ns: static timing extended the tables of
# 0.0186 to 0.174 ns to 9 and -14 ps, where the flop needs 489 and 500 ps
@pytest.mark.usefixtures("built_views")
@pytest.mark.parametrize("name", ["setup_rise", "recovery"])
def test_a_slow_clock_is_refused_or_read_as_the_flop_needs(tmp_path, name):
    finding = probed(tmp_path, Point(FLOP, "ss", name, 1.263, 0.0966))
    assert finding.holds, report(finding)


# the constraints that bend most between the index points, and an ideal clock edge
@pytest.mark.usefixtures("built_views")
@pytest.mark.parametrize("point", [Point(SYNC, "tt", "setup_fall", 0.0576, 0.0576),
                                   Point(FLOP, "ss", "hold_fall", 0.001, 0.001),
                                   Point(FLOP, "ss", "clock_low", 0.1353)], ids=lambda p: p.label())
def test_static_timing_reads_what_the_cell_needs_between_the_index_points(tmp_path, point):
    finding = probed(tmp_path, point)
    assert finding.holds, report(finding)


# q1 of the synchroniser dips under half swing when an edge of CLK under 0.008 ns falls while it
# rises, so the high pulse needs 215 ps at 0.002 ns and 156 ps at 0.012 ns, which the table reads
# as 184 ps (signoff/pending, entrysync-own:liberty:sync2r_clock_high)
@pytest.mark.usefixtures("built_views")
@pytest.mark.xfail(strict=True, reason="listed miss entrysync-own:liberty:sync2r_clock_high in signoff/pending: the "
                   "high pulse of sync2r at tt reads long between about 0.009 and 0.018 ns")
def test_the_synchroniser_s_high_pulse_just_past_its_dip(tmp_path):
    finding = probed(tmp_path, Point(SYNC, "tt", "clock_high", 0.012))
    assert finding.holds, report(finding)


# Q's fastest edges, at 1 fF at ss, and CLK to Q where it bends between the PDK's first two loads
@pytest.mark.usefixtures("built_views")
@pytest.mark.parametrize("point", [Point(FLOP, "ss", "fall_transition", 0.0186, load_pf=0.001),
                                   Point(FLOP, "ss", "cell_rise", 0.0966, load_pf=0.0055),
                                   Point(SYNC, "ss", "clear_transition", 0.0186, load_pf=0.001)],
                         ids=lambda p: p.label())
def test_static_timing_reads_the_arcs_of_q_as_the_cell_drives_them(tmp_path, point):
    finding = probed(tmp_path, point)
    assert finding.holds, report(finding)


# OpenSTA's own reading of the same entries

STA = """read_liberty {liberty}
read_verilog {netlist}
link_design top
create_clock -name c -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition {clock} [get_ports clk]
set_input_transition {pin} [get_ports {{d rb}}]
set_input_delay 0 -clock c [get_ports {{d rb}}]
report_checks -rise_to u/D -format full -digits 4
report_checks -rise_to u/RESET_B -format full -digits 4
report_check_types -min_pulse_width -verbose -digits 4
report_check_types -max_slew -verbose -digits 4
"""


def opensta(tmp_path: Path, clock: float, pin: float) -> str:
    script = tmp_path / "read.tcl"
    script.write_text(STA.format(liberty=SLOW, netlist=ROOT / "tests" / "cases" / "char" / "probe_top.v",
                                 clock=clock, pin=pin))
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def increment(report_text: str, label: str) -> float:
    m = re.search(rf"^\s*(-?[\d.]+)\s+-?[\d.]+\s+{label}\s*$", report_text, re.M)
    assert m, f"no {label} in OpenSTA's report"
    return float(m.group(1))


@pytest.mark.usefixtures("built_views")
@pytest.mark.parametrize("clock, pin", [(1.263, 0.0966), (0.0576, 0.0576)])
def test_the_entries_are_the_ones_opensta_reads(tmp_path, clock, pin):
    text = SLOW.read_text()
    out = opensta(tmp_path, clock, pin)
    setup, recovery = (entries([Point(FLOP, "ss", name, clock, pin)], text, "ss")[0] for name in ("setup_rise", "recovery"))
    # the report adds the negative of a setup or recovery to the required time
    assert -increment(out, "library setup time") * 1e3 == pytest.approx(setup.liberty_ps, abs=0.1)
    assert -increment(out, "library recovery time") * 1e3 == pytest.approx(recovery.liberty_ps, abs=0.1)
    m = re.search(r"^\s*([\d.]+)\s+required pulse width \((high|low)\)", out, re.M)
    assert m, "no pulse width in OpenSTA's report"
    pulse = entries([Point(FLOP, "ss", {"high": "clock_high", "low": "clock_low"}[m.group(2)], clock)], text, "ss")[0]
    assert float(m.group(1)) * 1e3 == pytest.approx(pulse.liberty_ps, abs=0.1)
    assert ("VIOLATED" in out.split("max slew")[-1]) == bool(setup.refused)
