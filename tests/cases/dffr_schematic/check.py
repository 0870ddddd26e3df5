import sys
from pathlib import Path

from bench import BenchError, arguments, ngspice, prepare

HALF_PERIOD_PS = 500.0
LIMITS = {
    "function.sp": {
        "capture_one_pct": (90, None),
        "tcq_rise_ps": (0, HALF_PERIOD_PS),
        "hold_one_min_pct": (90, None),
        "capture_zero_pct": (None, 10),
        "tcq_fall_ps": (0, HALF_PERIOD_PS),
        "hold_zero_max_pct": (None, 10),
        "set_one_pct": (90, None),
        "clear_high_ps": (0, HALF_PERIOD_PS),
        "clear_max_pct": (None, 10),
        "recover_one_pct": (90, None),
        "clear_low_ps": (0, HALF_PERIOD_PS),
        "clear_low_max_pct": (None, 10),
    },
    "margin.sp": {
        "write_master_pct": (None, None),
        "clear_master_pct": (None, None),
        "write_slave_pct": (None, None),
        "clear_slave_pct": (None, None),
        "trip_master_pct": (None, None),
        "trip_slave_pct": (None, None),
    },
}
# a write or clear must pull its node this far below the pair's trip point, in % of VDD
MARGIN_PCT = 10
MARGINS = {"write_master_pct": "trip_master_pct", "clear_master_pct": "trip_master_pct",
           "write_slave_pct": "trip_slave_pct", "clear_slave_pct": "trip_slave_pct"}


def judge(figures: dict[str, float | None], limits: dict) -> list[str]:
    wrong = []
    for name, (low, high) in limits.items():
        value = figures.get(name)
        if value is None:
            wrong.append(f"{name} is missing")
            continue
        print(f"{name} = {value:.2f}")
        if low is not None and value < low or high is not None and value > high:
            wrong.append(f"{name} = {value:.2f} is outside {low} .. {high}")
    return wrong


def main() -> int:
    corner, cell, folder = arguments("function and margins of entrysync_dffr_x1", "check")
    wrong = []
    try:
        figures = {}
        for deck, limits in LIMITS.items():
            run = prepare(folder / Path(deck).stem, corner, cell)
            (run / deck).write_text((Path(__file__).parent / deck).read_text())
            figures.update(ngspice(run, deck))
            wrong += judge(figures, limits)
    except BenchError as e:
        print(f"check.py: {e}", file=sys.stderr)
        return 1
    for node, trip in MARGINS.items():
        if None not in (figures.get(node), figures.get(trip)):
            if figures[trip] - figures[node] < MARGIN_PCT:
                wrong.append(f"{node} is less than {MARGIN_PCT} % of VDD below {trip}")
    for line in wrong:
        print(f"check.py: {line}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
