"""bb_network passives layout"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.pcells import LayoutError, load_kit, snap  # noqa: E402

CELL = "bb_network"
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "bb_network.spice"

# layers
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}
BOUNDARY = (189, 4)
STACK = (METAL1, METAL2, METAL3, METAL4, METAL5)
CUTS = (VIA1, VIA2, VIA3, VIA4)

# cuts and pads
VIA = 0.19
PAD = 0.4
END = 0.15
WIRE = 0.4
PIN = 1.2
ISLAND = 1.0
TOPVIA = 0.42
TAB = 2.0
TAB_OVERLAP = 0.5

# cell, with room under the array for the pull-downs and above it for the tracks
RING = 1.0
RING_METAL = (0.06, 1.0)
ARRAY_HEIGHT = 107.2

# resistor array: the pads of the kit's rppd lie 0.43 to 0.13 um below its body and as far above it
UNIT = {"w": "0.5u", "l": "98.2u", "b": "0"}
UNIT_WIDTH = 0.5
PAD_LOW = (-0.43, -0.13)
PAD_HIGH = (98.33, 98.63)
PAD_METAL = 0.46
ARRAY_Y = 4.2
PITCH = 2.0
ARRAY_GAP = 5.3

# tracks below the array, and above it from the cell's top edge
LOW_TRACKS = {"rf_p": 3.1, "rf_m": 2.4}
HIGH_TRACKS = {"outm": 3.7, "outp": 3.7, "im": 3.0, "ip": 2.3}
PIN_VIA_Y = 1.6

# capacitors, by the lower left corner of the MIM, from the lower left corner CORNER of the left half: Cload low by the
# array, Cf above it with their inner edges aligned, at least CF_GAP apart, and Cin above Cload at the cell's outer
# edge, at least CIN_CF_GAP from Cf
CORNER = (0.7, 0.7)
CF_GAP = 7.2
TOP_MARGIN = 0.8

# Cin stands CIN_GAP above Cload, so that their Metal5 bottom plates, 0.6 um beyond each MIM, meet; the MIMs are 0.6 um
# apart at least (MIM.b) and the Cin and Cf top plates, joined by a TopMetal1 bridge, leave a notch of at least 1.64 um
# (TM1.b) between them
CIN_GAP = 1.2
CIN_CF_GAP = 2.4
CIN_VSS_PITCH = 10.0
CIN_VSS_FIRST = 3.0

# the kit's cmim draws its TopMetal1 this far inside the MIM
CLOAD_INSET = 0.24
CF_INSET = 0.5

# connections beside the capacitors, from the array's left edge, the Cload top edge and the cell's top edge
PLATE_STACK_GAP = 5.0
CF_ISLAND_GAP = 3.2
OUTPUT_LINE_GAP = 1.2
CLOAD_ISLAND_DROP = 2.7
CLOAD_VSS_PITCH = 10.0
CLOAD_VSS_FIRST = 4.0
VSS_PIN_X = 1.6

# pull-downs: both pads of the kit's rhigh with b=7 lie below its body
PULL_DOWN = {"w": "0.5u", "l": "42u", "b": "7"}
PULL_DOWN_BACK = 6.7
PULL_DOWN_Y = 4.2
PULL_DOWN_WIDTH = 5.26
PULL_DOWN_PADS = ((0.25, -0.28), (5.01, -0.32))

# left half of the array, from the end inwards, with the nets at its top and bottom pads
LEFT_UNITS = (
    ("XRdum_left", "vss", "vss"),
    ("XRf_p1", "outm", "rf_p"),
    ("XRf_m2", "im", "rf_m"),
    ("XRin_p", "ip", "inp"),
)
MIRROR_NET = {"outm": "outp", "outp": "outm", "ip": "im", "im": "ip", "rf_p": "rf_m", "rf_m": "rf_p",
              "inp": "inm", "inm": "inp", "t0": "t1", "t1": "t0"}



@dataclass
class Plan:
    """The cell's outline and the places that follow the capacitor sizes of the schematic."""
    load_side: float
    feedback_side: float
    input_side: float

    @property
    def inner_edge(self):
        # Cload and Cf end here, ARRAY_GAP from the array; Cin and Cf side by side above Cload may reach further
        return CORNER[0] + max(self.load_side, self.input_side + CIN_CF_GAP + self.feedback_side)

    @property
    def array_x(self):
        return self.inner_edge + ARRAY_GAP

    @property
    def width(self):
        return 2 * self.array_x + 7 * PITCH + UNIT_WIDTH

    @property
    def height(self):
        above_load = max(CF_GAP + self.feedback_side, CIN_GAP + self.input_side)
        return max(ARRAY_HEIGHT, CORNER[1] + self.load_side + above_load + TOP_MARGIN)

    @property
    def load_at(self):
        return self.inner_edge - self.load_side, CORNER[1]

    @property
    def feedback_at(self):
        # Cf keeps to the top edge, under the output and summing tracks that its plates reach
        return self.inner_edge - self.feedback_side, self.height - TOP_MARGIN - self.feedback_side

    @property
    def input_at(self):
        # Cin sits on Cload at the outer edge, its bottom plate on Cload's grounded one
        return CORNER[0], CORNER[1] + self.load_side + CIN_GAP

    def track_y(self, net):
        if net in LOW_TRACKS:
            return LOW_TRACKS[net]
        if net in HIGH_TRACKS:
            return snap(self.height - HIGH_TRACKS[net])
        return PIN_VIA_Y

    def unit_x(self, position):
        return self.array_x + position * PITCH + UNIT_WIDTH / 2


PAIRS = ("XCload", "XCf", "XCin")


def read_plan(path):
    """Load, feedback and input capacitor sides (um) from the schematic, each pair square and equal."""
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    names = [f"{pair}_{side}" for pair in PAIRS for side in "pm"]
    sides = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].lower() not in [name.lower() for name in names]:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w, l = float(values["w"]) * 1e6, float(values["l"]) * 1e6
        except (KeyError, ValueError):
            raise LayoutError(f"{path}: {words[0]} gives no w and l in metres") from None
        if abs(w - l) > 1e-6:
            raise LayoutError(f"{path}: {words[0]} is {w:g} by {l:g} um, not square")
        if words[0].lower() in sides:
            raise LayoutError(f"{path} gives {words[0]} twice")
        sides[words[0].lower()] = round(w, 3)
    missing = [name for name in names if name.lower() not in sides]
    if missing:
        raise LayoutError(f"{path} lacks {', '.join(missing)}")
    for pair in PAIRS:
        if sides[f"{pair.lower()}_p"] != sides[f"{pair.lower()}_m"]:
            raise LayoutError(f"{path}: the p and m capacitors {pair}_p and {pair}_m differ in size")
    return Plan(sides["xcload_p"], sides["xcf_p"], sides["xcin_p"])




class Sheet:
    """The top cell, drawn in um, with the right half as the mirror image of the left."""

    def __init__(self, pya, plan):
        self.pya = pya
        self.plan = plan
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.mirrored = False
        self.variants = {}

    def x(self, value):
        return snap(self.plan.width - value) if self.mirrored else snap(value)

    def net(self, name):
        return MIRROR_NET.get(name, name) if self.mirrored else name

    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((self.x(x0), self.x(x1)))
        shape = self.pya.DBox(left, snap(min(y0, y1)), right, snap(max(y0, y1)))
        self.top.shapes(self.layer(layer)).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vertical(self, layer, x, y0, y1, width=WIRE):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, layer, y, x0, x1, width=WIRE):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def stack(self, low, high, x, y):
        """Vias from one metal up to another, each metal between padded."""
        for index in range(STACK.index(low), STACK.index(high)):
            self.square(CUTS[index], x, y, VIA)
            for metal in STACK[index:index + 2]:
                if metal != METAL5:
                    self.square(metal, x, y, PAD)

    def top_plate(self, x, y, tab_from):
        """A TopMetal1 tab from a MIM's top plate to a Metal5 island, and down to Metal3."""
        self.square(METAL5, x, y, ISLAND)
        self.square(TOPVIA1, x, y, TOPVIA)
        self.box(TOPMETAL1, tab_from, y - TAB / 2, x + TOPVIA / 2 + TAB_OVERLAP, y + TAB / 2)
        self.stack(METAL3, METAL5, x, y)

    def variant(self, device, parameters):
        """The kit PCell's cell for these parameters, made once."""
        key = (device, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(device, "SG13_dev", parameters)
            if self.variants[key] is None:
                raise LayoutError(f"the kit's library SG13_dev has no PCell {device}")
        return self.variants[key]

    def plate_inset(self, side):
        """How far inside the MIM the kit's cmim of this side draws its TopMetal1 top plate."""
        cell = self.variant("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
        plate = cell.dbbox_per_layer(self.layer(TOPMETAL1))
        if plate.empty():
            raise LayoutError(f"the kit's cmim of {side:g} um draws no TopMetal1")
        return round(plate.left, 3)

    def place(self, device, parameters, x, y, width, reflect=False):
        """A kit PCell by its lower left corner, on the right either reflected or moved to the mirrored spot."""
        cell = self.variant(device, parameters)
        if self.mirrored and reflect:
            trans = self.pya.DCplxTrans(1, 180, True, self.x(x), snap(y))
        elif self.mirrored:
            trans = self.pya.DCplxTrans(1, 0, False, self.x(x + width), snap(y))
        else:
            trans = self.pya.DCplxTrans(1, 0, False, snap(x), snap(y))
        self.top.insert(self.pya.DCellInstArray(cell.cell_index(), trans))

    def pin(self, layer, name, x, y0, y1):
        """A port's pin at the cell's edge and its label."""
        self.box(layer, x - PIN / 2, y0, x + PIN / 2, y1)
        text = self.pya.DText(self.net(name), self.pya.DTrans(self.x(x), snap((y0 + y1) / 2)))
        self.top.shapes(self.layer(TEXT[layer])).insert(text)


def draw_ring(sheet):
    width, height = sheet.plan.width, sheet.plan.height

    # tie the substrate all round, so that every resistor body sits on vss
    strip = {"w": f"{width - 0.06:.3f}u", "l": f"{RING}u"}
    sheet.place("ptap1", strip, 0.03, 0.03, width - 0.06)
    sheet.place("ptap1", strip, 0.03, height - RING - 0.03, width - 0.06)

    # Leave 0.5 um between the strips at the corners, because abutting strips bring their contacts too close.
    inner = RING + 0.5
    side = {"w": f"{RING}u", "l": f"{height - 2 * inner - 0.06:.3f}u"}
    for mirrored in (False, True):
        sheet.mirrored = mirrored
        sheet.place("ptap1", side, 0.03, inner + 0.03, RING)
    sheet.mirrored = False

    # close the Metal1 ring over the gaps at the corners
    low, high = RING_METAL
    sheet.box(METAL1, low, low, width - low, high)
    sheet.box(METAL1, low, height - high, width - low, height - low)
    sheet.box(METAL1, low, low, high, height - low)
    sheet.box(METAL1, width - high, low, width - low, height - low)


def draw_unit(sheet, position, high_net, low_net):
    plan = sheet.plan
    x = plan.unit_x(position)
    sheet.place("rppd", UNIT, plan.array_x + position * PITCH, ARRAY_Y, UNIT_WIDTH)
    ring_end = {PAD_HIGH: plan.height - RING_METAL[1], PAD_LOW: RING_METAL[1]}
    for net, pad, pad_y, outward in ((high_net, PAD_HIGH, ARRAY_Y + PAD_HIGH[0], 1),
                                     (low_net, PAD_LOW, ARRAY_Y + PAD_LOW[1], -1)):
        if net == "vss":
            sheet.vertical(METAL1, x, pad_y, ring_end[pad], PAD_METAL)
            continue
        track_y = plan.track_y(sheet.net(net))
        sheet.vertical(METAL1, x, pad_y, track_y + outward * END, PAD_METAL)
        sheet.stack(METAL1, METAL2, x, track_y)


def draw_half(sheet):
    plan = sheet.plan
    height, load, feedback = plan.height, plan.load_side, plan.feedback_side
    load_at, feedback_at = plan.load_at, plan.feedback_at
    output_line_x = plan.array_x - OUTPUT_LINE_GAP
    island_x = plan.array_x - CF_ISLAND_GAP

    # array units, one orientation, each the mirror image of its partner on the other side
    for position, (_, high_net, low_net) in enumerate(LEFT_UNITS):
        draw_unit(sheet, position, high_net, low_net)

    # Cload_m below Cf_p, because both hold outm; Cload_p and Cf_m likewise on the right
    sheet.place("cmim", {"w": f"{load:g}u", "l": f"{load:g}u"}, *load_at, load, reflect=True)
    sheet.place("cmim", {"w": f"{feedback:g}u", "l": f"{feedback:g}u"}, *feedback_at, feedback, reflect=True)

    # drop the Cload bottom plate to the ring
    x = load_at[0] + CLOAD_VSS_FIRST - CORNER[0]
    while x < load_at[0] + load - 2 * CLOAD_VSS_FIRST:
        sheet.stack(METAL1, METAL5, x, sum(RING_METAL) / 2)
        x += CLOAD_VSS_PITCH

    draw_input_capacitor(sheet)

    # take the Cf bottom plate to the output track
    stack_x, track_y = plan.array_x - PLATE_STACK_GAP, plan.track_y("outm")
    sheet.stack(METAL2, METAL5, stack_x, track_y)
    sheet.horizontal(METAL2, track_y, stack_x - PAD / 2, plan.unit_x(1) + PAD / 2)
    sheet.stack(METAL2, METAL3, output_line_x, track_y)

    # run the output line from the Cload top plate up to the pin
    cload_tab = load_at[0] + load - CLOAD_INSET - TAB_OVERLAP
    island_y = load_at[1] + load - CLOAD_ISLAND_DROP
    sheet.top_plate(output_line_x, island_y, cload_tab)
    sheet.vertical(METAL3, output_line_x, island_y - PAD / 2, height - 0.05)
    sheet.pin(METAL3, "outm", output_line_x, height - 0.05 - PIN, height - 0.05)

    # take the Cf top plate to the summing node track
    summing_y = plan.track_y(sheet.net("ip"))
    cf_tab = feedback_at[0] + feedback - CF_INSET - TAB_OVERLAP
    sheet.top_plate(island_x, summing_y, cf_tab)
    sheet.stack(METAL2, METAL3, island_x, summing_y)

    # bring the input out below Rin and the summing node above it
    x = plan.unit_x(3)
    sheet.vertical(METAL2, x, PIN_VIA_Y + END, 0.05, PIN)
    sheet.pin(METAL2, "inp", x, 0.05, 0.05 + PIN)
    sheet.stack(METAL2, METAL3, x, summing_y)
    sheet.vertical(METAL3, x, summing_y - PAD / 2, height - 0.05)
    sheet.pin(METAL3, "ip", x, height - 0.05 - PIN, height - 0.05)

    # pull-down under the grounded Cload plate, one pad to the pin and the other to the ring
    x, y = load_at[0] + load - PULL_DOWN_BACK, PULL_DOWN_Y
    sheet.place("rhigh", PULL_DOWN, x, y, PULL_DOWN_WIDTH, reflect=True)
    (pin_dx, pin_dy), (ring_dx, ring_dy) = PULL_DOWN_PADS
    sheet.vertical(METAL1, x + pin_dx, y + pin_dy, PIN_VIA_Y - END, PAD_METAL)
    sheet.stack(METAL1, METAL2, x + pin_dx, PIN_VIA_Y)
    sheet.vertical(METAL2, x + pin_dx, PIN_VIA_Y + END, 0.05, PIN)
    sheet.pin(METAL2, "t0", x + pin_dx, 0.05, 0.05 + PIN)
    sheet.vertical(METAL1, x + ring_dx, y + ring_dy, RING_METAL[1], PAD_METAL)

    # vss pin on the ring
    sheet.stack(METAL1, METAL2, VSS_PIN_X, sum(RING_METAL) / 2)
    sheet.pin(METAL2, "vss", VSS_PIN_X, 0.05, 0.05 + PIN)


def draw_input_capacitor(sheet):
    """Cin on Cload at the outer edge: its bottom plate joins Cload's and drops to the ring, its top plate joins Cf's."""
    plan = sheet.plan
    side, (x, y) = plan.input_side, plan.input_at
    load_x, load_y = plan.load_at
    sheet.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y, side, reflect=True)

    # Metal5 across the gap between the two MIMs, where the plates face each other
    left, right = max(x, load_x), min(x + side, load_x + plan.load_side)
    if right - left < 2 * ISLAND:
        raise LayoutError(f"Cin and Cload overlap by only {right - left:g} um, too little to join their bottom plates")
    sheet.box(METAL5, left, load_y + plan.load_side, right, y)

    # drop the bottom plate to the ring at the outer edge as well
    ring_x, level = sum(RING_METAL) / 2, y + CIN_VSS_FIRST
    while level < y + side - CIN_VSS_FIRST:
        sheet.stack(METAL1, METAL5, ring_x, level)
        level += CIN_VSS_PITCH

    # join the top plate to Cf's, the summing node, with a TopMetal1 bridge across the gap where both plates stand
    feedback_x, feedback_y = plan.feedback_at
    input_inset, feedback_inset = sheet.plate_inset(side), sheet.plate_inset(plan.feedback_side)
    low = max(y + input_inset, feedback_y + feedback_inset)
    high = min(y + side - input_inset, feedback_y + plan.feedback_side - feedback_inset)
    if high - low < TAB:
        raise LayoutError(f"the Cin and Cf top plates share only {high - low:g} um of height, too little for the bridge")
    middle = (low + high) / 2
    sheet.box(TOPMETAL1, x + side - input_inset - TAB_OVERLAP, middle - TAB / 2,
              feedback_x + feedback_inset + TAB_OVERLAP, middle + TAB / 2)


def draw_tracks(sheet):
    plan = sheet.plan
    island_x = plan.array_x - CF_ISLAND_GAP

    # The two nets of a pair overlap along the array, so each takes its own track.
    spans = {
        "ip": (island_x, plan.unit_x(5)),
        "im": (plan.unit_x(2), plan.width - island_x),
        "rf_p": (plan.unit_x(1), plan.unit_x(5)),
        "rf_m": (plan.unit_x(2), plan.unit_x(6)),
    }
    for net, (start, end) in spans.items():
        sheet.horizontal(METAL2, plan.track_y(net), start - PAD / 2, end + PAD / 2)


def build(output, schematic=SCHEMATIC):
    plan = read_plan(Path(schematic))
    pya = load_kit()
    sheet = Sheet(pya, plan)
    print(f"{CELL} layout: Cload {plan.load_side:g} um, Cf {plan.feedback_side:g} um and Cin {plan.input_side:g} um "
          f"square, from {schematic}")
    print(f"{CELL} layout: {plan.width:g} um by {plan.height:g} um")

    draw_ring(sheet)
    order = [name for name, _, _ in LEFT_UNITS]
    print(f"{CELL} layout: array {' '.join(order)} and its mirror image")
    for mirrored in (False, True):
        sheet.mirrored = mirrored
        draw_half(sheet)
        print(f"{CELL} layout: drew the {'right' if mirrored else 'left'} half")
    sheet.mirrored = False
    draw_tracks(sheet)
    sheet.box(BOUNDARY, 0, 0, plan.width, plan.height)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    sheet.layout.write(str(output), options)
    print(f"{CELL} layout: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw bb_network from the kit's PCells.")
    parser.add_argument("output", nargs="?", default=f"build/gds/{CELL}.gds")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.output)
    except (LayoutError, OSError) as error:
        print(f"{CELL} layout: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
