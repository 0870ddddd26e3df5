from __future__ import annotations

import math
from dataclasses import dataclass

from .grid import Grid, nm

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RAILS = ("VDD", "VSS")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str
    w: int         # nm
    l: int         # nm


@dataclass(frozen=True)
class Column:
    gate: str
    n: Device | None
    p: Device | None

    def devices(self):
        return [d for d in (self.n, self.p) if d is not None]


def devices_from_cdl(cell: str, mos: list[dict], grid: Grid) -> list[Device]:
    """mos: one dict a transistor with name, model, d, g, s, b, w_um, l_um, m."""
    out = []
    for m in mos:
        kind = MODELS.get(m["model"])
        if kind is None:
            raise DeviceError(f"{cell}: {m['name']} has model {m['model']}, not one of {sorted(MODELS)}")
        if m.get("m", 1) != 1:
            raise DeviceError(f"{cell}: {m['name']} has m={m['m']}; multipliers are not laid out yet")
        w, l = nm(m["w_um"]), nm(m["l_um"])
        if l != grid.gate_l:
            raise DeviceError(f"{cell}: {m['name']} has l = {m['l_um']} um; every gate is {grid.gate_l / 1000} um")
        bulk = "VSS" if kind == "n" else "VDD"
        if m["b"] != bulk:
            raise DeviceError(f"{cell}: {m['name']} has bulk {m['b']}; a slice ties it to {bulk}")
        out += fold(Device(m["name"], kind, m["d"], m["g"], m["s"], w, l), grid)
    if not out:
        raise DeviceError(f"{cell}: no transistor to place")
    return out


def fold(dev: Device, grid: Grid) -> list[Device]:
    """The fewest equal fingers that fit the device's band."""
    band = grid.nmos_band if dev.kind == "n" else grid.pmos_band
    room = band[1] - band[0]
    fingers = math.ceil(dev.w / room)
    if fingers == 1:
        return [dev]
    if dev.w % (fingers * grid.grid):
        raise DeviceError(f"{dev.name} is {dev.w / 1000} um wide; {fingers} fingers of it are "
                          f"off the {grid.grid / 1000} um grid")
    w = dev.w // fingers
    return [Device(f"{dev.name}_f{i}", dev.kind, dev.d, dev.g, dev.s, w, dev.l) for i in range(fingers)]


def pair_columns(devices: list[Device]) -> list[Column]:
    ns = [d for d in devices if d.kind == "n"]
    ps = [d for d in devices if d.kind == "p"]
    columns = []
    used_p = set()
    for n in ns:
        partner = next((p for p in ps if p.g == n.g and p.name not in used_p), None)
        if partner is not None:
            used_p.add(partner.name)
        columns.append(Column(n.g, n, partner))
    columns += [Column(p.g, None, p) for p in ps if p.name not in used_p]
    return columns


def activ_range(dev: Device, grid: Grid, reserved=()) -> tuple[int, int]:
    """Activ y-range of a device: the place in its band that reaches the most contact windows,
    and of those the nearest to its rail when a source or drain is on it, else the nearest to
    the track between the bands."""
    band = grid.nmos_band if dev.kind == "n" else grid.pmos_band
    windows = grid.windows_n if dev.kind == "n" else grid.windows_p
    windows = {y: w for y, w in windows.items() if y not in reserved}
    gate_y = grid.tracks[grid.between]
    # a supply contact next to its rail reaches it without crossing a track
    to_rail = bool({dev.d, dev.s} & set(RAILS))
    best = None
    for bottom in range(band[0], band[1] - dev.w + 1, grid.grid):
        top = bottom + dev.w
        reach = sum(1 for lo, hi in windows.values() if bottom <= lo and hi <= top)
        nearness = -(gate_y - top) if dev.kind == "n" else -(bottom - gate_y)
        if to_rail:
            nearness = -nearness
        key = (reach, nearness)
        if best is None or key > best[0]:
            best = (key, (bottom, top))
    return best[1]


def windows_in(y_range: tuple[int, int], kind: str, grid: Grid) -> list[int]:
    """Tracks whose contact window lies inside an Activ y-range."""
    windows = grid.windows_n if kind == "n" else grid.windows_p
    return [y for y, (lo, hi) in sorted(windows.items()) if y_range[0] <= lo and hi <= y_range[1]]
