"""The router: one CP-SAT model that assigns every net to Metal1 and Metal2 on the slice grid.

Grid. Metal1 nodes sit at every slot (x) on every track (y); edges join neighbours along a track
(horizontal) and along a slot (vertical); a rail edge joins the lowest track to VSS or the
highest to VDD. Metal2 runs only vertically, on slots; a Via1 joins the two layers at a node.

Model. One Boolean per net per node, edge and via. A net's used nodes are connected by a flow
from one of its terminals (a rail, a diffusion reached through a contact, a gate reached through
its gate contact). Every spacing, width, enclosure and area comes from the grid (grid.py), which
takes it from the rule table. Two nets never take shapes that overlap or lie closer than their
layer's spacing; a net's own shapes closer than that are joined (same track) or forbidden.
Each signal pin must offer the template's number of Via1 places on the block router's Metal2
tracks at every phase of that track grid, i.e. at any site and orientation.

The placement is fixed, but where it sits in the cell (its offset in slots) is the router's
choice, and so is every contact: which tracks a diffusion is contacted on, and whether a gate
is contacted over itself or, through a short GatPoly jog, over the diffusion slot beside it.
Objective, in this order: fewest sites, least wire, fewest vias, most source/drain contacts.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .devices import Device, activ_range, windows_in
from .grid import Grid, Rect, rect_distance
from .place import Placement
from .solve import GroupedModel, solve

RAILS = ("VDD", "VSS")


class RouteError(Exception):
    pass


# --- the placement, seen from the router ----------------------------------------------------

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
    """The placement in local slots: what the router connects."""
    slots: int                # local slots, 0 .. slots-1
    diffusions: tuple[Diffusion, ...]
    gates: tuple[Gate, ...]
    activ: dict               # device name -> Activ y-range


def frame_of(placement: Placement, grid: Grid) -> Frame:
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
            yr = activ_range(dev, grid)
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


# --- the result ---------------------------------------------------------------------------------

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
    solve: dict           # the solver's status and conflict count, for the report


# --- the model ------------------------------------------------------------------------------------

@dataclass
class Shape:
    layer: str            # "M1" or "M2"
    rect: Rect
    lits: dict            # net -> literal
    kind: str             # node, cpad, vpad, h, v, rail, node2, v2, access
    where: tuple


def route(cell: str, placement: Placement, grid: Grid, ports: dict[str, str], hints: dict[str, str],
          max_conflicts: int, spare_sites: int) -> Routing:
    frame = frame_of(placement, grid)
    base_sites = _base_sites(frame, grid)
    max_sites = base_sites + spare_sites
    width_max = max_sites * grid.site
    nslots = grid.slots_in(width_max)
    offsets = [o for o in range(0, nslots - frame.slots + 1)
               if _device_right(frame, grid, o) <= width_max]
    if not offsets:
        raise RouteError(f"{cell}: the placement does not fit in {max_sites} sites")
    signal_pins = sorted(p for p, d in ports.items() if p not in RAILS)
    nets = _nets(frame, signal_pins)
    for d in frame.diffusions:
        if _needs_contact(d, frame, signal_pins) and not d.tracks:
            raise RouteError(f"{cell}: the {d.kind} diffusion of {d.net} at slot {d.slot} has no contact window")

    models = []   # the first is the one solved; later ones serve only the INFEASIBLE diagnosis

    def build(dropped: frozenset[str]) -> GroupedModel:
        models.append(_Model(cell, frame, grid, nets, signal_pins, hints, offsets, nslots,
                             base_sites, spare_sites, dropped))
        return models[-1].gm

    solver, _ = solve(build, f"{cell}: routing", max_conflicts)
    return models[0].extract(solver)


def _base_sites(frame: Frame, grid: Grid) -> int:
    return math.ceil(_device_right(frame, grid, 0) / grid.site)


def _device_right(frame: Frame, grid: Grid, offset: int) -> int:
    """The least cell width that keeps the placement's last Activ clear of the right edge."""
    last = offset + frame.slots - 1
    act = grid.x(last) + grid.cont // 2 + grid.act_enc + grid.keep["Activ"]
    m1 = grid.x(last) + grid.cont_pad[0] + grid.keep["Metal1"]
    return max(act, m1)


def _nets(frame: Frame, signal_pins: list[str]) -> list[str]:
    names = {d.net for d in frame.diffusions} | {g.net for g in frame.gates} | set(signal_pins)
    return sorted(names)


def _terminal_count(net: str, frame: Frame) -> int:
    return (sum(1 for d in frame.diffusions if d.net == net)
            + sum(1 for g in frame.gates if g.net == net) + (1 if net in RAILS else 0))


def _needs_contact(d: Diffusion, frame: Frame, signal_pins) -> bool:
    return _terminal_count(d.net, frame) >= 2 or d.net in signal_pins


class _Model:
    def __init__(self, cell, frame, grid, nets, pins, hints, offsets, nslots, base_sites,
                 spare_sites, dropped):
        self.cell, self.frame, self.grid = cell, frame, grid
        self.pins, self.hints, self.offsets, self.K = pins, hints, offsets, nslots
        self.T = len(grid.tracks)
        self.base_sites, self.spare_sites = base_sites, spare_sites
        self.gm = GroupedModel(dropped)
        self.m = self.gm.model
        self.routed = [n for n in nets if _terminal_count(n, frame) >= 2 or n in pins]
        self.shapes: list[Shape] = []
        self._variables()
        self._options()
        self._structure()
        self._edges_of_cell()
        self._spacing()
        self._connectivity()
        self._pin_access()
        self._objective()

    # variables ----------------------------------------------------------------------------
    def _variables(self):
        m, K, T, g = self.m, self.K, self.T, self.grid
        self.spare = m.NewIntVar(0, self.spare_sites, "spare")
        self.u1, self.h1, self.v1, self.rail = {}, {}, {}, {}
        self.u2, self.v2, self.via = {}, {}, {}
        for n in self.routed:
            for k in range(K):
                for t in range(T):
                    self.u1[n, k, t] = m.NewBoolVar(f"u1[{n},{k},{t}]")
                    self.u2[n, k, t] = m.NewBoolVar(f"u2[{n},{k},{t}]")
                    self.via[n, k, t] = m.NewBoolVar(f"via[{n},{k},{t}]")
                    if k + 1 < K:
                        self.h1[n, k, t] = m.NewBoolVar(f"h1[{n},{k},{t}]")
                    if t + 1 < T:
                        self.v1[n, k, t] = m.NewBoolVar(f"v1[{n},{k},{t}]")
                        self.v2[n, k, t] = m.NewBoolVar(f"v2[{n},{k},{t}]")
                if n in RAILS:
                    self.rail[n, k] = m.NewBoolVar(f"rail[{n},{k}]")

    # contact options ------------------------------------------------------------------------
    def _options(self):
        m, g = self.m, self.grid
        self.sel = {o: m.NewBoolVar(f"offset{o}") for o in self.offsets}
        m.AddExactlyOne(self.sel.values())
        self.contact = {}   # (offset, diffusion index, track index) -> literal
        self.gatepad = {}   # (offset, gate index, pad local slot) -> literal
        track_index = {y: i for i, y in enumerate(g.tracks)}
        needs = [_needs_contact(d, self.frame, self.pins) for d in self.frame.diffusions]
        for o in self.offsets:
            for di, d in enumerate(self.frame.diffusions):
                if not needs[di] or d.net not in self.routed:
                    continue
                for y in d.tracks:
                    lit = m.NewBoolVar(f"cont[{o},{di},{y}]")
                    m.AddImplication(lit, self.sel[o])
                    self.contact[o, di, track_index[y]] = lit
            for gate in self.frame.gates:
                if gate.net not in self.routed:
                    continue
                choices = [gate.slot]
                if gate.jog_left and self._poly_pad_fits(o + gate.slot - 1):
                    choices.append(gate.slot - 1)
                if gate.jog_right and self._poly_pad_fits(o + gate.slot + 1):
                    choices.append(gate.slot + 1)
                lits = []
                for j in choices:
                    lit = m.NewBoolVar(f"gpad[{o},{gate.index},{j}]")
                    m.AddImplication(lit, self.sel[o])
                    self.gatepad[o, gate.index, j] = lit
                    lits.append(lit)
                m.Add(sum(lits) == 1).OnlyEnforceIf(self.sel[o])
        # a Cont pad (Metal1 over a Cont) at a node, by net
        self.cpad = {}
        by_node: dict[tuple, list] = {}
        for (o, di, t), lit in self.contact.items():
            d = self.frame.diffusions[di]
            by_node.setdefault((d.net, o + d.slot, t), []).append(lit)
        for (o, gi, j), lit in self.gatepad.items():
            gate = self.frame.gates[gi]
            by_node.setdefault((gate.net, o + j, g.gate_track), []).append(lit)
        for (n, k, t), lits in sorted(by_node.items()):
            c = m.NewBoolVar(f"cpad[{n},{k},{t}]")
            for lit in lits:
                m.AddImplication(lit, c)
            m.AddBoolOr(lits).OnlyEnforceIf(c)
            m.AddImplication(c, self.u1[n, k, t])
            self.cpad[n, k, t] = c
        if self.gm.group("contacts"):
            for di, d in enumerate(self.frame.diffusions):
                if needs[di] and d.net in self.routed:
                    m.AddBoolOr([lit for (o, dj, t), lit in self.contact.items() if dj == di])

    def _poly_pad_fits(self, k: int) -> bool:
        g = self.grid
        return 0 <= k < self.K and g.x(k) - g.cont // 2 - g.poly_enc >= g.keep["GatPoly"]

    # structure: edges need their nodes, and Metal1 shapes of one net that would leave a notch ------
    def _structure(self):
        m, K, T = self.m, self.K, self.T
        for n in self.routed:
            for k in range(K):
                for t in range(T):
                    u, u2, via = self.u1[n, k, t], self.u2[n, k, t], self.via[n, k, t]
                    m.AddImplication(via, u)
                    m.AddImplication(via, u2)
                    if k + 1 < K:
                        h = self.h1[n, k, t]
                        m.AddImplication(h, u)
                        m.AddImplication(h, self.u1[n, k + 1, t])
                        # Two nodes of one net side by side on a track are joined, or their gap
                        # (a slot less the wire width) would be a Metal1 notch (M1.b).
                        m.AddBoolOr([u.Not(), self.u1[n, k + 1, t].Not(), h])
                    if t + 1 < T:
                        v = self.v1[n, k, t]
                        m.AddImplication(v, u)
                        m.AddImplication(v, self.u1[n, k, t + 1])
                        v2 = self.v2[n, k, t]
                        m.AddImplication(v2, u2)
                        m.AddImplication(v2, self.u2[n, k, t + 1])
                    # A used Metal1 node carries at least one wire, so no island stays under M1.d.
                    incident = self._incident1(n, k, t)
                    m.AddBoolOr(incident).OnlyEnforceIf(u)
                    # Metal2 exists only along a vertical piece, and every Via1 has one (M2.d).
                    up = [self.v2[n, k, tt] for tt in (t - 1, t) if 0 <= tt < T - 1]
                    m.AddBoolOr(up).OnlyEnforceIf(u2)
                if n in RAILS:
                    end = 0 if n == "VSS" else T - 1
                    m.AddImplication(self.rail[n, k], self.u1[n, k, end])
        # No two vertical Metal1 pieces at neighbouring slots overlap, whatever their nets: the gap
        # between them is a slot less the wire width.
        occ_v = {}
        for k in range(K):
            for t in range(T - 1):
                occ_v[k, t] = self._occupancy([self.v1[n, k, t] for n in self.routed], f"occv[{k},{t}]")
        for k in range(K - 1):
            for t in range(T - 1):
                m.AddBoolOr([occ_v[k, t].Not(), occ_v[k + 1, t].Not()])
        for n in RAILS:
            if n in self.routed:
                for k in range(K - 1):
                    m.AddBoolOr([self.rail[n, k].Not(), self.rail[n, k + 1].Not()])

    def _incident1(self, n, k, t):
        K, T = self.K, self.T
        out = []
        if k + 1 < K:
            out.append(self.h1[n, k, t])
        if k > 0:
            out.append(self.h1[n, k - 1, t])
        if t + 1 < T:
            out.append(self.v1[n, k, t])
        if t > 0:
            out.append(self.v1[n, k, t - 1])
        if n in RAILS and t == (0 if n == "VSS" else T - 1):
            out.append(self.rail[n, k])
        return out

    def _occupancy(self, lits, name):
        occ = self.m.NewBoolVar(name)
        self.m.AddMaxEquality(occ, lits) if lits else self.m.Add(occ == 0)
        return occ

    # the cell's edges: nothing may come nearer to the left or right edge than half its spacing ----
    def _edges_of_cell(self):
        self._collect_shapes()
        m, g = self.m, self.grid
        base = self.base_sites * g.site
        for s in self.shapes:
            keep = g.keep["Metal1" if s.layer == "M1" else "Metal2"]
            for lit in s.lits.values():
                if s.rect[0] < keep:
                    m.Add(lit == 0)
                    continue
                need = math.ceil((s.rect[2] + keep - base) / g.site)
                if need > self.spare_sites:
                    m.Add(lit == 0)
                elif need > 0:
                    m.Add(self.spare >= need).OnlyEnforceIf(lit)
            if s.layer == "M2":
                lo, hi = g.m2_window
                if s.rect[1] < lo or s.rect[3] > hi:
                    for lit in s.lits.values():
                        m.Add(lit == 0)
        for o, lit in self.sel.items():
            need = math.ceil(_device_right(self.frame, g, o) / g.site) - self.base_sites
            if need > 0:
                m.Add(self.spare >= need).OnlyEnforceIf(lit)

    def _collect_shapes(self):
        g, K, T = self.grid, self.K, self.T
        y = g.tracks
        w = g.m1_half
        for k in range(K):
            x = g.x(k)
            for t in range(T):
                self._shape("M1", (x - w, y[t] - w, x + w, y[t] + w), self.u1, (k, t), "node")
                self._shape("M1", (x - g.via_pad1[0], y[t] - g.via_pad1[1], x + g.via_pad1[0], y[t] + g.via_pad1[1]),
                            self.via, (k, t), "vpad")
                self._shape("M2", (x - g.via_pad2[0], y[t] - g.via_pad2[1], x + g.via_pad2[0], y[t] + g.via_pad2[1]),
                            self.u2, (k, t), "node2")
                cp = {n: lit for (n, kk, tt), lit in self.cpad.items() if (kk, tt) == (k, t)}
                if cp:
                    self.shapes.append(Shape("M1", (x - g.cont_pad[0], y[t] - g.cont_pad[1],
                                                    x + g.cont_pad[0], y[t] + g.cont_pad[1]), cp, "cpad", (k, t)))
                if k + 1 < K:
                    self._shape("M1", (x, y[t] - w, g.x(k + 1), y[t] + w), self.h1, (k, t), "h")
                if t + 1 < T:
                    self._shape("M1", (x - w, y[t], x + w, y[t + 1]), self.v1, (k, t), "v")
                    self._shape("M2", (x - g.m2_half, y[t], x + g.m2_half, y[t + 1]), self.v2, (k, t), "v2")
            for n in RAILS:
                if n in self.routed:
                    r = (x - w, 0, x + w, y[0]) if n == "VSS" else (x - w, y[-1], x + w, g.height)
                    self.shapes.append(Shape("M1", r, {n: self.rail[n, k]}, "rail", (k,)))

    def _shape(self, layer, rect, table, where, kind):
        lits = {n: table[(n,) + where] for n in self.routed if (n,) + where in table}
        if lits:
            self.shapes.append(Shape(layer, rect, lits, kind, where))

    # spacing: two nets never overlap or come within their layer's spacing -------------------------
    def _spacing(self):
        if not self.gm.group("spacing"):
            return
        g = self.grid
        space = {"M1": g.m1_space, "M2": g.m2_space}
        for s in self.shapes:
            s.occ = self._occupancy(list(s.lits.values()), f"occ_{s.kind}{s.where}")
            if len(s.lits) > 1:
                self.m.AddAtMostOne(s.lits.values())
        reach = 2 * g.h + max(g.via_pad1[0], g.via_pad2[0]) * 2
        by_layer = {"M1": [], "M2": []}
        for s in self.shapes:
            by_layer[s.layer].append(s)
        for layer, shapes in by_layer.items():
            shapes.sort(key=lambda s: s.rect[0])
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b.rect[0] - a.rect[2] > reach:
                        break
                    if a is b:
                        continue
                    dist = rect_distance(a.rect, b.rect)
                    if dist >= space[layer]:
                        continue
                    self._exclude(a, b, touching=dist == 0, same_net_ok=(layer == "M1" or dist == 0))

    def _exclude(self, a: Shape, b: Shape, touching: bool, same_net_ok: bool):
        """a and b may not be used by two different nets (and on Metal2, not even by one net,
        unless they overlap: a Metal2 gap inside one net is a notch that no wire can close)."""
        m = self.m
        if not same_net_ok:
            m.AddBoolOr([a.occ.Not(), b.occ.Not()])
            return
        for n, lit in a.lits.items():
            other = b.lits.get(n)
            if other is None:
                m.AddBoolOr([lit.Not(), b.occ.Not()])
            else:
                m.AddBoolOr([lit.Not(), b.occ.Not(), other])
        for n, lit in b.lits.items():
            if n not in a.lits:
                m.AddBoolOr([lit.Not(), a.occ.Not()])

    # connectivity: a flow from each net's root reaches every used node and every terminal ----------
    def _connectivity(self):
        if not self.gm.group("connectivity"):
            return
        m, K, T = self.m, self.K, self.T
        for n in self.routed:
            arcs = []   # (from, to, literal)
            for k in range(K):
                for t in range(T):
                    a, b = ("1", k, t), ("2", k, t)
                    arcs += [(a, b, self.via[n, k, t]), (b, a, self.via[n, k, t])]
                    if k + 1 < K:
                        c = ("1", k + 1, t)
                        arcs += [(a, c, self.h1[n, k, t]), (c, a, self.h1[n, k, t])]
                    if t + 1 < T:
                        c, d = ("1", k, t + 1), ("2", k, t + 1)
                        arcs += [(a, c, self.v1[n, k, t]), (c, a, self.v1[n, k, t])]
                        arcs += [(b, d, self.v2[n, k, t]), (d, b, self.v2[n, k, t])]
            # Terminal arcs: the root terminal sends flow out through its contacts; every other
            # terminal only takes flow in, so that no net is joined through a diffusion alone
            # (its Metal1 pieces would be small islands).
            options = []   # (terminal, node, literal)
            if n in RAILS:
                end = 0 if n == "VSS" else T - 1
                options += [(("rail", n), ("1", k, end), self.rail[n, k]) for k in range(K)]
            for (o, di, t), lit in self.contact.items():
                d = self.frame.diffusions[di]
                if d.net == n:
                    options.append((("diff", di), ("1", o + d.slot, t), lit))
            for (o, gi, j), lit in self.gatepad.items():
                gate = self.frame.gates[gi]
                if gate.net == n:
                    options.append((("gate", gi), ("1", o + j, self.grid.gate_track), lit))
            terminals = list(dict.fromkeys(term for term, _, _ in options))
            if not terminals:
                raise RouteError(f"{self.cell}: net {n} reaches no device")
            root = terminals[0]
            arcs += [(term, node, lit) if term == root else (node, term, lit) for term, node, lit in options]
            cap = 2 * K * T + len(terminals)
            flow_in: dict = {}
            flow_out: dict = {}
            for i, (a, b, lit) in enumerate(arcs):
                f = m.NewIntVar(0, cap, f"f[{n},{i}]")
                m.Add(f <= cap * lit)
                flow_out.setdefault(a, []).append(f)
                flow_in.setdefault(b, []).append(f)
            demand = []
            for k in range(K):
                for t in range(T):
                    for layer, table in (("1", self.u1), ("2", self.u2)):
                        node = (layer, k, t)
                        net_in = sum(flow_in.get(node, [])) - sum(flow_out.get(node, []))
                        m.Add(net_in == table[n, k, t])
                        demand.append(table[n, k, t])
            for term in terminals:
                if term == root:
                    continue
                m.Add(sum(flow_in.get(term, [])) - sum(flow_out.get(term, [])) == 1)
            m.Add(sum(flow_out.get(root, [])) - sum(flow_in.get(root, []))
                  == sum(demand) + len(terminals) - 1)

    # pins: Via1 places on the block router's Metal2 tracks, at every phase of that grid ------------
    def _pin_access(self):
        if not self.pins:
            return
        m, g, K, T = self.m, self.grid, self.K, self.T
        width_max = (self.base_sites + self.spare_sites) * g.site
        use_hints = self.gm.group("pin_hints")
        self.cover = {}
        self.access_lits = {}
        hx, hy = g.block_via_m1
        for n in self.pins:
            side = self.hints.get(n) if use_hints else None
            per_phase = []
            for phase in range(0, g.block_pitch, g.grid):
                points = []
                x = phase
                while x < width_max:
                    if side == "left" and 3 * x > 2 * width_max:
                        x += g.block_pitch
                        continue
                    if side == "right" and 3 * x < width_max:
                        x += g.block_pitch
                        continue
                    span = self._covering_slots(x - hx, x + hx)
                    if span is not None:
                        for t in range(T):
                            points.append(self._cover(n, t, span, x, hy))
                    x += g.block_pitch
                per_phase.append(points)
            if self.gm.group("pin_access"):
                # Phases that see the same covering runs give the same constraint: add it once.
                distinct = {tuple(sorted(p.Index() for p in points)): points for points in per_phase}
                for key in sorted(distinct):
                    m.Add(sum(distinct[key]) >= g.access_points)
            self.access_lits[n] = per_phase

    def _covering_slots(self, x0, x1):
        """The run of slots whose Metal1 wire (nodes and the edges between) covers [x0, x1]."""
        g = self.grid
        lo = math.floor((x0 + g.m1_half - g.x0) / g.h)
        hi = math.ceil((x1 - g.m1_half - g.x0) / g.h)
        lo = min(lo, hi)
        if lo < 0 or hi >= self.K:
            return None
        return (lo, hi)

    def _cover(self, n, t, span, x, hy):
        key = (n, t, span)
        if key in self.cover:
            return self.cover[key][0]
        m, g = self.m, self.grid
        lit = m.NewBoolVar(f"cover[{n},{t},{span}]")
        lo, hi = span
        for k in range(lo, hi + 1):
            m.AddImplication(lit, self.u1[n, k, t])
            if k < hi:
                m.AddImplication(lit, self.h1[n, k, t])
        # The block router's Via1 Metal1 is taller than the wire; nothing of another net may lie
        # within M1.b of it, and none of the cell's Metal2 within M2.b of its Metal2.
        y = g.tracks[t]
        x0, x1 = g.x(lo) - g.m1_half, g.x(hi) + g.m1_half
        via_rect = (x0, y - hy, x1, y + hy)
        for s in self.shapes:
            if s.layer == "M1" and rect_distance(via_rect, s.rect) < g.m1_space:
                for net, other in s.lits.items():
                    if net != n:
                        m.AddImplication(lit, other.Not())
            if s.layer == "M2" and rect_distance(via_rect, s.rect) < g.m2_space + g.block_via_m1[0]:
                for other in s.lits.values():
                    m.AddImplication(lit, other.Not())
        self.cover[key] = (lit, t, x0, x1)
        return lit

    # objective -----------------------------------------------------------------------------------
    def _objective(self):
        wire = sum(self.h1.values()) + sum(self.v1.values()) + sum(self.rail.values()) \
            + 4 * sum(self.v2.values())
        vias = sum(self.via.values())
        contacts = sum(self.contact.values())
        n_contacts = len(self.contact) + 1
        n_vias = len(self.via) + 1
        n_wire = len(self.h1) + len(self.v1) + len(self.rail) + 4 * len(self.v2) + 1
        w_via = n_contacts
        w_wire = w_via * n_vias
        w_site = w_wire * n_wire
        self.m.Minimize(w_site * self.spare + w_wire * wire + w_via * vias - contacts)

    # the solution ---------------------------------------------------------------------------------
    def extract(self, solver) -> Routing:
        v = solver.Value
        offset = next(o for o, lit in self.sel.items() if v(lit))
        sites = self.base_sites + v(self.spare)
        nets = {}
        for n in self.routed:
            r = NetRoute()
            for attr, table in (("nodes1", self.u1), ("h1", self.h1), ("v1", self.v1),
                                ("nodes2", self.u2), ("v2", self.v2), ("vias", self.via)):
                getattr(r, attr).update((k, t) for (nn, k, t), lit in table.items() if nn == n and v(lit))
            r.rail.update(k for (nn, k), lit in self.rail.items() if nn == n and v(lit))
            nets[n] = r
        contacts = sorted((offset + self.frame.diffusions[di].slot, t, self.frame.diffusions[di].net)
                          for (o, di, t), lit in self.contact.items() if o == offset and v(lit))
        pads = sorted((gi, offset + j, offset + self.frame.gates[gi].slot)
                      for (o, gi, j), lit in self.gatepad.items() if o == offset and v(lit))
        access = {}
        for (n, t, span), (lit, tt, x0, x1) in self.cover.items():
            if v(lit):
                access.setdefault(n, []).append((t, x0, x1))
        return Routing(offset, sites, sites * self.grid.site, contacts, pads, nets,
                       {n: sorted(a) for n, a in access.items()}, dict(self.frame.activ),
                       dict(self.gm.stats))
