from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"

# a figure, and what a .meas may print after it (at=, from= to=)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+\w+=.*)?$")


class SpiceError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(root)


def subckt_ports(netlist: str, name: str) -> list[str]:
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise SpiceError(f"the netlist holds no .subckt {name}")


def instance(netlist: str, name: str, nets: dict[str, str]) -> str:
    """The line x1 that calls the subcircuit with each port on the net that nets gives it."""
    ports = subckt_ports(netlist, name)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SpiceError(f"{name}: no net for port(s) {' '.join(missing)}")
    return f"x1 {' '.join(nets[p] for p in ports)} {name}"


def run(folder: Path, deck: str, name: str = "deck") -> tuple[int, str]:
    """One ngspice batch run in a folder of its own, on one thread with the PDK's .spiceinit:
    its exit code and its log, which is kept beside the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=PDK))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return done.returncode, log


def figure(line: str, where: str) -> tuple[str, float] | None:
    """The name, in lower case, and the value of a printed figure, or None for any other line.
    A figure whose value does not read as a number is an error."""
    m = FIGURE.match(line.strip())
    if not m:
        return None
    try:
        return m.group(1).lower(), float(m.group(2))
    except ValueError:
        raise SpiceError(f"{where}: garbled figure {line.strip()!r}") from None
