from __future__ import annotations

import os
from pathlib import Path

KIT = "ihp-sg13g2"


def kit_path(relative: str | Path, error: type[Exception]) -> Path:
    """A file or folder of the PDK under $PDK_ROOT; the caller's error when it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set: it must name the folder that holds {KIT}")
    path = Path(root) / KIT / relative
    if not path.exists():
        raise error(f"the PDK's {path} is missing")
    return path
