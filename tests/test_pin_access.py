import os
from pathlib import Path

import pytest

from entrysync.pinaccess import (HORIZONTAL_PITCH_NM, VERTICAL_PITCH_NM, Master, PinAccessError, Placement, Result,
                                 lefs, phases, read_def, read_log, read_master, report, sample, write_def)

ROOT = Path(__file__).resolve().parents[1]
LOGS = ROOT / "tests" / "cases" / "block" / "pin_access_logs"
SAMPLES = ROOT / "tests" / "cases" / "block" / "pin_access"
MASTERS = ("entrysync_inv_x1", "entrysync_dffr_x1", "entrysync_sync2r_x1", "sg13g2_dfrbp_1")
INVERTER = Master("entrysync_inv_x1", 1920, ("A", "Y"))


# the reader of openroad's log

def log(name):
    return (LOGS / f"{name}.log.txt").read_text()


def test_a_whole_log_gives_its_cpu_time_and_placements():
    result = read_log(log("good"), INVERTER, 16, "good")
    assert (result.cpu_s, result.placements, result.sites) == (125, 16, 4)


def test_a_log_with_the_run_s_error_fails():
    with pytest.raises(PinAccessError, match="DRT-0086"):
        read_log(log("error"), INVERTER, 16, "error")


def test_a_log_cut_short_fails():
    with pytest.raises(PinAccessError, match="cut short"):
        read_log(log("cut_short"), INVERTER, 16, "cut")
    with pytest.raises(PinAccessError, match="DRT-0164"):
        read_log("", INVERTER, 16, "empty")


def test_a_count_of_placements_other_than_the_def_s_fails():
    with pytest.raises(PinAccessError, match="15 distinct placements of entrysync_inv_x1, the DEF holds 16"):
        read_log(log("other_count"), INVERTER, 16, "count")
    with pytest.raises(PinAccessError, match="the DEF holds 17"):
        read_log(log("good"), INVERTER, 17, "count")


def test_a_pin_without_an_access_point_fails():
    with pytest.raises(PinAccessError, match="2 pins of entrysync_inv_x1 have no access point"):
        read_log(log("no_access"), INVERTER, 16, "no access")


# the means, by hand

def test_the_mean_a_site_of_two_masters_of_unequal_width():
    # 125 CPU-s over 16 placements of 4 sites: 7.8125 a placement, 1.953 a site; 416 CPU-s over
    # 16 placements of 29 sites: 26 a placement, 0.8966 a site; 1.953 / 0.8966 = 2.18 and the other
    # way 0.4590
    small, large = Result("small", 16, 125, 4), Result("large", 16, 416, 29)
    assert (small.per_placement, small.per_site) == pytest.approx((7.8125, 1.953125))
    assert (large.per_placement, large.per_site) == pytest.approx((26.0, 0.896552), rel=1e-5)
    assert report(small, large).endswith("2.18 times large a site")
    assert report(large, small).endswith("0.46 times small a site")


def test_a_total_under_the_resolution_is_no_figure():
    line = report(Result("small", 16, 9, 4), None)
    assert "under 10 CPU-s" in line and "a site" not in line
    assert "a site" in report(Result("small", 16, 10, 4), None)
    assert "times" not in report(Result("large", 16, 416, 29), Result("small", 16, 9, 4))


# the sample

def test_the_sample_covers_both_orientations_at_every_offset_and_every_phase():
    # a row of 3.78 um meets tracks of 0.48 um at 8 offsets (3.78 = 7.875 * 0.48) and a site of
    # 0.48 um meets tracks of 0.42 um at 7 phases (0.48 - 0.42 = 0.06 = 0.42 / 7)
    seen = [phases(p) for p in sample()]
    assert len(set(seen)) == len(seen) == 16
    assert {(o, y) for o, y, _ in seen} == {(o, y) for o in ("N", "FS") for y in range(0, HORIZONTAL_PITCH_NM, 60)}
    assert {x for _, _, x in seen} == set(range(0, VERTICAL_PITCH_NM, 60))


@pytest.mark.parametrize("name", MASTERS)
def test_each_committed_def_holds_the_sample_of_its_master(name):
    master, placements = read_def((SAMPLES / f"{name}.def.txt").read_text(), name)
    assert master == name
    assert sorted(map(phases, placements)) == sorted(map(phases, sample()))


@pytest.mark.parametrize("name", MASTERS)
def test_each_committed_def_is_as_its_generator_writes_it(name):
    if "FLOW_HOME" not in os.environ:
        pytest.fail("FLOW_HOME is not set, so the platform's LEF cannot be read")
    path = lefs(name, ROOT / "lef")[-1]
    master = read_master(path.read_text(), name, str(path))
    text = write_def(master, sample(), f"python -m entrysync.pinaccess sample {name}")
    assert (SAMPLES / f"{name}.def.txt").read_text() == text


def test_a_def_off_its_sites_or_with_two_masters_fails():
    text = write_def(INVERTER, [Placement(0, 0, "N"), Placement(1, 1, "FS")], "test")
    assert read_def(text, "two")[1] == [Placement(0, 0, "N"), Placement(1, 1, "FS")]
    with pytest.raises(PinAccessError, match="off the sites"):
        read_def(text.replace("PLACED ( 480 3780 )", "PLACED ( 500 3780 )"), "off")
    with pytest.raises(PinAccessError, match="2 masters"):
        read_def(text.replace("- u1 entrysync_inv_x1", "- u1 nokit_inv_1"), "two masters")
    with pytest.raises(PinAccessError, match="COMPONENTS"):
        read_def(text.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;"), "garbled")


def test_a_master_is_read_from_its_lef():
    lef = (ROOT / "lef" / "entrysync_inv_x1.lef").read_text()
    assert read_master(lef, "entrysync_inv_x1", "lef") == INVERTER
    with pytest.raises(PinAccessError, match="no MACRO nokit_inv_1"):
        read_master(lef, "nokit_inv_1", "lef")
    with pytest.raises(PinAccessError, match="garbled SIZE"):
        read_master(lef.replace("SIZE 1.92 BY", "SIZE 1.9x2 BY"), "entrysync_inv_x1", "lef")
    with pytest.raises(PinAccessError, match="not whole sites"):
        read_master(lef.replace("SIZE 1.92 BY", "SIZE 1.90 BY"), "entrysync_inv_x1", "lef")
