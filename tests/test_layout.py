import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.cdl import build_cdl, check_cdl
from entrysync.layout.__main__ import draw_cell, layout_cell, max_span_for, solve_cell
from entrysync.layout.config import ConfigError, load_config
from entrysync.layout.devices import RAILS, Column, Device, DeviceError, devices_from_cdl, pair_columns
from entrysync.layout.draw import write_gds
from entrysync.layout.grid import build_grid
from entrysync.layout.place import PlaceError, _net_columns, break_bound, place
from entrysync.layout.route import RouteError, RouteSettings, route
from entrysync.layout.shapes import NetCheck
from entrysync.layout.solve import GroupedModel, SolveError, solve
from entrysync.rules import load_rules
from entrysync.template import load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
RULES = load_rules(ROOT / "rules/sg13g2.toml")
FLOP_PINS = ["D", "CLK", "RESET_B", "Q"]


@pytest.fixture(scope="module")
def grid():
    return build_grid(RULES, load_template(ROOT / "template/slice.toml"))


def columns_of(path: Path, grid, text: str | None = None):
    flat = check_cdl(path.read_text() if text is None else text, physical_only=False, source=str(path))
    return flat, pair_columns(devices_from_cdl(flat.name, [vars(m) for m in flat.mos()], grid))


def nmos(name, d, g, s="VSS"):
    return Device(name, "n", d, g, s, 500, 130)


def pmos(name, d, g, s="VDD"):
    return Device(name, "p", d, g, s, 500, 130)


def test_grid_pitch_is_the_contacted_poly_pitch(grid):
    # GatPoly 0.13 + two Cnt.f 0.11 + Cnt.a 0.16 = 0.51 um; the slot is half of it
    assert grid.pitch == 510 and grid.h == 255


# placement

def test_an_impossible_width_names_its_constraint_group(grid):
    _, cols = columns_of(CASES / "buf2.cdl", grid)
    with pytest.raises(SolveError, match=r"INFEASIBLE; conflicting constraint group\(s\): width_limit"):
        place("buf2", cols, {}, 10000, max_span=max_span_for(1, grid))


def test_the_placer_shares_diffusions_of_the_buffer(grid):
    _, cols = columns_of(CASES / "buf2.cdl", grid)
    p = place("buf2", cols, {"A": "left", "X": "right"}, 10000)
    assert p.span == 2
    assert p.solve["bound"] == 0 and p.solve["breaks"] == 0 and p.solve["step1"]["stopped_at_target"]


def test_a_conflict_limit_must_be_a_count(grid):
    _, cols = columns_of(CASES / "buf2.cdl", grid)
    with pytest.raises(SolveError, match="positive whole number"):
        place("buf2", cols, {}, 0)


def test_the_column_order_is_kept_and_checked(grid):
    _, cols = columns_of(CASES / "buf2.cdl", grid)
    p = place("buf2", cols, {}, 10000, order=["N1", "|", "N0"])
    assert [c.column.n.name for c in p.columns] == ["N1", "N0"] and p.span == 3
    for bad in (["N9"], ["N0", "P0"], ["N0", "|"], ["|", "N0"]):
        with pytest.raises(PlaceError):
            place("buf2", cols, {}, 10000, order=bad)


# the lower bound on diffusion breaks, against hand calculations

def test_bound_of_an_inverter_chain():
    # two inverters share VSS: nets Y, X odd, one strip, no break
    two = [Column("A", nmos("N0", "Y", "A"), pmos("P0", "Y", "A")),
           Column("Y", nmos("N1", "X", "Y"), pmos("P1", "X", "Y"))]
    assert break_bound(two) == 0
    # three inverters on VSS: Y1, Y2, Y3 and VSS odd, two strips, one break
    three = two + [Column("X", nmos("N2", "Z", "X"), pmos("P2", "Z", "X"))]
    assert break_bound(three) == 1


def test_bound_takes_the_worse_row_in_either_order():
    # one row of three inverters on its rail (two strips), the other a series chain (one strip)
    def cells(worse):
        rows = {"n": [nmos("N0", "Y1", "A"), nmos("N1", "Y2", "B"), nmos("N2", "Y3", "C")],
                "p": [pmos("P0", "p1", "A"), pmos("P1", "p2", "B", "p1"), pmos("P2", "Y3", "C", "p2")]}
        if worse == "p":
            rows = {"n": [Device(d.name, "n", d.d, d.g, "VSS" if d.s == "VDD" else d.s, 500, 130) for d in rows["p"]],
                    "p": [Device(d.name, "p", d.d, d.g, "VDD", 500, 130) for d in rows["n"]]}
        return [Column(g, rows["n"][i], rows["p"][i]) for i, g in enumerate("ABC")]
    assert break_bound(cells("n")) == 1
    assert break_bound(cells("p")) == 1


def test_a_column_with_one_device_parts_the_other_row():
    # two PMOS that share no net need two strips; a column with only an NMOS parts them freely
    parted = [Column("A", nmos("N0", "Y", "A"), pmos("P0", "a", "A")),
              Column("B", None, pmos("P1", "b", "B", "c"))]
    assert break_bound(parted) == 1
    assert break_bound(parted + [Column("C", nmos("N2", "Z", "C"), None)]) == 0


def test_folding_comes_before_the_bound(grid):
    # three inverters on VSS; the widest folds into two fingers, so VSS and Y3 turn even
    mos = [dict(name=f"N{i}", model="sg13_lv_nmos", d=f"Y{i}", g=f"A{i}", s="VSS", b="VSS",
                w_um=w, l_um=0.13, m=1) for i, w in enumerate((0.5, 0.5, 1.5))]
    devices = devices_from_cdl("fold", mos, grid)
    assert [(d.name, d.w) for d in devices] == [("N0", 500), ("N1", 500), ("N2_f0", 750), ("N2_f1", 750)]
    assert break_bound(pair_columns(devices)) == 0
    unfolded = [Column(f"A{i}", nmos(f"N{i}", f"Y{i}", f"A{i}"), None) for i in range(3)]
    assert break_bound(unfolded) == 1


def flop_columns(grid):
    folder = ROOT / "cells/entrysync_dffr_x1"
    source = folder / "entrysync_dffr_x1.sp"
    _, cols = columns_of(source, grid, build_cdl(source, folder / "layout.toml"))
    return cols, load_config(folder / "layout.toml")


@pytest.fixture(scope="module")
def flop_placement(grid):
    cols, config = flop_columns(grid)
    return place("entrysync_dffr_x1", cols, config.hints, config.place_conflicts, order=config.order,
                 grid=grid, pins=FLOP_PINS)


def test_the_flop_meets_its_bound(grid, flop_placement):
    # nmos: write0_n, sa, RST and Q are odd, so two strips and one break
    # pmos: VDD and seven outputs are odd, four strips, but seven nmos-only columns part the row
    cols, config = flop_columns(grid)
    assert break_bound(cols) == 1
    pl = flop_placement
    # the column order asks for an empty gate slot between its eight groups, seven in all, and
    # the one break the bound needs (after N0, where write0_n ends the WRITE0 gate) is one of them
    assert config.order.count("|") == 7
    assert (pl.solve["bound"], pl.solve["breaks"], pl.solve["empty_slots"]) == (1, 7, 7)


def test_the_flop_has_room_at_every_cut(flop_placement):
    # The tightest cut lies at slot 24 between N7 and N9, where mb's NMOS diffusion, shared by
    # MN7 and MN9, and MP7's drain meet. With gate contacts of ma (N7) and WRITE1 (N9) on 1.68 um
    # either side, mb joins its Conts on 1.26 and 2.52 um through Metal2 there, which leaves
    # Metal1 on 0.84, 2.10 and 2.94 um and Metal2 on 0.84 and 2.94 um: an offer of 5. Across it
    # run CLK (N0 to N14), RST (N5 to N16), WRITE1 (N4 to N9) and ma (N8 to N13): 4 nets.
    cuts = flop_placement.solve["cuts"]
    assert all(len(c["nets"]) <= c["offer"] for c in cuts)
    tightest = max(cuts, key=lambda c: (len(c["nets"]) - c["offer"], -c["slot"]))
    assert (tightest["slot"], tightest["left"], tightest["right"]) == (24, "N7", "N9")
    assert tightest["nets"] == ["CLK", "RST", "WRITE1", "ma"] and tightest["offer"] == 5


def least_density(cols) -> int:
    """Fewest nets across the densest cut over every order of the columns, by the placer's
    count of nets (dynamic programming over the sets of columns placed first)."""
    touch = [c for n, c in _net_columns(cols).items() if n not in RAILS and len(c) > 1]
    masks = [sum(1 << i for i in c) for c in touch]
    full = (1 << len(cols)) - 1
    cut = [sum(1 for m in masks if m & placed and m & ~placed & full) for placed in range(full + 1)]
    best = [len(masks) + 1] * (full + 1)
    best[0] = 0
    for placed in range(full + 1):
        for i in range(len(cols)):
            more = placed | (1 << i)
            if more != placed:
                best[more] = min(best[more], max(best[placed], cut[more]))
    return best[full]


def test_least_density_against_hand_counts():
    # a chain of inverters: one net between each pair, so one track in the best order
    chain = [Column(a, nmos(f"N{i}", y, a), pmos(f"P{i}", y, a)) for i, (a, y) in enumerate(["AB", "BC", "CD"])]
    assert least_density(chain) == 1
    # X drives two gates whose outputs Y and Z meet in a fourth column: any two columns placed
    # first leave two of X, Y and Z across the middle cut, and 0, 1, 2, 3 needs no more
    star = [Column("A", nmos("N0", "X", "A"), None), Column("X", nmos("N1", "Y", "X"), None),
            Column("X", nmos("N2", "Z", "X"), None), Column("Y", nmos("N3", "W", "Y", "Z"), None)]
    assert least_density(star) == 2
    assert least_density(list(reversed(star))) == 2


def test_every_column_order_of_the_flop_has_four_nets_across_a_cut(grid):
    # the first template offered three tracks at every column (The generator, Routing); the
    # widened slice offers five at the flop's tightest cut (test_the_flop_has_room_at_every_cut)
    cols, _ = flop_columns(grid)
    assert len(cols) == 18
    assert least_density(cols) == 4


def test_a_device_is_folded_into_the_fewest_fingers_on_the_grid(grid):
    def one(w):
        return [dict(name="N0", model="sg13_lv_nmos", d="Y", g="A", s="VSS", b="VSS", w_um=w, l_um=0.13, m=1)]
    assert [d.w for d in devices_from_cdl("w", one(0.96), grid)] == [960]
    assert [d.w for d in devices_from_cdl("w", one(0.97), grid)] == [485, 485]
    assert [d.w for d in devices_from_cdl("w", one(2.88), grid)] == [960, 960, 960]
    with pytest.raises(DeviceError, match="off the"):
        devices_from_cdl("w", one(2.0), grid)


def test_a_device_of_another_kit_is_refused(grid):
    mos = [dict(name="N0", model="nokit_nmos", d="Y", g="A", s="VSS", b="VSS", w_um=0.5, l_um=0.13, m=1)]
    with pytest.raises(DeviceError, match="nokit_nmos"):
        devices_from_cdl("odd", mos, grid)


# routing

def route_case(grid, path: Path, hints: dict, order=(), **settings):
    flat, cols = columns_of(path, grid)
    pl = place(flat.name, cols, hints, 20000, order=order)
    base = dict(max_conflicts=200000, spare_sites=1, margin=4, rounds=30)
    base.update(settings)
    return route(flat.name, pl, grid, RULES, dict(flat.pininfo), hints, RouteSettings(**base))


def inv_route(grid, **settings):
    return route_case(grid, ROOT / "cells/entrysync_inv_x1/entrysync_inv_x1.cdl", {"A": "left", "Y": "right"},
                      **settings)


def chain_route(grid, **settings):
    return route_case(grid, CASES / "chain10.cdl", {"A": "left", "Y": "right"}, **settings)


def pigeons(n):
    gm = GroupedModel()
    m = gm.model
    x = {(p, h): m.NewBoolVar(f"x{p}_{h}") for p in range(n + 1) for h in range(n)}
    holes = gm.group("holes")
    for p in range(n + 1):
        m.AddBoolOr([x[p, h] for h in range(n)])
    for h in range(n):
        for p in range(n + 1):
            for q in range(p + 1, n + 1):
                m.AddBoolOr([x[p, h].Not(), x[q, h].Not()]).OnlyEnforceIf(holes)
    return gm


def test_a_conflict_limit_of_one_is_an_unknown_error_naming_the_margin():
    # eight pigeons in seven holes: undecided after one conflict with the pinned OR-Tools
    with pytest.raises(SolveError, match="UNKNOWN at the limit max_number_of_conflicts = 1; window margin 4"):
        solve(pigeons(7), "pigeons", 1, limit_note="; window margin 4")


def test_an_infeasible_model_names_its_group_from_one_solve():
    with pytest.raises(SolveError, match=r"INFEASIBLE; conflicting constraint group\(s\): holes"):
        solve(pigeons(3), "pigeons", 100000)


def test_a_window_too_small_fails_naming_its_net(grid):
    # one slot short of the input pin's access runs: stopped before the solve
    with pytest.raises(RouteError, match=r"pin A has no place for an access run inside its window \(margin 1 slots\)"):
        inv_route(grid, margin=1)
    # one slot more passes the check, but the trees found do not fit together: the solve names nets
    with pytest.raises(SolveError, match=r"INFEASIBLE; conflicting constraint group\(s\): .*trees:"):
        inv_route(grid, margin=2)
    assert inv_route(grid, margin=3).sites == 4


def test_the_inverter_does_not_route_in_three_sites(grid):
    # each pin needs two runs across the whole cell, and Y's join under A's runs meets the
    # landings of A's places (The entrysync slice template, Pins)
    named = []
    for margin in (2, 3, 4):
        with pytest.raises(SolveError, match=r"routing in 3 sites: INFEASIBLE; ") as error:
            inv_route(grid, spare_sites=0, margin=margin)
        named.append(str(error.value))

    # keep the core's names a listed miss, because they follow python's hash seed: with
    # PYTHONHASHSEED=7 the core is spacing, trees:A, trees:VDD and trees:Y
    if not all("pin_access:Y" in text for text in named):
        pytest.xfail("listed miss: the groups named for an INFEASIBLE routing depend on the hash seed "
                     "(entrysync-own:generator:infeasible_core)")


def test_a_reserved_track_must_be_a_free_track_of_a_pin(grid):
    with pytest.raises(RouteError, match="no free Metal1 track"):
        inv_route(grid, reserve={"A": grid.tracks[grid.between]})
    with pytest.raises(RouteError, match="no signal pin"):
        inv_route(grid, reserve={"VSS": grid.tracks[3]})


def test_the_master_latch_routes_in_its_dense_order(grid):
    # five gate columns with no gap: every gate pad walls its neighbours off the gate track
    r = route_case(grid, CASES / "master_latch.cdl", {}, order=["N9", "N7", "N8", "N6", "N17"])
    assert r.sites == 8 and r.solve["status"] == "OPTIMAL"
    assert set(r.nets) == {"ma", "mb", "Q", "VDD", "VSS"}


def test_the_master_latch_with_its_write_devices_routes(grid):
    r = route_case(grid, CASES / "master_write.cdl", {})
    assert r.sites == 7 and set(r.nets) == {"ma", "mb", "VDD", "VSS"}


def test_the_slave_latch_with_its_write_stacks_and_clear_routes(grid):
    r = route_case(grid, CASES / "slave_write.cdl", {})
    assert r.sites == 10 and set(r.nets) == {"CLK", "sa", "sb", "VDD", "VSS"}
    # CLK joins the gates of MN12 and MN14, and no gate is contacted over Activ
    assert any(e[0] in ("gc", "gjr", "gjl") for e in r.nets["CLK"].elements)


def test_a_chain_of_inverters_routes_with_room_for_its_input_pin(grid):
    # a tree that breaks its own net's rules is searched again away from the flaw
    r = chain_route(grid, spare_sites=3, offset=4)
    assert r.sites == 19 and r.solve["status"] == "OPTIMAL"


@pytest.mark.xfail(strict=True, raises=SolveError, reason="listed miss: every output joins its bands through "
                   "Metal2 at its own diffusion slot, which leaves the input pin A no stretch of Metal1 free "
                   "of Metal2 for two access places at every phase")
def test_a_chain_of_inverters_routes_in_its_least_width(grid):
    assert chain_route(grid).sites == 17


def test_layout_toml_guards(tmp_path):
    cell = tmp_path / "cells" / "x_cell"
    cell.mkdir(parents=True)
    f = cell / "layout.toml"
    good = 'cell = "x_cell"\n[place]\nmax_conflicts = 10\n[route]\nmax_conflicts = 10\nspare_sites = 0\nmargin = 2\n'
    f.write_text(good)
    assert load_config(f).place_conflicts == 10 and load_config(f).margin == 2 and load_config(f).choices == 8
    for bad in ('cell = "other"\n', 'cell = "x_cell"\ncolour = 1\n',
                good.replace("max_conflicts = 10\n[route]", "max_conflicts = 0\n[route]"),
                good + '[pins]\nA = "up"\n',
                good.replace("margin = 2", "margin = -1"),
                good.replace("margin = 2", "margin = 2\nchoices = 0"),
                good.replace("margin = 2", "margin = 2\nchoices = \"many\""),
                good.replace("margin = 2", 'margin = 2\nreserve = { CLK = "high" }'),
                good.replace("max_conflicts = 10\n[route]", 'max_conflicts = 10\norder = "N0"\n[route]'),
                'cell = "x_cell"\nphysical_only = true\nsites = 1\n[place]\nmax_conflicts = 1\n'):
        f.write_text(bad)
        with pytest.raises(ConfigError):
            load_config(f)


def test_a_tree_with_a_notch_or_a_small_island_is_flawed(grid):
    check = NetCheck(grid, RULES)
    line = {("u1", k, 1) for k in range(4)} | {("h1", k, 1) for k in range(3)}
    assert check.flaws("a", line, set()) == []
    assert any("island" in f for f in check.flaws("a", {("u1", 0, 1), ("h1", 0, 1), ("u1", 1, 1)}, set()))
    notch = (line - {("h1", 1, 1)})
    assert any("notch" in f for f in check.flaws("a", notch, set()))
    crowded = line | {("via", 0, 1), ("via", 1, 1), ("u2", 0, 1), ("u2", 1, 1), ("u2", 0, 2), ("u2", 1, 2),
                      ("v2", 0, 1), ("v2", 1, 1)}
    assert any("Via1" in f for f in check.flaws("a", crowded, set()))


# solve and draw as two steps

def test_the_drawing_reads_the_solution_alone(tmp_path):
    cdl = ROOT / "cells/entrysync_inv_x1/entrysync_inv_x1.cdl"
    solution = json.loads(json.dumps(solve_cell("entrysync_inv_x1", ROOT, cdl)))
    write_gds(draw_cell(solution, ROOT), tmp_path / "a.gds")
    garbled = dict(solution, routing=dict(solution["routing"], contacts=[[0]]))
    with pytest.raises((TypeError, ValueError, IndexError)):
        draw_cell(garbled, ROOT)


def test_a_layout_input_of_another_cell_is_refused():
    cdl = ROOT / "cells/entrysync_inv_x1/entrysync_inv_x1.cdl"
    other = ROOT / "tests/cases/dffr_layout/reserve_high/entrysync_dffr_x1/layout.toml"
    with pytest.raises(ConfigError, match="layout input of entrysync_dffr_x1, not of entrysync_inv_x1"):
        solve_cell("entrysync_inv_x1", ROOT, cdl, other)


def test_the_flop_is_drawn_again_to_the_same_bytes(tmp_path):
    # solve and draw in another process, with another string hash seed, and compare with make's GDS
    built = ROOT / "build" / "gds" / "entrysync_dffr_x1.gds"
    if not built.exists():
        pytest.fail(f"{built} is not built; run make first")
    env = dict(os.environ, PYTHONHASHSEED="7")
    cdl = ROOT / "cells/entrysync_dffr_x1/entrysync_dffr_x1.cdl"
    for step in (["solve", "entrysync_dffr_x1", "--cdl", str(cdl), "--solution", str(tmp_path / "s.json")],
                 ["draw", "entrysync_dffr_x1", "--solution", str(tmp_path / "s.json"), "--out", str(tmp_path / "f.gds")]):
        done = subprocess.run([sys.executable, "-m", "entrysync.layout", *step], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "f.gds").read_bytes() == built.read_bytes()


def test_same_inputs_give_the_same_gds_bytes(tmp_path):
    cdl = ROOT / "cells/entrysync_inv_x1/entrysync_inv_x1.cdl"
    paths = []
    for name in ("a.gds", "b.gds"):
        layout, _ = layout_cell("entrysync_inv_x1", ROOT, cdl)
        write_gds(layout, tmp_path / name)
        paths.append(tmp_path / name)
    assert paths[0].read_bytes() == paths[1].read_bytes()


# one entrysync_tap definition in every GDS

def tap_shapes(layout: kdb.Layout) -> dict:
    cell = layout.cell("entrysync_tap")
    out = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        items = []
        for s in cell.shapes(index).each():
            items.append(("text", s.text_string, s.text_pos.x, s.text_pos.y) if s.is_text() else ("box", str(s.bbox())))
        if items:
            out[(info.layer, info.datatype)] = sorted(items)
    return out


def test_every_slice_carries_the_tap_as_drawn_alone(tmp_path):
    built = sorted((ROOT / "build" / "gds").glob("*.gds"))
    if not built:
        pytest.fail("build/gds holds no GDS; run make first")
    alone = kdb.Layout()
    alone.read(str(ROOT / "build/gds/entrysync_tap.gds"))
    reference = tap_shapes(alone)
    assert (8, 25) in reference and (8, 2) in reference
    for path in built:
        layout = kdb.Layout()
        layout.read(str(path))
        assert tap_shapes(layout) == reference, path.name


def test_a_tap_that_differs_in_one_label_is_caught(tmp_path):
    layout = kdb.Layout()
    layout.read(str(ROOT / "build/gds/entrysync_inv_x1.gds"))
    tap = layout.cell("entrysync_tap")
    texts = tap.shapes(layout.layer(8, 25))
    first = next(iter(texts.each()))
    texts.replace(first, kdb.Text("VDDX", first.text_trans))
    alone = kdb.Layout()
    alone.read(str(ROOT / "build/gds/entrysync_tap.gds"))
    assert tap_shapes(layout) != tap_shapes(alone)


# pSD.c at a slice's open side edges

def psd_c_breaches(path: Path, cell: str) -> list[str]:
    """Where the slice's own pSD encloses its PMOS Activ by less than pSD.c (0.18 um)."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    nwell = kdb.Region(top.begin_shapes_rec(layout.layer(31, 0)))
    psd = kdb.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
    pmos = (kdb.Region(top.begin_shapes_rec(layout.layer(1, 0))) & psd & nwell).merged()
    return [str(pair.to_dtype(layout.dbu)) for pair in pmos.enclosed_check(psd, 180).each()]


def test_the_flop_keeps_psd_c_at_its_sides():
    assert psd_c_breaches(ROOT / "build/gds/entrysync_dffr_x1.gds", "entrysync_dffr_x1") == []


def test_psd_c_is_held_to_its_limit(tmp_path):
    # PMOS Activ from x = 0.18 and 0.175 um, pSD from x = 0
    for left, breaches in ((180, 0), (175, 1)):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("probe")
        top.shapes(layout.layer(31, 0)).insert(kdb.Box(-240, 1750, 2000, 4170))
        top.shapes(layout.layer(14, 0)).insert(kdb.Box(0, 1760, 2000, 3600))
        top.shapes(layout.layer(1, 0)).insert(kdb.Box(left, 2180, 1500, 3300))
        layout.write(str(tmp_path / f"{left}.gds"))
        assert len(psd_c_breaches(tmp_path / f"{left}.gds", "probe")) == breaches, left


def test_the_inverter_keeps_psd_c_at_its_sides():
    assert psd_c_breaches(ROOT / "build/gds/entrysync_inv_x1.gds", "entrysync_inv_x1") == []
