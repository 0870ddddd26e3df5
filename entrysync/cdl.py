from __future__ import annotations

import argparse
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

from .netlist import Element, FlatCell, Mos, NetlistError, flatten, parse_spice, read_spice

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PHYSICAL_PORTS = ("VDD", "VSS")
CELL_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class CdlError(Exception):
    pass


def check_cdl(text: str, physical_only: bool, source: str = "<cdl>") -> FlatCell:
    """Parse a CDL and refuse what the PDK's LVS deck would misread."""
    try:
        subckts = parse_spice(text, source)
    except NetlistError as e:
        raise CdlError(str(e)) from None
    if len(subckts) != 1:
        raise CdlError(f"{source}: holds {len(subckts)} subcircuits; a cell's CDL holds one")
    sub = next(iter(subckts.values()))
    cell = FlatCell(sub.name, sub.ports, sub.pininfo, sub.elements, source)

    # element letters
    for e in cell.elements:
        where = f"{source}:{e.line}: {e.letter}{e.name}"
        if e.letter == "X":
            raise CdlError(f"{where}: an X line (subcircuit call, the simulation form); "
                           "the kit's KLayout LVS deck reads it as an empty schematic")
        if e.letter != "M":
            raise CdlError(f"{where}: element letter {e.letter}; "
                           "the cells of this library hold only MOS devices (M)")

    # devices and ports
    try:
        devices = cell.mos()
    except NetlistError as e:
        raise CdlError(str(e)) from None
    for d in devices:
        if d.model not in MODELS:
            raise CdlError(f"{source}: M{d.name}: model {d.model} is not one of {', '.join(MODELS)}")
    missing = [p for p in cell.ports if p not in cell.pininfo]
    if missing:
        raise CdlError(f"{source}: {cell.name}: no *.PININFO direction for port(s) {' '.join(missing)}")

    # physical-only or logic
    if physical_only:
        if devices:
            raise CdlError(f"{source}: {cell.name} is physical-only but holds {len(devices)} device(s)")
        if sorted(cell.ports) != sorted(PHYSICAL_PORTS):
            raise CdlError(f"{source}: {cell.name} is physical-only; its ports must be exactly "
                           f"VDD VSS, not {' '.join(cell.ports) or '(none)'}")
    elif not devices:
        raise CdlError(f"{source}: {cell.name} is a cell with logic (physical_only = false) "
                       "but holds no M device")
    return cell


def _um(value: float) -> str:
    # use repr, the shortest digits that read back, so 740n and 0.74u both give 0.74u
    return format(Decimal(repr(value)).normalize(), "f") + "u"


def _mos_line(d: Mos) -> str:
    return (f"M{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} "
            f"m={d.m} w={_um(d.w_um)} l={_um(d.l_um)}")


def _other_line(e: Element) -> str:
    # write it as read, so the guard refuses it by its line instead of dropping it
    params = [f"{k}={v}" for k, v in e.params.items()]
    return " ".join([f"{e.letter}{e.name}", *e.nodes, e.ref, *params])


def _project_root(path: Path) -> Path:
    """The nearest folder above path that holds pyproject.toml."""
    for folder in path.resolve().parents:
        if (folder / "pyproject.toml").is_file():
            return folder
    raise CdlError(f"{path}: no pyproject.toml above it; the project root is not known")


def _relative(path: Path, root: Path) -> str:
    try:
        return path.resolve().relative_to(root).as_posix()
    except ValueError:
        raise CdlError(f"{path} is outside the project root") from None


def _read(path: Path, what: str) -> str:
    try:
        return path.read_text()
    except OSError as e:
        raise CdlError(f"cannot read the {what} {path}: {e.strerror}") from None


def _layout_keys(path: Path, rel: str) -> tuple[str, bool]:
    try:
        data = tomllib.loads(_read(path, "layout file"))
    except tomllib.TOMLDecodeError as e:
        raise CdlError(f"{rel} is not valid TOML: {e}") from None
    cell = data.get("cell")
    if not isinstance(cell, str) or not CELL_NAME.match(cell):
        raise CdlError(f"{rel}: cell must be a cell name; found {cell!r}")
    physical_only = data.get("physical_only", False)
    if not isinstance(physical_only, bool):
        raise CdlError(f"{rel}: physical_only must be true or false; found {physical_only!r}")
    return cell, physical_only


def build_cdl(sp_path: str | Path, layout_toml_path: str | Path) -> str:
    sp_path, toml_path = Path(sp_path), Path(layout_toml_path)
    root = _project_root(sp_path)
    sp_rel, toml_rel = _relative(sp_path, root), _relative(toml_path, root)
    cell, physical_only = _layout_keys(toml_path, toml_rel)
    for path, rel in ((sp_path, sp_rel), (toml_path, toml_rel)):
        if path.resolve().parent.name != cell:
            raise CdlError(f"{rel}: the folder name is not the cell name {cell}")

    # flatten the schematic
    try:
        subckts, sources = read_spice(_read(sp_path, "schematic"), sp_path, root)
        if cell not in subckts:
            raise CdlError(f"{sp_rel}: no .SUBCKT {cell}, the cell that {toml_rel} names")
        flat = flatten(subckts, cell)
        lines = _lines(flat)
    except NetlistError as e:
        raise CdlError(str(e)) from None

    # header, netlist and guard
    text = "\n".join([
        f"* {cell}: flat CDL for LVS, generated by: python -m entrysync.cdl {cell}",
        f"* from {', '.join(sources)} and {toml_rel}.",
        "* Do not edit this file: edit the sources and run the command again.",
        *lines,
    ]) + "\n"
    check_cdl(text, physical_only, f"CDL of {cell}")
    return text


def _lines(flat: FlatCell) -> list[str]:
    missing = [p for p in flat.ports if p not in flat.pininfo]
    if missing:
        raise CdlError(f"{flat.source}: {flat.name}: no *.PININFO direction for port(s) "
                       f"{' '.join(missing)}")
    out = [f".SUBCKT {flat.name} {' '.join(flat.ports)}".rstrip(),
           "*.PININFO " + " ".join(f"{p}:{flat.pininfo[p]}" for p in flat.ports)]
    for e in flat.elements:
        out.append(_mos_line(Mos.of(e, e.source)) if e.letter == "M" else _other_line(e))
    out.append(".ENDS")
    return out


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):
        raise CdlError(f"usage: python -m entrysync.cdl CELL [--out FILE]: {message}")


def main(argv: list[str] | None = None) -> int:
    parser = _Parser(prog="python -m entrysync.cdl", description="Write the flat CDL of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--out", help="default: build/cdl/CELL.cdl")
    try:
        args = parser.parse_args(argv)
        if not CELL_NAME.match(args.cell):
            raise CdlError(f"{args.cell!r} is not a cell name")
        folder = Path("cells") / args.cell
        text = build_cdl(folder / f"{args.cell}.sp", folder / "layout.toml")
        out = Path(args.out or f"build/cdl/{args.cell}.cdl")
        try:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text, newline="\n")
        except OSError as e:
            raise CdlError(f"cannot write {out}: {e.strerror}") from None
    except CdlError as e:
        print(f"entrysync.cdl: error: {e}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
