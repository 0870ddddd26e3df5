import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CELL = ROOT / "cells" / "entrysync_dffr_x1" / "entrysync_dffr_x1.sp"
RUNS = ROOT / "build" / "dffr_schematic"
PDK = "ihp-sg13g2"
CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125)}
DECLARED = re.compile(r"^\.meas\w*\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(root)


def simulation_form(text: str) -> str:
    # the kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits in ngspice: call M lines as X
    return "".join("X" + line if line[:1] in "Mm" else line for line in text.splitlines(True))


def prepare(folder: Path, corner: str, cell: Path = CELL) -> Path:
    """A fresh run folder with the kit's .spiceinit, the corner and the cell in simulation form."""
    if corner not in CORNERS:
        raise BenchError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    library, vdd, temperature = CORNERS[corner]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "corner.sp").write_text(
        f".lib cornerMOSlv.lib {library}\n.temp {temperature}\n.param vdd={vdd}\n")
    (folder / "cell.sp").write_text(simulation_form(cell.read_text()))
    return folder


def ngspice(folder: Path, deck: str) -> dict[str, float | None]:
    """Run one deck in its folder; every .meas the deck declares reads its value, or None."""
    names = [name.lower() for name in DECLARED.findall((folder / deck).read_text())]
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()))
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines()
              if ("error" in line.lower() or "aborted" in line.lower())
              and not line.startswith("Error: measure")]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice stopped on {folder / deck}; see {log}")
    figures: dict[str, float | None] = dict.fromkeys(names)
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in figures:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return figures


def arguments(description: str, runs: str):
    """The corner, the cell and the run folder of a bench script."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("corner", choices=("tt", "ss"))
    parser.add_argument("--cell", type=Path, default=CELL)
    parser.add_argument("--runs", type=Path, help=f"default {RUNS}/{runs}-CORNER")
    args = parser.parse_args()
    return args.corner, args.cell.resolve(), args.runs or RUNS / f"{runs}-{args.corner}"
