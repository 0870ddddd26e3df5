from __future__ import annotations

import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import kit_path

SENSES = ("min", "max", "exact")
DECKS = ("main", "maximal")
FIELDS = {"value", "sense", "section", "deck", "text", "kit_key"}
REQUIRED = {"value", "sense", "section", "deck", "text"}
DIGIBND_FIELDS = {"value", "kit_key", "text"}
RULE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*\.[a-z][a-z0-9]*$")


class RuleTableError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    sense: str
    section: str
    deck: str
    text: str
    kit_key: str

    @property
    def is_area(self) -> bool:
        return "(um2)" in self.text

    def within_kit(self, kit_value: float) -> bool:
        """True when this value is the kit's or stricter, in the rule's sense."""
        eps = 1e-9
        if self.sense == "min":
            return self.value >= kit_value - eps
        if self.sense == "max":
            return self.value <= kit_value + eps
        return abs(self.value - kit_value) <= eps


class RuleTable:
    def __init__(self, rules: dict[str, Rule], grid: float, digibnd: dict[str, dict]):
        self.rules = rules
        self.grid = grid
        self.digibnd = digibnd

    def __getitem__(self, name: str) -> float:
        try:
            return self.rules[name].value
        except KeyError:
            raise RuleTableError(f"rule {name} is not in the rule table") from None

    def __contains__(self, name: str) -> bool:
        return name in self.rules

    def dbu(self, name: str) -> int:
        """The value in steps of the 5 nm grid; a value off the grid is an error."""
        return to_grid(self[name], self.grid, name)


def to_grid(value_um: float, grid: float, what: str = "value") -> int:
    units = value_um / grid
    n = round(units)
    if abs(units - n) > 1e-6:
        raise RuleTableError(f"{what} = {value_um} um is not on the {grid} um grid")
    return n


def _parse_rule(name: str, entry: object) -> Rule:
    # name and fields
    if not RULE_NAME.match(name):
        raise RuleTableError(f"rule name {name!r} is not of the kit's form (Act.b, M1.c1)")
    if not isinstance(entry, dict):
        raise RuleTableError(f"rule {name}: entry is not a table")
    unknown = set(entry) - FIELDS
    if unknown:
        raise RuleTableError(f"rule {name}: unknown field(s) {sorted(unknown)}")
    missing = REQUIRED - set(entry)
    if missing:
        raise RuleTableError(f"rule {name}: missing field(s) {sorted(missing)}")

    # field values
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleTableError(f"rule {name}: value {value!r} is not a number")
    if value < 0:
        raise RuleTableError(f"rule {name}: value {value} is negative")
    if entry["sense"] not in SENSES:
        raise RuleTableError(f"rule {name}: sense {entry['sense']!r} is not one of {SENSES}")
    if entry["deck"] not in DECKS:
        raise RuleTableError(f"rule {name}: deck {entry['deck']!r} is not one of {DECKS}")
    for key in ("section", "text"):
        if not isinstance(entry[key], str) or not entry[key].strip():
            raise RuleTableError(f"rule {name}: {key} is empty or not text")

    return Rule(
        name=name,
        value=float(value),
        sense=entry["sense"],
        section=entry["section"],
        deck=entry["deck"],
        text=entry["text"],
        kit_key=entry.get("kit_key", name.replace(".", "_")),
    )


def parse_table(data: dict) -> RuleTable:
    unknown = set(data) - {"grid", "rule", "digibnd"}
    if unknown:
        raise RuleTableError(f"unknown top-level key(s) {sorted(unknown)}")
    grid = data.get("grid")
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) or grid <= 0:
        raise RuleTableError(f"grid {grid!r} is missing or not a positive number")
    entries = data.get("rule")
    if not isinstance(entries, dict) or not entries:
        raise RuleTableError("the table holds no [rule.NAME] entries")
    rules = {name: _parse_rule(name, entry) for name, entry in entries.items()}

    # digibnd entries
    digibnd = data.get("digibnd", {})
    for name, entry in digibnd.items():
        if not isinstance(entry, dict) or set(entry) != DIGIBND_FIELDS:
            raise RuleTableError(f"digibnd rule {name}: needs exactly {sorted(DIGIBND_FIELDS)}")

    # lengths on the grid
    for rule in rules.values():
        if not rule.is_area:
            to_grid(rule.value, grid, rule.name)

    return RuleTable(rules, float(grid), digibnd)


def load_rules(path: str | Path) -> RuleTable:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise RuleTableError(f"cannot read the rule table {path}: {e}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise RuleTableError(f"{path} is not valid TOML: {e}") from None
    return parse_table(data)


def kit_drc_dir() -> Path:
    return kit_path("libs.tech/klayout/tech/drc", RuleTableError)


MAXIMAL_OUTPUT = re.compile(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)\s*"\)')


def read_kit_values(drc_dir: Path) -> dict[str, float]:
    """The kit's rule values, with those only the maximal deck states under 'deck:NAME'."""
    json_path = drc_dir / "rule_decks" / "sg13g2_tech_default.json"
    deck_path = drc_dir / "rule_decks" / "sg13g2_maximal.drc"
    try:
        values = json.loads(json_path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise RuleTableError(f"cannot read the kit's rule values {json_path}: {e}") from None
    try:
        deck = deck_path.read_text()
    except OSError as e:
        raise RuleTableError(f"cannot read the kit's maximal deck {deck_path}: {e}") from None
    out = {k: float(v) for k, v in values.items() if isinstance(v, (int, float))}
    for name, number in MAXIMAL_OUTPUT.findall(deck):
        out.setdefault("deck:" + name, float(number))
    return out


def compare_with_kit(table: RuleTable, kit: dict[str, float]) -> list[str]:
    """Every way in which the table is looser than the kit or names a rule the kit lacks."""
    problems = []

    # rules
    for rule in table.rules.values():
        kit_value = kit.get(rule.kit_key, kit.get("deck:" + rule.name))
        if kit_value is None:
            problems.append(f"{rule.name}: the kit has no rule value {rule.kit_key}")
        elif not rule.within_kit(kit_value):
            problems.append(
                f"{rule.name}: {rule.value} is looser than the kit's {kit_value} (sense {rule.sense})")

    # digibnd rules
    for name, entry in table.digibnd.items():
        if entry["kit_key"] not in kit:
            problems.append(f"digibnd {name}: the kit has no rule value {entry['kit_key']}")
        elif abs(kit[entry["kit_key"]] - entry["value"]) > 1e-9:
            problems.append(f"digibnd {name}: {entry['value']} differs from the kit's {kit[entry['kit_key']]}")
    return problems
