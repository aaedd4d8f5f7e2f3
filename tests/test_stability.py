import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402

FREQUENCY = np.logspace(4, np.log10(3e9), 400)


def poles(dc_gain, *corners_hz):
    s = 1j * FREQUENCY
    loop = np.full(FREQUENCY.shape, dc_gain, complex)
    for corner in corners_hz:
        loop = loop / (1 + s / corner)
    return loop


def exact(dc_gain, *corners_hz):
    """Unity-gain frequency and margin of the same loop, solved without the sweep."""
    def excess(log_f):
        return sum(math.log10(1 + (10**log_f / corner) ** 2) / 2 for corner in corners_hz) - math.log10(dc_gain)
    low, high = 3.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    unity = 10**low
    return unity, 180 - sum(math.degrees(math.atan(unity / corner)) for corner in corners_hz)


@pytest.mark.parametrize("corners", [(30e3, 200e6), (30e3, 30e6), (50e3, 40e6, 90e6)])
def test_margin_and_crossover_of_known_loops(corners):
    unity, margin = stability.crossover(FREQUENCY, poles(1e3, *corners))
    expected_unity, expected_margin = exact(1e3, *corners)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_a_second_pole_lowers_the_margin():
    _, single = stability.crossover(FREQUENCY, poles(1e3, 30e3))
    _, double = stability.crossover(FREQUENCY, poles(1e3, 30e3, 30e6))
    assert single == pytest.approx(90, abs=0.5)
    assert double == pytest.approx(exact(1e3, 30e3, 30e6)[1], abs=0.5)
    assert double < 60


@pytest.mark.parametrize("loop", [poles(0.5, 30e3), -poles(1e3, 30e3, 200e6), np.full(FREQUENCY.shape, 10.0 + 0j)])
def test_a_loop_that_cannot_regulate_is_broken(loop):
    with pytest.raises(stability.BrokenLoop):
        stability.crossover(FREQUENCY, loop)


@pytest.mark.parametrize("ratio", [0.05, 1.0, 20.0])
def test_middlebrook_recovers_the_loop_for_any_impedance_ratio(ratio):
    loop = poles(1e4, 1e3, 15e6, 40e6)
    by_voltage = (loop + 1) * (1 + ratio) - 1
    by_current = (loop + 1) * (1 + 1 / ratio) - 1
    assert np.allclose(stability.middlebrook(by_voltage, by_current), loop, rtol=1e-9, atol=0)
    assert np.allclose(stability.middlebrook(by_current, by_voltage), loop, rtol=1e-9, atol=0)


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("1e4 1 0\n2e4 nan 0\n")
    with pytest.raises(stability.BenchError):
        stability.read_loops(path, 1)
    with pytest.raises((stability.BenchError, OSError)):
        stability.read_loops(tmp_path / "absent.dat", 1)
