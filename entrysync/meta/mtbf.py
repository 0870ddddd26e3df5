from __future__ import annotations

import math

from .fit import MetaError

YEAR_S = 3.156e7
TARGET_S = 1000 * YEAR_S
# f_max is bisected over this range of clock frequencies, Hz, to this resolution
F_RANGE = (1e6, 1e11)
F_RESOLUTION = 1e-4


def resolve_time_ps(f_hz: float, stages: int, tcq_ps: float, tsu_ps: float) -> tuple[float, float, float]:
    """Time the master, the slave and all further stages have to resolve before the next edge,
    ps. Every stage after the first two must itself produce its output and meet the next
    stage's setup, so it gains a period less clock-to-Q and setup, not a whole period."""
    if stages < 2:
        raise MetaError(f"an MTBF needs two stages or more, not {stages}")
    period = 1e12 / f_hz
    t_m = period / 2 - tcq_ps
    t_s = period / 2 - tsu_ps
    further = (stages - 2) * (period - tcq_ps - tsu_ps)
    return t_m, t_s, further


def log_mtbf(f_hz: float, stages: int, tau_m_ps: float, tau_s_ps: float, tw_ps: float, tcq_ps: float,
             tsu_ps: float) -> float:
    """Natural log of the mean time between failures of one bit in seconds, with data changing
    at half the clock frequency."""
    if min(tau_m_ps, tau_s_ps, tw_ps) <= 0:
        raise MetaError(f"tau_m {tau_m_ps}, tau_s {tau_s_ps} and T_w {tw_ps} ps must all be positive")
    t_m, t_s, further = resolve_time_ps(f_hz, stages, tcq_ps, tsu_ps)
    exponent = t_m / tau_m_ps + t_s / tau_s_ps + further / max(tau_m_ps, tau_s_ps)
    return exponent - math.log(tw_ps * 1e-12 * f_hz * f_hz / 2)


def fmax_hz(stages: int, tau_m_ps: float, tau_s_ps: float, tw_ps: float, tcq_ps: float, tsu_ps: float) -> float:
    """The highest clock frequency at which the MTBF is still 1,000 years, by bisection."""
    def holds(f):
        return log_mtbf(f, stages, tau_m_ps, tau_s_ps, tw_ps, tcq_ps, tsu_ps) >= math.log(TARGET_S)
    low, high = F_RANGE
    if not holds(low):
        raise MetaError(f"the MTBF is under 1,000 years even at {low:g} Hz")
    if holds(high):
        raise MetaError(f"the MTBF is still 1,000 years at {high:g} Hz")
    while high / low - 1 > F_RESOLUTION:
        middle = math.sqrt(low * high)
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


# the MTBF curve, from this clock frequency to f_max, Hz
CURVE_FROM_HZ = 100e6
CURVE_POINTS = 6


def rates_hz(f_max: float) -> list[float]:
    """Clock frequencies from CURVE_FROM_HZ to f_max, evenly spaced on a log axis."""
    if not f_max > CURVE_FROM_HZ:
        raise MetaError(f"f_max of {f_max / 1e6:g} MHz is not above the curve's first rate of {CURVE_FROM_HZ / 1e6:g} MHz")
    step = (f_max / CURVE_FROM_HZ) ** (1 / (CURVE_POINTS - 1))
    return [CURVE_FROM_HZ * step ** k for k in range(CURVE_POINTS - 1)] + [f_max]


def crossing(stages: int, tau_m_ps: float, tau_s_ps: float, tw_ps: float, tcq_ps: float,
             tsu_ps: float) -> dict[str, float]:
    """f_max of a crossing of flops in series, and the log10 of its MTBF in years at each rate
    of the curve."""
    f_max = fmax_hz(stages, tau_m_ps, tau_s_ps, tw_ps, tcq_ps, tsu_ps)
    out = {"tsu_ps": tsu_ps, "fmax_mhz": f_max / 1e6}
    for k, f in enumerate(rates_hz(f_max), 1):
        out[f"curve_mhz_{k}"] = f / 1e6
        out[f"curve_log10_years_{k}"] = (log_mtbf(f, stages, tau_m_ps, tau_s_ps, tw_ps, tcq_ps, tsu_ps)
                                         - math.log(YEAR_S)) / math.log(10)
    return out
