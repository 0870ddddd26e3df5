from __future__ import annotations

import math
from typing import Callable

from .spice import CharError

RESOLUTION_PS = 1.0
# a search steps this far from a seed on a plane or a line through the entries found before it
PLANE_STEP_PS = 2.0
LINE_STEP_PS = 4.0
# and doubles its step this many times at most before it gives up
WIDENINGS = 12


def least_passing(passes: Callable[[float], bool], seed_ps: float, step_ps: float, where: str,
                  floor_ps: float = -math.inf, resolution_ps: float = RESOLUTION_PS,
                  widenings: int = WIDENINGS) -> tuple[float, int]:
    """The least passing value to the resolution. The seed is run first, then points one, two,
    four and more steps from it on the side that it points to, until one lies across the
    threshold, and the bracket so found is halved. Nothing below the floor is run. Returns the
    value and the count of runs."""
    seen: dict[float, bool] = {}

    def judged(x: float) -> bool:
        if x not in seen:
            seen[x] = passes(x)
        return seen[x]

    start = max(seed_ps, floor_ps)
    reach = step_ps
    if judged(start):
        low, high = max(start - reach, floor_ps), start
        while judged(low):
            if low <= floor_ps:
                raise CharError(f"{where}: {low:g} ps passes, and nothing shorter can be run")
            if len(seen) > widenings + 1:
                raise CharError(f"{where}: no threshold between {low:g} and {start:g} ps")
            reach *= 2
            low, high = max(start - reach, floor_ps), low
    else:
        low, high = start, start + reach
        while not judged(high):
            if len(seen) > widenings + 1:
                raise CharError(f"{where}: no threshold between {start:g} and {high:g} ps")
            reach *= 2
            low, high = high, start + reach
    while high - low > resolution_ps:
        middle = 0.5 * (low + high)
        if judged(middle):
            high = middle
        else:
            low = middle
    return high, len(seen)
