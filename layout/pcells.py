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


def write_cell(pya, layout, top, output, text_layer):
    """Move the cell's origin to its lower-left corner, write it, and report its size and labelled pins."""
    box = top.dbbox()
    top.transform(pya.DTrans(-box.left, -box.bottom))
    box = top.dbbox()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"{top.name} layout: wrote {output}, {box.width():.3f} x {box.height():.3f} um")
    for shape in top.shapes(layout.layer(*text_layer)).each():
        text = shape.dtext
        print(f"{top.name} layout: pin {text.string} at ({text.x:.3f}, {text.y:.3f})")
