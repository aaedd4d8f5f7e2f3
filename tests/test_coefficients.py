import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import coefficients as co  # noqa: E402


@pytest.fixture(scope="module")
def ideal():
    return co.ideal_branches(co.prototype())


@pytest.fixture(scope="module")
def table():
    return co.read_table(ROOT / "model/branches.csv")


def test_prototype_is_symmetric_with_its_zero_above_the_stopband_edge():
    element = co.prototype()
    assert element["C1"] == pytest.approx(element["C3"], rel=1e-6)
    zero = 1 / math.sqrt(element["L2"] * element["C2"])
    edge = co.prewarp(co.STOPBAND_HZ) / co.prewarp(co.PASSBAND_HZ)
    assert 1.0 < zero and zero > 0.9 * edge


def test_ideal_ladder_is_the_bilinear_prototype(ideal):
    found = co.figures(ideal)
    assert found["ripple_db"] == pytest.approx(co.RIPPLE_DB, abs=2e-3)
    assert found["atten_db"] == pytest.approx(co.STOPBAND_DB, abs=0.1)
    assert abs(co.response(ideal, [10.0])[0, 2]) == pytest.approx(1.0, abs=1e-6)


def test_ideal_zero_sits_at_the_prewarped_frequency(ideal):
    element = co.prototype()
    analog = 1 / math.sqrt(element["L2"] * element["C2"]) * co.prewarp(co.PASSBAND_HZ)
    digital = co.FS / math.pi * math.atan(math.pi * analog / co.FS)
    around = np.linspace(digital * 0.98, digital * 1.02, 801)
    gain = np.abs(co.response(ideal, around)[:, 2])
    assert around[np.argmin(gain)] == pytest.approx(digital, rel=1e-3)


def test_committed_table_passes_the_acceptance(table):
    found = co.figures(table)
    assert co.accepted(found), found
    assert min(branch.value for branch in table) >= co.MIN_UNITS
    assert all(branch.value == int(branch.value) for branch in table)


def test_swing_scaling_equalises_the_integrator_peaks(ideal):
    top = co.peaks(co.scaled(ideal, co.equal_swing(ideal), (1, 1, 1)))
    assert top[0] == pytest.approx(top[2], rel=1e-3)
    assert top[1] == pytest.approx(top[2], rel=1e-3)


def test_delayed_i2_branches_give_the_peak_of_the_review(table):
    # Known answer: a delayed I2 branch adds z^-1 to the L2 loop, a peak of several dB near 480 kHz.
    delayed = [dataclasses.replace(branch, kind="delayed") if branch.name in ("ci2_1", "ci2_3") else branch
               for branch in table]
    found = co.figures(delayed)
    assert found["peak_db"] > 3.0
    assert not co.accepted(found)


def test_floating_input_branch_makes_the_bilinear_zero(ideal):
    # Known answer: without the floating branch the input is 2Cs.vin(n), which has no zero at fs/2.
    nyquist = co.FS / 2 * 0.999
    direct_only = [branch for branch in ideal if branch.name != "cin_float"]
    assert abs(co.response(ideal, [nyquist])[0, 2]) < 1e-2
    assert abs(co.response(direct_only, [nyquist])[0, 2]) > 1e-2


def test_delayed_input_branch_is_refused(ideal):
    # A delayed branch would sample a continuous-time input half a period early, which the equations do not hold.
    moved = [dataclasses.replace(branch, kind="delayed") if branch.name == "cin_direct" else branch for branch in ideal]
    with pytest.raises(ValueError):
        co.response(moved, [100e3])


def test_charge_into_an_integrator_reaches_the_output(table):
    dc = np.abs(co.charge_response(table, [10.0], 1)[0])
    assert np.all(dc > 0)


def test_branch_rejects_bad_fields():
    branches = [co.Branch("a", 1, "v1", "integrating", 1, 1.0)]
    assert branches[0].value == 1.0
    with pytest.raises(ValueError):
        co.Branch("b", 4, "v1", "integrating", 1, 1.0)
    with pytest.raises(ValueError):
        co.Branch("b", 1, "v9", "integrating", 1, 1.0)


def test_table_rejects_garbled_rows(tmp_path):
    good = (ROOT / "model/branches.csv").read_text()
    path = tmp_path / "branches.csv"
    path.write_text(good.replace("integrating", "integrated", 1))
    with pytest.raises(ValueError):
        co.read_table(path)
    path.write_text(good.replace("name,integrator", "label,integrator"))
    with pytest.raises(ValueError):
        co.read_table(path)
    path.write_text("# empty\nname,integrator,source,kind,sign,units\n")
    with pytest.raises(ValueError):
        co.read_table(path)
    lines = good.splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace(",1,", ",x,", 1)] + lines[4:]))
    with pytest.raises(ValueError):
        co.read_table(path)


def test_offset_gains_follow_the_review(table):
    # The review's hand figures: about 2.3 to 2.5 from OTA 1, 1.1 to 1.2 from OTA 2 and 1.0 to 1.3 from OTA 3.
    first, second, third = (abs(gain) for gain in co.offset_gains(table))
    assert 2.2 < first < 2.8
    assert 1.0 < second < 1.4
    assert 1.0 < third < 1.4
