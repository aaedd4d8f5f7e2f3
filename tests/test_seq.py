import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import seq_bench  # noqa: E402
import seq_flow  # noqa: E402
from rtl import netlist_spice  # noqa: E402
from spicerun import BenchError  # noqa: E402


# TRANSISTOR-LEVEL RESET LEVELS
def reset_samples(**changes):
    found = {}
    for sample in seq_bench.SAMPLES_NS:
        found[f"vdd_{sample}"] = 1.8
        found[f"bias_en_{sample}"] = 0.001
        found[f"int_clr_{sample}"] = 1.799
        found[f"ready_{sample}"] = 0.0
    found.update(changes)
    return found


def test_reset_levels_pass():
    assert seq_bench.level_errors(reset_samples()) == []


def test_mid_level_counts():
    assert len(seq_bench.level_errors(reset_samples(int_clr_released_4=0.9))) == 1
    assert len(seq_bench.level_errors(reset_samples(ready_in_reset=0.2))) == 1


def test_wrong_level_counts():
    errors = seq_bench.level_errors(reset_samples(bias_en_released_15=1.8, int_clr_released_7=0.0))
    assert len(errors) == 2


def test_levels_scale_with_supply():
    # 0.15 V is a valid low at 1.8 V, but not once the supply reads 1.2 V
    assert seq_bench.level_errors(reset_samples(bias_en_supply_up=0.15)) == []
    assert len(seq_bench.level_errors(reset_samples(bias_en_supply_up=0.15, vdd_supply_up=1.2))) == 1


def test_missing_sample_fails():
    found = reset_samples()
    del found["ready_released_7"]
    with pytest.raises(KeyError):
        seq_bench.level_errors(found)


# FLOW REPORTS
def timing_text(slow_max=90.7, fast_max=92.3, slow_min=2.2, fast_min=0.68, effect=0.12):
    lines = []
    for label, shift in (("derated", 0.0), ("plain", effect)):
        lines += [f"{label} slow max {slow_max + shift}", f"{label} slow min {slow_min + shift}",
                  f"{label} fast max {fast_max + shift}", f"{label} fast min {fast_min + shift}"]
    return "\n".join(lines + ["endpoints 42"]) + "\n"


def test_timing_worst_in_both_orders():
    slacks = seq_flow.read_timing(timing_text())
    assert slacks[("derated", "max")] == pytest.approx(90.7)
    assert slacks[("derated", "min")] == pytest.approx(0.68)
    swapped = seq_flow.read_timing(timing_text(slow_max=95.0, fast_max=-1.5, slow_min=-0.3, fast_min=0.4))
    assert swapped[("derated", "max")] == pytest.approx(-1.5)
    assert swapped[("derated", "min")] == pytest.approx(-0.3)
    assert swapped[("plain", "max")] == pytest.approx(-1.38)


def test_timing_missing_line_fails():
    text = "\n".join(line for line in timing_text().splitlines() if line != "derated fast min 0.68")
    with pytest.raises(BenchError):
        seq_flow.read_timing(text)


def test_timing_garbled_value_fails():
    with pytest.raises(BenchError):
        seq_flow.read_timing(timing_text().replace("derated slow max 90.7", "derated slow max INF?"))
    with pytest.raises(BenchError):
        seq_flow.read_timing("")


def test_route_violations():
    clean = json.dumps({"detailedroute__route__drc_errors": 0})
    assert seq_flow.read_route_violations(clean, "") == 0
    assert seq_flow.read_route_violations(json.dumps({"detailedroute__route__drc_errors": 3}), "") == 3
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    assert seq_flow.read_route_violations(clean, report) == 2


def test_route_metric_missing_fails():
    with pytest.raises(BenchError):
        seq_flow.read_route_violations(json.dumps({"globalroute__overflow": 0}), "")
    with pytest.raises(ValueError):
        seq_flow.read_route_violations("{truncated", "")


def test_cell_counts_match():
    verilog = """module warlet_seq(clk);
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(b));
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk), .D(b), .Q(a), .RESET_B(r));
  sky130_fd_sc_hd__inv_1 _3_ (.A(c), .Y(d));
endmodule
"""
    spice = """.subckt warlet_seq vdd vss clk
X1 a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
X2 clk b r vss vss vdd vdd a sky130_fd_sc_hd__dfrtp_1
X3 c vss vss vdd vdd d sky130_fd_sc_hd__inv_1
.ends warlet_seq
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""
    assert seq_flow.verilog_cells(verilog) == seq_flow.spice_cells(spice)
    assert seq_flow.spice_cells(spice)["sky130_fd_sc_hd__inv_1"] == 2
    with pytest.raises(BenchError):
        seq_flow.spice_cells(spice.replace("warlet_seq", "other"))


# SPICE SUBCIRCUIT OF THE GATE NETLIST
KIT = {
    "sky130_fd_sc_hd__nand2_1": {"ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
                                 "lines": [".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y", ".ends"]},
}


def design(cells):
    ports = {name: {"direction": "input", "bits": [index + 2]}
             for index, name in enumerate(["clk", "rst_n", "en", "clear", "bias_en", "int_clr", "ready"])}
    return {"modules": {"warlet_seq": {"ports": ports, "cells": cells,
                                       "netnames": {"$abc$12$n7": {"hide_name": 1, "bits": [20]}}}}}


def test_subcircuit_pin_order():
    cells = {"$abc$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [20], "B": [4], "A": [3]}}}
    text, count = netlist_spice.subcircuit(design(cells), KIT)
    lines = text.splitlines()
    assert lines[0] == ".subckt warlet_seq vdd vss clk rst_n en clear bias_en int_clr ready"
    assert lines[1] == "Xabc_1 rst_n en vss vss vdd vdd abc_12_n7 sky130_fd_sc_hd__nand2_1"
    assert ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y" in lines
    assert count == 1


def test_subcircuit_refuses_unknown_cell_and_constants():
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.subcircuit(design({"u1": {"type": "sky130_fd_sc_hd__xor3_4", "connections": {}}}), KIT)
    tied = {"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": ["1"], "B": [4], "Y": [20]}}}
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.subcircuit(design(tied), KIT)
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.subcircuit({"modules": {}}, KIT)
