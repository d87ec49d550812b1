"""Layout picture"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn layers, bottom up: (layer, datatype), colour, opacity
LAYERS = (
    ((31, 0), "#d8c690", 0.35, "NWell"),
    ((1, 0), "#2e9e44", 0.55, "Activ"),
    ((5, 0), "#c8312c", 0.6, "GatPoly"),
    ((8, 0), "#3a5fcd", 0.35, "Metal1"),
    ((10, 0), "#b03cc0", 0.45, "Metal2"),
    ((30, 0), "#e08a1e", 0.45, "Metal3"),
    ((19, 0), "#202020", 0.9, "Via1"),
    ((29, 0), "#7a4a00", 0.9, "Via2"),
)

# the top's own wires and the MIM plates over its leaves
UPPER_LAYERS = (
    ((126, 0), "#9fb7c8", 0.35, "TopMetal1"),
    ((50, 0), "#1f8f8f", 0.6, "Metal4"),
    ((67, 0), "#c0392b", 0.5, "Metal5"),
)
MAX_BYTES = 300_000


def draw(gds, png, top="bb_ota", dpi=110, upper=False):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise SystemExit(f"layout picture: ERROR: {gds} has no cell {top}")
    cell = cells[top]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 10 * (y1 - y0) / (x1 - x0) + 0.6))

    # flatten and paint each layer
    layers = LAYERS + (UPPER_LAYERS if upper else ())
    for (layer, datatype), colour, alpha, name in layers:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        print(f"layout picture: {name} {len(polygons)} polygons")
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha, label=name))

    # name the ports at their labels
    for label in cell.get_labels(depth=0):
        axes.annotate(label.text, label.origin, fontsize=7, color="black", ha="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=len(layers), fontsize=7, frameon=False)
    figure.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=dpi, metadata={"Description": f"written by layout/picture.py from {gds}"})
    plt.close(figure)

    size = png.stat().st_size
    print(f"layout picture: wrote {png}, {size / 1000:.0f} kB")
    if size > MAX_BYTES:
        raise SystemExit(f"layout picture: ERROR: {png} is {size} bytes, over {MAX_BYTES}")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Paint a GDS cell to a PNG.")
    parser.add_argument("gds", nargs="?", default="build/gds/bb_ota.gds")
    parser.add_argument("png", nargs="?", default="doc/bb_ota_layout.png")
    parser.add_argument("--cell", default="bb_ota")
    parser.add_argument("--upper", action="store_true", help="paint Metal4, Metal5 and TopMetal1 too")
    arguments = parser.parse_args(argv)
    if not Path(arguments.gds).is_file():
        print(f"layout picture: ERROR: no {arguments.gds}; run make layout first", file=sys.stderr)
        return 1
    draw(arguments.gds, arguments.png, arguments.cell, upper=arguments.upper)
    return 0


if __name__ == "__main__":
    sys.exit(main())
