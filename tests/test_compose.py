import dataclasses
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.layout.__main__ import _setup
from entrysync.layout.candidates import conflict_offsets
from entrysync.layout.capacity import CapacityError, Cut, stack_room
from entrysync.layout.compose import (ComposeError, Stack, Stage, Wire, check_plan, load_solutions, plan,
                                      stage_instances, stack_boxes, wire_box)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compose"
METAL3 = (30, 0)


@pytest.fixture(scope="module")
def grid():
    return _setup(ROOT)[0]


def stage_solution(grid, stacks: dict, width=13920, cell="stage"):
    """A stage's solution with each pin's Metal1 node and stack access point only."""
    nets = {pin: [["u1", k, t], [kind, k, t]] for pin, (kind, k, t) in stacks.items()}
    return {"cell": cell, "physical_only": False, "routing": {"width": width, "nets": nets, "access": {}}}


PAIR = [("X1", "stage", {"D": "D", "CLK": "CLK", "RESET_B": "RESET_B", "Q": "q1"}),
        ("X2", "stage", {"D": "q1", "CLK": "CLK", "RESET_B": "RESET_B", "Q": "Q"})]


def pair_plan(grid, stacks):
    solutions = {"stage": stage_solution(grid, stacks)}
    return plan("pair", grid, PAIR, solutions), solutions


STACKS = {"D": ("stack", 3, 2), "RESET_B": ("stack_up", 1, 0), "CLK": ("stack", 36, 3), "Q": ("stack_down", 48, 3)}


# stages, stacks and wires
def test_each_shared_net_gets_one_wire_on_its_row_over_its_stacks(grid):
    (stages, stacks, wires), solutions = pair_plan(grid, STACKS)
    assert [s.x for s in stages] == [0, 13920]
    assert {w.net: grid.tracks[w.row] for w in wires} == {"CLK": 2100, "RESET_B": 1260, "q1": 1680}
    link = next(w for w in wires if w.net == "q1")
    assert link.x0 == grid.x(48) - grid.metal3_end
    assert link.x1 == 13920 + grid.x(3) + grid.metal3_end
    assert {(s.net, s.stage, s.pin) for s in stacks} == {
        ("CLK", 0, "CLK"), ("CLK", 1, "CLK"), ("RESET_B", 0, "RESET_B"), ("RESET_B", 1, "RESET_B"),
        ("q1", 0, "Q"), ("q1", 1, "D")}
    check_plan("pair", grid, stages, stacks, wires, solutions)


def test_each_via2_lies_on_its_row(grid):
    (stages, stacks, wires), _ = pair_plan(grid, STACKS)
    for s in stacks:
        via2 = next(r for layer, r in stack_boxes(grid, s) if layer == "Via2")
        assert (via2[1] + via2[3]) // 2 == grid.tracks[next(w.row for w in wires if w.net == s.net)]


def test_a_stack_off_its_pins_metal1_is_refused(grid):
    (stages, stacks, wires), solutions = pair_plan(grid, STACKS)
    solutions["stage"]["routing"]["nets"]["CLK"] = [["stack", 36, 3], ["u1", 35, 3]]
    with pytest.raises(ComposeError, match="not on a Metal1 node of its pin CLK"):
        check_plan("pair", grid, stages, stacks, wires, solutions)


def test_a_pin_with_no_stack_access_point_is_refused(grid):
    solutions = {"stage": stage_solution(grid, {k: v for k, v in STACKS.items() if k != "CLK"})}
    with pytest.raises(ComposeError, match="pin CLK has 0 stack access points"):
        plan("pair", grid, PAIR, solutions)


def test_nets_of_pins_on_different_rows_are_refused(grid):
    crossed = [PAIR[0], ("X2", "stage", {"D": "q1", "CLK": "CLK", "RESET_B": "q1", "Q": "Q"})]
    with pytest.raises(ComposeError, match="no one Metal3 row"):
        plan("pair", grid, crossed, {"stage": stage_solution(grid, STACKS)})


# metal3 spacing, between the wires of one cell and of two cells abutted
def test_wires_on_one_row_keep_m3b(grid):
    stages = [Stage("X1", "stage", 0, 13920, {}), Stage("X2", "stage", 13920, 13920, {})]
    end = 10000
    for gap, ok in ((grid.metal3_space, True), (grid.metal3_space - grid.grid, False)):
        wires = [Wire("a", 2, 1000, end), Wire("b", 2, end + gap, 20000)]
        if ok:
            check_plan("pair", grid, stages, [], wires, {})
        else:
            with pytest.raises(ComposeError, match="come within M3.b"):
                check_plan("pair", grid, stages, [], wires, {})


def test_a_wire_ends_at_least_half_m3b_inside_the_sides(grid):
    stages = [Stage("X1", "stage", 0, 13920, {})]
    keep = grid.keep["Metal3"]
    check_plan("one", grid, stages, [], [Wire("a", 2, keep, 13920 - keep)], {})
    for wire in (Wire("a", 2, keep - grid.grid, 5000), Wire("a", 2, 5000, 13920 - keep + grid.grid)):
        with pytest.raises(ComposeError, match="inside the cell's sides"):
            check_plan("one", grid, stages, [], [wire], {})


def test_two_built_sync2r_abutted_keep_their_metal3_apart(tmp_path):
    gds = ROOT / "build" / "gds" / "entrysync_sync2r_x1.gds"
    assert gds.is_file(), f"{gds} is missing; make builds it"
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell("entrysync_sync2r_x1")
    width = cell.bbox_per_layer(layout.layer(189, 4)).width()
    pair = layout.create_cell("pair")
    for i in range(2):
        pair.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(i * width, 0)))
    metal3 = kdb.Region(pair.begin_shapes_rec(layout.layer(*METAL3)))
    assert metal3.count() == 6
    assert metal3.space_check(210).count() == 0
    assert metal3.merged().count() == 6


# stack access points in the router's spacing
def offsets_at_pitch(grid, pitch):
    return conflict_offsets(dataclasses.replace(grid, h=pitch))


def test_another_nets_metal1_just_inside_m1b_of_the_landing_is_refused(grid):
    reach = grid.via_pad1[0] + grid.m1_half + grid.m1_space
    assert (1, 0) not in offsets_at_pitch(grid, reach)["stack", "u1"]
    assert (1, 0) in offsets_at_pitch(grid, reach - grid.grid)["stack", "u1"]


def test_another_nets_metal2_just_inside_m2b_of_the_box_is_refused(grid):
    reach = grid.stack_m2[0] + grid.m2_half + grid.m2_space
    assert (1, 0) not in offsets_at_pitch(grid, reach)["stack", "u2"]
    assert (1, 0) in offsets_at_pitch(grid, reach - grid.grid)["stack", "u2"]


def test_the_box_meets_metal2_two_tracks_up_and_a_stack_three_up(grid):
    offsets = conflict_offsets(grid)
    assert (0, 2) in offsets["stack_up", "h2"]
    assert (0, 3) in offsets["stack_up", "stack_down"]
    assert (0, 4) not in offsets["stack_up", "stack_down"]


# room for the stacks before routing
def cut(slot, nets, free1, free2, own=()):
    return Cut(slot, "a", "b", tuple(nets), {"Metal1": list(free1), "Metal2": list(free2)}, 0, tuple(own), ())


def test_stack_room_takes_the_slot_with_most_room_in_either_order(grid):
    tight = cut(10, ["CLK", "x", "y"], [1, 2, 3, 4], [1, 2, 3, 4])
    roomy = cut(20, ["CLK"], [1, 2, 3, 4], [1, 2, 3, 4])
    for found in ([tight, roomy], [roomy, tight]):
        assert stack_room("c", found, grid, {"CLK": 3})["CLK"]["slot"] == 20


def test_stack_room_just_past_the_offer_stops(grid):
    free = stack_room("c", [cut(10, ["CLK"], [1, 2, 3, 4], [1, 2, 3, 4])], grid, {"CLK": 3})["CLK"]
    nets = ["CLK"] + [f"n{i}" for i in range(free["offer"])]
    assert stack_room("c", [cut(10, nets, [1, 2, 3, 4], [1, 2, 3, 4])], grid, {"CLK": 3})["CLK"]["nets"] == free["offer"]
    with pytest.raises(CapacityError, match="pin CLK has no slot with room"):
        stack_room("c", [cut(10, nets + ["extra"], [1, 2, 3, 4], [1, 2, 3, 4])], grid, {"CLK": 3})


def test_stack_room_with_no_free_track_near_the_row_stops(grid):
    with pytest.raises(CapacityError, match="no slot with a free track"):
        stack_room("c", [cut(10, ["CLK"], [0, 5], [1, 2])], grid, {"CLK": 3})


# inputs
def test_a_missing_or_garbled_stage_solution_fails(tmp_path):
    with pytest.raises(ComposeError, match="cannot read the stage solution"):
        load_solutions(["stage"], tmp_path)
    (tmp_path / "stage.json").write_text("{not json")
    with pytest.raises(ComposeError, match="is no solution"):
        load_solutions(["stage"], tmp_path)
    (tmp_path / "stage.json").write_text(json.dumps({"cell": "other"}))
    with pytest.raises(ComposeError, match="holds 'other', not stage"):
        load_solutions(["stage"], tmp_path)


def test_a_stage_solution_without_its_width_fails_with_the_file_and_the_key(tmp_path):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"cell": "stage", "routing": {"width": 13920, "nets": {}}}))
    assert load_solutions(["stage"], tmp_path)["stage"]["routing"]["width"] == 13920
    path.write_text(json.dumps({"cell": "stage", "routing": {"nets": {}}}))
    with pytest.raises(ComposeError, match=f"{path} has no routing.width"):
        load_solutions(["stage"], tmp_path)
    path.write_text(json.dumps({"cell": "stage", "routing": {"width": 13920}}))
    with pytest.raises(ComposeError, match="has no routing.nets"):
        load_solutions(["stage"], tmp_path)
    path.write_text(json.dumps({"cell": "stage"}))
    with pytest.raises(ComposeError, match="has no routing.width"):
        load_solutions(["stage"], tmp_path)


def test_the_schematic_gives_the_stages_in_the_order_asked():
    ports, instances = stage_instances("entrysync_sync2r_x1", ROOT / "cells" / "entrysync_sync2r_x1" / "entrysync_sync2r_x1.sp",
                                       ROOT, ["X1", "X2"])
    assert ports == ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"]
    assert [(name, cell, binding["Q"]) for name, cell, binding in instances] == [
        ("X1", "entrysync_dffr_x1", "q1"), ("X2", "entrysync_dffr_x1", "Q")]


@pytest.mark.parametrize("case, message", [
    ("device_at_top.sp", "is no stage instance"),
    ("wrong_ports.sp", "whose ports do not match"),
])
def test_a_schematic_that_is_no_composition_fails(case, message):
    with pytest.raises(ComposeError, match=message):
        stage_instances("pair", CASES / case, ROOT, ["X1", "X2"])


def test_an_order_that_names_other_stages_fails():
    with pytest.raises(ComposeError, match="order names X1, X3"):
        stage_instances("entrysync_sync2r_x1", ROOT / "cells" / "entrysync_sync2r_x1" / "entrysync_sync2r_x1.sp",
                        ROOT, ["X1", "X3"])
