"""Testbench runs of bb_ota in the channel network."""

import numpy as np

from . import SizingError
from .model import loop_figures, loop_peak
from .netlist import bus_instance, code_levels
from .spice import complex_column, read_columns, write_complex
from .stages import PIN_C, PIN_R

SOURCE_R = 1e3
LOAD_C = 1e-12
# The transient starts from the operating point and only confirms it, so it stays short. On the extracted
# core a 10 us run at 5 ns steps took 18 s of the bench's 60.
SETTLE_S = 4e-6
WINDOW_S = 2e-6
STEP_S = 20e-9
RIPPLE_LIMIT_V = 1e-3
AC_RANGE = "dec 20 1e3 1e10"


def _channel_body(channel, bus, open_loop):
    """The channel's network at top level with the test bus off; open_loop drives the OTA inputs through a DC-only path."""
    ports, lines, named = channel
    body = bus_instance(named, bus)
    for line in lines:
        words = line.split()
        if words[0].lower() == "xcore" and open_loop:
            nodes = words[1:-1]
            if nodes[:2] != ["ip", "im"]:
                raise SizingError("bb_channel: Xcore does not take its inputs from ip and im")
            body.append(" ".join([words[0], "ota_ip", "ota_im"] + nodes[2:] + [words[-1]]))
        else:
            body.append(line)
    if open_loop:
        body += ["Lbreak_p ip ota_ip 1e9", "Lbreak_m im ota_im 1e9",
                 "Cdrive_p drive_p ota_ip 1", "Cdrive_m drive_m ota_im 1",
                 "Vdrive_p drive_p 0 dc 0 ac 0.5", "Vdrive_m drive_m 0 dc 0 ac -0.5"]
    return body


def _common(header_path, netlist_path, vref_path):
    return ["* sizing bb_ota testbench", f".include {header_path}", f".include {netlist_path}",
            f".include {vref_path}", "Vdd vdd 0 {vdd}", "Vvss vss 0 0",
            "Vcm src_cm 0 {vdd/2}",
            f"Vsrc_p src_p src_cm dc 0 ac 0", f"Vsrc_m src_cm src_m dc 0 ac 0",
            f"Rsrc_p src_p inp {SOURCE_R / 2:g}", f"Rsrc_m src_m inm {SOURCE_R / 2:g}",
            f"Cload_p outp 0 {LOAD_C:g}", f"Cload_m outm 0 {LOAD_C:g}",
            "Rt0 t0 0 1k", "Rt1 t1 0 1k", f"Rat atest 0 {PIN_R:g}", f"Cat atest 0 {PIN_C:g}"]


def output_injection(name, sign):
    """Voltage then current injection across the output wires, differential for sign '-', common mode for '+'."""
    other = "-0.5" if sign == "-" else "0.5"
    lines = ["alter vinj_op ac = 0.5", f"alter vinj_om ac = {other}", f"ac {AC_RANGE}",
             f"let tv = -(v(core_op) {sign} v(core_om)) / (v(outp) {sign} v(outm))"]
    lines += write_complex(f"{name}_voltage.txt", ["tv"])
    lines += ["alter vinj_op ac = 0", "alter vinj_om ac = 0", "alter iinj_op ac = 0.5", f"alter iinj_om ac = {other}",
              f"ac {AC_RANGE}", f"let into_load = -(i(vinj_op) {sign} i(vinj_om))"]
    lines += write_complex(f"{name}_current.txt", ["into_load"])
    lines += ["alter iinj_op ac = 0", "alter iinj_om ac = 0"]
    return lines


def closed_loop_deck(header_path, netlist_path, vref_path, channel, bus):
    lines = _common(header_path, netlist_path, vref_path) + _channel_body(channel, bus, False)

    # inject across the output wires and feed straps
    lines += ["Vinj_op outp core_op dc 0 ac 0", "Vinj_om outm core_om dc 0 ac 0",
              "Iinj_op 0 core_op dc 0 ac 0", "Iinj_om 0 core_om dc 0 ac 0"]
    for stage in (1, 2):
        lines += [f"Vinj_f{stage} g6_{stage} feed{stage} dc 0 ac 0", f"Iinj_f{stage} 0 feed{stage} dc 0 ac 0"]

    # Clamp the OTA input CM for AC only. This opens the outer CM loop for the stage loops
    # and leaves the bias where it was.
    lines += ["Bsense in_cm 0 v = (v(ip) + v(im)) / 2", "Rhold in_cm hold 1e9", "Chold hold 0 1",
              "Vclamp clamp_on 0 dc 0",
              "Bclamp_p 0 ip i = v(clamp_on) * (v(hold) - v(in_cm))",
              "Bclamp_m 0 im i = v(clamp_on) * (v(hold) - v(in_cm))"]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # run noise against the source
    control += ["alter vsrc_p ac = 1", "noise v(outp,outm) vsrc_p dec 1 1e4 1e6", "setplot previous",
                "let density = inoise_spectrum", "wrdata noise.txt density", "alter vsrc_p ac = 0"]

    # run the closed-loop gain
    control += ["alter vsrc_p ac = 0.5", "alter vsrc_m ac = 0.5", "ac lin 1 1e4 1e4",
                "let closed = v(outp) - v(outm)"]
    control += write_complex("closed.txt", ["closed"])
    control += ["alter vsrc_p ac = 0", "alter vsrc_m ac = 0"]

    # inject into the differential loop, then the outer CM loop with both stage loops closed, in every code
    control += output_injection("dm", "-")
    control += output_injection("outer", "+")
    control += ["let rail_level = @vdd[dc]", 'set rail_text = "$&rail_level"']
    for code, levels in code_levels(channel[2], bus).items():
        text = {"0": "0", "{vdd}": "$rail_text"}
        control += [f"alter {source} dc = {text[level]}" for source, level in levels.items()]
        control += output_injection(f"outer{code}", "+")
        control += [f"alter {source} dc = {text[flip]}" for source, flip in
                    ((source, "{vdd}" if level == "0" else "0") for source, level in levels.items())]

    # inject into each stage's CM loop
    control.append("alter vclamp dc = 1")
    for stage in (1, 2):
        control += [f"alter vinj_f{stage} ac = 1", f"ac {AC_RANGE}",
                    f"let tv = -v(feed{stage}) / v(g6_{stage})"]
        control += write_complex(f"cm{stage}_voltage.txt", ["tv"])
        control += [f"alter vinj_f{stage} ac = 0", f"alter iinj_f{stage} ac = 1", f"ac {AC_RANGE}",
                    f"let into_load = -i(vinj_f{stage})"]
        control += write_complex(f"cm{stage}_current.txt", ["into_load"])
        control.append(f"alter iinj_f{stage} ac = 0")
    control.append("alter vclamp dc = 0")

    # settle from the operating point
    control += [f"tran {STEP_S:g} {SETTLE_S:g} {SETTLE_S - WINDOW_S:g} {STEP_S:g}",
                "let out_cm = (v(outp) + v(outm)) / 2", "let stage1_cm = (v(xcore.o1p) + v(xcore.o1m)) / 2",
                "let ref = v(vref)", "let supply = -i(vdd)", "let rail = v(vdd)",
                "wrdata settled.txt out_cm stage1_cm ref supply rail", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def open_loop_deck(header_path, netlist_path, vref_path, channel, bus):
    lines = _common(header_path, netlist_path, vref_path) + _channel_body(channel, bus, True)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "ac lin 1 1e3 1e3",
               "let input = v(ota_ip) - v(ota_im)", "let middle = v(xcore.o1p) - v(xcore.o1m)",
               "let output = v(core_op) - v(core_om)"]
    control += write_complex("open.txt", ["input", "middle", "output"])
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def double_injection(folder, name):
    """Loop gain from the voltage and the current injection files of one loop."""
    voltage = read_columns(folder / f"{name}_voltage.txt", ["re_tv", "im_tv"])
    current = read_columns(folder / f"{name}_current.txt", ["re_into_load", "im_into_load"])
    frequency = voltage["frequency"]
    if len(frequency) != len(current["frequency"]) or not np.allclose(frequency, current["frequency"]):
        raise SizingError(f"the {name} injection runs used different frequencies")
    tv = complex_column(voltage, "tv")
    into_load = complex_column(current, "into_load")
    return frequency, (tv * (1 - into_load) - into_load) / (tv * into_load + 1 + into_load)


def settled_figures(columns):
    """CM errors in % of vref and supply power (W) over the settled window of the transient."""
    for name in ("out_cm", "stage1_cm"):
        ripple = np.ptp(columns[name])
        if ripple > RIPPLE_LIMIT_V:
            raise SizingError(f"{name} moves {ripple * 1e3:.2f} mV in the settled window, so the circuit has not settled")
    time = columns["time"]
    if len(time) < 2 or np.ptp(time) <= 0:
        raise SizingError("the settled window holds no time")

    def average(values):
        return float(np.trapezoid(values, time) / np.ptp(time))

    reference = average(columns["ref"])
    return {"vref": reference,
            "cm_err_pct": (average(columns["out_cm"]) - reference) / reference * 100,
            "cm1_err_pct": (average(columns["stage1_cm"]) - reference) / reference * 100,
            "power": average(columns["supply"] * columns["rail"])}


def read_results(folder):
    """Figures of the closed-loop and open-loop runs."""
    results = {}
    noise = read_columns(folder / "noise.txt", ["density"])
    at = np.flatnonzero(np.isclose(noise["frequency"], 1e5))
    if len(at) != 1:
        raise SizingError("the noise run has no point at 100 kHz")
    results["noise"] = float(noise["density"][at[0]])
    closed = read_columns(folder / "closed.txt", ["re_closed", "im_closed"])
    results["gain_db"] = float(20 * np.log10(abs(complex_column(closed, "closed")[0])))

    # read the open-loop gains
    opened = read_columns(folder / "open.txt", ["re_input", "re_middle", "re_output"])
    source, middle, output = (complex_column(opened, name)[0] for name in ("input", "middle", "output"))
    results["ad1"] = float(abs(middle / source))
    results["ad2"] = float(abs(output / middle))
    results["a0_db"] = float(20 * np.log10(abs(output / source)))

    # combine the injections; a loop below 0 dB keeps only its DC gain
    for name in ("dm", "cm1", "cm2"):
        frequency, loop = double_injection(folder, name)
        results[f"{name}_dc_db"] = float(20 * np.log10(abs(loop[0])))
        results[f"{name}_loop"] = (frequency, loop)
        if np.any(np.abs(loop) > 1):
            results[f"{name}_figures"] = loop_figures(frequency, loop)
    results["outer"] = loop_peak(*double_injection(folder, "outer"))
    results["outer_codes"] = {code: loop_peak(*double_injection(folder, f"outer{code}")) for code in ("01", "10", "11")}

    # average the settled window
    settled = read_columns(folder / "settled.txt", ["time", "out_cm", "stage1_cm", "ref", "supply", "rail"])
    results |= settled_figures(settled)
    return results
