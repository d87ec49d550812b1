"""Unit tables of the kit inverters and sg13_lv devices."""

import os
import re
from pathlib import Path

import numpy as np

from . import SizingError
from .netlist import KIT_STRENGTHS, MOS_MODELS, element, spice_number, subcircuits
from .stages import PIN_C, PIN_R
from .spice import read_columns, write_complex
from .tables import write_table

MISMATCH_STRENGTHS = (1, 4)
MISMATCH_SAMPLES = 200
SWEEP_STEP = 0.005
DRAIN_STEP = 0.01
CAP_FREQUENCY = 1e6

# The estimator and feed nodes sit tens of mV from the trip point, and up to 250 mV at the skewed corners,
# so the current of one inv_1 is tabled over its whole input and output range.
IV_STEP = 0.01

# Probe vref with 1 uA, not 1 A. Tens of kV on vref would reach cm1 through the bus's off gates.
VREF_PROBE_A = 1e-6

# two square cap_cmim sizes (m), which separate the area term from the edge term
CMIM_SIDES = (20e-6, 60e-6)
SELECTABLE = ("vref", "cm1", "cm2")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's cell SPICE cannot be found")
    path = Path(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SizingError(f"the kit's cell SPICE is missing: {path}")
    return path.read_text()


def kit_cells(library, strengths):
    """The .subckt text of the kit inverters of the given strengths."""
    blocks = []
    for strength in strengths:
        name = f"sg13g2_inv_{strength}"
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", library, re.M | re.S | re.I)
        if not match:
            raise SizingError(f"the kit's cell SPICE has no {name}")
        blocks.append(match[0])
    return "\n".join(blocks) + "\n"


def as_extracted(cells_text, pre_layout):
    """Kit cells with every finger split into a device of its own, as an extraction gives them.

    Each finger takes its share of the width and the junction areas and perimeters, so the totals stay
    the kit's, and every device carries the pre_layout value of the extracted netlist.
    """
    lines = []
    for line in cells_text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x" or words[-1].lower() in (".ends",):
            lines.append(line)
            continue
        name, nodes, model, parameters = element(line)
        if model not in MOS_MODELS:
            lines.append(line)
            continue
        fingers = round(spice_number(parameters.get("ng", "1")))
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in parameters]
        if fingers < 1 or missing:
            raise SizingError(f"kit device {name} gives {fingers} fingers and lacks {' '.join(missing) or 'nothing'}")
        shared = {key: spice_number(parameters[key]) / fingers for key in ("w", "ad", "as", "pd", "ps")}
        for finger in range(fingers):
            lines.append(f"{name}_{finger} {' '.join(nodes)} {model} w={shared['w']:.6g} l={parameters['l']} ng=1 "
                         f"ad={shared['ad']:.6g} as={shared['as']:.6g} pd={shared['pd']:.6g} ps={shared['ps']:.6g} "
                         f"pre_layout={pre_layout:g}")
    return "\n".join(lines) + "\n"


def unit_devices(library):
    """The parameter text of the NMOS and PMOS of sg13g2_inv_1."""
    ports, body = subcircuits(library)["sg13g2_inv_1"]
    found = {}
    for line in body:
        name, nodes, model, parameters = element(line)
        kept = " ".join(f"{key}={value}" for key, value in parameters.items() if key != "m")
        found[model] = kept
    if sorted(found) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise SizingError("sg13g2_inv_1 of the kit is not one NMOS and one PMOS")
    return found


def device_width(parameters):
    match = re.search(r"\bw=(\S+)", parameters)
    if not match:
        raise SizingError("a device of sg13g2_inv_1 gives no width")
    return spice_number(match[1])


def mismatch_header(header):
    """The corner header with the MOS section swapped for its mismatch variant."""
    lines, swapped = [], 0
    for line in header.splitlines():
        match = re.match(r"(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*$", line, re.I)
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
            swapped += 1
        lines.append(line)
    if swapped != 1:
        raise SizingError("the corner header loads cornerMOSlv.lib not exactly once, so no mismatch variant can be made")
    return "\n".join(lines) + "\n"


def _network_element(named, key, new_name, first, second):
    nodes, model, line = named[key]
    parameters = " ".join(word for word in line.split() if "=" in word)
    return f"{new_name} {first} {second} 0 {model} {parameters}"


def _bus_lines(bus):
    """bb_testbus with its gates off, cm1 and cm2 driven, vref on bb_vref and its pin loaded as in the specification."""
    nets = {port: f"bus_{port}" for port in bus.ports} | {"vdd": "vdd", "vss": "0"}
    lines = [bus.text]
    lines += [f"Vbus_{port} bus_{port} 0 {level}" for port, level in bus.off_levels.items()]
    lines += ["Vbus_cm1 bus_cm1 0 dc {vdd/2} ac 0", "Vbus_cm2 bus_cm2 0 dc {vdd/2} ac 0",
              f"Rbus_pin bus_atest 0 {PIN_R:g}", f"Cbus_pin bus_atest 0 {PIN_C:g}",
              "Xbus " + " ".join(nets[port] for port in bus.ports) + " bb_testbus"]
    return lines


def _gate_lines(bus):
    """A bus with each node's gate on and one with every gate off, each port held by its own source."""
    lines = []
    for case in SELECTABLE + ("off",):
        levels = dict(bus.off_levels) | (bus.on_levels(case) if case != "off" else {})
        nets = {port: f"{case}_{port}" for port in bus.ports} | {"vdd": "vdd", "vss": "0"}
        lines += [f"Vsel_{case}_{port} {case}_{port} 0 {level}" for port, level in levels.items()]
        lines += [f"Vsel_{case}_{node} {case}_{node} 0 dc {{vdd/2}} ac 0" for node in SELECTABLE + ("atest",)]
        lines.append(f"Xsel_{case} " + " ".join(nets[port] for port in bus.ports) + " bb_testbus")
    return lines


def unit_deck(header_path, cells_text, devices, named, vref_path, bus):
    lines = ["* sizing unit tables", f".include {header_path}", cells_text, f".include {vref_path}"]

    # place each strength tied, open and noise-biased
    for strength in KIT_STRENGTHS:
        cell = f"sg13g2_inv_{strength}"
        lines += [
            f"Vsup_tie{strength} sup_tie{strength} 0 {{vdd}}",
            f"Xtie{strength} tie{strength} tie{strength} sup_tie{strength} 0 {cell}",
            f"Vin{strength} in{strength} 0 dc 0 ac 0",
            f"Vout{strength} out{strength} 0 dc 0 ac 0",
            f"Xopen{strength} out{strength} in{strength} vdd 0 {cell}",
            f"Vnin{strength} nin{strength} 0 dc 0 ac 0",
            f"Vnref{strength} nref{strength} 0 dc 0",
            f"Lnbias{strength} nout{strength} nref{strength} 1e9",
            f"Xnoise{strength} nout{strength} nin{strength} vdd 0 {cell}",
        ]
    lines.append("Vdd vdd 0 {vdd}")

    # sweep the inv_1 devices at three drain voltages
    lines.append("Vsweep sweep 0 dc 0")
    lines.append("Epgate vdd pgate sweep 0 1")
    for index, offset in enumerate((-DRAIN_STEP, 0.0, DRAIN_STEP)):
        lines += [
            f"Vnd{index} nd{index} 0 {{vdd/2{offset:+g}}}",
            f"Xmn{index} nd{index} sweep 0 0 sg13_lv_nmos {devices['sg13_lv_nmos']}",
            f"Vpd{index} vdd pd{index} {{vdd/2{offset:+g}}}",
            f"Xmp{index} pd{index} pgate vdd vdd sg13_lv_pmos {devices['sg13_lv_pmos']}",
        ]

    # add the network passives and bb_vref
    lines += [
        "Vra ra 0 dc {vdd/2} ac 1", "Vrb rb 0 dc {vdd/2}",
        _network_element(named, "xrin_p", "Xrin", "ra", "rb"),
        "Vfa fa 0 dc {vdd/2} ac 1", "Vfb fb 0 dc {vdd/2}",
        _network_element(named, "xrf_p1", "Xrf1", "fa", "fmid"),
        _network_element(named, "xrf_p2", "Xrf2", "fmid", "fb"),
        "Vca ca 0 dc {vdd/2} ac 1", "Vcb cb 0 dc {vdd/2}",
        f"Xcf ca cb {' '.join(word for word in named['xcf_p'][2].split()[3:])}",
        "Vvref_sup vref_sup 0 {vdd}",
        "Xvref bus_vref vref_sup 0 bb_vref",
        "Ivref 0 bus_vref dc 0 ac 0",
    ]
    for index, side in enumerate(CMIM_SIDES):
        lines += [f"Vcmim{index} cmim{index} 0 dc 0 ac 0", f"Xcmim{index} cmim{index} 0 cap_cmim w={side:g} l={side:g}"]
    lines += _bus_lines(bus)
    lines += _gate_lines(bus)

    # find the trip points first
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    trips = []
    for strength in KIT_STRENGTHS:
        control.append(f"let trip{strength} = v(tie{strength})")
        control.append(f"let current{strength} = -i(vsup_tie{strength})")
        trips += [f"trip{strength}", f"current{strength}"]
    control += ["let vref_current = -i(vvref_sup)", "let vref = v(bus_vref)", "let supply = v(vdd)",
                "wrdata trips.txt " + " ".join(trips + ["vref_current", "vref", "supply"]),
                'set supply_text = "$&supply"']
    for strength in KIT_STRENGTHS:
        for source in ("vin", "vout", "vnin", "vnref"):
            control.append(f"alter {source}{strength} dc = $&trip{strength}")

    # bias the bus's cm nodes where a unit diode sits, and each selected pin at its node's level
    control += ["alter vbus_cm1 dc = $&trip1", "alter vbus_cm2 dc = $&trip1"]
    for case in SELECTABLE + ("off",):
        control += [f"alter vsel_{case}_cm1 dc = $&trip1", f"alter vsel_{case}_cm2 dc = $&trip1",
                    f"alter vsel_{case}_vref dc = $&vref",
                    f"alter vsel_{case}_atest dc = {'$&vref' if case == 'vref' else '$&trip1'}"]

    # drive the input, then the output; vref takes a current, which sees bb_vref and the bus's off vref gate
    for strength in KIT_STRENGTHS:
        control.append(f"alter vin{strength} ac = 1")
    control += ["alter vbus_cm1 ac = 1", f"alter ivref ac = {VREF_PROBE_A:g}"]
    driven = [f"vcmim{index}" for index in range(len(CMIM_SIDES))]
    driven += [f"vsel_{case}_{case}" for case in SELECTABLE] + ["vsel_off_vref"]
    control += [f"alter {source} ac = 1" for source in driven]
    control.append(f"ac dec 1 1 {CAP_FREQUENCY:g}")
    names = []
    for strength in KIT_STRENGTHS:
        control += [f"let y11_{strength} = -i(vin{strength})", f"let y21_{strength} = -i(vout{strength})"]
        names += [f"y11_{strength}", f"y21_{strength}"]
    names += ["rin", "rf", "cf", "bus_cm1", "vref_y", "bus_vref"]
    control += ["let rin = -i(vra)", "let rf = -i(vfa)", "let cf = -i(vca)", "let bus_cm1 = -i(vbus_cm1)",
                f"let vref_y = {VREF_PROBE_A:g} / v(bus_vref)", "let bus_vref = -i(vsel_off_vref)"]
    for index in range(len(CMIM_SIDES)):
        control.append(f"let cmim{index} = -i(vcmim{index})")
        names.append(f"cmim{index}")
    for case in SELECTABLE:
        control.append(f"let gate_{case} = -i(vsel_{case}_{case})")
        names.append(f"gate_{case}")
    control += write_complex("twoport_in.txt", names)
    control += [f"alter {source} ac = 0" for source in driven]
    for strength in KIT_STRENGTHS:
        control += [f"alter vin{strength} ac = 0", f"alter vout{strength} ac = 1"]
    control += ["alter vbus_cm1 ac = 0", "alter ivref ac = 0", "alter vbus_cm2 ac = 1", f"ac dec 1 1 {CAP_FREQUENCY:g}"]
    names = ["bus_cm2"]
    control.append("let bus_cm2 = -i(vbus_cm2)")
    for strength in KIT_STRENGTHS:
        control += [f"let y12_{strength} = -i(vin{strength})", f"let y22_{strength} = -i(vout{strength})"]
        names += [f"y12_{strength}", f"y22_{strength}"]
    control += write_complex("twoport_out.txt", names)

    # keep each noise spectrum plot
    for strength in KIT_STRENGTHS:
        control += [f"noise v(nout{strength}) vnin{strength} dec 1 1e3 1e6", "setplot previous",
                    f"let noise{strength} = inoise_spectrum", f"wrdata noise{strength}.txt noise{strength}"]

    # sweep the devices
    control.append(f"dc vsweep 0 $supply_text {SWEEP_STEP:g}")
    currents = []
    for index in range(3):
        control += [f"let idn{index} = -i(vnd{index})", f"let idp{index} = -i(vpd{index})"]
        currents += [f"idn{index}", f"idp{index}"]
    control += ["wrdata sweep.txt " + " ".join(currents), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def iv_deck(header_path, cells_text):
    """One inv_1 held at every point of an input and output grid, in a deck of its own.

    Every point of a sweep solves the whole deck, so the walk stays out of the unit deck. One rising sweep
    walks the grid, because the wrdata reader takes one rising scale.
    """
    lines = ["* sizing inverter current over its input and output", f".include {header_path}", cells_text,
             "Vdd vdd 0 {vdd}", f".param iv_points = {{floor(vdd / {IV_STEP:g} + 0.5) + 1}}", "Vivwalk ivwalk 0 dc 0",
             f"Bivin ivin 0 v = {IV_STEP:g} * floor((v(ivwalk) + 0.5) / iv_points)",
             f"Bivout ivset 0 v = {IV_STEP:g} * (v(ivwalk) - iv_points * floor((v(ivwalk) + 0.5) / iv_points))",
             "Viv ivout ivset dc 0", "Xiv ivout ivin vdd 0 sg13g2_inv_1"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
               "let iv_points = floor(v(vdd) / " + f"{IV_STEP:g}" + " + 0.5) + 1",
               "let iv_last = iv_points * iv_points - 1", "dc vivwalk 0 $&iv_last 1", "let iv_in = v(ivin)",
               "let iv_out = v(ivout)", "let iv_current = i(viv)", "wrdata iv.txt iv_in iv_out iv_current",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def mismatch_deck(header_text, cells_text, instance_only):
    lines = ["* sizing mismatch of the trip point", header_text, cells_text, "Vdd vdd 0 {vdd}"]

    # zero the area-scaled draws to leave the per-instance dl and dw draws alone
    if instance_only:
        lines.append(".param sg13g2_lv_nmos_delvto_mm=0 sg13g2_lv_pmos_delvto_mm=0 "
                     "sg13g2_lv_nmos_factuo_mm=0 sg13g2_lv_pmos_factuo_mm=0")
    names = []
    for strength in MISMATCH_STRENGTHS:
        for sample in range(MISMATCH_SAMPLES):
            node = f"t{strength}_{sample}"
            lines.append(f"X{node} {node} {node} vdd 0 sg13g2_inv_{strength}")
            names.append(f"v({node})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for start in range(0, len(names), 100):
        lines.append(f"wrdata trips_{'instance' if instance_only else 'full'}_{start // 100}.txt " + " ".join(names[start:start + 100]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_header(header, corner):
    """The corner header rewritten for another corner of the specification."""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines, seen = [f"* {corner['name']}"], set()
    for line in header.splitlines()[1:] if header.startswith("*") else header.splitlines():
        match = re.match(r"(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib\s+)\w+?(_mismatch)?\s*$", line, re.I)
        if match:
            kind = next(key for key in sections if key.lower() == match[2].lower())
            line = match[1] + sections[kind] + (match[3] or "")
            seen.add(kind)
        elif re.match(r"\.temp\s", line, re.I):
            line = f".temp {corner['temp']}"
            seen.add("temp")
        elif re.match(r"\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={corner['vdd']}"
            seen.add("vdd")
        lines.append(line)
    missing = {"MOSlv", "temp", "vdd"} - seen
    if missing:
        raise SizingError(f"the corner header lacks {', '.join(sorted(missing))}, so it cannot be rewritten for {corner['name']}")
    return "\n".join(lines) + "\n"


def unit_job(folder, header_path, channel_named, vref_path, bus, pre_layout=None):
    """The unit deck of one corner; with pre_layout, the kit cells take the form of an extraction."""
    library = kit_library()
    cells_text, devices = kit_cells(library, KIT_STRENGTHS), unit_devices(library)
    if pre_layout is not None:
        cells_text = as_extracted(cells_text, pre_layout)
        devices = {model: f"{parameters} pre_layout={pre_layout:g}" for model, parameters in devices.items()}
    return ("unit", folder, unit_deck(header_path, cells_text, devices, channel_named, vref_path, bus))


def iv_job(folder, header_path, pre_layout=None):
    """The inverter-curve deck of one corner, its inv_1 in the same form as the unit deck's."""
    cells_text = kit_cells(kit_library(), (1,))
    if pre_layout is not None:
        cells_text = as_extracted(cells_text, pre_layout)
    return ("iv", folder, iv_deck(header_path, cells_text))


def mismatch_jobs(folder, header_path):
    library = kit_library()
    cells_text = kit_cells(library, MISMATCH_STRENGTHS)
    header = mismatch_header(Path(header_path).read_text())
    return [(f"mismatch_{kind}", folder, mismatch_deck(header, cells_text, kind == "instance"))
            for kind in ("full", "instance")]


def unit_tables(folder, corner, library=None):
    """Read the unit run of one corner and write its unit, passives and gm/ID tables."""
    folder = Path(folder)
    devices = unit_devices(library or kit_library())
    meta = {"corner": corner}

    # read trip points and currents
    trips = read_columns(folder / "trips.txt", [f"trip{s}" for s in KIT_STRENGTHS] + ["vref_current", "vref", "supply"])
    supply = float(trips["supply"][0])
    meta["vdd"] = f"{supply:g}"
    meta["vref"] = f"{float(trips['vref'][0]):.7g}"
    needed = ["re_bus_cm1", "im_bus_cm1", "re_vref_y", "im_vref_y", "im_bus_vref"]
    needed += [f"{part}_{name}" for part in ("re", "im")
               for name in [f"cmim{index}" for index in range(len(CMIM_SIDES))] + [f"gate_{case}" for case in SELECTABLE]]
    inward = {"in": read_columns(folder / "twoport_in.txt", needed),
              "out": read_columns(folder / "twoport_out.txt", ["re_bus_cm2", "im_bus_cm2"])}

    # reduce the two-port per strength
    unit = {column: [] for column in ("strength", "trip", "current", "g", "go", "gain", "cin", "cout", "cmiller",
                                      "noise_1k", "noise_100k", "noise_1m")}
    omega = 2 * np.pi * CAP_FREQUENCY
    frequency = inward["in"]["frequency"]
    low, high = int(np.argmin(frequency)), int(np.argmax(frequency))
    for strength in KIT_STRENGTHS:
        y11 = inward["in"][f"re_y11_{strength}"] + 1j * inward["in"][f"im_y11_{strength}"]
        y21 = inward["in"][f"re_y21_{strength}"] + 1j * inward["in"][f"im_y21_{strength}"]
        y12 = inward["out"][f"re_y12_{strength}"] + 1j * inward["out"][f"im_y12_{strength}"]
        y22 = inward["out"][f"re_y22_{strength}"] + 1j * inward["out"][f"im_y22_{strength}"]
        noise = read_columns(folder / f"noise{strength}.txt", [f"noise{strength}"])
        spectrum = dict(zip(np.round(noise["frequency"]).astype(int), noise[f"noise{strength}"]))
        if not {1000, 100000, 1000000} <= set(spectrum):
            raise SizingError(f"the noise run of sg13g2_inv_{strength} lacks 1 kHz, 100 kHz or 1 MHz")
        g, go = y21[low].real, y22[low].real
        unit["strength"].append(strength)
        unit["trip"].append(float(trips[f"trip{strength}"][0]))
        unit["current"].append(float(trips[f"current{strength}"][0]) * 1e6)
        unit["g"].append(g * 1e6)
        unit["go"].append(go * 1e6)
        unit["gain"].append(g / go if go > 0 else float("nan"))
        unit["cin"].append(y11[high].imag / omega * 1e15)
        unit["cout"].append(y22[high].imag / omega * 1e15)
        unit["cmiller"].append(-y12[high].imag / omega * 1e15)
        unit["noise_1k"].append(spectrum[1000] * 1e9)
        unit["noise_100k"].append(spectrum[100000] * 1e9)
        unit["noise_1m"].append(spectrum[1000000] * 1e9)
    tables = {"inverter_unit": write_table(folder / "inverter_unit.txt", "inverter_unit", unit, meta)}

    # reduce the passives
    passives = {
        "r_in": 1e-3 / inward["in"]["re_rin"][low],
        "r_f": 1e-3 / inward["in"]["re_rf"][low],
        "c_f": inward["in"]["im_cf"][high] / omega * 1e12,
        "vref_current": float(trips["vref_current"][0]) * 1e6,
        "bus_cm1": inward["in"]["im_bus_cm1"][high] / omega * 1e15,
        "bus_cm2": inward["out"]["im_bus_cm2"][high] / omega * 1e15,
        "r_vref": 1e-3 / inward["in"]["re_vref_y"][low],
        "c_vref": inward["in"]["im_vref_y"][high] / omega * 1e15,
        "bus_vref": inward["in"]["im_bus_vref"][high] / omega * 1e15,
    }
    passives |= cmim_terms([inward["in"][f"im_cmim{index}"][high] / omega for index in range(len(CMIM_SIDES))])
    for case in SELECTABLE:
        passives[f"gate_r_{case}"] = 1e-3 / inward["in"][f"re_gate_{case}"][low]
        passives[f"gate_c_{case}"] = inward["in"][f"im_gate_{case}"][high] / omega * 1e15
    tables["passives"] = write_table(folder / "passives.txt", "passives", passives, meta)

    # table the held inv_1; its source takes the current that the inverter drives into its output
    iv = read_columns(folder / "iv.txt", ["iv_in", "iv_out", "iv_current"])
    tables["inverter_iv"] = write_table(folder / "inverter_iv.txt", "inverter_iv",
                                        {"vin": iv["iv_in"], "vout": iv["iv_out"], "current": iv["iv_current"] * 1e6},
                                        meta)

    # differentiate the device sweeps
    sweep = read_columns(folder / "sweep.txt", ["idn0", "idn1", "idn2", "idp0", "idp1", "idp2"])
    gate = sweep[next(name for name in sweep if name not in {"idn0", "idn1", "idn2", "idp0", "idp1", "idp2"})]
    for kind, model, column in (("n", "sg13_lv_nmos", "vgs"), ("p", "sg13_lv_pmos", "vsg")):
        current = sweep[f"id{kind}1"]
        width_um = device_width(devices[model]) * 1e6
        keep = gate > 0
        gm = np.gradient(current, SWEEP_STEP)
        gds = (sweep[f"id{kind}2"] - sweep[f"id{kind}0"]) / (2 * DRAIN_STEP)
        table = {column: gate[keep], "id": current[keep] * 1e6, "gm": gm[keep] * 1e6, "gds": gds[keep] * 1e6,
                 "gm_id": gm[keep] / current[keep], "id_w": current[keep] * 1e6 / width_um}
        name = f"gmid_{kind}mos"
        tables[name] = write_table(folder / f"{name}.txt", name, table, meta | {"vds": f"{supply / 2:g}"})
    return tables


def cmim_terms(capacitances, sides=CMIM_SIDES):
    """Area (fF/um2) and edge (fF/um) terms of cap_cmim from squares of the given sides (m) and their capacitances (F)."""
    if len(capacitances) != len(sides) or len(sides) != 2:
        raise SizingError("the cap_cmim terms need two squares")
    sides_um = [side * 1e6 for side in sides]
    matrix = np.array([[side ** 2, 4 * side] for side in sides_um])
    area, edge = np.linalg.solve(matrix, np.asarray(capacitances, float) * 1e15)
    return {"cmim_area": float(area), "cmim_edge": float(edge)}


def mismatch_table(folder, corner):
    """Trip-point spread of inv_1 and inv_4, with every draw and with the per-instance draws alone."""
    folder = Path(folder)
    mismatch = {"strength": [], "samples": [], "sigma_full": [], "sigma_instance": []}
    spread = {}
    for kind in ("full", "instance"):
        values = {}
        for path in sorted(folder.glob(f"trips_{kind}_*.txt")):
            values |= {name: column[0] for name, column in read_columns(path, []).items()}
        spread[kind] = values
    for strength in MISMATCH_STRENGTHS:
        sigma = {}
        for kind in ("full", "instance"):
            samples = [spread[kind].get(f"v(t{strength}_{sample})") for sample in range(MISMATCH_SAMPLES)]
            if any(value is None for value in samples):
                raise SizingError(f"the {kind} mismatch run lost samples of sg13g2_inv_{strength}")
            sigma[kind] = np.std(samples, ddof=1) * 1e3
        mismatch["strength"].append(strength)
        mismatch["samples"].append(MISMATCH_SAMPLES)
        mismatch["sigma_full"].append(sigma["full"])
        mismatch["sigma_instance"].append(sigma["instance"])
    return write_table(folder / "mismatch.txt", "mismatch", mismatch, {"corner": corner})
