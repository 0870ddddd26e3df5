import copy
import tomllib
from pathlib import Path

import pytest

from entrysync.rules import (RuleTableError, compare_with_kit, kit_drc_dir, load_rules, parse_table,
                             read_kit_values)

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sg13g2.toml"


@pytest.fixture(scope="module")
def raw():
    return tomllib.loads(TABLE.read_text())


@pytest.fixture(scope="module")
def kit():
    return read_kit_values(kit_drc_dir())


def test_table_is_within_the_kit(kit):
    assert compare_with_kit(load_rules(TABLE), kit) == []


def test_every_rule_the_generator_reads_is_in_the_table():
    used = set()
    import re
    for path in (ROOT / "entrysync").rglob("*.py"):
        used |= set(re.findall(r'r\["([A-Za-z]+\.[a-z0-9]+)"\]', path.read_text()))
    assert used, "no rule lookups found"
    assert used <= set(load_rules(TABLE).rules), sorted(used - set(load_rules(TABLE).rules))


@pytest.mark.parametrize("name,step", [("Act.b", -0.005), ("M1.b", -0.005), ("Cnt.c", -0.005)])
def test_a_min_value_just_looser_than_the_kit_fails(raw, kit, name, step):
    d = copy.deepcopy(raw)
    d["rule"][name]["value"] = round(d["rule"][name]["value"] + step, 3)
    problems = compare_with_kit(parse_table(d), kit)
    assert any(p.startswith(name + ":") and "looser" in p for p in problems)


def test_a_min_value_just_stricter_than_the_kit_passes(raw, kit):
    d = copy.deepcopy(raw)
    d["rule"]["Act.b"]["value"] = 0.215
    assert compare_with_kit(parse_table(d), kit) == []


def test_an_exact_size_off_by_one_grid_step_fails_both_ways(raw, kit):
    for step in (-0.005, 0.005):
        d = copy.deepcopy(raw)
        d["rule"]["Cnt.a"]["value"] = round(0.16 + step, 3)
        assert any(p.startswith("Cnt.a:") for p in compare_with_kit(parse_table(d), kit))


def test_a_max_value_just_looser_than_the_kit_fails(raw, kit):
    d = copy.deepcopy(raw)
    d["rule"]["LU.b"]["value"] = 20.005
    assert any(p.startswith("LU.b:") for p in compare_with_kit(parse_table(d), kit))


def test_a_rule_the_kit_lacks_fails(raw, kit):
    d = copy.deepcopy(raw)
    d["rule"]["Zz.a"] = dict(d["rule"]["Act.a"])
    assert any("Zz.a" in p and "no rule value" in p for p in compare_with_kit(parse_table(d), kit))


def test_a_missing_rule_is_an_error_when_read(raw):
    d = copy.deepcopy(raw)
    del d["rule"]["Cnt.f"]
    table = parse_table(d)
    with pytest.raises(RuleTableError, match="Cnt.f"):
        table["Cnt.f"]


@pytest.mark.parametrize("field,value", [("value", "0.21um"), ("value", True), ("value", -0.1),
                                         ("sense", "minimum"), ("deck", "nokit"), ("section", "")])
def test_a_garbled_entry_fails(raw, field, value):
    d = copy.deepcopy(raw)
    d["rule"]["Act.b"][field] = value
    with pytest.raises(RuleTableError, match="Act.b"):
        parse_table(d)


def test_an_unknown_field_or_missing_field_fails(raw):
    d = copy.deepcopy(raw)
    d["rule"]["Act.b"]["valeu"] = 0.21
    with pytest.raises(RuleTableError, match="unknown field"):
        parse_table(d)
    d = copy.deepcopy(raw)
    del d["rule"]["Act.b"]["section"]
    with pytest.raises(RuleTableError, match="missing field"):
        parse_table(d)


def test_a_length_off_the_grid_fails(raw):
    d = copy.deepcopy(raw)
    d["rule"]["M1.b"]["value"] = 0.183
    with pytest.raises(RuleTableError, match="grid"):
        parse_table(d)


def test_an_unreadable_table_fails(tmp_path):
    with pytest.raises(RuleTableError):
        load_rules(tmp_path / "missing.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[rule.\n")
    with pytest.raises(RuleTableError, match="TOML"):
        load_rules(bad)


def test_missing_kit_values_fail(tmp_path, monkeypatch):
    with pytest.raises(RuleTableError):
        read_kit_values(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleTableError, match="PDK_ROOT"):
        kit_drc_dir()


def test_a_rule_only_the_maximal_deck_states_is_compared(kit):
    # M2.c1 comes from sg13g2_maximal.drc only
    assert "M2_c1" not in kit and kit["deck:M2.c1"] == pytest.approx(0.05)
