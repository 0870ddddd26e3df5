from __future__ import annotations

import argparse
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .kit import kit_path

DECK = "libs.tech/klayout/tech/drc/run_drc.py"
RULE_PREFIX = "Ant."


class AntennaError(Exception):
    pass


def violations(report: str | Path, top: str) -> Counter:
    """The violations of an antenna report, counted by rule; a report that cannot be read raises."""
    path = Path(report)
    if not path.is_file():
        raise AntennaError(f"no antenna report {path}")
    if path.stat().st_size == 0:
        raise AntennaError(f"the antenna report {path} is empty")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise AntennaError(f"cannot parse the antenna report {path}: {e}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is no KLayout report database (its root is <{root.tag}>)")

    # the run's top cell and the rules it checked
    named = root.findtext("top-cell")
    if named != top:
        raise AntennaError(f"{path} checked the top cell {named}, not {top}")
    section = root.find("categories")
    rules = [] if section is None else [_unquoted(c.findtext("name", "")) for c in section.findall("category")]
    if not any(rule.startswith(RULE_PREFIX) for rule in rules):
        raise AntennaError(f"{path} lists no antenna rule, so no antenna check ran")

    # every item under a rule of the report
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path} has no <items> section")
    found: Counter = Counter()
    for item in items.findall("item"):
        rule = _unquoted(item.findtext("category", ""))
        if rule not in rules:
            raise AntennaError(f"{path} holds an item under {rule!r}, which is no rule of the report")
        found[rule] += 1
    return found


def _unquoted(name: str) -> str:
    return name.strip().strip("'")


def run_deck(gds: Path, top: str, folder: Path, python: str = "python3") -> Path:
    """Run the PDK's run_drc.py with its antenna rules alone; the report it should leave."""
    script = kit_path(DECK, AntennaError)
    if not gds.is_file():
        raise AntennaError(f"no GDS {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{gds.stem}_{top}_antenna.lyrdb"
    report.unlink(missing_ok=True)
    command = [python, str(script), f"--path={gds.resolve()}", f"--topcell={top}",
               f"--run_dir={folder.resolve()}", "--antenna_only"]
    (folder / "command").write_text(" ".join(command) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    # the script exits 1 on violations as on a crash, so only the report judges
    if done.returncode not in (0, 1):
        raise AntennaError(f"{script.name} exited with {done.returncode}; see {folder / 'run.log'}")
    return report


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m entrysync.antenna")
    parser.add_argument("gds", help="the layout, or with --report the antenna report itself")
    parser.add_argument("--top", required=True)
    parser.add_argument("--runs", default="build/antenna", help="the run's folder")
    parser.add_argument("--report", action="store_true", help="read a report, run nothing")
    args = parser.parse_args(argv)
    try:
        report = Path(args.gds) if args.report else run_deck(Path(args.gds), args.top, Path(args.runs))
        found = violations(report, args.top)
    except AntennaError as e:
        print(f"entrysync.antenna: error: {e}", file=sys.stderr)
        return 1
    if found:
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(found.items()))
        print(f"entrysync.antenna: error: {args.top}: {sum(found.values())} antenna violations ({rules})"
              f" in {report}", file=sys.stderr)
        return 1
    print(f"{args.top}: no antenna violation in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
