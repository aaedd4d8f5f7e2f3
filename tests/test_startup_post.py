import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import startup_post  # noqa: E402
from model.tones import ToneError  # noqa: E402

PERIOD = 1 / startup_post.FS
STEP = 2.5e-9
STOP = 24e-6
VCM = 0.9


# SYNTHETIC BENCH
def make_waves(settles=(5e-6, 5e-6, 5e-6), ready_at=7.3e-6, gain=1.0):
    # 50 points a clock period, so every falling edge of smp lies exactly one period after the last.
    index = np.arange(int(round(STOP / STEP)))
    time = index * STEP
    smp = np.where((index - 4) % 50 < 25, 1.8, 0.0)
    vcm = np.full_like(time, VCM)
    # each common mode sits 0.3 V low, then steps into a 5 mV ripple about vcm at its settling time
    modes = [np.where(time < settle, VCM - 0.3, VCM + 0.005 * np.sin(2 * np.pi * time / 1e-6))
             for settle in settles]
    held = ((index - 20) // 50) * PERIOD
    vout = gain * startup_post.TONE_V * np.sin(2 * np.pi * startup_post.TONE_HZ * held)
    ready = (time >= ready_at).astype(float)
    int_clr = (time < ready_at - 1e-6).astype(float)
    return time, [smp, *modes, vout, vcm, ready, int_clr]


def write(folder, time, columns):
    pairs = []
    for values in columns:
        pairs += [time, values]
    np.savetxt(folder / "startup.dat", np.column_stack(pairs), fmt="%.12e")


def figures(folder, capsys):
    assert startup_post.main(["startup_post", str(folder)]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        key, value = line.split(" = ")
        found[key] = float(value)
    return found


# KNOWN ANSWERS
def test_settle_ready_and_tone(tmp_path, capsys):
    write(tmp_path, *make_waves())
    found = figures(tmp_path, capsys)
    assert found["settle_us"] == pytest.approx(5.0, abs=PERIOD * 1e6)
    assert found["ready_us"] == pytest.approx(7.3, abs=STEP * 1e6)
    assert found["tone_gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_latest_mode_sets_settling_in_both_orders(tmp_path, capsys):
    write(tmp_path, *make_waves(settles=(3e-6, 5e-6, 9e-6)))
    assert figures(tmp_path, capsys)["settle_us"] == pytest.approx(9.0, abs=PERIOD * 1e6)
    write(tmp_path, *make_waves(settles=(9e-6, 5e-6, 3e-6)))
    assert figures(tmp_path, capsys)["settle_us"] == pytest.approx(9.0, abs=PERIOD * 1e6)


def test_tone_gain_sign(tmp_path, capsys):
    write(tmp_path, *make_waves(gain=0.5))
    assert figures(tmp_path, capsys)["tone_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)


# BROKEN INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(ToneError):
        startup_post.main(["startup_post", str(tmp_path)])


def test_ready_never_rising_fails(tmp_path):
    time, columns = make_waves(ready_at=STOP + 1e-6)
    write(tmp_path, time, columns)
    with pytest.raises(ToneError):
        startup_post.main(["startup_post", str(tmp_path)])


def test_ready_falling_again_fails(tmp_path):
    time, columns = make_waves()
    columns[6] = np.where((time > 9e-6) & (time < 9.5e-6), 0.0, columns[6])
    write(tmp_path, time, columns)
    with pytest.raises(ToneError):
        startup_post.main(["startup_post", str(tmp_path)])


def test_wrong_column_count_fails(tmp_path):
    time, columns = make_waves()
    write(tmp_path, time, columns[:-1])
    with pytest.raises(ToneError):
        startup_post.main(["startup_post", str(tmp_path)])
