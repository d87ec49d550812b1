"""ngspice decks of the model bench."""

import re

from sizing.netlist import element
from sizing.spice import write_complex

from . import ModelError

SWEEP_SPAN_V = 0.01
SWEEP_STEP_V = 1e-5
NOISE_RANGE = "dec 5 100 1e6"
AC_RANGE = "dec 10 1e3 1e9"
PASSIVE_RANGE = "dec 1 1e3 1e6"
HELD_SPAN_V = 0.04
HELD_STEP_V = 2e-5
HOLD_OPEN_F = 1e-18
HOLD_SHORT_F = 1.0
TONE_HZ = 100e3
TONE_STEP_S = 10e-9
TONE_PERIODS = 20

# groups of the channel's kit passives, each measured alone
PASSIVE_GROUPS = {
    "rin_p": r"xrin_p", "rin_m": r"xrin_m", "rf_p": r"xrf_p\d*", "rf_m": r"xrf_m\d*",
    "cf_p": r"xcf_p", "cf_m": r"xcf_m", "cload_p": r"xcload_p", "cload_m": r"xcload_m",
    "cin_p": r"xcin_p", "cin_m": r"xcin_m",
}


def _head(title, header_path, netlist_path=None):
    lines = [f"* {title}", f".include {header_path}"]
    if netlist_path:
        lines.append(f".include {netlist_path}")
    return lines


def _core(straps):
    return ["Vdd vdd 0 {vdd}", "Vvss vss 0 0", "Xvref vref vdd vss bb_vref",
            "Xcore ip im op om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss bb_ota", *straps]


def block_deck(header_path, netlist_path, straps):
    """bb_ota alone with the channel's straps, its inputs driven from one differential source at vdd/2."""
    lines = _head("model bb_ota block runs", header_path, netlist_path)
    lines += _core(straps)
    lines += ["Vmid mid 0 {vdd/2}", "Vin drive 0 dc 0 ac 1",
              "Eip ip_drive mid drive 0 0.5", "Eim im_drive mid drive 0 -0.5",
              "Vsense_p ip_drive ip 0", "Vsense_m im_drive im 0",
              "Iout_p 0 op dc 0 ac 0", "Iout_m 0 om dc 0 ac 0",
              f"Chold_p op 0 {HOLD_OPEN_F:g}", f"Chold_m om 0 {HOLD_OPEN_F:g}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # sweep the differential input at DC
    control += [f"dc vin {-SWEEP_SPAN_V:g} {SWEEP_SPAN_V:g} {SWEEP_STEP_V:g}",
                "let vod = v(op) - v(om)", "let out_cm = (v(op) + v(om)) / 2",
                "let stage1_cm = (v(xcore.o1p) + v(xcore.o1m)) / 2", "let ref = v(vref)",
                "wrdata transfer.txt vod out_cm stage1_cm ref"]

    # drive the input: both stages and the input admittance, outputs open
    control += [f"ac {AC_RANGE}", "let stage1 = v(xcore.o1p) - v(xcore.o1m)", "let output = v(op) - v(om)",
                "let input_y = i(vsense_p) / v(ip)"]
    control += write_complex("forward.txt", ["stage1", "output", "input_y"])

    # hold the outputs at AC ground, so that stage 2 puts only its own capacitance on stage 1
    control += [f"alter chold_p = {HOLD_SHORT_F:g}", f"alter chold_m = {HOLD_SHORT_F:g}", f"ac {AC_RANGE}",
                "let stage1_held = v(xcore.o1p) - v(xcore.o1m)",
                f"alter chold_p = {HOLD_OPEN_F:g}", f"alter chold_m = {HOLD_OPEN_F:g}"]
    control += write_complex("forward_held.txt", ["stage1_held"])

    # drive the outputs, differential then common mode, inputs held
    control += ["alter vin ac = 0", "alter iout_p ac = 0.5", "alter iout_m ac = -0.5", f"ac {AC_RANGE}",
                "let dm_y = 1 / (v(op) - v(om))"]
    control += write_complex("output_dm.txt", ["dm_y"])
    control += ["alter iout_m ac = 0.5", f"ac {AC_RANGE}", "let cm_y = 0.5 / v(op)"]
    control += write_complex("output_cm.txt", ["cm_y"])
    control += ["alter iout_p ac = 0", "alter iout_m ac = 0"]

    # refer the output noise to the input
    control += ["alter vin ac = 1", f"noise v(op,om) vin {NOISE_RANGE}", "setplot previous",
                "let density = inoise_spectrum", "wrdata noise.txt density"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def held_deck(header_path, netlist_path, straps):
    """bb_ota with both outputs held at vref, so that stage 2 delivers its whole output current."""
    lines = _head("model bb_ota with its outputs held", header_path, netlist_path)
    lines += _core(straps)
    lines += ["Vmid mid 0 {vdd/2}", "Vin drive 0 dc 0",
              "Eip ip mid drive 0 0.5", "Eim im mid drive 0 -0.5",
              "Ehold_p hold_p 0 vref 0 1", "Ehold_m hold_m 0 vref 0 1",
              "Vout_p op hold_p 0", "Vout_m om hold_m 0"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"dc vin {-HELD_SPAN_V:g} {HELD_SPAN_V:g} {HELD_STEP_V:g}",
               "let v1 = v(xcore.o1p) - v(xcore.o1m)", "let i_out = (i(vout_p) - i(vout_m)) / 2",
               "wrdata held.txt v1 i_out", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def passive_groups(named):
    """{group: [lines]} of the channel's kit resistors and capacitors."""
    groups = {}
    for group, pattern in PASSIVE_GROUPS.items():
        found = [named[name][2] for name in sorted(named) if re.fullmatch(pattern, name)]
        if not found:
            raise ModelError(f"bb_channel has no element matching {pattern.upper()}")
        groups[group] = found
    return groups


def _ends(lines, group):
    """The two nets that a chain of two-terminal parts leaves open, in the order of the first line."""
    count, order = {}, []
    for line in lines:
        _, nodes, _, _ = element(line)
        for net in nodes[:2]:
            count[net] = count.get(net, 0) + 1
            if net not in order:
                order.append(net)
    ends = [net for net in order if count[net] == 1]
    if len(ends) != 2 or any(value > 2 for value in count.values()):
        raise ModelError(f"the {group} parts of bb_channel do not form one chain")
    return ends


def passives_deck(header_path, groups, supply_net="vss"):
    """Each group alone between two sources at vdd/2, one of them driven."""
    lines = _head("model passive units", header_path)
    lines += ["Vdd vdd 0 {vdd}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"ac {PASSIVE_RANGE}"]
    names = []
    for group, parts in groups.items():
        first, last = _ends(parts, group)
        mapping = {first: f"a_{group}", last: f"b_{group}", supply_net: "0"}
        for line in parts:
            words = line.split()
            _, nodes, _, _ = element(line)
            renamed = [mapping.get(net, f"{group}_{net}") for net in nodes]
            lines.append(" ".join([words[0] + "_" + group] + renamed + words[1 + len(nodes):]))
        lines += [f"Va_{group} a_{group} 0 dc {{vdd/2}} ac 1", f"Vb_{group} b_{group} 0 dc {{vdd/2}}"]
        control.append(f"let y_{group} = -i(va_{group})")
        names.append(f"y_{group}")
    control += write_complex("passives.txt", names)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def _bench_body(text):
    """The ac testbench without its title and its include of the channel."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError("the ac testbench has no title line")
    return [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*bb_channel\w*\.spice", line, re.I)]


def channel_deck(header_path, netlist_path, channel_path, bench_text):
    """The transistor channel in the ac testbench as it stands."""
    lines = _head("model transistor channel in the ac testbench", header_path, netlist_path)
    lines.append(f".include {channel_path}")
    return "\n".join(lines + _bench_body(bench_text)) + "\n"


def _model_body(bench_text, channel_ports, model_card, osdi_path):
    """The ac testbench's lines with the channel replaced by the model."""
    body, seen = [], False
    for line in _bench_body(bench_text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "bb_channel":
            nodes = dict(zip(channel_ports, words[1:-1]))
            missing = [port for port in MODEL_PORTS if port not in nodes]
            if missing or len(words) - 2 != len(channel_ports):
                raise ModelError(f"the ac testbench's channel does not match the ports of bb_channel: {line}")
            body.append("N" + words[0][1:] + " " + " ".join(nodes[port] for port in MODEL_PORTS) + " bb_model")
            seen = True
        elif line.strip().lower() == ".control":
            body += [line, f"pre_osdi {osdi_path}"]
        else:
            body.append(line)
    if not seen:
        raise ModelError("the ac testbench holds no instance of bb_channel")
    return [model_card] + body


MODEL_PORTS = ("inp", "inm", "outp", "outm", "vdd", "vss")


def model_card(parameters):
    return ".model bb_model bb_channel " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def model_ac_deck(header_path, bench_text, channel_ports, parameters, osdi_path):
    lines = _head("model in the ac testbench", header_path)
    lines += _model_body(bench_text, channel_ports, model_card(parameters), osdi_path)
    return "\n".join(lines) + "\n"


def model_tone_deck(header_path, bench_text, channel_ports, parameters, osdi_path, source_peak):
    """The model in the ac testbench's conditions, driven by a tone of source_peak differential."""
    lines = _head("model tone in the ac testbench", header_path)
    lines.append(".option reltol=1e-6 vntol=1e-9 abstol=1e-15")
    body = _model_body(bench_text, channel_ports, model_card(parameters), osdi_path)
    start = next(index for index, line in enumerate(body) if line.strip().lower() == ".control")
    sources = 0
    for index, line in enumerate(body[:start]):
        words = line.split()
        if words and words[0].lower() in ("vsp", "vsm"):
            body[index] = f"{line} sin(0 {source_peak / 2:.9g} {TONE_HZ:g})"
            sources += 1
    if sources != 2:
        raise ModelError("the ac testbench has no sources Vsp and Vsm to carry the tone")
    stop = TONE_PERIODS / TONE_HZ
    control = [".control", f"pre_osdi {osdi_path}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran {TONE_STEP_S:g} {stop:g} 0 {TONE_STEP_S:g}", "linearize",
               "let vin = v(src_p) - v(src_m)", "let vout = v(outp) - v(outm)", "wrdata tone.txt vin vout",
               ".endc", ".end"]
    return "\n".join(lines + body[:start] + control) + "\n"
