import math
import subprocess
from pathlib import Path

import pytest

from entrysync.meta.bench import OFFSETS_PS, PLANNED, RESET_RUNS, Bench, bisections
from entrysync.meta.fit import Fit, MetaError, figures, fit_tau, window_ps
from entrysync.meta.loop import agreement, loop_tau, open_loop, read_loop
from entrysync.meta.mtbf import YEAR_S, fmax_hz, log_mtbf, resolve_time_ps
from entrysync.meta.spice import BENCH_NETS, Outcome, Transient, kit_wrapper, read_log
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
    done = subprocess.run(["signoff", "extract", "signoff/entrysync.toml", "sg13g2_dfrbp_1", "--to", str(tmp_path)],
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
