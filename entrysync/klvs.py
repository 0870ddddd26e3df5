from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from .kit import kit_path
from .layout.config import ConfigError, load_config
from .netlist import NetlistError, parse_spice

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
TAP_FLAG = "--disable_tap_extraction"
MATCHING = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)


class KlvsError(Exception):
    pass


def deck_flags(python: str, script: Path) -> list[str]:
    """The flags of the run: devices combined, and the ties left out where the script offers it."""
    done = subprocess.run([python, str(script), "--help"], capture_output=True, text=True)
    if done.returncode != 0:
        raise KlvsError(f"{script.name} --help exited with {done.returncode}")
    flags = ["--combine_devices"]
    if TAP_FLAG in done.stdout:
        flags.append(TAP_FLAG)
    return flags


def ports_of(cdl: Path, cell: str) -> list[str]:
    """The ports of the CDL's subcircuit, read as written (no guard: the verdict judges the rest)."""
    try:
        subckts = parse_spice(cdl.read_text(), str(cdl))
    except (OSError, NetlistError) as e:
        raise KlvsError(f"cannot read {cdl}: {e}") from None
    found = [s for s in subckts.values() if s.name.lower() == cell.lower()]
    if not found:
        raise KlvsError(f"{cdl} defines no subcircuit {cell}")
    return list(found[0].ports)


def run_deck(cell: str, gds: Path, cdl: Path, folder: Path, python: str = "python3") -> Path:
    """Run the PDK's run_lvs.py in a folder of its own; the path of the .lvsdb it should leave."""
    script = kit_path(DECK, KlvsError)
    for path in (gds, cdl):
        if not path.is_file():
            raise KlvsError(f"{path} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [python, str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
               f"--topcell={cell}", f"--run_dir={folder.resolve()}", *deck_flags(python, script)]
    (folder / "command").write_text(" ".join(command) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    # the script exits 0 on a mismatch, so its code tells only of a crash
    if done.returncode != 0:
        raise KlvsError(f"{script.name} exited with {done.returncode}; see {folder / 'run.log'}")
    return folder / f"{gds.stem}.lvsdb"


def verdict(lvsdb: Path, cell: str, ports: list[str], with_logic: bool) -> str | None:
    """None when the .lvsdb holds a match of a schematic that is really there; else the reason."""
    if not lvsdb.is_file() or lvsdb.stat().st_size == 0:
        return f"no .lvsdb at {lvsdb}, or an empty one"
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as e:  # klayout raises its own RuntimeError on a bad file
        return f"unreadable .lvsdb {lvsdb.name}: {str(e).splitlines()[0]}"
    xref, schematic = lvs.xref(), lvs.reference
    if xref is None or schematic is None:
        return f"{lvsdb.name} holds no cross-reference or no schematic"

    # the schematic first: a reference the deck reads as empty must not count as a match
    top = next((c for c in schematic.each_circuit() if c.name.lower() == cell.lower()), None)
    if top is None:
        return f"the schematic holds no circuit {cell}"
    pins = {p.name().lower() for p in top.each_pin()}
    absent = [p for p in ports if p.lower() not in pins]
    if absent:
        return f"the schematic's {cell} lacks the port(s) {', '.join(absent)}"
    if with_logic and not any(True for _ in top.each_device()):
        return f"the schematic's {cell} holds no device, so it reads as empty"

    # then the cross-reference
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        return f"{lvsdb.name} compares no circuit"
    for pair in pairs:
        if pair.status() not in MATCHING:
            a, b = pair.first(), pair.second()
            names = f"{a.name if a else '-'} against {b.name if b else '-'}"
            return f"the netlists do not match: circuit {names} is {_status(pair.status())}"
    return _ports_on_their_nets(xref, top)


def _ports_on_their_nets(xref, top) -> str | None:
    """The deck matches by topology alone, so check that each port of the schematic's top
    circuit lies on the layout net that a label of the same name names."""
    pair = next((p for p in xref.each_circuit_pair() if p.second() is not None and p.second().name == top.name), None)
    if pair is None or pair.first() is None:
        return f"the cross-reference pairs no layout circuit with the schematic's {top.name}"
    for nets in xref.each_net_pair(pair):
        layout, schematic = nets.first(), nets.second()
        if schematic is None:
            continue
        for ref in schematic.each_pin():
            port = ref.pin().name()
            if layout is None or layout.name.lower() != port.lower():
                found = "no layout net" if layout is None else f"the layout net {layout.name or '(unnamed)'}"
                return f"the schematic's port {port} lies on {found}"
    return None


def _status(status) -> str:
    names = {kdb.NetlistCrossReference.NoMatch: "no match", kdb.NetlistCrossReference.Mismatch: "a mismatch",
             kdb.NetlistCrossReference.Skipped: "skipped", kdb.NetlistCrossReference.None_: "not compared"}
    return names.get(status, str(status))


def check(cell: str, root: Path, gds: Path, cdl: Path, runs: Path, python: str = "python3") -> str | None:
    try:
        physical = load_config(root / "cells" / cell / "layout.toml").physical_only
    except ConfigError as e:
        raise KlvsError(str(e)) from None
    ports = ports_of(cdl, cell)
    lvsdb = run_deck(cell, gds, cdl, runs / cell, python)
    return verdict(lvsdb, cell, ports, with_logic=not physical)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m entrysync.klvs")
    ap.add_argument("cell")
    ap.add_argument("--gds", help="default build/gds/CELL.gds")
    ap.add_argument("--cdl", help="default build/cdl/CELL.cdl")
    ap.add_argument("--runs", default="build/klvs", help="one run folder a cell below it")
    args = ap.parse_args(argv)
    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    cdl = Path(args.cdl or f"build/cdl/{args.cell}.cdl")
    clock = time.process_time() + _children()
    try:
        reason = check(args.cell, Path.cwd(), gds, cdl, Path(args.runs))
    except KlvsError as e:
        reason = str(e)
    seconds = time.process_time() + _children() - clock
    if reason is not None:
        print(f"entrysync.klvs: error: {args.cell}: {reason}", file=sys.stderr)
        return 1
    print(f"{args.cell}: the PDK's KLayout LVS matches ({seconds:.1f} CPU-s)")
    return 0


def _children() -> float:
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
