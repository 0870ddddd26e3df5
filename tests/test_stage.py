import json
from pathlib import Path

import pytest

from entrysync.layout.__main__ import _setup, solution_in, stack_of
from entrysync.layout.config import ConfigError, load_config
from entrysync.layout.fixed import fixed_geometry
from entrysync.layout.shapes import STACKS

ROOT = Path(__file__).resolve().parent.parent
FLOP = "entrysync_dffr_x1"


@pytest.fixture(scope="module")
def grid():
    return _setup(ROOT)[0]


def built_solution(cell):
    path = ROOT / "build" / "layout" / f"{cell}.json"
    assert path.is_file(), f"{path} is missing; make builds it"
    return json.loads(path.read_text())


def pieces(elements, stripes) -> list[set]:
    """The connected pieces of one net's routing, its gate stripes joining their own nodes."""
    links: dict = {}

    def link(a, b):
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)

    steps = {"h1": ("1", 1, 0), "v1": ("1", 0, 1), "h2": ("2", 1, 0), "v2": ("2", 0, 1),
             "hp": ("P", 1, 0), "vp": ("P", 0, 1)}
    for kind, k, *rest in elements:
        t = rest[0] if rest else 0
        if kind in ("u1", "u2", "up"):
            links.setdefault((kind[1].upper(), k, t), set())
        elif kind in steps:
            layer, dk, dt = steps[kind]
            link((layer, k, t), (layer, k + dk, t + dt))
        elif kind == "via":
            link(("1", k, t), ("2", k, t))
        elif kind in ("gc", "gjr", "gjl"):
            link(("P", k, t), ("1", k + {"gc": 0, "gjr": 1, "gjl": -1}[kind], t))
        elif kind in STACKS:
            links.setdefault(("1", k, t), set())
    for stripe in stripes:
        nodes = [("P", stripe.slot, t) for t in stripe.tracks]
        for a in nodes[1:]:
            link(nodes[0], a)
    seen, out = set(), []
    for start in sorted(links):
        if start in seen or (start[0] == "P" and len(links[start]) == 0):
            continue
        piece, todo = set(), [start]
        while todo:
            node = todo.pop()
            if node not in seen:
                seen.add(node)
                piece.add(node)
                todo.extend(links.get(node, ()))
        out.append(piece)
    return out


def test_every_signal_net_of_the_built_flop_is_one_piece(grid):
    solution = built_solution(FLOP)
    placement, routing = solution_in(solution)
    fixed = fixed_geometry(placement, routing.activ, grid, routing.offset, routing.width)
    for net, route in routing.nets.items():
        if net in ("VDD", "VSS"):
            continue
        found = pieces(route.elements, fixed.stripes_of(net))
        assert len(found) == 1, f"{net} is in {len(found)} pieces"


def test_a_tree_in_two_pieces_is_seen(grid):
    apart = {("u1", 3, 1), ("h1", 3, 1), ("u1", 4, 1), ("u1", 9, 1)}
    assert len(pieces(apart, [])) == 2
    assert len(pieces(apart | {("h1", k, 1) for k in range(4, 9)} | {("u1", k, 1) for k in range(5, 9)}, [])) == 1


def test_each_pin_of_the_flop_holds_its_given_stack(grid):
    solution = built_solution(FLOP)
    config = load_config(ROOT / "cells" / FLOP / "layout.toml")
    assert config.stage and sorted(config.stacks) == ["CLK", "D", "Q", "RESET_B"]
    for pin, (slot, y) in config.stacks.items():
        held = [tuple(e) for e in solution["routing"]["nets"][pin] if e[0] in STACKS]
        assert held == [stack_of(grid, pin, slot, y)]
        kind, k, t = held[0]
        assert ["u1", k, t] in solution["routing"]["nets"][pin]


def test_a_stack_more_than_a_track_from_its_row_is_refused(grid):
    assert stack_of(grid, "CLK", 39, 2.10)[0] == "stack"
    assert stack_of(grid, "CLK", 39, 1.68)[0] == "stack_up"
    assert stack_of(grid, "CLK", 39, 2.52)[0] == "stack_down"
    with pytest.raises(ConfigError, match="more than one track from its Metal3 row"):
        stack_of(grid, "CLK", 39, 1.26)
    with pytest.raises(ConfigError, match="no Metal1 track"):
        stack_of(grid, "CLK", 39, 2.0)


@pytest.mark.parametrize("text, message", [
    ('stage = true\n[stacks]\nCLK = [39]\n', r"must map stage pins to \[slot, track height"),
    ('stage = true\n[stacks]\nCLK = ["39", 2.1]\n', r"must map stage pins to \[slot, track height"),
    ('[stacks]\nCLK = [39, 2.1]\n', "stage is not true"),
    ('stage = 1\n', "stage must be true or false"),
])
def test_stage_keys_are_guarded(tmp_path, text, message):
    folder = tmp_path / FLOP
    folder.mkdir()
    base = (ROOT / "cells" / FLOP / "layout.toml").read_text()
    head, rest = base.split("[place]", 1)
    head = "\n".join(line for line in head.splitlines() if not line.startswith("stage"))
    rest = rest.split("[stacks]")[0]
    (folder / "layout.toml").write_text(head + "\n" + text + "[place]" + rest)
    with pytest.raises(ConfigError, match=message):
        load_config(folder / "layout.toml")
