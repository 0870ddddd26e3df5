from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.cdl import check_cdl
from entrysync.layout import candidates
from entrysync.layout.candidates import NetGrid, Negotiator
from entrysync.layout.capacity import CapacityError, Cut, Side, check, contact_track, free_tracks, side_boxes
from entrysync.layout.devices import Column, Device, devices_from_cdl, pair_columns
from entrysync.layout.draw import Canvas, new_layout, write_gds
from entrysync.layout.fixed import Fixed, Stripe, fixed_geometry
from entrysync.layout.grid import build_grid
from entrysync.layout.place import Placed, Placement, place
from entrysync.layout.route import clear_of_fixed, frame_of, landing_clear, landing_region, poly_places
from entrysync.layout.shapes import NetCheck, element_box, net_boxes
from entrysync.rules import load_rules
from entrysync.template import load_template

ROOT = Path(__file__).resolve().parent.parent
RULES = load_rules(ROOT / "rules/sg13g2.toml")
CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="module")
def grid():
    return build_grid(RULES, load_template(ROOT / "template/slice.toml"))


def track(grid, y_um: float) -> int:
    return grid.tracks.index(round(y_um * 1000))


# gate contacts by rule (DR-22)

def beside_a_pmos(grid, pmos_width: int):
    """An NMOS-only column of gate a at slot 1, whose PMOS row is empty, beside a full column
    of gate b with a PMOS of the given width on the rail."""
    a = Column("a", Device("NA", "n", "x", "a", "VSS", 960, 130), None)
    b = Column("b", Device("NB", "n", "y", "b", "x", 960, 130), Device("PB", "p", "y", "b", "VDD", pmos_width, 130))
    placement = Placement((Placed(a, 0, False, False), Placed(b, 1, False, False)), 2, {})
    width = 4 * grid.site
    fixed = fixed_geometry(placement, frame_of(placement, grid).activ, grid, 0, width)
    places, _ = poly_places(grid, fixed, "a", range(6), range(len(grid.tracks)), 1, width)
    return places


def test_a_full_width_pmos_leaves_no_gate_contact_in_the_empty_row(grid):
    places = beside_a_pmos(grid, 1240)
    on_own_slot = {grid.tracks[t] for k, t in places["gc"] if k == 1}
    assert on_own_slot == {1680}


def test_a_pmos_of_0_84_um_leaves_2_10_um_only(grid):
    # the PMOS sits at its rail, 2.37 to 3.21 um: a pad at 2.10 um ends 0.12 um below it
    places = beside_a_pmos(grid, 840)
    on_own_slot = {grid.tracks[t] for k, t in places["gc"] if k == 1}
    assert on_own_slot == {1680, 2100}


def test_a_gate_contact_just_past_cnt_e_is_refused(grid):
    # a Cont at (x(3), 1.68 um) has its lower edge at 1.60 um; Cnt.e asks 0.14 um to Activ,
    # and the pad, 0.07 um wider, then keeps Gat.d as well
    cont_bottom = grid.tracks[grid.between] - grid.cont // 2
    x = grid.x(3)

    def fixed_with_activ_top(top: int) -> Fixed:
        stripe = Stripe(0, "g", 3, (x - 65, 300, x + 65, 3480), tuple(range(len(grid.tracks))))
        return Fixed((("N", (x - 400, 500, x + 400, top)),), (stripe,))

    just_clear = fixed_with_activ_top(cont_bottom - grid.cont_to_activ)
    just_past = fixed_with_activ_top(cont_bottom - grid.cont_to_activ + grid.grid)
    assert clear_of_fixed(grid, just_clear, "g", "gc", 3, grid.between, 10000)
    assert not clear_of_fixed(grid, just_past, "g", "gc", 3, grid.between, 10000)


# GatPoly as a routing layer (DR-23)

def gatpoly_notches(grid, elements, tmp_path: Path) -> int:
    """Draw a stripe at slot 3 and one net's elements into a GDS, read it back and count the
    GatPoly spaces and notches under Gat.b."""
    layout = new_layout()
    cell = layout.create_cell("t")
    c = Canvas(layout, cell)
    c.box("GatPoly", (grid.x(3) - 65, 300, grid.x(3) + 65, 3480))
    for layer, box in net_boxes(grid, "g", elements, set()):
        c.box(layer, box)
    write_gds(layout, tmp_path / "t.gds")
    back = kdb.Layout()
    back.read(str(tmp_path / "t.gds"))
    poly = kdb.Region(back.top_cell().begin_shapes_rec(back.layer(5, 0))).merged()
    return poly.space_check(grid.poly_space).count()


def test_a_pad_one_slot_from_its_stripe_leaves_no_notch(grid, tmp_path):
    t = grid.between
    # the jog is drawn at the pad's full height, 0.30 um, from the stripe to the pad
    assert gatpoly_notches(grid, {("gjr", 3, t), ("u1", 4, t)}, tmp_path) == 0
    # a pad on the next slot joined by a wire of Gat.a leaves notches of 0.255 - 0.15 - 0.065 = 0.04 um
    assert gatpoly_notches(grid, {("hp", 3, t), ("up", 4, t), ("gc", 4, t), ("u1", 4, t)}, tmp_path) > 0


def span_of(grid, slots: int) -> list:
    """The flaws of a net whose GatPoly runs from its stripe at slot 3 to a pad `slots` further."""
    t = grid.between
    stripe = Stripe(0, "g", 3, (grid.x(3) - 65, 300, grid.x(3) + 65, 3480), tuple(range(len(grid.tracks))))
    check = NetCheck(grid, RULES, Fixed((), (stripe,)))
    elements = {("hp", k, t) for k in range(3, 3 + slots)} | {("up", k, t) for k in range(4, 4 + slots)}
    elements |= {("gc", 3 + slots, t), ("u1", 3 + slots, t), ("a1", 3 + slots, t)}
    return check.flaws("g", elements, set())


def test_a_gatpoly_span_of_eight_slots_passes_and_nine_is_refused(grid):
    assert span_of(grid, 8) == []
    assert span_of(grid, 9) == ["GatPoly spans 9 slots"]


def test_gatpoly_off_its_stripe_over_activ_is_a_flaw(grid):
    stripe = Stripe(0, "g", 3, (grid.x(3) - 65, 300, grid.x(3) + 65, 1620), (0, 1))
    activ = ("N", (grid.x(2) - 150, 480, grid.x(4) + 150, 1440))
    check = NetCheck(grid, RULES, Fixed((activ,), (stripe,)))
    flaws = check.flaws("g", {("hp", 3, 1), ("up", 4, 1), ("hp", 4, 1), ("up", 5, 1)}, set())
    assert "GatPoly over Activ" in flaws


# room before routing (DR-24)

def test_the_offer_of_a_cut_at_a_metal2_join(grid):
    # y's NMOS and PMOS diffusions share slot 2 between two gate columns, so y joins them at
    # the slot through Metal2 from its Cont on 1.26 um to its Cont on 2.52 um (the innermost
    # windows), and each column's gate contact sits on 1.68 um. Metal1: 0.84 um keeps
    # 1.18 - 0.92 = 0.26 um from the Cont pad, 2.10 um keeps 2.415 - 2.18 = 0.235 um from the
    # Via1 pad, 2.94 um likewise; 1.26 and 2.52 um are y's own, 1.68 um meets the gate pads.
    # Metal2: 0.84 um keeps 1.16 - 0.94 = 0.22 um from the via pad, whose end caps lie across
    # the wire, and 2.94 um likewise; 1.26 to 2.52 um are the join. The offer is 3 + 2 = 5.
    n = Device("N", "n", "y", "a", "VSS", 960, 130)
    p = Device("P", "p", "y", "a", "VDD", 1240, 130)
    boxes = side_boxes(grid, 2, Side((n,), "y", (p,), "y"), lambda net: True, [1, 3], set())
    free = free_tracks(grid, 2, boxes)
    assert [grid.tracks[t] for t in free["Metal1"]] == [840, 2100, 2940]
    assert [grid.tracks[t] for t in free["Metal2"]] == [840, 2940]
    # beside an empty gate slot the join is Metal1 on that slot, and all six Metal2 tracks are free
    boxes = side_boxes(grid, 2, Side((n,), "y", (p,), "y"), lambda net: True, [1], {3})
    free = free_tracks(grid, 2, boxes)
    assert [grid.tracks[t] for t in free["Metal1"]] == [840, 2940]
    assert len(free["Metal2"]) == 6


def crowded(grid, extra: int):
    flat = check_cdl((CASES / "crowded_cut.cdl").read_text(), physical_only=False, source="crowded_cut")
    columns = pair_columns(devices_from_cdl(flat.name, [vars(m) for m in flat.mos()], grid))
    order = [f"L{i}" for i in range(1, 7)] + ["X", "K"] + [f"R{i}" for i in range(1, 7)]
    return place("crowded_cut", columns, {}, 20000, max_span=len(columns) + extra, order=order,
                 grid=grid, pins=["A", "K"])


def test_a_cut_one_net_over_its_offer_is_named(grid):
    with pytest.raises(CapacityError, match=r"cut at slot 14 between X and K has 6 nets across it "
                       r"\(g1, g2, g3, g4, g5, g6\) against an offer of 5 tracks"):
        crowded(grid, 0)


def test_one_more_empty_gate_slot_gives_the_cut_its_room(grid):
    placement = crowded(grid, 1)
    assert placement.span == 15 and placement.solve["empty_slots"] == 1
    assert all(len(c["nets"]) <= c["offer"] for c in placement.solve["cuts"])


# pin access keeps the block router's Metal2 landing clear

def test_metal2_just_inside_m2b_of_a_landing_removes_the_place(grid):
    t = track(grid, 2.10)
    landing = landing_region(grid, t, 4, 6)
    top = landing[3]
    # a Metal2 wire of another net above the landing, its lower edge M2.b away, then 5 nm nearer
    outside = (landing[0], top + grid.m2_space, landing[2], top + grid.m2_space + 200)
    inside = (landing[0], top + grid.m2_space - grid.grid, landing[2], top + grid.m2_space - grid.grid + 200)
    assert landing_clear(grid, landing, outside)
    assert not landing_clear(grid, landing, inside)


def test_the_landing_covers_every_via_place_on_the_run(grid):
    # the block router's via is 0.29 um of Metal1 anywhere on the run, its landing 0.29 um square
    t = track(grid, 2.10)
    x0, y0, x1, y1 = landing_region(grid, t, 4, 6)
    assert (x0, x1) == (grid.x(4) - grid.m1_half, grid.x(6) + grid.m1_half)
    assert (y0, y1) == (grid.tracks[t] - 145, grid.tracks[t] + 145)


def test_the_metal1_area_pad_meets_m1d_alone(grid):
    (_, (x0, y0, x1, y1)), = element_box(grid, "a1", 4, 1)
    assert (x1 - x0) * (y1 - y0) >= grid.m1_area
    # and keeps M1.b from a wire on the next track: 0.42 - 0.16 - 0.08 = 0.18 um
    assert grid.tracks[2] - grid.m1_half - y1 >= grid.m1_space


# the worst, least and greatest picks, with unequal values in both orders

def test_the_check_names_the_cut_that_exceeds_most(grid):
    free = {"Metal1": [0], "Metal2": [0]}
    one = Cut(4, "N1", "N2", ("a", "b", "c"), free, 0)            # 3 nets against 2
    two = Cut(8, "N3", "N4", ("a", "b", "c", "d"), free, 0)       # 4 nets against 2
    for cuts in ([one, two], [two, one]):
        with pytest.raises(CapacityError, match="cut at slot 8 between N3 and N4 has 4 nets"):
            check("toy", cuts)
    # of two that exceed alike, the leftmost is named
    same = Cut(2, "N0", "N1", ("a", "b", "c", "d"), free, 0)
    for cuts in ([same, two], [two, same]):
        with pytest.raises(CapacityError, match="cut at slot 2 between N0 and N1"):
            check("toy", cuts)
    check("toy", [Cut(2, "N0", "N1", ("a", "b"), free, 0)])


def test_a_contact_goes_to_the_rail_for_a_supply_and_inward_for_a_signal(grid):
    n = Device("N", "n", "y", "a", "x", 960, 130)
    p = Device("P", "p", "y", "a", "x", 1240, 130)
    assert grid.tracks[contact_track("VSS", "n", [n], grid)] == 840
    assert grid.tracks[contact_track("y", "n", [n], grid)] == 1260
    assert grid.tracks[contact_track("VDD", "p", [p], grid)] == 2940
    assert grid.tracks[contact_track("y", "p", [p], grid)] == 2520
    # where two devices share the slot, only the windows inside both Activs count, in either order
    narrow = Device("M", "n", "y", "b", "VSS", 500, 130)
    for devices in ([n, narrow], [narrow, n]):
        assert grid.tracks[contact_track("y", "n", devices, grid)] == 840


def negotiator_of(grid, runs, shadows):
    net = NetGrid("p", set(), set(), [], runs=runs, shadows=shadows)
    return Negotiator([net], grid, RULES, 1), net


def test_the_least_crowded_access_runs_are_tried_first(grid):
    assert (candidates.NEAREST_RUNS, candidates.CROWD_RUNS) == (8, 8)
    runs = [(frozenset({("u1", k, 1)}),) for k in range(30)]
    negotiator, net = negotiator_of(grid, runs, {r: frozenset() for r in runs})
    # the 8 nearest always, and the 8 least crowded: the farthest when the rest are crowded, the
    # next 8 when only the nearest are
    for busy, expect in ((range(0, 22), list(range(8)) + list(range(22, 30))), (range(0, 8), list(range(16)))):
        occ = {("u1", k, 1): 3 for k in busy}
        assert negotiator._least_crowded(net, occ) == [runs[i] for i in expect]


def test_a_stub_takes_the_least_crowded_side(grid):
    nodes = {(k, t) for k in range(8) for t in range(6)}
    net = NetGrid("n", nodes, set(), [])
    negotiator = Negotiator([net], grid, RULES, 1)
    # a node at (4, 2) that only a via reaches: its area pad, unless that is crowded, then the
    # wire up or down, whichever is less crowded
    up, down = {("v1", 4, 2): 5, ("u1", 4, 3): 5}, {("v1", 4, 1): 5, ("u1", 4, 1): 5}
    for busy, expect in (({("a1", 4, 2): 5, **down}, ("v1", 4, 2)), ({("a1", 4, 2): 5, **up}, ("v1", 4, 1))):
        elements = {("u1", 4, 2), ("via", 4, 2)}
        occ = dict(busy)
        occ.update({("h1", 3, 2): 9, ("h1", 4, 2): 9, ("u1", 3, 2): 9, ("u1", 5, 2): 9})
        negotiator._stub(net, elements, occ, 1.0)
        assert expect in elements, (busy, sorted(elements))
    elements = {("u1", 4, 2), ("via", 4, 2)}
    negotiator._stub(net, elements, {}, 1.0)
    assert ("a1", 4, 2) in elements
