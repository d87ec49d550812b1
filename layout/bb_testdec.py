"""bb_testdec decoder layout"""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.bb_ota import (  # noqa: E402
    GRID, KIT_SPICE, METAL2, METAL2_TEXT, METAL3, METAL3_TEXT, MIN_SPACE, RAIL_HALF, ROW_HEIGHT, VIA1, VIA2, WIDE_RULES,
    Drawing, LayoutError, kit_ports, load_kit, read_subcircuits, snap, via_spot,
)

NETLIST = "build/cells/bb_testdec.spice"
TOP = "bb_testdec"
SUPPLIES = ("vdd", "vss")
OUTPUT_PINS = ("x", "y")
END_FILLER = "sg13g2_fill_2"

# pins and pads
PAD = 1.0
ROW_Y = PAD + RAIL_HALF
# Rail vias stand inside the pad, clear of the filler's NWell margin where the rail has not begun yet.
RAIL_VIAS = (0.4, 0.82)

# Input tracks sit above every input pin of the row, in the row's own height.
# The first input's pad is on the left edge and the second's on the right, so
# the tracks need not stand a pad apart.
TRACKS = (2.25, 3.15)


class Placement:
    def __init__(self, name, cell, pins, x):
        self.name = name
        self.cell = cell
        self.pins = pins
        self.x = x


def read_decoder(path):
    """Ports of bb_testdec and its kit-cell instances as (name, cell, {pin: net})."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no decoder netlist at {path}; run make netlists first")
    subckts = read_subcircuits([(str(path), path.read_text())])
    if TOP not in subckts:
        raise LayoutError(f"{path} holds no subcircuit {TOP}")
    ports_of = kit_ports(KIT_SPICE.read_text()) if KIT_SPICE.is_file() else {}
    if not ports_of:
        raise LayoutError(f"the kit's SPICE library is not at {KIT_SPICE} (is PDK_ROOT set?)")
    ports, body = subckts[TOP]
    instances = []
    for name, nodes, cell in body:
        if cell not in ports_of:
            raise LayoutError(f"{path}: {name} is a {cell}, which is no cell of the kit's library and cannot be placed")
        if len(nodes) != len(ports_of[cell]):
            raise LayoutError(f"{path}: {name} connects {len(nodes)} nets to {cell}, which has {len(ports_of[cell])} pins")
        instances.append((name, cell, dict(zip(ports_of[cell], nodes))))
    if not instances:
        raise LayoutError(f"{path}: {TOP} holds no kit cell")
    return ports, instances


def classify(ports, instances):
    """Input ports, each met only on cell inputs, and output ports, each driven by exactly one cell output."""
    drivers, loads = {}, {}
    for name, cell, pins in instances:
        for pin, net in pins.items():
            if pin in SUPPLIES:
                if net != pin:
                    raise LayoutError(f"{name}: pin {pin.upper()} is on {net}, not on the rail {pin}")
                continue
            if net not in ports:
                raise LayoutError(f"{name}: {net} is an inner net, and this row has no track for one")
            (drivers if pin in OUTPUT_PINS else loads).setdefault(net, []).append(name)
    inputs = [net for net in ports if net in loads and net not in drivers]
    outputs = [net for net in ports if net in drivers]
    for net in outputs:
        if len(drivers[net]) != 1 or net in loads:
            raise LayoutError(f"{net} must be driven by one cell and load none, but meets {drivers[net] + loads.get(net, [])}")
    if len(inputs) != len(TRACKS):
        raise LayoutError(f"the row has {len(TRACKS)} input tracks, but {len(inputs)} inputs: {', '.join(inputs)}")
    unused = [net for net in ports if net not in SUPPLIES and net not in inputs + outputs]
    if unused:
        raise LayoutError(f"ports {', '.join(unused)} reach no kit-cell pin, so they cannot be labelled")
    return inputs, outputs


def needed_space(one, two):
    """Least space between two rectangles, wider where either is a wide line over a long run."""
    (x0, y0, x1, y1), (u0, v0, u1, v1) = one, two
    run = max(min(x1, u1) - max(x0, u0), min(y1, v1) - max(y0, v0))
    width = max(min(x1 - x0, y1 - y0), min(u1 - u0, v1 - v0))
    needed = MIN_SPACE[METAL2]
    for wide, long, rule in WIDE_RULES[METAL2]:
        if width > wide and run > long:
            needed = max(needed, rule)
    return needed


def check_spacing(shapes, layer_name):
    """Shapes of two nets never touch and stand at least the metal space apart."""
    for index, (net, one) in enumerate(shapes):
        for other, two in shapes[index + 1:]:
            if other == net:
                continue
            (x0, y0, x1, y1), (u0, v0, u1, v1) = one, two
            dx, dy = max(u0 - x1, x0 - u1, 0.0), max(v0 - y1, y0 - v1, 0.0)
            if (dx * dx + dy * dy) ** 0.5 < needed_space(one, two) - 0.001:
                raise LayoutError(f"the {layer_name} of {net} at ({x0}, {y0}) and {other} at ({u0}, {v0}) are too close")


def draw(ports, instances, kit):
    inputs, outputs = classify(ports, instances)
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    drawing = Drawing(top)

    # place the cells in netlist order between two fillers
    # The kit cells' NWell reaches past their boundary, so the row starts that far in to keep the origin at the corner.
    filler = kit[END_FILLER]
    start = snap(-filler.cell.bounding_box()[0][0])
    placed, x = [], snap(start + filler.width)
    for name, cell, pins in instances:
        placed.append(Placement(name, cell, pins, x))
        x = snap(x + kit[cell].width)
    row_end = x
    for origin in (start, row_end):
        top.add(gdstk.Reference(filler.cell, (origin, ROW_Y)))
    for placement in placed:
        top.add(gdstk.Reference(kit[placement.cell].cell, (placement.x, ROW_Y)))
    (left, bottom), (right, upper) = top.bounding_box()
    if abs(left) > GRID / 2 or bottom < -GRID / 2:
        raise LayoutError(f"the row reaches past the origin, to ({left:.3f}, {bottom:.3f})")
    width, height = snap(right), snap(upper)

    track_y = {net: snap(ROW_Y + height_in_row) for net, height_in_row in zip(inputs, TRACKS)}
    metal2, metal3 = [], []
    landings = {net: [] for net in inputs}
    pads = {}

    # strap each pin to its input track or down to its output pad
    for placement in placed:
        for pin, net in placement.pins.items():
            if pin in SUPPLIES:
                continue
            if pin not in kit[placement.cell].pins:
                raise LayoutError(f"{placement.name}: {placement.cell} has no labelled pin {pin.upper()}")
            toward = TRACKS[inputs.index(net)] if net in track_y else 0.0
            spot_x, spot_y = via_spot(kit[placement.cell].pins[pin], toward)
            via_x, via_y = snap(placement.x + spot_x), snap(ROW_Y + spot_y)
            drawing.via(VIA1, via_x, via_y)
            if net in track_y:
                metal2.append((net, drawing.vertical(METAL2, via_x, via_y, track_y[net])))
                drawing.via(VIA2, via_x, track_y[net])
                landings[net].append(via_x)
            else:
                metal2.append((net, drawing.vertical(METAL2, via_x, via_y, PAD)))
                pad_x = snap(via_x - PAD / 2)
                pads[net] = (METAL2, METAL2_TEXT, (pad_x, 0.0, snap(pad_x + PAD), PAD))
                metal2.append((net, pads[net][2]))

    # run the input tracks out to pads on the left and right edges
    for index, net in enumerate(inputs):
        y = track_y[net]
        pad_x = 0.0 if index == 0 else snap(width - PAD)
        pad_y = snap(y - PAD / 2)
        low, high = (pad_x + PAD / 2, max(landings[net])) if index == 0 else (min(landings[net]), pad_x + PAD / 2)
        metal3.append((net, drawing.horizontal(METAL3, y, low, high)))
        pads[net] = (METAL3, METAL3_TEXT, (pad_x, pad_y, snap(pad_x + PAD), snap(pad_y + PAD)))
        metal3.append((net, pads[net][2]))

    # bring the rails up to pads in the left corners, clear of the first input's pad
    for net, rail_y, pad_y in (("vss", ROW_Y, 0.0), ("vdd", snap(ROW_Y + ROW_HEIGHT), snap(height - PAD))):
        pad_x = 0.0
        for offset in RAIL_VIAS:
            drawing.via(VIA1, pad_x + offset, rail_y)
        pad_top = max(snap(pad_y + PAD), snap(rail_y + RAIL_HALF))
        pad_bottom = min(pad_y, snap(rail_y - RAIL_HALF))
        pads[net] = (METAL2, METAL2_TEXT, (pad_x, pad_bottom, snap(pad_x + PAD), pad_top))
        metal2.append((net, pads[net][2]))

    check_spacing(metal2, "Metal2")
    check_spacing(metal3, "Metal3")
    for net, (x0, y0, x1, y1) in metal2 + metal3:
        if min(x0, y0) < 0.0 or x1 > width or y1 > height:
            raise LayoutError(f"the metal of {net} at ({x0}, {y0}) reaches outside the cell")

    # draw and label the pads
    for net in ports:
        layer, text, (x0, y0, x1, y1) = pads[net]
        drawing.box(layer, x0, y0, x1, y1)
        drawing.label(text, net, (x0 + x1) / 2, (y0 + y1) / 2)

    library.add(top)
    for name in sorted({END_FILLER} | {placement.cell for placement in placed}):
        library.add(kit[name].cell)
    return library, width, height, pads


def build(output, netlist=NETLIST):
    ports, instances = read_decoder(ROOT / netlist)
    print(f"bb_testdec layout: read {len(instances)} kit-cell instances from {netlist}")
    kit = load_kit(sorted({cell for _, cell, _ in instances} | {END_FILLER}))
    library, width, height, pads = draw(ports, instances, kit)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"bb_testdec layout: wrote {output}, {width:.2f} by {height:.2f} um")
    for net in ports:
        layer, _, (x0, y0, x1, y1) = pads[net]
        name = "Metal2" if layer == METAL2 else "Metal3"
        print(f"bb_testdec layout: port {net:11s} {name} {x1 - x0:.2f} x {y1 - y0:.2f} um at ({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})")
    return width, height, pads


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and wire the bb_testdec decoder from kit cells.")
    parser.add_argument("output", nargs="?", default="build/gds/bb_testdec.gds")
    parser.add_argument("--netlist", default=NETLIST)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.output, arguments.netlist)
    except (LayoutError, OSError) as error:
        print(f"bb_testdec layout: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
