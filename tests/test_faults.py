import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
ACTIV, CONT = (1, 0), (6, 0)
CNT_C_NM = 70


def inverter_in_copy(folder: Path, patch: Path | None) -> kdb.Layout:
    """entrysync_inv_x1 built in a copy of the sources, with a fault's patch applied first."""
    for part in ("entrysync", "rules", "template", "cells"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", folder)
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    for step in (["entrysync.cdl", "entrysync_inv_x1", "--out", "build/cdl/entrysync_inv_x1.cdl"],
                 ["entrysync.layout", "solve", "entrysync_inv_x1"],
                 ["entrysync.layout", "draw", "entrysync_inv_x1"]):
        done = subprocess.run([sys.executable, "-m", *step], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    layout = kdb.Layout()
    layout.read(str(folder / "build" / "gds" / "entrysync_inv_x1.gds"))
    return layout


def thin_enclosures(layout: kdb.Layout) -> int:
    """Places where Activ encloses a Cont on it by less than Cnt.c."""
    top = layout.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    cont = kdb.Region(top.begin_shapes_rec(layout.layer(*CONT))) & activ
    return activ.enclosing_check(cont, CNT_C_NM).count()


# stands in for signoff's judgement of the fault, which an error item of a cell with no layout
# keeps from seeing the drc item that goes from pass to fail
def test_rule_dropped_thins_the_activ_around_contacts(tmp_path):
    clean = inverter_in_copy(tmp_path / "clean", None)
    faulty = inverter_in_copy(tmp_path / "faulty", ROOT / "tests" / "faults" / "rule_dropped.patch")
    assert thin_enclosures(clean) == 0
    assert thin_enclosures(faulty) > 0


def test_a_missing_patch_fails(tmp_path):
    with pytest.raises(AssertionError):
        inverter_in_copy(tmp_path / "missing", ROOT / "tests" / "faults" / "no_such.patch")


def sync2r_in_copy(folder: Path, patch: Path | None) -> kdb.Layout:
    """entrysync_sync2r_x1 drawn again in a copy of the sources from the built solutions and
    stage GDS, with a fault's patch applied first."""
    for part in ("entrysync", "rules", "template", "cells"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("layout/entrysync_sync2r_x1.json", "layout/entrysync_dffr_x1.json", "gds/entrysync_dffr_x1.gds"):
        built = ROOT / "build" / name
        assert built.is_file(), f"{built} is missing; make builds it"
        (folder / "build" / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(built, folder / "build" / name)
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "entrysync.layout", "draw", "entrysync_sync2r_x1"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = kdb.Layout()
    layout.read(str(folder / "build" / "gds" / "entrysync_sync2r_x1.gds"))
    return layout


def metal3_wires(layout: kdb.Layout) -> int:
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(30, 0))).merged().count()


# the part that stage_cut breaks: the link's wire goes and its stacks stay
def test_stage_cut_leaves_out_the_link_between_the_stages(tmp_path):
    clean = sync2r_in_copy(tmp_path / "clean", None)
    faulty = sync2r_in_copy(tmp_path / "faulty", ROOT / "tests" / "faults" / "stage_cut.patch")
    assert metal3_wires(clean) == 3
    assert metal3_wires(faulty) == 2
    via2 = [kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(29, 0))).count() for layout in (clean, faulty)]
    assert via2 == [6, 6]
