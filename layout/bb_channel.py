"""bb_channel top layout"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
TOP = "bb_channel"
LEAVES = ("bb_ota", "bb_network", "bb_vref", "bb_testbus", "bb_testdec")
PORTS = ("inp", "inm", "outp", "outm", "t0", "t1", "atest", "vdd", "vss")

# layers
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL1 = (126, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}
PIN = {METAL4: (50, 2), METAL5: (67, 2)}
BOUNDARY = (189, 4)
STACK = (METAL1, METAL2, METAL3, METAL4, METAL5)
VIAS = {(METAL1, METAL2): VIA1, (METAL2, METAL3): VIA2, (METAL3, METAL4): VIA3, (METAL4, METAL5): VIA4}

# rules for the top's own wires, with room to spare
GRID = 0.005
VIA = 0.19
END_ENCLOSURE = 0.05
PAD = VIA + 2 * END_ENCLOSURE
MIN_AREA = 0.144
WIRE = 0.4
POWER_WIRE = 2.0
CLEARANCE = 0.4

# sheet resistance of Metal4 and Metal5 and the resistance of one Via1 to Via4 cut, typical, from the kit's Magic
# extraction rules, for the testbenches' lumped wires
SHEET_OHMS = 0.088
CUT_OHMS = 9.0


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(x0, y0, x1, y1):
    return tuple(snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def near(one, two, gap):
    return one[0] < two[2] + gap and two[0] < one[2] + gap and one[1] < two[3] + gap and two[1] < one[3] + gap


# leaves

@dataclass
class Leaf:
    name: str
    cell: gdstk.Cell
    origin: tuple
    rotation: float = 0.0
    x_reflection: bool = False
    ports: dict = field(default_factory=dict)

    def place(self, point):
        """A point of the leaf's own coordinates in the top's."""
        x, y = point
        if self.x_reflection:
            y = -y
        if self.rotation:
            turns = round(self.rotation / 90) % 4
            for _ in range(turns):
                x, y = -y, x
        return snap(x + self.origin[0]), snap(y + self.origin[1])

    def place_box(self, shape):
        corners = [self.place((shape[0], shape[1])), self.place((shape[2], shape[3]))]
        return box(corners[0][0], corners[0][1], corners[1][0], corners[1][1])


def read_leaf(path, name, library):
    """The leaf's top cell, its subcells put into the top's library under names of their own."""
    if not path.is_file():
        raise LayoutError(f"{path} is missing; make draws every leaf before the top")
    source = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in source.cells}
    if name not in cells:
        raise LayoutError(f"{path} holds no cell {name}")
    present = {cell.name: cell for cell in library.cells}

    # Rename every PCell variant of the leaf, because two leaves' variants can share a name and differ.
    kept = [cell for cell in source.cells if not cell.name.startswith("$$$")]
    for cell in kept:
        if cell.name == name or cell.name.startswith("sg13g2_"):
            continue
        cell.name = f"{name}_{cell.name}"
    for cell in kept:
        if cell.name in present:
            continue
        library.add(cell)
        present[cell.name] = cell
    return cells[name]


FLAT = {}


def shapes_of(cell, layer):
    """Every polygon of a layer in the cell, its references flattened, with its bounding box."""
    if cell.name not in FLAT:
        found = {}
        for polygon in cell.copy(cell.name + "_flat").flatten().polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.setdefault((polygon.layer, polygon.datatype), []).append((polygon, box(x0, y0, x1, y1)))
        FLAT[cell.name] = found
    return FLAT[cell.name].get(layer, [])


def leaf_ports(leaf):
    """{port: [(layer, label point, polygon's box)]} from the leaf's labels, in the leaf's coordinates."""
    found = {}
    for label in leaf.cell.labels:
        layer = next((metal for metal, text in TEXT.items() if (label.layer, label.texttype) == text), None)
        if layer is None:
            continue
        point = tuple(label.origin)
        under = [shape for polygon, shape in shapes_of(leaf.cell, layer) if polygon.contain(point)]
        if not under:
            raise LayoutError(f"{leaf.name}: the label {label.text} lies on no {layer} shape")
        found.setdefault(label.text.lower(), []).append((layer, point, max(under, key=pad_first)))
    return found


def pad_first(shape):
    """Rank the shapes under a label: the squarest first, so that a pin pad wins over the track it ends."""
    width, height = shape[2] - shape[0], shape[3] - shape[1]
    return min(width, height), width * height


# the top's own shapes, checked against each other and against the leaves' upper metals

@dataclass
class Canvas:
    cell: gdstk.Cell
    drawn: dict = field(default_factory=dict)
    blocked: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    paths: dict = field(default_factory=dict)

    def check(self, layer, shape, net):
        for other, owner in self.drawn.get(layer, []) + self.blocked.get(layer, []):
            if owner != net and near(shape, other, CLEARANCE):
                raise LayoutError(f"{net} on {layer} at {shape} comes within {CLEARANCE} um of {owner} at {other}")

    def add(self, layer, shape, net, checked=True):
        shape = box(*shape)
        if checked:
            self.check(layer, shape, net)
        self.drawn.setdefault(layer, []).append((shape, net))
        self.cell.add(gdstk.rectangle(shape[:2], shape[2:], layer=layer[0], datatype=layer[1]))

    def cut(self, lower, upper, point):
        x, y = point
        half = VIA / 2
        shape = box(x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.rectangle(shape[:2], shape[2:], layer=VIAS[(lower, upper)][0], datatype=VIAS[(lower, upper)][1]))

    def pad(self, layer, point, net):
        """A via's landing, wide enough for the end enclosure on every side and for the least area."""
        x, y = point
        side = max(PAD, MIN_AREA / PAD) / 2
        self.add(layer, (x - side, y - side, x + side, y + side), net)

    def via(self, lower, upper, point, net):
        self.cut(lower, upper, point)
        for metal in (lower, upper):
            self.pad(metal, point, net)

    def stack(self, low, high, point, net):
        index = STACK.index(low)
        while STACK[index] != high:
            self.via(STACK[index], STACK[index + 1], point, net)
            index += 1

    def wire(self, layer, start, end, net, width=WIRE):
        (x0, y0), (x1, y1) = start, end
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"{net}: a wire from {start} to {end} is not straight")
        half = width / 2
        self.add(layer, (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)

    def route(self, points, net, width=WIRE, horizontal=METAL4, vertical=METAL5, name=None):
        """Straight runs from a Metal4 landing to a Metal4 landing, with a via wherever the metal changes.

        A named route keeps its resistance, the landings' cuts included, for the testbenches' lumped wires.
        """
        points = [(snap(x), snap(y)) for x, y in points]
        layers, length, cuts = [], 0.0, 0
        for start, end in zip(points, points[1:]):
            if start == end:
                raise LayoutError(f"{net}: a route repeats the point {start}")
            layers.append(horizontal if start[1] == end[1] else vertical)
            self.wire(layers[-1], start, end, net, width)
            length += abs(end[0] - start[0]) + abs(end[1] - start[1])
        for point, before, after in zip(points, [METAL4] + layers, layers + [METAL4]):
            if before != after:
                self.via(METAL4, METAL5, point, net)
                cuts += 1
        if name:
            cuts += self.cuts.get(points[0], 0) + self.cuts.get(points[-1], 0)
            self.paths[name] = (length, length / width * SHEET_OHMS + cuts * CUT_OHMS)

    def label(self, layer, point, text):
        self.cell.add(gdstk.Label(text, point, layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# abstract

LEF_LAYERS = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
              TOPMETAL1: "TopMetal1"}


def subtract(rectangles, hole):
    """The rectangles less one hole, as rectangles."""
    left = []
    for x0, y0, x1, y1 in rectangles:
        if hole[0] >= x1 or hole[2] <= x0 or hole[1] >= y1 or hole[3] <= y0:
            left.append((x0, y0, x1, y1))
            continue
        pieces = [(x0, y0, x1, hole[1]), (x0, hole[3], x1, y1),
                  (x0, max(y0, hole[1]), hole[0], min(y1, hole[3])), (hole[2], max(y0, hole[1]), x1, min(y1, hole[3]))]
        left += [piece for piece in pieces if piece[2] - piece[0] > 1e-6 and piece[3] - piece[1] > 1e-6]
    return left


def write_lef(path, size, pins, obstructions):
    """A LEF abstract: the cell's size, each pin on its metal, and the metal that the top's wires and leaves take.

    pins holds {name: (direction, use, layer, rectangle)}, obstructions {layer: [rectangle]}.
    """
    width, height = size
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {TOP}",
             "  CLASS BLOCK ;", f"  FOREIGN {TOP} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;",
             "  SYMMETRY X Y ;"]
    for name, (direction, use, layer, rectangle) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines += ["    PORT", f"      LAYER {LEF_LAYERS[layer]} ;",
                  "        RECT " + " ".join(f"{value:.3f}" for value in rectangle) + " ;", "    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, rectangles in obstructions.items():
        lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
        lines += ["      RECT " + " ".join(f"{value:.3f}" for value in rectangle) + " ;" for rectangle in rectangles]
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# landings: from a leaf's port up to the top's wires

def port_shape(leaf, port, index=0):
    """(layer, point, box) of a leaf's port in the top's coordinates."""
    found = leaf.ports.get(port)
    if not found or index >= len(found):
        raise LayoutError(f"{leaf.name} has no port {port} labelled on metal")
    layer, point, shape = found[index]
    return layer, leaf.place(point), leaf.place_box(shape)


def vias_inside(leaf, layer, shape):
    """Centres of the leaf's Via2 cuts on a shape of its own coordinates, where its Metal3 tracks join a spine."""
    below = {METAL2: VIA2, METAL3: VIA2}[layer] if layer in (METAL2, METAL3) else None
    if below is None:
        return []
    centres = []
    for _, cut in shapes_of(leaf.cell, below):
        if shape[0] - 1e-6 <= cut[0] and cut[2] <= shape[2] + 1e-6 and shape[1] - 1e-6 <= cut[1] and cut[3] <= shape[3] + 1e-6:
            centres.append(((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2))
    return centres


def land(canvas, leaf, port, net, at=None, index=0):
    """Bring a leaf's port up to a Metal4 pad and give the point.

    A pin pad (at least 1 um square) takes the stack at its centre. A spine or track of the core takes it where one
    of its own tracks joins it (at = "low" or "high"), so its Metal3 already encloses the via, or at a given point.
    """
    layer, point, shape = port_shape(leaf, port, index)
    if isinstance(at, tuple):
        point = snap(at[0]), snap(at[1])
    elif at in ("low", "high"):
        local = leaf.ports[port][index]
        joins = [leaf.place(centre) for centre in vias_inside(leaf, local[0], local[2])]
        if not joins:
            raise LayoutError(f"{leaf.name}: no track joins the port {port}")
        point = (min if at == "low" else max)(joins, key=lambda spot: spot[1])
    elif shape[2] - shape[0] < 0.9 or shape[3] - shape[1] < 0.9:
        raise LayoutError(f"{leaf.name}: the port {port} is a {shape[2] - shape[0]:.2f} by {shape[3] - shape[1]:.2f} um "
                          "shape, too small for a via stack at its centre; give where")
    else:
        point = snap((shape[0] + shape[2]) / 2), snap((shape[1] + shape[3]) / 2)
    if at in ("low", "high") or isinstance(at, tuple) and layer == METAL3:
        # the leaf's own Metal3 encloses the cut
        canvas.cut(METAL3, METAL4, point)
        canvas.pad(METAL4, point, net)
        canvas.cuts[point] = 1
    else:
        canvas.cuts[point] = STACK.index(METAL4) - STACK.index(layer)
        index = STACK.index(layer)
        while STACK[index] != METAL4:
            canvas.cut(STACK[index], STACK[index + 1], point)
            if STACK[index + 1] != METAL4:
                canvas.pad(STACK[index + 1], point, net)
            index += 1
        canvas.pad(METAL4, point, net)
    return point


# floorplan
# The network spans the bottom, with the OTA inputs and outputs on its top edge. The core is mirrored left to right
# and centred over it, so that each output spine lies above the network's output pin of its own side and both outputs
# run straight down; the two inputs cross once, between the network's input pins. The test bus, the decoder and the
# reference stand to the right of the core's CM and reference spines. Horizontal runs are Metal4 and vertical ones
# Metal5, except below the network, where the pin stubs are Metal4 and t0 and t1 run on Metal5 to their trunks.
# Everything above the network keeps its place against the network's top edge and the core's centre line, so that
# the wires from the core to the test bus and the divider keep their lengths whatever the network's size; the trunks
# keep theirs against the network's right edge.
BOTTOM = 8.0
CHANNEL = 5.0
NETWORK_ORIGIN = (0.0, BOTTOM)

# leaves' origins from (the core's centre line, the network's top edge)
TESTBUS_AT = (40.75, 34.8)
DECODER_AT = (55.07, 25.19)
VREF_AT = (78.75, 92.8)

# tracks in the channel above the network, from its top edge
OUTPUT_TRACK = 1.2
IP_TRACK = 2.2
IM_TRACK = 3.2

# the decoder's selects between it and the test bus, levels from the network's top edge and columns from the core's
# centre line: (first level, column) for those that go round to the bus's top
SELECT_LEVELS = {"sel_vref_n": 26.0, "sel_cm2_n": 27.0, "sel_cm1_n": 28.0,
                 "sel_vref": 29.0, "sel_cm2": 30.0, "sel_cm1": 31.0}
SELECT_COLUMNS = {"sel_vref_n": 55.35, "sel_cm2_n": 54.35, "sel_cm1_n": 53.35}
SELECT_OVER = {"sel_vref_n": 65.3, "sel_cm2_n": 64.3, "sel_cm1_n": 63.3}

# trunks at the right edge, from the network's right edge
T1_TRUNK = 2.1
T0_TRUNK = 3.3
VSS_TRUNK = 5.5
VDD_TRUNK = 8.1
RIGHT_EDGE = 10.1

# runs below the network, from the bottom edge
T0_RUN = 3.0
T1_RUN = 5.0

# levels from the network's top edge
T1_LEVEL = 18.8
ATEST_LEVEL = 33.0
VDD_LEVEL = 70.8
VSS_LEVEL = 94.3
STRAP_LEVEL = 46.4
PIN_LENGTH = 2.0


@dataclass
class Floorplan:
    """The network's outline, from which the other leaves and the top's wires take their places."""
    centre: float
    top: float
    right: float

    def over(self, offset):
        """A point given from the core's centre line and the network's top edge."""
        return snap(self.centre + offset[0]), snap(self.top + offset[1])

    def column(self, offset):
        return snap(self.centre + offset)

    def level(self, offset):
        return snap(self.top + offset)

    def trunk(self, offset):
        return snap(self.right + offset)


# core ports that are tracks, not spines: where the top's via lands, in the core's own coordinates
CORE_TRACK_SPOTS = {"feed1": (32.5, 40.12), "cm1": (1.3, 39.26)}
CORE_VSS_STUB = 10.3
CORE_VDD_STUB = 57.8


def core_supply(canvas, core):
    """Metal1 stubs from the core's supply bars out past its spines, each with a stack up to Metal4."""
    bars = [shape for _, shape in shapes_of(core.cell, METAL1) if shape[3] - shape[1] > 40]
    if len(bars) != 2:
        raise LayoutError(f"bb_ota shows {len(bars)} long Metal1 bars, not its vss and vdd bars")
    vss_bar, vdd_bar = sorted(bars)
    points = {}

    # vss leaves the bottom rail's end on Metal1, under the spines
    stub = box(-CORE_VSS_STUB, -0.22, vss_bar[0], 0.22)
    stub = core.place_box(stub)
    canvas.add(METAL1, stub, "vss", checked=False)
    points["vss"] = core.place((-CORE_VSS_STUB + 0.3, 0.0))

    # vdd leaves the top vdd tab on Metal1, where no spine has a via
    tab = (vdd_bar[2], vdd_bar[3] - 0.44, CORE_VDD_STUB, vdd_bar[3])
    canvas.add(METAL1, core.place_box(tab), "vdd", checked=False)
    points["vdd"] = core.place((CORE_VDD_STUB - 0.3, vdd_bar[3] - 0.22))
    for net, point in points.items():
        for lower, upper in ((METAL1, METAL2), (METAL2, METAL3), (METAL3, METAL4)):
            canvas.cut(lower, upper, point)
            canvas.pad(upper, point, net)
    return points


def wires(canvas, leaves, plan):
    core, network = leaves["bb_ota"], leaves["bb_network"]
    bus, decoder, vref = leaves["bb_testbus"], leaves["bb_testdec"], leaves["bb_vref"]
    pins = {}
    network_top = plan.top
    t0_trunk, t1_trunk = plan.trunk(T0_TRUNK), plan.trunk(T1_TRUNK)
    vss_trunk, vdd_trunk, right_edge = plan.trunk(VSS_TRUNK), plan.trunk(VDD_TRUNK), plan.trunk(RIGHT_EDGE)
    t1_level, atest_level = plan.level(T1_LEVEL), plan.level(ATEST_LEVEL)
    vdd_level, vss_level, strap_level = plan.level(VDD_LEVEL), plan.level(VSS_LEVEL), plan.level(STRAP_LEVEL)

    # outputs: down from each output spine to the network's pin of the same side, and up to the top edge
    output_track = network_top + OUTPUT_TRACK
    ends = {}
    for net, spine in (("outp", "op"), ("outm", "om")):
        low = land(canvas, core, spine, net, at="low")
        pin = land(canvas, network, net, net)
        canvas.route([low, (low[0], output_track), (pin[0], output_track), pin], net, name=net)
        ends[net] = land(canvas, core, spine, net, at="high")

    # OTA inputs, crossing once
    for net, track in (("ip", IP_TRACK), ("im", IM_TRACK)):
        low = land(canvas, core, net, net, at="low")
        pin = land(canvas, network, net, net)
        canvas.route([low, (low[0], network_top + track), (pin[0], network_top + track), pin], net)

    # CMFB straps
    feed1 = land(canvas, core, "feed1", "g6_1", at=core.place(CORE_TRACK_SPOTS["feed1"]))
    g6_1 = land(canvas, core, "g6_1", "g6_1", at="high")
    canvas.route([feed1, (feed1[0], strap_level), (g6_1[0], strap_level), g6_1], "g6_1", name="strap_1")
    feed2 = land(canvas, core, "feed2", "g6_2", at="low")
    g6_2 = land(canvas, core, "g6_2", "g6_2", at="low")
    canvas.route([feed2, (feed2[0], g6_2[1]), g6_2], "g6_2", name="strap_2")

    # CM taps and the reference to the test bus, and the reference on to its divider
    cm1 = land(canvas, core, "cm1", "cm1", at=core.place(CORE_TRACK_SPOTS["cm1"]))
    bus_cm1 = land(canvas, bus, "cm1", "cm1")
    canvas.route([cm1, (bus_cm1[0], cm1[1]), bus_cm1], "cm1")
    cm2 = land(canvas, core, "cm2", "cm2", at="low")
    bus_cm2 = land(canvas, bus, "cm2", "cm2")
    canvas.route([cm2, (bus_cm2[0], cm2[1]), bus_cm2], "cm2")
    core_vref = land(canvas, core, "vref", "vref", at="high")
    bus_vref = land(canvas, bus, "vref", "vref")
    divider = land(canvas, vref, "vref", "vref")
    canvas.route([core_vref, (bus_vref[0], core_vref[1]), bus_vref], "vref")
    canvas.route([(bus_vref[0], core_vref[1]), (divider[0], core_vref[1]), divider], "vref")

    # decoder to test bus
    for net, level in SELECT_LEVELS.items():
        level = plan.level(level)
        start = land(canvas, decoder, net, net)
        end = land(canvas, bus, net, net)
        if net in SELECT_COLUMNS:
            column, over = plan.column(SELECT_COLUMNS[net]), plan.level(SELECT_OVER[net])
            canvas.route([start, (start[0], level), (column, level), (column, over), (end[0], over), end], net)
        else:
            canvas.route([start, (start[0], level), (end[0], level), end], net)

    # pins below the network, and t0 and t1 on to their trunks
    for net in ("inp", "inm", "t0", "t1"):
        pin = land(canvas, network, net, net)
        canvas.wire(METAL4, pin, (pin[0], WIRE / 2), net)
        pins[net] = (METAL4, box(pin[0] - WIRE / 2, 0.0, pin[0] + WIRE / 2, PIN_LENGTH))
    for net, run, trunk in (("t0", T0_RUN, t0_trunk), ("t1", T1_RUN, t1_trunk)):
        x = pins[net][1][0] + WIRE / 2
        canvas.wire(METAL5, (x, run), (trunk, run), net)
        canvas.via(METAL4, METAL5, (x, run), net)
    t0 = land(canvas, decoder, "t0", "t0")
    canvas.route([t0, (t0_trunk, t0[1])], "t0")
    canvas.wire(METAL5, (t0_trunk, T0_RUN), (t0_trunk, t0[1]), "t0")
    canvas.via(METAL4, METAL5, (t0_trunk, t0[1]), "t0")
    t1 = land(canvas, decoder, "t1", "t1")
    canvas.route([t1, (t1[0], t1_level), (t1_trunk, t1_level)], "t1")
    canvas.wire(METAL5, (t1_trunk, T1_RUN), (t1_trunk, t1_level), "t1")
    canvas.via(METAL4, METAL5, (t1_trunk, t1_level), "t1")

    # test pin
    atest = land(canvas, bus, "atest", "atest")
    canvas.route([atest, (atest[0], atest_level), (right_edge - WIRE / 2, atest_level)], "atest")
    pins["atest"] = (METAL4, box(right_edge - PIN_LENGTH, atest_level - WIRE / 2, right_edge, atest_level + WIRE / 2))

    # supplies
    supply = core_supply(canvas, core)
    canvas.wire(METAL5, (vss_trunk, POWER_WIRE / 2), (vss_trunk, vss_level), "vss", POWER_WIRE)
    canvas.wire(METAL5, (vdd_trunk, POWER_WIRE / 2), (vdd_trunk, vdd_level), "vdd", POWER_WIRE)
    for net, trunk in (("vss", vss_trunk), ("vdd", vdd_trunk)):
        pins[net] = (METAL5, box(trunk - POWER_WIRE / 2, 0.0, trunk + POWER_WIRE / 2, PIN_LENGTH))

    canvas.route([supply["vss"], (vss_trunk, supply["vss"][1])], "vss")
    canvas.via(METAL4, METAL5, (vss_trunk, supply["vss"][1]), "vss")
    bus_vss = land(canvas, bus, "vss", "vss")
    canvas.route([bus_vss, (bus_vss[0], supply["vss"][1])], "vss")
    decoder_vss = land(canvas, decoder, "vss", "vss")
    canvas.route([decoder_vss, (vss_trunk, decoder_vss[1])], "vss")
    canvas.via(METAL4, METAL5, (vss_trunk, decoder_vss[1]), "vss")
    pins_x = [point[0] for _, point, _ in network.ports["vss"]]
    network_vss = land(canvas, network, "vss", "vss", index=pins_x.index(max(pins_x)))
    canvas.route([network_vss, (vss_trunk, network_vss[1])], "vss")
    canvas.via(METAL4, METAL5, (vss_trunk, network_vss[1]), "vss")
    divider_vss = land(canvas, vref, "vss", "vss")
    canvas.route([divider_vss, (divider_vss[0], vss_level), (vss_trunk, vss_level)], "vss")
    canvas.via(METAL4, METAL5, (vss_trunk, vss_level), "vss")

    canvas.route([supply["vdd"], (supply["vdd"][0], vdd_level), (vdd_trunk, vdd_level)], "vdd")
    canvas.via(METAL4, METAL5, (vdd_trunk, vdd_level), "vdd")
    for leaf in (bus, vref):
        point = land(canvas, leaf, "vdd", "vdd")
        canvas.route([point, (point[0], vdd_level)], "vdd")
    decoder_vdd = land(canvas, decoder, "vdd", "vdd")
    canvas.route([decoder_vdd, (vdd_trunk, decoder_vdd[1])], "vdd")
    canvas.via(METAL4, METAL5, (vdd_trunk, decoder_vdd[1]), "vdd")
    return pins, ends


def build(output, lef):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    leaves = {}
    for name in LEAVES:
        leaves[name] = Leaf(name, read_leaf(ROOT / "build" / "gds" / f"{name}.gds", name, library), (0.0, 0.0))
        leaves[name].ports = leaf_ports(leaves[name])

    # place the leaves
    network = leaves["bb_network"]
    network.origin = NETWORK_ORIGIN
    (network_left, _), (network_right, network_height) = network.cell.bounding_box()
    plan = Floorplan(snap((network_left + network_right) / 2), snap(BOTTOM + network_height), snap(network_right))
    network_top = plan.top
    core = leaves["bb_ota"]
    bars = sorted(shape for _, shape in shapes_of(core.cell, METAL1) if shape[3] - shape[1] > 40)
    if len(bars) != 2:
        raise LayoutError(f"bb_ota shows {len(bars)} long Metal1 bars, not its vss and vdd bars")
    middle = (bars[0][2] + bars[1][0]) / 2
    core_bottom = core.cell.bounding_box()[0][1]
    core.origin = (snap(plan.centre + middle), snap(network_top + CHANNEL - core_bottom))
    core.rotation, core.x_reflection = 180.0, True
    leaves["bb_testbus"].origin = plan.over(TESTBUS_AT)
    decoder = leaves["bb_testdec"]
    decoder.origin, decoder.rotation = plan.over(DECODER_AT), 180.0
    vref = leaves["bb_vref"]
    vref.origin, vref.rotation = plan.over(VREF_AT), 180.0

    top = library.new_cell(TOP)
    for leaf in leaves.values():
        top.add(gdstk.Reference(leaf.cell, leaf.origin, rotation=leaf.rotation * 3.141592653589793 / 180,
                                x_reflection=leaf.x_reflection))
    canvas = Canvas(top)
    for leaf in leaves.values():
        for layer in (METAL4, METAL5):
            canvas.blocked.setdefault(layer, []).extend((leaf.place_box(shape), leaf.name) for _, shape in shapes_of(leaf.cell, layer))

    pins, ends = wires(canvas, leaves, plan)

    # outputs up to the top edge
    extents = [leaf.place_box(box(*leaf.cell.bounding_box()[0], *leaf.cell.bounding_box()[1])) for leaf in leaves.values()]
    height = snap(max(max(shape[3] for shape in extents), max(shape[3] for shapes in canvas.drawn.values() for shape, _ in shapes)) + 1.0)
    width = plan.trunk(RIGHT_EDGE)
    for net, end in ends.items():
        canvas.via(METAL4, METAL5, end, net)
        canvas.wire(METAL5, end, (end[0], height - WIRE / 2), net)
        pins[net] = (METAL5, box(end[0] - WIRE / 2, height - PIN_LENGTH, end[0] + WIRE / 2, height))

    # pins and labels
    for net in PORTS:
        if net not in pins:
            raise LayoutError(f"the port {net} has no pin")
        layer, shape = pins[net]
        top.add(gdstk.rectangle(shape[:2], shape[2:], layer=PIN[layer][0], datatype=PIN[layer][1]))
        canvas.label(layer, ((shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2), net)

    # outline and abstract
    top.add(gdstk.rectangle((0, 0), (width, height), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    directions = {"inp": "INPUT", "inm": "INPUT", "t0": "INPUT", "t1": "INPUT", "outp": "OUTPUT", "outm": "OUTPUT",
                  "atest": "INOUT", "vdd": "INOUT", "vss": "INOUT"}
    uses = {"vdd": "POWER", "vss": "GROUND", "atest": "ANALOG", "outp": "ANALOG", "outm": "ANALOG", "inp": "ANALOG",
            "inm": "ANALOG"}
    abstract = {net: (directions[net], uses.get(net, "SIGNAL"), pins[net][0], pins[net][1]) for net in PORTS}
    # Every layer is obstructed but for the pins themselves.
    obstructions = {layer: [(0.0, 0.0, width, height)] for layer in LEF_LAYERS}
    for layer, shape in pins.values():
        obstructions[layer] = subtract(obstructions[layer], shape)
    write_lef(lef, (width, height), abstract, obstructions)
    return (width, height), canvas


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the bb_channel top from its leaves' GDS.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef" / f"{TOP}.lef")
    arguments = parser.parse_args(argv)
    try:
        (width, height), canvas = build(arguments.output, arguments.lef)
    except LayoutError as error:
        print(f"bb_channel layout: ERROR: {error}", file=sys.stderr)
        return 1
    count = sum(len(shapes) for shapes in canvas.drawn.values())
    print(f"bb_channel layout: wrote {arguments.output}, {width:.2f} by {height:.2f} um, {count} top-level shapes")
    for name, (length, ohms) in canvas.paths.items():
        print(f"bb_channel layout: {name} wire {length:.2f} um, {ohms:.1f} Ohm")
    print(f"bb_channel layout: wrote {arguments.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
