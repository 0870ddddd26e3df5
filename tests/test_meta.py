import math
import subprocess
from pathlib import Path

import pytest

from entrysync.kit import kit_path
import entrysync.meta.__main__ as meta_main
from entrysync.meta.__main__ import FLOPS, KIT_LIBERTY, setup_ps
from entrysync.meta.bench import OFFSETS_PS, PLANNED, RESET_RUNS, Bench, bisections
from entrysync.meta.fit import Fit, MetaError, figures, fit_tau, window_ps
from entrysync.meta.liberty import table_ps
from entrysync.meta.loop import agreement, loop_tau, open_loop, read_loop
from entrysync.meta.mtbf import YEAR_S, crossing, fmax_hz, log_mtbf, rates_hz, resolve_time_ps
from entrysync.meta.spice import BENCH_NETS, Dut, Ngspice, Outcome, Transient, find_net, kit_wrapper, read_log
from entrysync.ngspice import SpiceError, subckt_ports

ROOT = Path(__file__).resolve().parents[1]


class StubFlop:
    """A flop by formula: the master stores D = 1 from a lead of balance_m ps, the slave (with
    the clock falling) from balance_s; clock-to-Q grows as tau * ln(1 + spread / offset)."""

    def __init__(self, balance_m=123.456789, tau_m=30.0, balance_s=None, tau_s=50.0, tcq=170.0, q_at=None):
        self.balance_m, self.tau_m, self.tau_s, self.tcq = balance_m, tau_m, tau_s, tcq
        self.balance_s = balance_m if balance_s is None else balance_s
        self.q_at = q_at
        self.runs: list[Transient] = []

    def __call__(self, t: Transient) -> Outcome:
        self.runs.append(t)
        if t.kind == "reset":
            return Outcome(None, 11000.0, None, None, qmax=0.012)
        if t.tfall_ps is None:
            offset = t.delta_ps - self.balance_m
            tq = self.tcq + self.tau_m * math.log1p(18.0 / offset) if offset > 0 else None
        else:
            offset = t.delta_ps - self.balance_s
            tq = t.tfall_ps + 20.0 + self.tau_s * math.log1p(2.0 / offset) if offset > 0 else None
        if self.q_at is not None and tq is not None:
            tq = self.q_at(tq)
        if tq is None:
            return Outcome("latch", 300.0, None, None, -1.0)
        return Outcome("q", tq + 1.0, tq - 15.0, tq, 1.0)


def bench(flop, limit=PLANNED, window=3000.0):
    return Bench(flop, window, limit)


# the fit, against a hand calculation

def test_fit_returns_the_slope_of_a_hand_made_curve():
    # t = 271.16 - 35 ln(offset): 271.16 + 35 * 2.302585 = 351.750 at 0.1 ps, and so on
    times = [351.750, 432.341, 512.931, 593.521]
    f = fit_tau(list(OFFSETS_PS), times, "hand")
    assert f.tau == pytest.approx(35.0, abs=1e-3)
    assert f.a == pytest.approx(271.16, abs=1e-2)


def test_window_from_a_known_intercept():
    # 2 exp((271.16 - 170) / 35) = 2 exp(2.890286) = 2 * 17.9999 = 36.0 ps
    assert window_ps(271.16, 170.0, 35.0) == pytest.approx(36.0, rel=1e-3)


def test_the_slower_latch_sets_tau_and_the_master_sets_the_window():
    fast, slow = Fit(271.16, 35.0, 0.0, 1.0), Fit(271.16, 50.0, 0.0, 1.0)
    one = figures(fast, 50.0, 155.0, 170.0)
    other = figures(slow, 35.0, 155.0, 170.0)
    assert one["tau_ps"] == other["tau_ps"] == 50.0
    assert (one["tau_m_ps"], one["tau_s_ps"]) == (35.0, 50.0)
    assert (other["tau_m_ps"], other["tau_s_ps"]) == (50.0, 35.0)
    assert one["tcq_nom_ps"] == other["tcq_nom_ps"] == 155.0
    assert one["tw_ps"] == pytest.approx(36.0, rel=1e-3)
    assert other["tw_ps"] == pytest.approx(2 * math.exp(101.16 / 50), rel=1e-6)


def test_a_bent_curve_fails_the_residual_check():
    times = [351.750, 432.341, 512.931, 700.0]
    with pytest.raises(MetaError, match="residual"):
        fit_tau(list(OFFSETS_PS), times, "bent")


def test_a_curve_that_falls_towards_balance_fails():
    with pytest.raises(MetaError, match="does not grow"):
        fit_tau(list(OFFSETS_PS), [593.521, 512.931, 432.341, 351.750], "reversed")


def test_a_missing_sample_fails():
    with pytest.raises(MetaError):
        fit_tau(list(OFFSETS_PS), [351.750, 432.341, 512.931], "short")
    with pytest.raises(MetaError):
        fit_tau(list(OFFSETS_PS), [351.750, float("nan"), 512.931, 593.521], "nan")


# the bench on a flop by formula

def test_bench_finds_both_balance_points_and_both_slopes():
    flop = StubFlop(balance_s=123.456789 - 0.04)
    out = bench(flop).measure(160.0, reset=False)
    assert out["delta_m_ps"] == pytest.approx(123.456789, abs=1e-6)
    assert out["delta_s_ps"] == pytest.approx(123.416789, abs=1e-6)
    assert out["tau_m_ps"] == pytest.approx(30.0, rel=0.01)
    assert out["tau_s_ps"] == pytest.approx(50.0, rel=0.01)
    assert out["tau_ps"] == out["tau_s_ps"]
    assert out["transients"] == PLANNED == len(flop.runs)


def test_slave_samples_taken_at_the_master_balance_read_fast():
    # the second review's case: a slave balance 0.04 ps before the master's, sampled from the
    # master's, gives a slope near a sixth of the slave's tau
    flop = StubFlop(balance_s=123.456789 - 0.04)
    times = [flop(Transient("edge", 123.456789 + o, 300.0, "slave")).decided_ps for o in OFFSETS_PS]
    assert 0.1 < _slope(times) / 50.0 < 0.3


def _slope(times):
    x = [math.log(o) for o in OFFSETS_PS]
    mx, mt = sum(x) / 4, sum(times) / 4
    return -sum((a - mx) * (b - mt) for a, b in zip(x, times)) / sum((a - mx) ** 2 for a in x)


def test_one_transient_over_the_limit_is_an_error():
    with pytest.raises(MetaError, match="over the limit"):
        bench(StubFlop(), limit=PLANNED - 1).measure(160.0, reset=False)
    with pytest.raises(MetaError, match="over the limit"):
        bench(StubFlop(), limit=PLANNED).measure(160.0, reset=True)
    out = bench(StubFlop(), limit=PLANNED + RESET_RUNS).measure(160.0, reset=True)
    assert out["transients"] == PLANNED + RESET_RUNS
    assert out["reset_q_max"] == 0.012


def test_planned_count_is_the_sum_of_its_steps():
    # 100 ps to 1e-6 ps takes 27 halvings (2^27 = 1.34e8), 10 ps takes 24 (2^24 = 1.68e7)
    assert bisections(100.0) == 27 and bisections(10.0) == 24
    assert PLANNED == 2 + 27 + 1 + 4 + 2 + 24 + 4


def test_a_bracket_that_misses_the_balance_point_fails():
    with pytest.raises(MetaError, match="bracket"):
        bench(StubFlop(balance_m=300.0)).measure(160.0, reset=False)
    with pytest.raises(MetaError, match="bracket"):
        bench(StubFlop(balance_m=50.0)).measure(160.0, reset=False)


def test_a_clipped_sample_fails():
    flop = StubFlop(q_at=lambda tq: tq if tq < 400 else 2880.0)
    with pytest.raises(MetaError, match="last 5 %"):
        bench(flop).measure(160.0, reset=False)


def test_a_missing_crossing_fails():
    sample = Bench(lambda t: Outcome("latch", 3000.0, None, None, -1.0), 3000.0, 10)
    with pytest.raises(MetaError, match="does not cross"):
        sample.crossing(200.0, None, "master")


def test_an_undecided_bisection_run_fails():
    undecided = Bench(lambda t: Outcome(None, 3000.0, None, None, 0.1), 3000.0, 10)
    with pytest.raises(MetaError, match="undecided"):
        undecided.stores(150.0, None, "master")


def test_a_short_window_fails():
    with pytest.raises(MetaError, match="window"):
        bench(StubFlop(), window=600.0).measure(160.0, reset=False)


# ngspice's output

EDGE = Transient("edge", 150.0)
GOOD = """ Reference value :  8.15675e-101 : condition met: stop  when v(q) > 0.6
doAnalyses: Too many iterations without convergence
tran simulation interrupted
tend = 9.666746e-10
latch_end = 1.075721e+00
tq                  =  9.663724e-10
tdecided            =  9.719000e-10
"""


def test_a_stopped_run_is_read():
    out = read_log(GOOD, EDGE, 0, "log")
    assert out.stop == "q"
    assert out.tq_ps == pytest.approx(166.3724, abs=1e-3)
    assert out.decided_ps == pytest.approx(171.9, abs=1e-3)
    assert out.latch_end == pytest.approx(1.075721)


def test_a_reset_run_is_read():
    out = read_log("qmax                =  2.428536e-03 at=  8.514168e-09\ntend = 1.050000e-08\n",
                   Transient("reset"), 0, "log")
    assert out.qmax == pytest.approx(2.428536e-3)


def test_a_garbled_figure_fails():
    with pytest.raises(SpiceError, match="garbled"):
        read_log(GOOD.replace("9.663724e-10", "9.66x3724e-10"), EDGE, 0, "log")


def test_a_truncated_output_fails():
    with pytest.raises(MetaError, match="printed no"):
        read_log(GOOD.split("tend")[0], EDGE, 0, "log")


def test_a_run_that_did_not_converge_fails():
    text = GOOD.replace(" Reference value :  8.15675e-101 : condition met: stop  when v(q) > 0.6\n", "")
    with pytest.raises(MetaError, match="ngspice failed"):
        read_log(text, EDGE, 0, "log")


def test_a_failed_ngspice_exit_fails():
    with pytest.raises(MetaError, match="ngspice failed"):
        read_log(GOOD, EDGE, 1, "log")


# the kit's flop behind its wrapper

def test_the_wrapper_maps_the_extracted_ports_by_name(tmp_path):
    done = subprocess.run(["signoff", "extract", "signoff/entrysync.toml", "sg13g2_dfrbp_1", "--to", str(tmp_path),
                           "--out", str(tmp_path / "extract")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = (tmp_path / "sg13g2_dfrbp_1.spice").read_text()
    kit_ports = subckt_ports(netlist, "sg13g2_dfrbp_1")
    wrapper = kit_wrapper(netlist, "sg13g2_dfrbp_1", "kit_flop")
    lines = wrapper.splitlines()
    assert lines[0].split()[2:] == list(BENCH_NETS)
    call = lines[1].split()
    assert call[-1] == "sg13g2_dfrbp_1"
    assert call[1:-1] == ["qn" if p == "Q_N" else p for p in kit_ports]
    assert lines[2].split()[1:3] == ["qn", "VSS"]


def test_each_corner_extracts_the_kit_flop_in_its_own_folder(tmp_path, monkeypatch):
    calls = []

    def extract(command, **_):
        calls.append(command)
        folder = Path(command[command.index("--to") + 1])
        (folder / "sg13g2_dfrbp_1.spice").write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(meta_main.subprocess, "run", extract)
    for corner in ("tt", "ss"):
        assert meta_main.kit_netlist("signoff/entrysync.toml", "sg13g2_dfrbp_1", tmp_path / corner).is_file()
    outs = [Path(c[c.index("--out") + 1]) for c in calls]
    assert outs == [tmp_path / "tt" / "extract", tmp_path / "ss" / "extract"]

    monkeypatch.setattr(meta_main.subprocess, "run",
                        lambda command, **_: subprocess.CompletedProcess(command, 2, "", "SIGNOFF ERROR: busy"))
    with pytest.raises(MetaError, match="busy"):
        meta_main.kit_netlist("signoff/entrysync.toml", "sg13g2_dfrbp_1", tmp_path / "other")


def test_a_kit_flop_with_other_ports_is_refused():
    netlist = ".subckt sg13g2_dfrbp_1 Q CLK D RESET_B VDD VSS\n.ends\n"
    with pytest.raises(MetaError, match="ports"):
        kit_wrapper(netlist, "sg13g2_dfrbp_1", "kit_flop")
    with pytest.raises(SpiceError, match="no .subckt"):
        kit_wrapper(netlist, "nokit_dfrbp_1", "kit_flop")


# the loop-gain estimate

def test_loop_tau_against_a_hand_calculation():
    # A0 = sqrt(289) = 17; tau0 = 1 / (2 pi 397.887 MHz) = 400 ps; 400 / (17 - 1) = 25 ps
    a0, tau0, tau = loop_tau(289.0, 1 / (2 * math.pi * 400e-12))
    assert (a0, tau0 * 1e12, tau * 1e12) == pytest.approx((17.0, 400.0, 25.0))


def test_a_loop_that_does_not_regenerate_fails():
    with pytest.raises(MetaError, match="does not exceed 1"):
        loop_tau(0.9, 4e8)
    with pytest.raises(MetaError, match="not a frequency"):
        loop_tau(289.0, 0.0)


def test_agreement_is_the_master_s():
    assert agreement(26.0, 33.0) == pytest.approx(26.0 / 33.0)
    assert agreement(26.0, 40.0) == pytest.approx(26.0 / 40.0)
    with pytest.raises(MetaError):
        agreement(26.0, 0.0)


def test_the_loop_opens_at_the_feedback_inverter():
    netlist = (ROOT / "cells" / "entrysync_dffr_x1" / "entrysync_dffr_x1.cdl").read_text()
    netlist = "\n".join("X" + line if line[:1] == "M" else line for line in netlist.splitlines())
    opened = open_loop(netlist, "entrysync_dffr_x1", "mb", "ma").splitlines()
    assert any(line.startswith(".SUBCKT entrysync_dffr_x1_open ") and line.endswith(" INJ DUMMY") for line in opened)
    moved = [line.split()[:5] for line in opened if line.startswith(("XMN6", "XMP6"))]
    assert moved == [["XMN6", "ma", "INJ", "VSS", "VSS"], ["XMN6_load", "DUMMY", "mb", "VSS", "VSS"],
                     ["XMP6", "ma", "INJ", "VDD", "VDD"], ["XMP6_load", "DUMMY", "mb", "VDD", "VDD"]]
    assert any(line.split()[:4] == ["XMN7", "mb", "ma", "VSS"] for line in opened)
    with pytest.raises(MetaError, match="no device"):
        open_loop(netlist, "entrysync_dffr_x1", "mb", "sa")


def test_a_garbled_or_missing_loop_figure_fails():
    good = "balance = 5.9e-01\na0_squared = 2.92e+02\nf90 = 3.81e+08\n"
    assert read_loop(good, 0, "log")["loop_a0"] == pytest.approx(math.sqrt(292.0))
    with pytest.raises(SpiceError, match="garbled"):
        read_loop(good.replace("3.81e+08", "3.8x1e+08"), 0, "log")
    with pytest.raises(MetaError, match="printed no f90"):
        read_loop(good.replace("f90 = 3.81e+08\n", ""), 0, "log")
    with pytest.raises(MetaError, match="failed"):
        read_loop(good + " meas ac f90 when phase=-1.570796e+00 failed!\n", 0, "log")


# MTBF and f_max, for the synchronisers

def test_a_further_stage_loses_clock_to_q_and_setup():
    # sync3r at 1 GHz, tau 40 ps, t_cq 169 ps, t_su 109 ps, T_w 36 ps: 331 + 391 + 722 = 1,444 ps
    # of resolution; exp(1444 / 40) = 4.765e15 over 36e-12 * 1e9 * 5e8 = 1.8e7 gives 2.647e8 s, 8.39
    # years, where a whole period for the third stage (1,722 ps) would give some 8,700 years
    assert resolve_time_ps(1e9, 3, 169.0, 109.0) == pytest.approx((331.0, 391.0, 722.0))
    years = math.exp(log_mtbf(1e9, 3, 40.0, 40.0, 36.0, 169.0, 109.0)) / YEAR_S
    assert years == pytest.approx(8.39, rel=0.005)


def test_two_stages_have_no_further_term():
    assert resolve_time_ps(1e9, 2, 169.0, 109.0)[2] == 0.0
    with pytest.raises(MetaError, match="two stages"):
        resolve_time_ps(1e9, 1, 169.0, 109.0)


def test_fmax_meets_the_target_and_changes_with_the_latches_swapped():
    slow_slave = fmax_hz(2, 30.0, 45.0, 36.0, 169.0, 109.0)
    slow_master = fmax_hz(2, 45.0, 30.0, 36.0, 169.0, 109.0)
    for f, (tm, ts) in ((slow_slave, (30.0, 45.0)), (slow_master, (45.0, 30.0))):
        assert log_mtbf(f, 2, tm, ts, 36.0, 169.0, 109.0) >= math.log(1000 * YEAR_S)
        assert log_mtbf(f * 1.001, 2, tm, ts, 36.0, 169.0, 109.0) < math.log(1000 * YEAR_S)
    assert slow_slave != pytest.approx(slow_master, rel=1e-3)


def test_fmax_out_of_range_fails():
    with pytest.raises(MetaError, match="under 1,000 years"):
        fmax_hz(2, 1e6, 1e6, 36.0, 169.0, 109.0)
    with pytest.raises(MetaError):
        log_mtbf(1e9, 2, 0.0, 30.0, 36.0, 169.0, 109.0)


# the Liberty setup that the crossing's f_max takes

SETUP_CASE = (ROOT / "tests" / "cases" / "meta" / "setup.lib").read_text()


def setup_case(cell, related, constrained, text=SETUP_CASE, table="rise_constraint"):
    return table_ps(text, "setup.lib", cell, "D", "CLK", "setup_rising", table, related, constrained)


def test_the_setup_is_interpolated_on_each_pin_s_own_axis():
    # related 60 ps lies halfway between the rows of 20 and 100 ps: (0.10 + 0.20) / 2 = 150 ps;
    # the constrained pin at 60 ps instead lies halfway along the first row: (0.10 + 0.14) / 2 = 120 ps
    for cell in ("related_flop", "constrained_flop"):
        assert setup_case(cell, 60.0, 20.0) == pytest.approx(150.0)
        assert setup_case(cell, 20.0, 60.0) == pytest.approx(120.0)


def test_the_setup_is_extended_past_the_grid_as_static_timing_does():
    # at 12 ps on both axes, a tenth of a step before the first index: the first row gives
    # 0.10 - 0.1 * 0.04 = 0.096 and the second 0.196, so 0.096 - 0.1 * 0.100 = 86 ps; at 300 ps
    # of related slew, two steps past 100 ps: 0.20 + 2 * 0.20 = 600 ps
    assert setup_case("related_flop", 12.0, 12.0) == pytest.approx(86.0)
    assert setup_case("constrained_flop", 12.0, 12.0) == pytest.approx(86.0)
    assert setup_case("related_flop", 300.0, 20.0) == pytest.approx(600.0)


def test_the_setup_of_the_right_edge_and_timing_type_is_taken():
    assert setup_case("related_flop", 20.0, 20.0, table="fall_constraint") == pytest.approx(900.0)
    assert setup_case("related_flop", 20.0, 20.0) == pytest.approx(100.0)


def test_a_missing_setup_names_what_is_missing():
    with pytest.raises(MetaError, match="no cell nokit_dfrbp_1"):
        setup_case("nokit_dfrbp_1", 20.0, 20.0)
    with pytest.raises(MetaError, match="has no fall_constraint"):
        setup_case("constrained_flop", 20.0, 20.0, table="fall_constraint")
    with pytest.raises(MetaError, match="no pin D"):
        setup_case("related_flop", 20.0, 20.0, SETUP_CASE.replace("pin (D)", "pin (E)"))
    with pytest.raises(MetaError, match="no setup_rising"):
        setup_case("related_flop", 20.0, 20.0, SETUP_CASE.replace("timing_type : setup_rising", "timing_type : x"))


def test_a_garbled_liberty_fails():
    with pytest.raises(MetaError, match="garbled numbers"):
        setup_case("related_flop", 20.0, 20.0, SETUP_CASE.replace('"0.20, 0.24, 0.28"', '"0.20, 0.2x4, 0.28"'))
    with pytest.raises(MetaError, match="do not fit"):
        setup_case("related_flop", 20.0, 20.0, SETUP_CASE.replace('"0.20, 0.24, 0.28"', '"0.20, 0.24"'))
    with pytest.raises(MetaError, match="not closed"):
        setup_case("related_flop", 20.0, 20.0, SETUP_CASE.rstrip()[:-1])
    with pytest.raises(MetaError, match="time_unit"):
        setup_case("related_flop", 20.0, 20.0, SETUP_CASE.replace('"1ns"', '"1fs"'))
    with pytest.raises(MetaError, match="no library"):
        setup_case("related_flop", 20.0, 20.0, "")


def test_the_bench_reads_the_kit_flop_s_setup_from_the_pdk():
    # the PDK's typical table gives 0.112479 ns at 0.0186 ns on both pins
    liberty = kit_path(KIT_LIBERTY.format(suffix="typ_1p20V_25C"), MetaError)
    assert setup_ps(liberty, "sg13g2_dfrbp_1") == pytest.approx(112.479, abs=2.0)
    with pytest.raises(MetaError, match="cannot be read"):
        setup_ps(ROOT / "tests" / "cases" / "meta" / "absent.lib", "sg13g2_dfrbp_1")


# the first stage's nets in the extracted netlist

SYNC2R = """.subckt entrysync_sync2r_x1 D CLK RESET_B Q VDD VSS
Xx1_mn6 x1_ma x1_mb VSS VSS sg13_lv_nmos w=0.96u l=0.13u
Xx1_mn17 q1 x1_sb VSS VSS
+ sg13_lv_nmos w=0.3u l=0.13u
Xx1_mn10 x1_sa x1_sb VSS VSS sg13_lv_nmos w=0.96u l=0.13u
Xx2_mn1 x2_write0 q1 x2_write0_n VSS sg13_lv_nmos w=0.96u l=0.13u
C1 x1_ma VSS 1.0f
.ends
"""


def test_the_first_stage_s_nets_are_found_by_their_schematic_names():
    for net in ("q1", "x1_ma", "x1_mb", "x1_sa", "x1_sb"):
        find_net(SYNC2R, "entrysync_sync2r_x1", net)
    with pytest.raises(MetaError, match="has no net q1"):
        find_net(SYNC2R.replace("q1", "net7"), "entrysync_sync2r_x1", "q1")
    with pytest.raises(MetaError, match="no .subckt"):
        find_net(SYNC2R, "nokit_sync2r", "q1")
    with pytest.raises(MetaError, match="no .ends"):
        find_net(SYNC2R.replace(".ends", ""), "entrysync_sync2r_x1", "q1")


def test_a_net_behind_an_instance_is_found_through_it():
    wrapper = SYNC2R + ".subckt wrapper D CLK RESET_B Q VDD VSS\nx0 D CLK RESET_B Q VDD VSS entrysync_sync2r_x1\n.ends\n"
    find_net(wrapper, "wrapper", "x0.x1_ma")
    with pytest.raises(MetaError, match="has no net x1_mc"):
        find_net(wrapper, "wrapper", "x0.x1_mc")
    with pytest.raises(MetaError, match="no instance x9"):
        find_net(wrapper, "wrapper", "x9.x1_ma")


def test_the_synchroniser_is_watched_at_its_first_stage():
    dut = FLOPS["entrysync_sync2r_x1"].dut
    assert dut.observed_node == "x1.q1"
    assert FLOPS["entrysync_dffr_x1"].dut.observed_node == "q"
    stopped = GOOD.replace("stop  when v(q)", "stop  when v(x1.q1)")
    assert read_log(stopped, EDGE, 0, "log", "x1.q1").stop == "q"
    with pytest.raises(MetaError, match="unknown condition"):
        read_log(stopped, EDGE, 0, "log", "q")


def test_the_synchroniser_s_deck_stops_and_measures_at_its_first_stage(tmp_path):
    netlist = tmp_path / "sync2r.spice"
    netlist.write_text(SYNC2R)
    simulate = Ngspice(tmp_path, tmp_path / "header.spice", [netlist], FLOPS["entrysync_sync2r_x1"].dut, 1.2, 3000.0)
    deck = simulate.deck(Transient("edge", 150.0))
    assert "stop when v(x1.q1) > " in deck
    assert "meas tran tq when v(x1.q1)=" in deck and "meas tran tdecided when v(x1.q1)=" in deck
    assert "v(x1.x1_ma) - v(x1.x1_mb)" in deck
    with pytest.raises(MetaError, match="has no net x1_sx"):
        Ngspice(tmp_path, tmp_path / "header.spice", [netlist],
                Dut("entrysync_sync2r_x1", ("x1_ma", "x1_mb"), ("x1_sa", "x1_sx"), "q1"), 1.2, 3000.0)


# f_max and the MTBF curve at the figures that meta_sync2r measured at tt

SYNC2R_TT = dict(tau_m_ps=32.385, tau_s_ps=36.257, tw_ps=88.08, tcq_ps=187.3, tsu_ps=190.08)


def sync2r_tt(**change):
    figures = dict(SYNC2R_TT, **change)
    return crossing(2, figures["tau_m_ps"], figures["tau_s_ps"], figures["tw_ps"], figures["tcq_ps"], figures["tsu_ps"])


def test_fmax_of_sync2r_at_tt_against_a_hand_calculation():
    # at 565.73 MHz the half period is 883.81 ps: (883.81 - 187.3) / 32.385 = 21.507 and
    # (883.81 - 190.08) / 36.257 = 19.134, 40.641 in all; T_w f f / 2 = 88.08e-12 * 565.73e6 *
    # 282.87e6 = 1.4095e7, whose log is 16.461; 40.641 - 16.461 = 24.180, and ln(1,000 years) =
    # ln(3.156e10 s) = 24.175, so 565.73 MHz is f_max to within the last digit
    assert sync2r_tt()["fmax_mhz"] == pytest.approx(565.73, rel=0.01)


def test_mtbf_of_sync2r_at_tt_against_a_hand_calculation():
    # at 400 MHz: (1250 - 187.3) / 32.385 + (1250 - 190.08) / 36.257 = 32.815 + 29.233 = 62.048;
    # ln(88.08e-12 * 4e8 * 2e8) = ln(7.046e6) = 15.768; 62.048 - 15.768 = 46.280, that is 10^20.099 s
    # or 10^12.600 years
    log_seconds = log_mtbf(400e6, 2, 32.385, 36.257, 88.08, 187.3, 190.08)
    assert (log_seconds - math.log(YEAR_S)) / math.log(10) == pytest.approx(12.600, abs=0.005)


def test_a_doubled_tau_moves_fmax_as_the_hand_calculation_says():
    # at 324.50 MHz the half period is 1540.83 ps: 1353.53 / 64.77 = 20.897 and 1350.75 / 72.514 =
    # 18.627, 39.525 in all; T_w f f / 2 = 88.08e-12 * 324.5e6 * 162.25e6 = 4.637e6, whose log is
    # 15.350; 39.525 - 15.350 = 24.175, the 1,000 years
    doubled = sync2r_tt(tau_m_ps=2 * 32.385, tau_s_ps=2 * 36.257)["fmax_mhz"]
    assert doubled == pytest.approx(324.50, rel=0.01)
    assert doubled / sync2r_tt()["fmax_mhz"] == pytest.approx(324.50 / 565.73, rel=0.01)


def test_the_latches_exchanged_change_the_mtbf_by_the_hand_calculated_step():
    # the two terms exchange their time constants, so at any rate the log of the MTBF moves by
    # (t_su - t_cq) (1 / tau_m - 1 / tau_s) = 2.78 * (0.030878 - 0.027581) = 0.009167
    for f in (300e6, 565.7e6):
        measured = log_mtbf(f, 2, 32.385, 36.257, 88.08, 187.3, 190.08)
        exchanged = log_mtbf(f, 2, 36.257, 32.385, 88.08, 187.3, 190.08)
        assert measured - exchanged == pytest.approx(0.009167, rel=0.001)
    assert sync2r_tt()["fmax_mhz"] > sync2r_tt(tau_m_ps=36.257, tau_s_ps=32.385)["fmax_mhz"]


def test_the_curve_runs_from_100_mhz_to_fmax_in_equal_ratios():
    out = sync2r_tt()
    rates = [out[f"curve_mhz_{k}"] for k in range(1, 7)]
    assert rates[0] == pytest.approx(100.0) and rates[-1] == out["fmax_mhz"]
    ratios = [b / a for a, b in zip(rates, rates[1:])]
    assert ratios == pytest.approx([ratios[0]] * 5)
    years = [out[f"curve_log10_years_{k}"] for k in range(1, 7)]
    assert years == sorted(years, reverse=True)
    # f_max is the lower end of its last bracket, 1e-4 of itself, so its MTBF lies just above
    assert 3.0 <= years[-1] < 3.01
    assert out["tsu_ps"] == 190.08


def test_a_curve_with_no_room_above_its_first_rate_fails():
    assert rates_hz(100.1e6)[0] == 100e6
    with pytest.raises(MetaError, match="not above"):
        rates_hz(100e6)
    with pytest.raises(MetaError, match="3.29145 MHz is not above"):
        sync2r_tt(tau_m_ps=1e4, tau_s_ps=1e4)
