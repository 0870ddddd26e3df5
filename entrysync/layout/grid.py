from __future__ import annotations

import math
from dataclasses import dataclass

from ..rules import RuleTable
from ..template import Template, derive_bands

NM = 1000  # nanometres per um


def nm(um: float) -> int:
    return int(round(um * NM))


def ceil_to(value: int, step: int) -> int:
    return -(-value // step) * step


Rect = tuple[int, int, int, int]  # x0, y0, x1, y1 in nm


@dataclass(frozen=True)
class Grid:
    grid: int                 # manufacturing grid
    pitch: int                # contacted-poly pitch
    h: int                    # slot pitch (half the contacted-poly pitch)
    x0: int                   # x of slot 0
    site: int
    height: int
    tracks: tuple[int, ...]
    between: int              # index of the track between the bands
    nmos_band: tuple[int, int]
    pmos_band: tuple[int, int]
    rail_half: int
    gate_l: int               # GatPoly width of every gate and every GatPoly wire (Gat.a)
    cont: int                 # Cont size (Cnt.a)
    act_enc: int              # Activ enclosure of Cont (Cnt.c)
    cont_to_gate: int         # Cont on Activ to GatPoly (Cnt.f)
    cont_space: int           # Cnt.b
    cont_to_activ: int        # Cont on GatPoly to Activ (Cnt.e)
    poly_enc: int             # GatPoly enclosure of Cont (Cnt.d)
    poly_pad: int             # half the GatPoly pad under a gate Cont
    poly_area: int            # Gat.e in nm2
    poly_span: int            # widest GatPoly of one net, in slots
    endcap: int               # GatPoly extension over Activ (Gat.c)
    gat_d: int                # GatPoly space to Activ (Gat.d)
    m1_half: int              # half the Metal1 wire width (M1.a / 2)
    cont_pad: tuple[int, int] # half sizes (x, y) of Metal1 over a Cont (M1.c1 end caps in x)
    via_pad1: tuple[int, int] # half sizes of Metal1 over a Via1 (V1.c1 end caps in x, V1.c in y)
    via_pad2: tuple[int, int] # half sizes of Metal2 over a Via1 (M2.c1 end caps in x, across a vertical wire)
    area_pad: tuple[int, int] # half sizes of a Metal1 pad as wide as a Via1's that meets M1.d alone
    via: int                  # Via1 size (V1.a)
    m2_half: int
    m1_space: int             # M1.b
    m1_space_wide: int        # M1.e
    m2_space: int             # M2.b
    act_space: int            # Act.b
    poly_space: int           # Gat.b
    keep: dict                # least distance from a cell's left or right edge, by layer
    m1_area: int              # M1.d in nm2
    m2_area: int              # M2.d in nm2
    m2_window: tuple[int, int]
    windows_n: dict           # track y -> Activ y-range a contact there needs, NMOS
    windows_p: dict
    block_pitch: int
    access_points: int
    block_via_m1: tuple[int, int]  # half sizes of the block router's Via1 Metal1
    block_landing: tuple[int, int] # half sizes of the block router's Metal2 over its Via1
    rows: dict                # stage pin -> index of the track under its Metal3 row
    stack_m2: tuple[int, int] # half sizes of a stack's Metal2 box (M2.a wide, of M2.d area)
    via2: int                 # Via2 size (V2.a)
    metal3_end: int           # a Metal3 wire's reach past the centre of its last Via2 (M3.c1)
    metal3_half: int          # half the Metal3 wire width (M3.a / 2)
    metal3_space: int         # M3.b
    via2_space: int           # V2.b

    def x(self, k: int) -> int:
        return self.x0 + k * self.h

    def slots_in(self, width: int) -> int:
        """How many routing slots fit in a cell of this width (a plain Metal1 node must keep
        its distance from the right edge)."""
        k = (width - self.keep["Metal1"] - self.m1_half - self.x0) // self.h
        return max(0, k + 1)


def build_grid(r: RuleTable, t: Template) -> Grid:
    g = nm(r.grid)

    def half_up(v_um: float) -> int:
        return ceil_to(math.ceil(nm(v_um) / 2), g)

    gate_l = nm(r["Gat.a"])
    cont = nm(r["Cnt.a"])
    m1_w = nm(r["M1.a"])
    cont_pad = (cont // 2 + nm(r["M1.c1"]), cont // 2 + nm(r["M1.c"]))
    via = nm(r["V1.a"])
    via_pad1 = (via // 2 + nm(r["V1.c1"]), via // 2 + nm(r["V1.c"]))
    m2_w = nm(r["M2.a"])
    # end caps across the wire, so that a horizontal Metal2 on the next track keeps M2.b
    via_pad2 = (via // 2 + nm(r["M2.c1"]), max(via // 2 + nm(r["M2.c"]), m2_w // 2))
    poly_pad = cont // 2 + nm(r["Cnt.d"])
    m1_area = int(round(r["M1.d"] * NM * NM))
    area_pad = (via_pad1[0], ceil_to(math.ceil(m1_area / (2 * via_pad1[0]) / 2), g))

    pitch = max(
        gate_l + 2 * nm(r["Cnt.f"]) + cont,             # Cont - gate - Cont
        cont + nm(r["Cnt.b"]),                          # Cont - Cont
        2 * poly_pad + nm(r["Gat.b"]),                  # gate contact pads side by side
        2 * cont_pad[0] + nm(r["M1.b"]),                # Metal1 over Conts side by side
    )
    pitch = ceil_to(pitch, 2 * g)
    h = pitch // 2
    act_half = cont // 2 + nm(r["Cnt.c"])
    # Activ keeps half of Act.b from a side, and pSD.c less the pSD past the side, because a
    # neighbour need not bring pSD of its own
    keep = {
        "Activ": max(half_up(r["Act.b"]), ceil_to(nm(r["pSD.c"]) - nm(t.psd_overhang), g)),
        "GatPoly": half_up(r["Gat.b"]),
        "Metal1": half_up(r["M1.b"]),
        "Metal2": half_up(r["M2.b"]),
        "Cont": half_up(r["Cnt.b"]),
        "Via1": half_up(r["V1.b"]),
        "Metal3": half_up(r["M3.b"]),
    }
    x0 = ceil_to(max(keep["Activ"] + act_half, keep["Metal1"] + via_pad1[0],
                     keep["GatPoly"] + poly_pad), g)

    bands = derive_bands(t, r)
    nb = (nm(bands.nmos[0]), nm(bands.nmos[1]))
    pb = (nm(bands.pmos[0]), nm(bands.pmos[1]))
    tracks = tuple(nm(y) for y in t.tracks)
    win = cont // 2 + nm(r["Cnt.c"])
    windows_n = {y: (y - win, y + win) for y in tracks if nb[0] <= y - win and y + win <= nb[1]}
    windows_p = {y: (y - win, y + win) for y in tracks if pb[0] <= y - win and y + win <= pb[1]}
    keep_rails = nm(t.m2_keep_from_rails)

    # a stack's Metal2 box runs along its slot and holds a Via1 and a Via2 up to one track apart
    via2 = nm(r["V2.a"])
    pitches = {b - a for a, b in zip(tracks, tracks[1:])}
    if len(pitches) != 1:
        raise ValueError("the Metal1 tracks must lie at one pitch")
    reach = pitches.pop() + max(via, via2) + 2 * max(nm(r["M2.c1"]), nm(r["V2.c1"]))
    stack_m2 = (m2_w // 2, max(ceil_to(math.ceil(r["M2.d"] * NM * NM / m2_w / 2), g), ceil_to(math.ceil(reach / 2), g)))
    rows = {pin: tracks.index(nm(y)) for pin, y in t.metal3_rows.items()}
    return Grid(
        grid=g, pitch=pitch, h=h, x0=x0, site=nm(t.site_width), height=nm(t.height),
        tracks=tracks, between=tracks.index(nm(t.between_bands)),
        nmos_band=nb, pmos_band=pb, rail_half=nm(t.rail_width) // 2,
        gate_l=gate_l, cont=cont, act_enc=nm(r["Cnt.c"]), cont_to_gate=nm(r["Cnt.f"]),
        cont_space=nm(r["Cnt.b"]), cont_to_activ=nm(r["Cnt.e"]),
        poly_enc=nm(r["Cnt.d"]), poly_pad=poly_pad, poly_area=int(round(r["Gat.e"] * NM * NM)),
        poly_span=t.poly_span_slots,
        endcap=nm(r["Gat.c"]), gat_d=nm(r["Gat.d"]),
        m1_half=m1_w // 2, cont_pad=cont_pad, via_pad1=via_pad1, via_pad2=via_pad2, area_pad=area_pad, via=via,
        m2_half=m2_w // 2, m1_space=nm(r["M1.b"]), m1_space_wide=nm(r["M1.e"]),
        m2_space=nm(r["M2.b"]), act_space=nm(r["Act.b"]), poly_space=nm(r["Gat.b"]),
        keep=keep, m1_area=m1_area, m2_area=int(round(r["M2.d"] * NM * NM)),
        m2_window=(keep_rails, nm(t.height) - keep_rails),
        windows_n=windows_n, windows_p=windows_p,
        block_pitch=nm(t.block_m2_pitch), access_points=t.access_points,
        block_via_m1=(nm(t.via_m1[0]) // 2, nm(t.via_m1[1]) // 2),
        block_landing=(nm(t.landing_m2[0]) // 2, nm(t.landing_m2[1]) // 2),
        rows=rows, stack_m2=stack_m2, via2=via2, metal3_end=via2 // 2 + nm(r["M3.c1"]),
        metal3_half=nm(r["M3.a"]) // 2, metal3_space=nm(r["M3.b"]), via2_space=nm(r["V2.b"]),
    )


def rect_distance(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)
