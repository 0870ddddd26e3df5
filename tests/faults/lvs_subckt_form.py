# deliberate test bug: entrysync_inv_x1's CDL is rewritten into subcircuit form, each M line an
# X line, which the PDK's KLayout LVS deck reads as an empty schematic and reports without a
# failing exit code. Tests the project's KLayout LVS check (python -m entrysync.klvs).
from pathlib import Path

path = Path("build/cdl/entrysync_inv_x1.cdl")
lines = path.read_text().splitlines()
path.write_text("\n".join("X" + line[1:] if line.startswith("M") else line for line in lines) + "\n")
