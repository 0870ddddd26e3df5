import re
import shutil
from pathlib import Path

from entrysync.char.cells import CORNERS
from entrysync.char.spice import models
from entrysync.ngspice import run

CASES = Path(__file__).resolve().parent / "cases" / "char"


# Liberty, read as the file holds it

def cell_body(text: str, cell: str) -> str:
    return text.split(f"cell ({cell})")[1].split("\n  cell (")[0]


def block(text: str, head: str) -> str:
    """The braces that follow the first line starting with head."""
    start = text.index(head)
    opening = text.index("{", start)
    depth = 0
    for k in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[opening + 1:k]
    raise ValueError(f"unclosed {head}")


def values(group: str) -> list[list[float]]:
    rows = re.findall(r'"([^"]*)"', group.split("values")[1])
    return [[float(x) for x in row.split(",")] for row in rows]


def table(text: str, cell: str, kind: str) -> list[list[float]]:
    """The first table of a kind in one cell."""
    return values(block(cell_body(text, cell), f"{kind} ("))


# second simulations by decks of their own, on an extracted netlist at tt

def hand_run(tmp_path: Path, deck: str, netlist: Path, point: str = "") -> str:
    shutil.copy(netlist, tmp_path / "netlist.spice")
    (tmp_path / "corner.spice").write_text(models(CORNERS["tt"]))
    (tmp_path / "point.spice").write_text(point)
    code, log = run(tmp_path, (CASES / deck).read_text(), deck.removesuffix(".sp"))
    assert code == 0, log[-2000:]
    return log
