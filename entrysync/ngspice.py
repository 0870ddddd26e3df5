from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .kit import KIT, kit_path

SPICEINIT = "libs.tech/ngspice/.spiceinit"

# a figure, and what a .meas may print after it (at=, from= to=)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+\w+=.*)?$")


class SpiceError(Exception):
    pass


def subckt_ports(netlist: str, name: str) -> list[str]:
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise SpiceError(f"the netlist holds no .subckt {name}")


def instance(netlist: str, name: str, nets: dict[str, str], label: str = "x1") -> str:
    """The instance line that calls the subcircuit with each port on the net that nets gives it."""
    ports = subckt_ports(netlist, name)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SpiceError(f"{name}: no net for port(s) {' '.join(missing)}")
    return f"{label} {' '.join(nets[p] for p in ports)} {name}"


def _prepare(folder: Path, deck: str, name: str) -> None:
    """The run folder with the deck and the PDK's .spiceinit, held to one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_path(SPICEINIT, SpiceError)
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)


def run(folder: Path, deck: str, name: str = "deck") -> tuple[int, str]:
    """One ngspice batch run in a folder of its own, on one thread with the PDK's .spiceinit:
    its exit code and its log, which is kept beside the deck."""
    _prepare(folder, deck, name)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT))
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


class Session:
    """One ngspice process in pipe mode that runs many points of one deck in a run folder."""

    def __init__(self, folder: Path, deck: str, name: str = "deck"):
        _prepare(folder, deck, name)
        self.where = folder / f"{name}.log"
        self.log = self.where.open("w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, env=dict(os.environ, PDK=KIT))
        self.count = 0

    def command(self, lines: list[str]) -> str:
        """What ngspice prints for the lines, up to a marker echoed after them."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice has ended; see {self.where}") from None
        out = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return "".join(out)
            out.append(line)
        self.log.flush()
        raise SpiceError(f"ngspice ended with {self.process.wait()} before it ran all its points; see {self.where}")

    def close(self) -> int:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        return code

    def __enter__(self) -> Session:
        return self

    def __exit__(self, kind, error, trace) -> None:
        code = self.close()
        if kind is None and code != 0:
            raise SpiceError(f"ngspice exited with {code}; see {self.where}")
