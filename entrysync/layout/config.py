"""A cell's generator input, cells/CELL/layout.toml."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SIDES = ("left", "right")


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class CellConfig:
    cell: str
    physical_only: bool
    sites: int | None = None              # physical-only cells: their width in sites
    place_conflicts: int = 0
    max_span: int | None = None           # placement: most gate slots allowed
    route_conflicts: int = 0
    spare_sites: int = 0
    hints: dict = field(default_factory=dict)  # pin -> "left" or "right" (route.py, _pin_access)


def _int(table: dict, key: str, where: str, required: bool = True) -> int | None:
    v = table.get(key)
    if v is None and not required:
        return None
    if isinstance(v, bool) or not isinstance(v, int) or v < (0 if key == "spare_sites" else 1):
        raise ConfigError(f"{where}: {key} must be a whole number of at least "
                          f"{0 if key == 'spare_sites' else 1}; found {v!r}")
    return v


def load_config(path: str | Path) -> CellConfig:
    path = Path(path)
    try:
        d = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ConfigError(f"cannot read {path}: {e}") from None
    allowed = {"cell", "physical_only", "sites", "place", "route", "pins"}
    unknown = set(d) - allowed
    if unknown:
        raise ConfigError(f"{path}: unknown key(s) {sorted(unknown)}")
    cell = d.get("cell")
    if not isinstance(cell, str) or cell != path.parent.name:
        raise ConfigError(f"{path}: cell must name its folder, {path.parent.name}; found {cell!r}")
    physical = d.get("physical_only", False)
    if not isinstance(physical, bool):
        raise ConfigError(f"{path}: physical_only must be true or false")
    if physical:
        if set(d) - {"cell", "physical_only", "sites"}:
            raise ConfigError(f"{path}: a physical-only cell takes only cell, physical_only and sites")
        return CellConfig(cell, True, sites=_int(d, "sites", str(path)))
    place, route, pins = d.get("place", {}), d.get("route", {}), d.get("pins", {})
    for name, table, keys in (("place", place, {"max_conflicts", "max_sites"}),
                              ("route", route, {"max_conflicts", "spare_sites"})):
        if set(table) - keys:
            raise ConfigError(f"{path}: [{name}] has unknown key(s) {sorted(set(table) - keys)}")
    for pin, side in pins.items():
        if side not in SIDES:
            raise ConfigError(f"{path}: pin {pin} side {side!r} is not one of {SIDES}")
    max_sites = _int(place, "max_sites", f"{path} [place]", required=False)
    return CellConfig(
        cell=cell, physical_only=False,
        place_conflicts=_int(place, "max_conflicts", f"{path} [place]"),
        max_span=None if max_sites is None else max_sites,
        route_conflicts=_int(route, "max_conflicts", f"{path} [route]"),
        spare_sites=_int(route, "spare_sites", f"{path} [route]"),
        hints=dict(pins),
    )
