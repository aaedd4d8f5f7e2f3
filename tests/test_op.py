import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_speed  # noqa: E402
import op  # noqa: E402
import op_table  # noqa: E402
from spicerun import BenchError  # noqa: E402

# LOOP SPEED

FREQUENCY = np.logspace(4, np.log10(3e9), 400)


def write_loop(folder, name, dc_gain, pole_hz):
    """Middlebrook files of a one-pole loop, with the injection point's impedance ratio at 1."""
    loop = dc_gain / (1 + 1j * FREQUENCY / pole_hz)
    for kind in ("v", "i"):
        measured = 2 * (loop + 1) - 1
        data = np.column_stack([FREQUENCY, measured.real, measured.imag])
        np.savetxt(folder / f"{name}_dm_{kind}.dat", data)


@pytest.mark.parametrize("dc_gain, pole_hz", [(1000, 20e3), (300, 100e3)])
def test_beta_gbw_of_a_one_pole_loop_is_its_gain_bandwidth(tmp_path, dc_gain, pole_hz):
    write_loop(tmp_path, "loop12", dc_gain, pole_hz)
    assert loop_speed.beta_gbw_hz(tmp_path, "loop12") == pytest.approx(dc_gain * pole_hz, rel=0.01)


def test_a_loop_that_never_crosses_has_no_beta_gbw(tmp_path):
    write_loop(tmp_path, "loop12", 0.5, 20e3)
    with pytest.raises(BenchError):
        loop_speed.beta_gbw_hz(tmp_path, "loop12")


def test_missing_or_garbled_loop_files_fail(tmp_path):
    with pytest.raises((BenchError, OSError)):
        loop_speed.beta_gbw_hz(tmp_path, "loop12")
    write_loop(tmp_path, "loop12", 1000, 20e3)
    (tmp_path / "loop12_dm_i.dat").write_text("1e4 1 0\n2e4 nan 0\n")
    with pytest.raises(BenchError):
        loop_speed.beta_gbw_hz(tmp_path, "loop12")


def test_op_lines_go_right_after_the_operating_point():
    deck = ".control\nop\nlet outcm = 1\nprint outcm\nac dec 40 10k 3g\n.endc\n"
    moved = loop_speed.with_op_lines(deck, ["print a", "print b"])
    assert moved.index("print a") > moved.index("print outcm") and moved.index("print b") < moved.index("ac dec")
    with pytest.raises(BenchError):
        loop_speed.with_op_lines(deck.replace("print outcm\n", ""), ["print a"])


# DEVICES BY THEIR NETS

OTA = """* netlist under test
.subckt warlet_ota1 vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc
XMT tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
X7 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt
+ w=10 l=0.5 nf=1
X8 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
XCC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends warlet_ota1
.subckt warlet_ota2 vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc
XMT tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
.ends warlet_ota2
"""


def test_devices_are_found_by_their_nets_whatever_their_names():
    fets = op.subckt_fets(OTA, "warlet_ota1")
    assert len(fets) == 3
    found = op.match_devices(fets, {"mt": ("tailc", "vbp", "vdd"), "m1": ("foldn", "inp", "tail")}, "warlet_ota1")
    assert found["mt"] == [("xmt", "sky130_fd_pr__pfet_01v8")]
    assert found["m1"] == [("x7", "sky130_fd_pr__pfet_01v8_lvt"), ("x8", "sky130_fd_pr__pfet_01v8_lvt")]


def test_swapped_drain_and_source_is_not_the_device():
    fets = op.subckt_fets(OTA, "warlet_ota1")
    with pytest.raises(BenchError):
        op.match_devices(fets, {"m1": ("tail", "inp", "foldn")}, "warlet_ota1")


def test_a_missing_or_repeated_cell_fails():
    with pytest.raises(BenchError):
        op.subckt_fets(OTA, "warlet_ota3")
    with pytest.raises(BenchError):
        op.subckt_fets(OTA + OTA, "warlet_ota1")


def test_split_devices_sum_their_currents_and_read_the_first_margin():
    lines = op.device_lines("ota1_ph2", "xloop12.xota", {"m1": [("x7", "pm"), ("x8", "pm")]})
    current = next(line for line in lines if line.startswith("let ota1_ph2_m1_id_ua"))
    assert "abs(@m.xloop12.xota.x7.mpm[id]) + abs(@m.xloop12.xota.x8.mpm[id])" in current
    margin = next(line for line in lines if line.startswith("let ota1_ph2_m1_margin_mv"))
    assert "abs(@m.xloop12.xota.x7.mpm[vds]) - abs(@m.xloop12.xota.x7.mpm[vdsat])" in margin
    assert any(line.startswith("let ota1_ph2_m1_gm_id") for line in lines)


def test_collect_refuses_a_missing_or_infinite_figure():
    found = {}
    for label in op.OTA_DEVICES:
        found[f"ota2_ph1_{label}_id_ua"] = 100.0
        found[f"ota2_ph1_{label}_margin_mv"] = 50.0
        if label in op.PAIR:
            found[f"ota2_ph1_{label}_gm_id"] = 16.0
    assert op.collect(found, 2, 1)["m1"] == {"id_ua": 100.0, "margin_mv": 50.0, "gm_id": 16.0}
    with pytest.raises(BenchError):
        op.collect({key: value for key, value in found.items() if key != "ota2_ph1_mqp_margin_mv"}, 2, 1)
    with pytest.raises(BenchError):
        op.collect(dict(found, ota2_ph1_mt_id_ua=float("inf")), 2, 1)


# DATASHEET TABLE

def log_text(scale, thin):
    lines = []
    for k in op_table.OTAS:
        for phase in op_table.PHASES:
            for label in op_table.DEVICES:
                lines.append(f"ota{k}_ph{phase}_{label}_id_ua = {100 * k * scale}")
                lines.append(f"ota{k}_ph{phase}_{label}_margin_mv = {200 + 10 * k + phase}")
            lines += [f"ota{k}_ph{phase}_m1_gm_id = {16 + k}", f"ota{k}_ph{phase}_m2_gm_id = {15 + k}",
                      f"ota{k}_ph{phase}_beta_gbw_mhz = {20 * k + phase}"]
    lines.append(f"ota2_ph1_msna_margin_mv = {thin}")
    lines += ["bias_shift_mv = 315", "bias_shift_ua = 10", f"bias_shift_kohm = {31.5 * scale}"]
    return "\n".join(lines) + "\n"


def write_run(folder, corner, text):
    path = folder / "spec" / "op" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_table_takes_each_corner_its_own_figures_and_the_thinner_phase(tmp_path):
    write_run(tmp_path, "tt", log_text(1, 120))
    write_run(tmp_path, "ss_cold", log_text(2, 35))
    out = tmp_path / "op_table.rst"
    assert op_table.main([str(tmp_path), "--name", "a test", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by benches/op_table.py from a test; do not edit.")
    summary = text.split("OTA 1\n~~~~~")[0]
    # OTA 2 at tt then ss_cold: tail current, the smaller gm/Id of the pair, phi1 and phi2 speeds, thinnest margin
    assert "   * - OTA 2\n     - tt\n     - 200\n     - 17\n     - 41\n     - 42\n     - 120\n" in summary
    assert "   * - OTA 2\n     - ss_cold\n     - 400\n     - 17\n     - 41\n     - 42\n     - 35\n" in summary
    ota2 = text.split("OTA 2\n~~~~~")[1].split("OTA 3\n~~~~~")[0]
    assert "   * - MSNA\n     - sink, outn side\n     - 200\n     - 120\n     - 400\n     - 35\n" in ota2
    assert "31.5" in text and "63" in text


def test_table_picks_the_worse_of_either_order():
    figures = {}
    for corner, swap in (("tt", False), ("ss_cold", True)):
        found = op_table.FIGURE.findall(log_text(1, 300))
        figures[corner] = {name: float(value) for name, value in found}
        if swap:
            for k in op_table.OTAS:
                figures[corner][f"ota{k}_ph2_m1_gm_id"], figures[corner][f"ota{k}_ph2_m2_gm_id"] = 15 + k, 16 + k
                figures[corner][f"ota{k}_ph2_mqp_margin_mv"] = 5.0
    rows = "\n".join(op_table.summary(figures))
    assert "     - tt\n     - 100\n     - 16\n     - 21\n     - 22\n     - 211\n" in rows
    assert "     - ss_cold\n     - 100\n     - 16\n     - 21\n     - 22\n     - 5\n" in rows


def test_table_fails_on_a_missing_corner_or_figure(tmp_path):
    write_run(tmp_path, "tt", log_text(1, 120))
    out = tmp_path / "op_table.rst"
    assert op_table.main([str(tmp_path), "--name", "a test", "--out", str(out)]) == 1
    write_run(tmp_path, "ss_cold", log_text(1, 120).replace("ota3_ph2_beta_gbw_mhz", "ota3_ph2_beta"))
    assert op_table.main([str(tmp_path), "--name", "a test", "--out", str(out)]) == 1
    assert not out.exists()
