from __future__ import annotations

from dataclasses import dataclass, field

from .devices import RAILS, Device, activ_range, windows_in
from .grid import Grid, Rect, rect_distance
from .shapes import STACKS, element_box

LAYERS = ("Metal1", "Metal2")


class CapacityError(Exception):
    pass


@dataclass(frozen=True)
class Side:
    """One diffusion slot as a cut sees it: the devices of each row that end there, and their net."""
    n: tuple[Device, ...]
    n_net: str | None
    p: tuple[Device, ...]
    p_net: str | None


@dataclass(frozen=True)
class Cut:
    slot: int                 # diffusion slot, in the placement's own numbering
    left: str                 # the column on each side, by its first device, or "-" for an empty gate slot
    right: str
    nets: tuple[str, ...]     # nets across it, less those whose contact lies on it
    free: dict                # layer -> free track indices
    poly: int                 # 1 where both columns are of one gate net
    own: tuple = ()           # nets whose contact lies on it, and the gate nets of its two columns
    boxes: tuple = field(default=(), repr=False, compare=False)   # what is drawn around it before routing

    @property
    def offer(self) -> int:
        return sum(len(v) for v in self.free.values()) + self.poly

    @property
    def excess(self) -> int:
        return len(self.nets) - self.offer


def contact_track(net: str, kind: str, devices, grid: Grid) -> int | None:
    """The track a cut's count puts a contact on: nearest the rail for a supply, nearest the
    middle of the cell for a signal; None where the Activ holds no window."""
    lo, hi = 0, grid.height
    for d in devices:
        yb, yt = activ_range(d, grid)
        lo, hi = max(lo, yb), min(hi, yt)
    ys = windows_in((lo, hi), kind, grid)
    if not ys:
        return None
    outer = min(ys) if kind == "n" else max(ys)
    inner = max(ys) if kind == "n" else min(ys)
    return grid.tracks.index(outer if net in RAILS else inner)


def side_boxes(grid: Grid, d: int, side: Side, contacted, gates, empty) -> list[tuple[str, Rect]]:
    """The boxes that the drawing step would draw around diffusion slot d before routing: a
    contact on each diffusion that needs one, a supply's wire to its rail, the join of an output
    (Metal1 on an empty gate slot beside it, else Metal2 at the slot), and each neighbouring
    column's gate contact between the bands."""
    boxes: list = []
    tracks = {}
    for kind, devices, net in (("n", side.n, side.n_net), ("p", side.p, side.p_net)):
        if not devices or not contacted(net):
            continue
        t = contact_track(net, kind, devices, grid)
        if t is None:
            continue
        tracks[kind] = t
        boxes += element_box(grid, "cpad", d, t)
        if net in RAILS:
            rail_t = 0 if net == "VSS" else len(grid.tracks) - 1
            for u in range(min(t, rail_t), max(t, rail_t)):
                boxes += element_box(grid, "v1", d, u)
            boxes += element_box(grid, "rail", d, 0, net)
    if side.n_net == side.p_net and side.n_net not in RAILS and len(tracks) == 2:
        lo, hi = tracks["n"], tracks["p"]
        spare = [e for e in empty if abs(e - d) == 1]
        if spare:
            e = spare[0]
            for t in (lo, hi):
                boxes += element_box(grid, "h1", min(d, e), t)
            for u in range(lo, hi):
                boxes += element_box(grid, "v1", e, u)
        else:
            boxes += element_box(grid, "via", d, lo) + element_box(grid, "via", d, hi)
            for u in range(lo, hi):
                boxes += element_box(grid, "v2", d, u)
    for g in gates:
        boxes += element_box(grid, "gc", g, grid.between)
    return boxes


def free_tracks(grid: Grid, d: int, boxes) -> dict[str, list[int]]:
    """Tracks of each layer on which a wire across slot d keeps its layer's space from every box."""
    space = {"Metal1": grid.m1_space, "Metal2": grid.m2_space}
    half = {"Metal1": grid.m1_half, "Metal2": grid.m2_half}
    lo, hi = grid.m2_window
    out = {}
    for layer in LAYERS:
        free = []
        for t, y in enumerate(grid.tracks):
            if layer == "Metal2" and not (lo <= y - grid.via_pad2[1] and y + grid.via_pad2[1] <= hi):
                continue
            wire = (grid.x(d) - grid.h // 2, y - half[layer], grid.x(d) + grid.h // 2, y + half[layer])
            if all(rect_distance(wire, r) >= space[layer] for lay, r in boxes if lay == layer):
                free.append(t)
        out[layer] = free
    return out


def terminal_counts(placement) -> dict[str, int]:
    """Terminals of each net in a placement: its diffusion slots, its gates and its rail."""
    slots, count = set(), {}
    for p in placement.columns:
        g = 2 * p.pos + 1
        count[p.column.gate] = count.get(p.column.gate, 0) + 1
        for kind in "np":
            ends = p.ends(kind)
            if ends is not None:
                slots |= {(kind, g - 1, ends[0]), (kind, g + 1, ends[1])}
    for _, _, net in slots:
        count[net] = count.get(net, 0) + 1
    for rail in RAILS:
        count[rail] = count.get(rail, 0) + 1
    return count


def cuts(placement, grid: Grid, pins, outer: bool = False) -> list[Cut]:
    """Every cut between two gate slots of a placement, with its nets and its offer; with
    outer, the diffusion slots before the first and after the last gate slot as well."""
    at = {p.pos: p for p in placement.columns}
    count = terminal_counts(placement)

    def contacted(net):
        return net in pins or count.get(net, 0) >= 2

    spans: dict = {}
    for p in placement.columns:
        nets = {p.column.gate} | {x for kind in "np" if p.ends(kind) for x in p.ends(kind)}
        for net in nets - set(RAILS):
            if not contacted(net):
                continue
            lo, hi = spans.get(net, (p.pos, p.pos))
            spans[net] = (min(lo, p.pos), max(hi, p.pos))
    empty = {2 * pos + 1 for pos in range(placement.span) if pos not in at}
    out = []
    for pos in range(-1 if outer else 0, placement.span if outer else placement.span - 1):
        d = 2 * pos + 2
        left, right = at.get(pos), at.get(pos + 1)
        side = _side(left, right)
        gates = [2 * q + 1 for q in (pos, pos + 1) if q in at]
        boxes = side_boxes(grid, d, side, contacted, gates, empty)
        own = {net for net in (side.n_net, side.p_net) if net is not None and contacted(net)}
        nets = tuple(sorted(n for n, (lo, hi) in spans.items() if lo <= pos < hi and n not in own))
        poly = int(left is not None and right is not None and left.column.gate == right.column.gate)
        beside = {p.column.gate for p in (left, right) if p is not None}
        out.append(Cut(d, _name(left), _name(right), nets, free_tracks(grid, d, boxes), poly,
                       tuple(sorted(own | beside)), tuple(boxes)))
    return out


def stack_room(cell: str, found: list[Cut], grid: Grid, rows: dict[str, int], slots: dict | None = None) -> dict:
    """For each stage pin, the slot where its stack access point costs a cut the least, among
    those that the pin crosses, contacts or has a gate beside: its Metal1 landing on a free
    track of its row or next to it, which the pin itself then takes, and its Metal2 box taking
    what it blocks from the offer. A pin with no slot where the nets still fit stops the build.
    Where `slots` gives a pin's stack (kind, slot, track), only that stack counts, and one on
    a gate slot is left to the router."""
    report = {}
    slots = slots or {}
    for pin, row in sorted(rows.items()):
        best = None
        given = slots.get(pin)
        if given and given[1] not in {cut.slot for cut in found}:
            report[pin] = {"slot": given[1], "kind": given[0], "track": given[2], "note": "a gate slot, left to the router"}
            continue
        for cut in found:
            if given and cut.slot != given[1]:
                continue
            if not given and pin not in cut.nets and pin not in cut.own:
                continue
            for kind, up in sorted(STACKS.items()):
                t = row - up
                # a given stack may take a track that the count gives a gate contact
                if (given and (kind, t) != (given[0], given[2])) or (not given and t not in cut.free["Metal1"]):
                    continue
                stack = [b for b in element_box(grid, kind, cut.slot, t) if b[0] in ("Metal1", "Metal2")]
                free = free_tracks(grid, cut.slot, list(cut.boxes) + stack)
                offer = sum(len(v) for v in free.values()) + cut.poly
                need = len(set(cut.nets) - {pin})
                key = (need - offer, cut.slot, kind)
                if best is None or key < best[0]:
                    best = (key, {"slot": cut.slot, "kind": kind, "track": t, "nets": need, "offer": offer})
        if best is None:
            raise CapacityError(f"{cell}: pin {pin} reaches no slot with a free track for its stack access point")
        if best[0][0] > 0:
            b = best[1]
            raise CapacityError(f"{cell}: pin {pin} has no slot with room for its stack access point; the best, "
                                f"slot {b['slot']}, leaves {b['nets']} nets against an offer of {b['offer']} tracks")
        report[pin] = best[1]
    return report


def _side(left, right) -> Side:
    devices: dict = {"n": [], "p": []}
    nets: dict = {"n": None, "p": None}
    for placed, end in ((left, 1), (right, 0)):
        if placed is None:
            continue
        for kind in "np":
            ends = placed.ends(kind)
            if ends is not None:
                devices[kind].append(getattr(placed.column, kind))
                nets[kind] = ends[end]
    return Side(tuple(devices["n"]), nets["n"], tuple(devices["p"]), nets["p"])


def _name(placed) -> str:
    return "-" if placed is None else placed.column.devices()[0].name


def check(cell: str, found: list[Cut]):
    """Stop at a placement whose densest cut needs more tracks than it offers."""
    worst = max(found, key=lambda c: (c.excess, -c.slot), default=None)
    if worst is not None and worst.excess > 0:
        raise CapacityError(
            f"{cell}: the cut at slot {worst.slot} between {worst.left} and {worst.right} has "
            f"{len(worst.nets)} nets across it ({', '.join(worst.nets)}) against an offer of {worst.offer} "
            f"tracks ({_offer_text(worst)})")


def _offer_text(cut: Cut) -> str:
    parts = [f"{len(cut.free[layer])} of {layer}" for layer in LAYERS]
    if cut.poly:
        parts.append("1 of GatPoly")
    return ", ".join(parts)


def report(found: list[Cut]) -> list[dict]:
    return [{"slot": c.slot, "left": c.left, "right": c.right, "nets": list(c.nets),
             "offer": c.offer, "free": {k: list(v) for k, v in c.free.items()}, "poly": c.poly}
            for c in found]


def routed_nets(columns, pins) -> set[str]:
    """Signal nets that any placement must route: pins, gate nets, and nets at three or more
    device ends. A net between two devices only is left out, because they share its diffusion."""
    ends: dict = {}
    gates = set()
    for c in columns:
        gates.add(c.gate)
        for dev in c.devices():
            for net in (dev.d, dev.s):
                ends[net] = ends.get(net, 0) + 1
    nets = set(ends) | gates
    return {n for n in nets if n not in RAILS and (n in pins or n in gates or ends.get(n, 0) >= 3)}


def side_offer(column, flips: dict, side: str, empty: bool, grid: Grid, routed: set) -> int:
    """The free tracks at one side of a column placed alone at gate slot 1, with its devices
    flipped as given and the gate slot beyond that side empty or not. `routed` holds the cell's
    routed nets."""
    devices, nets = {"n": (), "p": ()}, {"n": None, "p": None}
    for kind in "np":
        dev = getattr(column, kind)
        if dev is None:
            continue
        left, right = (dev.d, dev.s) if flips[kind] else (dev.s, dev.d)
        devices[kind] = (dev,)
        nets[kind] = right if side == "right" else left
    d, beyond = (2, 3) if side == "right" else (0, -1)
    boxes = side_boxes(grid, d, Side(devices["n"], nets["n"], devices["p"], nets["p"]),
                       lambda net: net in routed or net in RAILS, [1] + ([] if empty else [beyond]),
                       {beyond} if empty else set())
    return sum(len(v) for v in free_tracks(grid, d, boxes).values())
