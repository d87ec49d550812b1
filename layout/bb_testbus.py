"""bb_testbus layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.pcells import LayoutError, load_kit, snap, write_cell  # noqa: E402

TOP = "bb_testbus"

# device sizes, as in cells/bb_testbus.spice
LENGTH = 0.13
NMOS_WIDTH = {"vref": 12.0, "cm1": 19.0, "cm2": 19.0}
PMOS_WIDTH = 2.0
RISO_WIDTH = 0.5
RISO_LENGTH = 19.4

# layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)

# MOS PCell geometry from the device origin
FINGER = 0.81
LEFT_STRIP = (0.07, 0.23)
RIGHT_STRIP = (0.58, 0.74)
GATE = (0.34, 0.47)
GATE_CENTRE = 0.405
WELL_MARGIN = 0.31

# rppd PCell heads from the resistor origin
HEAD_CENTRE = 0.25
HEAD_INSET = 0.13
HEAD_DEPTH = 0.30

# rules
CONTACT = 0.16
VIA = 0.19
STRAP = 0.3
PIN = 1.0
GATE_PAD_POLY = 0.34
GATE_PAD_METAL = 0.36
GATE_PAD_OFFSET = 0.48

# floorplan
PITCH = 3.0
NMOS_TOP = 21.0
LINK_GAP = 2.0
BUS_Y = 21.5
INPUT_Y = 22.3
INPUT_X = -1.0
LINK_WIDENING = 0.35
RISO_X = 2.0
TIE_X = -1.6
TIE_BOTTOM = 2.0
WELL_TIE_X = 1.6
TOP_PIN_Y = 26.2

# The vref gate stands left, and the cm1 and cm2 gates side by side in one
# orientation, so the two matched columns see the same neighbours but for the
# row's ends. Inputs take each column's left strip and the bus its right strip.
COLUMNS = ("vref", "cm1", "cm2")





class Drawing:
    def __init__(self, pya, layout, cell):
        self.pya, self.layout, self.cell = pya, layout, cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(self.pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vertical(self, x, low, high):
        self.box(METAL2, x - STRAP / 2, min(low, high), x + STRAP / 2, max(low, high))

    def horizontal(self, y, low, high):
        self.box(METAL2, min(low, high), y - STRAP / 2, max(low, high), y + STRAP / 2)

    def place(self, cell, x, y):
        self.cell.insert(self.pya.DCellInstArray(cell.cell_index(), self.pya.DTrans(snap(x), snap(y))))

    def gate_contact(self, x, y, edge):
        """Contact the gate at (x, y) through a poly pad, with a Via1 to Metal2."""
        self.box(GATPOLY, x + GATE[0], min(y, edge), x + GATE[1], max(y, edge))
        self.square(GATPOLY, x + GATE_CENTRE, y, GATE_PAD_POLY)
        self.square(CONT, x + GATE_CENTRE, y, CONTACT)
        self.square(METAL1, x + GATE_CENTRE, y, GATE_PAD_METAL)
        self.square(VIA1, x + GATE_CENTRE, y, VIA)

    def pin(self, name, x, bottom):
        self.box(METAL2, x - PIN / 2, bottom, x + PIN / 2, bottom + PIN)
        index = self.layout.layer(*METAL2_TEXT)
        self.cell.shapes(index).insert(self.pya.DText(name, snap(x), snap(bottom + PIN / 2)))


def build(output):
    pya = load_kit()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    drawing = Drawing(pya, layout, top)

    # create each PCell once
    # A PCell that fails only prints its traceback and leaves an empty cell, so check for one.
    def pcell(name, **parameters):
        values = {key: value if isinstance(value, str) else f"{value}u" for key, value in parameters.items()}
        cell = layout.create_cell(name, "SG13_dev", values)
        if cell is None:
            raise LayoutError(f"the SG13_dev library has no {name} PCell")
        if cell.bbox().empty():
            raise LayoutError(f"the {name} PCell drew nothing for {values}")
        return cell

    nmos = {width: pcell("nmos", w=width, l=LENGTH, ng="1") for width in sorted(set(NMOS_WIDTH.values()))}
    pmos = pcell("pmos", w=PMOS_WIDTH, l=LENGTH, ng="1")
    riso = pcell("rppd", w=RISO_WIDTH, l=RISO_LENGTH, b="0")
    tie = pcell("ptap1", w=1.0, l=snap(NMOS_TOP - TIE_BOTTOM))
    well_tie = pcell("ntap1", w=1.0, l=PMOS_WIDTH)

    pmos_y = NMOS_TOP + LINK_GAP
    gate_high = snap(pmos_y + PMOS_WIDTH + GATE_PAD_OFFSET)
    bus_xs = []
    for index, name in enumerate(COLUMNS):
        x = snap(index * PITCH)
        width = NMOS_WIDTH[name]
        nmos_y = snap(NMOS_TOP - width)

        # Place the pair unrotated, every n device's top on one line, so each
        # column's link to the bus is equally short.
        drawing.place(nmos[width], x, nmos_y)
        drawing.place(pmos, x, pmos_y)

        # contact the n gate below and the p gate above
        gate_low = snap(nmos_y - GATE_PAD_OFFSET)
        drawing.gate_contact(x, gate_low, nmos_y)
        drawing.gate_contact(x, gate_high, pmos_y + PMOS_WIDTH)
        drawing.vertical(x + GATE_CENTRE, gate_low + STRAP / 2, PIN)
        drawing.pin(f"sel_{name}", x + GATE_CENTRE, 0.0)
        drawing.vertical(x + GATE_CENTRE, gate_high - STRAP / 2, TOP_PIN_Y + PIN / 2)
        drawing.pin(f"sel_{name}_n", x + GATE_CENTRE, TOP_PIN_Y)

        # join the n and p strips, widened for the vias
        drawing.box(METAL1, x + LEFT_STRIP[1] - LINK_WIDENING, NMOS_TOP, x + LEFT_STRIP[1], pmos_y)
        drawing.box(METAL1, x + RIGHT_STRIP[0], NMOS_TOP, x + RIGHT_STRIP[0] + LINK_WIDENING, pmos_y)
        input_x = snap(x + LEFT_STRIP[1] - LINK_WIDENING / 2)
        bus_x = snap(x + RIGHT_STRIP[0] + LINK_WIDENING / 2)
        bus_xs.append(bus_x)

        # run the input out left of the column and up to its pin
        drawing.square(VIA1, input_x, INPUT_Y, VIA)
        drawing.horizontal(INPUT_Y, input_x + STRAP / 2, x + INPUT_X - STRAP / 2)
        drawing.vertical(x + INPUT_X, INPUT_Y - STRAP / 2, TOP_PIN_Y + PIN / 2)
        drawing.pin(name, x + INPUT_X, TOP_PIN_Y)
        drawing.square(VIA1, bus_x, BUS_Y, VIA)
    print(f"{TOP} layout: {len(COLUMNS)} gate columns at a {PITCH} um pitch, " +
          ", ".join(f"{name} n {NMOS_WIDTH[name]} um, p {PMOS_WIDTH} um" for name in COLUMNS))

    # join the bus along the link gap
    drawing.horizontal(BUS_Y, bus_xs[0] - STRAP / 2, bus_xs[-1] + STRAP / 2)

    # hang the isolation resistor off the bus end, beside the cm2 column
    last = snap((len(COLUMNS) - 1) * PITCH)
    riso_x = snap(last + RISO_X)
    riso_y = snap(BUS_Y - HEAD_INSET - HEAD_DEPTH / 2 - RISO_LENGTH)
    drawing.place(riso, riso_x, riso_y)
    drawing.box(METAL1, last + RIGHT_STRIP[0], BUS_Y - HEAD_DEPTH / 2, riso_x + HEAD_CENTRE, BUS_Y + HEAD_DEPTH / 2)
    atest_x = snap(riso_x + HEAD_CENTRE)
    atest_y = snap(riso_y - HEAD_INSET - HEAD_DEPTH / 2)
    drawing.square(VIA1, atest_x, atest_y, VIA)
    drawing.vertical(atest_x, atest_y + STRAP / 2, PIN)
    drawing.pin("atest", atest_x, 0.0)

    # tie the substrate left of the n devices, within the LU.b reach of all three
    drawing.place(tie, TIE_X, TIE_BOTTOM)
    vss_x = snap(TIE_X + 0.5)
    vss_y = snap(TIE_BOTTOM + 0.5)
    drawing.square(VIA1, vss_x, vss_y, VIA)
    drawing.vertical(vss_x, vss_y + STRAP / 2, PIN)
    drawing.pin("vss", vss_x, 0.0)

    # draw one well over the p devices and its tie on vdd
    well_tie_x = snap(last + WELL_TIE_X)
    drawing.place(well_tie, well_tie_x, pmos_y)
    drawing.box(NWELL, -WELL_MARGIN, pmos_y - WELL_MARGIN, well_tie_x + 1.0 + WELL_MARGIN,
                pmos_y + PMOS_WIDTH + WELL_MARGIN)
    vdd_x = snap(well_tie_x + 0.5)
    vdd_y = snap(pmos_y + PMOS_WIDTH / 2)
    drawing.square(VIA1, vdd_x, vdd_y, VIA)
    drawing.vertical(vdd_x, vdd_y - STRAP / 2, TOP_PIN_Y + PIN / 2)
    drawing.pin("vdd", vdd_x, TOP_PIN_Y)

    write_cell(pya, layout, top, output, METAL2_TEXT)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bb_testbus.gds"
    try:
        build(output)
    except (LayoutError, OSError) as error:
        print(f"{TOP} layout: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
