from __future__ import annotations

import math
from typing import Callable

from .fit import MetaError, fit_tau, figures
from .spice import Outcome, Transient

BRACKET_PS = 50.0         # each side of the stated setup
RESOLUTION_PS = 1e-6
OFFSETS_PS = (1e-1, 1e-2, 1e-3, 1e-4)
NOMINAL_PS = 100.0
SLAVE_BRACKET_PS = 5.0    # each side of the master's balance point
LATE_SHARE = 0.95         # a crossing later than this share of the window is clipped
WINDOW_TAUS = 16


def bisections(width_ps: float) -> int:
    """Halvings that bring a bracket of this width to the resolution."""
    return max(0, math.ceil(math.log2(width_ps / RESOLUTION_PS) - 1e-12))


# bracket ends, master bisection, nominal, master samples, slave ends, slave bisection, slave samples
PLANNED = (2 + bisections(2 * BRACKET_PS) + 1 + len(OFFSETS_PS)
           + 2 + bisections(2 * SLAVE_BRACKET_PS) + len(OFFSETS_PS))
RESET_RUNS = 1


class Bench:
    """Bisection bench of one flop at one corner. Offsets are data lead times before the
    clock edge in ps, larger ones storing D = 1; times are in ps after the clock edge."""

    def __init__(self, simulate: Callable[[Transient], Outcome], window_ps: float, limit: int):
        self.simulate, self.window_ps, self.limit = simulate, window_ps, limit
        self.count = 0
        self.log: list[str] = []

    def _run(self, t: Transient) -> Outcome:
        self.count += 1
        if self.count > self.limit:
            raise MetaError(f"transient {self.count} is over the limit of {self.limit}")
        return self.simulate(t)

    def stores(self, delta_ps: float, tfall_ps: float | None, latch: str) -> bool:
        out = self._run(Transient("edge", delta_ps, tfall_ps, latch))
        if out.stop is None:
            raise MetaError(f"{latch} bisection at {delta_ps!r} ps: undecided when the {self.window_ps:.0f} ps window ends")
        return out.stop == "q"

    def balance(self, low: float, high: float, tfall_ps: float | None, latch: str) -> float:
        """The capture-side end of the final bracket."""
        if not self.stores(high, tfall_ps, latch):
            raise MetaError(f"{latch}: a data lead of {high:.3f} ps does not store D; the bracket misses the balance point")
        if self.stores(low, tfall_ps, latch):
            raise MetaError(f"{latch}: a data lead of {low:.3f} ps stores D; the bracket misses the balance point")
        while high - low > RESOLUTION_PS:
            middle = 0.5 * (low + high)
            if self.stores(middle, tfall_ps, latch):
                high = middle
            else:
                low = middle
        return high

    def crossing(self, delta_ps: float, tfall_ps: float | None, latch: str) -> tuple[float, float]:
        """Q's rise through VDD/2, and the time it is decided high."""
        out = self._run(Transient("edge", delta_ps, tfall_ps, latch))
        where = f"sample at a lead of {delta_ps!r} ps"
        if out.tq_ps is None or out.decided_ps is None:
            raise MetaError(f"{where}: Q does not cross VDD/2 and go on to its rail")
        if out.decided_ps > LATE_SHARE * self.window_ps:
            raise MetaError(f"{where}: Q is decided at {out.decided_ps:.1f} ps, in the last 5 % of the {self.window_ps:.0f} ps window")
        if tfall_ps is not None and out.decided_ps < tfall_ps:
            raise MetaError(f"{where}: Q is decided at {out.decided_ps:.1f} ps, before the clock falls at {tfall_ps:.1f} ps")
        return out.tq_ps, out.decided_ps

    def measure(self, setup_ps: float, reset: bool) -> dict[str, float]:
        delta_m = self.balance(setup_ps - BRACKET_PS, setup_ps + BRACKET_PS, None, "master")
        tcq_nom, nominal = self.crossing(delta_m + NOMINAL_PS, None, "master")
        times_m = [self.crossing(delta_m + o, None, "master")[1] for o in OFFSETS_PS]
        master = fit_tau(list(OFFSETS_PS), times_m, "master")

        # the slave's own balance point, with CLK falling while the master is still undecided
        tfall = tcq_nom + 2 * master.tau
        delta_s = self.balance(delta_m - SLAVE_BRACKET_PS, delta_m + SLAVE_BRACKET_PS, tfall, "slave")
        times_s = [self.crossing(delta_s + o, tfall, "slave")[1] for o in OFFSETS_PS]
        slave = fit_tau(list(OFFSETS_PS), times_s, "slave")

        out = figures(master, slave.tau, tcq_nom, nominal)
        need = tcq_nom + WINDOW_TAUS * out["tau_ps"]
        if self.window_ps < need:
            raise MetaError(f"the window of {self.window_ps:.0f} ps is shorter than tcq_nom + {WINDOW_TAUS} tau = {need:.0f} ps")
        out["delta_m_ps"], out["delta_s_ps"] = delta_m, delta_s
        self.log = ([f"master {o!r} ps: {t:.3f} ps" for o, t in zip(OFFSETS_PS, times_m)]
                    + [f"slave {o!r} ps: {t:.3f} ps" for o, t in zip(OFFSETS_PS, times_s)])
        if reset:
            qmax = self._run(Transient("reset")).qmax
            if qmax is None:
                raise MetaError("the reset run printed no highest Q")
            out["reset_q_max"] = qmax
        out["transients"] = self.count
        return out
