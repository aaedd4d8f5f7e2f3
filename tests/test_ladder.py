import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT))
import ladder  # noqa: E402
from model.coefficients import read_table  # noqa: E402

PARENTS = ["warlet_caps", "warlet_int1", "warlet_int2", "warlet_int3", "warlet_core"]


def subcircuits(text):
    found = {}
    for name, ports, body in re.findall(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text):
        found[name] = (ports.split(), body)
    return found


def test_committed_netlists_are_what_the_generator_writes(tmp_path):
    ladder.main(["--table", str(ROOT / "model/branches.csv"), "--out", str(tmp_path)])
    for name in PARENTS:
        assert (tmp_path / f"{name}.spice").read_text() == (ROOT / "cells" / f"{name}.spice").read_text(), name


def test_no_subcircuit_repeats_a_port():
    # A repeated port name shorts two nets of the level above, as the V3 source once shorted V2 to the output.
    for name in PARENTS:
        for cell, (ports, _) in subcircuits((ROOT / "cells" / f"{name}.spice").read_text()).items():
            assert len(ports) == len(set(ports)), cell


def test_core_instances_match_their_port_counts():
    cells = {}
    for name in PARENTS:
        cells |= subcircuits((ROOT / "cells" / f"{name}.spice").read_text())
    _, body = cells["warlet_core"]
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in cells:
            assert len(words) - 2 == len(cells[words[-1]][0]), words[0]


def test_array_holds_every_unit_once():
    branches = read_table(ROOT / "model/branches.csv")
    text = (ROOT / "cells/warlet_caps.spice").read_text()
    units = re.findall(r"(?m)^xc_(\w+?)_([pn])_(\d+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=5 l=5$", text)
    assert len(units) == 2 * sum(int(branch.value) for branch in branches)
    assert " m=" not in text and "mult=" not in text


def test_integrators_follow_the_branch_signs():
    # A delayed branch of positive sign, or a direct one of negative sign, keeps the halves straight.
    branches = {branch.name: branch for branch in read_table(ROOT / "model/branches.csv")}
    text = (ROOT / "cells/warlet_int1.spice").read_text()
    assert re.search(r"(?m)^xs_cin_direct_p_take cin_direct_p_b inn ", text)
    assert re.search(r"(?m)^xs_cin_float_p_take cin_float_p_b inp ", text)
    assert re.search(r"(?m)^xs_cterm1_p_take cterm1_p_b outn ", text)
    assert branches["cterm1"].sign == -1 and branches["cin_float"].sign == -1
