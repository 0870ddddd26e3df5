from __future__ import annotations

import math
from collections import deque
from dataclasses import dataclass, field

from .candidates import COST, NetGrid, Negotiator
from .devices import RAILS, Device, activ_range, windows_in
from .grid import Grid, Rect, rect_distance
from .place import Placement
from .shapes import element_box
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
    jog_left: bool            # the slot two to the left holds no gate, so a jog may go there
    jog_right: bool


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


def frame_of(placement: Placement, grid: Grid, reserved=()) -> Frame:
    activ: dict[str, tuple[int, int]] = {}
    diff: dict[tuple[str, int], dict] = {}
    gates = []
    gate_slots = {2 * p.pos + 1 for p in placement.columns}
    for i, p in enumerate(placement.columns):
        g = 2 * p.pos + 1
        gates.append(Gate(i, g, p.column.gate, g - 2 not in gate_slots, g + 2 not in gate_slots))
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
    nodes1: set = field(default_factory=set)   # (k, t)
    h1: set = field(default_factory=set)       # (k, t): from slot k to k+1 on track t
    v1: set = field(default_factory=set)       # (k, t): from track t to t+1 at slot k
    rail: set = field(default_factory=set)     # k
    nodes2: set = field(default_factory=set)
    v2: set = field(default_factory=set)
    vias: set = field(default_factory=set)


@dataclass
class Routing:
    offset: int
    sites: int
    width: int
    contacts: list        # (k, t, net): source/drain Cont at slot k, track index t
    gate_pads: list       # (gate index, pad slot k, gate slot k)
    nets: dict            # net -> NetRoute
    access: dict          # pin net -> sorted list of (track index, x0, x1) of the runs the count used
    activ: dict           # device name -> Activ y-range
    solve: dict


@dataclass
class Shape:
    layer: str            # "M1" or "M2"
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
        if y not in grid.tracks or grid.tracks.index(y) == grid.gate_track:
            raise RouteError(f"{cell}: {net} is reserved on y = {y / 1000} um, which is no free Metal1 track")
    if len(set(settings.reserve.values())) != len(settings.reserve):
        raise RouteError(f"{cell}: two nets reserve one track")
    for d in frame.diffusions:
        if _needs_contact(d, frame, signal_pins) and not _free_tracks(d, grid, settings.reserve):
            raise RouteError(f"{cell}: the {d.kind} diffusion of {d.net} at slot {d.slot} has no free contact window")
    model = _Model(cell, frame, grid, signal_pins, hints, offset, nslots, sites, settings, rules)
    model.check_windows()
    model.build()
    note = f"; window margin {settings.margin} slots"
    solver = solve(model.gm, f"{cell}: routing in {sites} sites", settings.max_conflicts, limit_note=note)
    return model.extract(solver)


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


def _free_tracks(d: Diffusion, grid: Grid, reserve: dict) -> list[int]:
    return [y for y in d.tracks if y not in reserve.values()]


def _terminal_count(net: str, frame: Frame) -> int:
    return (sum(1 for d in frame.diffusions if d.net == net)
            + sum(1 for g in frame.gates if g.net == net) + (1 if net in RAILS else 0))


def _needs_contact(d: Diffusion, frame: Frame, signal_pins) -> bool:
    return _terminal_count(d.net, frame) >= 2 or d.net in signal_pins


class _Model:
    def __init__(self, cell, frame, grid, pins, hints, offset, nslots, sites, settings, rules):
        self.cell, self.frame, self.grid, self.rules = cell, frame, grid, rules
        self.pins, self.hints, self.offset, self.K = pins, hints, offset, nslots
        self.sites, self.settings = sites, settings
        self.T = len(grid.tracks)
        self.gm = GroupedModel()
        self.m = self.gm.model
        names = {d.net for d in frame.diffusions} | {g.net for g in frame.gates} | set(pins)
        self.routed = sorted(n for n in names if _terminal_count(n, frame) >= 2 or n in pins)
        self.reserved = {n: grid.tracks.index(y) for n, y in settings.reserve.items()}
        self.shapes: list[Shape] = []
        self.cover: dict = {}
        self.phase_spans: dict = {}
        self._terminals()
        self._windows()

    def build(self):
        self._candidates()
        self._variables()
        self._options()
        self._structure()
        self._edges_of_cell()
        self._spacing()
        self._choice()
        self._pin_access()
        self._objective()

    # terminals and windows
    def _terminals(self):
        """Each net's contact options: (terminal, slot, track index)."""
        g, o = self.grid, self.offset
        track_index = {y: i for i, y in enumerate(g.tracks)}
        self.options: dict[str, list] = {n: [] for n in self.routed}
        self.diff_options: dict[int, list] = {}
        for di, d in enumerate(self.frame.diffusions):
            if d.net not in self.routed or not _needs_contact(d, self.frame, self.pins):
                continue
            ts = [track_index[y] for y in _free_tracks(d, g, self.settings.reserve)]
            self.diff_options[di] = ts
            self.options[d.net] += [(("diff", di), o + d.slot, t) for t in ts]
        self.gate_options: dict[int, list] = {}
        for gate in self.frame.gates:
            if gate.net not in self.routed:
                continue
            choices = [gate.slot]
            if gate.jog_left and self._poly_pad_fits(o + gate.slot - 1):
                choices.append(gate.slot - 1)
            if gate.jog_right and self._poly_pad_fits(o + gate.slot + 1):
                choices.append(gate.slot + 1)
            self.gate_options[gate.index] = choices
            self.options[gate.net] += [(("gate", gate.index), o + j, g.gate_track) for j in choices]

    def _poly_pad_fits(self, k: int) -> bool:
        g = self.grid
        return 0 <= k < self.K and g.x(k) - g.cont // 2 - g.poly_enc >= g.keep["GatPoly"]

    def _windows(self):
        margin, K = self.settings.margin, self.K
        self.window: dict[str, list[int]] = {}
        for n in self.routed:
            if n in self.reserved:
                self.window[n] = list(range(K))
                continue
            slots = [k for _, k, _ in self.options[n]]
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
        """The nodes and edges a net may use: (layer, k, t) tuples and their neighbours."""
        g = self.grid
        slots, tracks = set(self.window[n]), set(self.tracks_of[n])
        lo, hi = g.m2_window
        m2_tracks = {t for t in range(self.T) if lo <= g.tracks[t] - g.via_pad2[1] and g.tracks[t] + g.via_pad2[1] <= hi}
        nodes1 = {(k, t) for k in slots for t in tracks}
        nodes2 = {(k, t) for k in slots for t in m2_tracks}
        return nodes1, nodes2

    def check_windows(self):
        """Each net on its own: its terminals connect through its window, or the build stops."""
        for n in self.routed:
            nodes1, nodes2 = self._grid_of(n)
            adj: dict = {}

            def link(a, b):
                adj.setdefault(a, []).append(b)
                adj.setdefault(b, []).append(a)

            for k, t in nodes1:
                if (k + 1, t) in nodes1:
                    link(("1", k, t), ("1", k + 1, t))
                if (k, t + 1) in nodes1:
                    link(("1", k, t), ("1", k, t + 1))
                if (k, t) in nodes2:
                    link(("1", k, t), ("2", k, t))
            for k, t in nodes2:
                if (k, t + 1) in nodes2:
                    link(("2", k, t), ("2", k, t + 1))
            if n in RAILS:
                end = 0 if n == "VSS" else self.T - 1
                for k, t in nodes1:
                    if t == end:
                        link(("rail",), ("1", k, t))
            for term, k, t in self.options[n]:
                if (k, t) in nodes1:
                    link(term, ("1", k, t))
            terminals = list(dict.fromkeys(term for term, _, _ in self.options[n]))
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

    # candidate trees
    def _net_grid(self, n) -> NetGrid:
        nodes1, nodes2 = self._grid_of(n)
        terms: dict = {}
        for term, k, t in self.options[n]:
            kind, index = term
            attach = ("contact", (index, t)) if kind == "diff" else ("pad", (index, k - self.offset))
            terms.setdefault(term, []).append(((k, t), attach))
        rail = (0 if n == "VSS" else self.T - 1) if n in RAILS else None
        fixed = frozenset()
        if n in self.reserved:
            t = self.reserved[n]
            fixed = frozenset([("u1", k, t) for k in range(self.K)] + [("h1", k, t) for k in range(self.K - 1)])
        net = NetGrid(n, nodes1, nodes2, list(terms.values()), rail, fixed)
        if n in self.pins and n not in self.reserved:
            net.runs, net.shadows = self._runs(n, nodes1, nodes2)
            net.access = lambda elements, n=n: self._access_alone(n, elements)
            if not net.runs:
                raise RouteError(f"{self.cell}: pin {n} has no place for an access run inside its window "
                                 f"(margin {self.settings.margin} slots)")
        return net

    def _runs(self, n, nodes1, nodes2):
        """Access runs that alone give the pin its places at every phase: one horizontal run, or
        two of equal span on two tracks; nearest the pin's terminals first."""
        near = sorted({k for _, k, _ in self.options[n]})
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
        kept = [f for f in found if f[1] == 1][:16] + [f for f in found if f[1] == 2][:32]
        chosen, shadows = [], {}
        for gap, pieces, pick, lo, hi in kept:
            run = tuple(frozenset([("u1", k, t) for k in range(lo, hi + 1)] + [("h1", k, t) for k in range(lo, hi)])
                        for t in pick)
            chosen.append(run)
            shadows[run] = frozenset().union(*(self._shadow(t, lo, hi, nodes2) for t in pick))
        return chosen, shadows

    def _shadow(self, t, lo, hi, nodes2):
        """Metal2 places too near the block router's via on a run."""
        g = self.grid
        x0, x1 = g.x(lo) - g.m1_half, g.x(hi) + g.m1_half
        hy = g.block_via_m1[1]
        via_rect = (x0, g.tracks[t] - hy, x1, g.tracks[t] + hy)
        out = set()
        for k, tt in nodes2:
            pad = (g.x(k) - g.via_pad2[0], g.tracks[tt] - g.via_pad2[1],
                   g.x(k) + g.via_pad2[0], g.tracks[tt] + g.via_pad2[1])
            if rect_distance(via_rect, pad) < g.m2_space + g.block_via_m1[0]:
                out.add(("s2", k, tt))
        return out

    def _access_alone(self, n, elements) -> bool:
        """True when a tree's own horizontal Metal1 gives the pin its places at every phase."""
        def places(lo, hi):
            return sum(1 for t in range(self.T)
                       if all(("u1", k, t) in elements for k in range(lo, hi + 1))
                       and all(("h1", k, t) in elements for k in range(lo, hi)))
        return self._every_phase(n, places)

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
        width = self.sites * g.site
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

    def _candidates(self):
        nets = [self._net_grid(n) for n in self.routed]
        self.negotiator = Negotiator(nets, self.grid, self.rules, self.settings.rounds)
        found = self.negotiator.run()
        for n in self.routed:
            if not found[n]:
                raise RouteError(f"{self.cell}: net {n} has no tree inside its window "
                                 f"(margin {self.settings.margin} slots)")
        self.found = found

    # variables
    def _variables(self):
        m = self.m
        tables = {"u1": {}, "u2": {}, "h1": {}, "v1": {}, "v2": {}, "via": {}, "rail": {}}
        for n in self.routed:
            elements = set()
            for c in self.found[n]:
                elements |= c.elements
            for e in sorted(elements):
                tables[e[0]][(n,) + e[1:]] = m.NewBoolVar(f"{e[0]}[{n},{','.join(map(str, e[1:]))}]")
        self.u1, self.u2, self.h1, self.v1 = tables["u1"], tables["u2"], tables["h1"], tables["v1"]
        self.v2, self.via, self.rail = tables["v2"], tables["via"], tables["rail"]
        self.tables = tables

    # contacts and gate pads, as the trees take them: every tree of a net reaches each terminal
    def _options(self):
        m, g, o = self.m, self.grid, self.offset
        self.contact = {}   # (diffusion index, track index) -> literal
        self.gatepad = {}   # (gate index, pad local slot) -> literal
        for n in self.routed:
            for c in self.found[n]:
                for key in sorted(c.contacts):
                    if key not in self.contact:
                        self.contact[key] = m.NewBoolVar(f"cont[{key}]")
                for key in sorted(c.pads):
                    if key not in self.gatepad:
                        self.gatepad[key] = m.NewBoolVar(f"gpad[{key}]")
        self.cpad = {}
        by_node: dict[tuple, list] = {}
        for (di, t), lit in self.contact.items():
            d = self.frame.diffusions[di]
            by_node.setdefault((d.net, o + d.slot, t), []).append(lit)
        for (gi, j), lit in self.gatepad.items():
            gate = self.frame.gates[gi]
            by_node.setdefault((gate.net, o + j, g.gate_track), []).append(lit)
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

    # structure: every edge and via needs its nodes; each net's own rules hold in its trees
    def _structure(self):
        m, T = self.m, self.T
        for (n, k, t), via in self.via.items():
            m.AddImplication(via, self.u1[n, k, t])
            m.AddImplication(via, self.u2[n, k, t])
        for table, nodes, step in ((self.h1, self.u1, (1, 0)), (self.v1, self.u1, (0, 1)),
                                   (self.v2, self.u2, (0, 1))):
            for (n, k, t), e in table.items():
                m.AddImplication(e, nodes[n, k, t])
                m.AddImplication(e, nodes[n, k + step[0], t + step[1]])
        for (n, k), r in self.rail.items():
            m.AddImplication(r, self.u1[n, k, 0 if n == "VSS" else T - 1])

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
        width = self.sites * g.site
        for s in self.shapes:
            keep = g.keep["Metal1" if s.layer == "M1" else "Metal2"]
            outside = s.rect[0] < keep or s.rect[2] + keep > width
            if s.layer == "M2":
                lo, hi = g.m2_window
                outside = outside or s.rect[1] < lo or s.rect[3] > hi
            if outside:
                for lit in s.lits.values():
                    m.Add(lit == 0)

    def _collect_shapes(self):
        g, K, T = self.grid, self.K, self.T
        cpads: dict[tuple, dict] = {}
        for (n, k, t), lit in self.cpad.items():
            cpads.setdefault((k, t), {})[n] = lit
        for k in range(K):
            for t in range(T):
                for kind, table in (("u1", self.u1), ("via", self.via), ("u2", self.u2), ("h1", self.h1),
                                    ("v1", self.v1), ("v2", self.v2)):
                    lits = {n: table[n, k, t] for n in self.routed if (n, k, t) in table}
                    if not lits:
                        continue
                    for layer, rect in element_box(g, kind, k, t):
                        if layer == "Via1":
                            continue
                        name = {"u1": "node", "u2": "node2", "via": "vpad" if layer == "Metal1" else "vpad2"}.get(kind, kind)
                        self.shapes.append(Shape("M1" if layer == "Metal1" else "M2", rect, lits, name, (k, t)))
                if (k, t) in cpads:
                    self.shapes.append(Shape("M1", element_box(g, "cpad", k, t)[0][1], cpads[k, t], "cpad", (k, t)))
            for n in RAILS:
                if (n, k) in self.rail:
                    self.shapes.append(Shape("M1", element_box(g, "rail", k, 0, n)[0][1], {n: self.rail[n, k]}, "rail", (k,)))

    # spacing between nets
    def _spacing(self):
        g = self.grid
        group = self.gm.group("spacing")
        for s in self.shapes:
            s.occ = self._occupancy(list(s.lits.values()), f"occ_{s.kind}{s.where}")
            if len(s.lits) > 1 and s.kind in ("node", "node2"):
                self._at_most_one(list(s.lits.values()), group)
        self.by_place = {(s.kind, s.where): s for s in self.shapes}
        self.by_slot: dict[int, list[Shape]] = {}
        for s in self.shapes:
            self.by_slot.setdefault(s.where[0], []).append(s)
        reach = 2 * g.h + max(g.via_pad1[0], g.via_pad2[0]) * 2
        by_layer = {"M1": [], "M2": []}
        for s in self.shapes:
            by_layer[s.layer].append(s)
        for shapes in by_layer.values():
            shapes.sort(key=lambda s: s.rect[0])
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b.rect[0] - a.rect[2] > reach:
                        break
                    if not self._too_near(a, b) or self._implied(a, b) or self._implied(b, a):
                        continue
                    self._exclude(a, b, group)

    def _too_near(self, a: Shape, b: Shape) -> bool:
        """True when two nets may not use both shapes."""
        g = self.grid
        return rect_distance(a.rect, b.rect) < (g.m1_space if a.layer == "M1" else g.m2_space)

    def _parents(self, s: Shape) -> list[Shape]:
        """Shapes that every use of s brings with it, on the same net."""
        if s.kind in ("vpad", "cpad"):
            keys = [("node", s.where)]
        elif s.kind == "vpad2":
            keys = [("node2", s.where)]
        elif s.kind == "h1":
            k, t = s.where
            keys = [("node", (k, t)), ("node", (k + 1, t))]
        elif s.kind == "v1":
            k, t = s.where
            keys = [("node", (k, t)), ("node", (k, t + 1))]
        elif s.kind == "v2":
            k, t = s.where
            keys = [("node2", (k, t)), ("node2", (k, t + 1))]
        elif s.kind == "rail":
            net = next(iter(s.lits))
            keys = [("node", (s.where[0], 0 if net == "VSS" else self.T - 1))]
        else:
            keys = []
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

    # one tree a net: every element, contact and pad is on exactly when its tree is chosen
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
                for key in c.pads:
                    holders.setdefault(("pad", key), []).append(x)
            m.AddBoolOr(xs).OnlyEnforceIf(self.gm.group(f"trees:{n}"))
            m.AddAtMostOne(xs)
            self.choice[n] = xs
        for kind, table in self.tables.items():
            for key, var in table.items():
                m.Add(var == sum(holders.get((kind, key), [])))
        for key, var in self.contact.items():
            m.Add(var == sum(holders.get(("contact", key), [])))
        for key, var in self.gatepad.items():
            m.Add(var == sum(holders.get(("pad", key), [])))

    # pins: Via1 places on the block router's Metal2 tracks, at every phase of that grid
    def _pin_access(self):
        if not self.pins:
            return
        m, g = self.m, self.grid
        group = self.gm.group("pin_access")
        hy = g.block_via_m1[1]
        for n in self.pins:
            per_phase = []
            for spans in self._phase_spans(n):
                lits = (self._cover(n, t, span, hy) for span in spans for t in self.tracks_of[n])
                per_phase.append([lit for lit in lits if lit is not None])
            distinct = {tuple(sorted(p.Index() for p in points)): points for points in per_phase}
            for key in sorted(distinct):
                m.Add(sum(distinct[key]) >= g.access_points).OnlyEnforceIf(group)

    def _near(self, rect):
        """Shapes whose slot lies within two slots of a rectangle."""
        g = self.grid
        lo = (rect[0] - g.x0) // g.h - 2
        hi = (rect[2] - g.x0) // g.h + 3
        return [s for k in range(lo, hi + 1) for s in self.by_slot.get(k, [])]

    def _covering_slots(self, x0, x1):
        g = self.grid
        lo = math.floor((x0 + g.m1_half - g.x0) / g.h)
        hi = math.ceil((x1 - g.m1_half - g.x0) / g.h)
        lo = min(lo, hi)
        if lo < 0 or hi >= self.K:
            return None
        return (lo, hi)

    def _cover(self, n, t, span, hy):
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
        # and the cell's Metal2 off its Metal2 by M2.b
        y = g.tracks[t]
        x0, x1 = g.x(lo) - g.m1_half, g.x(hi) + g.m1_half
        via_rect = (x0, y - hy, x1, y + hy)
        near = [s for s in self._near(via_rect)
                if (s.layer == "M1" and rect_distance(via_rect, s.rect) < g.m1_space)
                or (s.layer == "M2" and rect_distance(via_rect, s.rect) < g.m2_space + g.block_via_m1[0])]
        kept = {id(s) for s in near}
        for s in near:
            if any(id(p) in kept for p in self._parents(s)):
                continue
            if s.layer == "M2":
                m.AddImplication(lit, s.occ.Not())
            elif n in s.lits:
                m.AddBoolOr([lit.Not(), s.occ.Not(), s.lits[n]])
            else:
                m.AddImplication(lit, s.occ.Not())
        self.cover[key] = (lit, t, x0, x1)
        return lit

    # objective: least wire and fewest vias, by the negotiation's costs; then most contacts
    def _objective(self):
        wire = sum(COST[kind] * var for kind in ("h1", "v1", "rail", "v2", "via")
                   for var in self.tables[kind].values())
        contacts = sum(self.contact.values())
        self.m.Minimize((len(self.contact) + 1) * wire - contacts)

    def extract(self, solver) -> Routing:
        v = solver.Value
        nets = {}
        for n in self.routed:
            r = NetRoute()
            for attr, table in (("nodes1", self.u1), ("h1", self.h1), ("v1", self.v1),
                                ("nodes2", self.u2), ("v2", self.v2), ("vias", self.via)):
                getattr(r, attr).update((k, t) for (nn, k, t), lit in table.items() if nn == n and v(lit))
            r.rail.update(k for (nn, k), lit in self.rail.items() if nn == n and v(lit))
            nets[n] = r
        o = self.offset
        contacts = sorted((o + self.frame.diffusions[di].slot, t, self.frame.diffusions[di].net)
                          for (di, t), lit in self.contact.items() if v(lit))
        pads = sorted((gi, o + j, o + self.frame.gates[gi].slot)
                      for (gi, j), lit in self.gatepad.items() if v(lit))
        access = {}
        for (n, t, span), (lit, tt, x0, x1) in self.cover.items():
            if lit is not None and v(lit):
                access.setdefault(n, []).append((t, x0, x1))
        return Routing(o, self.sites, self.sites * self.grid.site, contacts, pads, nets,
                       {n: sorted(a) for n, a in access.items()}, dict(self.frame.activ),
                       dict(self.gm.stats))
