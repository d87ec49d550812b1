"""Known-answer tests of the gain, offset, noise and power predictions."""

import math


from sizing.netlist import Stage
from sizing.predict import gains, mismatch_terms, noise_density, offset_sigma, ota_noise, power_by_position
from sizing.stages import (Surroundings, closed_loop_gain, closed_network, effective_open_loop,
                           position_sigma, thermal_density)
from sizing.tables import read_table
from sizing_support import CASES, approx, synthetic_corner

AROUND = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 10e-15)


def stage(counts):
    return Stage("synthetic", {position: [1] * units for position, units in counts.items()})


STAGE1 = {"i1": 16, "i1b": 16, "i6": 16, "i6b": 16, "i2": 3, "i2b": 3, "i3": 2, "i4": 2, "i5": 2, "i7": 5}
STAGE2 = {"i1": 8, "i1b": 8, "i6": 8, "i6b": 8, "i2": 2, "i2b": 2, "i3": 2, "i4": 1, "i5": 1, "i7": 2}


def db(value):
    return 20 * math.log10(value)


def test_corrected_gain_formula():
    # G0 = 100k / 50.5k; A0 of 30 dB gives 5.15 dB, and the 4.0 dB floor sits at A0 = 21.6 dB
    assert db(closed_loop_gain(10 ** (30 / 20), 100e3, 50.5e3)) == approx(5.15, abs=0.01)
    assert db(closed_loop_gain(10 ** (21.6 / 20), 100e3, 50.5e3)) == approx(4.0, abs=0.02)
    assert db(closed_loop_gain(10 ** (35 / 20), 100e3, 50.5e3)) == approx(5.49, abs=0.01)

    # the old 1.5/A0 form reads 0.4 dB high at 30 dB
    old = (100 / 50.5) / (1 + 1.5 / 10 ** (30 / 20))
    assert db(old) - db(closed_loop_gain(10 ** (30 / 20), 100e3, 50.5e3)) > 0.3


def test_feed_forward_gain_matches_the_closed_half_circuit():
    # a weak stage 2 (G 0.5 uS per unit) lets the source drive Rf into the output
    corner = synthetic_corner()
    weak = synthetic_corner()
    scale = 0.025
    for strength, cell in weak.cells.items():
        cell.g *= scale
        cell.go *= scale
    for trial in (corner, weak):
        effective = effective_open_loop(stage(STAGE1), stage(STAGE2), trial)
        r_in = trial.r_in + AROUND.source_r / 2
        network = closed_network(stage(STAGE1), stage(STAGE2), trial, AROUND)
        nodal = abs(network.solve(1.0, {"x": 1 / r_in})["w"])
        assert closed_loop_gain(effective, trial.r_f, r_in) == approx(nodal, rel=1e-4)
        assert gains(stage(STAGE1), stage(STAGE2), trial, AROUND)["gain_db"] == approx(db(nodal), abs=0.01)

    # the loaded A0 alone overstates the weak case's gain by more than 1 dB
    figures = gains(stage(STAGE1), stage(STAGE2), weak, AROUND)
    loaded = closed_loop_gain(10 ** (figures["a0_db"] / 20), weak.r_f, weak.r_in + 500)
    assert db(loaded) - figures["gain_db"] > 1.0


def test_stage_gains_of_the_known_inverter():
    figures = gains(stage(STAGE1), stage(STAGE2), synthetic_corner(), AROUND)
    load = 1 / (100e3 + 50.5e3)
    assert figures["ad1"] == approx(10.0)
    assert figures["ad2"] == approx(8 * 20e-6 / (16e-6 + load))
    assert figures["a0_db"] == approx(db(10.0 * 8 * 20e-6 / (16e-6 + load)))


def test_per_instance_term_does_not_shrink_with_area():
    area, instance = 49e-6, 1.44e-6
    sixteen = position_sigma([1] * 16, area, instance)
    single = position_sigma([16], area, instance)
    print(f"sixteen inv_1 {sixteen * 1e3:.3f} mV, one inv_16 {single * 1e3:.3f} mV")
    assert sixteen == approx(math.sqrt(area / 16 + instance / 16))
    assert single == approx(math.sqrt(area / 16 + instance))

    # with the per-instance term alone, sixteen instances average it down by 4 and one inv_16 does not
    assert position_sigma([1] * 16, 0.0, instance) == approx(math.sqrt(instance) / 4)
    assert position_sigma([16], 0.0, instance) == approx(math.sqrt(instance))
    assert position_sigma([4, 4, 8], area, instance) == approx(
        math.sqrt(16 * (area / 4 + instance) * 2 + 64 * (area / 8 + instance)) / 16)


def test_mismatch_terms_from_the_table():
    table = read_table(CASES / "sizing_mismatch_synthetic.txt", "mismatch")
    area, instance = mismatch_terms(table)
    assert area == approx(49e-6, rel=1e-5)
    assert instance == approx(1.44e-6, rel=1e-6)


def test_offset_of_the_ota_at_the_source():
    corner = synthetic_corner()
    area, instance = 49e-6, 1.44e-6
    input_referred = 1 + 1 / 20
    first = 4 * (area / 16 + instance / 16) * input_referred ** 2
    second = 4 * (area / 8 + instance / 8) * input_referred ** 2 / 10.0 ** 2
    expected = math.sqrt(first + second) * (1 + 50.5e3 / 100e3)
    assert offset_sigma(stage(STAGE1), stage(STAGE2), corner, AROUND, area, instance) == approx(expected)


def test_ota_noise_from_the_unit():
    # 2 v_unit / sqrt(N1) from stage 1, and stage 2's share over Ad1 = 10
    corner = synthetic_corner()
    expected = math.sqrt((2 * 100e-9 / 4) ** 2 + (2 * 100e-9 / math.sqrt(8) / 10) ** 2)
    assert ota_noise(stage(STAGE1), stage(STAGE2), corner) == approx(expected)


def test_resistor_noise_density():
    # 4kTR of 50 kOhm at 27 C
    assert thermal_density(50e3, 27) == approx(28.79e-9, rel=1e-3)
    assert thermal_density(1e3, 0) == approx(3.884e-9, rel=1e-3)


def test_channel_noise_approaches_the_ideal_referral():
    # a strong OTA leaves 4kT of the resistors plus 1.5 e_n
    corner = synthetic_corner()
    for cell in corner.cells.values():
        cell.g *= 1e3
        cell.go *= 1e3
        cell.noise_current *= 1e3
    r_in = 50.5e3
    resistors = (thermal_density(1e3, 27) ** 2 + 2 * thermal_density(50e3, 27) ** 2
                 + 2 * thermal_density(100e3, 27) ** 2 * (r_in / 100e3) ** 2)
    en = ota_noise(stage(STAGE1), stage(STAGE2), corner)
    expected = math.sqrt(resistors + ((1 + r_in / 100e3) * en) ** 2)
    assert noise_density(stage(STAGE1), stage(STAGE2), corner, AROUND) == approx(expected, rel=0.01)


def test_power_counts_each_position_once():
    corner = synthetic_corner()
    counts1 = dict(STAGE1, i6b=15)
    parts = power_by_position(stage(counts1), stage(STAGE2), corner)
    unit_power = 0.5e-6 * 0.8
    expected = {f"s1_{position}": units * unit_power for position, units in counts1.items()}
    expected |= {f"s2_{position}": units * unit_power for position, units in STAGE2.items()}
    expected["vref"] = 5e-6 * 0.8
    assert sorted(parts) == sorted(expected)
    for key, value in expected.items():
        assert parts[key] == approx(value), key
    total = (sum(counts1.values()) + sum(STAGE2.values())) * unit_power + 4e-6
    assert sum(parts.values()) == approx(total)
    assert total == approx((80 + 42) * unit_power + 4e-6)
