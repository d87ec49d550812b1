"""Model parameters from bb_ota at one corner, and the model against the transistor channel."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import wrdata
from measure.report import MeasureError, Report
from measure.tone import fit_harmonics
from sizing import SizingError
from sizing.netlist import NETWORK, WRAPPER, channel_view, element, spice_number, subcircuits
from sizing.spice import complex_column, run_decks

from . import ModelError
from . import decks
from .fit import admittance, closed_loop_gain, crossing, cubic, noise_corner, poles

AC_BENCH = Path("benches/ac.sp")
MODEL_SOURCE = Path("model/bb_channel.va")
SOURCE_R = 1e3
OUTPUT_VPPD = 0.4
TRANSFER_SPAN_V = 0.25
HELD_MARGIN = 1.5
FIT_PERIODS = 10
TONE_ATTEMPTS = 4
TONE_TOLERANCE = 0.005
FORWARD_BAND = (1e3, 1e8)
OUTPUT_BAND = (1e3, 1e5)
INPUT_C_BAND = (1e5, 1e6)
LOW_HZ = 1e3
CAPACITOR_HZ = 1e6
WIRE_NETS = ("outp", "outm", "ip", "im")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# print figures and notes as the post scripts do
REPORT = Report()
figure = REPORT.figure
note = REPORT.note


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the bench runs under signoff")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise ModelError(f"{name} names no file: {found[name]}")
    return found


def ota_source(netlist):
    """The comment above bb_ota in the netlist that signoff gives, which says whether it is extracted."""
    lines = netlist.read_text().splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\s*\.subckt\s+bb_ota\s", line, re.I):
            above = lines[index - 1].lstrip("* ").strip() if index and lines[index - 1].startswith("*") else ""
            return above or "bb_ota, with no comment above it"
    raise ModelError(f"{netlist} holds no subcircuit bb_ota")


def compiled_model(root, work):
    """Compile the Verilog-A model into the run folder, so that no stale build is ever loaded."""
    source = root / MODEL_SOURCE
    if not source.is_file():
        raise ModelError(f"{MODEL_SOURCE} is missing")
    target = work / "bb_channel.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH, so the model cannot be compiled") from None
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {MODEL_SOURCE}: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def band(columns, name, low, high):
    frequency = columns["frequency"]
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(keep) < 2:
        raise ModelError(f"{name} has fewer than two points between {low:g} and {high:g} Hz")
    return frequency[keep], complex_column(columns, name)[keep]


def read_table(path, expected, scale=None, least=16):
    """A wrdata table with the named vectors, or a ModelError that says what is wrong with it."""
    try:
        table = wrdata.read(path, scale=scale, min_points=least)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    missing = [name for name in expected if name not in table.vectors]
    if missing:
        raise ModelError(f"{Path(path).name} lacks the vectors {', '.join(missing)}")
    return table


def read_columns(path, expected):
    """{name: array} of a wrdata table, its scale included."""
    table = read_table(path, expected, least=1)
    return {table.scale_name.lower(): table.scale} | {name.lower(): vector for name, vector in table.vectors.items()}


def above_half_gain(frequency, response, name):
    """The points of a low-pass response down to half its gain at the lowest frequency."""
    keep = np.abs(response) >= np.abs(response[0]) / 2
    last = int(np.argmin(keep)) if not keep.all() else len(keep)
    if last < 3:
        raise ModelError(f"{name} falls to half its gain within {last} points")
    return frequency[:last], response[:last]


def at_frequency(columns, name, frequency):
    at = np.flatnonzero(np.isclose(columns["frequency"], frequency))
    if len(at) != 1:
        raise ModelError(f"the run of {name} has no point at {frequency:g} Hz")
    return complex_column(columns, name)[at[0]]


def printed(log_text, names, run):
    """Figures that a deck echoes as name = number."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"the {run} run printed {match[1]} as {match[2]}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ModelError(f"the {run} run printed no {', '.join(missing)}")
    return found


def channel_elements(text):
    """The ports of bb_channel and its elements by name, as (nodes, model, line)."""
    found = subcircuits(text)
    if "bb_channel" not in found:
        raise ModelError(f"{WRAPPER} holds no subcircuit bb_channel")
    ports, body = found["bb_channel"]
    named = {}
    for line in body:
        name, nodes, model, _ = element(line)
        named[name.lower()] = (nodes, model, line)
    return ports, named


def channel_network(named):
    """Straps, and the plain wire capacitance on each output and each OTA input of bb_channel."""
    straps = [line for name, (nodes, model, line) in sorted(named.items()) if name.startswith("rstrap")]
    if not straps:
        raise ModelError("bb_channel has no strap resistors Rstrap_*")
    wires = {net: 0.0 for net in WIRE_NETS}
    for name, (nodes, model, line) in named.items():
        if name[0] == "c" and model is None:
            for net in wires:
                if sorted(nodes[:2]) == sorted([net, "vss"]):
                    wires[net] += spice_number(element(line)[3]["value"])
    return straps, wires


def passive_values(folder):
    """Each group's resistance at 1 kHz or capacitance at 1 MHz."""
    names = [f"y_{group}" for group in decks.PASSIVE_GROUPS]
    columns = read_columns(folder / "passives.txt", [f"re_{name}" for name in names])
    values = {}
    for group in decks.PASSIVE_GROUPS:
        if group.startswith("r"):
            values[group] = 1 / at_frequency(columns, f"y_{group}", LOW_HZ).real
        else:
            values[group] = at_frequency(columns, f"y_{group}", CAPACITOR_HZ).imag / (2 * math.pi * CAPACITOR_HZ)
        if not values[group] > 0:
            raise ModelError(f"the {group} part measures {values[group]:.4g}, not a positive value")
    return values


def block_parameters(folder, tone_current):
    """The OTA's parameters from the bb_ota runs."""
    found = {}

    # take both stage gains at the lowest frequency, outputs open
    forward = read_columns(folder / "forward.txt", ["re_stage1", "re_output", "re_input_y"])
    found["a1"] = at_frequency(forward, "stage1", LOW_HZ).real
    a2 = (at_frequency(forward, "output", LOW_HZ) / at_frequency(forward, "stage1", LOW_HZ)).real

    # fit each stage's pole above its half-gain point; stage 1 with the outputs held, as the load holds them
    frequency, stage1 = band(forward, "stage1", *FORWARD_BAND)
    _, output = band(forward, "output", *FORWARD_BAND)
    _, (open_p1,), open_error1 = poles(*above_half_gain(frequency, stage1, "stage 1"), 1, "stage 1")
    _, (p2,), error2 = poles(*above_half_gain(frequency, output / stage1, "stage 2"), 1, "stage 2")
    held = read_columns(folder / "forward_held.txt", ["re_stage1_held"])
    frequency, stage1_held = band(held, "stage1_held", *FORWARD_BAND)
    held_a1, (found["p1"],), error1 = poles(*above_half_gain(frequency, stage1_held, "stage 1"), 1, "stage 1")

    # take the input capacitance near the closed-loop bandwidth
    frequency, input_y = band(forward, "input_y", *INPUT_C_BAND)
    found["cin_ota"] = float(np.mean(input_y.imag / (2 * math.pi * frequency)))

    # fit the output admittance of each side, differential and common mode
    frequency, dm_y = band(read_columns(folder / "output_dm.txt", ["re_dm_y"]), "dm_y", *OUTPUT_BAND)
    found["go2"], found["co2"], error_y = admittance(frequency, dm_y, "differential output")
    cm = read_columns(folder / "output_cm.txt", ["re_cm_y"])
    found["gcm"] = at_frequency(cm, "cm_y", LOW_HZ).real
    found["gm2"] = a2 * found["go2"]

    # fit the white level and the flicker corner
    noise = read_columns(folder / "noise.txt", ["density"])
    found["en"], found["fc"], error_noise = noise_corner(noise["frequency"], noise["density"], "input noise")

    # take offset, CM error and the cubic from the DC sweep
    table = read_table(folder / "transfer.txt", ["vod", "out_cm", "stage1_cm", "ref"])
    swept = table.scale
    vod = table.real("vod")
    found["vos"] = crossing(swept, vod, "differential transfer")
    levels = {name: float(np.interp(found["vos"], swept, table.real(name))) for name in ("out_cm", "stage1_cm", "ref")}
    found["cm_err"] = levels["out_cm"] / levels["ref"] - 1
    a0_dc, open_k3, _ = cubic(vod, swept - found["vos"], TRANSFER_SPAN_V, "differential transfer")

    # fit the transconductance cubic over the output current that the tone needs, outputs held
    held = read_table(folder / "held.txt", ["v1", "i_out"])
    v1, current = held.real("v1"), held.real("i_out")
    reach = HELD_MARGIN * tone_current
    inside = np.abs(current) <= reach
    if current.max() < reach or current.min() > -reach:
        raise ModelError(f"the held run reaches {current.min():.4g} to {current.max():.4g} A, "
                         f"not +-{reach:.4g} A")
    # Cover the open-output sweep's range of v1 too, because the output cubic is found from both.
    span = max(min(v1[inside].max(), -v1[inside].min()), TRANSFER_SPAN_V / a2)
    half_gm, found["k3_gm"], _ = cubic(v1, current, span, "held transconductance")
    found["k3_out"] = open_k3 + found["k3_gm"] / a2**2

    checks = {"a2": a2, "p2_hz": p2, "held_gm2": 2 / half_gm, "held_span_v": span, "open_k3": open_k3, "held_a1": held_a1, "open_p1_hz": open_p1, "a0_dc": a0_dc,
              "stage1_fit_err": error1, "open_stage1_fit_err": open_error1, "stage2_fit_err": error2,
              "output_y_fit_err": error_y, "noise_fit_err": error_noise,
              "stage1_cm_err": levels["stage1_cm"] / levels["ref"] - 1}
    return found, checks


def tone_current(passives):
    """Peak output current of each side at 400 mVppd and 100 kHz into Rf, Cf and the load capacitor."""
    omega = 2 * math.pi * decks.TONE_HZ
    sides = []
    for side in ("p", "m"):
        capacitance = passives[f"cload_{side}"] + passives[f"cf_{side}"]
        sides.append(OUTPUT_VPPD / 4 * abs(1 / passives[f"rf_{side}"] + 1j * omega * capacitance))
    return max(sides)


def tone_figures(folder):
    table = read_table(folder / "tone.txt", ["vout"], scale="time")
    time = table.scale
    start = time[-1] - FIT_PERIODS / decks.TONE_HZ
    keep = time >= start - 1e-3 * decks.TONE_STEP_S
    if time[0] > start or np.count_nonzero(keep) < FIT_PERIODS * 16:
        raise ModelError("the tone run is shorter than the fit window")
    tone = fit_harmonics(time[keep], table.real("vout")[keep], decks.TONE_HZ)
    if abs(tone[1]) == 0 or abs(tone[3]) == 0:
        raise ModelError("the tone run has no fundamental or no third harmonic")
    return 2 * abs(tone[1]), 20 * math.log10(abs(tone[3]) / abs(tone[1]))


def main():
    root = Path.cwd()
    told = environment()
    corner = told["SIGNOFF_CORNER"]
    work = Path(told["SIGNOFF_DIR"]).resolve()
    header = Path(told["SIGNOFF_HEADER"]).resolve()
    netlist = Path(told["SIGNOFF_NETLIST"]).resolve()
    osdi = compiled_model(root, work)
    core_view = ota_source(netlist)

    # read the channel and the ac testbench
    progress(f"reading {WRAPPER} and {AC_BENCH} at corner {corner}")
    for path in (WRAPPER, NETWORK, AC_BENCH):
        if not (root / path).is_file():
            raise ModelError(f"{path} is missing")
    channel_ports, named = channel_elements(channel_view(root))
    straps, wires = channel_network(named)
    bench_text = (root / AC_BENCH).read_text()

    # run bb_ota alone, the passives alone and the transistor channel
    os.chdir(work)
    jobs = [("block", work / "block", decks.block_deck(header, netlist, straps)),
            ("held", work / "block", decks.held_deck(header, netlist, straps)),
            ("passives", work / "passives", decks.passives_deck(header, decks.passive_groups(named))),
            ("channel", work / "channel", decks.channel_deck(header, netlist, (root / WRAPPER).resolve(), bench_text))]
    progress(f"running {len(jobs)} ngspice decks, two at a time")
    logs = run_decks(jobs)
    transistors = printed(logs["channel"], ("gain_db", "bw_mhz"), "transistor channel")

    # fit the model
    progress("fitting the model's parameters")
    passives = passive_values(work / "passives")
    ota, checks = block_parameters(work / "block", tone_current(passives))
    parameters = {group: passives[group] for group in decks.PASSIVE_GROUPS}
    parameters["cload_p"] += wires["outp"]
    parameters["cload_m"] += wires["outm"]
    parameters["cin_p"] += wires["ip"]
    parameters["cin_m"] += wires["im"]
    parameters |= {name: ota[name] for name in ("cin_ota", "a1", "p1", "gm2", "go2", "co2", "gcm", "k3_gm",
                                                 "k3_out", "cm_err", "vos", "en", "fc")}

    # simulate the model in the ac testbench, then at 400 mVppd
    note(f"block runs and transistor channel on {core_view}; hd3_dbc from the model's transient")
    progress("running the model in the ac testbench")
    logs = run_decks([("model_ac", work / "model", decks.model_ac_deck(header, bench_text, channel_ports,
                                                                          parameters, osdi))])
    modelled = printed(logs["model_ac"], ("gain_db", "bw_mhz"), "model")
    # Rescale the source until the output swing is within 0.5% of 400 mVppd, because the gain moves with level.
    source_peak = OUTPUT_VPPD / 2 / 10 ** (modelled["gain_db"] / 20)
    for attempt in range(TONE_ATTEMPTS):
        progress(f"running the model's tone at {2 * source_peak * 1e3:.2f} mVppd from the source")
        run_decks([("model_tone", work / "model", decks.model_tone_deck(header, bench_text, channel_ports,
                                                                         parameters, osdi, source_peak))])
        swing, hd3 = tone_figures(work / "model")
        if abs(swing / OUTPUT_VPPD - 1) <= TONE_TOLERANCE:
            break
        source_peak *= OUTPUT_VPPD / swing
    else:
        raise ModelError(f"the model's tone gives {swing * 1e3:.1f} mVppd after {TONE_ATTEMPTS} runs, "
                         f"not {OUTPUT_VPPD * 1e3:.0f}")

    # print the parameters, the checks and the comparison
    scales = {"rin": ("kohm", 1e-3), "rf": ("kohm", 1e-3), "cf": ("pf", 1e12), "cload": ("pf", 1e12),
              "cin": ("pf", 1e12), "cin_ota": ("ff", 1e15), "a1": ("", 1), "p1": ("mhz", 1e-6), "gm2": ("us", 1e6),
              "go2": ("us", 1e6), "co2": ("ff", 1e15), "gcm": ("us", 1e6), "k3_gm": ("per_v2", 1), "k3_out": ("per_v2", 1), "cm_err": ("pct", 100),
              "vos": ("uv", 1e6), "en": ("nv", 1e9), "fc": ("khz", 1e-3)}
    for name, value in parameters.items():
        unit, scale = scales[name.removesuffix("_p").removesuffix("_m")]
        figure(f"param_{name}_{unit}" if unit else f"param_{name}", value * scale)
    figure("check_a2", checks["a2"])
    figure("check_p2_mhz", checks["p2_hz"] * 1e-6)
    figure("check_held_a1", checks["held_a1"])
    figure("check_held_gm2_us", checks["held_gm2"] * 1e6)
    figure("check_held_span_mv", checks["held_span_v"] * 1e3)
    figure("check_open_k3_per_v2", checks["open_k3"])
    figure("check_open_p1_mhz", checks["open_p1_hz"] * 1e-6)
    figure("check_a0", parameters["a1"] * parameters["gm2"] / parameters["go2"])
    figure("check_a0_dc", checks["a0_dc"])
    figure("check_stage1_cm_err_pct", checks["stage1_cm_err"] * 100)
    for name in ("stage1_fit_err", "open_stage1_fit_err", "stage2_fit_err", "output_y_fit_err", "noise_fit_err"):
        figure(f"check_{name}_pct", checks[name] * 100)
    formula_db = 20 * math.log10(closed_loop_gain(parameters, SOURCE_R))
    figure("formula_gain_db", formula_db)
    figure("model_gain_db", modelled["gain_db"])
    figure("model_bw_mhz", modelled["bw_mhz"])
    figure("channel_gain_db", transistors["gain_db"])
    figure("channel_bw_mhz", transistors["bw_mhz"])
    figure("gain_diff_db", modelled["gain_db"] - transistors["gain_db"])
    figure("gain_err_db", abs(modelled["gain_db"] - transistors["gain_db"]))
    figure("bw_diff_mhz", modelled["bw_mhz"] - transistors["bw_mhz"])
    figure("tone_vppd", swing)
    figure("hd3_dbc", hd3)
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("bench_cpu_s", sum(part.ru_utime + part.ru_stime for part in usage))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SizingError, MeasureError) as error:
        print(f"ERROR: {error}", flush=True)
        sys.exit(1)
