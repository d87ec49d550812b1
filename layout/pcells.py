"""Kit PCells for the leaf layouts"""

import os
import sys
from pathlib import Path

GRID = 0.005


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def load_kit():
    """Import KLayout and register the kit's PCell library SG13_dev."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's PCells cannot be found")
    python = Path(root) / "ihp-sg13g2/libs.tech/klayout/python"
    api = python / "pycell4klayout-api/source/python"
    if not (python / "sg13g2_pycell_lib").is_dir() or not api.is_dir():
        raise LayoutError(f"the kit's KLayout PCells are not under {python}")
    sys.path[:0] = [str(python), str(api)]
    try:
        import pya
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise LayoutError(f"{error}; run this script with $PYTHON_EXE, which has the klayout module") from None
    return pya
