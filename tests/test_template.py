from pathlib import Path

import pytest

from entrysync.layout.grid import build_grid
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


def test_the_in_cell_via_carries_its_metal2_end_caps_across_the_wire(t, r):
    grid = build_grid(r, t)
    # Via1 0.19 with M2.c1 0.05 on each side across, and M2.a 0.20 along: 0.29 x 0.20 um
    assert 2 * grid.via_pad2[0] == round((r["V1.a"] + 2 * r["M2.c1"]) * 1000) == 290
    assert 2 * grid.via_pad2[1] == round(max(r["V1.a"] + 2 * r["M2.c"], r["M2.a"]) * 1000) == 200
    # a horizontal Metal2 on the next track clears it by 0.42 - 0.10 - 0.10 = 0.22 um, within M2.b
    pitch = round((t.tracks[1] - t.tracks[0]) * 1000)
    clearance = pitch - grid.via_pad2[1] - round(r["M2.a"] * 1000) // 2
    assert clearance == 220 and clearance >= round(r["M2.b"] * 1000)
    # with the end caps along the wire instead it would be 0.42 - 0.145 - 0.10 = 0.175 um
    assert pitch - grid.via_pad2[0] - round(r["M2.a"] * 1000) // 2 < round(r["M2.b"] * 1000)


def test_the_gatpoly_reach_is_eight_slots(t, r):
    grid = build_grid(r, t)
    # a slot is half the contacted-poly pitch from the rule table, 0.255 um; 8 of them are 2.04 um
    assert grid.h == round((r["Gat.a"] + 2 * r["Cnt.f"] + r["Cnt.a"]) * 1000) // 2 == 255
    assert t.poly_span_slots == 8 and grid.poly_span * grid.h == 2040


def test_a_gate_contact_between_the_bands_keeps_its_rules(t, r):
    # the GatPoly pad is Cnt.a + 2 Cnt.d = 0.30 um, its Cont keeps Cnt.e from both bands
    pad = r["Cnt.a"] / 2 + r["Cnt.d"]
    assert t.between_bands - pad - t.nmos_band[1] >= r["Gat.d"] - 1e-9
    assert t.pmos_band[0] - (t.between_bands + pad) >= r["Gat.d"] - 1e-9
    assert t.between_bands - r["Cnt.a"] / 2 - t.nmos_band[1] >= r["Cnt.e"] - 1e-9


def test_a_garbled_template_fails(tmp_path):
    text = (ROOT / "template" / "slice.toml").read_text()
    for old, new in (("nmos = [0.48, 1.44]", "nmos = [1.44, 0.48]"),
                     ("between_bands = 1.68", "between_bands = 1.70"),
                     ("between_bands = 1.68", "between_bands = 1.26"),
                     ("poly_span_slots = 8", "poly_span_slots = 0"),
                     ("poly_span_slots = 8", "poly_span_slots = 8.5"),
                     ("[gates]", "[gate_contacts]"),
                     ("landing_m2 = [0.29, 0.29]", "landing_m2 = [0.29]"),
                     ("width = 0.44", "width = \"wide\"")):
        assert old in text
        bad = tmp_path / "slice.toml"
        bad.write_text(text.replace(old, new))
        with pytest.raises(TemplateError):
            load_template(bad)
    with pytest.raises(TemplateError):
        load_template(tmp_path / "missing.toml")
