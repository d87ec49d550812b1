"""Small-signal networks of bb_stage1 and bb_stage2 from the unit table."""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from . import SizingError
from .model import (Network, beta_for_bias, common_mode_gain, differential_gain, eps2, eps4, loop_factor,
                    offset_output, reference_gain)
from .netlist import KIT_STRENGTHS, Stage, Wires

BOLTZMANN = 1.380649e-23

# short of an injection source, and the sizing bench's AC clamp of the OTA input CM (1 A/V on each side)
STRAP_G = 1.0
CLAMP_G = 2.0

# the pin load of the specification behind the analog test bus
PIN_R = 100e6
PIN_C = 10e-12

# test codes and the node that each connects to the pin
TEST_CODES = ("00", "01", "10", "11")
SELECTED = {"01": "vref", "10": "cm1", "11": "cm2"}


@dataclass
class Cells:
    g: float
    go: float
    cin: float
    cout: float
    cmiller: float
    current: float
    noise_current: float

    def __add__(self, other):
        return Cells(self.g + other.g, self.go + other.go, self.cin + other.cin, self.cout + other.cout,
                     self.cmiller + other.cmiller, self.current + other.current,
                     float(np.hypot(self.noise_current, other.noise_current)))

    def times(self, count):
        """count instances in parallel; their noise currents add in power."""
        return Cells(self.g * count, self.go * count, self.cin * count, self.cout * count, self.cmiller * count,
                     self.current * count, self.noise_current * float(np.sqrt(count)))


class InverterCurve:
    """The current that one inv_1 drives into its output (A) over a grid of input and output voltages."""

    def __init__(self, table):
        vin, vout, current = (np.asarray(table.columns[name], float) for name in ("vin", "vout", "current"))
        inputs, outputs = np.unique(vin), np.unique(vout)
        if len(inputs) < 4 or len(outputs) < 4 or len(vin) != len(inputs) * len(outputs):
            raise SizingError(f"table {table.name} is no full grid of input and output voltages")
        grid_in, grid_out = np.meshgrid(inputs, outputs, indexing="ij")
        if not (np.allclose(vin, grid_in.ravel()) and np.allclose(vout, grid_out.ravel())):
            raise SizingError(f"table {table.name} must walk the output voltage inside each input voltage")
        self.low, self.high = float(inputs[0]), float(inputs[-1])
        self.spline = RectBivariateSpline(inputs, outputs, current.reshape(grid_in.shape) * 1e-6)

    def current(self, vin, vout):
        return float(self.spline.ev(vin, vout))

    def g(self, vin, vout):
        return float(-self.spline.ev(vin, vout, dx=1))

    def go(self, vin, vout):
        return float(-self.spline.ev(vin, vout, dy=1))

    def level(self, balance):
        """The voltage in the curve's range where balance(v), a falling function, crosses zero."""
        if not balance(self.low) > 0 > balance(self.high):
            raise SizingError("no operating point lies in the range of the inverter table")
        return brentq(balance, self.low, self.high, xtol=1e-7)


@dataclass
class Corner:
    """The unit table and passives of one corner, in SI units."""
    name: str
    vdd: float
    temp: float
    trip: float
    vref: float
    cells: dict
    noise_1k: float
    noise_100k: float
    noise_1m: float
    r_in: float
    r_f: float
    c_f: float
    vref_current: float
    bus_cm1: float
    bus_cm2: float
    r_vref: float
    c_vref: float
    bus_vref: float = 0.0
    cmim_area: float = 0.0
    cmim_edge: float = 0.0
    gate_r: dict = field(default_factory=dict)
    gate_c: dict = field(default_factory=dict)
    curve: InverterCurve = None
    scales: dict = field(default_factory=dict, compare=False, repr=False)

    def cmim(self, width, length):
        """Capacitance of a cap_cmim of the given width and length (m)."""
        return self.cmim_area * width * length + self.cmim_edge * 2 * (width + length)

    @property
    def unit(self):
        return self.cells[1]

    @property
    def gain(self):
        return self.unit.g / self.unit.go


def corner_from_tables(name, unit_table, passives, temp, vref=None, iv_table=None):
    cells = {}
    for strength in KIT_STRENGTHS:
        row = unit_table.row("strength", strength)
        g = row["g"] * 1e-6
        cells[strength] = Cells(g, row["go"] * 1e-6, row["cin"] * 1e-15, row["cout"] * 1e-15,
                                row["cmiller"] * 1e-15, row["current"] * 1e-6, g * row["noise_100k"] * 1e-9)
    unit = unit_table.row("strength", 1)
    values = passives.row("r_in", passives.columns["r_in"][0])
    vdd = float(unit_table.meta.get("vdd", "nan"))
    if not np.isfinite(vdd):
        raise SizingError("the unit table does not give its vdd")
    nodes = ("vref", "cm1", "cm2")
    return Corner(name, vdd, float(temp), unit["trip"], vdd / 2 if vref is None else vref, cells,
                  unit["noise_1k"] * 1e-9, unit["noise_100k"] * 1e-9, unit["noise_1m"] * 1e-9,
                  values["r_in"] * 1e3, values["r_f"] * 1e3, values["c_f"] * 1e-12, values["vref_current"] * 1e-6,
                  values["bus_cm1"] * 1e-15, values["bus_cm2"] * 1e-15, values["r_vref"] * 1e3,
                  values["c_vref"] * 1e-15, values["bus_vref"] * 1e-15, values["cmim_area"] * 1e-3,
                  values["cmim_edge"] * 1e-9, {node: values[f"gate_r_{node}"] * 1e3 for node in nodes},
                  {node: values[f"gate_c_{node}"] * 1e-15 for node in nodes},
                  InverterCurve(iv_table) if iv_table is not None else None)


@dataclass
class Surroundings:
    """What the OTA sees in the channel and its bench.

    load_c is the bench's load on each output and load_width, load_length the channel's own cap_cmim
    load (m). output_wire_c and input_wire_c are the channel's wires on each output and input, between_c
    a capacitance to ground on each stage-1 output, and wires the capacitance inside bb_ota. input_width
    and input_length (m) are the channel's cap_cmim from each OTA input to vss.
    """
    source_r: float
    load_c: float
    output_wire_c: float
    input_wire_c: float
    between_c: float
    load_width: float = 0.0
    load_length: float = 0.0
    wires: Wires = field(default_factory=Wires)
    input_width: float = 0.0
    input_length: float = 0.0


def output_load(corner, around):
    """Capacitance on each output at a corner: the bench's load, the wire and the channel's cap_cmim."""
    own = corner.cmim(around.load_width, around.load_length) if around.load_width > 0 else 0.0
    return around.load_c + around.output_wire_c + own


def input_load(corner, around):
    """Capacitance from each OTA input to ground at a corner: the wire and the channel's cap_cmim."""
    own = corner.cmim(around.input_width, around.input_length) if around.input_width > 0 else 0.0
    return around.input_wire_c + own


def cells_of(stage, corner, position):
    """The sum of a position's instances at a corner."""
    strengths = stage.positions[position]
    total = None
    for strength in sorted(set(strengths)):
        cell = corner.cells[strength].times(strengths.count(strength))
        total = cell if total is None else total + cell
    return total


def operating_points(stage, corner):
    """{position: (input, output)} in V of a stage whose input and output sit at vref.

    The I6 gates take the level that balances the gain and CMFB inverters on the output, and the estimator
    node the level that balances I2 and I2' against I3. The estimator node sits about 2 lambda times the
    trip point's distance from vref away from the trip point, 26 mV at the slow corner with lambda 2.5.
    """
    curve, ref = corner.curve, corner.vref
    gain_units = stage.units("i1") + stage.units("i1b")
    feedback_units = stage.units("i6") + stage.units("i6b")
    estimator_units = stage.units("i2") + stage.units("i2b")
    feed = curve.level(lambda v: feedback_units * curve.current(v, ref) + gain_units * curve.current(ref, ref))
    cm = curve.level(lambda v: estimator_units * curve.current(ref, v) + stage.units("i3") * curve.current(v, v))
    return {"i1": (ref, ref), "i1b": (ref, ref), "i6": (feed, ref), "i6b": (feed, ref), "i2": (ref, cm),
            "i2b": (ref, cm), "i3": (cm, cm), "i4": (cm, feed), "i5": (feed, feed), "i7": (ref, feed)}


def bias_scales(stage, corner):
    """{position: (scale of G, scale of Go)} of inv_1 at the stage's operating points against the trip point.

    The scales depend on the ratios of the gain, CMFB and estimator units only, and are kept on the
    corner for each ratio. In subthreshold G is 1.4 times that at the trip point 26 mV away.
    """
    key = (round((stage.units("i6") + stage.units("i6b")) / (stage.units("i1") + stage.units("i1b")), 9),
           round((stage.units("i2") + stage.units("i2b")) / stage.units("i3"), 9))
    if key not in corner.scales:
        curve, trip = corner.curve, corner.trip
        g, go = curve.g(trip, trip), curve.go(trip, trip)
        corner.scales[key] = {position: (curve.g(*point) / g, curve.go(*point) / go)
                              for position, point in operating_points(stage, corner).items()}
    return corner.scales[key]


def biased_cells(stage, corner, position):
    """cells_of with G and Go at the stage's operating point where the corner has an inverter curve."""
    cell = cells_of(stage, corner, position)
    if corner.curve is None:
        return cell
    g, go = bias_scales(stage, corner)[position]
    return Cells(cell.g * g, cell.go * go, cell.cin, cell.cout, cell.cmiller, cell.current, cell.noise_current)


def make_stage(name, units, template=None):
    """A stage of inv_1 instances, or of the template's instances where units match."""
    positions = {}
    for position, count in units.items():
        if template is not None and template.units(position) == count:
            positions[position] = list(template.positions[position])
        elif isinstance(count, (list, tuple)):
            positions[position] = list(count)
        else:
            positions[position] = [1] * int(count)
    return Stage(name, positions)


# each wire label's node in the CM half circuit, and its node and side in the differential one, where the
# CM-only nets are at AC ground
CM_NODE = {"ip": "x", "im": "x", "vref": "r", "1op": "1o", "1om": "1o", "1cm": "1c", "1feed": "1f", "1g6": "1g",
           "2op": "2o", "2om": "2o", "2cm": "2c", "2feed": "2f", "2g6": "2g"}
DM_NODE = {"ip": ("x", 1), "im": ("x", -1), "1om": ("y", 1), "1op": ("y", -1), "2om": ("z", 1), "2op": ("z", -1)}


def stamp_cm_wires(network, wires):
    """Both sides merged: a capacitor between two nets of one node drops out, any other pair is a branch."""
    for label, value in wires.ground.items():
        network.shunt(CM_NODE[label], c=value)
    for (first, second), value in wires.between.items():
        if CM_NODE[first] != CM_NODE[second]:
            network.branch(CM_NODE[first], CM_NODE[second], c=value)


def stamp_dm_wires(network, wires):
    """One side of the differential half circuit.

    A capacitor and its mirror share the half circuit, so each counts half. One between the two sides of
    a node is its own mirror and sees twice the voltage, so it counts twice.
    """
    for label, value in wires.ground.items():
        if label in DM_NODE:
            network.shunt(DM_NODE[label][0], c=value / 2)
    for (first, second), value in wires.between.items():
        one, other = DM_NODE.get(first), DM_NODE.get(second)
        if one is None and other is None:
            continue
        if one is None or other is None:
            network.shunt((one or other)[0], c=value / 2)
        elif one[0] == other[0]:
            network.shunt(one[0], c=2 * value)
        elif one[1] == other[1]:
            network.branch(one[0], other[0], c=value / 2)
        else:
            network.cross(one[0], other[0], c=value / 2)


def stamp_stage(network, stage, corner, prefix="", input_node=None, vref_node=None, cm_c=0.0):
    """Stamp a stage's CM half circuit with both sides merged: output o, estimator c, feed f and the I6 gates g.

    The nodes are named prefix + o, c, f, g. Without input_node the I1 inputs are held, and without
    vref_node the I7 gates are. cm_c is what hangs on the cm port from outside the stage, such as the test bus.
    """
    cell = {position: biased_cells(stage, corner, position) for position in stage.positions}
    o, c, f, g = (prefix + name for name in "ocfg")
    gain_pair = cell["i1"] + cell["i1b"]
    feedback_pair = cell["i6"] + cell["i6b"]
    estimator_pair = cell["i2"] + cell["i2b"]

    # stamp the output pair
    network.shunt(o, gain_pair.go + feedback_pair.go,
                  gain_pair.cout + feedback_pair.cout - feedback_pair.cmiller
                  + estimator_pair.cin - estimator_pair.cmiller)
    network.branch(o, g, c=feedback_pair.cmiller)
    network.branch(o, c, c=estimator_pair.cmiller)
    network.inverter(g, o, feedback_pair.g)
    if input_node:
        network.shunt(o, c=-gain_pair.cmiller)
        network.shunt(input_node, c=gain_pair.cin - gain_pair.cmiller)
        network.branch(input_node, o, c=gain_pair.cmiller)
        network.inverter(input_node, o, gain_pair.g)

    # stamp the estimator node
    network.shunt(c, estimator_pair.go + cell["i3"].g + cell["i3"].go,
                  estimator_pair.cout - estimator_pair.cmiller
                  + cell["i3"].cin + cell["i3"].cout - 2 * cell["i3"].cmiller
                  + cell["i4"].cin - cell["i4"].cmiller + cm_c)
    network.branch(c, f, c=cell["i4"].cmiller)
    network.inverter(o, c, estimator_pair.g)

    # stamp the feed node
    network.shunt(f, cell["i4"].go + cell["i5"].g + cell["i5"].go + cell["i7"].go,
                  cell["i4"].cout - cell["i4"].cmiller + cell["i5"].cin + cell["i5"].cout
                  - 2 * cell["i5"].cmiller + cell["i7"].cout)
    network.inverter(c, f, cell["i4"].g)
    if vref_node:
        network.shunt(f, c=-cell["i7"].cmiller)
        network.shunt(vref_node, c=cell["i7"].cin - cell["i7"].cmiller)
        network.branch(f, vref_node, c=cell["i7"].cmiller)
        network.inverter(vref_node, f, cell["i7"].g)

    # stamp the I6 gates past the strap
    network.shunt(g, 0.0, feedback_pair.cin - feedback_pair.cmiller)


def cm_network(stage, corner, output_g, output_c, cm_c=0.0):
    """CM loop of a stage alone, its inputs and vref held, broken at the feed strap (f to g)."""
    network = Network(["o", "c", "f", "g"])
    stamp_stage(network, stage, corner, cm_c=cm_c)
    network.shunt("o", output_g, output_c)
    return network


CM_NODES = ["x", "1o", "1c", "1f", "1g", "2o", "2c", "2f", "2g", "w", "r", "p"]


def cm_stage_part(stage, corner, number, wires=None):
    """(G, C) of stage number (1 or 2) alone in the CM half circuit of the channel, with its share of the
    wires given."""
    network = Network(CM_NODES)
    if number == 1:
        stamp_stage(network, stage, corner, "1", "x", "r", corner.bus_cm1)
    else:
        stamp_stage(network, stage, corner, "2", "1o", "r", corner.bus_cm2)
    if wires is not None:
        stamp_cm_wires(network, wires.share(number, stage))
    return network.g, network.c


def cm_frame(corner, around, broken, code="00"):
    """The CM half circuit of the channel without its stages, and the break of one of its loops.

    Node x is the OTA input, w the network side of the output wire and r vref, which bb_vref's
    source resistance feeds. broken is "cm1" or "cm2" (that stage's feed strap, with the OTA input CM
    clamped, as in the sizing bench's own deck) or "outer" (the output wire, both stage loops closed). The
    testbench's injection sources short the feed straps and the output wires, and so does the model.
    The pin p carries its load in every code. In a test code other than 00 the selected gate joins
    its node to the pin through its on-resistance and the series resistor. Returns (network, drive, load).
    """
    if broken not in ("cm1", "cm2", "outer"):
        raise SizingError(f"no CM loop is called {broken}")
    if code not in TEST_CODES:
        raise SizingError(f"no test code is called {code}")
    network = Network(CM_NODES)

    # add the wires between the stages, the source, Rin, the input capacitors, Rf and Cf, the loads and bb_vref
    network.shunt("1o", 0.0, 2 * around.between_c)
    network.shunt("x", 2 / (corner.r_in + around.source_r / 2), 2 * input_load(corner, around))
    network.shunt("w", 0.0, 2 * output_load(corner, around))
    network.branch("w", "x", g=2 / corner.r_f, c=2 * corner.c_f)
    network.shunt("r", 1 / corner.r_vref, corner.c_vref)
    if not around.wires.pins:
        stamp_cm_wires(network, around.wires)

    # connect the selected node to the pin; its gate's on capacitance replaces the off one
    network.shunt("p", 1 / PIN_R, PIN_C)
    if code in SELECTED:
        selected = SELECTED[code]
        node = {"vref": "r", "cm1": "1c", "cm2": "2c"}[selected]
        off = {"vref": corner.bus_vref, "cm1": corner.bus_cm1, "cm2": corner.bus_cm2}[selected]
        network.shunt(node, 0.0, corner.gate_c[selected] - off)
        network.branch(node, "p", g=1 / corner.gate_r[selected])

    # close every loop but the broken one
    for number in (1, 2):
        if broken != f"cm{number}":
            network.branch(f"{number}f", f"{number}g", g=STRAP_G)
    if broken == "outer":
        return network, "2o", "w"
    network.branch("2o", "w", g=STRAP_G)
    network.shunt("x", CLAMP_G)
    return network, broken[-1] + "f", broken[-1] + "g"


def cm_assemble(frame, first, second):
    """A frame of cm_frame with the (G, C) parts of both stages added; returns (network, drive, load)."""
    base, drive, load = frame
    network = Network(CM_NODES)
    network.g = base.g + first[0] + second[0]
    network.c = base.c + first[1] + second[1]
    return network, drive, load


def channel_cm_network(stage1, stage2, corner, around, broken, code="00"):
    """CM half circuit of the whole channel with both sides merged, broken as cm_frame says."""
    return cm_assemble(cm_frame(corner, around, broken, code), cm_stage_part(stage1, corner, 1, around.wires),
                       cm_stage_part(stage2, corner, 2, around.wires))


def dm_network(stage1, stage2, corner, around):
    """Differential half circuit: input x, stage-1 output y, core output z and network side w.

    Stage 2 takes y's mirror, so its gate capacitance to z is a cross element and its
    transconductance has the opposite sign.
    """
    one = {position: biased_cells(stage1, corner, position) for position in stage1.positions}
    two = {position: biased_cells(stage2, corner, position) for position in stage2.positions}
    network = Network(["x", "y", "z", "w"])

    # stamp the input node
    network.shunt("x", 1 / (corner.r_in + around.source_r / 2),
                  input_load(corner, around) + one["i1"].cin - one["i1"].cmiller)
    network.branch("x", "y", c=one["i1"].cmiller)
    network.inverter("x", "y", one["i1"].g)

    # stamp the stage-1 output
    network.shunt("y", one["i1"].go + one["i6"].go,
                  one["i1"].cout - one["i1"].cmiller + one["i6"].cout + one["i2b"].cin
                  + two["i1b"].cin - two["i1b"].cmiller + around.between_c)
    network.cross("y", "z", c=two["i1b"].cmiller)

    # stamp the core output
    network.shunt("z", two["i1"].go + two["i6"].go,
                  two["i1"].cout - two["i1"].cmiller + two["i6"].cout + two["i2b"].cin)
    network.inverter("y", "z", -two["i1"].g)

    # stamp the network side and the wires inside the core
    network.shunt("w", 0.0, output_load(corner, around))
    network.branch("w", "x", g=1 / corner.r_f, c=corner.c_f)
    stamp_dm_wires(network, around.wires.whole(stage1, stage2))
    return network


def closed_network(stage1, stage2, corner, around):
    """The differential half circuit with its loop closed; the testbench shorts the output wire."""
    network = dm_network(stage1, stage2, corner, around)
    network.branch("z", "w", g=1.0)
    return network


def stage_gains(stage1, stage2, corner):
    """Differential DC gains of both stages without any load."""
    one = {position: biased_cells(stage1, corner, position) for position in ("i1", "i6")}
    two = {position: biased_cells(stage2, corner, position) for position in ("i1", "i6")}
    return one["i1"].g / (one["i1"].go + one["i6"].go), two["i1"].g / (two["i1"].go + two["i6"].go)


def loaded_stage2_gain(stage2, corner, around):
    """Stage-2 gain into Rf in series with Rin and half the source, as in the open-loop testbench."""
    two = {position: biased_cells(stage2, corner, position) for position in ("i1", "i6")}
    load = 1 / (corner.r_f + corner.r_in + around.source_r / 2)
    return two["i1"].g / (two["i1"].go + two["i6"].go + load)


def effective_open_loop(stage1, stage2, corner):
    """The A0 that makes G0 / (1 + (1 + G0) / A0) exact at DC for a transconductance OTA.

    The source drives current forward through Rin and Rf into the OTA output, which matters
    once the output conductance is no longer far above 1/Rf (the slow corner).
    """
    first, _ = stage_gains(stage1, stage2, corner)
    two = {position: biased_cells(stage2, corner, position) for position in ("i1", "i6")}
    transconductance = first * two["i1"].g
    return (transconductance - 1 / corner.r_f) / (two["i1"].go + two["i6"].go + 1 / corner.r_f)


def closed_loop_gain(open_loop, r_f, r_in_eff):
    """Passband gain G0 / (1 + (1 + Rf/Rin') / A0), with G0 = Rf/Rin'."""
    ideal = r_f / r_in_eff
    return ideal / (1 + (1 + r_f / r_in_eff) / open_loop)


DC_NODES = ["ip", "1o", "1c", "1f", "2o", "2c", "2f"]


def _dc_stage(network, stage, corner, prefix, input_node, reference):
    cell = {position: cells_of(stage, corner, position) for position in stage.positions}
    o, c, f = f"{prefix}o", f"{prefix}c", f"{prefix}f"
    network.inverter(input_node, o, (cell["i1"] + cell["i1b"]).g)
    network.inverter(f, o, (cell["i6"] + cell["i6b"]).g)
    network.shunt(o, (cell["i1"] + cell["i1b"] + cell["i6"] + cell["i6b"]).go)
    network.inverter(o, c, (cell["i2"] + cell["i2b"]).g)
    network.shunt(c, (cell["i2"] + cell["i2b"]).go + cell["i3"].g + cell["i3"].go)
    network.inverter(c, f, cell["i4"].g)
    network.shunt(f, cell["i4"].go + cell["i5"].g + cell["i5"].go + cell["i7"].go)
    return {f: -cell["i7"].g * reference}


def own_errors(stage, corner, sevens):
    """Output CM error of a stage alone in % of vref, its input held at vref, for each I7 count in sevens.

    Every inverter is linearised about its trip point, as in common_mode_dc, and I7 takes inv_1 units.
    With the input and I7 at vref, r = vref - trip, the output sits at trip + r (G6 G7 - G1 Gf) /
    (G6 G4 k + Go Gf), where k = G2 / (Go2 + G3 + Go3) is the estimator's gain, Gf the conductance on
    feed, and G1, G6, G2 and Go count both sides.
    """
    sevens = np.asarray(sevens, float)
    cell = {position: cells_of(stage, corner, position) for position in stage.positions if position != "i7"}
    unit = corner.cells[1]
    offset = corner.vref - corner.trip
    g1, g6 = cell["i1"].g + cell["i1b"].g, cell["i6"].g + cell["i6b"].g
    output_g = cell["i1"].go + cell["i1b"].go + cell["i6"].go + cell["i6b"].go
    estimator = (cell["i2"].g + cell["i2b"].g) / (cell["i2"].go + cell["i2b"].go + cell["i3"].g + cell["i3"].go)
    feed_g = cell["i4"].go + cell["i5"].g + cell["i5"].go + sevens * unit.go
    output = offset * (g6 * sevens * unit.g - g1 * feed_g) / (g6 * cell["i4"].g * estimator + output_g * feed_g)
    return (output - offset) / corner.vref * 100


def _currents(currents):
    right = np.zeros(len(DC_NODES))
    for node, current in currents.items():
        right[DC_NODES.index(node)] += current
    return right


def dc_first(stage1, corner, around):
    """Conductance matrix and currents of stage 1 and the network, with every inverter linearised about its
    trip point; stage 2's part adds to them."""
    network = Network(DC_NODES)
    currents = _dc_stage(network, stage1, corner, "1", "ip", corner.vref - corner.trip)
    r_in = corner.r_in + around.source_r / 2
    network.shunt("ip", 2 / r_in)
    currents["ip"] = 2 / r_in * (corner.vdd / 2 - corner.trip)
    network.branch("2o", "ip", g=2 / corner.r_f)
    return network.g, _currents(currents)


def dc_second(stage2, corner):
    """Stage 2's part of the DC conductance matrix and currents."""
    network = Network(DC_NODES)
    currents = _dc_stage(network, stage2, corner, "2", "1o", corner.vref - corner.trip)
    return network.g, _currents(currents)


def output_levels(first, seconds, corner):
    """Output CM of stage 1 and of stage 2 (V) for one stage 1 and many stage 2s, as arrays.

    first is dc_first's (matrix, currents) and seconds a list of dc_second's.
    """
    matrix = first[0][None] + np.array([part[0] for part in seconds])
    right = first[1][None] + np.array([part[1] for part in seconds])
    solution = np.linalg.solve(matrix, right[..., None])[..., 0]
    return solution[:, DC_NODES.index("1o")] + corner.trip, solution[:, DC_NODES.index("2o")] + corner.trip


def common_mode_dc(stage1, stage2, corner, around):
    """Output CM of both stages at DC, every inverter linearised about its trip point."""
    first = dc_first(stage1, corner, around)
    second = dc_second(stage2, corner)
    matrix, right = first[0] + second[0], first[1] + second[1]
    solution = dict(zip(DC_NODES, np.linalg.solve(matrix, right)))
    return {"stage1": solution["1o"] + corner.trip, "stage2": solution["2o"] + corner.trip,
            "input": solution["ip"] + corner.trip}


def stage_equations(stage, corner, input_cm):
    """Figures of the section-2 equations for a stage, and its output CM error from equations 4 and 17 (V).

    input_cm is the input CM in V; the error is taken against vref, the inverters offset by their
    trip point's distance from vdd/2.
    """
    unit = corner.unit
    gain = unit.g / unit.go
    alpha = cells_of(stage, corner, "i6").g / cells_of(stage, corner, "i1").g
    lam, rho, beta = stage.ratio("i2", "i3"), stage.ratio("i4", "i5"), stage.ratio("i7", "i4")
    half = corner.vdd / 2
    per_unit = (unit.g + unit.go) * (corner.trip - half)
    offsets = {"i1": 2 * stage.units("i1") * per_unit, "i6": 2 * stage.units("i6") * per_unit,
               "i2": 2 * stage.units("i2") * per_unit, "i3": stage.units("i3") * per_unit,
               "i4": stage.units("i4") * per_unit, "i5": stage.units("i5") * per_unit,
               "i7": stage.units("i7") * per_unit,
               "units_i1": 2 * stage.units("i1"), "units_i3": stage.units("i3"), "units_i5": stage.units("i5")}
    systematic = offset_output(gain, alpha, lam, rho, beta, offsets, unit.g)
    common = common_mode_gain(gain, alpha, lam, rho, beta)
    reference = reference_gain(gain, alpha, lam, rho, beta)
    output = -common * (input_cm - half) + reference * (corner.vref - half) + systematic
    return {"ad": differential_gain(gain, alpha), "eps2": eps2(gain, lam), "eps4": eps4(gain, rho, beta),
            "cmrr_db": 20 * np.log10(loop_factor(gain, alpha, lam, rho, beta)), "ar": reference, "ac": common,
            "beta_bias": beta_for_bias(gain, lam), "offset_v": systematic, "error_v": output + half - corner.vref}


def position_sigma(strengths, area_variance, instance_variance):
    """Trip-point sigma of a position of parallel instances (V).

    area_variance is the area-scaled variance of one unit and instance_variance the variance
    that every instance draws once, whatever its size.
    """
    if not strengths:
        raise SizingError("a position needs at least one instance")
    weights = np.asarray(strengths, float)
    variances = area_variance / weights + instance_variance
    return float(np.sqrt(np.sum(weights ** 2 * variances)) / np.sum(weights))


def thermal_density(resistance, temp_c):
    return float(np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance))
