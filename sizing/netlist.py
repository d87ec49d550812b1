"""Instance counts and wire loads read from SPICE netlists."""

import re
from dataclasses import dataclass, field

from . import SizingError

KIT_STRENGTHS = (1, 2, 4, 8, 16)
BUS_NODES = ("vref", "cm1", "cm2", "atest", "vdd", "vss")
STAGE_PORTS = ["ip", "im", "op", "om", "cm", "feed", "g6", "vref", "vdd", "vss"]

# pins (Y, A) of each position in a stage
POSITIONS = {
    "i1": ("om", "ip"), "i1b": ("op", "im"), "i6": ("om", "g6"), "i6b": ("op", "g6"),
    "i2": ("cm", "op"), "i2b": ("cm", "om"), "i3": ("cm", "cm"), "i4": ("feed", "cm"),
    "i5": ("feed", "feed"), "i7": ("feed", "vref"),
}
_INSTANCE = re.compile(r"^xi(1b|1|6b|6|2b|2|3|4|5|7)_\w+$", re.IGNORECASE)
_DUMMY = re.compile(r"^xdum_\w+$", re.IGNORECASE)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise SizingError(f"not a SPICE number: {word}")
    return float(match[1]) * _SUFFIX.get(match[2], 1.0)


def kit_strength(model):
    match = re.fullmatch(r"sg13g2_inv_(\d+)", model.lower())
    if not match or int(match[1]) not in KIT_STRENGTHS:
        raise SizingError(f"{model} is not a kit inverter (sg13g2_inv_1, _2, _4, _8 or _16)")
    return int(match[1])


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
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


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise SizingError(f"nested .subckt {words[1]} inside {current}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if not current:
                raise SizingError("an .ends without its .subckt")
            current = None
        elif current:
            found[current][1].append(line)
    if current:
        raise SizingError(f".subckt {current} has no .ends")
    return found


def element(line):
    """(name, nodes, model, parameters) of an X, R or C line."""
    words = line.split()
    parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    name = plain[0]
    if name[0].lower() == "x":
        return name, [node.lower() for node in plain[1:-1]], plain[-1].lower(), parameters
    if name[0].lower() in "rc" and len(plain) >= 4:
        return name, [node.lower() for node in plain[1:3]], None, parameters | {"value": plain[3]}
    raise SizingError(f"element {name} is not an instance, resistor or capacitor")


@dataclass
class Stage:
    name: str
    positions: dict
    wire_caps: dict = field(default_factory=dict)
    wire_resistors: list = field(default_factory=list)

    def units(self, position):
        return sum(self.positions[position])

    def ratio(self, top, bottom):
        return self.units(top) / self.units(bottom)


def read_stage(subckts, name):
    if name not in subckts:
        raise SizingError(f"the netlist has no subcircuit {name}")
    ports, body = subckts[name]
    if ports != STAGE_PORTS:
        raise SizingError(f"{name} has the ports {' '.join(ports)}, not {' '.join(STAGE_PORTS)}")
    positions = {position: [] for position in POSITIONS}
    wire_caps, wire_resistors = {}, []

    # sort lines into positions and wire loads
    for line in body:
        if line.startswith("."):
            raise SizingError(f"{name}: unexpected control line {line.split()[0]}")
        instance, nodes, model, parameters = element(line)
        if model is None:
            value = spice_number(parameters["value"])
            if instance[0].lower() == "c":
                if "vss" not in nodes:
                    raise SizingError(f"{name}: wire capacitor {instance} is not to vss")
                node = nodes[0] if nodes[1] == "vss" else nodes[1]
                wire_caps[node] = wire_caps.get(node, 0.0) + value
            else:
                wire_resistors.append((instance, nodes[0], nodes[1], value))
            continue
        if _DUMMY.match(instance):
            if nodes != ["vss", "vdd", "vdd", "vss"]:
                raise SizingError(f"{name}: dummy {instance} connects {' '.join(nodes)}, not vss vdd vdd vss (off)")
            continue
        match = _INSTANCE.match(instance)
        if not match:
            raise SizingError(f"{name}: instance {instance} names no position (XI1_, XI1B_, ... XI7_)")
        if "m" in parameters:
            raise SizingError(f"{name}: instance {instance} carries m=, which ngspice can drop")
        position = "i" + match[1].lower()
        strength = kit_strength(model)
        expected = list(POSITIONS[position]) + ["vdd", "vss"]
        if nodes != expected:
            raise SizingError(f"{name}: {instance} connects {' '.join(nodes)}, position {position.upper()} needs {' '.join(expected)}")
        positions[position].append(strength)

    empty = [position.upper() for position, strengths in positions.items() if not strengths]
    if empty:
        raise SizingError(f"{name}: no instance in position {', '.join(empty)}")
    return Stage(name, positions, wire_caps, wire_resistors)


def read_ota(text):
    """The two stages of bb_ota and the wire capacitance between them."""
    subckts = subcircuits(text)
    if "bb_ota" not in subckts:
        raise SizingError("the netlist has no subcircuit bb_ota")
    ports, body = subckts["bb_ota"]
    stages, between = {}, {}
    for line in body:
        instance, nodes, model, parameters = element(line)
        if model in ("bb_stage1", "bb_stage2"):
            stages[model] = nodes
        elif model is None and instance[0].lower() == "c":
            node = nodes[0] if nodes[1] == "vss" else nodes[1]
            between[node] = between.get(node, 0.0) + spice_number(parameters["value"])
        else:
            raise SizingError(f"bb_ota: unexpected element {instance}")
    if sorted(stages) != ["bb_stage1", "bb_stage2"]:
        raise SizingError("bb_ota must hold one bb_stage1 and one bb_stage2")
    if stages["bb_stage1"][2:4] != stages["bb_stage2"][0:2]:
        raise SizingError("bb_ota: stage 1's outputs op, om must drive stage 2's inputs ip, im")
    first, second = read_stage(subckts, "bb_stage1"), read_stage(subckts, "bb_stage2")
    stage1_outputs = stages["bb_stage1"][2:4]
    return first, second, sum(between.get(node, 0.0) for node in stage1_outputs) / 2


def channel_lines(text):
    """The body of bb_channel without its test logic, and all its elements by name."""
    subckts = subcircuits(text)
    if "bb_channel" not in subckts:
        raise SizingError("cells/bb_channel.spice holds no subcircuit bb_channel")
    ports, body = subckts["bb_channel"]
    kept, named = [], {}
    for line in body:
        instance, nodes, model, parameters = element(line)
        named[instance.lower()] = (nodes, model, line)
        if model in ("bb_testdec", "bb_testbus"):
            continue
        if model == "rhigh" and set(nodes[:2]) & {"t0", "t1"}:
            continue
        kept.append(line)
    for needed in ("xcore", "xvref", "xrin_p", "xrf_p1", "xrf_p2", "xcf_p"):
        if needed not in named:
            raise SizingError(f"bb_channel has no element {needed}")
    return ports, kept, named


@dataclass
class BusCell:
    """The bb_testbus subcircuit and the level that turns each of its select ports off."""
    text: str
    ports: list
    off_levels: dict


def read_testbus(text):
    """bb_testbus from a netlist, with its gates' off levels taken from the device types."""
    subckts = subcircuits(text)
    if "bb_testbus" not in subckts:
        raise SizingError('the netlist has no subcircuit bb_testbus; the sizing bench needs cell = ["bb_ota", "bb_testbus"]')
    ports, body = subckts["bb_testbus"]
    missing = [node for node in BUS_NODES if node not in ports]
    if missing:
        raise SizingError(f"bb_testbus has no port {', '.join(missing)}")

    # hold every NMOS gate low and every PMOS gate high
    levels = {}
    for line in body:
        instance, nodes, model, parameters = element(line)
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        gate, level = nodes[1], "0" if model == "sg13_lv_nmos" else "{vdd}"
        if gate not in ports or gate in BUS_NODES:
            raise SizingError(f"bb_testbus: the gate of {instance} is {gate}, not a select port")
        if levels.setdefault(gate, level) != level:
            raise SizingError(f"bb_testbus: select {gate} drives both NMOS and PMOS gates, so no level turns it off")
    loose = [port for port in ports if port not in BUS_NODES and port not in levels]
    if loose or not levels:
        raise SizingError(f"bb_testbus: ports {' '.join(loose) or '(none)'} are neither a select nor a known node")

    block = re.search(r"^\s*\.subckt\s+bb_testbus\b.*?^\s*\.ends\b.*?$", text, re.M | re.S | re.I)
    return BusCell(block[0] + "\n", ports, levels)


def bus_instance(named, bus):
    """The channel's bb_testbus line and the off source of each select net."""
    found = [(nodes, line) for nodes, model, line in named.values() if model == "bb_testbus"]
    if len(found) != 1:
        raise SizingError(f"bb_channel holds {len(found)} bb_testbus instances, not one")
    nodes, line = found[0]
    if len(nodes) != len(bus.ports):
        raise SizingError(f"bb_channel connects {len(nodes)} nets to bb_testbus, which has {len(bus.ports)} ports")
    nets = dict(zip(bus.ports, nodes))
    core = named.get("xcore")
    if core is None or nets["cm1"] not in core[0] or nets["cm2"] not in core[0]:
        raise SizingError("bb_channel: the bus's cm1 and cm2 are not nets of Xcore")
    sources = [f"Vbus_{nets[port]} {nets[port]} 0 {level}" for port, level in bus.off_levels.items()]
    return [line] + sources
