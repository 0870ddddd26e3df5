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
    max_sites: int | None = None          # placement: widest cell allowed, in sites
    route_conflicts: int = 0
    spare_sites: int = 0
    margin: int = 0                       # router window margin, in slots
    offset: int = 0                       # slots left free before the placement
    rounds: int = 30                      # rounds of negotiated routing
    choices: int = 8                      # choices of the most nets that fit
    reserve: dict = field(default_factory=dict)  # pin -> track y in um, held edge to edge
    hints: dict = field(default_factory=dict)    # pin -> "left" or "right"
    order: tuple = ()                     # device names, one a column, left to right
    stage: bool = False                   # every signal pin keeps a stack access point
    stacks: dict = field(default_factory=dict)   # stage pin -> (slot, track y in um) of its stack's Via1
    compose: tuple = ()                   # a cell of several stages: its stage instances, left to right


def _int(table: dict, key: str, where: str, required: bool = True) -> int | None:
    v = table.get(key)
    if v is None and not required:
        return None
    least = 0 if key in ("spare_sites", "margin", "offset") else 1
    if isinstance(v, bool) or not isinstance(v, int) or v < least:
        raise ConfigError(f"{where}: {key} must be a whole number of at least {least}; found {v!r}")
    return v


def load_config(path: str | Path) -> CellConfig:
    path = Path(path)
    try:
        d = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ConfigError(f"cannot read {path}: {e}") from None
    allowed = {"cell", "physical_only", "sites", "stage", "stacks", "place", "route", "pins", "compose"}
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
    if "compose" in d:
        if set(d) - {"cell", "physical_only", "compose"}:
            raise ConfigError(f"{path}: a cell of several stages takes only cell, physical_only and [compose]")
        compose = d["compose"]
        order = compose.get("order") if isinstance(compose, dict) else None
        if not isinstance(compose, dict) or set(compose) - {"order"} or not isinstance(order, list) or len(order) < 2 \
                or not all(isinstance(x, str) and x for x in order) or len(set(order)) != len(order):
            raise ConfigError(f"{path}: [compose] order must name two or more stage instances once each; found {compose!r}")
        return CellConfig(cell, False, compose=tuple(order))
    stage = d.get("stage", False)
    if not isinstance(stage, bool):
        raise ConfigError(f"{path}: stage must be true or false; found {stage!r}")
    stacks = d.get("stacks", {})
    if not isinstance(stacks, dict) or not all(
            isinstance(v, list) and len(v) == 2 and isinstance(v[0], int) and not isinstance(v[0], bool)
            and v[0] >= 0 and isinstance(v[1], (int, float)) and not isinstance(v[1], bool)
            for v in stacks.values()):
        raise ConfigError(f"{path}: [stacks] must map stage pins to [slot, track height in um]; found {stacks!r}")
    if stacks and not stage:
        raise ConfigError(f"{path}: [stacks] is for a stage cell, and stage is not true")
    place, route, pins = d.get("place", {}), d.get("route", {}), d.get("pins", {})
    for name, table, keys in (("place", place, {"max_conflicts", "max_sites", "order"}),
                              ("route", route, {"max_conflicts", "spare_sites", "margin", "reserve", "offset", "rounds", "choices"})):
        if set(table) - keys:
            raise ConfigError(f"{path}: [{name}] has unknown key(s) {sorted(set(table) - keys)}")
    for pin, side in pins.items():
        if side not in SIDES:
            raise ConfigError(f"{path}: pin {pin} side {side!r} is not one of {SIDES}")
    max_sites = _int(place, "max_sites", f"{path} [place]", required=False)
    order = place.get("order", [])
    if not isinstance(order, list) or not all(isinstance(x, str) for x in order):
        raise ConfigError(f"{path}: [place] order must list device names; found {order!r}")
    reserve = route.get("reserve", {})
    if not isinstance(reserve, dict) or not all(
            isinstance(y, (int, float)) and not isinstance(y, bool) for y in reserve.values()):
        raise ConfigError(f"{path}: [route] reserve must map pins to track heights in um; found {reserve!r}")
    return CellConfig(
        cell=cell, physical_only=False,
        place_conflicts=_int(place, "max_conflicts", f"{path} [place]"),
        max_sites=max_sites,
        route_conflicts=_int(route, "max_conflicts", f"{path} [route]"),
        spare_sites=_int(route, "spare_sites", f"{path} [route]"),
        margin=_int(route, "margin", f"{path} [route]"),
        offset=_int(route, "offset", f"{path} [route]", required=False) or 0,
        rounds=_int(route, "rounds", f"{path} [route]", required=False) or 30,
        choices=_int(route, "choices", f"{path} [route]", required=False) or 8,
        reserve=dict(reserve),
        hints=dict(pins),
        order=tuple(order),
        stage=stage,
        stacks={pin: (v[0], float(v[1])) for pin, v in stacks.items()},
    )
