"""bb_ota core layout"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_GDS = KIT / "gds/sg13g2_stdcell.gds"
KIT_SPICE = KIT / "spice/sg13g2_stdcell.spice"
STAGE_FILES = ("cells/bb_stage1.spice", "cells/bb_stage2.spice", "cells/bb_ota.spice")
TOP = "bb_ota"

# layers
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)

# kit rows
GRID = 0.005
SITE = 0.48
ROW_HEIGHT = 3.78
RAIL_HALF = 0.22
FILLERS = ("sg13g2_fill_2", "sg13g2_fill_1")

# vias and straps
VIA = 0.19
VIA_SPACE = 0.22
SIDE_ENCLOSURE = 0.005
WIRE = round(VIA + 2 * SIDE_ENCLOSURE, 3)
END_ENCLOSURE = 0.05
M1_ENCLOSURE = 0.01
MIN_AREA = 0.144
MIN_SPACE = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21}

# Each row has six M3 tracks. The outer ones stay 0.5 um from the rails, so a
# strap down to a track keeps the Metal2 space from a dummy's strap that ends on
# the rail from either side. None sits between 1.5 and 2.0 um, where the kit
# cells' A pins take their Via1. A net that two rows hold on their facing outer
# tracks runs over the rail between them instead, 0.98 um from the next track.
TRACKS = (0.5, 0.98, 1.46, 2.32, 2.8, 3.28)

# The two nets of a pair take tracks 0 and 5, or 2 and 3, never neighbours.
# A net without its partner in the row takes a middle track first.
PAIR_SLOTS = ((0, 5), (2, 3), (1, 4))
SINGLE_SLOTS = (2, 3, 1, 4, 0, 5)

# Spines stand two Metal2 pitches apart, the halves on either side of the rows.
SPINE_PITCH = 0.96
BAR_WIDTH = 0.6

# LU.b: every N+ area outside a well lies within 20 um of a substrate tie
TIE_REACH = 20.0

# M1.e, M1.f, M2.e, M2.f, M3.e, M3.f: the space beside a wide line over a long run
WIDE_RULES = {
    METAL1: ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6)),
    METAL2: ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6)),
    METAL3: ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6)),
}

PAIRS_PER_ROW = 8
MATCHED = (("i1", "i1b"), ("i6", "i6b"), ("i2", "i2b"))
POSITION = re.compile(r"^x(i1b|i1|i6b|i6|i2b|i2|i3|i4|i5|i7|dum)_\w+$", re.IGNORECASE)
ESTIMATOR_ORDER = ("i3", "i4", "i5", "i7")


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def space(layer, width, run):
    """Least space beside a line of this width over this parallel run."""
    needed = MIN_SPACE[layer]
    for wide, long, rule in WIDE_RULES[layer]:
        if width > wide and run > long:
            needed = max(needed, rule)
    return needed


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the texts."""
    found = {}
    for source, text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current:
                plain = [word for word in words if "=" not in word]
                if words[0][0].lower() != "x":
                    raise LayoutError(f"{source}: {words[0]} in {current} is no kit-cell instance, so it cannot be drawn")
                if len(plain) != len(words):
                    raise LayoutError(f"{source}: {words[0]} carries parameters, which a kit-cell reference cannot take")
                found[current][1].append((plain[0], [node.lower() for node in plain[1:-1]], plain[-1].lower()))
    return found


def kit_ports(text):
    return {words[1].lower(): [port.lower() for port in words[2:]]
            for words in (line.split() for line in logical_lines(text)) if words[0].lower() == ".subckt"}


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    position: str = ""


def core_instances(subckts, ports_of):
    """Every kit-cell instance of bb_ota with its pins on bb_ota's nets, by stage."""
    if TOP not in subckts:
        raise LayoutError(f"no subcircuit {TOP} in {', '.join(STAGE_FILES)}")
    top_ports, body = subckts[TOP]
    stages = {}
    for name, nodes, model in body:
        if model not in subckts:
            raise LayoutError(f"{TOP}: {name} instantiates {model}, which is no stage of the core")
        ports, lines = subckts[model]
        if len(nodes) != len(ports):
            raise LayoutError(f"{TOP}: {name} connects {len(nodes)} nets to the {len(ports)} ports of {model}")
        nets = dict(zip(ports, nodes))
        placed = []
        for instance, inner, cell in lines:
            if cell not in ports_of:
                raise LayoutError(f"{model}: {instance} is a {cell}, not a cell of the kit's library")
            if len(inner) != len(ports_of[cell]):
                raise LayoutError(f"{model}: {instance} connects {len(inner)} nets to {cell}, which has {len(ports_of[cell])} pins")
            match = POSITION.match(instance)
            if not match:
                raise LayoutError(f"{model}: {instance} names no position (XI1_, XI1B_, ... XI7_, XDUM_), so it has no place")
            pins = {pin: nets.get(net, f"{name.lower()}_{net}") for pin, net in zip(ports_of[cell], inner)}
            placed.append(Instance(f"{name}/{instance}", cell, pins, match[1].lower()))
        stages[name] = placed
    return top_ports, stages


# row plan

@dataclass
class Row:
    stage: str
    kind: str
    cells: list = field(default_factory=list)

    def width(self, widths):
        return sum(widths[instance.cell] for instance in self.cells)


def take(groups, position):
    return groups.pop(position, [])


def matched_rows(stage, groups, first, second, dummies):
    """Rows that interdigitate two matched positions instance by instance, a dummy at each end."""
    left, right = take(groups, first), take(groups, second)
    if len(left) != len(right):
        raise LayoutError(f"{stage}: {first.upper()} has {len(left)} instances and {second.upper()} {len(right)}, so they cannot be interdigitated")
    if not left:
        raise LayoutError(f"{stage}: no instance in position {first.upper()}")
    count = math.ceil(len(left) / PAIRS_PER_ROW)
    rows, start = [], 0
    for index in range(count):
        pairs = len(left) // count + (1 if index < len(left) % count else 0)
        row = Row(stage, f"{first}/{second}")

        # Start every other row with the second position, so each pair shares its centroid.
        for pair in range(start, start + pairs):
            row.cells += [left[pair], right[pair]] if index % 2 == 0 else [right[pair], left[pair]]
        start += pairs

        if len(dummies) < 2:
            raise LayoutError(f"{stage}: the row of {first.upper()}/{second.upper()} needs a dummy at each end; "
                              f"add XDUM_ instances (Y on vss, A on vdd) until each matched row has two")
        row.cells = [dummies.pop(0)] + row.cells + [dummies.pop(0)]
        rows.append(row)
    return rows


def estimator_rows(stage, groups, width_of, row_width):
    """The CM estimator, the CMFB amplifier and the reference inverter, I2 and I2' interdigitated."""
    left, right = take(groups, "i2"), take(groups, "i2b")
    if len(left) != len(right):
        raise LayoutError(f"{stage}: I2 has {len(left)} instances and I2B {len(right)}, so they cannot be interdigitated")
    sequence = [instance for pair in zip(left, right) for instance in pair]
    for position in ESTIMATOR_ORDER:
        sequence += take(groups, position)
    rows = [Row(stage, "estimator")]
    for instance in sequence:
        if rows[-1].cells and rows[-1].width(width_of) + width_of[instance.cell] > row_width:
            rows.append(Row(stage, "estimator"))
        rows[-1].cells.append(instance)
    return rows


@dataclass
class Halves:
    partner: dict
    side: dict


def half_circuits(stages):
    """Split the nets of the matched pairs into two halves of the differential circuit.

    Partners go to opposite halves, and an inverter of a matched pair keeps its
    input and output in the same half, so a net's neighbour in its own half is
    the input that drives it or the output that it drives.
    """
    partner, same = {}, []
    for stage, instances in stages.items():
        groups = {}
        for instance in instances:
            groups.setdefault(instance.position, []).append(instance)
        for first, second in MATCHED:
            for left, right in zip(groups.get(first, []), groups.get(second, [])):
                paired = []
                for pin, net in left.pins.items():
                    other = right.pins.get(pin)
                    if other is None or other == net or net in ("vdd", "vss"):
                        continue
                    for one, two in ((net, other), (other, net)):
                        if partner.setdefault(one, two) != two:
                            raise LayoutError(f"{stage}: {one} pairs with both {partner[one]} and {two}")
                    paired.append(pin)
                if "a" in paired and "y" in paired:
                    same += [(left.pins["a"], left.pins["y"]), (right.pins["a"], right.pins["y"])]

    # colour the pairs, walking from each net not yet placed
    side = {}
    for start in partner:
        if start in side:
            continue
        side[start], queue = 0, [start]
        while queue:
            net = queue.pop()
            links = [(partner[net], 1 - side[net])]
            links += [(other, side[net]) for link in same if net in link for other in link if other != net]
            for other, wanted in links:
                if other not in side:
                    side[other] = wanted
                    queue.append(other)
                elif side[other] != wanted:
                    raise LayoutError(f"{net} and {other} cannot be split into two halves of the differential circuit")
    return Halves(partner, side)


def plan_rows(stages, width_of):
    """Rows from the bottom up, those that carry stage 1's outputs first and together."""
    plans = {}
    for stage, instances in stages.items():
        groups = {}
        for instance in instances:
            groups.setdefault(instance.position, []).append(instance)
        dummies = take(groups, "dum")
        for dummy in dummies:
            if dummy.pins.get("a") != "vdd" or dummy.pins.get("y") != "vss":
                raise LayoutError(f"{stage}: dummy {dummy.name} must have A on vdd and Y on vss")
        gain = matched_rows(stage, groups, "i1", "i1b", dummies)
        feedback = matched_rows(stage, groups, "i6", "i6b", dummies)
        matched = gain + feedback
        if dummies:
            raise LayoutError(f"{stage}: {len(dummies)} XDUM_ instances are left over; the matched rows take exactly two each")
        row_width = max(row.width(width_of) for row in matched)
        estimator = estimator_rows(stage, groups, width_of, row_width)
        if groups:
            raise LayoutError(f"{stage}: positions {', '.join(sorted(groups))} have no place in the rows")
        plans[stage] = (gain, feedback, estimator)
    if len(plans) != 2:
        raise LayoutError(f"{TOP} must hold exactly two stages, not {len(plans)}")
    (first_gain, first_feedback, first_estimator), (second_gain, second_feedback, second_estimator) = plans.values()
    return first_gain + first_feedback + second_gain + first_estimator + second_estimator + second_feedback


# kit cells

@dataclass
class KitCell:
    cell: gdstk.Cell
    width: float
    pins: dict


def pin_shapes(cell):
    """The Metal1 shape under each pin label, which may reach well past the pin rectangle."""
    pins = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != METAL1_TEXT:
            continue
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == METAL1 and polygon.contain(label.origin):
                pins[label.text.lower()] = polygon
    return pins


def free_bands(low, high, blocked):
    """Parts of [low, high] outside every blocked interval."""
    bands = []
    for start, stop in sorted(blocked):
        if start > low:
            bands.append((low, min(start, high)))
        low = max(low, stop)
    if low <= high:
        bands.append((low, high))
    return [(start, stop) for start, stop in bands if start <= stop]


def via_spot(shape, toward):
    """Centre of a Via1 inside the pin's Metal1, as near the target height as it fits.

    The via keeps M1_ENCLOSURE on every side and END_ENCLOSURE on two opposite
    sides. Candidate columns lie midway between any two vertex columns.
    """
    (left, bottom), (right, top) = shape.bounding_box()
    xs = sorted({snap(x) for x, _ in shape.points})
    middle = snap((left + right) / 2)
    best = None
    for x in sorted({snap((a + b) / 2) for index, a in enumerate(xs) for b in xs[index + 1:]}):
        for half_x, half_y in ((VIA / 2 + M1_ENCLOSURE, VIA / 2 + END_ENCLOSURE),
                               (VIA / 2 + END_ENCLOSURE, VIA / 2 + M1_ENCLOSURE)):
            column = gdstk.rectangle((x - half_x, bottom), (x + half_x, top))
            outside = [piece.bounding_box() for piece in gdstk.boolean(column, shape, "not")]
            blocked = [(snap(b[0][1] - half_y), snap(b[1][1] + half_y)) for b in outside]
            for low, high in free_bands(snap(bottom + half_y), snap(top - half_y), blocked):
                y = min(max(toward, low), high)
                score = (round(abs(y - toward), 3), round(abs(x - middle), 3))
                if best is None or score < best[0]:
                    best = (score, (x, snap(y)))
    if best is None:
        raise LayoutError(f"a pin shape of {right - left:.3f} x {top - bottom:.3f} um has no room for a Via1")
    return best[1]


def check_ties(name, cell):
    """Every N+ area outside the well lies within TIE_REACH of the cell's own rail tie."""
    shapes = {key: [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == key]
              for key in (ACTIV, PSD, NWELL)}
    well_bottom = min((box[0][1] for box in shapes[NWELL]), default=math.inf)
    ties = [box for box in shapes[ACTIV] if box[1][1] <= well_bottom
            and any(box[0][1] >= implant[0][1] and box[1][1] <= implant[1][1] for implant in shapes[PSD])]
    active = [box for box in shapes[ACTIV] if box[1][1] <= well_bottom and box not in ties]
    if active and not ties:
        raise LayoutError(f"{name} has N+ active outside its well and no substrate tie in its rail")
    for box in active:
        reach = min(max(box[1][1] - tie[0][1], tie[1][1] - box[0][1]) for tie in ties)
        if reach > TIE_REACH:
            raise LayoutError(f"{name}: N+ active lies {reach:.2f} um from its tie, over the {TIE_REACH} um of LU.b")


def load_kit(names):
    if not KIT_GDS.is_file() or not KIT_SPICE.is_file():
        raise LayoutError(f"the kit's standard cells are not at {KIT} (is PDK_ROOT set?)")
    library = gdstk.read_gds(str(KIT_GDS))
    cells = {cell.name: cell for cell in library.cells}
    kit = {}
    for name in names:
        if name not in cells:
            raise LayoutError(f"{name} is not in {KIT_GDS}")
        cell = cells[name]
        boundary = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
        if len(boundary) != 1:
            raise LayoutError(f"{name} has no single cell boundary (189/4)")
        (x0, y0), (x1, y1) = boundary[0].bounding_box()
        if abs(y1 - y0 - ROW_HEIGHT) > GRID or abs(x0) > GRID or abs(y0) > GRID:
            raise LayoutError(f"{name} is not a {ROW_HEIGHT} um row cell with its origin at the corner")
        check_ties(name, cell)
        kit[name] = KitCell(cell, snap(x1 - x0), pin_shapes(cell))
    return kit


# drawing

def strap_ends(a, b, centre=None):
    """Ends of a strap that runs an endcap past the vias at a and b and has at least the least area.

    A short strap grows toward centre where one is given, the middle of its row, so that it keeps its
    distance from a rail that the next row's dummies tie to.
    """
    low, high = min(a, b) - VIA / 2 - END_ENCLOSURE, max(a, b) + VIA / 2 + END_ENCLOSURE
    short = MIN_AREA / WIRE - (high - low)
    if short > 0:
        if centre is None:
            low, high = low - short / 2 - GRID, high + short / 2 + GRID
        elif centre > (low + high) / 2:
            high = high + short + GRID
        else:
            low = low - short - GRID
    return low, high


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def vertical(self, layer, x, y0, y1, centre=None):
        low, high = strap_ends(y0, y1, centre)
        self.box(layer, x - WIRE / 2, low, x + WIRE / 2, high)
        return (snap(x - WIRE / 2), snap(low), snap(x + WIRE / 2), snap(high))

    def horizontal(self, layer, y, x0, x1):
        low, high = strap_ends(x0, x1)
        self.box(layer, low, y - WIRE / 2, high, y + WIRE / 2)
        return (snap(low), snap(y - WIRE / 2), snap(high), snap(y + WIRE / 2))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def row_nets(row):
    """Signal nets of a row in the order of their first pin, each with the pins it meets there."""
    nets = {}
    for instance in row.cells:
        if instance.position == "dum":
            continue
        for pin, net in instance.pins.items():
            if net not in ("vdd", "vss"):
                nets.setdefault(net, set()).add(pin)
    return nets


def assign_tracks(row, halves, ports):
    """Track of each net in the row: pairs on tracks far apart, the pair between the stages outermost."""
    nets = row_nets(row)
    pairs, singles = [], []
    for net in nets:
        partner = halves.partner.get(net)
        if partner in nets:
            pair = tuple(sorted((net, partner), key=lambda name: halves.side[name]))
            if pair not in pairs:
                pairs.append(pair)
        else:
            singles.append(net)
    if len(nets) > len(TRACKS):
        raise LayoutError(f"a {row.kind} row of {row.stage} needs {len(nets)} tracks, more than its {len(TRACKS)}")
    if len(pairs) > len(PAIR_SLOTS):
        raise LayoutError(f"a {row.kind} row of {row.stage} holds {len(pairs)} pairs, more than its {len(PAIR_SLOTS)} pair slots")

    # Give the inner pair the outer tracks, then a pair that the row drives.
    pairs.sort(key=lambda pair: (pair[0] in ports, "y" not in nets[pair[0]]))
    tracks = {}
    for pair, slots in zip(pairs, PAIR_SLOTS):
        for net, slot in zip(pair, slots):
            tracks[net] = TRACKS[slot]
    free = [TRACKS[slot] for slot in SINGLE_SLOTS if TRACKS[slot] not in tracks.values()]
    tracks.update(zip(singles, free))
    return tracks


def share_rails(plans, halves, spans=None):
    """Move a pair net that two neighbouring rows hold on their facing outer tracks onto the rail between them.

    Every other row is flipped, so the rail above an unflipped row faces track 5
    of both rows and the rail above a flipped row faces track 0 of both. spans
    gives each row's pin extents in x by net, the dummies' under vdd and vss; a
    net stays on its tracks where one of its pins comes within a via pitch of a
    dummy's pin that is tied to that rail, whose strap would meet its own there.
    """
    pitch = VIA + VIA_SPACE
    for index, (below, above) in enumerate(zip(plans, plans[1:])):
        slot = 5 if index % 2 == 0 else 0
        nets = [next((net for net, height in tracks.items() if height == TRACKS[slot]), None) for tracks in (below, above)]
        if nets[0] is None or nets[0] != nets[1] or nets[0] not in halves.side:
            continue
        if spans is not None:
            tied = "vdd" if slot == 5 else "vss"
            pins = [span for row in spans[index:index + 2] for span in row.get(nets[0], [])]
            dummies = [span for row in spans[index:index + 2] for span in row.get(tied, [])]
            if any(max(low - high, other_low - other_high) < pitch
                   for low, other_high in pins for other_low, high in dummies):
                continue
        for tracks in (below, above):
            tracks[nets[0]] = ROW_HEIGHT if slot == 5 else 0.0
    return plans


def pin_spans(rows, kit):
    """Each row's pin extents in x by net, with the dummies' pins under the rail net that they are tied to."""
    spans = []
    for row in rows:
        found, x = {}, 0.0
        for instance in row.cells:
            for pin, net in instance.pins.items():
                if pin in ("vdd", "vss") or (net in ("vdd", "vss") and instance.position != "dum"):
                    continue
                (left, _), (right, _) = kit[instance.cell].pins[pin].bounding_box()
                found.setdefault(net, []).append((snap(x + left), snap(x + right)))
            x = snap(x + kit[instance.cell].width)
        spans.append(found)
    return spans


def landing_groups(xs):
    """Strap positions on one track, grouped where neighbours stand closer than a via pitch."""
    groups = []
    for x in sorted(set(xs)):
        if groups and x - groups[-1][-1] < VIA + VIA_SPACE - GRID / 2:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def check_straps(straps):
    """Metal2 straps of two nets never touch, and no two straps stand closer than the Metal2 space."""
    ordered = sorted(straps, key=lambda strap: strap[1][0])
    for index, (net, (x0, y0, x1, y1)) in enumerate(ordered):
        for other, (u0, v0, u1, v1) in ordered[index + 1:]:
            if u0 - x1 >= MIN_SPACE[METAL2]:
                break
            dx, dy = max(u0 - x1, x0 - u1, 0.0), max(v0 - y1, y0 - v1, 0.0)
            if dx == dy == 0.0 and other == net:
                continue
            if math.hypot(dx, dy) < MIN_SPACE[METAL2] - GRID / 2:
                raise LayoutError(f"the Metal2 straps of {net} at ({x0}, {y0}) and {other} at ({u0}, {v0}) are too close")


def draw(rows, kit, top_ports, labelled, halves):
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    drawing = Drawing(top)
    widths = {name: kit_cell.width for name, kit_cell in kit.items()}

    # check the strap pitches against the wide-line rules
    row_width = snap(math.ceil(max(row.width(widths) for row in rows) / SITE - 1e-6) * SITE)
    pitch = min(b - a for a, b in zip(TRACKS, TRACKS[1:]))
    if pitch - WIRE < space(METAL3, WIRE, row_width) or SPINE_PITCH - WIRE < space(METAL2, WIRE, len(rows) * ROW_HEIGHT):
        raise LayoutError("the track or spine pitch is under the Metal2 or Metal3 space")
    rail_gap = space(METAL1, BAR_WIDTH, len(rows) * ROW_HEIGHT)

    # place the rows, every other one flipped to share its rails
    plans = share_rails([assign_tracks(row, halves, top_ports) for row in rows], halves, pin_spans(rows, kit))
    landings, spots = {}, {}
    straps = []
    for index, (row, tracks) in enumerate(zip(rows, plans)):
        flipped = index % 2 == 1
        origin_y = (index + 1) * ROW_HEIGHT if flipped else index * ROW_HEIGHT
        sign = -1 if flipped else 1
        middle = origin_y + sign * ROW_HEIGHT / 2
        fill = row_width - row.width(widths)
        cells = list(row.cells)
        for filler in FILLERS:
            while fill >= widths[filler] - GRID:
                cells.append(Instance("", filler, {}))
                fill = snap(fill - widths[filler])
        if fill > GRID:
            raise LayoutError(f"row {index} cannot be filled to {row_width} um")

        x = 0.0
        for instance in cells:
            top.add(gdstk.Reference(kit[instance.cell].cell, (snap(x), snap(origin_y)), x_reflection=flipped))
            for pin, net in instance.pins.items():
                if pin in ("vdd", "vss") or (net in ("vdd", "vss") and instance.position != "dum"):
                    continue
                if pin not in kit[instance.cell].pins:
                    raise LayoutError(f"{instance.name}: {instance.cell} has no labelled pin {pin.upper()}")
                height = (ROW_HEIGHT if net == "vdd" else 0.0) if net in ("vdd", "vss") else tracks[net]
                spot = (instance.cell, pin, height)
                if spot not in spots:
                    spots[spot] = via_spot(kit[instance.cell].pins[pin], height)
                px, py = spots[spot]
                via_x, via_y = snap(x + px), snap(origin_y + sign * py)

                # tie a dummy's pins to its own rails
                if net in ("vdd", "vss"):
                    target = snap(origin_y + sign * height)
                    drawing.via(VIA1, via_x, via_y)
                    drawing.via(VIA1, via_x, target)
                    straps.append((net, drawing.vertical(METAL2, via_x, via_y, target, middle)))
                    continue

                track_y = snap(origin_y + sign * height)
                drawing.via(VIA1, via_x, via_y)
                straps.append((net, drawing.vertical(METAL2, via_x, via_y, track_y, middle)))
                landings.setdefault((track_y, net), []).append(via_x)
            x = snap(x + widths[instance.cell])

    # Land the straps on their tracks. Two rows that share a rail track can
    # bring straps of one net closer than a Via2 pitch, so such a group gets
    # one Via2 and a Metal2 bar along the track that joins its straps.
    track_spans = {}
    for (track_y, net), xs in landings.items():
        track_spans[(track_y, net)] = [min(xs), max(xs)]
        for group in landing_groups(xs):
            drawing.via(VIA2, group[0], track_y)
            if len(group) > 1:
                straps.append((net, drawing.horizontal(METAL2, track_y, group[0], group[-1])))

    check_straps(straps)

    # join the rails of each supply with a Metal1 bar at either end
    rails = range(len(rows) + 1)
    vss_rails = [index * ROW_HEIGHT for index in rails if index % 2 == 0]
    vdd_rails = [index * ROW_HEIGHT for index in rails if index % 2 == 1]
    vss_left = -rail_gap - BAR_WIDTH
    drawing.box(METAL1, vss_left, min(vss_rails) - RAIL_HALF, vss_left + BAR_WIDTH, max(vss_rails) + RAIL_HALF)
    for y in vss_rails:
        drawing.box(METAL1, vss_left, y - RAIL_HALF, 0.0, y + RAIL_HALF)
    vdd_right = row_width + rail_gap + BAR_WIDTH
    drawing.box(METAL1, vdd_right - BAR_WIDTH, min(vdd_rails) - RAIL_HALF, vdd_right, max(vdd_rails) + RAIL_HALF)
    for y in vdd_rails:
        drawing.box(METAL1, row_width, y - RAIL_HALF, vdd_right, y + RAIL_HALF)
    drawing.label(METAL1_TEXT, "vss", vss_left + BAR_WIDTH / 2, vss_rails[0])
    drawing.label(METAL1_TEXT, "vdd", vdd_right - BAR_WIDTH / 2, vdd_rails[0])

    # Run a Metal2 spine for every net on more than one track, the one half of
    # the pairs left of the rows and the other half right, so partners never
    # run side by side. A net without a partner goes to the nearer side.
    heights = {}
    for track_y, net in sorted(track_spans):
        heights.setdefault(net, []).append(track_y)
    spines = sorted((net for net, ys in heights.items() if len(ys) > 1), key=lambda net: (heights[net][0], net))
    spine_x, sides = {}, ([], [])
    for net in spines:
        if net in halves.side:
            right = halves.side[net] == 1
        else:
            centres = [sum(track_spans[(track_y, net)]) / 2 for track_y in heights[net]]
            right = sum(centres) / len(centres) > row_width / 2
        position = len(sides[right])
        sides[right].append(net)
        if right:
            spine_x[net] = snap(vdd_right + SPINE_PITCH + position * SPINE_PITCH)
        else:
            spine_x[net] = snap(vss_left - SPINE_PITCH - position * SPINE_PITCH)
    for (track_y, net), (low, high) in sorted(track_spans.items()):
        if net in spine_x:
            low, high = min(low, spine_x[net]), max(high, spine_x[net])
            drawing.via(VIA2, spine_x[net], track_y)
        drawing.horizontal(METAL3, track_y, low, high)
    for net, x in spine_x.items():
        drawing.vertical(METAL2, x, heights[net][0], heights[net][-1])

    # label the ports and the probed inner nets
    missing = []
    for net in list(top_ports) + list(labelled):
        if net in ("vdd", "vss"):
            continue
        if net in spine_x:
            drawing.label(METAL2_TEXT, net, spine_x[net], heights[net][spines.index(net) % len(heights[net])])
        elif net in heights:
            track_y = heights[net][0]
            drawing.label(METAL3_TEXT, net, track_spans[(track_y, net)][0], track_y)
        else:
            missing.append(net)
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} reach no kit-cell pin, so they cannot be labelled")

    library.add(top)
    for kit_cell in kit.values():
        library.add(kit_cell.cell)
    return library, row_width


def build(output, sources=STAGE_FILES, labelled=("o1p", "o1m")):
    texts = [(source, (ROOT / source).read_text()) for source in sources]
    subckts = read_subcircuits(texts)
    ports_of = kit_ports(KIT_SPICE.read_text()) if KIT_SPICE.is_file() else {}
    if not ports_of:
        raise LayoutError(f"the kit's SPICE library is not at {KIT_SPICE} (is PDK_ROOT set?)")
    top_ports, stages = core_instances(subckts, ports_of)
    count = sum(len(instances) for instances in stages.values())
    print(f"bb_ota layout: read {count} kit-cell instances from {', '.join(sources)}")

    names = sorted({instance.cell for instances in stages.values() for instance in instances} | set(FILLERS))
    kit = load_kit(names)
    rows = plan_rows(stages, {name: kit_cell.width for name, kit_cell in kit.items()})
    print(f"bb_ota layout: {len(rows)} rows: " + ", ".join(f"{row.stage} {row.kind} ({len(row.cells)})" for row in rows))


    library, width = draw(rows, kit, top_ports, labelled, half_circuits(stages))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"bb_ota layout: wrote {output}, rows {width:.2f} um wide and {len(rows) * ROW_HEIGHT:.2f} um high")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the bb_ota core from kit cells.")
    parser.add_argument("output", nargs="?", default="build/gds/bb_ota.gds")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.output)
    except (LayoutError, OSError) as error:
        print(f"bb_ota layout: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
