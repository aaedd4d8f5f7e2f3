import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_agree  # noqa: E402
import model_mc  # noqa: E402
import model_blocks as blocks  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from spicerun import BenchError  # noqa: E402

BRANCHES = read_table(ROOT / "model/branches.csv")
CASES = ROOT / "tests/cases"


# TIME CONSTANT

def settling(tau, step=0.07, start=11.0, stop=200.0, floor=0.0):
    time = np.arange(0.0, stop, 0.1)
    signal = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, signal + floor * np.sin(time * 7.3)


@pytest.mark.parametrize("tau", [0.9, 4.0, 6.6, 12.0])
def test_tau_fit(tau):
    time, signal = settling(tau)
    found = blocks.fit_tau(time, signal, 11.0, 11.0 + 58.0, 0.07, 0.07)
    assert found == pytest.approx(tau, rel=1e-3)


def test_tau_fit_ignores_the_floor():
    time, signal = settling(1.0, floor=1e-9)
    assert blocks.fit_tau(time, signal, 11.0, 69.0, 0.07, 0.07) == pytest.approx(1.0, rel=0.02)


def test_tau_fit_on_a_falling_step():
    time, signal = settling(5.0, step=-0.07)
    assert blocks.fit_tau(time, signal, 11.0, 69.0, -0.07, -0.07) == pytest.approx(5.0, rel=1e-3)


def test_tau_fit_refuses_a_flat_record():
    time = np.arange(0.0, 100.0, 0.1)
    with pytest.raises(BenchError):
        blocks.fit_tau(time, np.zeros_like(time), 11.0, 69.0, 0.07, 0.07)


# SLEW RATE

@pytest.mark.parametrize("slew", [0.01, 0.03, 0.08])
def test_slew_rate_recovers_the_residual(slew):
    tau, step, window = 6.0, 0.7, 54.0
    residual = blocks.slewed_residual(slew, tau, step, window)
    assert blocks.slew_rate(residual, tau, step, window) == pytest.approx(slew, rel=1e-6)
    assert blocks.slew_rate(residual, tau, -step, window) == pytest.approx(slew, rel=1e-6)


def test_slew_rate_of_a_linear_step():
    tau, step, window = 6.0, 0.7, 54.0
    assert blocks.slew_rate(math.exp(-window / tau), tau, step, window) == pytest.approx(step / tau)


def test_slewed_residual_matches_the_model():
    from model.charge import left_over
    for slew in (0.005, 0.02, 0.5):
        assert blocks.slewed_residual(slew, 6.0, 0.7, 54.0) == pytest.approx(left_over(0.7, 6.0, slew, 54.0) / 0.7)


def test_phase_steps_on_a_linear_network():
    tau, phase, window = 5.0, 2, 58.0
    time = np.arange(0.0, blocks.STOP_NS[phase], 0.05)
    small, large = -blocks.SMALL * 2 * blocks.SWING_V, 2 * blocks.SWING_V
    dm = np.zeros_like(time)
    for at, size in ((blocks.SMALL_NS[phase], small), (blocks.LARGE_NS[phase], large)):
        start = at + blocks.PULSE_NS
        dm += np.where(time < start, 0.0, size * (1 - np.exp(-(time - start) / tau)))
    found_tau, found_slew = blocks.phase_steps(time, dm, phase, window)
    assert found_tau == pytest.approx(tau, rel=1e-3)
    assert found_slew == pytest.approx(large / tau, rel=1e-3)


# HOLD RESIDUAL

@pytest.mark.parametrize("held", [0.7, -0.7])
@pytest.mark.parametrize("missing", [2e-3, -1e-3])
def test_hold_residual_sign(held, missing):
    time = np.arange(0.0, 200.0, 0.1)
    window = 54.0
    after = time - blocks.KICK_NS
    # Held value, kicked toward zero, recovering so that `missing` of it is left at the end of the window.
    recovery = missing * np.exp(-(after - window) / 5.0)
    dm = np.where(after < 0, held, held * (1 - recovery))
    assert blocks.hold_residual(time, dm, window) == pytest.approx(missing, rel=1e-6)


def test_hold_residual_needs_a_held_output():
    time = np.arange(0.0, 200.0, 0.1)
    with pytest.raises(BenchError):
        blocks.hold_residual(time, np.full_like(time, 0.01), 54.0)


# GAIN CURVE AND OFFSET

def servo_sweep(gain, offset, outputs):
    """Port input (inp - inn) of an OTA with gain(v) over the output v, and the offset as the model reads it."""
    fine = np.linspace(outputs[0], outputs[-1], 4001)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(fine) * 0.5 * (1 / gain(fine[1:]) + 1 / gain(fine[:-1])))])
    integral -= np.interp(0.0, fine, integral)
    return np.interp(outputs, fine, integral) - offset


def test_gain_curve_of_a_known_ota():
    def gain(volts):
        return 2000.0 * (1 - 0.6 * (volts / 0.8) ** 2)
    outputs = np.linspace(-0.78, 0.78, 21)
    curve = blocks.gain_curve(servo_sweep(gain, 0.0, outputs), outputs)
    assert [point[0] for point in curve] == list(blocks.GAIN_POINTS_V)
    for volts, found in curve:
        assert found == pytest.approx(gain(volts), rel=1e-2)


def test_gain_curve_is_asymmetric_where_the_ota_is():
    def gain(volts):
        return 1500.0 + 500.0 * volts
    outputs = np.linspace(-0.78, 0.78, 21)
    curve = dict((volts, found) for volts, found in blocks.gain_curve(servo_sweep(gain, 0.0, outputs), outputs))
    assert curve[0.7] > curve[0.0] > curve[-0.7]
    assert curve[0.7] == pytest.approx(1850.0, rel=2e-3)


def test_gain_curve_refuses_an_inverting_sweep():
    outputs = np.linspace(-0.78, 0.78, 21)
    with pytest.raises(BenchError):
        blocks.gain_curve(-outputs / 1000.0, outputs)


def test_gain_curve_refuses_a_short_sweep():
    outputs = np.linspace(-0.5, 0.5, 21)
    with pytest.raises(BenchError):
        blocks.gain_curve(outputs / 1000.0, outputs)


@pytest.mark.parametrize("offset", [1.5e-3, -0.7e-3])
def test_input_offset_sign(offset):
    outputs = np.linspace(-0.78, 0.78, 21)
    ports = servo_sweep(lambda volts: np.full_like(volts, 1800.0), offset, outputs)
    # The model's convention: vout = A*(v_inp - v_inn + offset_v).
    assert np.allclose(outputs, 1800.0 * (ports + offset))
    assert blocks.input_offset(ports, outputs) == pytest.approx(offset, rel=1e-6)


# CAPACITANCES

def array_log(branches, unit=53e-15, parasitic=10e-15, switched=4e-15, skip=None, garble=None):
    names = [f"{branch.name}_{half}" for branch in branches for half in blocks.HALVES]
    own = {f"{branch.name}_{half}": branch.value * unit * (1.001 if half == "n" else 1.0)
           for branch in branches for half in blocks.HALVES}
    lines = []
    for drive in names:
        for top in names:
            value = own[drive] if drive == top else 1e-18
            lines.append(f"q_{drive}__{top} = {value:.6e}")
    for k in blocks.OTAS:
        for half in blocks.HALVES:
            group = blocks.summing_tops(branches, k, half)
            lines.append(f"node_{k}{half} = {sum(own[name] for name in group) + parasitic * k:.6e}")
            group = blocks.switched_tops(branches, k, half)
            lines.append(f"switched_{k}{half} = {sum(own[name] for name in group) + switched * k:.6e}")
    if skip:
        lines = [line for line in lines if not line.startswith(skip)]
    if garble:
        lines = [line.replace(" = ", " = x") if line.startswith(garble) else line for line in lines]
    return "\n".join(lines) + "\n", own


def test_array_capacitances():
    log, own = array_log(BRANCHES)
    halves, stray = blocks.array_capacitances(log, BRANCHES)
    assert halves["ci1"]["p"] == pytest.approx(own["ci1_p"], rel=1e-5)
    assert halves["ci1"]["n"] == pytest.approx(own["ci1_n"], rel=1e-5)
    assert halves["ci1"]["n"] > halves["ci1"]["p"]
    for k in blocks.OTAS:
        assert stray[k]["node"] == pytest.approx(10e-15 * k, rel=1e-3)
        assert stray[k]["switched"] == pytest.approx(4e-15 * k, rel=1e-3)


def test_switched_tops_are_the_grounded_ones():
    found = blocks.switched_tops(BRANCHES, 1, "p")
    assert sorted(found) == ["ci2_1_p", "cin_direct_p", "cterm1_p"]


@pytest.mark.parametrize("cut", [{"skip": "q_ci2_n__ci2_n"}, {"skip": "node_2p"}, {"garble": "node_3n"}, {"skip": "switched_1n"},
                                 {"garble": "q_cterm1_p__cterm1_p"}])
def test_array_capacitances_refuse_a_missing_or_garbled_value(cut):
    log, _ = array_log(BRANCHES, **cut)
    with pytest.raises(BenchError):
        blocks.array_capacitances(log, BRANCHES)


def test_array_capacitances_refuse_a_negative_branch():
    log, _ = array_log(BRANCHES)
    log = log.replace("q_ci3_p__ci3_p = ", "q_ci3_p__ci3_p = -")
    with pytest.raises(BenchError):
        blocks.array_capacitances(log, BRANCHES)


def test_summing_tops_cover_every_branch_once():
    groups = [name for k in blocks.OTAS for half in blocks.HALVES for name in blocks.summing_tops(BRANCHES, k, half)]
    assert sorted(groups) == sorted(f"{branch.name}_{half}" for branch in BRANCHES for half in blocks.HALVES)


def test_array_deck_drives_each_summing_node():
    text = blocks.array_deck(BRANCHES, Path("header.spice"), Path("cells.spice"))
    for k in blocks.OTAS:
        for half in blocks.HALVES:
            assert f"print node_{k}{half}" in text
    assert text.count(".endc") == 1


# CLOCK WINDOWS

def edges(rise1, fall1, rise2, fall2):
    return {"phi1_rise": rise1, "phi1e_fall1": fall1, "phi1e_fall2": fall1 + 125e-9,
            "phi2_rise": rise2, "phi2e_fall1": fall2, "phi2e_fall2": fall2 + 125e-9}


def test_windows():
    found = blocks.windows(edges(270e-9, 328.9e-9, 335e-9, 392.1e-9))
    assert found["phi1"] == pytest.approx(58.9)
    assert found["phi2"] == pytest.approx(57.1)


def test_windows_take_the_fall_after_the_rise():
    found = blocks.windows(edges(270e-9, 328.9e-9, 335e-9, 267.1e-9))
    assert found["phi2"] == pytest.approx(57.1)


@pytest.mark.parametrize("broken", ["missing", "late", "long"])
def test_windows_refuse_missing_or_impossible_values(broken):
    found = edges(270e-9, 328.9e-9, 335e-9, 392.1e-9)
    if broken == "missing":
        del found["phi2e_fall2"]
    elif broken == "late":
        found["phi1_rise"] = 600e-9
    else:
        found["phi1e_fall1"] = 340e-9
    with pytest.raises(BenchError):
        blocks.windows(found)


def test_switch_load_counts_every_switch():
    lines = blocks.switch_load()
    assert not any(" m=" in line for line in lines)
    total = len(lines)
    expected = 0
    for k in blocks.OTAS:
        text = (ROOT / f"cells/warlet_int{k}.spice").read_text()
        expected += sum(1 for line in text.splitlines() if line.lower().startswith(("xs_", "xclear_")))
    assert total == expected
    assert any(" phi1e " in line for line in lines) and any(" phi2 phi2b " in line for line in lines)


# PHASE NETWORK DECKS

def test_charge_pulse_sign_and_size():
    lines = blocks.charge_pulse("small", BRANCHES, 1, 0.07, 10.0)
    assert lines[0].startswith("ismall_p 0 sum_p pulse(0 {0.035*95*")
    assert lines[1].startswith("ismall_n 0 sum_n pulse(0 {-0.035*95*")


def test_kick_switches_every_sampling_branch():
    from networks import network
    bias = {"sum_p": 0.45, "sum_n": 0.45, "cmfb": 0.75, "out_p": 0.9, "out_n": 0.9, "outcm": 0.9}
    ports = [f"{branch.name}_{half}_{plate}" for branch in BRANCHES for half in blocks.HALVES for plate in "tb"] + ["vss"]
    sampling = {k: sum(2 for branch in BRANCHES if branch.kind == "delayed" and branch.source == f"v{k}") for k in blocks.OTAS}
    for k in blocks.OTAS:
        body, count = blocks.kicked(network(BRANCHES, k, 1, bias, ports), k)
        assert count == sampling[k] + (2 if k == 3 else 0)
        assert body.count(" take take_b ") == count
        assert " on 0 vdd 0 warlet_tg" not in body.replace("xs_adc", "")


# FILES AND ENVIRONMENT

def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(BenchError):
        blocks.read_columns(tmp_path / "none.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2\n3 x\n5 6\n")
    with pytest.raises(BenchError):
        blocks.read_columns(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(BenchError):
        blocks.read_columns(short, 2)


def test_corner_environment(monkeypatch):
    for key, value in (("CORNER", "ss_hot"), ("VDD", "1.7"), ("TEMP", "85"), ("SEED", "")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    assert blocks.corner_environment() == {"corner": "ss_hot", "vdd": 1.7, "temp_c": 85.0, "seed": None}
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert blocks.corner_environment()["seed"] == 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(BenchError):
        blocks.corner_environment()
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(BenchError):
        blocks.corner_environment()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(BenchError):
        blocks.corner_environment()


def test_assembled_file_reads_back(tmp_path):
    from model.parameters import dump, load
    halves = {branch.name: {"p": branch.value * 53e-15, "n": branch.value * 53.1e-15} for branch in BRANCHES}
    curve = [[volts, 1700.0 - 800.0 * volts * volts] for volts in blocks.GAIN_POINTS_V]
    dc = {k: {"gain": curve, "offset_v": 1e-4 * k} for k in blocks.OTAS}
    steps = {k: {"tau_ns": {"phi1": 4.0, "phi2": 6.0}, "slew_v_per_ns": {"phi1": 0.1, "phi2": 0.1},
                 "hold_residual": 1e-5} for k in blocks.OTAS}
    noise = {k: {"phi1": 3e-9, "phi2": 4e-9} for k in blocks.OTAS}
    environment = {"corner": "tt", "vdd": 1.8, "temp_c": 27.0, "seed": None}
    stray = {1: {"node": 7e-13, "switched": 2e-13}, 2: {"node": 3e-13, "switched": 1e-13}, 3: {"node": 5e-13, "switched": 2e-13}}
    node = {k: {"node": 9e-13, "switched": 4e-14} for k in blocks.OTAS}
    parameters = blocks.assemble(environment, {"phi1": 58.9, "phi2": 58.9}, halves, stray, node, 2e-12, dc, steps, noise)
    dump(parameters, tmp_path / "parameters.json")
    found = load(tmp_path / "parameters.json", BRANCHES)
    assert found["summing_f"]["2"] == pytest.approx(1.1e-12)
    assert found["switched_f"]["2"] == pytest.approx(1.4e-13)
    assert found["ota"]["3"]["offset_v"] == pytest.approx(3e-4)


# NOISE-FREE RUNS

@pytest.fixture
def staged(monkeypatch):
    """The bench stages of blocks() replaced by fixed results; the list records each noise run."""
    halves = {branch.name: {"p": branch.value * 53e-15, "n": branch.value * 53.1e-15} for branch in BRANCHES}
    curve = [[volts, 1700.0] for volts in blocks.GAIN_POINTS_V]
    dc = {k: {"gain": curve, "offset_v": 1e-4, "bias": {}} for k in blocks.OTAS}
    steps = {k: {"tau_ns": {"phi1": 4.0, "phi2": 6.0}, "slew_v_per_ns": {"phi1": 0.1, "phi2": 0.1},
                 "hold_residual": 1e-5} for k in blocks.OTAS}
    noise_runs = []

    def sampled_noise(*arguments):
        noise_runs.append(arguments)
        return {k: {"phi1": 3e-9, "phi2": 4e-9} for k in blocks.OTAS}

    environment = {"corner": "tt", "vdd": 1.8, "temp_c": 27.0, "seed": 3}
    monkeypatch.setattr(blocks, "corner_environment", lambda: environment)
    monkeypatch.setattr(blocks, "array_ports", lambda netlist: {})
    monkeypatch.setattr(blocks, "clock_windows", lambda *arguments: {"phi1": 58.9, "phi2": 58.9})
    monkeypatch.setattr(blocks, "run", lambda *arguments: "")
    monkeypatch.setattr(blocks, "array_capacitances", lambda log, branches: (halves, {k: {"node": 5e-13, "switched": 1e-13} for k in blocks.OTAS}))
    monkeypatch.setattr(blocks, "loads", lambda *arguments: (2e-12, {k: {"node": 9e-13, "switched": 3e-14} for k in blocks.OTAS}))
    monkeypatch.setattr(blocks, "ota_dc", lambda *arguments: dc)
    monkeypatch.setattr(blocks, "phase_networks", lambda *arguments: steps)
    monkeypatch.setattr(blocks, "sampled_noise", sampled_noise)
    return noise_runs


def test_blocks_without_noise_write_zero_variance(staged, tmp_path):
    parameters, path = blocks.blocks(tmp_path, None, None, BRANCHES, noise=False)
    assert not staged
    assert path == tmp_path / "parameters.json"
    for k in ("1", "2", "3"):
        assert parameters["ota"][k]["noise_v2"] == {"phi1": 0.0, "phi2": 0.0}
        assert parameters["ota"][k]["tau_ns"]["phi2"] == pytest.approx(6.0)


def test_blocks_run_the_noise_decks_by_default(staged, tmp_path):
    parameters, _ = blocks.blocks(tmp_path, None, None, BRANCHES)
    assert len(staged) == 1
    assert parameters["ota"]["2"]["noise_v2"] == {"phi1": pytest.approx(3e-9), "phi2": pytest.approx(4e-9)}


def test_model_mc_leaves_the_noise_decks_out(monkeypatch, tmp_path, capsys):
    requests = []

    def fake_blocks(folder, header, netlist, branches, **options):
        requests.append(options)
        return {}, folder / "parameters.json"

    monkeypatch.setattr(model_mc, "environment", lambda: (None, None, tmp_path))
    monkeypatch.setattr(model_mc, "blocks", fake_blocks)
    monkeypatch.setattr(model_mc.charge, "gains", lambda parameters, branches, frequencies: [-0.07])
    assert model_mc.main() == 0
    assert requests == [{"noise": False}]
    assert "gain300_db = -0.07" in capsys.readouterr().out


# TONES

def test_tone_gains():
    setup = {"fs": 8e6, "tones": [(100e3, 0.1, 0.0), (300e3, 0.1, 90.0)]}
    instants = np.arange(80) / 8e6
    samples = 0.1 * 0.5 * np.sin(2 * np.pi * 100e3 * instants) + 0.1 * 2.0 * np.cos(2 * np.pi * 300e3 * instants)
    found = model_agree.tone_gains(samples, setup, 0.0)
    assert found[100e3] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert found[300e3] == pytest.approx(20 * math.log10(2.0), abs=1e-9)


def test_tone_gains_refuse_a_silent_record():
    setup = {"fs": 8e6, "tones": [(100e3, 0.1, 0.0)]}
    with pytest.raises(BenchError):
        model_agree.tone_gains(np.zeros(80), setup, 0.0)


def test_bias_nodesets_name_every_bias_node():
    bias = {"nodes": {name: 0.1 * index for index, name in enumerate(blocks.BIAS_NODES)}}
    line = blocks.bias_nodesets("xstep11", bias)
    assert line.startswith(".nodeset ")
    assert "v(xstep11.vbn)=0.000000" in line and "v(xstep11.xbias.cm2)=0.600000" in line
    assert line.count("v(") == len(blocks.BIAS_NODES)
