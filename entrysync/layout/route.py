from __future__ import annotations

import math
import time
from collections import deque
from dataclasses import dataclass, field

from .candidates import COST, NetGrid, Negotiator
from .devices import RAILS, Device, activ_range, windows_in
from .fixed import Fixed, fixed_geometry, subtract
from .grid import Grid, Rect, rect_distance
from .place import Placement
from .shapes import GATE_CONTACTS, KINDS, STACKS, element_box, pad_slot
from .solve import GroupedModel, solve


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Diffusion:
    kind: str                 # "n" or "p"
    slot: int                 # local slot (placement's own numbering)
    net: str
    y: tuple[int, int]        # Activ y-range that every contact here must stay inside
    tracks: tuple[int, ...]   # track y of each contact window inside y


@dataclass(frozen=True)
class Gate:
    index: int                # column index in placement order
    slot: int                 # local gate slot
    net: str


@dataclass(frozen=True)
class Frame:
    slots: int
    diffusions: tuple[Diffusion, ...]
    gates: tuple[Gate, ...]
    activ: dict               # device name -> Activ y-range


@dataclass(frozen=True)
class RouteSettings:
    max_conflicts: int
    spare_sites: int = 0
    margin: int = 4                          # window margin in slots
    reserve: dict = field(default_factory=dict)  # net -> track y (nm) it holds edge to edge
    rounds: int = 30                         # rounds of negotiated routing that propose trees
    offset: int = 0                          # slots between the cell's first slot and the placement
    choices: int = 8                         # choices of the most nets that fit, each routing the rest again
    rows: dict = field(default_factory=dict)  # stage pin -> track index of its Metal3 row
    stacks: dict = field(default_factory=dict)  # stage pin -> its stack (kind, slot, track), where given


def frame_of(placement: Placement, grid: Grid, reserved=()) -> Frame:
    activ: dict[str, tuple[int, int]] = {}
    diff: dict[tuple[str, int], dict] = {}
    gates = []
    for i, p in enumerate(placement.columns):
        g = 2 * p.pos + 1
        gates.append(Gate(i, g, p.column.gate))
        for kind in "np":
            dev: Device | None = getattr(p.column, kind)
            if dev is None:
                continue
            yr = activ_range(dev, grid, reserved)
            activ[dev.name] = yr
            for slot, net in zip((g - 1, g + 1), p.ends(kind)):
                key = (kind, slot)
                if key in diff:
                    if diff[key]["net"] != net:
                        raise RouteError(f"placement shares slot {slot} between nets {diff[key]['net']} and {net}")
                    lo, hi = diff[key]["y"]
                    diff[key]["y"] = (max(lo, yr[0]), min(hi, yr[1]))
                else:
                    diff[key] = {"net": net, "y": yr}
    diffusions = tuple(
        Diffusion(kind, slot, d["net"], d["y"], tuple(windows_in(d["y"], kind, grid)))
        for (kind, slot), d in sorted(diff.items()))
    return Frame(2 * placement.span + 1, diffusions, tuple(gates), activ)


@dataclass
class NetRoute:
    elements: set = field(default_factory=set)   # (kind, k, t), and ("rail", k)


@dataclass
class Routing:
    offset: int
    sites: int
    width: int
    contacts: list        # (k, t, net): source/drain Cont at slot k, track index t
    nets: dict            # net -> NetRoute
    access: dict          # pin net -> sorted list of (track index, x0, x1) of the runs the count used
    activ: dict           # device name -> Activ y-range
    solve: dict
    times: dict = field(default_factory=dict)   # CPU seconds of each step, never written out


@dataclass
class Shape:
    layer: str            # "Metal1", "Metal2" or "GatPoly"
    rect: Rect
    lits: dict            # net -> literal
    kind: str
    where: tuple


def route(cell: str, placement: Placement, grid: Grid, rules, ports: dict[str, str], hints: dict[str, str],
          settings: RouteSettings) -> Routing:
    frame = frame_of(placement, grid, tuple(settings.reserve.values()))
    base_sites = math.ceil(_device_right(frame, grid, 0) / grid.site)
    sites = base_sites + settings.spare_sites
    width = sites * grid.site
    nslots = grid.slots_in(width)
    offset = settings.offset
    if _device_right(frame, grid, offset) > width:
        raise RouteError(f"{cell}: the placement does not fit in {sites} sites")
    signal_pins = sorted(p for p in ports if p not in RAILS)
    for net, y in settings.reserve.items():
        if net not in signal_pins:
            raise RouteError(f"{cell}: reserved track for {net}, which is no signal pin")
        if y not in grid.tracks or grid.tracks.index(y) == grid.between:
            raise RouteError(f"{cell}: {net} is reserved on y = {y / 1000} um, which is no free Metal1 track")
    if len(set(settings.reserve.values())) != len(settings.reserve):
        raise RouteError(f"{cell}: two nets reserve one track")
    for d in frame.diffusions:
        if _needs_contact(d, frame, signal_pins) and not _free_tracks(d, settings.reserve):
            raise RouteError(f"{cell}: the {d.kind} diffusion of {d.net} at slot {d.slot} has no free contact window")
    clock = time.process_time()
    model = _Model(cell, frame, grid, signal_pins, hints, offset, nslots, sites, settings, rules, placement)
    model.check_windows()
    model.negotiate()
    times = {"negotiation": time.process_time() - clock}
    note = f"; window margin {settings.margin} slots"

    # choose the most nets whose trees fit together, route the rest around them, and again
    clock = time.process_time()
    for attempt in range(settings.choices):
        model.build(partial=True)
        solver = solve(model.gm, f"{cell}: routing in {sites} sites, choice {attempt + 1}",
                       settings.max_conflicts, limit_note=note)
        left_out = model.left_out(solver)
        model.choices.append(len(left_out))
        if not left_out:
            break
        model.reroute(solver, left_out)
    times["choices"] = time.process_time() - clock
    clock = time.process_time()
    model.build(partial=False)
    solver = solve(model.gm, f"{cell}: routing in {sites} sites", settings.max_conflicts, limit_note=note)
    routing = model.extract(solver)
    times["final choice"] = time.process_time() - clock
    routing.times = times
    return routing


def _device_right(frame: Frame, grid: Grid, offset: int) -> int:
    """The least cell width that keeps the placement's last Activ clear of the right edge."""
    last = offset + frame.slots - 1
    act = grid.x(last) + grid.cont // 2 + grid.act_enc + grid.keep["Activ"]
    m1 = grid.x(last) + grid.cont_pad[0] + grid.keep["Metal1"]
    return max(act, m1)


def _track_sets(tracks, pieces):
    if pieces == 1:
        return [(t,) for t in tracks]
    return [(a, b) for i, a in enumerate(tracks) for b in tracks[i + 1:]]


def _free_tracks(d: Diffusion, reserve: dict) -> list[int]:
    return [y for y in d.tracks if y not in reserve.values()]


def _terminal_count(net: str, frame: Frame) -> int:
    return (sum(1 for d in frame.diffusions if d.net == net)
            + sum(1 for g in frame.gates if g.net == net) + (1 if net in RAILS else 0))


def _needs_contact(d: Diffusion, frame: Frame, signal_pins) -> bool:
    return _terminal_count(d.net, frame) >= 2 or d.net in signal_pins


# shapes that every use of a shape brings with it on the same net, by shape kind: the kind of
# the parent shape and its place relative to the child's
PARENTS = {
    "h1:Metal1": [("u1:Metal1", 0, 0), ("u1:Metal1", 1, 0)],
    "a1:Metal1": [("u1:Metal1", 0, 0)],
    "v1:Metal1": [("u1:Metal1", 0, 0), ("u1:Metal1", 0, 1)],
    "via:Metal1": [("u1:Metal1", 0, 0)],
    "via:Metal2": [("u2:Metal2", 0, 0)],
    "h2:Metal2": [("u2:Metal2", 0, 0), ("u2:Metal2", 1, 0)],
    "v2:Metal2": [("u2:Metal2", 0, 0), ("u2:Metal2", 0, 1)],
    "cpad:Metal1": [("u1:Metal1", 0, 0)],
    "gc:Metal1": [("u1:Metal1", 0, 0)],
    "gjr:Metal1": [("u1:Metal1", 1, 0)],
    "gjl:Metal1": [("u1:Metal1", -1, 0)],
    **{f"{kind}:Metal1": [("u1:Metal1", 0, 0)] for kind in STACKS},
}

SPACE = {"Metal1": "m1_space", "Metal2": "m2_space", "GatPoly": "poly_space"}

# trees of a net that CP-SAT chooses among: the most recent ones the negotiation found
POOL = 48


class _Model:
    def __init__(self, cell, frame, grid, pins, hints, offset, nslots, sites, settings, rules, placement):
        self.cell, self.frame, self.grid, self.rules = cell, frame, grid, rules
        self.pins, self.hints, self.offset, self.K = pins, hints, offset, nslots
        self.sites, self.settings = sites, settings
        self.width = sites * grid.site
        self.T = len(grid.tracks)
        self.gm = GroupedModel()
        self.m = self.gm.model
        self.fixed: Fixed = fixed_geometry(placement, frame.activ, grid, offset, self.width)
        names = {d.net for d in frame.diffusions} | {g.net for g in frame.gates} | set(pins)
        self.routed = sorted(n for n in names if _terminal_count(n, frame) >= 2 or n in pins)
        self.reserved = {n: grid.tracks.index(y) for n, y in settings.reserve.items()}
        self.shapes: list[Shape] = []
        self.cover: dict = {}
        self.phase_spans: dict = {}
        self.chosen: dict = {}     # net -> the trees that the choices took
        self._terminals()
        self._windows()
        self.nets = {n: self._net_grid(n) for n in self.routed}

    def negotiate(self):
        nets = [self.nets[n] for n in self.routed]
        self.negotiator = Negotiator(nets, self.grid, self.rules, self.settings.rounds, self.fixed)
        self.negotiator.run()
        self.found = self._pool()
        for n in self.routed:
            if not self.found[n]:
                raise RouteError(f"{self.cell}: net {n} has no tree inside its window "
                                 f"(margin {self.settings.margin} slots)")
        self.choices: list[int] = []
        self.left = {n: 0 for n in self.routed}

    def _pool(self) -> dict:
        """The trees CP-SAT chooses among: each net's most recent ones, its current one, and
        every tree that a choice took, so that the next model still holds each choice."""
        neg = self.negotiator
        pool = {}
        for n in self.routed:
            trees = list(neg.found[n])
            kept = trees[-POOL:]
            current = neg.current.get(n)
            if current in neg.found[n] and current not in kept:
                kept.insert(0, current)
            for tree in reversed(self.chosen.get(n, [])):
                if tree not in kept:
                    kept.insert(0, tree)
            pool[n] = kept
        return pool

    def build(self, partial: bool = False):
        """The CP-SAT model over the trees found so far. A partial model may leave nets out,
        and asks for the most nets in."""
        self.partial = partial
        self.gm = GroupedModel()
        self.m = self.gm.model
        self.shapes = []
        self.cover = {}
        self._variables()
        self._options()
        self._structure()
        self._edges_of_cell()
        self._spacing()
        self._choice()
        self._pin_access()
        self._stack_access()
        self._objective()

    # terminals and windows
    def _terminals(self):
        """Each net's terminals, as lists of (node, attach) options, with the slot of each."""
        g, o = self.grid, self.offset
        track_index = {y: i for i, y in enumerate(g.tracks)}
        self.options: dict[str, list] = {n: [] for n in self.routed}
        for di, d in enumerate(self.frame.diffusions):
            if d.net not in self.routed or not _needs_contact(d, self.frame, self.pins):
                continue
            ts = [track_index[y] for y in _free_tracks(d, self.settings.reserve)]
            self.options[d.net].append([(("1", o + d.slot, t), ("contact", (di, t))) for t in ts])
        self.stripe_of = {s.gate: s for s in self.fixed.stripes}
        for gate in self.frame.gates:
            if gate.net not in self.routed:
                continue
            stripe = self.stripe_of[gate.index]
            if not stripe.tracks:
                raise RouteError(f"{self.cell}: the gate of column {gate.index} ({gate.net}) covers no track")
            self.options[gate.net].append([(("P", stripe.slot, t), ("gate", gate.index)) for t in stripe.tracks])

    def _windows(self):
        margin, K = self.settings.margin, self.K
        self.window: dict[str, list[int]] = {}
        for n in self.routed:
            if n in self.reserved:
                self.window[n] = list(range(K))
                continue
            slots = [node[1] for options in self.options[n] for node, _ in options]
            if not slots:
                raise RouteError(f"{self.cell}: net {n} reaches no device")
            if n in RAILS:
                keep = set()
                for k in slots:
                    keep.update(range(max(0, k - margin), min(K, k + margin + 1)))
                self.window[n] = sorted(keep)
            else:
                self.window[n] = list(range(max(0, min(slots) - margin), min(K, max(slots) + margin + 1)))
        self.tracks_of = {n: [t for t in range(self.T) if t not in self.reserved.values() or self.reserved.get(n) == t]
                          for n in self.routed}

    def _grid_of(self, n):
        """The Metal1 and Metal2 nodes a net may use."""
        g = self.grid
        slots, tracks = set(self.window[n]), set(self.tracks_of[n])
        lo, hi = g.m2_window
        m2_tracks = {t for t in range(self.T) if lo <= g.tracks[t] - g.via_pad2[1] and g.tracks[t] + g.via_pad2[1] <= hi}
        nodes1 = {(k, t) for k in slots for t in tracks}
        nodes2 = {(k, t) for k in slots for t in m2_tracks}
        # a given stack is the pin's from the start: other nets keep M1.b from its landing, and
        # every net keeps M2.b from its box
        for pin, stack in self.settings.stacks.items():
            boxes = dict((layer, r) for layer, r in element_box(g, *stack) if layer in SPACE)
            if pin != n:
                nodes1 = {(k, t) for k, t in nodes1
                          if rect_distance(element_box(g, "u1", k, t)[0][1], boxes["Metal1"]) >= g.m1_space}
            nodes2 = {(k, t) for k, t in nodes2
                      if rect_distance(element_box(g, "via", k, t)[2][1], boxes["Metal2"]) >= g.m2_space}
        return nodes1, nodes2

    def _poly_places(self, n) -> tuple[dict, set]:
        return poly_places(self.grid, self.fixed, n, self.window[n], self.tracks_of[n],
                           (self.offset + 1) % 2, self.width)

    def _net_grid(self, n) -> NetGrid:
        nodes1, nodes2 = self._grid_of(n)
        rail = (0 if n == "VSS" else self.T - 1) if n in RAILS else None
        fixed = frozenset()
        if n in self.reserved:
            t = self.reserved[n]
            fixed = frozenset([("u1", k, t) for k in range(self.K)] + [("h1", k, t) for k in range(self.K - 1)])
        terminals = [[(node, attach) for node, attach in options if node[0] == "P" or node[1:] in nodes1]
                     for options in self.options[n]]
        places, stripe_nodes = self._poly_places(n)
        stripes = {s.gate: frozenset(("P", s.slot, t) for t in s.tracks) for s in self.fixed.stripes_of(n)}
        net = NetGrid(n, nodes1, nodes2, terminals, rail, fixed, poly=places, stripes=stripes,
                      stripe_nodes=frozenset(("P",) + node for node in stripe_nodes))
        if n in self.pins and n not in self.reserved:
            net.runs, net.shadows = self._runs(n, nodes1, nodes2)
            if not net.runs:
                raise RouteError(f"{self.cell}: pin {n} has no place for an access run inside its window "
                                 f"(margin {self.settings.margin} slots)")
        if n in self.settings.rows:
            net.stacks = self._stacks(n, nodes1)
            if not net.stacks:
                raise RouteError(f"{self.cell}: pin {n} has no place for its stack access point inside its window "
                                 f"(margin {self.settings.margin} slots)")
            if n in self.settings.stacks:
                kind, k, t = self.settings.stacks[n]
                net.fixed = net.fixed | {(kind, k, t), ("u1", k, t)}
        return net

    def _stacks(self, n, nodes1) -> list:
        """Stack access points of a stage pin: a Metal1 node on its Metal3 row or a track next to
        it, whose Metal2 box keeps from the rails and whose Metal3 ends keep from the sides."""
        g = self.grid
        row = self.settings.rows[n]
        lo, hi = g.m2_window
        given = self.settings.stacks.get(n)
        out = []
        for kind, up in sorted(STACKS.items()):
            t = row - up
            if t not in self.tracks_of[n] or (given and given[0] != kind):
                continue
            for k in [given[1]] if given else self.window[n]:
                box = next(r for layer, r in element_box(g, kind, k, t) if layer == "Metal2")
                x = g.x(k)
                inside = (g.keep["Metal3"] <= x - g.metal3_end and x + g.metal3_end <= self.width - g.keep["Metal3"]
                          and g.keep["Metal2"] <= box[0] and box[2] <= self.width - g.keep["Metal2"])
                if (k, t) in nodes1 and inside and lo <= box[1] and box[3] <= hi:
                    out.append((kind, k, t))
        return out

    def check_windows(self):
        """Each net on its own: its terminals connect through its window, or the build stops."""
        for n in self.routed:
            net = self.nets[n]
            adj: dict = {}

            def link(a, b):
                adj.setdefault(a, []).append(b)
                adj.setdefault(b, []).append(a)

            for k, t in net.nodes1:
                for dk, dt in ((1, 0), (0, 1)):
                    if (k + dk, t + dt) in net.nodes1:
                        link(("1", k, t), ("1", k + dk, t + dt))
                if (k, t) in net.nodes2:
                    link(("1", k, t), ("2", k, t))
            for k, t in net.nodes2:
                for dk, dt in ((1, 0), (0, 1)):
                    if (k + dk, t + dt) in net.nodes2:
                        link(("2", k, t), ("2", k + dk, t + dt))
            for k, t in net.poly.get("hp", ()):
                link(("P", k, t), ("P", k + 1, t))
            for k, t in net.poly.get("vp", ()):
                link(("P", k, t), ("P", k, t + 1))
            for kind in GATE_CONTACTS:
                for k, t in net.poly.get(kind, ()):
                    link(("P", k, t), ("1", pad_slot(kind, k), t))
            for nodes in net.stripes.values():
                first = min(nodes)
                for node in nodes:
                    link(first, node)
            if n in RAILS:
                for k, t in net.nodes1:
                    if t == net.rail_track:
                        link(("rail",), ("1", k, t))
            terminals = []
            for options in net.terminals:
                term = ("terminal", len(terminals))
                terminals.append(term)
                for node, _ in options:
                    link(term, node)
            if n in RAILS:
                terminals.insert(0, ("rail",))
            if n in self.reserved:
                terminals.insert(0, ("1", 0, self.reserved[n]))
            seen = {terminals[0]}
            todo = deque([terminals[0]])
            while todo:
                for b in adj.get(todo.popleft(), []):
                    if b not in seen:
                        seen.add(b)
                        todo.append(b)
            cut = [t for t in terminals if t not in seen]
            if cut:
                raise RouteError(f"{self.cell}: net {n} cannot join its terminals inside its window "
                                 f"(margin {self.settings.margin} slots); {len(cut)} terminal(s) cut off")

    # pin access runs
    def _runs(self, n, nodes1, nodes2):
        """Access runs that alone give the pin its places at every phase: one horizontal run, or
        two of equal span on two tracks, of the least span that serves; nearest the pin's
        terminals first."""
        near = sorted({node[1] for options in self.options[n] for node, _ in options})
        tracks = self.tracks_of[n]
        found = []
        for pieces in (1, 2):
            for steps in range(1, self.K):
                spans = [(lo, lo + steps) for lo in self.window[n] if lo + steps <= self.window[n][-1]]
                spans = [sp for sp in spans if self._serves(n, sp, pieces)]
                if not spans:
                    continue
                for lo, hi in spans:
                    for pick in _track_sets(tracks, pieces):
                        if all((k, t) in nodes1 for t in pick for k in range(lo, hi + 1)):
                            gap = min(abs(k - j) for k in range(lo, hi + 1) for j in near)
                            found.append((gap, pieces, pick, lo, hi))
                break
        found.sort()
        chosen, shadows = [], {}
        for gap, pieces, pick, lo, hi in found:
            run = tuple(frozenset([("u1", k, t) for k in range(lo, hi + 1)] + [("h1", k, t) for k in range(lo, hi)])
                        for t in pick)
            chosen.append(run)
            shadows[run] = frozenset().union(*(self._shadow(t, lo, hi, nodes2) for t in pick))
        return chosen, shadows

    def _shadow(self, t, lo, hi, nodes2):
        """Metal2 places whose via pad, or a wire from them, would come within M2.b of the
        block router's Metal2 landing on a run ("s2"), and Metal1 places where an area pad
        would come within M1.b of its Via1 ("s1")."""
        g = self.grid
        landing = landing_region(g, t, lo, hi)
        out = set()
        for k, tt in nodes2:
            boxes = element_box(g, "via", k, tt) + element_box(g, "h2", k, tt) + element_box(g, "h2", k - 1, tt)
            if 0 < tt:
                boxes += element_box(g, "v2", k, tt - 1)
            if tt < self.T - 1:
                boxes += element_box(g, "v2", k, tt)
            if any(layer == "Metal2" and not landing_clear(g, landing, r) for layer, r in boxes):
                out.add(("s2", k, tt))
        # the block router's Via1 Metal1 is taller than the run: an area pad on the next track
        # comes within M1.b of it
        y, hy = g.tracks[t], g.block_via_m1[1]
        via_rect = (g.x(lo) - g.m1_half, y - hy, g.x(hi) + g.m1_half, y + hy)
        for k in range(lo - 1, hi + 2):
            for tt in (t - 1, t + 1):
                if 0 <= tt < self.T and rect_distance(via_rect, element_box(g, "a1", k, tt)[0][1]) < g.m1_space:
                    out.add(("s1", k, tt))
        return out

    def _serves(self, n, span, pieces) -> bool:
        """True when runs over this span of slots, on this many tracks, give every phase its
        access places on the pin's side."""
        return self._every_phase(n, lambda lo, hi: pieces if span[0] <= lo and hi <= span[1] else 0)

    def _every_phase(self, n, places) -> bool:
        """True when, at every phase of the block router's Metal2 grid, the covering spans on the
        pin's side hold enough places, counted by places(lo, hi)."""
        return all(sum(places(*span) for span in spans) >= self.grid.access_points
                   for spans in self._phase_spans(n))

    def _phase_spans(self, n) -> list[list[tuple[int, int]]]:
        """For each phase of the block router's Metal2 grid, the spans of slots that a Via1 of
        that router covers on the pin's side. A side keeps two thirds of the cell."""
        if n in self.phase_spans:
            return self.phase_spans[n]
        g = self.grid
        width = self.width
        side = self.hints.get(n)
        hx = g.block_via_m1[0]
        out = []
        for phase in range(0, g.block_pitch, g.grid):
            spans = []
            for x in range(phase, width, g.block_pitch):
                if (side == "left" and 3 * x > 2 * width) or (side == "right" and 3 * x < width):
                    continue
                cover = self._covering_slots(x - hx, x + hx)
                if cover is not None:
                    spans.append(cover)
            out.append(spans)
        self.phase_spans[n] = out
        return out

    def left_out(self, solver) -> list[str]:
        out = [n for n in self.routed if not any(solver.Value(x) for x in self.choice[n])]
        for n in out:
            self.left[n] += 1
        return out

    def reroute(self, solver, left_out):
        """Route the nets left out again around the chosen trees."""
        neg = self.negotiator
        neg.current = {n: self.found[n][i] for n in self.routed if n not in left_out
                       for i, x in enumerate(self.choice[n]) if solver.Value(x)}
        for n, tree in neg.current.items():
            if tree not in self.chosen.setdefault(n, []):
                self.chosen[n].append(tree)
        for n in left_out:
            if neg.hard_route(self.nets[n]):
                continue
            # negotiate among the net and those that a tree of its own would displace
            alone = neg.alone(self.nets[n])
            names = {n}
            if alone is not None:
                current = neg.current.pop(n, None)
                neg.current[n] = alone
                names |= neg.clashes(n) - set(RAILS)
                neg.current.pop(n)
                if current is not None:
                    neg.current[n] = current
            neg.local(sorted(names))
        self.found = self._pool()

    # variables
    def _variables(self):
        m = self.m
        tables: dict = {kind: {} for kind in KINDS}
        for n in self.routed:
            elements = set()
            for c in self.found[n]:
                elements |= c.elements
            for e in sorted(elements):
                tables[e[0]][(n,) + e[1:]] = m.NewBoolVar(f"{e[0]}[{n},{','.join(map(str, e[1:]))}]")
        self.tables = tables
        self.u1, self.h1 = tables["u1"], tables["h1"]

    # source and drain contacts, as the trees take them: every tree of a net reaches each terminal
    def _options(self):
        m = self.m
        self.contact = {}   # (diffusion index, track index) -> literal
        for n in self.routed:
            for c in self.found[n]:
                for key in sorted(c.contacts):
                    if key not in self.contact:
                        self.contact[key] = m.NewBoolVar(f"cont[{key}]")
        self.cpad = {}
        by_node: dict[tuple, list] = {}
        for (di, t), lit in self.contact.items():
            d = self.frame.diffusions[di]
            by_node.setdefault((d.net, self.offset + d.slot, t), []).append(lit)
        for (n, k, t), lits in sorted(by_node.items()):
            if (n, k, t) not in self.u1:
                for lit in lits:
                    m.Add(lit == 0)
                continue
            c = m.NewBoolVar(f"cpad[{n},{k},{t}]")
            for lit in lits:
                m.AddImplication(lit, c)
            m.AddBoolOr(lits).OnlyEnforceIf(c)
            m.AddImplication(c, self.u1[n, k, t])
            self.cpad[n, k, t] = c

    # structure: every wire, via and gate contact needs its nodes (a stripe's nodes are drawn anyway)
    def _structure(self):
        m, T, t_ = self.m, self.T, self.tables
        ends = {"h1": ("u1", [(0, 0), (1, 0)]), "v1": ("u1", [(0, 0), (0, 1)]),
                "h2": ("u2", [(0, 0), (1, 0)]), "v2": ("u2", [(0, 0), (0, 1)]),
                "hp": ("up", [(0, 0), (1, 0)]), "vp": ("up", [(0, 0), (0, 1)]),
                "gc": ("u1", [(0, 0)]), "gjr": ("u1", [(1, 0)]), "gjl": ("u1", [(-1, 0)]),
                "a1": ("u1", [(0, 0)]), **{kind: ("u1", [(0, 0)]) for kind in STACKS}}
        for kind, (node, offsets) in ends.items():
            for (n, k, t), e in t_[kind].items():
                stripe = self.nets[n].stripe_nodes
                for dk, dt in offsets:
                    if node == "up" and ("P", k + dk, t + dt) in stripe:
                        continue
                    m.AddImplication(e, t_[node][n, k + dk, t + dt])
        for (n, k, t), via in t_["via"].items():
            m.AddImplication(via, t_["u1"][n, k, t])
            m.AddImplication(via, t_["u2"][n, k, t])
        for (n, k), r in t_["rail"].items():
            m.AddImplication(r, t_["u1"][n, k, 0 if n == "VSS" else T - 1])

    def _occupancy(self, lits, name):
        if len(lits) == 1:
            return lits[0]
        occ = self.m.NewBoolVar(name)
        self.m.AddMaxEquality(occ, lits)
        return occ

    # the cell's edges
    def _edges_of_cell(self):
        self._collect_shapes()
        m, g = self.m, self.grid
        for s in self.shapes:
            keep = g.keep[s.layer]
            outside = s.rect[0] < keep or s.rect[2] + keep > self.width
            if s.layer == "Metal2":
                lo, hi = g.m2_window
                outside = outside or s.rect[1] < lo or s.rect[3] > hi
            if outside:
                for lit in s.lits.values():
                    m.Add(lit == 0)

    def _collect_shapes(self):
        g = self.grid
        places: dict = {}
        for kind, table in self.tables.items():
            for key, lit in table.items():
                n, where = key[0], key[1:]
                places.setdefault((kind, where), {})[n] = lit
        for (n, k, t), lit in self.cpad.items():
            places.setdefault(("cpad", (k, t)), {})[n] = lit
        for (kind, where), lits in sorted(places.items()):
            if kind == "rail":
                for n, lit in sorted(lits.items()):
                    box = element_box(g, "rail", where[0], 0, n)[0][1]
                    self.shapes.append(Shape("Metal1", box, {n: lit}, f"rail:{n}", where))
                continue
            for layer, rect in element_box(g, kind, *where):
                if layer in SPACE:
                    self.shapes.append(Shape(layer, rect, lits, f"{kind}:{layer}", where))

    # spacing between nets
    def _spacing(self):
        g = self.grid
        group = self.gm.group("spacing")
        for s in self.shapes:
            s.occ = self._occupancy(list(s.lits.values()), f"occ_{s.kind}{s.where}")
            if len(s.lits) > 1 and s.kind in ("u1:Metal1", "u2:Metal2", "up:GatPoly"):
                self._at_most_one(list(s.lits.values()), group)
        self.by_place = {(s.kind, s.where): s for s in self.shapes}
        self.by_slot: dict[int, list[Shape]] = {}
        for s in self.shapes:
            self.by_slot.setdefault(s.where[0], []).append(s)
        reach = max(getattr(g, v) for v in SPACE.values())
        by_layer: dict = {layer: [] for layer in SPACE}
        for s in self.shapes:
            by_layer[s.layer].append(s)
        for shapes in by_layer.values():
            shapes.sort(key=lambda s: s.rect[0])
            widest = max((s.rect[2] - s.rect[0] for s in shapes), default=0)
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b.rect[0] - a.rect[0] > widest + reach:
                        break
                    if not self._too_near(a, b) or self._implied(a, b) or self._implied(b, a):
                        continue
                    self._exclude(a, b, group)

    def _too_near(self, a: Shape, b: Shape) -> bool:
        """True when two nets may not use both shapes."""
        return rect_distance(a.rect, b.rect) < getattr(self.grid, SPACE[a.layer])

    def _parents(self, s: Shape) -> list[Shape]:
        """Shapes that every use of s brings with it, on the same net."""
        if s.kind.startswith("rail:"):
            net = s.kind.split(":")[1]
            keys = [("u1:Metal1", (s.where[0], 0 if net == "VSS" else self.T - 1))]
        else:
            k, t = s.where
            keys = [(kind, (k + dk, t + dt)) for kind, dk, dt in PARENTS.get(s.kind, ())]
        return [self.by_place[key] for key in keys if key in self.by_place]

    def _implied(self, a: Shape, b: Shape) -> bool:
        """True when a parent of a already keeps b away."""
        return any(p is not b and self._too_near(p, b) for p in self._parents(a))

    def _at_most_one(self, lits, group):
        for i, a in enumerate(lits):
            for b in lits[i + 1:]:
                self.m.AddBoolOr([a.Not(), b.Not()]).OnlyEnforceIf(group)

    def _exclude(self, a: Shape, b: Shape, group):
        m = self.m
        for n, lit in a.lits.items():
            other = b.lits.get(n)
            if other is None:
                m.AddBoolOr([lit.Not(), b.occ.Not()]).OnlyEnforceIf(group)
            else:
                m.AddBoolOr([lit.Not(), b.occ.Not(), other]).OnlyEnforceIf(group)
        for n, lit in b.lits.items():
            if n not in a.lits:
                m.AddBoolOr([lit.Not(), a.occ.Not()]).OnlyEnforceIf(group)

    # one tree a net: every element and contact is on exactly when its tree is chosen
    def _choice(self):
        m = self.m
        self.choice = {}
        holders: dict = {}
        for n in self.routed:
            xs = []
            for i, c in enumerate(self.found[n]):
                x = m.NewBoolVar(f"tree[{n},{i}]")
                xs.append(x)
                for e in c.elements:
                    holders.setdefault((e[0], (n,) + e[1:]), []).append(x)
                for key in c.contacts:
                    holders.setdefault(("contact", key), []).append(x)
            if not self.partial:
                m.AddBoolOr(xs).OnlyEnforceIf(self.gm.group(f"trees:{n}"))
            m.AddAtMostOne(xs)
            self.choice[n] = xs
        for kind, table in self.tables.items():
            for key, var in table.items():
                m.Add(var == sum(holders.get((kind, key), [])))
        for key, var in self.contact.items():
            m.Add(var == sum(holders.get(("contact", key), [])))

    # pins: Via1 places on the block router's Metal2 tracks, at every phase of that grid
    def _pin_access(self):
        if not self.pins:
            return
        m, g = self.m, self.grid
        for n in self.pins:
            group = self.gm.group(f"pin_access:{n}")
            per_phase = []
            for spans in self._phase_spans(n):
                lits = (self._cover(n, t, span) for span in spans for t in self.tracks_of[n])
                per_phase.append([lit for lit in lits if lit is not None])
            distinct = {tuple(sorted(p.Index() for p in points)): points for points in per_phase}
            routed = sum(self.choice[n])
            for key in sorted(distinct):
                m.Add(sum(distinct[key]) >= g.access_points * routed).OnlyEnforceIf(group)

    # stage pins: the stack access point of each, which every tree of the pin holds and has
    # been checked with; other nets keep their spacing from it like from any shape
    def _stack_access(self):
        for n in sorted(self.settings.rows):
            if n not in self.choice:
                continue
            stacks = [var for kind in STACKS for key, var in self.tables[kind].items() if key[0] == n]
            self.m.Add(sum(stacks) == sum(self.choice[n])).OnlyEnforceIf(self.gm.group(f"stack_access:{n}"))

    def _near(self, rect):
        """Shapes whose slot lies within three slots of a rectangle."""
        g = self.grid
        lo = (rect[0] - g.x0) // g.h - 3
        hi = (rect[2] - g.x0) // g.h + 4
        return [s for k in range(lo, hi + 1) for s in self.by_slot.get(k, [])]

    def _covering_slots(self, x0, x1):
        g = self.grid
        lo = math.floor((x0 + g.m1_half - g.x0) / g.h)
        hi = math.ceil((x1 - g.m1_half - g.x0) / g.h)
        lo = min(lo, hi)
        if lo < 0 or hi >= self.K:
            return None
        return (lo, hi)

    def _cover(self, n, t, span):
        key = (n, t, span)
        if key in self.cover:
            return self.cover[key][0]
        lo, hi = span
        if any((n, k, t) not in self.u1 for k in range(lo, hi + 1)) \
                or any((n, k, t) not in self.h1 for k in range(lo, hi)):
            self.cover[key] = (None, t, 0, 0)
            return None
        m, g = self.m, self.grid
        lit = m.NewBoolVar(f"cover[{n},{t},{span}]")
        for k in range(lo, hi + 1):
            m.AddImplication(lit, self.u1[n, k, t])
            if k < hi:
                m.AddImplication(lit, self.h1[n, k, t])
        # the block router's Via1 Metal1 is taller than the wire: keep other nets off it by M1.b,
        # and every Metal2 of the cell off its Metal2 landing by M2.b
        y, hy = g.tracks[t], g.block_via_m1[1]
        x0, x1 = g.x(lo) - g.m1_half, g.x(hi) + g.m1_half
        via_rect = (x0, y - hy, x1, y + hy)
        landing = landing_region(g, t, lo, hi)
        near = [s for s in self._near(landing)
                if (s.layer == "Metal1" and rect_distance(via_rect, s.rect) < g.m1_space)
                or (s.layer == "Metal2" and not landing_clear(g, landing, s.rect))]
        kept = {id(s) for s in near}
        for s in near:
            if any(id(p) in kept for p in self._parents(s)):
                continue
            if s.layer == "Metal2" and not (n in s.lits and s.kind.split(":")[0] in STACKS):
                m.AddImplication(lit, s.occ.Not())
            elif n in s.lits:
                m.AddBoolOr([lit.Not(), s.occ.Not(), s.lits[n]])
            else:
                m.AddImplication(lit, s.occ.Not())
        self.cover[key] = (lit, t, x0, x1)
        return lit

    # objective: least wire and fewest vias, by the negotiation's costs; then most contacts
    def _objective(self):
        if self.partial:
            # a net left out before weighs more, so that the next choice leaves out others
            self.m.Maximize(sum((1 + self.left[n]) * x for n in self.routed for x in self.choice[n]))
            return
        wire = sum(COST[kind] * var for kind in COST for var in self.tables[kind].values())
        self.m.Minimize((len(self.contact) + 1) * wire - sum(self.contact.values()))

    def extract(self, solver) -> Routing:
        v = solver.Value
        nets = {n: NetRoute() for n in self.routed}
        for kind, table in self.tables.items():
            for key, lit in table.items():
                if v(lit):
                    nets[key[0]].elements.add((kind,) + key[1:])
        o = self.offset
        contacts = sorted((o + self.frame.diffusions[di].slot, t, self.frame.diffusions[di].net)
                          for (di, t), lit in self.contact.items() if v(lit))
        access = {}
        for (n, t, span), (lit, tt, x0, x1) in self.cover.items():
            if lit is not None and v(lit):
                access.setdefault(n, []).append((t, x0, x1))
        stats = dict(self.gm.stats, rounds=len(self.negotiator.trace), left_out=list(self.choices))
        return Routing(o, self.sites, self.width, contacts, nets,
                       {n: sorted(a) for n, a in access.items()}, dict(self.frame.activ), stats)


def poly_places(grid: Grid, fixed: Fixed, net: str, slots, tracks, gate_parity: int, width: int) -> tuple[dict, set]:
    """Where a gate net may put GatPoly nodes and wires and gate contacts, by the placement's
    fixed geometry: each kind's places, and the nodes of the net's own stripes. Vertical
    GatPoly runs on gate slots only (those of the given parity); a gate contact needs a Metal1
    track, and one beside the net's own stripe is drawn as a jog from that stripe."""
    own = fixed.stripes_of(net)
    stripe_nodes = {(s.slot, t) for s in own for t in s.tracks}
    places: dict = {kind: set() for kind in ("up", "hp", "vp") + GATE_CONTACTS}
    if not own:
        return places, stripe_nodes
    slots = set(slots)
    for k in sorted(slots):
        for t in range(len(grid.tracks)):
            if (k, t) in stripe_nodes or clear_of_fixed(grid, fixed, net, "up", k, t, width):
                places["up"].add((k, t))
    for k, t in sorted(places["up"]):
        if (k + 1, t) in places["up"] and clear_of_fixed(grid, fixed, net, "hp", k, t, width):
            places["hp"].add((k, t))
        if k % 2 == gate_parity and (k, t + 1) in places["up"] and clear_of_fixed(grid, fixed, net, "vp", k, t, width):
            places["vp"].add((k, t))
        beside_own = (k - 1, t) in stripe_nodes or (k + 1, t) in stripe_nodes
        if t in tracks and not beside_own and clear_of_fixed(grid, fixed, net, "gc", k, t, width):
            places["gc"].add((k, t))
        if (k, t) in stripe_nodes and t in tracks:
            for kind in ("gjr", "gjl"):
                if pad_slot(kind, k) in slots and clear_of_fixed(grid, fixed, net, kind, k, t, width):
                    places[kind].add((k, t))
    return places, stripe_nodes


def clear_of_fixed(grid: Grid, fixed: Fixed, net: str, kind: str, k: int, t: int, width: int) -> bool:
    """True when an element of a net keeps its rules from the placement's fixed geometry: its
    GatPoly off the net's own stripes keeps Gat.d from Activ, all its GatPoly keeps Gat.b from
    other nets' stripes and the cell's edges, a gate contact's pad touches its own stripes or
    keeps Gat.b from them, and a gate Cont keeps Cnt.e from Activ and Cnt.f from other nets'
    gates."""
    keep = grid.keep["GatPoly"]
    own = [s.rect for s in fixed.stripes_of(net)]
    others = [s.rect for s in fixed.stripes if s.net != net]
    for layer, box in element_box(grid, kind, k, t):
        if layer == "GatPoly":
            if box[0] < keep or box[2] > width - keep:
                return False
            for piece in subtract(box, own):
                if any(rect_distance(piece, a) < grid.gat_d for _, a in fixed.activ):
                    return False
            if any(rect_distance(box, r) < grid.poly_space for r in others):
                return False
            # a gate contact's pad touches the net's own stripe or keeps Gat.b from it, so that
            # it leaves no notch
            if kind in GATE_CONTACTS and any(0 < rect_distance(box, r) < grid.poly_space for r in own):
                return False
        elif layer == "Cont":
            if any(rect_distance(box, a) < grid.cont_to_activ for _, a in fixed.activ):
                return False
            if any(rect_distance(box, r) < grid.cont_to_gate for r in others):
                return False
    return True


def landing_region(grid: Grid, t: int, lo: int, hi: int) -> Rect:
    """Where the block router's Metal2 landing may lie on a run of Metal1 over slots lo to hi:
    its via anywhere on the run, its landing around it."""
    hx = grid.block_via_m1[0]
    lx, ly = grid.block_landing
    left, right = grid.x(lo) - grid.m1_half + hx, grid.x(hi) + grid.m1_half - hx
    y = grid.tracks[t]
    return (left - lx, y - ly, max(left, right) + lx, y + ly)


def landing_clear(grid: Grid, landing: Rect, metal2: Rect) -> bool:
    """True when a Metal2 shape of the cell keeps M2.b from the block router's landing."""
    return rect_distance(landing, metal2) >= grid.m2_space

