from __future__ import annotations

import dataclasses
import heapq
from dataclasses import dataclass, field

from .devices import RAILS
from .grid import Grid, rect_distance
from .shapes import GATE_CONTACTS, KINDS, STACKS, NetCheck, element_box, pad_slot

# cost of each element, as in the router's objective: Metal1 cheapest, GatPoly next, Metal2 dearest
COST = {"h1": 1, "v1": 1, "rail": 1, "a1": 1, "hp": 2, "vp": 2, "gc": 2, "gjr": 2, "gjl": 2,
        "h2": 4, "v2": 4, "via": 3, **{kind: 1 for kind in STACKS}}

# negotiation: first weight of present crowding, its growth a round, history added a round
PRESSURE = (0.5, 1.3, 2.0)

# price every node as well as the wire that reaches it, so that crowding near a node counts
# before its history has grown
NODE_PRICE = 1

# searches again for a tree that breaks its own net's rules, each avoiding the wires and vias
# next to the flaws found so far
REPAIRS = 3

ALL = "all"

# rounds of a local negotiation among a few nets, the others held firm
LOCAL_ROUNDS = 12

# access runs of a pin tried each round: the nearest to its terminals, and the least crowded
NEAREST_RUNS = 8
CROWD_RUNS = 8

CROWD_KINDS = tuple(k for k in KINDS if k != "rail") + ("s1", "s2")
WIRES = ("h1", "v1", "h2", "v2", "via", "hp", "vp", "a1") + GATE_CONTACTS


@dataclass(frozen=True)
class Candidate:
    """One tree of a net: its grid elements and its source and drain contacts."""
    elements: frozenset          # (kind, k, t) and ("rail", k)
    contacts: frozenset          # (diffusion index, track index)
    shadow: frozenset = frozenset()  # ("s2", k, t) and ("s1", k, t): places its access runs keep clear


@dataclass
class NetGrid:
    """What one net may use: its nodes on each layer, and its terminals."""
    name: str
    nodes1: set
    nodes2: set
    terminals: list              # [[(node, ("contact", key) or ("gate", index)), ...]]
    rail_track: int | None = None
    fixed: frozenset = frozenset()
    runs: list = field(default_factory=list)     # access runs a pin may take: tuples of pieces
    shadows: dict = field(default_factory=dict)  # run -> Metal2 places it keeps clear
    poly: dict = field(default_factory=dict)     # kind -> places where the net may put GatPoly
    stacks: list = field(default_factory=list)   # stack access points a stage pin may take
    stripes: dict = field(default_factory=dict)  # gate index -> its stripe's nodes ("P", k, t)
    stripe_nodes: frozenset = frozenset()


def conflict_offsets(grid: Grid) -> dict:
    """For each pair of element kinds, the offsets (dk, dt) at which two nets' elements come
    within their layer's spacing."""
    space = {"Metal1": grid.m1_space, "Metal2": grid.m2_space, "GatPoly": grid.poly_space}
    # on tracks continued past the cell's at their pitch, so that a stack's tall Metal2 box
    # meets every element it can reach
    pitch = grid.tracks[1] - grid.tracks[0]
    extended = dataclasses.replace(grid, tracks=tuple(grid.tracks[0] + (i - 8) * pitch for i in range(17)))
    k0, t0 = 6, 8
    out: dict = {}
    for a in KINDS:
        if a == "rail":
            continue
        boxes_a = [b for b in element_box(extended, a, k0, t0) if b[0] in space]
        for b in KINDS:
            if b == "rail":
                continue
            found = []
            for dk in range(-4, 5):
                for dt in range(-4, 5):
                    t1 = t0 + dt
                    boxes_b = [x for x in element_box(extended, b, k0 + dk, t1) if x[0] in space]
                    if any(la == lb and rect_distance(ra, rb) < space[la]
                           for la, ra in boxes_a for lb, rb in boxes_b):
                        found.append((dk, dt))
            if found:
                out[a, b] = found
    # a shadow is no metal: only Metal2 on its very place comes too near the block router's via,
    # and only an area pad on its Metal1 place
    for kind in ("u2", "via"):
        out[kind, "s2"] = out["s2", kind] = [(0, 0)]
    out["a1", "s1"] = out["s1", "a1"] = [(0, 0)]
    # a stack's Metal2 box covers the places of the tracks it spans, and one more each way
    for kind, row in STACKS.items():
        spans = [(0, dt) for dt in range(min(0, row) - 1, max(0, row) + 2)]
        out[kind, "s2"] = spans
        out["s2", kind] = [(0, -dt) for _, dt in spans]
    return out


class Negotiator:
    """Routes every net again and again, each time against the others' last trees and the
    history of contested places (negotiated congestion). Every tree that keeps the net's own
    rules is a candidate."""

    def __init__(self, nets: list[NetGrid], grid: Grid, rules, rounds: int, fixed=None):
        self.nets, self.grid, self.rounds = nets, grid, rounds
        self.offsets = conflict_offsets(grid)
        self.check = NetCheck(grid, rules, fixed)
        self.history: dict = {}
        self.current: dict[str, Candidate] = {}
        self.found: dict[str, dict[Candidate, None]] = {n.name: {} for n in nets}
        self.trace: list[int] = []
        self.firm = None     # nets whose trees no move may come near, or ALL
        self.only = None     # nets whose trees alone count as crowding, where set
        self._firm: dict = {}

    def run(self) -> dict[str, list[Candidate]]:
        self._rounds(self.nets, self.rounds, settle=True)
        return {n: list(c) for n, c in self.found.items()}

    def _rounds(self, nets: list[NetGrid], rounds: int, settle: bool):
        """Rounds of negotiation among the given nets; with settle, each round ends with the
        repair of the nets still in conflict and its count of contested places is traced."""
        first, growth, step = PRESSURE
        names = {net.name for net in nets}
        again = set(names)
        for round_ in range(rounds):
            pressure = first * growth ** round_
            for net in nets:
                if net.name not in again:
                    continue
                self.current.pop(net.name, None)
                cand = self._route(net, pressure)
                if cand is not None:
                    self.current[net.name] = cand
            if settle:
                self._settle()
            contested = self._contested()
            if settle:
                self.trace.append(len(contested))
            for place in contested:
                self.history[place] = self.history.get(place, 0) + step
            # route again only the nets that hold a contested place, a flawed tree or no tree
            occ = self._occupied()
            again = {name for place in contested for name in occ[place]} & names
            again |= {net.name for net in nets
                      if net.name not in self.current or self.current[net.name] not in self.found[net.name]}
            if not again:
                break

    def _settle(self):
        """Route each net in conflict again with every place near another net's tree forbidden,
        and keep the tree where one exists. Where none does, route the nets in its way again
        in the same manner around it."""
        for net in self.nets:
            if not self.clashes(net.name):
                continue
            if not self.hard_route(net):
                self.push(net)

    def push(self, net) -> bool:
        """Route a net against the rails alone, then route each net its new tree displaces
        again with every place near another net's tree forbidden; undo all of it if one of
        them finds no tree."""
        by_name = {n.name: n for n in self.nets}
        saved = dict(self.current)
        cand = self.alone(net)
        if cand is None:
            return False
        self.current[net.name] = cand
        for other in sorted(self.clashes(net.name)):
            if other in RAILS or not self.hard_route(by_name[other]):
                self.current = saved
                return False
        return True

    def clashes(self, name) -> set:
        """The nets whose trees come too near this net's tree; itself where its tree is flawed
        or missing."""
        current = self.current.get(name)
        if current is None or current not in self.found[name]:
            return {name}
        occ = self._occupied()
        out = set()
        for kind, k, t in [e for e in current.elements | current.shadow if e[0] in CROWD_KINDS]:
            for other in CROWD_KINDS:
                for dk, dt in self.offsets.get((kind, other), ()):
                    out |= occ.get((other, k + dk, t + dt), set()) - {name}
        return out

    def hard_route(self, net) -> bool:
        """Route a net with every place near another net's tree forbidden."""
        self.firm = ALL
        try:
            cand = self._route(net, 1.0)
        finally:
            self.firm = None
        if cand is None:
            return False
        self.current[net.name] = cand
        return True

    def alone(self, net) -> Candidate | None:
        """A tree of the net that keeps away from the rails and ignores every other net."""
        self.firm, self.only = ALL, RAILS
        try:
            return self._route(net, 1.0)
        finally:
            self.firm, self.only = None, None

    def local(self, names: list[str]):
        """Negotiate among a few nets, each other net's tree held firm; their trees that keep
        their own rules join the found ones."""
        self.firm = {net.name for net in self.nets if net.name not in names}
        try:
            self._rounds([net for net in self.nets if net.name in names], LOCAL_ROUNDS, settle=False)
        finally:
            self.firm = None

    # congestion
    def _occupied(self) -> dict:
        occ: dict = {}
        for name, cand in self.current.items():
            for e in cand.elements:
                if e[0] in CROWD_KINDS:
                    occ.setdefault(e, set()).add(name)
            for e in cand.shadow:
                occ.setdefault(e, set()).add(name)
        return occ

    def _crowd(self, e, name, occ) -> int:
        kind, k, t = e
        crowd = 0
        for other in CROWD_KINDS:
            for dk, dt in self.offsets.get((kind, other), ()):
                crowd += len(occ.get((other, k + dk, t + dt), frozenset()) - {name})
        return crowd

    def _field(self, name, among=ALL) -> dict:
        """How many other nets' elements each place would come too near, of the nets among
        (and in self.only, where that is set)."""
        field: dict = {}
        for other, cand in self.current.items():
            if other == name or (self.only is not None and other not in self.only):
                continue
            if among is not ALL and other not in among:
                continue
            for kind, k, t in [e for e in cand.elements if e[0] in CROWD_KINDS] + list(cand.shadow):
                for mine in CROWD_KINDS:
                    for dk, dt in self.offsets.get((mine, kind), ()):
                        key = (mine, k - dk, t - dt)
                        field[key] = field.get(key, 0) + 1
        return field

    def _contested(self) -> list:
        occ = self._occupied()
        return sorted(e for e, owners in occ.items()
                      if any(self._crowd(e, n, occ) for n in owners))

    def _price(self, e, base, field, pressure) -> float:
        """Cost of taking an element: its base and history, scaled by present crowding."""
        return (base + self.history.get(e, 0)) * (1 + pressure * field.get(e, 0))

    # one net
    def _route(self, net: NetGrid, pressure: float) -> Candidate | None:
        occ = self._field(net.name)
        firm = self._firm = self._field(net.name, self.firm) if self.firm is not None else {}
        best = None
        runs = [()] + self._least_crowded(net, occ) if net.runs else [()]
        if firm:
            runs = [r for r in runs if not any(firm.get(e, 0) for e in _run_places(net, r))]
        for run in runs:
            shadow = net.shadows.get(run, frozenset())
            banned: set = set()
            for _ in range(1 + REPAIRS):
                cand, cost = self._tree(net, run, shadow, occ, pressure, banned)
                if cand is None:
                    break
                cost += sum(self._price(e, 1, occ, pressure) for piece in run for e in piece if e[0] == "u1")
                cost += sum(self._price(e, 0, occ, pressure) for e in shadow)
                if net.runs and not run:
                    # a tree whose own Metal1 holds an access run keeps that run's landings clear
                    own = {({"u2": "s2", "a1": "s1"}[e[0]], e[1], e[2]) for e in cand.elements if e[0] in ("u2", "a1")}
                    held = [(sum(occ.get(e, 0) for e in net.shadows[r]), i) for i, r in enumerate(net.runs)
                            if all(piece <= cand.elements for piece in r) and not own & net.shadows[r]]
                    if not held:
                        break
                    held = net.runs[min(held)[1]]
                    cand = Candidate(cand.elements, cand.contacts, net.shadows[held])
                    cost += sum(self._price(e, 0, occ, pressure) for e in cand.shadow)
                if any(firm.get(e, 0) for e in cand.elements | cand.shadow if e[0] in CROWD_KINDS):
                    break
                markers = self._markers(net, cand)
                if not markers:
                    self.found[net.name][cand] = None
                if (best is None or (bool(markers), cost) < best[1]) and not (self.firm is ALL and markers):
                    best = (cand, (bool(markers), cost))
                near = self._near_markers(cand, markers)
                if not near - banned:
                    break
                banned |= near
        return None if best is None else best[0]

    def _least_crowded(self, net: NetGrid, occ) -> list:
        """The access runs of a pin to try this round: the nearest, and the least crowded by
        other nets and by history, with their landings."""
        def crowd(run):
            return sum(occ.get(e, 0) + self.history.get(e, 0) for e in _run_places(net, run))
        ranked = sorted(range(len(net.runs)), key=lambda i: (crowd(net.runs[i]), i))
        picked = sorted(set(range(min(NEAREST_RUNS, len(net.runs)))) | set(ranked[:CROWD_RUNS]))
        return [net.runs[i] for i in picked]

    def _markers(self, net: NetGrid, cand: Candidate) -> list:
        cpads = {node[1:] for options in net.terminals for node, attach in options
                 if attach[0] == "contact" and attach[1] in cand.contacts}
        return self.check.markers(net.name, cand.elements, cpads) + self._stack_markers(cand)

    def _stack_markers(self, cand: Candidate) -> list:
        """A stack's Metal2 box that the net's own Metal2 comes within M2.b of, or into."""
        g = self.grid
        own = [r for e in cand.elements if e[0] in ("via", "u2", "h2", "v2")
               for layer, r in element_box(g, *e) if layer == "Metal2"]
        out = []
        for e in cand.elements:
            if e[0] in STACKS:
                box = _metal2_of(g, e)
                if any(rect_distance(box, r) < g.m2_space for r in own):
                    out.append((f"own Metal2 within M2.b of the {e[0]} at {e[1:]}", box))
        return out

    def _near_markers(self, cand: Candidate, markers) -> set:
        """The tree's wires, vias, gate contacts and stacks that come within a Metal1 space of
        a flaw."""
        near = set()
        for _, box in markers:
            for e in cand.elements:
                if (e[0] in WIRES or e[0] in STACKS) and any(
                        rect_distance(box, r) < self.grid.m1_space for _, r in element_box(self.grid, e[0], e[1], e[2])):
                    near.add(e)
        return near

    def _tree(self, net: NetGrid, run: tuple, shadow, occ, pressure, banned=frozenset()):
        elements = set(net.fixed)
        contacts: set = set()
        blocked = {(e[1], e[2]) for e in shadow if e[0] == "s2"}
        todo = list(net.terminals)
        # a given stack starts the tree, and every piece of the run is then joined to it
        starts = not any(e[0] in STACKS for e in net.fixed)
        for piece in run[1:] if starts else run:
            todo.append([(("1", e[1], e[2]), ("piece", piece)) for e in sorted(piece) if e[0] == "u1"])
        if run and starts:
            elements |= run[0]
        stacks = self._stack_targets(net, occ, pressure, banned)
        if net.stacks and not stacks:
            return None, None
        tree = {("1", e[1], e[2]) for e in elements if e[0] == "u1"}
        cost = 0.0
        if not tree and net.rail_track is None:
            options = todo.pop(0)
            node, attach = min(options, key=lambda o: (self._price(_node_element(o[0]), 1, occ, pressure), o[0]))
            if attach[0] != "gate":
                tree.add(node)
                elements.add(_node_element(node))
            _attach(net, attach, contacts, elements, tree)
        if stacks:
            todo.append([(node, attach) for node, (attach, _) in sorted(stacks.items())])
        for options in todo:
            targets = {node: attach for node, attach in options}
            extra = {node: stacks[node][1] for node in targets if node in stacks}
            reached = sorted(node for node in targets if node in tree)
            if reached and not extra:
                _attach(net, targets[reached[0]], contacts, elements, tree)
                continue
            sources = {("rail",)} if net.rail_track is not None else tree
            path = self._search(net, sources, targets, blocked, occ, pressure, banned, extra)
            if path is None:
                return None, None
            steps, end, c = path
            cost += c
            for node, e in steps:
                if e is not None:
                    elements.add(e)
                if node is not None:
                    tree.add(node)
            if end[0] == "1" and end not in tree:
                tree.add(end)
                elements.add(_node_element(end))
            _attach(net, targets[end], contacts, elements, tree)
        self._stub(net, elements, occ, pressure, banned, shadow)
        _close_gaps(elements)
        return Candidate(frozenset(elements), frozenset(contacts), frozenset(shadow)), cost

    def _stack_targets(self, net: NetGrid, occ, pressure, banned) -> dict:
        """The Metal1 nodes where a stage pin may take its stack access point, each with its
        least crowded stack and that stack's price. The pin's own landings may meet its stack,
        which is the pin's metal where a cell of several stages draws it."""
        out: dict = {}
        for e in net.stacks:
            kind, k, t = e
            if e in banned or self._firm.get(e, 0):
                continue
            price = self._price(e, COST[kind], occ, pressure)
            node = ("1", k, t)
            if node not in out or price < out[node][1]:
                out[node] = (("stack", e), price)
        return out

    def _stub(self, net: NetGrid, elements: set, occ, pressure, banned=frozenset(), shadow=frozenset()):
        """Give a Metal1 node that only a via or a contact reaches the area of M1.d: a pad of
        the least area, or a short wire, whichever is least crowded."""
        for kind, k, t in sorted(e for e in elements if e[0] == "u1"):
            wires = [("h1", k, t), ("h1", k - 1, t), ("v1", k, t), ("v1", k, t - 1), ("a1", k, t)]
            if any(w in elements for w in wires) or (t == net.rail_track and ("rail", k) in elements):
                continue
            pad = ("a1", k, t)
            options = []
            # the pad is taller than a via pad: keep it off the net's own vias on the next tracks
            if pad not in banned and ("s1", k, t) not in shadow and not any(
                    (kind, k + dk, t + dt) in elements for kind in ("via", "a1") for dk in (-1, 0, 1) for dt in (-1, 1)):
                options.append((self._price(pad, COST["a1"], occ, pressure), pad, pad))
            for dk, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                if (k + dk, t + dt) in net.nodes1:
                    node = ("u1", k + dk, t + dt)
                    wire = ("h1", min(k, k + dk), t) if dt == 0 else ("v1", k, min(t, t + dt))
                    if wire in banned:
                        continue
                    cost = self._price(node, NODE_PRICE, occ, pressure) \
                        + self._price(wire, COST[wire[0]], occ, pressure)
                    options.append((cost, node, wire))
            firm = self._firm
            if firm:
                options = [o for o in options if not firm.get(o[1], 0) and not firm.get(o[2], 0)] or options
            if options:
                _, node, wire = min(options)
                elements.add(node)
                elements.add(wire)

    def _search(self, net: NetGrid, sources, targets, blocked, occ, pressure, banned, extra=None):
        """Cheapest path from the tree (or the rail) to one of the targets, where reaching a
        target in `extra` costs its price as well."""
        dist: dict = {}
        prev: dict = {}
        heap = []
        for s in sorted(sources):
            state = s + (s[1],) if s[0] == "P" else s
            dist[state] = 0.0
            heapq.heappush(heap, (0.0, state))
        while heap:
            d, state = heapq.heappop(heap)
            if d > dist.get(state, float("inf")):
                continue
            if state[0] == "end":
                state = state[1]
                node = state[:3] if state[0] == "P" else state
            else:
                node = state[:3] if state[0] == "P" else state
                if extra and node in extra:
                    end = ("end", state)
                    if d + extra[node] < dist.get(end, float("inf")):
                        dist[end] = d + extra[node]
                        heapq.heappush(heap, (d + extra[node], end))
                    node = None
            if node in targets:
                steps = []
                cur = state
                while cur in prev:
                    cur, got = prev[cur]
                    steps += got
                return steps, node, d
            for nxt, got, c in self._moves(net, state, blocked, occ, pressure):
                if got[-1][1] in banned:
                    continue
                if self._firm and any(e is not None and self._firm.get(e, 0) for _, e in got):
                    continue
                nd = d + c
                if nd < dist.get(nxt, float("inf")):
                    dist[nxt] = nd
                    prev[nxt] = (state, got)
                    heapq.heappush(heap, (nd, nxt))
        return None

    def _moves(self, net, state, blocked, occ, pressure):
        """Each move: the next state, the (tree node, element) pairs it takes, and its price."""
        def price(e, base):
            return self._price(e, base, occ, pressure)

        if state == ("rail",):
            for k, t in sorted(net.nodes1):
                if t == net.rail_track:
                    e = ("u1", k, t)
                    yield ("1", k, t), [(("1", k, t), e), (None, ("rail", k))], price(e, COST["rail"])
            return
        layer, k, t = state[:3]
        poly = net.poly
        if layer == "1":
            for dk in (-1, 1):
                if (k + dk, t) in net.nodes1:
                    e, h = ("u1", k + dk, t), ("h1", min(k, k + dk), t)
                    yield ("1", k + dk, t), [(("1", k + dk, t), e), (None, h)], price(e, NODE_PRICE) + price(h, COST["h1"])
            for dt in (-1, 1):
                if (k, t + dt) in net.nodes1:
                    e, v = ("u1", k, t + dt), ("v1", k, min(t, t + dt))
                    yield ("1", k, t + dt), [(("1", k, t + dt), e), (None, v)], price(e, NODE_PRICE) + price(v, COST["v1"])
            if (k, t) in net.nodes2 and (k, t) not in blocked:
                e, v = ("u2", k, t), ("via", k, t)
                yield ("2", k, t), [(("2", k, t), e), (None, v)], price(e, NODE_PRICE) + price(v, COST["via"])
            if (k, t) in poly.get("gc", ()):
                yield from self._into_poly(net, k, t, ("gc", k, t), price)
            for kind, gate_k in (("gjr", k - 1), ("gjl", k + 1)):
                if (gate_k, t) in poly.get(kind, ()):
                    yield from self._into_poly(net, gate_k, t, (kind, gate_k, t), price)
        elif layer == "2":
            for dt in (-1, 1):
                if (k, t + dt) in net.nodes2 and (k, t + dt) not in blocked:
                    e, v = ("u2", k, t + dt), ("v2", k, min(t, t + dt))
                    yield ("2", k, t + dt), [(("2", k, t + dt), e), (None, v)], price(e, NODE_PRICE) + price(v, COST["v2"])
            for dk in (-1, 1):
                if (k + dk, t) in net.nodes2 and (k + dk, t) not in blocked:
                    e, h = ("u2", k + dk, t), ("h2", min(k, k + dk), t)
                    yield ("2", k + dk, t), [(("2", k + dk, t), e), (None, h)], price(e, NODE_PRICE) + price(h, COST["h2"])
            if (k, t) in net.nodes1:
                e, v = ("u1", k, t), ("via", k, t)
                yield ("1", k, t), [(("1", k, t), e), (None, v)], price(e, NODE_PRICE) + price(v, COST["via"])
        else:
            origin = state[3]
            span = self.grid.poly_span
            for dk in (-1, 1):
                to = (k + dk, t)
                if to in poly.get("up", ()) and (min(k, k + dk), t) in poly.get("hp", ()) \
                        and abs(k + dk - origin) <= span:
                    h = ("hp", min(k, k + dk), t)
                    got, c = self._poly_node(net, to, price)
                    yield ("P", k + dk, t, origin), got + [(None, h)], c + price(h, COST["hp"])
            for dt in (-1, 1):
                to = (k, t + dt)
                if to in poly.get("up", ()) and (k, min(t, t + dt)) in poly.get("vp", ()):
                    v = ("vp", k, min(t, t + dt))
                    got, c = self._poly_node(net, to, price)
                    yield ("P", k, t + dt, origin), got + [(None, v)], c + price(v, COST["vp"])
            if (k, t) in poly.get("gc", ()) and (k, t) in net.nodes1:
                e, gc = ("u1", k, t), ("gc", k, t)
                yield ("1", k, t), [(("1", k, t), e), (None, gc)], price(e, NODE_PRICE) + price(gc, COST["gc"])
            for kind in ("gjr", "gjl"):
                pk = pad_slot(kind, k)
                if (k, t) in poly.get(kind, ()) and (pk, t) in net.nodes1:
                    e, j = ("u1", pk, t), (kind, k, t)
                    yield ("1", pk, t), [(("1", pk, t), e), (None, j)], price(e, NODE_PRICE) + price(j, COST[kind])

    def _poly_node(self, net, at, price):
        """Taking a GatPoly node: free on the net's own stripes, an element elsewhere."""
        if ("P",) + at in net.stripe_nodes:
            return [(("P",) + at, None)], 0.0
        e = ("up",) + at
        return [(("P",) + at, e)], price(e, NODE_PRICE)

    def _into_poly(self, net, gate_k, t, contact, price):
        """From Metal1 down a gate contact, to its GatPoly node."""
        at = (gate_k, t)
        got, c = self._poly_node(net, at, price)
        yield ("P", gate_k, t, gate_k), got + [(None, contact)], c + price(contact, COST[contact[0]])


def _run_places(net: NetGrid, run) -> list:
    """The Metal1 of an access run and the Metal2 places its landings keep clear."""
    return [e for piece in run for e in piece if e[0] in ("u1", "h1")] + list(net.shadows.get(run, ()))


def _metal2_of(grid: Grid, element) -> tuple:
    return next(r for layer, r in element_box(grid, *element) if layer == "Metal2")


def _node_element(node):
    return {"1": "u1", "2": "u2", "P": "up"}[node[0]], node[1], node[2]


def _attach(net, attach, contacts, elements, tree):
    kind, key = attach
    if kind == "stack":
        elements.add(key)
    elif kind == "piece":
        elements |= key
        tree |= {("1", e[1], e[2]) for e in key if e[0] == "u1"}
    elif kind == "gate":
        tree |= net.stripes[key]
    else:
        contacts.add(key)


def _close_gaps(elements: set):
    """Join side-by-side nodes of one net on a track, whose gap would be a notch."""
    for node, wire in (("u1", "h1"), ("u2", "h2"), ("up", "hp")):
        nodes = {(e[1], e[2]) for e in elements if e[0] == node}
        for k, t in nodes:
            if (k + 1, t) in nodes:
                elements.add((wire, k, t))
