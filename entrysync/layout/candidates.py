from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .devices import RAILS
from .grid import Grid, rect_distance
from .shapes import NetCheck, element_box

# cost of each element, as in the router's objective
COST = {"h1": 1, "v1": 1, "rail": 1, "v2": 2, "via": 3}

# negotiation: first weight of present crowding, its growth a round, history added a round
PRESSURE = (0.5, 1.3, 2.0)

# price every node as well as the wire that reaches it, so that crowding near a node counts
# before its history has grown
NODE_PRICE = 1

# searches again for a tree that breaks its own net's rules, each avoiding the wires and vias
# next to the flaws found so far
REPAIRS = 3

KINDS = ("u1", "h1", "v1", "via", "u2", "v2", "s2")


@dataclass(frozen=True)
class Candidate:
    """One tree of a net: its grid elements, contacts and gate pads."""
    elements: frozenset          # (kind, k, t) and ("rail", k)
    contacts: frozenset          # (diffusion index, track index)
    pads: frozenset              # (gate index, local pad slot)
    shadow: frozenset = frozenset()  # ("s2", k, t): places its access runs keep free of Metal2


@dataclass
class NetGrid:
    """What one net may use: its nodes, and its terminals with their contact nodes."""
    name: str
    nodes1: set
    nodes2: set
    terminals: list              # [[((slot, track), ("contact", key) or ("pad", key)), ...]]
    rail_track: int | None = None
    fixed: frozenset = frozenset()
    runs: list = field(default_factory=list)     # access runs a pin may take: tuples of pieces
    shadows: dict = field(default_factory=dict)  # run -> Metal2 places it keeps clear
    access: object = None        # elements -> True when they give the pin its access places alone


def conflict_offsets(grid: Grid) -> dict:
    """For each pair of element kinds, the offsets (dk, dt) at which two nets' elements come
    within their layer's spacing."""
    space = {"Metal1": grid.m1_space, "Metal2": grid.m2_space, "Via1": 0}
    k0, t0 = 4, 2
    out: dict = {}
    metal = [kind for kind in KINDS if kind != "s2"]
    for a in metal:
        boxes_a = [b for b in element_box(grid, a, k0, t0) if b[0] != "Via1"]
        for b in metal:
            found = []
            for dk in range(-3, 4):
                for dt in range(-2, 3):
                    t1 = t0 + dt
                    if not 0 <= t1 < len(grid.tracks) - (1 if b in ("v1", "v2") else 0):
                        continue
                    boxes_b = [x for x in element_box(grid, b, k0 + dk, t1) if x[0] != "Via1"]
                    if any(la == lb and rect_distance(ra, rb) < space[la]
                           for la, ra in boxes_a for lb, rb in boxes_b):
                        found.append((dk, dt))
            if found:
                out[a, b] = found
    # a shadow is no metal: only Metal2 on its very place comes too near the block router's via
    for kind in ("u2", "via"):
        out[kind, "s2"] = out["s2", kind] = [(0, 0)]
    return out


class Negotiator:
    """Routes every net again and again, each time against the others' last trees and the
    history of contested places (negotiated congestion). Every tree that keeps the net's own
    rules is a candidate."""

    def __init__(self, nets: list[NetGrid], grid: Grid, rules, rounds: int):
        self.nets, self.grid, self.rounds = nets, grid, rounds
        self.offsets = conflict_offsets(grid)
        self.check = NetCheck(grid, rules)
        self.history: dict = {}
        self.current: dict[str, Candidate] = {}
        self.found: dict[str, dict[Candidate, None]] = {n.name: {} for n in nets}
        self.trace: list[int] = []

    def run(self) -> dict[str, list[Candidate]]:
        first, growth, step = PRESSURE
        for round_ in range(self.rounds):
            pressure = first * growth ** round_
            for net in self.nets:
                self.current.pop(net.name, None)
                cand = self._route(net, pressure)
                if cand is not None:
                    self.current[net.name] = cand
            contested = self._contested()
            self.trace.append(len(contested))
            for place in contested:
                self.history[place] = self.history.get(place, 0) + step
            if not contested and len(self.current) == len(self.nets):
                break
        return {n: list(c) for n, c in self.found.items()}

    # congestion
    def _occupied(self) -> dict:
        occ: dict = {}
        for name, cand in self.current.items():
            for e in cand.elements:
                if e[0] in KINDS:
                    occ.setdefault(e, set()).add(name)
            for e in cand.shadow:
                occ.setdefault(e, set()).add(name)
        return occ

    def _crowd(self, e, name, occ) -> int:
        kind, k, t = e
        crowd = 0
        for other in KINDS:
            for dk, dt in self.offsets.get((kind, other), ()):
                crowd += len(occ.get((other, k + dk, t + dt), frozenset()) - {name})
        return crowd

    def _field(self, name) -> dict:
        """How many other nets' elements each place would come too near."""
        field: dict = {}
        for other, cand in self.current.items():
            if other == name:
                continue
            for kind, k, t in [e for e in cand.elements if e[0] in KINDS] + list(cand.shadow):
                for mine in KINDS:
                    for dk, dt in self.offsets.get((mine, kind), ()):
                        key = (mine, k - dk, t - dt)
                        field[key] = field.get(key, 0) + 1
        return field

    def _contested(self) -> list:
        occ = self._occupied()
        return sorted(e for e, owners in occ.items()
                      if any(self._crowd(e, n, occ) for n in owners))

    def _price(self, e, base, name, field, pressure) -> float:
        """Cost of taking an element: its base and history, scaled by present crowding."""
        return (base + self.history.get(e, 0)) * (1 + pressure * field.get(e, 0))

    # one net
    def _route(self, net: NetGrid, pressure: float) -> Candidate | None:
        occ = self._field(net.name)
        best = None
        runs = [()] + net.runs if net.runs else [()]
        for run in runs:
            shadow = net.shadows.get(run, frozenset())
            banned: set = set()
            for _ in range(1 + REPAIRS):
                cand, cost = self._tree(net, run, shadow, occ, pressure, banned)
                if cand is None:
                    break
                cost += sum(self._price(e, 1, net.name, occ, pressure) for piece in run for e in piece if e[0] == "u1")
                cost += sum(self._price(e, 0, net.name, occ, pressure) for e in shadow)
                if net.runs and not run and not net.access(cand.elements):
                    break
                markers = self._markers(net, cand)
                if not markers:
                    self.found[net.name][cand] = None
                if best is None or (bool(markers), cost) < best[1]:
                    best = (cand, (bool(markers), cost))
                near = self._near_markers(cand, markers)
                if not near - banned:
                    break
                banned |= near
        return None if best is None else best[0]

    def _markers(self, net: NetGrid, cand: Candidate) -> list:
        cpads = {node for options in net.terminals for node, attach in options
                 if (attach[0] == "contact" and attach[1] in cand.contacts)
                 or (attach[0] == "pad" and attach[1] in cand.pads)}
        return self.check.markers(net.name, cand.elements, cpads)

    def _near_markers(self, cand: Candidate, markers) -> set:
        """The tree's wires and vias that come within a Metal1 space of a flaw."""
        near = set()
        for _, box in markers:
            for e in cand.elements:
                if e[0] in ("h1", "v1", "via", "v2") and any(
                        rect_distance(box, r) < self.grid.m1_space for _, r in element_box(self.grid, e[0], e[1], e[2])):
                    near.add(e)
        return near

    def _tree(self, net: NetGrid, run: tuple, shadow, occ, pressure, banned=frozenset()):
        elements = set(net.fixed)
        contacts, pads = set(), set()
        blocked = {(e[1], e[2]) for e in shadow}
        todo = list(net.terminals)
        for piece in run[1:]:
            todo.append([((e[1], e[2]), ("piece", piece)) for e in sorted(piece) if e[0] == "u1"])
        if run:
            elements |= run[0]
        tree = {("1", e[1], e[2]) for e in elements if e[0] == "u1"}
        cost = 0.0
        if not tree and net.rail_track is None:
            options = todo.pop(0)
            node, attach = min(options, key=lambda o: (self._price(("u1",) + o[0], 1, net.name, occ, pressure), o[0]))
            tree.add(("1",) + node)
            elements.add(("u1",) + node)
            _attach(attach, contacts, pads, elements, tree)
        for options in todo:
            targets = {("1",) + node: attach for node, attach in options}
            sources = {("rail",)} if net.rail_track is not None else tree
            path = self._search(net, sources, targets, blocked, occ, pressure, banned)
            if path is None:
                return None, None
            steps, end, c = path
            cost += c
            for e in steps:
                elements.add(e)
                if e[0] in ("u1", "u2"):
                    tree.add((e[0][1], e[1], e[2]))
            if end not in tree:
                tree.add(end)
                elements.add(("u1",) + end[1:])
            _attach(targets[end], contacts, pads, elements, tree)
        _stub(elements, net.nodes1, net.rail_track)
        _close_gaps(elements)
        return Candidate(frozenset(elements), frozenset(contacts), frozenset(pads), frozenset(shadow)), cost

    def _search(self, net: NetGrid, sources, targets, blocked, occ, pressure, banned):
        """Cheapest path from the tree (or the rail) to one of the targets."""
        dist: dict = {}
        prev: dict = {}
        heap = []
        for s in sorted(sources):
            dist[s] = 0.0
            heapq.heappush(heap, (0.0, s))
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, float("inf")):
                continue
            if node in targets:
                steps = []
                cur = node
                while cur in prev:
                    cur, e_list = prev[cur]
                    steps += e_list
                return steps, node, d
            for nxt, e_list, c in self._moves(net, node, blocked, occ, pressure):
                if e_list[1] in banned:
                    continue
                nd = d + c
                if nd < dist.get(nxt, float("inf")):
                    dist[nxt] = nd
                    prev[nxt] = (node, e_list)
                    heapq.heappush(heap, (nd, nxt))
        return None

    def _moves(self, net, node, blocked, occ, pressure):
        name = net.name
        price = self._price
        if node == ("rail",):
            for k, t in sorted(net.nodes1):
                if t == net.rail_track:
                    e = ("u1", k, t)
                    yield ("1", k, t), [e, ("rail", k)], price(e, COST["rail"], name, occ, pressure)
            return
        layer, k, t = node
        if layer == "1":
            for dk in (-1, 1):
                if (k + dk, t) in net.nodes1:
                    e, h = ("u1", k + dk, t), ("h1", min(k, k + dk), t)
                    yield ("1", k + dk, t), [e, h], price(e, NODE_PRICE, name, occ, pressure) + price(h, COST["h1"], name, occ, pressure)
            for dt in (-1, 1):
                if (k, t + dt) in net.nodes1:
                    e, v = ("u1", k, t + dt), ("v1", k, min(t, t + dt))
                    yield ("1", k, t + dt), [e, v], price(e, NODE_PRICE, name, occ, pressure) + price(v, COST["v1"], name, occ, pressure)
            if (k, t) in net.nodes2 and (k, t) not in blocked:
                e, v = ("u2", k, t), ("via", k, t)
                yield ("2", k, t), [e, v], price(e, NODE_PRICE, name, occ, pressure) + price(v, COST["via"], name, occ, pressure)
        else:
            for dt in (-1, 1):
                if (k, t + dt) in net.nodes2 and (k, t + dt) not in blocked:
                    e, v = ("u2", k, t + dt), ("v2", k, min(t, t + dt))
                    yield ("2", k, t + dt), [e, v], price(e, NODE_PRICE, name, occ, pressure) + price(v, COST["v2"], name, occ, pressure)
            if (k, t) in net.nodes1:
                e, v = ("u1", k, t), ("via", k, t)
                yield ("1", k, t), [e, v], price(e, NODE_PRICE, name, occ, pressure) + price(v, COST["via"], name, occ, pressure)


def _attach(attach, contacts, pads, elements, tree):
    kind, key = attach
    if kind == "piece":
        elements |= key
        tree |= {("1", e[1], e[2]) for e in key if e[0] == "u1"}
    else:
        (contacts if kind == "contact" else pads).add(key)


def _stub(elements: set, nodes1: set, rail_track):
    """Give a Metal1 node that only a via or a contact reaches a short wire (M1.d)."""
    for kind, k, t in sorted(e for e in elements if e[0] == "u1"):
        wires = [("h1", k, t), ("h1", k - 1, t), ("v1", k, t), ("v1", k, t - 1)]
        if any(w in elements for w in wires) or (t == rail_track and ("rail", k) in elements):
            continue
        for dk in (1, -1):
            if (k + dk, t) in nodes1:
                elements.add(("u1", k + dk, t))
                elements.add(("h1", min(k, k + dk), t))
                break


def _close_gaps(elements: set):
    """Join side-by-side Metal1 nodes of one net on a track, whose gap would be a notch."""
    nodes = {(e[1], e[2]) for e in elements if e[0] == "u1"}
    for k, t in nodes:
        if (k + 1, t) in nodes:
            elements.add(("h1", k, t))
