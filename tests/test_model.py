import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import charge, parameters  # noqa: E402
from model import coefficients as co  # noqa: E402
from model import yield_run  # noqa: E402
import noise  # noqa: E402

PASSBAND = [20e3, 100e3, 200e3, 300e3, 400e3]
WIDE = [20e3 * step for step in range(1, 21)] + [600e3, 1e6, 1.4e6, 2e6, 2.5e6]


@pytest.fixture(scope="module")
def table():
    return co.read_table(ROOT / "model/branches.csv")


def decibels(values):
    return 20 * np.log10(np.abs(values))


def with_gain(parameters_set, gain):
    for ota in parameters_set["ota"].values():
        ota["gain"] = [[volts, gain] for volts in (-1.0, -0.5, 0.0, 0.5, 1.0)]
    return parameters_set


def residual_tau(residual, window=54.0):
    return window / math.log(1 / residual)


# IDEAL RESPONSE

def test_ideal_parameters_reproduce_the_branch_table(table):
    ideal = parameters.ideal(table)
    expected = decibels(co.response(table, WIDE)[:, 2])
    assert charge.gains(ideal, table, WIDE) == pytest.approx(expected, abs=1e-3)
    assert decibels(charge.linear_response(ideal, table, WIDE)) == pytest.approx(expected, abs=1e-6)


def test_output_sample_lags_the_input_by_one_hold(table):
    # The sample at the end of phi1 carries V3 of the phi2 before it, whose input came half a period earlier.
    frequencies = np.array(PASSBAND)
    z = np.exp(2j * math.pi * frequencies * co.T)
    expected = co.response(table, frequencies)[:, 2] / np.sqrt(z)
    assert charge.transfer(parameters.ideal(table), table, frequencies) == pytest.approx(expected, rel=1e-6)


def test_nearly_ideal_file_is_ideal(table):
    loaded = parameters.load(CASES / "model_ideal.json", table)
    expected = decibels(co.response(table, WIDE)[:, 2])
    assert charge.gains(loaded, table, WIDE) == pytest.approx(expected, abs=1e-3)


# FINITE GAIN

def test_finite_gain_moves_the_response_by_the_charge_equations(table):
    # Each summing node sits at -V/A. Through phi2 the node's whole capacitance sees it, and the part it keeps
    # through phi1 (integrating, unswitched, parasitic, floating) takes back what it held a period earlier.
    gain, parasitic = 200.0, 11.0
    trial = with_gain(parameters.ideal(table), gain)
    for k in ("1", "2", "3"):
        trial["summing_f"][k] = parasitic * parameters.UNIT_F
    frequencies = np.array(PASSBAND + [1.4e6])
    matrix, drive = co.system(table, frequencies)
    z_inv = np.exp(-2j * math.pi * frequencies * co.T)
    for k in (1, 2, 3):
        mine = [branch for branch in table if branch.integrator == k]
        dumped = sum(branch.value for branch in mine if branch.kind in ("direct", "delayed"))
        kept = co.hold_units(table, k, parasitic) + sum(branch.value for branch in mine if branch.kind == "floating")
        matrix[:, k - 1, k - 1] += (dumped + kept * (1 - z_inv)) / gain
    expected = decibels(np.linalg.solve(matrix, drive[..., None])[..., 0][:, 2])
    shift = expected - decibels(co.response(table, frequencies)[:, 2])
    assert np.all(shift[:len(PASSBAND)] < -0.15)
    assert charge.gains(trial, table, frequencies) == pytest.approx(expected, abs=1e-5)


def test_gain_curve_is_integrated_as_a_small_signal_gain():
    curve = charge.Transfer([[-0.7, 900.0], [-0.35, 1800.0], [0.0, 2000.0], [0.35, 1800.0], [0.7, 900.0]])
    step = 1e-4
    assert (curve(step) - curve(-step)) / (2 * step) == pytest.approx(1 / 2000, rel=1e-3)
    assert (curve(0.175 + step) - curve(0.175 - step)) / (2 * step) == pytest.approx(1 / 1900, rel=1e-3)
    assert (curve(0.9 + step) - curve(0.9 - step)) / (2 * step) == pytest.approx(1 / 900, rel=1e-3)
    assert curve(0.5) == pytest.approx(-curve(-0.5), rel=1e-9)
    flat = charge.Transfer([[-1.0, 500.0], [0.0, 500.0], [1.0, 500.0]])
    assert flat(0.3) == pytest.approx(0.3 / 500)


# SETTLING

def test_phi2_residual_misses_exactly_that_part_of_the_step(table):
    # Integrator 2 has delayed branches only, so one period can be followed by hand.
    residual = 0.01
    trial = parameters.ideal(table)
    trial["ota"]["2"]["tau_ns"]["phi2"] = residual_tau(residual)
    ladder = charge.Ladder(trial, table)
    outputs = np.array([0.3, -0.1, -0.2])
    state = np.concatenate([outputs, -ladder.hold_matrix @ outputs, np.zeros(len(ladder.floating))])
    _, _, sampled = ladder.hold(state)
    assert sampled == pytest.approx(outputs, abs=1e-12)
    dumped = -ladder.delayed[1] @ outputs
    step = -dumped / ladder.integrating[1]
    reached, error = ladder.integrate(state, sampled, 0.0)
    assert reached[1] - outputs[1] == pytest.approx((1 - residual) * step, rel=1e-9)

    # The held output recovers all but the charge left on the switched plates.
    switched = ladder.total_c[1] - ladder.hold_c[1]
    held, _, _ = ladder.hold(ladder.release(reached, error, 0.0))
    assert held[1] - outputs[1] == pytest.approx((1 - residual * switched / ladder.total_c[1]) * step, rel=1e-9)


def test_phi2_residual_in_the_whole_filter(table):
    residual = 0.01
    trial = parameters.ideal(table)
    trial["ota"]["2"]["tau_ns"]["phi2"] = residual_tau(residual)
    mine = [branch for branch in table if branch.integrator == 2]
    switched = sum(branch.value for branch in mine if branch.kind in ("direct", "delayed", "floating"))
    lost = residual * switched / (co.hold_units(table, 2) + switched)
    late = (1 - residual) / (1 - lost)

    # Held V2 integrates with C/(1 - lost). The direct branches see V2 at the end of phi2, which has covered
    # only `late` of the step from the held value before it.
    frequencies = np.array(PASSBAND + [1.4e6])
    matrix, drive = co.system(table, frequencies)
    z_inv = np.exp(-2j * math.pi * frequencies * co.T)
    matrix[:, 1, 1] = co.integrating_units(table, 2) / (1 - lost) * (1 - z_inv)
    for branch in table:
        if branch.kind == "direct" and branch.source == "v2":
            matrix[:, branch.integrator - 1, 1] += branch.sign * branch.value * (1 - z_inv - late * (1 - z_inv))
    expected = decibels(np.linalg.solve(matrix, drive[..., None])[..., 0][:, 2])
    assert abs(expected[-1] - decibels(co.response(table, [1.4e6])[0, 2])) > 0.3
    assert charge.gains(trial, table, frequencies) == pytest.approx(expected, abs=1e-6)
    assert decibels(charge.linear_response(trial, table, frequencies)) == pytest.approx(expected, abs=1e-6)


def test_hold_residual_scales_what_the_delayed_branches_and_the_adc_take(table):
    residual = 0.02
    trial = parameters.ideal(table)
    trial["ota"]["3"]["hold_residual"] = residual
    frequencies = np.array(PASSBAND + [1.4e6])
    matrix, drive = co.system(table, frequencies)
    z_inv = np.exp(-2j * math.pi * frequencies * co.T)
    for branch in table:
        if branch.kind == "delayed" and branch.source == "v3":
            matrix[:, branch.integrator - 1, 2] += branch.sign * branch.value * z_inv * residual
    expected = decibels((1 - residual) * np.linalg.solve(matrix, drive[..., None])[..., 0][:, 2])
    assert charge.gains(trial, table, frequencies) == pytest.approx(expected, abs=1e-6)


def test_left_over_slews_then_settles():
    assert charge.left_over(0.01, 5.0, 0.1, 54.0) == pytest.approx(0.01 * math.exp(-54 / 5))
    assert charge.left_over(-0.01, 5.0, 0.1, 54.0) == pytest.approx(-0.01 * math.exp(-54 / 5))
    assert charge.left_over(0.7, 5.0, 0.1, 54.0) == pytest.approx(0.5 * math.exp(-(54 - 2.0) / 5))
    assert charge.left_over(8.0, 5.0, 0.1, 54.0) == pytest.approx(8.0 - 5.4)
    knee = 0.5
    assert charge.left_over(knee * (1 + 1e-9), 5.0, 0.1, 54.0) == pytest.approx(charge.left_over(knee, 5.0, 0.1, 54.0))
    assert charge.left_over(0.3, 0.0, math.inf, 54.0) == 0.0


def test_linear_form_agrees_with_the_time_stepped_model(table):
    typical = parameters.load(CASES / "model_typical.json", table)
    stepped = charge.gains(typical, table, WIDE, amplitude=0.002, stopband_amplitude=0.01)
    assert decibels(charge.linear_response(typical, table, WIDE)) == pytest.approx(stepped, abs=1e-4)


# OFFSET AND NOISE

def test_offsets_reproduce_the_offset_gains(table):
    found = charge.offset_gains(parameters.ideal(table), table)
    assert found == pytest.approx(co.offset_gains(table), rel=1e-5)
    assert found == pytest.approx([2.47, 1.20, 1.27], abs=0.01)


def test_switched_parasitic_raises_its_offset_gain_in_proportion(table):
    # The DC drive of an offset is the node's switched capacitance, so a parasitic of a tenth of it on OTA 1's
    # switched tops scales OTA 1's gain by 1.1 and leaves the others alone.
    dumped = sum(branch.value for branch in table if branch.integrator == 1 and branch.kind in ("direct", "delayed"))
    trial = parameters.ideal(table)
    trial["switched_f"]["1"] = 0.1 * dumped * parameters.UNIT_F
    expected = co.offset_gains(table)
    found = charge.offset_gains(trial, table)
    assert found[0] == pytest.approx(1.1 * expected[0], rel=1e-4)
    assert found[1:] == pytest.approx(expected[1:], rel=1e-4)


def test_switched_parasitic_leaves_the_passband(table):
    trial = with_gain(parameters.ideal(table), 1e12)
    trial["switched_f"] = {k: 0.5e-12 for k in ("1", "2", "3")}
    assert decibels(charge.linear_response(trial, table, PASSBAND)) == pytest.approx(
        decibels(co.response(table, PASSBAND)[:, 2]), abs=1e-4)


def test_ktc_noise_matches_the_noise_bench(table):
    temperature, count, start = 27.0, 2**15, 200
    ideal = parameters.ideal(table, noise.UNIT_F, temperature)
    band = noise.band_grid()
    expected = math.sqrt(sum(noise.band_power(density, band, *noise.BAND_HZ)
                             for density in noise.ktc_terms(table, temperature, band).values()))
    samples = charge.run(ideal, table, np.zeros(start + count), seed=7, noise=True)[start:]
    power = 2 * np.abs(np.fft.rfft(samples)) ** 2 / count**2
    frequency = np.arange(len(power)) * co.FS / count
    inside = (frequency >= noise.BAND_HZ[0]) & (frequency <= noise.BAND_HZ[1])
    assert math.sqrt(power[inside].sum()) == pytest.approx(expected, rel=0.05)


def test_noise_is_seeded(table):
    typical = parameters.load(CASES / "model_typical.json", table)
    first = charge.run(typical, table, np.zeros(300), seed=3, noise=True, ota_noise=True)
    again = charge.run(typical, table, np.zeros(300), seed=3, noise=True, ota_noise=True)
    other = charge.run(typical, table, np.zeros(300), seed=4, noise=True, ota_noise=True)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


# PARAMETER FILES

def test_typical_file_round_trips(table, tmp_path):
    typical = parameters.load(CASES / "model_typical.json", table)
    parameters.dump(typical, tmp_path / "copy.json")
    assert parameters.load(tmp_path / "copy.json", table) == typical


@pytest.mark.parametrize("case,message", [
    ("model_missing_key.json", "missing hold_residual"),
    ("model_garbled_value.json", "not a number"),
    ("model_negative_value.json", "must be positive"),
    ("model_not_finite.json", "not finite"),
    ("model_wrong_branches.json", "c2p_13"),
    ("model_gain_not_ascending.json", "not ascending"),
    ("model_wrong_format.json", "format"),
    ("model_truncated.json", "not JSON"),
    ("model_absent.json", "cannot read"),
])
def test_bad_files_fail(table, case, message):
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(CASES / case, table)


def test_branch_set_is_checked_against_the_table(table):
    typical = parameters.load(CASES / "model_typical.json", table)
    extra = copy.deepcopy(typical)
    extra["branches"]["c_spare"] = {"p": 1e-13, "n": 1e-13}
    with pytest.raises(parameters.ParameterError, match="c_spare"):
        parameters.validate(extra, table)
    with pytest.raises(parameters.ParameterError, match="cterm3"):
        parameters.validate(typical, [branch for branch in table if branch.name != "cterm3"])


# FIGURES

def test_attenuation_takes_the_worse_stopband_tone_in_either_order():
    grid = yield_run.frequency_grid()
    base = {float(f): 0.0 for f in grid}
    for low, high in ((-40.0, -45.0), (-45.0, -40.0)):
        gains = dict(base)
        gains[1.4e6], gains[2.5e6] = low, high
        found = yield_run.figures(list(gains), list(gains.values()))
        assert found["atten_db"] == pytest.approx(40.0)


def test_ripple_spans_the_passband_in_either_order():
    grid = yield_run.frequency_grid()
    for first, last in ((0.1, -0.2), (-0.2, 0.1)):
        gains = {float(f): 0.0 for f in grid}
        gains[20e3], gains[400e3] = first, last
        assert yield_run.figures(list(gains), list(gains.values()))["ripple_db"] == pytest.approx(0.3)
