import math
import sys
from pathlib import Path

from bench import BenchError, arguments, ngspice, prepare

TCLK = 800e-12
WINDOW = {"tt": 1.5e-9, "ss": 2.5e-9}
BRACKET_PS = (-50.0, 450.0)
RESOLUTION_PS = 1e-6
OFFSETS_PS = (1e-1, 1e-2, 1e-3, 1e-4)
NOMINAL_PS = 100.0


class Bench:
    def __init__(self, folder: Path, corner: str, cell: Path):
        self.folder, self.corner, self.cell = folder, corner, cell
        self.tstop = TCLK + WINDOW[corner]
        self.count = 0

    def run(self, delta_ps: float, tfall: float | None) -> dict:
        """One transient, the data edge delta_ps before the clock edge (50 % points); with no
        tfall the clock stays high past the window."""
        self.count += 1
        run = prepare(self.folder / f"{self.count:02d}", self.corner, self.cell)
        tdata = TCLK - delta_ps * 1e-12
        tfall = self.tstop + 1e-9 if tfall is None else tfall
        (run / "params.sp").write_text(
            f".param tclk={TCLK!r} tfall={tfall!r} tdata={tdata!r} tstop={self.tstop!r}\n")
        (run / "tau.sp").write_text((Path(__file__).parent / "tau.sp").read_text())
        return ngspice(run, "tau.sp")

    def captures(self, delta_ps: float, tfall: float | None, latch: str) -> bool:
        end = self.run(delta_ps, tfall)[f"{latch}_end"]
        if end is None:
            raise BenchError(f"run {self.count}: no {latch}_end")
        return end > 0

    def balance(self, tfall: float | None, latch: str) -> float:
        """Capture-side end of the final bracket of the data offset, in ps."""
        late, early = BRACKET_PS
        if self.captures(late, tfall, latch) or not self.captures(early, tfall, latch):
            raise BenchError(f"{latch}: the bracket {BRACKET_PS} ps does not hold the balance point")
        while early - late > RESOLUTION_PS:
            middle = 0.5 * (late + early)
            if self.captures(middle, tfall, latch):
                early = middle
            else:
                late = middle
        return early

    def crossings(self, delta_ps: float, tfall: float | None, nodes: tuple[str, ...]) -> list[float]:
        """Crossing times of nodes after the clock edge, in ps, checked against the window."""
        figures = self.run(delta_ps, tfall)
        times = []
        for node in nodes:
            time = figures[f"{node}_cross"]
            if time is None:
                raise BenchError(f"run {self.count}: {node} does not cross")
            if time > TCLK + 0.95 * WINDOW[self.corner]:
                raise BenchError(f"run {self.count}: {node} crosses in the last 5 % of the window")
            if tfall is not None and time < tfall:
                raise BenchError(f"run {self.count}: {node} crosses before the falling clock edge")
            times.append((time - TCLK) * 1e12)
        return times


def fit(offsets: list[float], times: list[float]) -> tuple[float, float, float]:
    """Least squares of t = a - tau*ln(offset): a, tau and the largest residual."""
    x = [math.log(o) for o in offsets]
    mean_x, mean_t = sum(x) / len(x), sum(times) / len(times)
    slope = (sum((xi - mean_x) * (ti - mean_t) for xi, ti in zip(x, times))
             / sum((xi - mean_x) ** 2 for xi in x))
    a = mean_t - slope * mean_x
    residual = max(abs(ti - (a + slope * xi)) for xi, ti in zip(x, times))
    return a, -slope, residual


def slopes(bench: Bench, delta0: float, tfall: float | None, nodes: tuple[str, ...]) -> list[float]:
    runs = [bench.crossings(delta0 + o, tfall, nodes) for o in OFFSETS_PS]
    taus = []
    for node, times in zip(nodes, zip(*runs)):
        _, tau, residual = fit(list(OFFSETS_PS), list(times))
        spread = max(times) - min(times)
        print(f"{node}_times_ps = {' '.join(f'{t:.3f}' for t in times)}")
        if residual > 0.02 * spread:
            raise BenchError(f"{node}: fit residual {residual:.3f} ps is over 2 % of {spread:.3f} ps")
        taus.append(tau)
    return taus


def main() -> int:
    corner, cell, folder = arguments("tau of both latches of entrysync_dffr_x1", "tau")
    bench = Bench(folder, corner, cell)
    try:
        delta_m = bench.balance(None, "master")
        tcq_nom, = bench.crossings(delta_m + NOMINAL_PS, None, ("q",))
        tau_m, tau_q = slopes(bench, delta_m, None, ("master", "q"))
        # the slave's own balance point, with CLK falling while the master is still undecided
        tfall = TCLK + (tcq_nom + 2 * tau_m) * 1e-12
        delta_s = bench.balance(tfall, "slave")
        tau_s, = slopes(bench, delta_s, tfall, ("slave",))
    except BenchError as e:
        print(f"tau.py: {e}", file=sys.stderr)
        return 1
    print(f"delta_m_ps = {delta_m:.7f}")
    print(f"delta_s_ps = {delta_s:.7f}")
    print(f"tcq_nom_ps = {tcq_nom:.2f}")
    print(f"tau_m_ps = {tau_m:.2f}")
    print(f"tau_m_q_ps = {tau_q:.2f}")
    print(f"tau_s_ps = {tau_s:.2f}")
    print(f"transients = {bench.count}")
    window_ps = WINDOW[corner] * 1e12
    if window_ps < tcq_nom + 16 * max(tau_m, tau_s):
        print(f"tau.py: the window of {window_ps:.0f} ps is shorter than tcq_nom + 16 tau",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
