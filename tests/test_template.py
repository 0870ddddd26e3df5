from pathlib import Path

import pytest

from entrysync.rules import load_rules
from entrysync.template import TemplateError, derive_bands, load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def t():
    return load_template(ROOT / "template" / "slice.toml")


@pytest.fixture(scope="module")
def r():
    return load_rules(ROOT / "rules" / "sg13g2.toml")


def test_bands_derive_from_the_rules(t, r):
    b = derive_bands(t, r)
    assert b.nmos == pytest.approx(t.nmos_band)
    assert b.pmos == pytest.approx(t.pmos_band)


def test_the_binding_rule_of_each_band_edge(t, r):
    # nmos, pSD.j below and NW.d above
    assert t.nmos_band[0] == pytest.approx(t.psd_tie_strip[1] + r["pSD.j"])
    assert t.nmos_band[1] == pytest.approx(t.nwell_y[0] - r["NW.d"])
    # pmos, NW.c below and pSD.i above
    assert t.pmos_band[0] == pytest.approx(t.nwell_y[0] + r["NW.c"])
    assert t.pmos_band[1] == pytest.approx(t.psd_pmos_band[1] - r["pSD.i"])


def test_height_is_nine_metal1_pitches_and_a_whole_site(t):
    assert t.height == pytest.approx(9 * 0.42)
    assert t.site_width == pytest.approx(0.48)
    assert [round(b - a, 6) for a, b in zip(t.tracks, t.tracks[1:])] == [0.42] * 5


def test_tracks_keep_metal1_spacing_from_the_rails(t, r):
    # M1.e, because the rails are wide
    half = r["M1.a"] / 2
    assert t.tracks[0] - half - t.rail_width / 2 >= r["M1.e"]
    assert t.height - t.rail_width / 2 - (t.tracks[-1] + half) >= r["M1.e"]


def test_ties_keep_their_rules(t, r):
    assert t.n_tie[0] - t.psd_pmos_band[1] >= r["pSD.d1"] - 1e-9
    assert t.nwell_y[1] - t.n_tie[1] >= r["NW.e"] - 1e-9
    assert t.psd_tie_strip[1] - r["Cnt.a"] / 2 >= r["Cnt.g2"] - 1e-9


def test_a_garbled_template_fails(tmp_path):
    text = (ROOT / "template" / "slice.toml").read_text()
    for old, new in (("nmos = [0.48, 1.44]", "nmos = [1.44, 0.48]"),
                     ("gate_track = 1.68", "gate_track = 1.70"),
                     ("width = 0.44", "width = \"wide\"")):
        bad = tmp_path / "slice.toml"
        bad.write_text(text.replace(old, new))
        with pytest.raises(TemplateError):
            load_template(bad)
    with pytest.raises(TemplateError):
        load_template(tmp_path / "missing.toml")
