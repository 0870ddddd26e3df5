from __future__ import annotations

import math
from dataclasses import dataclass

from ..ngspice import SpiceError

# largest fit residual, as a share of the samples' spread
RESIDUAL_SHARE = 0.02


class MetaError(SpiceError):
    pass


@dataclass(frozen=True)
class Fit:
    a: float          # ps, the intercept of t = a - tau * ln(offset / 1 ps)
    tau: float        # ps
    residual: float   # ps, the largest
    spread: float     # ps


def fit_tau(offsets_ps: list[float], times_ps: list[float], what: str) -> Fit:
    """Least squares of t = a - tau * ln(offset) over samples at offsets from a balance point."""
    if len(offsets_ps) != len(times_ps) or len(offsets_ps) < 3:
        raise MetaError(f"{what}: {len(times_ps)} times for {len(offsets_ps)} offsets; the fit needs 3 or more of each")
    if any(not o > 0 for o in offsets_ps):
        raise MetaError(f"{what}: every offset from the balance point must be positive")
    if any(not math.isfinite(t) for t in times_ps):
        raise MetaError(f"{what}: a sample time is not a number")
    x = [math.log(o) for o in offsets_ps]
    mean_x, mean_t = sum(x) / len(x), sum(times_ps) / len(times_ps)
    sxx = sum((xi - mean_x) ** 2 for xi in x)
    if sxx == 0:
        raise MetaError(f"{what}: the offsets are all equal")
    slope = sum((xi - mean_x) * (ti - mean_t) for xi, ti in zip(x, times_ps)) / sxx
    a = mean_t - slope * mean_x
    residual = max(abs(ti - (a + slope * xi)) for xi, ti in zip(x, times_ps))
    spread = max(times_ps) - min(times_ps)
    if slope >= 0:
        raise MetaError(f"{what}: clock-to-Q does not grow towards the balance point (slope {slope:.3f} ps)")
    if residual > RESIDUAL_SHARE * spread:
        raise MetaError(f"{what}: fit residual {residual:.3f} ps is over {RESIDUAL_SHARE:.0%} of the spread {spread:.3f} ps")
    return Fit(a, -slope, residual, spread)


def window_ps(a: float, tcq_nom: float, tau_m: float) -> float:
    """T_w: the offsets, both sides of balance, at which the first stage is later than nominal."""
    if tau_m <= 0:
        raise MetaError(f"tau_m of {tau_m} ps is not positive")
    return 2 * math.exp((a - tcq_nom) / tau_m)


def figures(master: Fit, tau_s: float, tcq_nom: float, nominal: float) -> dict[str, float]:
    """The bench's figures of one flop; the slower latch sets tau. tcq_nom is taken at VDD/2,
    nominal at the level the samples are taken at, which T_w compares with the fit."""
    return {
        "tau_ps": max(master.tau, tau_s),
        "tau_m_ps": master.tau,
        "tau_s_ps": tau_s,
        "tw_ps": window_ps(master.a, nominal, master.tau),
        "tcq_nom_ps": tcq_nom,
    }
