from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .rules import RuleTable


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    site: str
    site_width: float
    height: float
    digibnd: bool
    rail_width: float
    nwell_y: tuple[float, float]
    nwell_overhang: float
    psd_tie_strip: tuple[float, float]
    psd_pmos_band: tuple[float, float]
    psd_overhang: float
    p_tie: tuple[float, float]
    n_tie: tuple[float, float]
    tie_cont_x: float
    nmos_band: tuple[float, float]
    pmos_band: tuple[float, float]
    tracks: tuple[float, ...]
    between_bands: float
    poly_span_slots: int
    m2_keep_from_rails: float
    block_m2_pitch: float
    access_points: int
    via_m1: tuple[float, float]
    landing_m2: tuple[float, float]
    metal3_rows: dict            # stage pin -> y of its Metal3 row, um


def _pair(section: dict, key: str, where: str) -> tuple[float, float]:
    v = section.get(key)
    if not (isinstance(v, list) and len(v) == 2 and all(isinstance(x, (int, float)) for x in v) and v[0] < v[1]):
        raise TemplateError(f"{where}.{key} must be [low, high] numbers, low < high; found {v!r}")
    return float(v[0]), float(v[1])


def _size(section: dict, key: str, where: str) -> tuple[float, float]:
    v = section.get(key)
    if not (isinstance(v, list) and len(v) == 2 and all(isinstance(x, (int, float)) and x > 0 for x in v)):
        raise TemplateError(f"{where}.{key} must be [x, y], both positive; found {v!r}")
    return float(v[0]), float(v[1])


def _num(section: dict, key: str, where: str) -> float:
    v = section.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise TemplateError(f"{where}.{key} must be a number; found {v!r}")
    return float(v)


def _rows(section: dict, key: str, where: str) -> dict[str, float]:
    v = section.get(key)
    if not (isinstance(v, dict) and v and all(
            isinstance(y, (int, float)) and not isinstance(y, bool) for y in v.values())):
        raise TemplateError(f"{where}.{key} must map pin names to heights in um; found {v!r}")
    return {pin: float(y) for pin, y in v.items()}


def _count(section: dict, key: str, where: str) -> int:
    v = section.get(key)
    if isinstance(v, bool) or not isinstance(v, int) or v < 1:
        raise TemplateError(f"{where}.{key} must be a whole number of at least 1; found {v!r}")
    return v


def load_template(path: str | Path) -> Template:
    try:
        d = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TemplateError(f"cannot read the template {path}: {e}") from None
    try:
        m1 = d["metal1"]
        tracks = m1["tracks"]
        t = Template(
            site=str(d["site"]),
            site_width=_num(d, "site_width", "template"),
            height=_num(d, "height", "template"),
            digibnd=bool(d["digibnd"]),
            rail_width=_num(d["rails"], "width", "rails"),
            nwell_y=_pair(d["nwell"], "y", "nwell"),
            nwell_overhang=_num(d["nwell"], "overhang", "nwell"),
            psd_tie_strip=_pair(d["psd"], "tie_strip", "psd"),
            psd_pmos_band=_pair(d["psd"], "pmos_band", "psd"),
            psd_overhang=_num(d["psd"], "overhang", "psd"),
            p_tie=_pair(d["ties"], "p_activ", "ties"),
            n_tie=_pair(d["ties"], "n_activ", "ties"),
            tie_cont_x=_num(d["ties"], "cont_x", "ties"),
            nmos_band=_pair(d["bands"], "nmos", "bands"),
            pmos_band=_pair(d["bands"], "pmos", "bands"),
            tracks=tuple(float(x) for x in tracks),
            between_bands=_num(d["gates"], "between_bands", "gates"),
            poly_span_slots=_count(d["gates"], "poly_span_slots", "gates"),
            m2_keep_from_rails=_num(d["metal2"], "keep_from_rails", "metal2"),
            block_m2_pitch=_num(d["pins"], "block_m2_pitch", "pins"),
            access_points=int(d["pins"]["access_points"]),
            via_m1=_size(d["pins"], "via_m1", "pins"),
            landing_m2=_size(d["pins"], "landing_m2", "pins"),
            metal3_rows=_rows(d["metal3"], "rows", "metal3"),
        )
    except KeyError as e:
        raise TemplateError(f"the template lacks {e}") from None

    # tracks
    if list(t.tracks) != sorted(t.tracks) or len(set(t.tracks)) != len(t.tracks):
        raise TemplateError("metal1.tracks must rise strictly")
    if t.between_bands not in t.tracks:
        raise TemplateError("gates.between_bands must be one of the tracks")
    if not t.nmos_band[1] < t.between_bands < t.pmos_band[0]:
        raise TemplateError("gates.between_bands must lie between the NMOS and the PMOS band")
    for pin, y in t.metal3_rows.items():
        if y not in t.tracks:
            raise TemplateError(f"metal3.rows: the row of {pin}, {y} um, is not a Metal1 track")
    return t


@dataclass(frozen=True)
class Bands:
    nmos: tuple[float, float]
    pmos: tuple[float, float]


def derive_bands(t: Template, r: RuleTable) -> Bands:
    """Where NMOS and PMOS Activ may lie, from the ties, wells, implants and rules."""
    # nmos band
    nmos_lo = max(
        t.p_tie[1] + r["Act.b"],
        t.p_tie[1] + r["Gat.d"] + r["Gat.c"],
        t.psd_tie_strip[1] + r["pSD.d"],
        t.psd_tie_strip[1] + r["pSD.j"],
    )
    nmos_hi = min(t.nwell_y[0] - r["NW.d"], t.psd_pmos_band[0] - r["pSD.j"])

    # pmos band
    pmos_lo = max(
        t.nwell_y[0] + r["NW.c"],
        t.psd_pmos_band[0] + r["pSD.c"],
        t.psd_pmos_band[0] + r["pSD.i"],
    )
    pmos_hi = min(
        t.n_tie[0] - r["Act.b"],
        t.n_tie[0] - r["Gat.d"] - r["Gat.c"],
        t.psd_pmos_band[1] - r["pSD.c"],
        t.psd_pmos_band[1] - r["pSD.i"],
    )

    return Bands((round(nmos_lo, 4), round(nmos_hi, 4)), (round(pmos_lo, 4), round(pmos_hi, 4)))
