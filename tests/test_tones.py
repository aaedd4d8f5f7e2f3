import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import tones  # noqa: E402
from model.tones import ToneError  # noqa: E402

FS = 8e6
PERIOD = 1 / FS
VDD = 1.8
DELAY = 1e-9
START = 12e-6
INBAND_HZ = [20e3 * step for step in range(1, 21)]
STOPBAND_HZ = [1.4e6, 2.5e6]
AMPLITUDE_TOLERANCE = 1e-3  # relative
PHASE_TOLERANCE = 0.01  # degrees


# SYNTHETIC BENCH

def tone_sum(tone_list, time):
    total = np.zeros_like(time)
    for frequency, amplitude, phase in tone_list:
        total += amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    return total


def make_waveforms(output_tones, stop, step, first_edge=PERIOD / 2 + 0.13e-9):
    # Uneven grid and clock edges off the grid points. The output is held from each rising
    # edge to the next one at its value at the falling edge, so samples are exact.
    index = np.arange(int(stop / step))
    time = index * step + 0.2 * step * np.sin(index)
    ramp = 4 * step
    corners = [-ramp / 2, ramp / 2, PERIOD / 2 - ramp / 2, PERIOD / 2 + ramp / 2]
    clock = np.interp(time - first_edge, corners, [VDD, 0, 0, VDD], period=PERIOD)
    held = first_edge + np.floor((time - first_edge) / PERIOD + 0.5) * PERIOD
    return time, clock, tone_sum(output_tones, held)


def response_tones():
    inband = [(frequency, 0.02 * (1 + 0.03 * index)) for index, frequency in enumerate(INBAND_HZ)]
    stopband = [(frequency, 0.05) for frequency in STOPBAND_HZ]
    return tones.multitone(inband, stopband)


def recover(time, clock, output, tone_list, count, delay=DELAY, shift=0.0):
    edges = tones.falling_edges(time, clock, VDD / 2)
    record = tones.take_record(edges, START, count, FS)
    samples = tones.sample_at(time, output, record + delay + shift)
    return [tones.measure_tone(samples, tone[0], FS, record[0]) for tone in tone_list]


def phase_error(measured, expected):
    return abs((measured - expected + 180.0) % 360.0 - 180.0)


def errors(recovered, tone_list):
    amplitude = [abs(found[0] / tone[1] - 1) for found, tone in zip(recovered, tone_list)]
    phase = [phase_error(found[1], tone[2]) for found, tone in zip(recovered, tone_list)]
    return np.array(amplitude), np.array(phase)


def write_dat(path, time, clock, output):
    np.savetxt(path, np.column_stack([time, clock, time, output]), fmt="%.8e")


def write_bench(folder, stem, input_tones, output_tones, count, step=2e-9):
    stop = START + (count + 2) * PERIOD
    time, clock, output = make_waveforms(output_tones, stop, step)
    write_dat(folder / f"{stem}.dat", time, clock, output)
    tones.write_tones(folder / f"{stem}.tones", FS, START, count, input_tones, delay=DELAY, vdd=VDD)


def run_script(name, *arguments, env=None):
    command = [sys.executable, str(ROOT / "benches" / name), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=60)


def parse_lines(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.split(" ")
        assert equals == "="
        assert value == f"{float(value):.6g}"
        values[name] = float(value)
    return values


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def multitone_bench():
    tone_list = response_tones()
    time, clock, output = make_waveforms(tone_list, START + 402 * PERIOD, 0.5e-9)
    return tone_list, time, clock, output


# EDGES AND TONE RECOVERY

def test_falling_edges_found_between_grid_points():
    time, clock, _ = make_waveforms([(100e3, 0.5, 0.0)], 3e-6, 0.5e-9)
    edges = tones.falling_edges(time, clock, VDD / 2)
    expected = PERIOD / 2 + 0.13e-9 + PERIOD * np.arange(len(edges))
    assert len(edges) == 24
    assert np.max(np.abs(edges - expected)) < 1e-15


def test_multitone_recovered_through_edges(multitone_bench):
    tone_list, time, clock, output = multitone_bench
    amplitude, phase = errors(recover(time, clock, output, tone_list, 400), tone_list)
    assert len(amplitude) == 22
    assert amplitude.max() < AMPLITUDE_TOLERANCE
    assert phase.max() < PHASE_TOLERANCE


def test_recovery_catches_scale_sign_and_shift(multitone_bench):
    tone_list, time, clock, output = multitone_bench

    amplitude, phase = errors(recover(time, clock, 2 * output, tone_list, 400), tone_list)
    assert amplitude.min() > 0.99 and phase.max() < PHASE_TOLERANCE

    amplitude, phase = errors(recover(time, clock, -output, tone_list, 400), tone_list)
    assert amplitude.max() < AMPLITUDE_TOLERANCE
    assert phase.min() > 179.9

    # one clock period late turns into 2*pi*f*T of phase, 112.5 deg at 2.5 MHz
    amplitude, phase = errors(recover(time, clock, output, tone_list, 400, shift=PERIOD), tone_list)
    assert amplitude.max() < AMPLITUDE_TOLERANCE
    expected = [phase_error(360.0 * tone[0] * PERIOD, 0.0) for tone in tone_list]
    assert np.max(np.abs(phase - expected)) < PHASE_TOLERANCE
    assert phase[-1] == pytest.approx(112.5, abs=PHASE_TOLERANCE)
    assert phase.min() > 50 * PHASE_TOLERANCE


def test_load_record_applies_delay(tmp_path):
    time, clock, _ = make_waveforms([], 4e-6, 2e-9)
    write_dat(tmp_path / "hd3.dat", time, clock, time)
    tones.write_tones(tmp_path / "hd3.tones", FS, 1e-6, 16, [(1e6, 0.1)], delay=3e-9)
    setup, samples, first_instant = tones.load_record(tmp_path, "hd3")
    expected = PERIOD / 2 + 0.13e-9 + 8 * PERIOD + PERIOD * np.arange(16)
    assert first_instant == pytest.approx(expected[0], abs=1e-13)
    assert samples == pytest.approx(expected + 3e-9, abs=1e-13)



def test_load_record_samples_before_the_edge(tmp_path):
    time, clock, _ = make_waveforms([], 4e-6, 2e-9)
    write_dat(tmp_path / "hd3.dat", time, clock, time)
    tones.write_tones(tmp_path / "hd3.tones", FS, 1e-6, 16, [(1e6, 0.1)], delay=-0.5e-9)
    _, samples, first_instant = tones.load_record(tmp_path, "hd3")
    assert samples[0] == pytest.approx(first_instant - 0.5e-9, abs=1e-13)


@pytest.mark.parametrize("delay", [0.5 / FS, -0.5 / FS, 2e-6])
def test_delay_beyond_half_a_period_is_refused(tmp_path, delay):
    tones.write_tones(tmp_path / "hd3.tones", FS, 1e-6, 16, [(1e6, 0.1)], delay=delay)
    with pytest.raises(tones.ToneError):
        tones.read_tones(tmp_path / "hd3.tones")

def test_newman_phases():
    tone_list = tones.multitone([(1e3, 1.0), (2e3, 1.0), (3e3, 1.0), (4e3, 1.0)], [(9e3, 0.5)])
    assert [tone[2] for tone in tone_list] == pytest.approx([0.0, 45.0, 180.0, 45.0, 0.0])
    assert tone_list[-1][:2] == (9e3, 0.5)


# RECORD AND BIN CHECKS

def test_truncated_record_rejected(multitone_bench):
    tone_list, time, clock, output = multitone_bench
    edges = tones.falling_edges(time, clock, VDD / 2)
    available = int(np.sum(edges >= START))
    assert len(tones.take_record(edges, START, available, FS)) == available
    with pytest.raises(ToneError, match="truncated"):
        tones.take_record(edges, START, available + 1, FS)
    with pytest.raises(ToneError, match="truncated"):
        tones.take_record(edges[:-(available - 399)], START, 400, FS)


def test_sample_beyond_simulation_rejected():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ToneError, match="outside"):
        tones.sample_at(time, time, [0.5e-6, 1.0e-6 + 1e-9])


def test_missing_edge_rejected(multitone_bench):
    tone_list, time, clock, output = multitone_bench
    edges = tones.falling_edges(time, clock, VDD / 2)
    with pytest.raises(ToneError, match="spaced"):
        tones.take_record(np.delete(edges, 150), START, 400, FS)


def test_off_bin_tone_rejected():
    samples = np.zeros(400)
    assert tones.measure_tone(samples, 2.5e6, FS)[0] == 0
    with pytest.raises(ToneError, match="off bin"):
        tones.measure_tone(samples, 101e3, FS)
    with pytest.raises(ToneError, match="off bin"):
        tones.measure_tone(samples, 100e3 * (1 + 1e-6), FS)
    with pytest.raises(ToneError, match="outside"):
        tones.measure_tone(samples, 4e6, FS)


# FILE ERRORS

@pytest.fixture
def short_dat(tmp_path):
    time, clock, output = make_waveforms([(100e3, 0.5, 0.0)], 2e-6, 2e-9)
    path = tmp_path / "response.dat"
    write_dat(path, time, clock, output)
    return path


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text(lines[number])
    path.write_text("\n".join(lines) + "\n")


def test_clean_file_reads(short_dat):
    time, (clock, output) = tones.read_wrdata(short_dat, 2)
    assert len(time) == 999 and clock.max() == pytest.approx(VDD)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ToneError, match="missing"):
        tones.read_wrdata(tmp_path / "response.dat", 2)
    with pytest.raises(ToneError, match="missing"):
        tones.read_tones(tmp_path / "response.tones")


@pytest.mark.parametrize("edit, message", [
    (lambda line: line.replace("e", "x", 1), "non-numeric"),
    (lambda line: " ".join(line.split()[:3] + ["nan"]), "non-finite"),
    (lambda line: " ".join(line.split()[:3]), "columns"),
    (lambda line: line + " 0.0", "columns"),
])
def test_garbled_row_raises(short_dat, edit, message):
    replace_line(short_dat, 500, edit)
    with pytest.raises(ToneError, match=message):
        tones.read_wrdata(short_dat, 2)


def test_non_increasing_time_raises(short_dat):
    lines = short_dat.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    short_dat.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToneError, match="does not increase"):
        tones.read_wrdata(short_dat, 2)


def test_flat_clock_raises(tmp_path):
    time = np.linspace(0, 2e-6, 1001)
    write_dat(tmp_path / "response.dat", time, np.full_like(time, VDD), np.zeros_like(time))
    tones.write_tones(tmp_path / "response.tones", FS, 0.5e-6, 8, [(1e6, 0.1)])
    with pytest.raises(ToneError, match="never falls"):
        tones.load_record(tmp_path, "response")


@pytest.mark.parametrize("text, message", [
    ("fs 8e6\nstart 1e-6\ntone 1e6 0.1\n", "'count' is missing"),
    ("fs 8e6\nstart 1e-6\ncount 8\n", "no tone"),
    ("fs 8e6\nstart 1e-6\ncount 8.5\ntone 1e6 0.1\n", "integer"),
    ("fs 8e6\nstart 1e-6\ncount 8\ntone 1e6 zero\n", "non-numeric"),
    ("fs 8e6\nstart 1e-6\ncount 8\ntone 1e6 nan\n", "non-finite"),
    ("fs 8e6\nfs 8e6\nstart 1e-6\ncount 8\ntone 1e6 0.1\n", "twice"),
    ("fs 8e6\nstart 1e-6\ncount 8\nstep 1e-9\ntone 1e6 0.1\n", "unknown"),
])
def test_bad_tones_file_raises(tmp_path, text, message):
    path = tmp_path / "response.tones"
    path.write_text(text)
    with pytest.raises(ToneError, match=message):
        tones.read_tones(path)


def test_example_tones_files_read():
    setup = tones.read_tones(ROOT / "tests" / "cases" / "response.tones")
    assert (setup["fs"], setup["start"], setup["count"]) == (FS, START, 400)
    assert [tone[0] for tone in setup["tones"]] == pytest.approx(INBAND_HZ + STOPBAND_HZ)
    setup = tones.read_tones(ROOT / "tests" / "cases" / "hd3.tones")
    assert setup["count"] == 160 and setup["tones"] == [(100e3, 0.5, 0.0)]


# RESPONSE SUMMARY

def gain_table(inband, stop1400=-45.0, stop2500=-52.0):
    return list(zip(INBAND_HZ, inband)) + [(1.4e6, stop1400), (2.5e6, stop2500)]


@pytest.mark.parametrize("highest", [0, 9, 19])
def test_ripple_spans_extremes_in_any_order(highest):
    response_post = load_script("response_post")
    for lowest in (0, 19):
        if lowest == highest:
            continue
        inband = [-0.1] * 20
        inband[highest], inband[lowest] = 0.3, -0.25
        results = dict(response_post.summarize(gain_table(inband)))
        assert results["ripple_db"] == pytest.approx(0.55)


def test_attenuation_sign_and_reference():
    response_post = load_script("response_post")
    inband = [-0.1 + 0.01 * index for index in range(20)]
    results = dict(response_post.summarize(gain_table(inband, stop1400=-45.0, stop2500=0.5)))
    assert results["gain100_db"] == pytest.approx(-0.06)
    assert results["atten1400_db"] == pytest.approx(44.94)
    assert results["atten2500_db"] == pytest.approx(-0.56)


def test_missing_reference_tone_raises():
    response_post = load_script("response_post")
    gains = [gain for gain in gain_table([0.0] * 20) if gain[0] != 100e3]
    with pytest.raises(ToneError, match="100000"):
        response_post.summarize(gains)


# CLI SCRIPTS

def response_case():
    input_tones = response_tones()
    gains = [-0.1 + 0.05 * math.sin(index) for index in range(20)] + [-45.0, -52.0]
    output_tones = [(frequency, amplitude * 10 ** (gain / 20), phase + 10.0)
                    for (frequency, amplitude, phase), gain in zip(input_tones, gains)]
    return input_tones, output_tones, gains


def test_response_cli(tmp_path):
    input_tones, output_tones, gains = response_case()
    write_bench(tmp_path, "response", input_tones, output_tones, 400)
    result = run_script("response_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse_lines(result.stdout)

    names = list(values)
    assert names[:4] == ["gain100_db", "ripple_db", "atten1400_db", "atten2500_db"]
    assert names[4:] == [f"gain_{step * 20}k_db" for step in range(1, 21)] + ["gain_1400k_db", "gain_2500k_db"]
    assert values["gain100_db"] == pytest.approx(gains[4], abs=1e-4)
    assert values["ripple_db"] == pytest.approx(max(gains[:20]) - min(gains[:20]), abs=1e-4)
    assert values["atten1400_db"] == pytest.approx(gains[4] + 45.0, abs=1e-3)
    assert values["atten2500_db"] == pytest.approx(gains[4] + 52.0, abs=1e-3)
    assert values["gain_2500k_db"] == pytest.approx(-52.0, abs=1e-3)


def test_response_cli_reads_signoff_dir(tmp_path):
    input_tones, output_tones, _ = response_case()
    write_bench(tmp_path, "response", input_tones, output_tones, 400, step=4e-9)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script("response_post.py", env=env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("gain100_db = ")


def test_response_cli_garbled_file_fails(tmp_path):
    input_tones, output_tones, _ = response_case()
    write_bench(tmp_path, "response", input_tones, output_tones, 400, step=4e-9)
    replace_line(tmp_path / "response.dat", 7000, lambda line: line.replace("e", "?", 1))
    result = run_script("response_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-numeric" in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_response_cli_truncated_run_fails(tmp_path):
    input_tones, output_tones, _ = response_case()
    write_bench(tmp_path, "response", input_tones, output_tones, 390, step=4e-9)
    tones.write_tones(tmp_path / "response.tones", FS, START, 400, input_tones)
    result = run_script("response_post.py", tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr


def hd3_case(folder, count=160):
    # output fundamental is 2 dB below the input, so dBc against the input would be off by 2 dB
    fundamental = 0.5 * 10 ** (-2 / 20)
    output_tones = [(100e3, fundamental, 20.0), (200e3, fundamental * 1e-4, 0.0),
                    (300e3, fundamental * 1e-3, 75.0)]
    write_bench(folder, "hd3", [(100e3, 0.5)], output_tones, count)
    return fundamental


def test_hd3_cli(tmp_path):
    fundamental = hd3_case(tmp_path)
    result = run_script("hd3_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse_lines(result.stdout)
    assert list(values) == ["hd3_dbc", "hd2_dbc", "fund_vpk"]
    assert values["hd3_dbc"] == pytest.approx(-60.0, abs=1e-3)
    assert values["hd2_dbc"] == pytest.approx(-80.0, abs=1e-3)
    assert values["fund_vpk"] == pytest.approx(fundamental, rel=1e-5)


def test_hd3_cli_garbled_file_fails(tmp_path):
    hd3_case(tmp_path)
    replace_line(tmp_path / "hd3.dat", 100, lambda line: " ".join(line.split()[:3]))
    result = run_script("hd3_post.py", tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr and result.stdout == ""


def test_hd3_cli_missing_folder_fails(tmp_path):
    result = run_script("hd3_post.py", tmp_path / "absent")
    assert result.returncode != 0 and "missing" in result.stderr
