"""Sizing cross-check of bb_ota at one corner."""

import math
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import SizingError
from .characterize import corner_header, iv_job, mismatch_jobs, mismatch_table, unit_job, unit_tables
from .netlist import (POSITIONS, channel_lines, channel_view, core_wires, device_form, expand_includes, model_nets, net_capacitance,
                      read_input_pair, read_load, read_ota, read_testbus, spice_number)
from .predict import (bandwidth, cm_sigma, common_mode_error, gains, loops, mismatch_terms, noise_density,
                      offset_sigma, ota_noise, outer_loop, power_by_position)
from .procedure import (CM_ERROR_PCT, CM_SIGMA_SCALE, ESTIMATOR_POSITIONS, ESTIMATOR_SHARE, GAIN_FLOOR_DB, GAIN_MARGIN_DB,
                        MARGIN_DEG, OUTER_PEAK_DB, SKEWED_CM_ERROR_PCT, SKEWED_MARGIN_DEG, choose, dm_margin,
                        estimator_limit, estimator_power, estimator_units, margin, mismatch_figure,
                        with_load)
from .simulate import LOAD_C, SOURCE_R, closed_loop_deck, open_loop_deck, read_results
from .spice import progress, run_decks
from .stages import (TEST_CODES, Surroundings, channel_cm_network, common_mode_dc, corner_from_tables,
                     input_load, output_load, own_errors, stage_equations)

LIMITS = Path("signoff/baseband.limits.toml")
VREF = Path("cells/bb_vref.spice")
CELL_FILES = (Path("cells/bb_stage1.spice"), Path("cells/bb_stage2.spice"), Path("cells/bb_ota.spice"))
MARGIN_CORNERS = ("tt", "slow", "fast")
SKEWED_PROCESSES = ("sf", "fs")
LOOPS = ("cm1", "cm2", "dm")


def figure(name, value):
    if not math.isfinite(value):
        raise SizingError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SizingError(f"{', '.join(missing)} not set; the bench runs under signoff")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise SizingError(f"{name} names no file: {found[name]}")
    return found


def specification_corners(this_name, this_vdd, this_temp):
    if not LIMITS.is_file():
        raise SizingError(f"{LIMITS} is missing, so the corners of the specification are unknown")
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    names = [corner.get("name") for corner in corners]
    for needed in MARGIN_CORNERS:
        if needed not in names:
            raise SizingError(f"{LIMITS} has no corner {needed}")
    for corner in corners:
        if corner["name"] == this_name and (abs(corner["vdd"] - this_vdd) > 1e-9 or abs(corner["temp"] - this_temp) > 1e-9):
            raise SizingError(f"corner {this_name} of {LIMITS} differs from SIGNOFF_VDD and SIGNOFF_TEMP")
    return corners


def skewed_corners(corners):
    """The skewed processes at both supply ends and both temperature ends of the specification, passives typical."""
    supplies = sorted({min(corner["vdd"] for corner in corners), max(corner["vdd"] for corner in corners)})
    temps = sorted({min(corner["temp"] for corner in corners), max(corner["temp"] for corner in corners)})
    return [{"name": f"{process}_{round(vdd * 100):03d}v_{round(temp)}c", "process": process, "vdd": vdd, "temp": temp}
            for process in SKEWED_PROCESSES for vdd in supplies for temp in temps]


def crossing_corners(corners):
    """The ss and ff corners of the specification at the other supply end, and with the other passives."""
    found = []
    for corner in corners:
        if corner["process"] not in ("ss", "ff"):
            continue
        other = next((item for item in corners if item["process"] == ("ff" if corner["process"] == "ss" else "ss")),
                     None)
        if other is None:
            raise SizingError(f"corner {corner['name']} has no opposite process corner to cross with")
        passives = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
        swapped = {key: other[key] for key in ("res", "cap") if key in other} | \
            ({"hbt": corner["hbt"]} if "hbt" in corner else {})
        for vdd, extra, tag in ((other["vdd"], passives, passives.get("res", "typ")),
                                (corner["vdd"], swapped, swapped.get("res", "typ"))):
            found.append({"name": f"{corner['process']}_{round(vdd * 100):03d}v_{round(corner['temp'])}c_{tag}",
                          "process": corner["process"], "vdd": vdd, "temp": corner["temp"]} | extra)
    return found


def run_everything(name, work, header, netlist, vref_path, channel, bus, corners, pre_layout=None):
    """Run this corner's unit and mismatch decks, the other corners' unit decks and the bb_ota testbench."""
    named = channel[2]
    jobs = [unit_job(work / "tables" / name, header, named, vref_path, bus, pre_layout),
            iv_job(work / "tables" / name, header, pre_layout)]
    jobs += mismatch_jobs(work / "tables" / name, header)
    rewritten = []
    for corner in corners:
        if corner["name"] != name:
            path = work / "tables" / corner["name"] / "header.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(corner_header(header.read_text(), corner))
            rewritten.append(corner["name"])
            jobs += [unit_job(work / "tables" / corner["name"], path, named, vref_path, bus, pre_layout),
                     iv_job(work / "tables" / corner["name"], path, pre_layout)]

            # the mismatch rule of the procedure takes the spread at the first margin corner in every run
            if corner["name"] == MARGIN_CORNERS[0]:
                jobs += mismatch_jobs(work / "tables" / corner["name"], path)
    jobs += [("closed", work / "bench", closed_loop_deck(header, netlist, vref_path, channel, bus)),
             ("open", work / "bench", open_loop_deck(header, netlist, vref_path, channel, bus))]
    progress(f"running {len(jobs)} ngspice decks, two at a time")
    run_decks(jobs)
    return rewritten


def print_units(here, tables, area, instance):
    unit = here.unit
    figure("unit_current_ua", unit.current * 1e6)
    figure("unit_noise_nv", here.noise_100k * 1e9)
    figure("unit_noise_1k_nv", here.noise_1k * 1e9)
    figure("unit_noise_1m_nv", here.noise_1m * 1e9)
    figure("unit_gain", here.gain)
    figure("unit_trip_v", here.trip)
    figure("unit_g_us", unit.g * 1e6)
    figure("unit_go_us", unit.go * 1e6)
    figure("unit_cin_ff", unit.cin * 1e15)
    figure("unit_cout_ff", unit.cout * 1e15)
    figure("unit_cmiller_ff", unit.cmiller * 1e15)
    figure("unit_sigma_area_mv", math.sqrt(area) * 1e3)
    figure("unit_sigma_instance_mv", math.sqrt(instance) * 1e3)
    figure("bus_cm1_ff", here.bus_cm1 * 1e15)
    figure("bus_cm2_ff", here.bus_cm2 * 1e15)

    # cross-check G and the current with the gm/ID tables
    nmos, pmos = tables["gmid_nmos"].columns, tables["gmid_pmos"].columns
    figure("gmid_g_us", np.interp(here.trip, nmos["vgs"], nmos["gm"])
           + np.interp(here.vdd - here.trip, pmos["vsg"], pmos["gm"]))
    figure("gmid_current_ua", np.interp(here.trip, nmos["vgs"], nmos["id"]))


def print_choice(name, stage1, stage2, state, here, around, skewed, spread):
    progress("applying the sizing procedure")
    # Note that tt comes first at every corner, so equation 10 takes A at tt and every run makes one choice.
    margin_corners = [state[corner] for corner in MARGIN_CORNERS]
    skewed_state = [state[corner["name"]] for corner in skewed]
    choice = choose(stage1, stage2, margin_corners, margin_corners, around, skewed_state, spread)
    loaded = with_load(around, choice.load_side)
    differs = []
    for label, netlist_stage, chosen in (("s1", stage1, choice.stage1), ("s2", stage2, choice.stage2)):
        for position in POSITIONS:
            figure(f"choice_{label}_{position}", chosen.units(position))
            if chosen.units(position) != netlist_stage.units(position):
                differs.append(f"{label}_{position}")
        figure(f"choice_{label}_lambda", chosen.ratio("i2", "i3"))
        figure(f"choice_{label}_rho", chosen.ratio("i4", "i5"))
        figure(f"choice_{label}_beta", chosen.ratio("i7", "i4"))
    figure("choice_s1_strength", choice.stage1.positions["i1"][0])
    figure("choice_noise_units", choice.noise_units)

    # show the load, chosen and in the netlist
    figure("choice_load_um", choice.load_side * 1e6)
    figure("choice_load_floor_um", choice.load_floor_side * 1e6)
    figure("choice_load_ceiling_um", choice.load_ceiling_side * 1e6)
    figure("choice_load_least_um", choice.load_least_side * 1e6)
    figure("net_load_w_um", around.load_width * 1e6)
    figure("net_load_l_um", around.load_length * 1e6)
    figure("net_input_w_um", around.input_width * 1e6)
    figure("net_input_l_um", around.input_length * 1e6)
    figure("choice_load_pf", output_load(here, loaded) * 1e12 - (around.load_c + around.output_wire_c) * 1e12)
    if abs(around.load_width - choice.load_side) > 1e-9 or abs(around.load_length - choice.load_side) > 1e-9:
        differs.append("load")
    figure("choice_power_uw", sum(power_by_position(choice.stage1, choice.stage2, here).values()) * 1e6)

    # show the estimator share of each stage, chosen and in the netlist
    for label, netlist_stage, chosen in (("s1", stage1, choice.stage1), ("s2", stage2, choice.stage2)):
        figure(f"choice_{label}_estimator_units", estimator_units(chosen))
        figure(f"choice_{label}_estimator_limit_units", estimator_limit(chosen))
        figure(f"choice_{label}_estimator_power_uw", estimator_power(chosen, here) * 1e6)
        figure(f"net_{label}_estimator_units", estimator_units(netlist_stage))
        figure(f"net_{label}_estimator_power_uw", estimator_power(netlist_stage, here) * 1e6)

    # predict the choice at this corner
    figure("choice_gain_db", gains(choice.stage1, choice.stage2, here, loaded)["gain_db"])
    figure("choice_noise_nv", noise_density(choice.stage1, choice.stage2, here, loaded) * 1e9)
    figure("choice_bw_mhz", bandwidth(choice.stage1, choice.stage2, here, loaded) / 1e6)
    chosen_levels = common_mode_error(choice.stage1, choice.stage2, here, loaded)
    figure("choice_cm_err_pct", chosen_levels["cm_err_pct"])
    figure("choice_cm1_err_pct", chosen_levels["cm1_err_pct"])
    chosen_loops = loops(choice.stage1, choice.stage2, here, loaded)
    for loop_name in LOOPS:
        dc_db, figures = chosen_loops[loop_name]
        if figures:
            figure(f"choice_pm_{loop_name}_deg", figures.margin_deg)
        else:
            note(f"the chosen {loop_name} loop stays below 0 dB ({dc_db:.1f} dB at DC), so it has no phase margin")

    # predict the outer loop at every corner in its worst code, and the CM and least margin at the skewed corners
    for corner in margin_corners + skewed_state:
        peaks = {code: outer_loop(choice.stage1, choice.stage2, corner, loaded, code).peak_db for code in TEST_CODES}
        worst = max(peaks, key=peaks.get)
        figure(f"choice_cm_outer_peak_{corner.name}_db", peaks[worst])
        figure(f"choice_cm_outer_code_{corner.name}", int(worst, 2))
    for corner in skewed_state:
        levels = common_mode_error(choice.stage1, choice.stage2, corner, loaded)
        figure(f"choice_cm_err_{corner.name}_pct", levels["cm_err_pct"])
        figure(f"choice_cm1_err_{corner.name}_pct", levels["cm1_err_pct"])
        margins = [margin(*channel_cm_network(choice.stage1, choice.stage2, corner, loaded, loop, code))
                   for loop in ("cm1", "cm2") for code in TEST_CODES]
        figure(f"choice_pm_least_{corner.name}_deg",
               min(margins + [dm_margin(choice.stage1, choice.stage2, corner, loaded)]))

    # show the output CM under mismatch at the first margin corner and the power budget's steps
    first_corner = margin_corners[0]
    sigma, shares = cm_sigma(choice.stage1, choice.stage2, first_corner, loaded, *spread)
    figure("choice_cm_sigma_pct", sigma * CM_SIGMA_SCALE)
    figure("choice_cm_mismatch_pct", mismatch_figure(choice.stage1, choice.stage2, first_corner, loaded, spread))
    for position, share in sorted(shares.items(), key=lambda item: -item[1])[:4]:
        figure(f"choice_cm_sigma_{position}_pct", share * CM_SIGMA_SCALE)
    figure(f"choice_noise_{first_corner.name}_nv", noise_density(choice.stage1, choice.stage2, first_corner, loaded) * 1e9)
    for step in choice.steps:
        figure(f"choice_step_{step.name.replace(' ', '_').replace('-', '_')}_uw", step.power * 1e6)

    # show each stage's own CM error at its worst corner
    for label, chosen in (("s1", choice.stage1), ("s2", choice.stage2)):
        errors = [own_errors(chosen, corner, [chosen.units("i7")])[0] for corner in margin_corners + skewed_state]
        figure(f"choice_{label}_own_cm_err_pct", max(errors, key=abs))
    figure("choice_differs", len(differs))
    used = ", ".join(corner.name for corner in margin_corners)
    note(f"the choice keeps {GAIN_FLOOR_DB + GAIN_MARGIN_DB:g} dB, {MARGIN_DEG:g} degrees on every loop and the outer "
         f"CM loop's peak at {OUTER_PEAK_DB:g} dB in every test code, and both stages' CM within {CM_ERROR_PCT:g}% "
         f"at {used}; at the skewed corners it keeps {SKEWED_MARGIN_DEG:g} degrees, the same outer loop and both "
         f"stages' CM within {SKEWED_CM_ERROR_PCT:g}%; it keeps the noise budget at every corner and the estimator "
         f"within {ESTIMATOR_SHARE:g} of the gain units; I7 holds each stage's own CM at every corner")
    if differs:
        note("the netlist differs from the choice in " + ", ".join(differs))
    for text in choice.notes:
        note(text)
    return choice


def predictions(stage1, stage2, here, around, area, instance):
    progress("predicting the netlist's figures")
    predicted = gains(stage1, stage2, here, around) | common_mode_error(stage1, stage2, here, around)
    predicted["loops"] = loops(stage1, stage2, here, around)
    predicted["outer"] = outer_loop(stage1, stage2, here, around)
    predicted["outer_codes"] = {code: outer_loop(stage1, stage2, here, around, code) for code in TEST_CODES[1:]}
    predicted["noise"] = noise_density(stage1, stage2, here, around)
    predicted["offset"] = offset_sigma(stage1, stage2, here, around, area, instance)
    predicted["power_parts"] = power_by_position(stage1, stage2, here)
    predicted["power"] = sum(predicted["power_parts"].values())
    for key in ("ad1", "ad2", "a0_db", "a0_eff_db", "formula_gain_db", "gain_db", "cm_err_pct", "cm1_err_pct"):
        figure(f"pred_{key}", predicted[key])
    for loop_name, (dc_db, figures) in predicted["loops"].items():
        figure(f"pred_{loop_name}_dc_db", dc_db)
        if figures:
            figure(f"pred_pm_{loop_name}_deg", figures.margin_deg)
            figure(f"pred_{loop_name}_fc_mhz", figures.crossover_hz / 1e6)
    figure("pred_cm_outer_dc_db", predicted["outer"].dc_db)
    figure("pred_cm_outer_peak_db", predicted["outer"].peak_db)
    figure("pred_cm_outer_peak_mhz", predicted["outer"].peak_hz / 1e6)
    for code, peak in predicted["outer_codes"].items():
        figure(f"pred_cm_outer_peak_{code}_db", peak.peak_db)
    figure("pred_load_pf", output_load(here, around) * 1e12 - (around.load_c + around.output_wire_c) * 1e12)
    figure("pred_input_pf", (input_load(here, around) - around.input_wire_c) * 1e12)
    figure("pred_bw_mhz", bandwidth(stage1, stage2, here, around) / 1e6)

    # section-2 figures of each stage alone
    levels = common_mode_dc(stage1, stage2, here, around)
    for label, stage, input_cm in (("s1", stage1, levels["input"]), ("s2", stage2, levels["stage1"])):
        equations = stage_equations(stage, here, input_cm)
        for key in ("ad", "eps2", "eps4", "cmrr_db", "ar", "ac", "beta_bias"):
            figure(f"eq_{label}_{key}", equations[key])
        figure(f"eq_{label}_offset_mv", equations["offset_v"] * 1e3)
        figure(f"eq_{label}_cm_err_pct", equations["error_v"] / here.vref * 100)
    note("eq_ figures take each stage alone, so stage 2's leave out its load; "
         "pred_cm_err_pct solves both stages in the network")

    figure("pred_offset_mv", predicted["offset"] * 1e3)
    figure("pred_en_ota_nv", ota_noise(stage1, stage2, here) * 1e9)
    figure("pred_noise_nv", predicted["noise"] * 1e9)
    for part, watts in predicted["power_parts"].items():
        figure(f"pred_power_{part}_uw", watts * 1e6)
    figure("pred_power_uw", predicted["power"] * 1e6)
    return predicted


def print_simulated(work):
    progress("reading the bb_ota runs")
    simulated = read_results(work / "bench")
    for key in ("ad1", "ad2", "a0_db", "gain_db", "cm_err_pct", "cm1_err_pct"):
        figure(f"sim_{key}", simulated[key])
    for loop_name in LOOPS:
        figure(f"sim_{loop_name}_dc_db", simulated[f"{loop_name}_dc_db"])
        if f"{loop_name}_figures" in simulated:
            figures = simulated[f"{loop_name}_figures"]
            figure(f"sim_pm_{loop_name}_deg", figures.margin_deg)
            figure(f"sim_{loop_name}_fc_mhz", figures.crossover_hz / 1e6)
    figure("sim_cm_outer_dc_db", simulated["outer"].dc_db)
    figure("sim_cm_outer_peak_db", simulated["outer"].peak_db)
    figure("sim_cm_outer_peak_mhz", simulated["outer"].peak_hz / 1e6)
    for code, peak in simulated["outer_codes"].items():
        figure(f"sim_cm_outer_peak_{code}_db", peak.peak_db)
    figure("sim_noise_nv", simulated["noise"] * 1e9)
    figure("sim_power_uw", simulated["power"] * 1e6)
    return simulated


def print_differences(predicted, simulated):
    figure("diff_ad1_db", 20 * math.log10(simulated["ad1"] / predicted["ad1"]))
    figure("diff_ad2_db", 20 * math.log10(simulated["ad2"] / predicted["ad2"]))
    for key in ("a0_db", "gain_db", "cm_err_pct", "cm1_err_pct"):
        figure(f"diff_{key}", simulated[key] - predicted[key])
    for loop_name in LOOPS:
        figure(f"diff_{loop_name}_dc_db", simulated[f"{loop_name}_dc_db"] - predicted["loops"][loop_name][0])
        predicted_figures = predicted["loops"][loop_name][1]
        simulated_figures = simulated.get(f"{loop_name}_figures")
        if predicted_figures and simulated_figures:
            figure(f"diff_pm_{loop_name}_deg", simulated_figures.margin_deg - predicted_figures.margin_deg)
        else:
            where = [label for label, figures in (("simulation", simulated_figures), ("prediction", predicted_figures))
                     if figures is None]
            note(f"the {loop_name} loop gain stays below 0 dB in the {' and the '.join(where)}, so it has no "
                 f"phase margin there and diff_pm_{loop_name}_deg is not printed")
    figure("diff_cm_outer_dc_db", simulated["outer"].dc_db - predicted["outer"].dc_db)
    figure("diff_cm_outer_peak_db", simulated["outer"].peak_db - predicted["outer"].peak_db)
    for code, peak in simulated["outer_codes"].items():
        figure(f"diff_cm_outer_peak_{code}_db", peak.peak_db - predicted["outer_codes"][code].peak_db)
    figure("diff_noise_nv", (simulated["noise"] - predicted["noise"]) * 1e9)
    figure("diff_noise_pct", (simulated["noise"] / predicted["noise"] - 1) * 100)
    figure("diff_power_uw", (simulated["power"] - predicted["power"]) * 1e6)
    figure("diff_power_pct", (simulated["power"] / predicted["power"] - 1) * 100)


def main():
    started = Path.cwd()
    told = environment()
    name = told["SIGNOFF_CORNER"]
    work = Path(told["SIGNOFF_DIR"]).resolve()
    header = Path(told["SIGNOFF_HEADER"]).resolve()
    netlist = Path(told["SIGNOFF_NETLIST"]).resolve()

    # read the counts from the cells, and the wire loads from the netlist that is simulated
    progress(f"reading the cells and {netlist.name} at corner {name}")
    missing = [str(path) for path in CELL_FILES if not (started / path).is_file()]
    if missing:
        raise SizingError(f"the cell files {', '.join(missing)} are missing")
    stage1, stage2, nets = read_ota("".join((started / path).read_text() + "\n" for path in CELL_FILES))
    netlist_text = expand_includes(netlist)
    capacitance = net_capacitance(netlist_text, "bb_ota", model_nets(nets))
    wires = core_wires(nets, capacitance, stage1, stage2)
    pre_layout = device_form(netlist_text, "bb_ota")
    bus = read_testbus(netlist_text)

    # read the channel's wires, output load and input capacitors
    channel = channel_lines(channel_view(started))
    named = channel[2]
    wire = {key: spice_number(named[key][2].split()[3]) for key in ("cwire_op", "cwire_ip") if key in named}
    load_width, load_length = read_load(named)
    input_width, input_length = read_input_pair(named)
    around = Surroundings(SOURCE_R, LOAD_C, wire.get("cwire_op", 0.0), wire.get("cwire_ip", 0.0), 0.0,
                          load_width, load_length, wires, input_width, input_length)
    corners = specification_corners(name, float(told["SIGNOFF_VDD"]), float(told["SIGNOFF_TEMP"]))
    skewed = skewed_corners(corners) + crossing_corners(corners)
    print_wires(wires, capacitance)
    if pre_layout is not None:
        note(f"bb_ota of the simulated netlist gives each finger as a device with pre_layout={pre_layout:g}, so the unit "
             "tables split the kit cells' fingers the same way")

    # run every deck
    os.chdir(work)
    rewritten = run_everything(name, work, header, netlist, (started / VREF).resolve(), channel, bus,
                               corners + skewed, pre_layout)

    # write and read back the tables
    progress("writing and reading the tables")
    temps = {corner["name"]: corner["temp"] for corner in corners + skewed} | {name: float(told["SIGNOFF_TEMP"])}
    state, tables = {}, {}
    for corner_name, temp in temps.items():
        tables[corner_name] = unit_tables(work / "tables" / corner_name, corner_name)
        unit = tables[corner_name]["inverter_unit"]
        state[corner_name] = corner_from_tables(corner_name, unit, tables[corner_name]["passives"], temp,
                                                float(unit.meta["vref"]), tables[corner_name]["inverter_iv"])
    here = state[name]
    area, instance = mismatch_terms(mismatch_table(work / "tables" / name, name))
    print_units(here, tables[name], area, instance)

    # print the netlist's counts
    for label, stage in (("s1", stage1), ("s2", stage2)):
        for position in POSITIONS:
            figure(f"count_{label}_{position}", stage.units(position))
        figure(f"net_{label}_lambda", stage.ratio("i2", "i3"))
        figure(f"net_{label}_rho", stage.ratio("i4", "i5"))
        figure(f"net_{label}_beta", stage.ratio("i7", "i4"))

    # choose, predict, simulate and compare
    spread = mismatch_terms(mismatch_table(work / "tables" / MARGIN_CORNERS[0], MARGIN_CORNERS[0]))
    print_choice(name, stage1, stage2, state, here, around, skewed, spread)
    predicted = predictions(stage1, stage2, here, around, area, instance)
    simulated = print_simulated(work)
    print_differences(predicted, simulated)

    note("pred_offset_mv has no simulated partner here; the offset bench's mismatch run is its partner")
    if rewritten:
        note(f"the unit tables of {', '.join(rewritten)} come from the corner header rewritten for them; "
             "the bb_ota runs use the header as given")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("bench_cpu_s", sum(part.ru_utime + part.ru_stime for part in usage))


def print_wires(wires, capacitance):
    """The wire capacitance that the model takes from the simulated netlist."""
    for label, value in sorted(wires.ground.items()):
        figure(f"wire_{label}_ff", value * 1e15)
    for (first, second), value in sorted(wires.between.items()):
        figure(f"wire_{first}_{second}_ff", value * 1e15)
    if capacitance.resistors:
        note(f"bb_ota of the simulated netlist holds {capacitance.resistors} resistors; the model takes only the "
             "capacitance on its own nets")


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        print(f"ERROR: {error}", flush=True)
        sys.exit(1)
