import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import clear_post  # noqa: E402
from model.tones import ToneError  # noqa: E402

PERIOD = 1 / clear_post.FS
STEP = 2.5e-9
STOP = 34.3e-6
VCM = 0.9
REQUESTS = (18.4e-6, 19.15e-6)
CLEARS = (18.66e-6, 19.41e-6)
RELEASES = (18.91e-6, 19.66e-6)
READY = (4.785e-6, 20.66e-6)


# SYNTHETIC BENCH
def pulse(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


def make_waves(excursions=(0.0, 0.0, 0.0), excursion_at=19.4e-6, clear_current=0.0, gain_after=1.0):
    # 50 points a clock period, so every falling edge of smp lies exactly one period after the last.
    index = np.arange(int(round(STOP / STEP)))
    time = index * STEP
    smp = np.where((index - 4) % 50 < 25, 1.8, 0.0)
    request = sum(pulse(time, start, start + 0.25e-6) for start in REQUESTS) * 1.8
    int_clr = pulse(time, 0.0, 3.785e-6) + pulse(time, CLEARS[0], RELEASES[0]) + pulse(time, CLEARS[1], RELEASES[1])
    ready = pulse(time, READY[0], CLEARS[0]) + pulse(time, READY[1], STOP + 1)
    vcm = np.full_like(time, VCM)
    modes = []
    for excursion in excursions:
        bump = excursion * np.exp(-((time - excursion_at) / 50e-9) ** 2)
        modes.append(VCM + bump)
    # The output is held from each falling edge of smp to the next, so samples just before an edge are exact.
    held = ((index - 20) // 50) * PERIOD
    amplitude = np.where(time < REQUESTS[0], 0.2, 0.2 * gain_after)
    vout = amplitude * np.sin(2 * np.pi * clear_post.TONE_HZ * held)
    # switching current of zero mean, plus a set mean while int_clr is high
    current = 30e-6 * np.sin(2 * np.pi * time / PERIOD) + clear_current * int_clr
    return time, [smp, request, int_clr, ready, *modes, vcm, vout, current]


def write(folder, time, columns, name="clear.dat"):
    pairs = []
    for values in columns:
        pairs += [time, values]
    np.savetxt(folder / name, np.column_stack(pairs), fmt="%.12e")


def figures(folder, capsys):
    assert clear_post.main(["clear_post", str(folder)]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        key, value = line.split(" = ")
        found[key] = float(value)
    return found


# KNOWN ANSWERS
def test_settled_clear_reads_zero(tmp_path, capsys):
    write(tmp_path, *make_waves())
    found = figures(tmp_path, capsys)
    assert found["cm_excursion_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["vcm_current_ua"] == pytest.approx(0.0, abs=0.5)
    assert found["gain_change_db"] == pytest.approx(0.0, abs=1e-3)


def test_excursion_worst_mode_in_both_orders(tmp_path, capsys):
    write(tmp_path, *make_waves(excursions=(0.030, 0.0, -0.080)))
    assert figures(tmp_path, capsys)["cm_excursion_mv"] == pytest.approx(80.0, rel=1e-3)
    write(tmp_path, *make_waves(excursions=(-0.080, 0.0, 0.030)))
    assert figures(tmp_path, capsys)["cm_excursion_mv"] == pytest.approx(80.0, rel=1e-3)


def test_excursion_in_first_clear_counts(tmp_path, capsys):
    write(tmp_path, *make_waves(excursions=(0.0, -0.060, 0.0), excursion_at=18.8e-6))
    assert figures(tmp_path, capsys)["cm_excursion_mv"] == pytest.approx(60.0, rel=1e-3)


def test_excursion_after_ready_is_not_counted(tmp_path, capsys):
    write(tmp_path, *make_waves(excursions=(0.0, 0.2, 0.0), excursion_at=22.4e-6))
    assert figures(tmp_path, capsys)["cm_excursion_mv"] == pytest.approx(0.0, abs=1e-6)


def test_clear_current_sign_and_size(tmp_path, capsys):
    write(tmp_path, *make_waves(clear_current=-12e-6))
    assert figures(tmp_path, capsys)["vcm_current_ua"] == pytest.approx(12.0, rel=0.02)
    write(tmp_path, *make_waves(clear_current=25e-6))
    assert figures(tmp_path, capsys)["vcm_current_ua"] == pytest.approx(25.0, rel=0.02)


def test_gain_change_sign(tmp_path, capsys):
    write(tmp_path, *make_waves(gain_after=0.5))
    assert figures(tmp_path, capsys)["gain_change_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    write(tmp_path, *make_waves(gain_after=1.02))
    assert figures(tmp_path, capsys)["gain_change_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-3)


# BROKEN INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(ToneError):
        clear_post.main(["clear_post", str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    time, columns = make_waves()
    write(tmp_path, time, columns)
    text = (tmp_path / "clear.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "clear.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ToneError):
        clear_post.main(["clear_post", str(tmp_path)])


def test_ready_never_rising_fails(tmp_path):
    time, columns = make_waves()
    columns[3] = np.where(time < CLEARS[0], columns[3], 0.0)
    write(tmp_path, time, columns)
    with pytest.raises(ToneError):
        clear_post.main(["clear_post", str(tmp_path)])


def test_single_request_fails(tmp_path):
    time, columns = make_waves()
    columns[1] = np.where(time < REQUESTS[1], columns[1], 0.0)
    write(tmp_path, time, columns)
    with pytest.raises(ToneError):
        clear_post.main(["clear_post", str(tmp_path)])


def test_short_record_fails(tmp_path):
    time, columns = make_waves()
    keep = time < 30.4e-6
    write(tmp_path, time[keep], [values[keep] for values in columns])
    with pytest.raises(ToneError):
        clear_post.main(["clear_post", str(tmp_path)])
