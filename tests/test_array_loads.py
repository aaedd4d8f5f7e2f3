import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import array_loads  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from spicerun import BenchError  # noqa: E402


@pytest.fixture(scope="module")
def branches():
    return read_table(ROOT / "model/branches.csv")


def netlist(lines, ports="ci1_p_t ci1_p_b ci1_n_t ci1_n_b c2p_31_p_t c2p_31_p_b cin_direct_p_t vss"):
    return "\n".join(["* extracted", f".subckt warlet_caps {ports}",
                      "xc0 ci1_p_t ci1_p_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5", *lines, ".ends", ""])


def test_known_loads(branches):
    text = netlist(["Cw0 ci1_p_t vss 100e-15",
                    "Cw1 c2p_31_p_t vss 20f",          # the same summing node as ci1_p_t
                    "Cw2 ci1_p_t c2p_31_p_t 7e-15",     # both plates on s1p: no load
                    "Cw3 ci1_p_t ci1_p_b 50e-15",       # across the integrating capacitor: no load
                    "Cw4 ci1_p_b cin_direct_p_t 3e-15",
                    "Cw5 ci1_n_t untied_substrate 1e-15"])
    found = array_loads.loads(text, branches)
    assert found[(1, "sum", "p")] == pytest.approx(120e-15)
    assert found[(1, "out", "p")] == pytest.approx(3e-15)
    assert found[(1, "sum", "n")] == pytest.approx(1e-15)
    assert found[(2, "sum", "p")] == 0


def test_output_of_integrator_three_takes_the_coupling_bottom(branches):
    # c2p_31's bottom is wired to V3, so its wiring loads OTA 3's output, not OTA 1's.
    text = netlist(["Cw0 c2p_31_p_b vss 9e-15", "Cw1 ci1_p_b vss 2e-15"])
    found = array_loads.loads(text, branches)
    assert found[(3, "out", "p")] + found[(3, "out", "n")] == pytest.approx(9e-15)
    assert found[(1, "out", "p")] == pytest.approx(2e-15)


def test_schematic_array_has_no_loads(branches):
    assert array_loads.loads(netlist([]), branches) is None


def test_garbled_value_fails(branches):
    with pytest.raises(BenchError):
        array_loads.loads(netlist(["Cw0 ci1_p_t vss lots"]), branches)


def test_missing_or_unclosed_array_fails(branches):
    with pytest.raises(BenchError):
        array_loads.loads("* nothing\n.subckt other a b\n.ends\n", branches)
    with pytest.raises(BenchError):
        array_loads.loads(".subckt warlet_caps a vss\nCw0 a vss 1e-15\n", branches)
