"""Instance counts and wire loads read from SPICE netlists."""

import re
from dataclasses import dataclass, field
from pathlib import Path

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
    """{name: (ports, body lines)} of every .subckt in a netlist; as in ngspice, the first definition of a name
    counts."""
    found, current, skipping = {}, None, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise SizingError(f"nested .subckt {words[1]} inside {current}")
            current = words[1].lower()
            skipping = current in found
            if not skipping:
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if not current:
                raise SizingError("an .ends without its .subckt")
            current = None
        elif current and not skipping:
            found[current][1].append(line)
    if current:
        raise SizingError(f".subckt {current} has no .ends")
    return found


def expand_includes(path, depth=0):
    """The text of a netlist with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 4:
        raise SizingError(f"{path} nests .include more than four levels deep")
    if not path.is_file():
        raise SizingError(f"the netlist {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", line, re.I)
        if match:
            included = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            lines.append(expand_includes(included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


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
    """Kit-cell strengths of each position; levels holds the stage's own CM error (% of vref) by corner
    name where the sizing procedure has solved it."""
    name: str
    positions: dict
    levels: dict = field(default_factory=dict, compare=False, repr=False)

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

    # sort instances into positions; wires count from the simulated netlist
    for line in body:
        if line.startswith("."):
            raise SizingError(f"{name}: unexpected control line {line.split()[0]}")
        instance, nodes, model, parameters = element(line)
        if model is None:
            spice_number(parameters["value"])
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
    return Stage(name, positions)


def read_ota(text):
    """The two stages of bb_ota and the bb_ota net of each stage port."""
    subckts = subcircuits(text)
    if "bb_ota" not in subckts:
        raise SizingError("the netlist has no subcircuit bb_ota")
    ports, body = subckts["bb_ota"]
    stages = {}
    for line in body:
        instance, nodes, model, parameters = element(line)
        if model in ("bb_stage1", "bb_stage2"):
            stages[model] = nodes
        elif model is not None or instance[0].lower() != "c":
            raise SizingError(f"bb_ota: unexpected element {instance}")
    if sorted(stages) != ["bb_stage1", "bb_stage2"]:
        raise SizingError("bb_ota must hold one bb_stage1 and one bb_stage2")
    if stages["bb_stage1"][2:4] != stages["bb_stage2"][0:2]:
        raise SizingError("bb_ota: stage 1's outputs op, om must drive stage 2's inputs ip, im")
    first, second = read_stage(subckts, "bb_stage1"), read_stage(subckts, "bb_stage2")
    nets = {label: dict(zip(STAGE_PORTS, stages[model])) for label, model in (("s1", "bb_stage1"), ("s2", "bb_stage2"))}
    return first, second, nets


# nets that every extraction ties to a supply or the substrate
_GROUND_NETS = {"0", "gnd", "vss", "vdd", "sub", "vsub", "vsubs", "substrate"}


def flat_elements(subckts, name, prefix="", mapping=None, depth=0):
    """Every element line of a subcircuit with its nodes renamed to the subcircuit's own nets.

    An instance of another subcircuit of the text is given and then expanded, and its inner nets are
    named path_net as in an extraction (x1/n becomes x1_n). Yields (name, nodes, model, parameters).
    """
    if depth > 8:
        raise SizingError(f"subcircuit {name} nests more than eight levels deep")
    ports, body = subckts[name]
    mapping = mapping if mapping is not None else {port: port for port in ports}

    def net(node):
        return mapping.get(node, node if node in ("0", "gnd") else prefix + node)

    for line in body:
        if line.startswith("."):
            continue
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            instance, nodes, model, parameters = element(line)
            yield instance, [net(node) for node in nodes], model, parameters
            if model in subckts:
                child_ports = subckts[model][0]
                if len(nodes) != len(child_ports):
                    raise SizingError(f"{name}: {instance} connects {len(nodes)} nets to {model}, which has {len(child_ports)}")
                inner = {port: net(node) for port, node in zip(child_ports, nodes)}
                yield from flat_elements(subckts, model, f"{prefix}{instance.lower()}_", inner, depth + 1)
        elif kind in "rc" and len(words) >= 4:
            instance, nodes, model, parameters = element(line)
            yield instance, [net(node) for node in nodes], None, parameters
        else:
            plain = [word for word in words if "=" not in word]
            yield words[0], [net(node.lower()) for node in plain[1:-1]], plain[-1].lower(), {}


@dataclass
class NetCapacitance:
    """Capacitors of a flattened cell: to ground or a net outside the model, and between two given nets."""
    to_ground: dict
    between: dict
    nets: set
    resistors: int


def net_capacitance(text, cell, model_nets):
    """Capacitance on each of model_nets of a cell in a netlist, hierarchical or flat.

    A capacitor from a model net to a supply, the substrate or any other net counts as a load to
    ground. One between two model nets is kept as a pair.
    """
    subckts = subcircuits(text)
    if cell not in subckts:
        raise SizingError(f"the netlist has no subcircuit {cell}")
    model_nets = set(model_nets)
    to_ground, between, seen, resistors = {}, {}, set(), 0
    for instance, nodes, model, parameters in flat_elements(subckts, cell):
        seen.update(nodes)
        kind = instance[0].lower()
        if model is None and kind == "r":
            resistors += 1
        if model is not None or kind != "c":
            continue
        value = spice_number(parameters["value"])
        first, second = nodes
        if first in model_nets and second in model_nets and first != second:
            key = tuple(sorted((first, second)))
            between[key] = between.get(key, 0.0) + value
            continue
        for node in (first, second):
            if node in model_nets:
                to_ground[node] = to_ground.get(node, 0.0) + value
    missing = sorted(model_nets - seen)
    if missing:
        raise SizingError(f"{cell} of the simulated netlist has no net {', '.join(missing)}")
    return NetCapacitance(to_ground, between, seen, resistors)


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def device_form(text, cell):
    """The pre_layout value of a cell's own MOS devices, or None where the cell holds kit cells only.

    An extraction gives every finger as a device of its own, with pre_layout=0 because it carries the
    wiring capacitance itself. The devices inside kit cells (sg13g2_*) are not the cell's own. Devices of
    several fingers or of mixed pre_layout values fail, because no unit table can stand for them.
    """
    # skip the kit cells' own devices, which a schematic netlist defines inside the text
    subckts = {name: body for name, body in subcircuits(text).items() if not name.startswith("sg13g2_")}
    found = set()
    for instance, nodes, model, parameters in flat_elements(subckts, cell):
        if model not in MOS_MODELS:
            continue
        if spice_number(parameters.get("ng", "1")) != 1:
            raise SizingError(f"{cell}: device {instance} has {parameters['ng']} fingers, not one as an extraction "
                              "gives them")
        found.add(spice_number(parameters.get("pre_layout", "1")))
    if len(found) > 1:
        raise SizingError(f"{cell}: its devices mix pre_layout values {', '.join(f'{value:g}' for value in sorted(found))}")
    return found.pop() if found else None


# the model's label of each stage port that it carries
_LABELS = {("s1", "ip"): "ip", ("s1", "im"): "im", ("s1", "vref"): "vref"}
_LABELS |= {(stage, port): f"{stage[1]}{port}" for stage in ("s1", "s2") for port in ("op", "om", "cm", "feed", "g6")}


def net_labels(nets):
    """{bb_ota net: model label} of the nets that the model carries; stage 2's inputs are stage 1's outputs."""
    labels = {}
    for (stage, port), label in _LABELS.items():
        net = nets[stage][port]
        if labels.setdefault(net, label) != label:
            raise SizingError(f"bb_ota: net {net} is both {labels[net]} and {label} of the model")
    return labels


def model_nets(nets):
    """The bb_ota nets that the model carries."""
    return set(net_labels(nets))


def stage_pins(stage, number):
    """{model label: kit-cell instances of stage number (1 or 2) with a pin on it}; an instance with both pins
    on one net counts once."""
    ports = dict(zip(STAGE_PORTS, (["ip", "im"] if number == 1 else ["1op", "1om"])
                     + [f"{number}{port}" for port in ("op", "om", "cm", "feed", "g6")] + ["vref", "vdd", "vss"]))
    found = {}
    for position, (output, control) in POSITIONS.items():
        for label in {ports[output], ports[control]}:
            found[label] = found.get(label, 0) + len(stage.positions[position])
    return found


@dataclass
class Wires:
    """Wire capacitance of bb_ota under the model's labels (ip, im, vref, 1op, 1om, 1cm, 1feed, 1g6 and the same
    for stage 2): to ground on one label, and between two labels, each pair sorted.

    pins holds the kit-cell instances of each stage with a pin on each label in the netlist that was
    extracted, {stage number: {label: count}}. With pins, the wires are shared out to the stages (share).
    """
    ground: dict = field(default_factory=dict)
    between: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    def on(self, label):
        """Every capacitance that touches a label."""
        return self.ground.get(label, 0.0) + sum(value for pair, value in self.between.items() if label in pair)

    def share(self, number, stage):
        """The wires that stage number (1 or 2) brings when it takes the place of the extracted one.

        Each label's wire is split among the instances with a pin on it, so a stage brings the share of
        its own instances, scaled to its own count. A capacitor between two labels takes half its value
        from each label. Without pins nothing is shared and the wires stay whole outside the stages.
        """
        if not self.pins:
            return Wires()
        own = stage_pins(stage, number)
        totals = {label: sum(counts.get(label, 0) for counts in self.pins.values()) for label in _all_labels(self)}

        def part(label):
            return own.get(label, 0) / totals[label] if totals[label] else 0.0

        ground = {label: value * part(label) for label, value in self.ground.items() if part(label)}
        between = {pair: value * (part(pair[0]) + part(pair[1])) / 2 for pair, value in self.between.items()
                   if part(pair[0]) or part(pair[1])}
        return Wires(ground, between)

    def whole(self, stage1, stage2):
        """Every wire of a pair of stages: the shares of both, or the wires as extracted without pins."""
        if not self.pins:
            return self
        first, second = self.share(1, stage1), self.share(2, stage2)
        ground = {label: first.ground.get(label, 0.0) + second.ground.get(label, 0.0)
                  for label in set(first.ground) | set(second.ground)}
        between = {pair: first.between.get(pair, 0.0) + second.between.get(pair, 0.0)
                   for pair in set(first.between) | set(second.between)}
        return Wires(ground, between)


def _all_labels(wires):
    return set(wires.ground) | {label for pair in wires.between for label in pair}


def core_wires(nets, capacitance, stage1=None, stage2=None):
    """The wires of a net_capacitance of bb_ota under the model's labels, with the pins of the stages that
    were extracted where they are given."""
    labels = net_labels(nets)
    ground = {labels[net]: value for net, value in capacitance.to_ground.items()}
    between = {}
    for (first, second), value in capacitance.between.items():
        pair = tuple(sorted((labels[first], labels[second])))
        between[pair] = between.get(pair, 0.0) + value
    pins = {1: stage_pins(stage1, 1), 2: stage_pins(stage2, 2)} if stage1 and stage2 else {}
    return Wires(ground, between, pins)


WRAPPER = Path("benches/bb_channel_wires.spice")
NETWORK = Path("cells/bb_network.spice")


def channel_view(root):
    """bb_channel as the testbenches simulate it, with the network's elements in place of its instance.

    The wrapper's bb_channel holds the leaves and the top's wires; the passives that the sizing flow and the
    model read are inside bb_network, so their lines are put back under their own names, on the channel's nets.
    """
    root = Path(root)
    texts = {}
    for path in (WRAPPER, NETWORK):
        if not (root / path).is_file():
            raise SizingError(f"{path} is missing")
        texts[path] = (root / path).read_text()
    wrapper, network = subcircuits(texts[WRAPPER]), subcircuits(texts[NETWORK])
    if "bb_channel" not in wrapper:
        raise SizingError(f"{WRAPPER} holds no subcircuit bb_channel")
    if "bb_network" not in network:
        raise SizingError(f"{NETWORK} holds no subcircuit bb_network")
    ports, body = wrapper["bb_channel"]
    network_ports, network_body = network["bb_network"]

    # find the one network instance
    found = [line for line in body if line.split()[0].lower().startswith("x") and element(line)[2] == "bb_network"]
    if len(found) != 1:
        raise SizingError(f"{WRAPPER}: bb_channel holds {len(found)} bb_network instances, not one")
    nodes = element(found[0])[1]
    if len(nodes) != len(network_ports):
        raise SizingError(f"{WRAPPER}: the network instance connects {len(nodes)} nets, bb_network has {len(network_ports)}")
    mapping = dict(zip(network_ports, nodes))

    # keep the network's inner nets by name, unless the channel uses the name too
    channel_nets = set(ports) | {node for line in body if line != found[0] for node in element(line)[1]}
    lines = []
    for line in network_body:
        words = line.split()
        name, local, model, _ = element(line)
        clash = [node for node in local if node not in mapping and node in channel_nets]
        if clash:
            raise SizingError(f"{NETWORK}: the inner net {clash[0]} of bb_network is also a net of bb_channel")
        renamed = [mapping.get(node, node) for node in local]
        lines.append(" ".join([words[0], *renamed, *words[1 + len(local):]]))
    body = [line for line in body if line != found[0]] + lines
    return "\n".join([f".subckt bb_channel {' '.join(ports)}", *body, ".ends bb_channel"]) + "\n"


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


def read_pair(named, nets, what):
    """Width and length (m) of a pair of bb_channel's cap_cmim, one from each of nets to vss."""
    found = {}
    for name, (nodes, model, line) in named.items():
        if model != "cap_cmim" or "vss" not in nodes[:2]:
            continue
        other = nodes[1] if nodes[0] == "vss" else nodes[0]
        if other in nets:
            parameters = element(line)[3]
            if "w" not in parameters or "l" not in parameters:
                raise SizingError(f"bb_channel: {what} {name} gives no w and l")
            if other in found:
                raise SizingError(f"bb_channel holds two cap_cmim {what}s on {other}")
            found[other] = (spice_number(parameters["w"]), spice_number(parameters["l"]))
    if sorted(found) != sorted(nets):
        raise SizingError(f"bb_channel needs one cap_cmim {what} from each of {nets[0]} and {nets[1]} to vss")
    if found[nets[0]] != found[nets[1]]:
        raise SizingError(f"bb_channel: the two {what}s differ in size")
    return found[nets[0]]


def read_load(named):
    """Width and length (m) of the output load pair of bb_channel."""
    return read_pair(named, ("outp", "outm"), "load")


def read_input_pair(named):
    """Width and length (m) of the input capacitor pair of bb_channel, on the OTA inputs."""
    return read_pair(named, ("ip", "im"), "input capacitor")


@dataclass
class BusCell:
    """The bb_testbus subcircuit, the level that turns each of its select ports off, and the selects of each node."""
    text: str
    ports: list
    off_levels: dict
    selects: dict = field(default_factory=dict)

    def on_levels(self, node):
        """{select port: level} that connect node to the pin."""
        flip = {"0": "{vdd}", "{vdd}": "0"}
        return {port: flip[self.off_levels[port]] for port in self.selects[node]}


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
    levels, selects = {}, {node: set() for node in ("vref", "cm1", "cm2")}
    for line in body:
        instance, nodes, model, parameters = element(line)
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        gate, level = nodes[1], "0" if model == "sg13_lv_nmos" else "{vdd}"
        if gate not in ports or gate in BUS_NODES:
            raise SizingError(f"bb_testbus: the gate of {instance} is {gate}, not a select port")
        if levels.setdefault(gate, level) != level:
            raise SizingError(f"bb_testbus: select {gate} drives both NMOS and PMOS gates, so no level turns it off")
        for node in (nodes[0], nodes[2]):
            if node in selects:
                selects[node].add(gate)
    loose = [port for port in ports if port not in BUS_NODES and port not in levels]
    if loose or not levels:
        raise SizingError(f"bb_testbus: ports {' '.join(loose) or '(none)'} are neither a select nor a known node")

    # each node takes one transmission gate
    for node, gates in selects.items():
        kinds = [levels[gate] for gate in gates]
        if kinds.count("0") != 1 or kinds.count("{vdd}") != 1:
            raise SizingError(f"bb_testbus: {node} is reached by {kinds.count('0')} NMOS and {kinds.count('{vdd}')} "
                              "PMOS gates, not by one transmission gate")

    block = re.search(r"^\s*\.subckt\s+bb_testbus\b.*?^\s*\.ends\b.*?$", text, re.M | re.S | re.I)
    return BusCell(block[0] + "\n", ports, levels, {node: sorted(gates) for node, gates in selects.items()})


def bus_nets(named, bus):
    """The channel's bb_testbus line and the channel net on each of its ports."""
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
    return line, nets


def bus_instance(named, bus):
    """The channel's bb_testbus line and the off source of each select net."""
    line, nets = bus_nets(named, bus)
    sources = [f"Vbus_{nets[port]} {nets[port]} 0 {level}" for port, level in bus.off_levels.items()]
    return [line] + sources


def code_levels(named, bus):
    """{test code: {off source of a select net: level}} that select each node of the bus in turn."""
    _, nets = bus_nets(named, bus)
    return {code: {f"vbus_{nets[port]}": level for port, level in bus.on_levels(node).items()}
            for code, node in (("01", "vref"), ("10", "cm1"), ("11", "cm2"))}
