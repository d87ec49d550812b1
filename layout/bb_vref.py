"""bb_vref divider layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.pcells import LayoutError, load_kit, snap, write_cell  # noqa: E402

TOP = "bb_vref"

# segment size, as in cells/bb_vref.spice
WIDTH = 0.5
LENGTH = 78.51

# layers
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)

# rppd PCell heads from the segment origin
HEAD_LEFT = 0.02
HEAD_RIGHT = 0.48
HEAD_INSET = 0.13
HEAD_DEPTH = 0.30
SALBLOCK_LEFT = -0.2
SALBLOCK_RIGHT = 0.7

# rules
VIA = 0.19
STRAP = 0.3
PIN = 1.0

# floorplan
PITCH = 1.4
SEGMENT_Y = 2.5
TIE_HEIGHT = 1.0

# Segments from left to right. The two units split into halves in the common
# centroid order D T B B T D, so both units share the centre of the row and a
# gradient across it moves both alike. Every segment keeps one orientation.
ORDER = ("dummy", "top_a", "bottom_a", "bottom_b", "top_b", "dummy")





class Drawing:
    def __init__(self, pya, layout, cell):
        self.pya, self.layout, self.cell = pya, layout, cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(self.pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def via(self, x, y):
        half = VIA / 2
        self.box(VIA1, x - half, y - half, x + half, y + half)

    def pin(self, name, x):
        self.box(METAL2, x - PIN / 2, 0.0, x + PIN / 2, PIN)
        index = self.layout.layer(*METAL2_TEXT)
        self.cell.shapes(index).insert(self.pya.DText(name, snap(x), PIN / 2))


def build(output):
    pya = load_kit()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    drawing = Drawing(pya, layout, top)

    # create each PCell once
    segment = layout.create_cell("rppd", "SG13_dev", {"w": f"{WIDTH}u", "l": f"{LENGTH}u", "b": "0"})
    row_left = SALBLOCK_LEFT
    row_right = (len(ORDER) - 1) * PITCH + SALBLOCK_RIGHT
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(row_right - row_left)}u", "l": f"{TIE_HEIGHT}u"})
    if segment is None or tie is None:
        raise LayoutError("the SG13_dev library has no rppd or ptap1 PCell")

    # A PCell that fails only prints its traceback and leaves an empty cell.
    for cell in (segment, tie):
        if cell.bbox().empty():
            raise LayoutError(f"the {cell.name} PCell drew nothing")

    # place the segments, all unrotated
    columns = {}
    for index, name in enumerate(ORDER):
        x = snap(index * PITCH)
        top.insert(pya.DCellInstArray(segment.cell_index(), pya.DTrans(x, SEGMENT_Y)))
        columns.setdefault(name, []).append(x)
    print(f"{TOP} layout: {len(ORDER)} rppd segments of {WIDTH} x {LENGTH} um, order {' '.join(ORDER)}")

    # place the substrate tie along the bottom
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(row_left, 0.0)))
    tie_metal = TIE_HEIGHT / 2

    low_head = (SEGMENT_Y - HEAD_INSET - HEAD_DEPTH, SEGMENT_Y - HEAD_INSET)
    high_head = (SEGMENT_Y + LENGTH + HEAD_INSET, SEGMENT_Y + LENGTH + HEAD_INSET + HEAD_DEPTH)
    low_y = snap(sum(low_head) / 2)
    high_y = snap(sum(high_head) / 2)

    def centre(x):
        return snap(x + (HEAD_LEFT + HEAD_RIGHT) / 2)

    # short the dummies over their bodies
    for x in columns["dummy"]:
        drawing.box(METAL1, x + HEAD_LEFT, low_head[0], x + HEAD_RIGHT, high_head[1])

    # tie the dummies and the bottom unit's low end to the substrate tie
    for x in columns["dummy"] + columns["bottom_b"]:
        drawing.box(METAL1, x + HEAD_LEFT, tie_metal, x + HEAD_RIGHT, low_head[1])

    # join the bottom unit's halves at the top on Metal1
    (bottom_a,), (bottom_b,) = columns["bottom_a"], columns["bottom_b"]
    drawing.box(METAL1, bottom_a + HEAD_LEFT, high_head[0], bottom_b + HEAD_RIGHT, high_head[1])

    # join the top unit's halves at the top on Metal2, over the bottom unit
    (top_a,), (top_b,) = columns["top_a"], columns["top_b"]
    for x in (top_a, top_b):
        drawing.via(centre(x), high_y)
    drawing.box(METAL2, centre(top_a) - STRAP / 2, high_y - STRAP / 2, centre(top_b) + STRAP / 2, high_y + STRAP / 2)

    # join vref from the top unit's low end to the bottom unit's low end
    for x in (bottom_a, top_b):
        drawing.via(centre(x), low_y)
    drawing.box(METAL2, centre(bottom_a) - STRAP / 2, low_y - STRAP / 2, centre(top_b) + STRAP / 2, low_y + STRAP / 2)

    # run vref and vdd down to their pins
    vref_x = centre(bottom_b)
    drawing.box(METAL2, vref_x - STRAP / 2, PIN / 2, vref_x + STRAP / 2, low_y)
    drawing.pin("vref", vref_x)
    vdd_x = centre(top_a)
    drawing.via(vdd_x, low_y)
    drawing.box(METAL2, vdd_x - STRAP / 2, PIN / 2, vdd_x + STRAP / 2, low_y + STRAP / 2)
    drawing.pin("vdd", vdd_x)

    # put the vss pin on the substrate tie
    vss_x = centre(columns["dummy"][-1])
    drawing.via(vss_x, tie_metal)
    drawing.pin("vss", vss_x)

    write_cell(pya, layout, top, output, METAL2_TEXT)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bb_vref.gds"
    try:
        build(output)
    except (LayoutError, OSError) as error:
        print(f"{TOP} layout: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
