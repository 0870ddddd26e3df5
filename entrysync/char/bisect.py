from __future__ import annotations

from typing import Callable

from .spice import CharError

RESOLUTION_PS = 1.0
BRACKET_PS = 8.0


def bisect(passes: Callable[[float], bool], seed_ps: float, where: str,
           half_ps: float = BRACKET_PS, resolution_ps: float = RESOLUTION_PS) -> tuple[float, int]:
    """The least passing value of a constraint that passes above its threshold, to the
    resolution, from a bracket around a seed (a neighbour's value) whose two ends are checked
    first. Returns the value and the count of runs."""
    low, high = seed_ps - half_ps, seed_ps + half_ps
    if not passes(high):
        raise CharError(f"{where}: {high:g} ps fails, so the bracket {low:g} to {high:g} ps holds no threshold")
    if passes(low):
        raise CharError(f"{where}: {low:g} ps passes, so the bracket {low:g} to {high:g} ps holds no threshold")
    runs = 2
    while high - low > resolution_ps:
        middle = 0.5 * (low + high)
        runs += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, runs
