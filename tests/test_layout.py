"""The placer and router: their errors, their determinism, and the pins they make."""
from pathlib import Path

import pytest

from entrysync.cdl import check_cdl
from entrysync.layout.__main__ import layout_cell, max_span_for
from entrysync.layout.config import ConfigError, load_config
from entrysync.layout.devices import DeviceError, devices_from_cdl, pair_columns
from entrysync.layout.draw import write_gds
from entrysync.layout.grid import build_grid
from entrysync.layout.place import place
from entrysync.layout.route import route
from entrysync.layout.solve import SolveError
from entrysync.rules import load_rules
from entrysync.template import load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="module")
def grid():
    return build_grid(load_rules(ROOT / "rules/sg13g2.toml"), load_template(ROOT / "template/slice.toml"))


def columns_of(path: Path, grid):
    flat = check_cdl(path.read_text(), physical_only=False, source=str(path))
    return flat, pair_columns(devices_from_cdl(flat.name, [vars(m) for m in flat.mos()], grid))


def test_grid_pitch_is_the_contacted_poly_pitch(grid):
    # GatPoly 0.13 + two Cnt.f 0.11 + Cnt.a 0.16 = 0.51 um; the slot is half of it.
    assert grid.pitch == 510 and grid.h == 255


def test_an_impossible_width_names_its_constraint_group(grid):
    _, cols = columns_of(CASES / "buf2.cdl", grid)
    with pytest.raises(SolveError, match=r"INFEASIBLE; conflicting constraint group\(s\): width_limit"):
        place("buf2", cols, {}, 10000, max_span=max_span_for(1, grid))


def test_the_placer_shares_diffusions_of_the_buffer(grid):
    _, cols = columns_of(CASES / "buf2.cdl", grid)
    p = place("buf2", cols, {"A": "left", "X": "right"}, 10000)
    # Two inverters share VSS and VDD diffusions: no break, two gate slots.
    assert p.span == 2


def test_a_conflict_limit_of_one_is_an_unknown_error(grid):
    flat, cols = columns_of(ROOT / "cells/entrysync_inv_x1/entrysync_inv_x1.cdl", grid)
    pl = place("inv", cols, {}, 1000)
    with pytest.raises(SolveError, match="UNKNOWN at the limit max_number_of_conflicts = 1"):
        route("inv", pl, grid, dict(flat.pininfo), {"A": "left", "Y": "right"}, 1, 1)


def test_a_conflict_limit_must_be_a_count(grid):
    _, cols = columns_of(CASES / "buf2.cdl", grid)
    with pytest.raises(SolveError, match="positive whole number"):
        place("buf2", cols, {}, 0)


def test_a_device_wider_than_its_band_is_refused(grid):
    mos = [dict(name="N0", model="sg13_lv_nmos", d="Y", g="A", s="VSS", b="VSS", w_um=0.97, l_um=0.13, m=1)]
    with pytest.raises(DeviceError, match="folding"):
        devices_from_cdl("wide", mos, grid)
    mos[0]["w_um"] = 0.96
    assert devices_from_cdl("wide", mos, grid)[0].w == 960


def test_a_device_of_another_kit_is_refused(grid):
    mos = [dict(name="N0", model="nokit_nmos", d="Y", g="A", s="VSS", b="VSS", w_um=0.5, l_um=0.13, m=1)]
    with pytest.raises(DeviceError, match="nokit_nmos"):
        devices_from_cdl("odd", mos, grid)


def test_layout_toml_guards(tmp_path):
    cell = tmp_path / "cells" / "x_cell"
    cell.mkdir(parents=True)
    f = cell / "layout.toml"
    f.write_text('cell = "x_cell"\n[place]\nmax_conflicts = 10\n[route]\nmax_conflicts = 10\nspare_sites = 0\n')
    assert load_config(f).place_conflicts == 10
    for bad in ('cell = "other"\n', 'cell = "x_cell"\ncolour = 1\n',
                'cell = "x_cell"\n[place]\nmax_conflicts = 0\n[route]\nmax_conflicts = 1\nspare_sites = 0\n',
                'cell = "x_cell"\n[place]\nmax_conflicts = 1\n[route]\nmax_conflicts = 1\nspare_sites = 0\n[pins]\nA = "up"\n',
                'cell = "x_cell"\nphysical_only = true\nsites = 1\n[place]\nmax_conflicts = 1\n'):
        f.write_text(bad)
        with pytest.raises(ConfigError):
            load_config(f)


def test_same_inputs_give_the_same_gds_bytes(tmp_path):
    """Two layouts of entrysync_inv_x1, or one against the one `make` just built."""
    cdl = ROOT / "build/cdl/entrysync_inv_x1.cdl"
    if not cdl.exists():
        cdl = ROOT / "cells/entrysync_inv_x1/entrysync_inv_x1.cdl"
    built = ROOT / "build/gds/entrysync_inv_x1.gds"
    first = tmp_path / "a.gds"
    layout, _ = layout_cell("entrysync_inv_x1", ROOT, cdl)
    write_gds(layout, first)
    if built.exists():
        second = built
    else:
        second = tmp_path / "b.gds"
        layout, _ = layout_cell("entrysync_inv_x1", ROOT, cdl)
        write_gds(layout, second)
    assert first.read_bytes() == second.read_bytes()
