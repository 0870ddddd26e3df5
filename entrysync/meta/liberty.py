from __future__ import annotations

import re
from dataclasses import dataclass, field

from .fit import MetaError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)
CONTINUED = re.compile(r"\\[ \t]*\n")
UNITS_PS = {"1ps": 1.0, "1ns": 1000.0}
LOAD = "total_output_net_capacitance"


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def children(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


def _tokens(text: str, where: str) -> list[str]:
    text = CONTINUED.sub(" ", text)
    out, position = [], 0
    while position < len(text):
        m = TOKEN.match(text, position)
        if not m or m.end() == position:
            if text[position:].strip() == "":
                break
            raise MetaError(f"{where}: unreadable Liberty near {text[position:position + 40]!r}")
        position = m.end()
        _, quoted, mark, word = m.groups()
        if quoted is not None:
            out.append(quoted[1:-1])
        elif mark is not None or word is not None:
            out.append(mark if mark is not None else word)
    return out


def parse(text: str, where: str) -> Group:
    """The library group, with each group's simple and complex attributes as lists of strings."""
    tokens = _tokens(text, where)
    stack: list[Group] = []
    top: Group | None = None
    k = 0

    def arguments(start: int) -> tuple[list[str], int]:
        if tokens[start:start + 1] != ["("]:
            raise MetaError(f"{where}: '(' expected after {tokens[start - 1]!r}")
        values, j = [], start + 1
        while j < len(tokens) and tokens[j] != ")":
            if tokens[j] != ",":
                values.append(tokens[j])
            j += 1
        if j == len(tokens):
            raise MetaError(f"{where}: unclosed '(' after {tokens[start - 1]!r}")
        return values, j + 1

    while k < len(tokens):
        word = tokens[k]
        if word == "}":
            if not stack:
                raise MetaError(f"{where}: '}}' with no open group")
            done = stack.pop()
            if not stack:
                top = done
            k += 1
            continue
        if word == ";":
            k += 1
            continue
        following = tokens[k + 1] if k + 1 < len(tokens) else None
        if following == ":":
            if k + 2 >= len(tokens):
                raise MetaError(f"{where}: attribute {word} has no value")
            if stack:
                stack[-1].attributes[word] = [tokens[k + 2]]
            k += 3
        elif following == "(":
            values, k = arguments(k + 1)
            if k < len(tokens) and tokens[k] == "{":
                group = Group(word, values[0] if values else "")
                if stack:
                    stack[-1].groups.append(group)
                stack.append(group)
                k += 1
            elif stack:
                stack[-1].attributes[word] = values
        else:
            raise MetaError(f"{where}: unexpected {word!r}")
    if stack:
        raise MetaError(f"{where}: group {stack[-1].kind} ({stack[-1].name}) is not closed")
    if top is None or top.kind != "library":
        raise MetaError(f"{where}: no library group")
    return top


def _numbers(values: list[str], what: str, where: str) -> list[list[float]]:
    try:
        return [[float(x) for x in row.split(",") if x.strip()] for row in values]
    except ValueError:
        raise MetaError(f"{where}: garbled numbers in {what}") from None


def _segment(index: list[float], x: float) -> tuple[int, float]:
    """The two neighbours of x in an index, and x's share between them; beyond the ends the
    outer pair is extended, as static timing does."""
    if len(index) == 1:
        return 0, 0.0
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


def lookup(index_1: list[float], index_2: list[float], values: list[list[float]], x1: float, x2: float) -> float:
    i, s = _segment(index_1, x1)
    j, t = _segment(index_2, x2)
    row = values[i]
    low = row[j] + t * (row[j + 1] - row[j]) if len(index_2) > 1 else row[0]
    if len(index_1) == 1:
        return low
    row = values[i + 1]
    high = row[j] + t * (row[j + 1] - row[j]) if len(index_2) > 1 else row[0]
    return low + s * (high - low)


def _library(text: str, where: str) -> tuple[Group, float]:
    library = parse(text, where)
    unit = library.attributes.get("time_unit", ["none"])[0]
    if unit not in UNITS_PS:
        raise MetaError(f"{where}: time_unit {unit} is not one of {', '.join(UNITS_PS)}")
    return library, UNITS_PS[unit]


def _pin(library: Group, where: str, cell: str, pin: str) -> Group:
    cells = library.children("cell", cell)
    if not cells:
        raise MetaError(f"{where}: no cell {cell}")
    pins = cells[0].children("pin", pin)
    if not pins:
        raise MetaError(f"{where}: {cell} has no pin {pin}")
    return pins[0]


def _load_unit(library: Group, where: str) -> None:
    if library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise MetaError(f"{where}: capacitive_load_unit is not 1 pf")


def _limit(library: Group, where: str, cell: str, pin: str, attribute: str) -> float | None:
    """A pin's limit, or the library's default, in the library's units."""
    value = _pin(library, where, cell, pin).attributes.get(attribute) or library.attributes.get(f"default_{attribute}")
    if value is None:
        return None
    try:
        return float(value[0])
    except ValueError:
        raise MetaError(f"{where}: garbled {attribute} of {cell} pin {pin}") from None


def max_transition_ps(text: str, where: str, cell: str, pin: str) -> float | None:
    """The largest slew that a pin admits, or None where neither the pin nor the library sets one."""
    library, scale = _library(text, where)
    value = _limit(library, where, cell, pin, "max_transition")
    return None if value is None else value * scale


def max_capacitance_pf(text: str, where: str, cell: str, pin: str) -> float | None:
    """The largest load that an output admits, or None where neither the pin nor the library sets one."""
    library, _ = _library(text, where)
    value = _limit(library, where, cell, pin, "max_capacitance")
    if value is not None:
        _load_unit(library, where)
    return value


def _entry(text: str, where: str, cell: str, pin: str, related: str, timing_type: str, table: str,
           variables: dict[str, float], what_varies: str) -> float:
    """One entry of a table, interpolated and extended as static timing reads it, in ps; variables
    gives each index variable's value in ns or pF."""
    library, scale = _library(text, where)
    timings = [g for g in _pin(library, where, cell, pin).children("timing")
               if g.attributes.get("related_pin") == [related] and g.attributes.get("timing_type") == [timing_type]]
    if not timings:
        raise MetaError(f"{where}: {cell} pin {pin} has no {timing_type} against {related}")
    tables = timings[0].children(table)
    if not tables:
        raise MetaError(f"{where}: {cell} pin {pin} {timing_type} has no {table}")
    group = tables[0]
    templates = library.children("lu_table_template", group.name)
    template = templates[0] if templates else Group("lu_table_template", group.name)
    what = f"{cell} {pin} {timing_type} {table}"
    axes = []
    for n in ("1", "2"):
        variable = template.attributes.get(f"variable_{n}")
        index = group.attributes.get(f"index_{n}") or template.attributes.get(f"index_{n}")
        if variable is None and index is None and n == "2":
            break
        if variable is None or index is None:
            raise MetaError(f"{where}: {what} has no variable_{n} or index_{n}")
        axes.append((variable[0], _numbers(index, f"{what} index_{n}", where)[0]))
    if "values" not in group.attributes:
        raise MetaError(f"{where}: {what} has no values")
    values = _numbers(group.attributes["values"], f"{what} values", where)
    shape = [len(index) for _, index in axes]
    if len(axes) == 1:
        fits = len(values) == 1 and len(values[0]) == shape[0]
    else:
        fits = len(values) == shape[0] and all(len(row) == shape[1] for row in values)
    if not fits:
        raise MetaError(f"{where}: {what} holds {len(values)} rows that do not fit its "
                        f"{' by '.join(map(str, shape))} index")
    unknown = [v for v, _ in axes if v not in variables]
    if unknown:
        raise MetaError(f"{where}: {what} is indexed by {unknown[0]}, not by {what_varies}")
    if LOAD in variables:
        _load_unit(library, where)
    x = [variables[v] if v == LOAD else variables[v] / scale for v, _ in axes]
    if len(axes) == 1:
        return scale * lookup(axes[0][1], [0.0], [[v] for v in values[0]], x[0], 0.0)
    return scale * lookup(axes[0][1], axes[1][1], values, x[0], x[1])


def table_ps(text: str, where: str, cell: str, pin: str, related: str, timing_type: str, table: str,
             related_slew_ps: float, constrained_slew_ps: float) -> float:
    """One entry of a constraint or pulse-width table at the pins' slews."""
    slews = {"related_pin_transition": related_slew_ps, "constrained_pin_transition": constrained_slew_ps}
    return _entry(text, where, cell, pin, related, timing_type, table, slews, "the pins' transitions")


def arc_ps(text: str, where: str, cell: str, pin: str, related: str, timing_type: str, table: str,
           slew_ps: float, load_pf: float) -> float:
    """One entry of a delay or slew table at the input's slew and the output's load."""
    point = {"input_net_transition": slew_ps, LOAD: load_pf}
    return _entry(text, where, cell, pin, related, timing_type, table, point, "the input's slew and the load")
