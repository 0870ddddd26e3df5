from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path

from .views.lef import LefError, read_ports

KIT_PREFIX = "sg13g2_"
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign"}
IDENTIFIER = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
INSTANTIATED = re.compile(r"^\s*(entrysync_\w+)\s+(\w+)\s*\(", re.M)
SYNCHRONISER = "entrysync_sync2r_x1"
SYNCHRONISERS = 4
DEF_ROW = re.compile(r"^\s*ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s", re.M)
DEF_COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)(.*)$", re.S)
DEF_PLACEMENT = re.compile(r"\+\s*(?:PLACED|FIXED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)")


class BlockError(Exception):
    pass


def row_cells(config: str | Path) -> list[str]:
    """The row cells of the sign-off configuration: its library's cells less those with row = false."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BlockError(f"cannot read {path}: {e}") from None
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise BlockError(f"{path} lists no [library] cells")
    blocks = {c.get("name") for c in data.get("cell", []) if c.get("row") is False}
    return [c for c in cells if c not in blocks]


def instantiated(rtl: str | Path) -> dict[str, str]:
    """The entrysync cells that the block's Verilog instantiates, by instance name."""
    path = Path(rtl)
    if not path.is_file():
        raise BlockError(f"no Verilog file {path}")
    found: dict[str, str] = {}
    for master, name in INSTANTIATED.findall(_uncommented(path.read_text())):
        if name in found:
            raise BlockError(f"{path} instantiates {name} twice")
        found[name] = master
    if not found:
        raise BlockError(f"{path} instantiates no entrysync cell")
    return found


def read_netlist(netlist: str | Path) -> dict[str, str]:
    """The instances of a structural Verilog netlist of one module, as name: master."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"no netlist {path}")
    text = _uncommented(path.read_text())
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise BlockError(f"{path} holds {len(modules)} modules, not one")

    # the header ends at the first semicolon, then one statement each
    statements = modules[0].split(";")[1:]
    instances: dict[str, str] = {}
    for statement in statements:
        statement = statement.strip()
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(statement)
        if match is None:
            line = statement.splitlines()[0]
            raise BlockError(f"{path}: cannot read the statement {line!r}")
        master, name = match.group(1), match.group(2).lstrip("\\")
        if name in instances:
            raise BlockError(f"{path} names the instance {name} twice")
        instances[name] = master
    if not instances:
        raise BlockError(f"{path} holds no instance")
    return instances


def check(instances: dict[str, str], expected: dict[str, str], cells: list[str]) -> list[str]:
    """What is wrong with the placed cells: every row cell used, every instance as written."""
    faults = []
    used = set(instances.values())
    for cell in cells:
        if cell not in used:
            faults.append(f"no instance of the row cell {cell}")
    for name, master in sorted(expected.items()):
        placed = instances.get(name)
        if placed is None:
            faults.append(f"{name} ({master}) is missing: removed or renamed")
        elif placed.startswith(KIT_PREFIX):
            faults.append(f"the kit cell {placed} stands where {name} was instantiated as {master}")
        elif placed != master:
            faults.append(f"{name}, instantiated as {master}, is now {placed}: resized")
    return faults


def placed_rows(placement: str | Path, master: str) -> dict[str, int]:
    """The row, counted from the bottom, of each instance of one master in a placed DEF."""
    path = Path(placement)
    if not path.is_file():
        raise BlockError(f"no DEF file {path}")
    text = path.read_text()
    rows = sorted({int(y) for _, y in DEF_ROW.findall(text)})
    if not rows:
        raise BlockError(f"{path} holds no ROW")
    section = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.M | re.S)
    if section is None:
        raise BlockError(f"{path} holds no COMPONENTS section that ends")

    # one statement each, as the netlist
    found: dict[str, int] = {}
    for statement in section.group(1).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        match = DEF_COMPONENT.match(statement)
        if match is None:
            raise BlockError(f"{path}: cannot read the component {statement.splitlines()[0]!r}")
        name, cell, options = match.groups()
        if cell != master:
            continue
        position = DEF_PLACEMENT.search(options)
        if position is None:
            raise BlockError(f"{path}: {name} ({master}) is not placed")
        y = int(position.group(2))
        if y not in rows:
            raise BlockError(f"{path}: {name} ({master}) at y = {y} stands on no row")
        found[name] = rows.index(y)
    return found


def check_synchronisers(rows: dict[str, int]) -> list[str]:
    """What is wrong with the placed synchronisers: too few, or none in adjacent rows."""
    faults = []
    if len(rows) < SYNCHRONISERS:
        faults.append(f"the block places {len(rows)} {SYNCHRONISER}, fewer than {SYNCHRONISERS}")
    occupied = sorted(set(rows.values()))
    if not any(row + 1 in occupied for row in occupied):
        listed = ", ".join(str(row) for row in occupied) or "none"
        faults.append(f"no two {SYNCHRONISER} sit in adjacent rows (rows {listed})")
    return faults


def write_blackboxes(cells: list[str], liberty: str | Path, cdl: str | Path) -> str:
    """Verilog black boxes of the cells that the Liberty does not hold, with their CDL's ports."""
    path = Path(liberty)
    if not path.is_file():
        raise BlockError(f"no Liberty file {path}")
    described = set(re.findall(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", path.read_text()))
    out = []
    for cell in cells:
        if cell in described:
            continue
        try:
            ports = [p for p in read_ports(Path(cdl) / f"{cell}.cdl", cell) if p.use == "SIGNAL"]
        except LefError as e:
            raise BlockError(str(e)) from None
        declared = ", ".join(f"{p.direction.lower()} {p.name}" for p in ports)
        out += ["(* blackbox *)", f"module {cell} ({declared});", "endmodule", ""]
    return "\n".join(out)


def _uncommented(text: str) -> str:
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m entrysync.block")
    commands = parser.add_subparsers(dest="command", required=True)
    checked = commands.add_parser("check", help="the instances of the block's final netlist")
    checked.add_argument("netlist")
    checked.add_argument("--rtl", default="block/cdc_demo.v")
    checked.add_argument("--config", default="signoff/entrysync.toml")
    checked.add_argument("--def", dest="placement", help="the placed DEF, by default 6_final.def beside the netlist")
    boxes = commands.add_parser("blackbox", help="black boxes of the cells with no Liberty yet")
    boxes.add_argument("cells", nargs="+")
    boxes.add_argument("--liberty", default="build/lib/entrysync_typ_1p20V_25C.lib")
    boxes.add_argument("--cdl", default="build/cdl")
    boxes.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "blackbox":
            text = write_blackboxes(args.cells, args.liberty, args.cdl)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            print(f"wrote {args.out}")
            return 0
        instances = read_netlist(args.netlist)
        faults = check(instances, instantiated(args.rtl), row_cells(args.config))
        placement = args.placement or Path(args.netlist).with_name("6_final.def")
        rows = placed_rows(placement, SYNCHRONISER)
        faults += check_synchronisers(rows)
    except BlockError as e:
        print(f"entrysync.block: error: {e}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"entrysync.block: error: {fault}", file=sys.stderr)
    if faults:
        return 1
    entrysync = sum(1 for master in instances.values() if master.startswith("entrysync_"))
    print(f"{args.netlist}: {len(instances)} instances, {entrysync} of entrysync cells,"
          " every row cell placed and every entrysync instance as written")
    listed = ", ".join(str(row) for row in sorted(rows.values()))
    print(f"{placement}: {len(rows)} {SYNCHRONISER} in rows {listed}, at least two in adjacent rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
