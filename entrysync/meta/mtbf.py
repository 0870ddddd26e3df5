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
