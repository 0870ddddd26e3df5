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
    gate_track: int           # index into tracks
    nmos_band: tuple[int, int]
    pmos_band: tuple[int, int]
    rail_half: int
    gate_l: int               # GatPoly width of every gate (Gat.a)
    cont: int                 # Cont size (Cnt.a)
    act_enc: int              # Activ enclosure of Cont (Cnt.c)
    cont_to_gate: int         # Cont on Activ to GatPoly (Cnt.f)
    poly_enc: int             # GatPoly enclosure of Cont (Cnt.d)
    endcap: int               # GatPoly extension over Activ (Gat.c)
    gat_d: int                # GatPoly space to Activ (Gat.d)
    m1_half: int              # half the Metal1 wire width (M1.a / 2)
    cont_pad: tuple[int, int] # half sizes (x, y) of Metal1 over a Cont (M1.c1 end caps in x)
    via_pad1: tuple[int, int] # half sizes of Metal1 over a Via1 (V1.c, V1.c1)
    via_pad2: tuple[int, int] # half sizes of Metal2 over a Via1 (M2.c, M2.c1 and M2.d)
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
    track_pitch = nm(t.tracks[1] - t.tracks[0])
    # A Metal2 piece always joins two vias at least one track apart; its end caps make up the
    # area that M2.d asks for, and never less than the M2.c1 end cap.
    need_len = math.ceil(nm(r["M2.d"]) * NM / m2_w)  # um2 -> nm2 over nm width
    area_cap = ceil_to(max(0, (need_len - track_pitch + 1) // 2 - via // 2), g)
    via_pad2 = (via // 2 + nm(r["M2.c"]), via // 2 + max(nm(r["M2.c1"]), area_cap))
    via_pad2 = (max(via_pad2[0], m2_w // 2), via_pad2[1])
    poly_pad = cont // 2 + nm(r["Cnt.d"])

    pitch = max(
        gate_l + 2 * nm(r["Cnt.f"]) + cont,             # Cont - gate - Cont
        cont + nm(r["Cnt.b"]),                          # Cont - Cont
        2 * poly_pad + nm(r["Gat.b"]),                  # gate contact pads side by side
        2 * cont_pad[0] + nm(r["M1.b"]),                # Metal1 over Conts side by side
    )
    pitch = ceil_to(pitch, 2 * g)
    h = pitch // 2
    act_half = cont // 2 + nm(r["Cnt.c"])
    keep = {
        "Activ": half_up(r["Act.b"]),
        "GatPoly": half_up(r["Gat.b"]),
        "Metal1": half_up(r["M1.b"]),
        "Metal2": half_up(r["M2.b"]),
        "Cont": half_up(r["Cnt.b"]),
        "Via1": half_up(r["V1.b"]),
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
    return Grid(
        grid=g, pitch=pitch, h=h, x0=x0, site=nm(t.site_width), height=nm(t.height),
        tracks=tracks, gate_track=tracks.index(nm(t.gate_track)),
        nmos_band=nb, pmos_band=pb, rail_half=nm(t.rail_width) // 2,
        gate_l=gate_l, cont=cont, act_enc=nm(r["Cnt.c"]), cont_to_gate=nm(r["Cnt.f"]),
        poly_enc=nm(r["Cnt.d"]), endcap=nm(r["Gat.c"]), gat_d=nm(r["Gat.d"]),
        m1_half=m1_w // 2, cont_pad=cont_pad, via_pad1=via_pad1, via_pad2=via_pad2, via=via,
        m2_half=m2_w // 2, m1_space=nm(r["M1.b"]), m1_space_wide=nm(r["M1.e"]),
        m2_space=nm(r["M2.b"]), act_space=nm(r["Act.b"]), poly_space=nm(r["Gat.b"]),
        keep=keep, m1_area=int(round(r["M1.d"] * NM * NM)), m2_area=int(round(r["M2.d"] * NM * NM)),
        m2_window=(keep_rails, nm(t.height) - keep_rails),
        windows_n=windows_n, windows_p=windows_p,
        block_pitch=nm(t.block_m2_pitch), access_points=t.access_points,
        block_via_m1=(nm(t.via_m1[0]) // 2, nm(t.via_m1[1]) // 2),
    )


def rect_distance(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)
